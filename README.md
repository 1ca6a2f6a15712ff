# Morsil

Morsil is a dual-band digitally controlled LC oscillator on IHP SG13G2 for the clock ADPLL of a multi-rate network PHY. One tank covers 2.45 to 2.65 GHz and 4.90 to 5.20 GHz. An NMOS switch between the halves of L1 puts L1 in parallel with L2 for the high band, and an 8-bit binary bank of cap_cmim capacitors tunes within each band. A CML buffer, a CML divide-by-2 and four TSPC stages give the tank frequency divided by 32, which a test-mode counter measures against a 100 MHz tester clock. The tank core (pair and tail, band switch and bank) is drawn, and every transistor row of the specification is judged on its extracted netlist.

## 1. Block diagram

The blocks and their nets are shown below. Every analog block is one hand-written SPICE subcircuit in `circuits/`, the counter is SystemVerilog in `logic/`, and the three blocks of the tank core are drawn by `layout/draw_core.py`.

```
 IREF  EN                       BAND   D[7:0]
  |    |                         |       |
 +------+  PB, EN  +-------- tank_core (drawn) -------+
 | bias |--------->| dco_core: NMOS pair, PMOS tail    |
 |      |  VSW     | ind_switch: NMOS, 2 x 20 pF blocks|--SWA,SWB--- L1 (3.7 nH, two halves)
 |      |--------->| cap_bank: bits 0-3 own cells,     |--LP,LN,LCT- L2 (4.7 nH, centre tap)
 |      |  NB      |   bits 4-7 from 1,2,4,8 unit cells|
 +------+--+       +-----------------------------------+
           |                 LP,LN (AC-coupled)
           |       +------------+   +----------+   +---------------------+
           +------>| cml_buffer |-->| cml_div2 |-->| tspc_div16          |--> CKDIV (f/32)
                   +------------+   +----------+   | CML-to-CMOS, 4 TSPC |
                     |  CKP,CKN (full rate, 20 fF each)                  +------+----+
                                                                              |
                  TCLK (100 MHz), TM_EN, GATE, RST_N --> tm_counter --> COUNT[12:0], DONE
```

## 2. Pins

The pins of the oscillator (`dco_top`) and of the test-mode counter (`tm_counter`) are listed below.

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 100 uA bias current into the bias block's PMOS diode |
| EN | input | oscillator enable, VDD levels |
| BAND | input | 0 for 2.45 to 2.65 GHz, 1 for 4.90 to 5.20 GHz |
| D7 to D0 | input | bank code, a rising code lowers the frequency |
| LP, LN | analog | tank nodes, for benches and the inductors |
| CKP, CKN | output | full-rate CML clock, 20 fF load each |
| CKDIV | output | tank frequency over 32, CMOS levels |
| TCLK | input | 100 MHz tester clock |
| RST_N | input | asynchronous reset of the counter, active low |
| TM_EN | input | a rising edge starts one measurement, a low level clears DONE and COUNT |
| GATE | input | gate of 16 (low) or 4096 (high) TCLK cycles |
| DIVCLK | input | the divided clock, CKDIV |
| COUNT[12:0] | output | divided cycles in the gate, saturating at 8,191 |
| DONE | output | COUNT is valid, TCLK domain |

## 3. Operating conditions

The sign-off corners are given below. The specification's ranges are 1.08 to 1.32 V and -40 to 105 C. The inductors are lumped models with a Q of 10.3 outside the drawn core.

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | wcs |
| fast | ff | 1.32 V | 105 C | bcs |

## 4. Results

The figures in sections 4.1 to 4.4 come from one sign-off run, `.ci/run` on a fresh clone of commit 2686841, pinned to two cores with an empty HOME. That run ended in SIGNOFF PASS for `signoff/core.toml` and in SIGNOFF OPEN for `signoff/morsil.toml`, with every failure on the list of open items. The circuits and benches of this release are the same as in that run.

### 4.1 Specification

The table below gives each row of the specification with its worst value over the typical, slow and fast corners and the corner where it occurs. In the transistor rows the three drawn blocks (pair and tail, band switch and bank) are their extracted netlists with merged fingers, and the bias block, the buffer and the dividers are schematics with estimated wire loads. The signoff summary table words these rows as met on the schematic, although the netlists it simulated for the three drawn blocks were their extractions. The linearity rows come from the real-number model with each bit's capacitance measured on the extracted bank, and the mismatch rows from ten fixed-seed samples at typical, as the specification's rows define them.

| row | limit | worst | corner | range over corners | from |
|---|---|---|---|---|---|
| band_lo_bottom | at most 2.45 GHz | 2.4185 GHz | fast | 2.2965 to 2.4185 GHz | extracted core |
| band_lo_top | at least 2.65 GHz | 2.8089 GHz | slow | | extracted core |
| band_hi_bottom | at most 4.90 GHz | 4.5362 GHz | fast | 4.1914 to 4.5362 GHz | extracted core |
| band_hi_top | at least 5.20 GHz | 6.108 GHz | slow | 6.108 to 6.2055 GHz | extracted core |
| swing | at least 400 mVpp | 865.4 mVpp | fast | 865 to 963 mVpp | extracted core |
| startup_lo | at most 50 ns | 7.89 ns | fast | | extracted core |
| startup_hi | at most 50 ns | 14.55 ns | fast | 10.95 to 14.55 ns | extracted core |
| pushing | at most 50 MHz/V | 16.05 MHz/V | slow | 0.82 to 16.05 MHz/V | extracted core |
| function_typical_lo | 2.45 to 2.65 GHz | 2.5636 GHz | typical | | extracted core |
| function_typical_hi | 4.90 to 5.20 GHz | 5.0207 GHz | typical | | extracted core |
| function_divider | at most 1000 ppm | 0.80 ppm | fast | | extracted core |
| power | at most 18 mW | 7.24 mW | typical | | extracted core |
| count_lo | at most 1 count | 0.516 | slow | | extracted core and RTL |
| count_hi | at most 1 count | 0.531 | fast | | extracted core and RTL |
| monotonic_lo | 0 reversals | 0 | all | | model, extracted bank |
| monotonic_hi | 0 reversals | 0 | all | | model, extracted bank |
| step_lo | at most 3 x mean | 1.749 | slow | | model, extracted bank |
| step_hi | at most 3 x mean | 1.833 | slow | | model, extracted bank |
| monotonic_lo_mismatch | 0 reversals | 0 | typical, 10 samples | | model, extracted bank |
| monotonic_hi_mismatch | 0 reversals | 0 | typical, 10 samples | | model, extracted bank |
| step_lo_mismatch | at most 3 x mean | 1.672 | typical, sample 8 | | model, extracted bank |
| step_hi_mismatch | at most 3 x mean | 1.784 | typical, sample 7 | | model, extracted bank |
| phase_noise_lo (stretch) | at most -110 dBc/Hz | -116.7 dBc/Hz | fast | -119.1 to -116.7 dBc/Hz | estimate, extracted core |
| phase_noise_hi (stretch) | at most -104 dBc/Hz | -108.4 dBc/Hz | fast | -111.5 to -108.4 dBc/Hz | estimate, extracted core |
| model_agreement | at most 0.5% | not built | | | open item |
| logic_bench | 0 failures | not built | | | open item |
| logic_reset | 0 unknowns | not built | | | open item |
| flow_route, flow_setup, flow_hold | 0 violations, slack at least 0 | not built | | | open item |

The phase-noise figures are estimates from .noise and the tank's Q by Leeson's model (section 7), not a periodic noise analysis.

### 4.2 Own rows

The project's own rows guard the steady state, the settling and the divider. They are listed below with the same run, corners and netlists as section 4.1.

| row | limit | worst | corner | from |
|---|---|---|---|---|
| band_switch_held | at most 100 mV | 37.5 mV | fast | extracted core |
| divider_edges | at most 1000 ppm | 54.8 ppm | slow | extracted core |
| am_ripple_dco | at most 2% | 1.30% | fast | extracted core |
| am_ripple_startup | at most 2% | 1.02% | fast | extracted core |
| band_lo_top_margin | at least 2.7295 GHz | 2.8089 GHz | slow | extracted core |
| enable_settle | at most 1 LSB | 0.149 LSB | slow | extracted core |
| code_settle | at most 0.25 LSB | 0.103 LSB | slow | extracted core |
| vsw_stable | at most 10% | 0.0078% | fast | schematic bias block |
| repeat_count | 12 to 13 counts | 13 | typical | RTL in Icarus |
| repeat_dead_done | 0 | 0 | typical | RTL in Icarus |

### 4.3 Drawn core

`signoff/core.toml` judges each drawn block alone. Its results in the same run are listed below. All three blocks are DRC clean and match their schematics in LVS.

| block | devices, ports in LVS | area | wiring capacitance | row | worst | limit |
|---|---|---|---|---|---|---|
| cap_bank | 165, 12 | 8235 um2 | 743.5 fF | bank_step | 0.912 x mean, slow | 0 to 3 |
| dco_core | 17, 7 | 14741 um2 | 259.4 fF | core_tail | 1.585 mA, slow | at least 1.25 mA |
| ind_switch | 20, 7 | 33046 um2 | 402.1 fF | switch_on (stretch) | 4.12 Ohm, fast | at most 2.8 Ohm |

The band switch's on-resistance misses its stretch goal at every corner (2.62 to 4.12 Ohm). A wider switch adds its off capacitance to the low band, whose top margin is 2.8089 GHz at slow against 2.7295 GHz.

### 4.4 Planted faults

Three of the four planted faults of section 7 were caught in the run. bank_missing_via failed LVS, bank_msb_seven_units failed monotonic_lo with one reversal, and switch_gate_open failed function_typical_hi at 2.56165 GHz. switch_bias_vdd was not caught, because the run stopped on the patched schematic of a drawn block, and it stands as a listed miss.

### 4.5 Corner crossings

`make crossings` ran the tune and startup benches on the extracted core at the four crossings of device and passive corners, outside CI, on commit ba13875. Its circuits are those of 2686841, whose tank benches instantiate the same chain from the bias to the divide-by-2 as the product's own `dco_tank` instead of as a copy. These runs take the extraction of the core sign-off run with every finger as its own device, not the merged netlists of CI, and so also check the merge. Every figure lies within its limit, as the table below shows.

| crossing | low band | high band | vpp min | divider | t90 lo, hi | ripple |
|---|---|---|---|---|---|---|
| slow_cold_high (ss, wcs, 1.32 V, -40 C) | 2.2966 to 2.8083 GHz | 4.1933 to 6.1097 GHz | 1044 mV | 44.9 ppm | 6.53, 9.19 ns | 0.90% |
| fast_hot_low (ff, bcs, 1.08 V, 105 C) | 2.4189 to 2.8378 GHz | 4.5361 to 6.2075 GHz | 817 mV | 11.5 ppm | 8.44, 17.44 ns | 0.94% |
| slow_devices_fast_passives (ss, bcs, 1.08 V, -40 C) | 2.4225 to 2.8507 GHz | 4.5489 to 6.2925 GHz | 996 mV | 4.3 ppm | 6.51, 8.67 ns | 0.49% |
| fast_devices_slow_passives (ff, wcs, 1.32 V, 105 C) | 2.2933 to 2.7967 GHz | 4.1816 to 6.0327 GHz | 819 mV | 50.9 ppm | 8.95, 19.40 ns | 1.13% |

### 4.6 Band toggle

`make band-toggle CORNER=slow` flipped BAND while the extracted core ran at slow, outside CI, on commit ba13875 and with the same unmerged extraction. The tank reached 1 LSB of the new band's frequency 38 ns after a rising BAND and 225 ns after a falling BAND. The specification sets no limit on the band toggle.

## 5. Set-up and use

Two commands set up a fresh machine and run the project. The first runs the transistor oscillator at one corner, band and code and prints its frequency, swing and start-up time. The second installs the Python packages the tests need, runs the Python tests and then runs `signoff run` on every configuration in `signoff/`.

```
make sim CORNER=typical BAND=1 CODE=0x80
make test
```

`signoff` is a tool the project needs, installed on the machine. It judges what the project builds, and only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the list of open items in `signoff/pending`, which `make test` prints at its end.

The other targets are listed below.

| target | what it does |
|---|---|
| `make sim CORNER=slow BAND=1 CODE=0x80` | schematic oscillator at one corner, band and code; prints f_GHz, vpp_mV and t90_ns |
| `make layout` | draws the three core blocks, measures the project's own rules (LU.b and wide-line spacing) and runs `signoff run signoff/core.toml` (DRC, LVS, extraction, one row a block) |
| `make merge` | draws and extracts the core and joins parallel fingers into build/merged, the netlists that `signoff/morsil.toml` simulates |
| `make pex CORNER=slow BAND=1 CODE=0x80` | the oscillator with the three core blocks as the merged extraction that sign-off simulates; prints frequency, swing and start-up |
| `make crossings` | tune and startup benches at the four corner crossings on the extracted core, four runs at a time |
| `make band-toggle CORNER=slow` | BAND flipped while the extracted core runs; time to 1 LSB of the new band |
| `make tester CODE=0x3F BAND=0` | whole circuit with the counter in d_cosim, 16-cycle gate; prints the count and the tank frequency |
| `make plots CORNER=slow` | start-up and divided-clock plots from the last sign-off run |
| `make cosim` | compiles tm_counter for ngspice's Icarus bridge into build/logic |
| `make pytest` | the tests of the measurement and layout code |
| `make model` | not built yet; stops with a message |

Runs by hand go to `build/runs/`, one folder a run. `tools/spice_run.py` puts the corner's model sections, temperature and supply in front of a bench deck and runs ngspice, so the decks themselves stay free of models, as signoff wants them. With `--extracted DIR` it replaces the drawn blocks by DIR/CELL.spice.

## 6. Design

### 6.1 Tank and tuning

L2 is 4.7 nH with a centre tap and L1 is 3.7 nH in two halves, both lumped models with a Q of 10.3 at 2.55 and 5.05 GHz (`circuits/inductors.spice`). They were sized for the extracted core, whose fixed capacitance in the low band is 685 fF against 408 fF on the schematic, most of it from the Metal5 plates of the DC blocks (`doc/design_failures.md`, note 23). A rising code adds capacitance, so frequency falls as the code rises.

### 6.2 Core and bias

The NMOS pair (48/0.15 um each) runs from a 1.79 mA PMOS tail mirrored from the bias block's PMOS diode, whose source is VDD too, so a supply step moves gate and source of the tail together. The tail gate is filtered by 1.25 kOhm and 8 pF. EN drives a series PMOS switch between the tail and the centre tap, and PB stays biased while EN is low, so a rising EN charges LCT and nothing else. While EN is low a 120 uA replica of the pair holds LCT near its running level, so a rising EN moves the tank common mode by little.

VSW, the rail for every switch gate and off-state bias, is regulated. A PMOS source into a wide NMOS replica of the switches and a 12.5 kOhm rppd resistor sets its reference VREF, which tracks the NMOS threshold, and a one-pole regulator with 10 pF copies VREF onto VSW, because a code step draws about 1 pC from VSW. NB, the reference of the CML tails, is pulled to VSS while EN is low, since the CML blocks have no enable pin of their own.

### 6.3 Band switch

The band switch is a 400/0.13 um NMOS between the halves of L1, with 20 pF DC blocks on each side. Its source and drain sit at VSS when it is on. When it is off they sit at LCT through a transmission gate, so they follow the tank common mode through the blocks and through their bias alike. Two 4/0.13 um clamps gated with the switch return source and drain to VSS within about 10 ns of a common-mode step in the high band. Wider clamps put the 40 pF of the blocks on the tank common mode and made the amplitude ring as a limit cycle (note 16).

### 6.4 Bank

The bank has eight binary bits. Bits 4 to 7 repeat one unit cell of 16 LSB 1, 2, 4 and 8 times, and one driver a bit serves all of its cells. Bits 0 to 3 have cells of their own, whose capacitors were solved from the extracted bank so that each carries its share of the unit's swing (note 22). The off cells' switch nodes return to VSW within about 7 ns, so a code step settles within 20 ns.

### 6.5 Clock path and test mode

A two-stage CML buffer (a 0.6 mA preamplifier and a 1.4 mA driver) drives the CKP and CKN pins and a static CML divide-by-2 (0.75 mA a latch). A CML-to-CMOS stage and four TSPC toggle stages divide by 16 more, so CKDIV runs at the tank frequency over 32. The counter tm_counter takes one measurement per rising TM_EN. Its gate of 16 or 4096 TCLK cycles is synchronised into the CKDIV domain, the 13-bit count saturates at 8,191, and DONE rises in the TCLK domain only after the CKDIV domain has stopped counting. TM_EN low for 1 ns or more clears DONE and COUNT, and with CKDIV stopped DONE never rises.

### 6.6 Layout

`layout/draw_core.py` draws cap_bank, dco_core and ind_switch, each as its own top cell in build/layout, with the kit's PCells and wires drawn by the script, without a router. The pair is one row of 3 um fingers in an ABBA pattern with a dummy at each end, and the DC-gated devices (tail, enable switch, band switch and bank switches) have fingers of 10 to 20 um. `layout/check_rules.py` measures LU.b and the wide-line spacing rules on the drawn GDS and fails on a violation. DRC, LVS and extraction run through `signoff run signoff/core.toml`, which holds one row on each block alone. `layout/merge_fingers.py` joins the parallel fingers of the extracted netlists into one kit device with a multiplier each, which gives the same frequencies as the fingers one by one at a cost close to the schematic's (note 25). The plots below show the three blocks, made by `layout/plot_core.py` from the GDS of `make layout`.

![Bank](doc/plots/core_bank.png)

![Pair and tail](doc/plots/core_dco.png)

![Band switch](doc/plots/core_switch.png)

## 7. Verification

The benches are plain ngspice decks in `benches/`, listed below with what they print. The startup bench starts the oscillation from a seeded Gaussian current across the tank (`tank_noise` in `benches/stimulus.spice`) and never from an initial condition. The benches that measure the settled oscillation hold EN high from the operating point and start the tank with a kick of 0.2 pC (`tank_kick`), which settles in about 25 ns. Benches that judge an absolute frequency use 2 ps steps, the others 5 ps. The startup, push, pn, enable and code_step decks instantiate `dco_tank`, the part of `dco_top` from the bias to the divide-by-2, without the TSPC stages, which they do not read. Each of them loads the divide-by-2 with the 10 fF a side of the TSPC divider's input pair.

| bench | what it simulates | figures |
|---|---|---|
| dco | whole circuit at 0x80, 75 ns in each band, measured from 25 ns | f_lo_GHz, f_hi_GHz, div_err_ppm, power_mW, am_ripple_pct |
| tune | whole circuit at 0x00 and 0xFF in both bands, measured over the last 15 ns | band edges, vpp_min_mV, div_edge_err_ppm |
| startup | EN edge at 5 ns, code 0xFF, both bands, started from noise | t90_lo_ns, t90_hi_ns, sd_hi_mV, am_ripple_pct |
| push | anchors at 0x00 and 0xFF, the code for 5.2 GHz, two supplies 60 mV apart | pushing_MHz_per_V, dvsw_dvdd |
| count | whole circuit and tm_counter in d_cosim, 16-cycle gate, stops at DONE | error_lo_counts, error_hi_counts |
| pn | transient, .ac and .noise at 0x80 in both bands | pn_lo_dBc, pn_hi_dBc (estimates) |
| enable | rising EN at 0x00 in both bands, against the same code started settled | settle_lsb |
| code_step | code 0x7F to 0x80 and back in both bands, against settled codes | settle_lsb |
| vsw_step | bias block, 1 pC drawn from VSW in 5 ns | overshoot_pct |
| model | small-signal bank and tank runs, then dco_model over 256 codes of both bands in Icarus | reversals, largest step over the mean step |
| repeat | tm_counter in d_cosim, two measurements and one with the divided clock stopped | count_second, done_dead |

The start-up time t90 is the time from the EN edge after which the tank amplitude stays above 90% of its final value and the cycle frequency stays within 2% of its final frequency. The amplitude ripple is the peak-to-peak cycle amplitude over its mean, and 2% of it is about -46 dBc of AM sidebands.

The phase noise is an estimate, because ngspice has no periodic noise analysis. The noise current of pair, tail and tank is the .noise output at the tank over the squared transimpedance, both at the enabled operating point. The tank's loss resistance and Q come from an .ac sweep with EN low. The estimate follows Leeson's model at 1 MHz offset.

The model bench characterises each bit's capacitance at each band's centre frequency from small-signal runs of the bank, and the fixed capacitance and inductances from an .ac run of the tank with EN low. `logic/dco_model.sv` then solves the tank equation for all 256 codes of both bands and prints the reversals and the largest step over the mean step. Its mismatch rows run ten fixed-seed samples a corner. The kit's mismatch reaches each cap_cmim, and every unit cell is its own instance.

The planted faults are listed below. Each is a patch that signoff applies to a copy of the project.

| fault | configuration | what it plants | caught by |
|---|---|---|---|
| bank_missing_via | core | a via of the bank unit cell left out of the layout | LVS |
| bank_msb_seven_units | morsil | bit 7 built from seven unit cells, in schematic and layout | model bench, monotonic_lo |
| switch_gate_open | morsil | the band-switch gate left unconnected, in schematic and layout | dco bench, function_typical_hi |
| switch_bias_vdd | morsil | the band-switch S/D bias returned to VDD, schematic only | not caught, listed miss (note 26) |

The waveform measurements (`measure/`) and the layout scripts are product code with tests in `tests/`. The short benches of single blocks in `benches/blocks/` are run by hand and are not part of CI, except `counter_repeat.sp`, which the repeat bench runs. The plan's design review and the project's answers to it, C1 to C12 included, are in `doc/design_review.rst`, and each design failure met so far is in `doc/design_failures.md` with its cause and fix.

## 8. Open items

Every item not yet met or built stands in `signoff/pending` with its reason, and `make test` prints the list. The real-number model in its full form and its agreement row, the counter's self-checking bench, reset test and flow, and the inverted-GATE fault are not built yet. The fault switch_bias_vdd is a listed miss, since it changes the schematic of a drawn block alone. The buffer, the dividers and the bias block are judged as schematics with estimated wire loads, since they are not drawn.

## 9. CI

`.ci/run` installs the apt and Python packages it uses, then calls `make test`. The landing run below was `.ci/run` on a fresh clone with an empty HOME, pinned to two of the machine's eight cores with `taskset -c 0,1`. It ran on commit 2686841 and took 72 minutes of wall time (134 CPU minutes) against the plan's budget of 100 minutes, split by configuration as below. The times of the checks are those that signoff reports.

| part | time |
|---|---|
| Python tests (198 passed) | 55 s |
| `signoff/core.toml`: DRC 19 s, LVS 6 s, extraction 6 s, rows 22 s, faults 4 s | 57 s |
| `signoff/morsil.toml`: specification rows | 3889 s |
| `signoff/morsil.toml`: planted faults | 328 s |
| `.ci/run` in all, installation included | 71 min 46 s |

The specification rows run on the extracted core. The count bench stops at DONE, and the startup, push, pn, enable and code_step benches simulate the tank without the TSPC stages, so the run fits the budget on two cores. Runs of the same circuits took 48 minutes (commit ba13875), 65 minutes (fc1ded7) and 72 minutes (2686841) on this machine, with the same figures in all three but for code_settle, 0.105 LSB in the first. The wall time therefore varies by up to half from one run to the next, and the slowest run stays 28 minutes within the budget.
