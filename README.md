# Morsil

Morsil is a dual-band digitally controlled LC oscillator on IHP SG13G2 for the clock ADPLL of a multi-rate network PHY. One tank covers 2.45 to 2.65 GHz and 4.90 to 5.20 GHz. An NMOS switch between the halves of L1 puts L1 in parallel with L2 for the high band, and an 8-bit binary bank of cap_cmim capacitors tunes within each band. A CML buffer, a CML divide-by-2 and four TSPC stages give the tank frequency divided by 32, which a test-mode counter measures against a 100 MHz tester clock. The three blocks of the tank core (pair and tail, band switch and bank) are drawn, each is signed off alone on its extraction with wiring resistance, and every transistor row of the specification is judged on their capacitance-only extraction. The wiring between the three blocks is not drawn yet, and `circuits/tank_core.spice` joins them by ideal nets.

A real-number model in SystemVerilog gives the tank frequency and the divided clock from the band, the code and the supply, with parameters fitted to the extracted core at each corner. The test-mode counter is synthesisable SystemVerilog and runs through the kit's stock OpenROAD flow on sg13g2_stdcell.

## 1. Block diagram

The blocks and their nets are shown below. Every analog block is one hand-written SPICE subcircuit in `circuits/`, the counter and the model are SystemVerilog in `logic/`, and the three blocks of the tank core are drawn by one script each, `layout/draw_cap_bank.py`, `layout/draw_dco_core.py` and `layout/draw_ind_switch.py`.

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

The drawn tank core is shown below at one scale, made by `layout/plot_core.py` from the GDS of `make layout`. dco_core is at the top left, with its centre-tap capacitor above the pair, the tail and reference below it and the tail's filter capacitors at the bottom, the band switch between its two DC blocks with its driver and detector below it at the top right, and the bank below. The three blocks are shown side by side, since the wiring between them is not drawn yet.

![Drawn tank core](doc/plots/core.png)

## 2. Pins

The pins of the oscillator (`dco_top`) and of the test-mode counter (`tm_counter`) are listed below.

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 100 uA bias current drawn out of the pin to VSS, which the tail's PMOS reference diode in dco_core carries from VDD |
| EN | input | oscillator enable, VDD levels |
| BAND | input | 0 for 2.45 to 2.65 GHz, 1 for 4.90 to 5.20 GHz |
| D7 to D0 | input | bank code, a rising code lowers the frequency |
| LP, LN | analog | tank nodes, for benches and the inductors |
| CKP, CKN | output | full-rate CML clock, 20 fF load each |
| CKDIV | output | tank frequency over 32, CMOS levels, high while EN is low |
| TCLK | input | 100 MHz tester clock |
| RST_N | input | asynchronous reset of the counter, active low |
| TM_EN | input | a rising edge starts one measurement, a low level clears DONE and COUNT |
| GATE | input | gate of 16 (low) or 4096 (high) TCLK cycles |
| DIVCLK | input | the divided clock, CKDIV |
| COUNT[12:0] | output | divided cycles in the gate, saturating at 8,191 |
| DONE | output | COUNT is valid, TCLK domain |

The real-number model `dco_model` has the ports below. It reads its parameters from the file that the plusarg `+dco_parameters=PATH` names, and `logic/dco_typical.txt` holds those of the typical corner.

| port | direction | type | description |
|---|---|---|---|
| EN | input | logic | enable, F_TANK is 0 and DIVCLK is low while EN is low, where CKDIV is high |
| BAND | input | logic | band select, as the pin |
| CODE[7:0] | input | logic | bank code, as D7 to D0 |
| VDD | input | real | supply in volts, for the pushing |
| F_TANK | output | real | tank frequency in hertz |
| DIVCLK | output | logic | F_TANK over 32 as CKDIV while EN is high. DIVCLK is low while EN is low, where CKDIV is high |

## 3. Operating conditions

The sign-off corners are given below. The specification's ranges are 1.08 to 1.32 V and -40 to 105 C. The inductors are lumped models with a Q of exactly 10 at 2.55 and 5.05 GHz, outside the drawn core.

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | wcs |
| fast | ff | 1.32 V | 105 C | bcs |

The counter's flow times the standard cells at their slow library (1.08 V, 125 C) and fast library (1.32 V, -40 C).

## 4. Results

The figures in sections 4.1 to 4.4 and 4.7 come from one sign-off run, `.ci/run` on a fresh clone of commit fb5e000, pinned to two cores with an empty HOME. That run ended in SIGNOFF PASS for `signoff/core.toml` and in SIGNOFF OPEN for `signoff/morsil.toml`, whose one failure, the planted fault switch_bias_vdd, is on the list of open items. The circuits, layout, benches and logic of this release are those of that run, and later commits change only comments, the documents and the plots, gather the net_resistance tests' figure checks into one helper and make the drawing module refuse a via array up to TopMetal1, which leaves every GDS identical (strmcmp). The landing run on commit 0ca23da (section 10) gave the same verdicts and the same figure for every row.

### 4.1 Specification

The table below gives each row of the specification with its worst value over the typical, slow and fast corners and the corner where it occurs. In the transistor rows the three drawn blocks (pair and tail, band switch and bank) are their extracted netlists with merged fingers, and the bias block, the buffer and the dividers are schematics with estimated wire loads. The signoff summary table words these rows as met on the schematic, although the netlists it simulated for the three drawn blocks were their extractions. The linearity rows come from the real-number model with each bit's capacitance measured on the extracted bank, and the mismatch rows from ten fixed-seed samples at typical, as the specification's rows define them. The logic rows run the counter as RTL in Icarus, and the flow rows come from the kit's stock OpenROAD flow at its slow and fast libraries.

| row | limit | worst | corner | range over corners | from |
|---|---|---|---|---|---|
| band_lo_bottom | at most 2.45 GHz | 2.3912 GHz | fast | 2.2722 to 2.3912 GHz | extracted core |
| band_lo_top | at least 2.65 GHz | 2.7546 GHz | slow | 2.7546 to 2.7896 GHz | extracted core |
| band_hi_bottom | at most 4.90 GHz | 4.5082 GHz | fast | 4.1681 to 4.5082 GHz | extracted core |
| band_hi_top | at least 5.20 GHz | 6.0131 GHz | slow | 6.0131 to 6.1020 GHz | extracted core |
| swing | at least 400 mVpp | 1062.7 mVpp | fast | 1062.7 to 1131.3 mVpp | extracted core |
| startup_lo | at most 50 ns | 8.80 ns | fast | 7.80 to 8.80 ns | extracted core |
| startup_hi | at most 50 ns | 11.55 ns | slow | 9.81 to 11.55 ns | extracted core |
| pushing | at most 50 MHz/V | 13.82 MHz/V | slow | 1.36 to 13.82 MHz/V | extracted core |
| function_typical_lo | 2.45 to 2.65 GHz | 2.5278 GHz | typical | | extracted core |
| function_typical_hi | 4.90 to 5.20 GHz | 4.9774 GHz | typical | | extracted core |
| function_divider | at most 1000 ppm | 1.74 ppm | fast | 0.39 to 1.74 ppm | extracted core |
| power | at most 18 mW | 7.94 mW | typical | | extracted core |
| count_lo | at most 1 count | 0.764 | fast | 0.331 to 0.764 | extracted core and RTL |
| count_hi | at most 1 count | 0.531 | typical | 0.181 to 0.531 | extracted core and RTL |
| monotonic_lo | 0 reversals | 0 | all | | model, extracted bank |
| monotonic_hi | 0 reversals | 0 | all | | model, extracted bank |
| step_lo | at most 3 x mean | 1.893 | slow | 1.708 to 1.893 | model, extracted bank |
| step_hi | at most 3 x mean | 1.783 | fast | 1.745 to 1.783 | model, extracted bank |
| monotonic_lo_mismatch | 0 reversals | 0 | typical, 10 samples | | model, extracted bank |
| monotonic_hi_mismatch | 0 reversals | 0 | typical, 10 samples | | model, extracted bank |
| step_lo_mismatch | at most 3 x mean | 1.912 | typical, sample 9 | | model, extracted bank |
| step_hi_mismatch | at most 3 x mean | 1.883 | typical, sample 6 | | model, extracted bank |
| model_agreement | at most 0.5% | 0.277% | slow | 0.169 to 0.277% | model against extracted core |
| logic_bench | 0 failures | 0 | no corner | | RTL in Icarus, model at typical |
| logic_reset | 0 unknowns | 0 | no corner | | RTL in Icarus |
| flow_route | 0 violations | 0 | slow and fast libraries | | stock flow |
| flow_setup | slack at least 0 | 0.999 ns | slow and fast libraries | | stock flow, 5% derate |
| flow_hold | slack at least 0 | 0.121 ns | slow and fast libraries | | stock flow, 5% derate |
| phase_noise_lo (stretch) | at most -110 dBc/Hz | -115.2 dBc/Hz | fast | -117.8 to -115.2 dBc/Hz | estimate, extracted core |
| phase_noise_hi (stretch) | at most -104 dBc/Hz | -110.0 dBc/Hz | fast | -112.5 to -110.0 dBc/Hz | estimate, extracted core |

Pushing is the chord over 60 mV of supply, centred on the corner's supply where the range allows (1.08 to 1.14 V at slow), with IREF from an ideal 100 uA sink and the control pins held at the corner's supply. A reference current that rises with VDD, as from an on-chip mirror, adds to the pushing, and the slope is largest near 1.08 V.

The phase-noise figures are estimates from .noise and the tank's Q by Leeson's model (section 8), not a periodic noise analysis. The model's agreement at each corner is given in section 4.7.

### 4.2 Own rows

The project's own rows guard the steady state, the settling, the band change, the divider and the committed model parameters. They are listed below with the same run, corners and netlists as section 4.1. The band_change rows run at 1.08 and 1.32 V at every corner.

| row | limit | worst | corner | from |
|---|---|---|---|---|
| band_switch_held | at most 100 mV | 15.9 mV | fast | extracted core |
| divider_edges | at most 1000 ppm | 62.5 ppm | slow | extracted core |
| am_ripple_dco | at most 2% | 1.18% | typical | extracted core |
| am_ripple_startup | at most 2% | 0.79% | fast | extracted core |
| band_lo_top_margin | at least 2.7295 GHz | 2.7546 GHz | slow | extracted core |
| enable_settle | at most 1 LSB | 0.292 LSB | slow | extracted core |
| code_settle | at most 0.25 LSB | 0.015 LSB | slow | extracted core |
| band_change_vpp | at least 200 mVpp | 398.2 mVpp | slow, 1.32 V | extracted core (398.2 to 761.2 mVpp) |
| band_settle | at most 1 LSB | 0.361 LSB | slow, 1.08 V | extracted core (0.023 to 0.361 LSB) |
| vsw_stable | at most 10% | 0.0088% | fast | schematic bias block |
| repeat_count | 12 to 13 counts | 13 | typical | RTL in Icarus |
| repeat_dead_done | 0 | 0 | typical | RTL in Icarus |
| model_committed | at most 0.5% | 0.219% | typical | `logic/dco_typical.txt` against extracted core |

The band_change bench runs code 0x00, where the tank holds the least energy, with one rising and one falling BAND edge while EN is high. Its figures at each corner and supply are given below. The smallest swing falls in every case on the rising edge, when the switch closes and the tank moves to the high band's mode. enable_settle is set at every corner by its case with BAND falling 5 ns before EN rises.

| corner | supply | smallest swing after the edges | frequency 200 ns after the falling edge |
|---|---|---|---|
| typical | 1.08 V | 726.4 mVpp | 0.078 LSB |
| typical | 1.32 V | 761.2 mVpp | 0.070 LSB |
| slow | 1.08 V | 501.2 mVpp | 0.361 LSB |
| slow | 1.32 V | 398.2 mVpp | 0.127 LSB |
| fast | 1.08 V | 655.5 mVpp | 0.026 LSB |
| fast | 1.32 V | 738.1 mVpp | 0.023 LSB |

### 4.3 Drawn core

`signoff/core.toml` judges each drawn block alone on its extraction with wiring resistance. Its results in the same run are listed below. All three blocks pass the kit's DRC deck, whose antenna and density rules were not run, and match their schematics in LVS.

| block | devices, ports in LVS | area | wiring | row | worst | range | limit |
|---|---|---|---|---|---|---|---|
| cap_bank | 165, 12 | 8884 um2 | 802.8 fF, 1331 resistors | bank_step | 1.054 x mean, slow | 1.054 to 1.131 | 0 to 3 |
| cap_bank | | | | bank_balance | 0.177%, slow | 0.157 to 0.177% | at most 1% |
| cap_bank | | | | bank_q | 23.66, fast | 23.66 to 27.21 | at least 19.43 |
| dco_core | 18, 7 | 13851 um2 | 294.5 fF, 453 resistors | core_tail | 1.726 mA, slow | 1.726 to 1.894 mA | at least 1.25 mA |
| dco_core | | | | core_return | 0.892 Ohm, fast | 0.470 to 0.892 Ohm | at most 2 Ohm |
| ind_switch | 37, 7 | 33046 um2 | 552.0 fF, 328 resistors | switch_on_wired | 2.308 Ohm, fast | 2.160 to 2.308 Ohm | at most 4.5 Ohm |
| ind_switch | | | | switch_on (stretch) | 2.308 Ohm, fast | 2.160 to 2.308 Ohm | at most 2.8 Ohm |

The bank_q limit is 80% of the schematic's Q at its worst corner, 24.288 at fast (`signoff sim signoff/core.toml quality --corner fast --schematic` on commit 3903732). The same rows on the resistance extraction of the earlier release, commit 6cc1331, are given below against this release. They show what the capacitance-only extraction had hidden (notes 30 to 33).

| row | earlier release | this release |
|---|---|---|
| core_tail | 0.995 to 1.148 mA | 1.726 to 1.894 mA |
| switch_on_wired | 70.8 to 71.9 Ohm | 2.160 to 2.308 Ohm |
| bank_q | 17.85 at typical | 23.66 to 27.21 |
| bank_balance | 8.07% at typical | 0.157 to 0.177% |

core_return was not a row before this release. `layout/core_return.sp` on the resistance extraction of commit 50891f5, whose layout is that of the release before, read 43.8 Ohm at typical, with the centre-tap capacitor's plate 108.9 Ohm from the VSS port in a DC solve (note 41).

### 4.4 Planted faults

Six of the seven planted faults of section 8 were caught in the run. bank_missing_via failed LVS, switch_single_via failed switch_on_wired at 37.9 to 38.1 Ohm, core_return_single_via failed core_return at 13.4 to 13.9 Ohm, bank_msb_seven_units failed monotonic_lo with one reversal, switch_gate_open failed function_typical_hi at 2.5299 GHz, and gate_select_inverted failed logic_bench with 16 failures. switch_bias_vdd was not caught, because the run stopped on the patched schematic of a drawn block, and it stands as a listed miss.

### 4.5 Corner crossings

`make crossings` ran outside CI on the circuits and layout of commit fb5e000, at the four crossings of device corner, passive corner, supply and temperature that the specification's ranges allow beside the sign-off corners. The tune and startup benches ran on the resistance extraction of the drawn blocks with every finger its own device. Their figures are given below, and every one lies within its limit.

| crossing | low band | high band | vpp min | divider | t90 lo, hi | ripple |
|---|---|---|---|---|---|---|
| slow_cold_high (ss, wcs, 1.32 V, -40 C) | 2.2698 to 2.7516 GHz | 4.1555 to 5.9782 GHz | 1108 mV | 5.0 ppm | 7.20, 9.33 ns | 0.64% |
| fast_hot_low (ff, bcs, 1.08 V, 105 C) | 2.3882 to 2.7860 GHz | 4.4917 to 6.0738 GHz | 942 mV | 60.8 ppm | 9.64, 13.02 ns | 0.56% |
| slow_devices_fast_passives (ss, bcs, 1.08 V, -40 C) | 2.3920 to 2.7929 GHz | 4.5040 to 6.1507 GHz | 1086 mV | 8.9 ppm | 8.01, 8.79 ns | 0.45% |
| fast_devices_slow_passives (ff, wcs, 1.32 V, 105 C) | 2.2663 to 2.7447 GHz | 4.1455 to 5.9079 GHz | 917 mV | 50.6 ppm | 9.89, 16.15 ns | 0.82% |

The band_change bench ran at codes 0x80 and 0xFF at the same crossings, on the merged netlists that sign-off simulates, since CI runs it at 0x00 alone. The table below gives the smallest swing after either edge and the frequency 200 to 210 ns after the falling edge against the settled low band before the rising edge, in the mean step of that crossing's tune run. Every swing stays above the 200 mVpp of band_change_vpp and every frequency within 1 LSB. At these codes the swing dips most when the switch closes, and more at 0xFF than at 0x80, the reverse of the release before, whose pulls drained the tank most at 0x00.

| crossing | 0x80, swing | 0x80, 200 ns after the fall | 0xFF, swing | 0xFF, 200 ns after the fall |
|---|---|---|---|---|
| slow_cold_high | 284.1 mVpp | 0.095 LSB | 249.7 mVpp | 0.068 LSB |
| fast_hot_low | 521.7 mVpp | 0.022 LSB | 471.6 mVpp | 0.016 LSB |
| slow_devices_fast_passives | 536.8 mVpp | 0.107 LSB | 453.2 mVpp | 0.076 LSB |
| fast_devices_slow_passives | 456.8 mVpp | 0.070 LSB | 322.6 mVpp | 0.051 LSB |

The enable bench ran at slow_cold_high and fast_hot_low on the merged netlists of commit fb5e000, and its worst case read 0.099 and 0.087 LSB. The code_step bench ran at the same two crossings and read 0.007 and 0.021 LSB against its 0.25 LSB, so a code step and an enable are judged at both ends of the supply as well. On the release before, commit 0faf409, the same runs read 0.100 and 0.091 LSB and 0.007 and 0.025 LSB, and the band change at fast_hot_low and 0x80 kept 634.0 mVpp, against 521.7 mVpp now.

### 4.6 Band toggle

The commands of `make band-toggle` ran at the three corners outside CI, on the circuits and layout of commit fb5e000. They flip BAND while the oscillator runs at code 0x80 on the merged extraction of the drawn blocks. BAND rose at 50 ns and fell at 350 ns. The table below gives the time from each edge after which the tank frequency stays within 1 LSB of the new band's settled frequency. The tank kept running through both edges at every corner. After a rising edge, source and drain fall through their bias resistors while the low band runs on, and the switch closes once their mean is low enough (section 7.3). After a falling edge the switch opens at once, and the frequency settles as source and drain return to LCT. The band_change bench holds the swing through both edges and the frequency 200 ns after a falling edge at code 0x00, the hardest code, at both ends of the supply at every corner (section 4.2). The specification sets no limit on the settling time.

| corner | rising BAND, to 1 LSB | falling BAND, to 1 LSB |
|---|---|---|
| typical | 37 ns | 88 ns |
| slow | 54 ns | 122 ns |
| fast | 27 ns | 75 ns |

The release before this one took 36, 53 and 26 ns and the same times after a falling edge. An earlier release took 17 to 28 ns after a rising edge and 200 to 226 ns after a falling edge, with pulls that stopped the tank at code 0x00 at a crossing (note 37).

For about 1 ns after a falling edge the high band's mode dies while the low band's grows, and in the run at typical three zero crossings of LP - LN come 120 to 173 ps apart, read as 8.3, 5.9 and 5.8 GHz, before the tank settles into the low band at 2.3 to 2.5 GHz. The frequency plot shows this as a spike at 350 ns. The swing stays at 1.2 Vpp through it, and the plot of the release before shows the same spike.

The plot below shows the run at typical.

![Band toggle](doc/plots/band_toggle.png)

### 4.7 Curves

The agree bench's largest model error in the CI run is 0.277% at slow, and 0.169 to 0.277% over the corners. The committed typical parameters of `logic/dco_typical.txt` meet the same run's stepped codes within 0.219% at typical (model_committed).

The plot below shows the frequency against the code in both bands at typical, from dco_model with that corner's fit, and the agree bench's transistor points on the extracted core.

![Tuning](doc/plots/tuning.png)

The start-up of both bands from the startup bench at typical is shown below. The tank starts from the seeded noise current alone.

![Start-up](doc/plots/startup.png)

The tank and the divided clock CKDIV from the dco bench at typical, code 0x80, are shown below, with 32.000 tank cycles to one CKDIV cycle in both bands.

![Divided clock](doc/plots/divided_clock.png)

### 4.8 Integration step

The dco, tune and push benches integrate at a fixed trapezoidal step of 5 ps and correct each frequency by f tan(x)/x, x = pi f h (section 8). The correction was checked against one converged run a band, outside CI, on commit aedcf1e, with this release's dco deck and inductors and the merged extraction of the blocks as drawn before this release's mending. The dco deck ran at typical, code 0x80, on the merged extraction, with the trapezoidal rule at 5 ps and at 1 ps, both corrected. The table below gives the results and the wall time of one band's run.

| band | gear, 2 ps | trapezoidal 5 ps, corrected | trapezoidal 1 ps, corrected | 5 ps against 1 ps | time at 5 ps | time at gear 2 ps |
|---|---|---|---|---|---|---|
| low | not run | 2.564507 GHz | 2.564381 GHz | +0.005% | 63 s | not run |
| high | 5.020209 GHz | 5.027182 GHz | 5.026363 GHz | +0.016% | 59 s | 130 s |

Gear at 2 ps, the step of the earlier release, reads 0.12% below the converged figure in the high band. The agree bench still fits and compares uncorrected trapezoidal frequencies, and its own converged reference is open (section 9).

## 5. Test mode

The test-mode counter measures the oscillator's frequency against the 100 MHz TCLK. Its gate is 16 or 4,096 TCLK cycles, and it counts the rising edges of the divided clock CKDIV, which runs at the tank frequency over 32. A measurement runs as follows.

1. Hold RST_N high and TM_EN low, and run TCLK.
2. Set BAND and the code, raise EN and let the tank settle, which takes 200 ns after EN, also when BAND fell just before EN, 20 ns after a code step and 200 ns after a falling BAND (section 4.2). After a rising BAND wait 100 ns, against 26 to 53 ns measured at code 0x80 (section 4.6).
3. Set GATE, low for 16 cycles or high for 4,096 cycles, and raise TM_EN.
4. Wait for DONE, then read COUNT. DONE rises about 0.25 us after TM_EN with the short gate and about 41 us after it with the long gate.
5. Drop TM_EN for 1 ns or more, which clears DONE and COUNT, before the next measurement.

The counter samples GATE once, when its gate opens after the CKDIV domain has started. The conversion from COUNT to the tank frequency and the resolution at the typical corner are given below. The resolution is compared with the mean step of the bank in each band from the model at typical (`make model`), 1.84 MHz in the low band and 7.08 MHz in the high band.

| GATE | gate time | tank frequency | one count, low band | one count, high band |
|---|---|---|---|---|
| 0 | 160 ns | COUNT x 200 MHz | 109 steps | 28 steps |
| 1 | 40.96 us | COUNT x 0.78125 MHz | 0.42 step | 0.11 step |

A count may differ by one from the frequency times the gate, since each end of the gate falls on one CKDIV edge. COUNT saturates at 8,191, which the long gate reaches above 6.40 GHz. A low RST_N clears the counter at any time like a low TM_EN. If CKDIV stops, DONE never rises, and a low TM_EN still clears the counter.

## 6. Set-up and use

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
| `make layout` | draws the three core blocks, measures the project's own rules (LU.b and wide-line spacing) and runs `signoff run signoff/core.toml` (DRC, LVS, extraction with wiring resistance, the rows of each block) |
| `make merge` | draws the core, extracts it without wiring resistance and joins parallel fingers into build/merged, the netlists that `signoff/morsil.toml` simulates |
| `make pex CORNER=slow BAND=1 CODE=0x80` | the oscillator with the three core blocks as the merged extraction that sign-off simulates; prints frequency, swing and start-up |
| `make model` | dco_model over all 256 codes of both bands with `logic/dco_typical.txt`; prints the table, the band edges, the reversals and the largest step over the mean step |
| `make agree CORNER=slow` | the agree bench at one corner on the merged extraction, through `signoff sim` |
| `make typical-parameters` | the agree bench at typical, then writes its fitted parameters to `logic/dco_typical.txt` |
| `make logic` | the counter's self-checking bench around dco_model, its saturation variant and the reset test, in Icarus; prints each case, failures and reset_unknowns |
| `make flow` | tm_counter through the stock OpenROAD flow and timing at the slow and fast libraries; prints route_violations, setup_slack_ns and hold_slack_ns |
| `make crossings` | tune and startup benches, and the band change at 0x80 and 0xFF, at the four corner crossings on the extracted core, four runs at a time |
| `make band-toggle CORNER=typical` | BAND flipped while the oscillator runs on the merged extraction; time to 1 LSB of the new band |
| `make tester CODE=0x3F BAND=0` | whole circuit with the counter in d_cosim, 16-cycle gate; prints the count and the tank frequency |
| `make plots RUN=DIR CORNER=typical RUN_NAME=NAME` | the tuning, start-up, divided-clock and band-toggle plots from a sign-off run folder and the band-toggle run, and the plot of the drawn core |
| `make cosim` | compiles tm_counter for ngspice's Icarus bridge into build/logic |
| `make pytest` | the tests of the measurement, layout and plot code |

Runs by hand go to `build/runs/`, one folder a run. `tools/spice_run.py` puts the corner's model sections, temperature and supply in front of a bench deck and runs ngspice, so the decks themselves stay free of models, as signoff wants them. With `--extracted DIR` it replaces the drawn blocks by DIR/CELL.spice. The plots need matplotlib, which `make setup` installs for `python3`.

## 7. Design

### 7.1 Tank and tuning

L2 is 4.7 nH with a centre tap and L1 is 3.7 nH in two halves, both lumped models with a Q of exactly 10 at 2.55 and 5.05 GHz, the centres of the two bands (`circuits/inductors.spice`). They were sized for the extracted core, whose fixed capacitance in the low band is 685 fF against 408 fF on the schematic, most of it from the Metal5 plates of the DC blocks (`doc/design_failures.md`, note 23). A rising code adds capacitance, so frequency falls as the code rises.

### 7.2 Core and bias

The NMOS pair (48/0.15 um each) runs from a PMOS tail of eighteen 16.8/0.35 um fingers, mirrored from a diode of one such finger that carries the 100 uA reference. The diode is drawn beside the tail in dco_core, and its gate PB also feeds the bias block's mirrors. Both sources sit on VDD, so a supply step moves gate and source of the tail together. The tail carries 1.73 to 1.89 mA over the corners on the extraction with wiring resistance, a mirror ratio of 17.2 to 18.8 against the drawn 18 (section 4.3). The tail gate is filtered by 1.25 kOhm and 8 pF. EN drives a series PMOS switch between the tail and the centre tap, in an n-well of its own on its source, which drops 51 to 60 mV at the tail current. PB stays biased while EN is low, so a rising EN charges LCT and nothing else. While EN is low a 120 uA replica of the pair holds LCT 60 to 150 mV below its running level, 0.37 against 0.47 V at typical (`benches/blocks/hold.sp`, note 44), so a rising EN moves the tank common mode by that much. A 1.1 pF capacitor on the VSS strip returns the second harmonic from LCT, and cuts LCT's ripple in the high band from 64 to 12 mVpp (note 41).

VSW, the rail for every switch gate and off-state bias, is regulated. A PMOS source into a wide NMOS replica of the switches and a 12.5 kOhm rppd resistor sets its reference VREF, which tracks the NMOS threshold, and a one-pole regulator with 10 pF copies VREF onto VSW, because a code step draws about 1 pC from VSW. NB, the reference of the CML tails, is pulled to VSS while EN is low, since the CML blocks have no enable pin of their own.

### 7.3 Band switch

The band switch is a 400/0.13 um NMOS between the halves of L1, with 20 pF DC blocks on each side. Its source and drain sit at VSS when it is on, with its gate at VDD, which gives 2.16 to 2.31 Ohm from SWA to SWB on the extraction with wiring resistance. When it is off they sit at LCT through two 1.5 kOhm resistors and a pass gate, so they follow the tank common mode through the blocks and through their bias alike.

A change of BAND while the tank runs is sequenced in the block itself. On a rising BAND, SBIAS, the far end of the two 1.5 kOhm bias resistors, goes to VSS at once, and source and drain fall through the resistors alone. The resistors load the tank exactly as they do throughout the low band, so the fall costs the tank only the resistors' current of at most 0.7 mA, which the tail supplies through L1 and L2. A detector on SMEAN, the mean of source and drain from two 30 kOhm resistors, closes the switch once that mean falls near 0.25 V, where the gate at VDD turns the switch fully on. The detector has hysteresis, so GSW rises in one edge instead of crossing the switch's partly-on range slowly, where it drains the tank fastest. Only then do two pulls of 4/0.25 um gated at VSW hold source and drain at VSS, where they hardly swing, and they return them within about 10 ns when the tank's common mode moves as it starts. Pulls that acted while the switch was still open sank 0.6 mA a side from source and drain that swing from 0 to 1 V every cycle, and at code 0x00 they stopped the tank (note 37). On a falling BAND the gate falls at once and source and drain return to LCT through the same resistors and a pass gate with a 120 um NMOS. LCT sits near mid-supply, where at slow and 1.08 V a smaller pass gate works near its threshold and held SBIAS below LCT for most of the 200 ns (note 38). The return then takes a time constant of about 45 ns at slow. The 1.5 kOhm resistors load the low band, whose swing at slow falls from about 1.42 Vpp with the earlier 5 kOhm to 1.16 Vpp.

### 7.4 Bank

The bank has eight binary bits. Bits 4 to 7 repeat one unit cell of 16 LSB 1, 2, 4 and 8 times, and one driver a bit serves all of its cells. Bits 0 to 3 have cells of their own, whose capacitors were solved from the extracted bank so that each carries its share of the unit's swing (notes 22 and 30). Every switch has an odd finger count, so its two switch nodes X and Y each take one outer strip, and LP and LN see the same capacitance within 0.17% at 0x00, 0x80 and 0xFF. The off cells' switch nodes return to VSW within about 7 ns, so a code step settles within 20 ns.

### 7.5 Clock path and test mode

A two-stage CML buffer (a 0.6 mA preamplifier and a 1.4 mA driver) drives the CKP and CKN pins and a static CML divide-by-2 (0.75 mA a latch). A CML-to-CMOS stage and four TSPC toggle stages divide by 16 more, so CKDIV runs at the tank frequency over 32. The counter tm_counter takes one measurement per rising TM_EN. Its gate of 16 or 4096 TCLK cycles is synchronised into the CKDIV domain, the 13-bit count saturates at 8,191, and DONE rises in the TCLK domain only after the CKDIV domain has stopped counting. TM_EN low for 1 ns or more clears DONE and COUNT, and with CKDIV stopped DONE never rises.

### 7.6 Layout

`layout/draw_cap_bank.py`, `layout/draw_dco_core.py` and `layout/draw_ind_switch.py` draw cap_bank, dco_core and ind_switch, each as its own top cell in build/layout, with the kit's PCells and wires drawn by the scripts, without a router. The three share `layout/drawing.py`, which sets up the kit's PCell library and holds the via stacks, wires and finger rows. The pair is one row of 3 um fingers in an ABBA pattern with a dummy at each end, and the DC-gated devices (tail, enable switch, band switch and bank switches) have fingers of 10 to 20 um. Every path that carries the tail current, the tank's RF current, the second harmonic or the pair's gate current has via arrays at every level along its width, and its widths meet the kit's DC current-density limits at 105 C (SG13G2 Process Specification, section 2.15). The tail's VDD feed and the EN switch's LCT output are Metal1 straps with arrays of 38 x 3 and 28 x 2 vias, the band switch's source and drain join the plates of their DC blocks through via fields along the switch's whole length, and each bank cell joins its switch to its capacitor plates through a 14 x 3 array a level. The kit's via stack draws a single TopVia1 whatever its columns, so the scripts draw rows of TopVia1 where current reaches TopMetal1 (note 45).

Each block's supply and tank pins sit at its edge, on a layer that a spine above can land on, with nothing drawn over them. dco_core has LP and LN at the pair's ends, VSS on a Metal5 strip above the pair and LCT on the TopMetal1 plate of the centre-tap capacitor at its upper edge, and VDD on the filter capacitors' TopMetal1 at its lower edge. The pair's sources meet a 2 um Metal1 bar that rises at both ends through 6 x 4 arrays to the VSS strip, and the centre-tap capacitor's Metal5 plate is merged into that strip (notes 41 and 42). cap_bank has LP and LN on its TopMetal1 rails and VSS and VSW on Metal5 pads at its left end, and ind_switch has SWA and SWB on its capacitors' TopMetal1 plates and VDD, VSS, VSW and LCT on Metal5 pads along its lower edge. Every gate of the pair is contacted twice with two vias a level, and the two gate lines are 0.8 um of Metal3 and Metal4 with arrays between them. On the RC extraction of `signoff run signoff/core.toml` on commit e2bd852, `layout/net_resistance.py` gives 3.80 Ohm from LP to the gates it drives and 3.95 Ohm from LN to its own, as the mean drop with equal shares of current into the gates, against 11.3 and 5.4 Ohm before (note 43).

`layout/check_rules.py` measures LU.b and the wide-line spacing rules on the drawn GDS and fails on a violation. DRC, LVS and extraction with wiring resistance run through `signoff run signoff/core.toml`, whose rows judge each block alone on that extraction. The kit's antenna and density rules are not run. `layout/merge_fingers.py` joins the parallel fingers of a capacitance-only extraction (`make merge`) into one kit device with a multiplier each, which gives the same frequencies as the fingers one by one at a cost close to the schematic's (note 25). Section 1 shows the three blocks.

### 7.7 Model

`logic/dco_model.sv` solves the tank equation for the band and the code. In the low band L2 alone resonates with the tank capacitance C. In the high band L1 is in parallel with L2, in series with the two DC blocks Cb of the band switch. The tank frequency w and the model's output F_TANK follow from the equations below, with C_fixed, C_large, the bit capacitances C_k and the scale s given for each band and d_k the bits of the code.

```
w^2 C   = 1/L2                               low band
w^2 C   = 1/L2 + 1/(L1 - 2/(w^2 Cb))         high band
C       = C_fixed + C_large + sum of d_k C_k
F_TANK  = s w / 2 pi (1 + K_push (VDD - VDD_0))
```

The model solves the high band by bisection above the series resonance of the L1 branch, where the branch is inductive. DIVCLK toggles after every 16 tank cycles at the frequency of the cycle's start, so it runs at F_TANK over 32, and it is low while EN is low. CKDIV on the transistors is high while EN is low instead, since the disable hold of tspc_div16 holds its last stage low and the output inverter drives CKDIV high. CKDIV therefore rises once when EN falls, and its first edge after EN rises is a falling one. No requirement sets this level, and the counter's results for a running tank are the same with either level.

The 27 parameters come from the agree bench at each corner. Its small-signal runs give each bit's capacitance at the centre of each band, and an .ac run of the tank with EN low gives C_fixed, L1, L2 and Cb, as in the model bench. Settled transient anchors at 0x00 and 0xFF of each band then fix C_large and s, which carry what the small-signal runs miss, such as the pair's capacitance over a full swing and the harmonics. Two supplies 60 mV apart at the high-band code nearest 5.2 GHz give K_push. `make typical-parameters` writes the fit at typical to `logic/dco_typical.txt`, which `make model` and the logic bench read.

### 7.8 Counter and flow

tm_counter has two clock domains. The CKDIV domain counts while its two-flop synchronised copy of the gate is high, and the TCLK domain times the gate and captures the count once a synchronised stop flag rises, when the count has been static for two TCLK cycles or more. RST_N and TM_EN clear both domains at once, since CKDIV may be stopped, and two flip-flops in each domain time the release.

`benches/flow.sh` runs the stock OpenROAD flow of the kit for ihp-sg13g2 on sg13g2_stdcell with `flow/config.mk`, from synthesis with the slang front end to the final GDS. The constraints in `flow/constraint.sdc` time TCLK at 10 ns and DIVCLK at 4.5 ns, a little faster than the 6.5 GHz over 32 of the fast corner's top code. The two clocks are asynchronous, so every path between them loses its hold check and keeps a setup bound of one period of the capturing clock without clock latency. The count bus is bounded by one TCLK period, since it is static when captured. A 5% derate applies to cell and net delays, and the flow repairs setup and hold at the slow and fast libraries together, with a hold margin of 0.1 ns. The port budgets count from the mean arrival of TCLK at the registers, for which the constraints source signoff's helper `sdc.tcl`. The routing tracks lie on the cells' grid, the clock tree gives each buffer at most eight leaves, and the fill uses no decap cells, as the traps of this kit in `signoff help closing` ask. The die is 164 x 164 um, with a core utilisation of 25% and a placement density of 0.60. Synthesis gives 204 cells, 55 of them flip-flops, and the routed block holds 248 cells, 4,552 um2 or 28% of the core, in the CI run of section 4. After the flow, one OpenROAD session a library corner reads the final database and its parasitics and reports the worst setup and hold slacks.

## 8. Verification

The benches are plain ngspice decks in `benches/`, listed below with what they print. The startup bench starts the oscillation from a seeded Gaussian current across the tank (`tank_noise` in `benches/stimulus.spice`) and never from an initial condition. The benches that measure the settled oscillation hold EN high from the operating point and start the tank with a kick of 0.2 pC (`tank_kick`), which settles in about 25 ns. The dco, tune and push benches, which judge an absolute frequency, integrate with the trapezoidal rule at a fixed 5 ps. That rule lowers an LC frequency f by a known amount, and the post script corrects each frequency by f tan(x)/x with x = pi f h, at less than half the cost of gear at 2 ps (section 4.8). It refuses a record whose steps are not that step. The other decks use gear at 5 ps. The agree bench uses trapezoidal integration at 5 ps without the correction, whose error its anchors carry into the fit (note 27 of the design failures). The startup, push, pn, enable, code_step and band_change decks instantiate `dco_tank`, the part of `dco_top` from the bias to the divide-by-2, without the TSPC stages, which they do not read. Each of them loads the divide-by-2 with the 10 fF a side of the TSPC divider's input pair.

| bench | what it simulates | figures |
|---|---|---|
| dco | whole circuit at 0x80, 75 ns in each band, measured from 25 ns | f_lo_GHz, f_hi_GHz, div_err_ppm, power_mW, am_ripple_pct |
| tune | whole circuit at 0x00 and 0xFF in both bands, measured over the last 15 ns | band edges, vpp_min_mV, div_edge_err_ppm |
| startup | EN edge at 5 ns, code 0xFF, both bands, started from noise | t90_lo_ns, t90_hi_ns, sd_hi_mV, am_ripple_pct |
| push | anchors at 0x00 and 0xFF, the code for 5.2 GHz, then the chord over 60 mV of supply at that code, with IREF from an ideal 100 uA sink and the control pins at the corner's supply (section 4.1) | pushing_MHz_per_V, dvsw_dvdd |
| count | whole circuit and tm_counter in d_cosim, 16-cycle gate, stops at DONE | error_lo_counts, error_hi_counts |
| pn | transient, .ac and .noise at 0x80 in both bands | pn_lo_dBc, pn_hi_dBc (estimates) |
| enable | rising EN at 0x00 in both bands, and in the low band after BAND fell 5 ns before EN, against the same code started settled | settle_lsb |
| code_step | code 0x7F to 0x80 and back in both bands, against settled codes | settle_lsb |
| band_change | BAND rising at 30 ns and falling at 130 ns at 0x00, EN high, 340 ns, at 1.08 and 1.32 V at every corner, and a settled run at 0xFF | vpp_min_mV, vpp_rise_mV, vpp_fall_mV, settle_lsb |
| vsw_step | bias block, 1 pC drawn from VSW in 5 ns | overshoot_pct |
| model | small-signal bank and tank runs, then dco_model over 256 codes of both bands in Icarus | reversals, largest step over the mean step |
| repeat | tm_counter in d_cosim, two measurements and one with the divided clock stopped | count_second, done_dead |
| agree | its own model bench runs, anchors at 0x00 and 0xFF of both bands, a supply pair, one transient a band through eight codes, then dco_model with its own fit and with `logic/dco_typical.txt` | max_error_pct, committed_error_pct |
| logic | the counter's self-checking bench around dco_model, a saturation variant and the reset test, in Icarus | failures, reset_unknowns |
| flow | tm_counter through the stock OpenROAD flow, then timing at the slow and fast libraries | route_violations, setup_slack_ns, hold_slack_ns |

The start-up time t90 is the time from the EN edge after which the tank amplitude stays above 90% of its final value and the cycle frequency stays within 2% of its final frequency. The amplitude ripple is the peak-to-peak cycle amplitude over its mean, and 2% of it is about -46 dBc of AM sidebands.

The phase noise is an estimate, because ngspice has no periodic noise analysis. The noise current of pair, tail and tank is the .noise output at the tank over the squared transimpedance, both at the enabled operating point. The tank's loss resistance and Q come from an .ac sweep with EN low. The estimate follows Leeson's model at 1 MHz offset.

The model bench characterises each bit's capacitance at each band's centre frequency from small-signal runs of the bank, and the fixed capacitance and inductances from an .ac run of the tank with EN low. `logic/dco_model.sv` then solves the tank equation for all 256 codes of both bands and prints the reversals and the largest step over the mean step. Its mismatch rows run ten fixed-seed samples a corner. The kit's mismatch reaches each cap_cmim, and every unit cell is its own instance.

The agree bench fits the model at its corner (section 7.7) and then steps one transient a band through the codes 0x13, 0x2C, 0x55, 0x7F, 0x80, 0xAA, 0xD3 and 0xEC. The first code holds for 40 ns and each later code for 30 ns, and the tank frequency is measured over the last 10 ns of each code, from 20 ns after its step. The code_settle row holds the tank within 0.25 LSB of the settled code 20 ns after a step at every corner (section 4.2), so the stepped run reads settled codes and no code needs a start of its own. The figure is the largest error of the model against the sixteen stepped codes, in percent of the transistor frequency. The model must also meet its own four anchors within 0.01%, or the bench stops. The bench also runs dco_model with the committed typical parameters of `logic/dco_typical.txt` over the same codes and prints its largest error as committed_error_pct, which the row model_committed holds at 0.5% at typical. A circuit change that leaves the committed file behind fails that row until `make typical-parameters` writes the file again.

The logic bench runs tm_counter around dco_model with `logic/dco_typical.txt`, and each measurement must read COUNT within one count of the model's F_TANK over 32 times the gate, with DONE no earlier than the gate's length and at most 1 us later, and both held afterwards. Its cases are both gates at 0x00 and 0xFF of both bands, a second measurement after a 1 ns TM_EN low, TM_EN dropped in the middle of a gate, GATE changed during a count with each gate, RST_N during a count and after DONE, the divided clock stopped before a measurement and lost in the middle of one. A second run raises the high band's scale so that code 0x00 runs at 6.6 GHz and checks that the long gate saturates at 8,191. The reset test starts three counters with every input unknown, one with both clocks running, one with the divided clock parked low and one with both clocks parked. It counts the unknown bits of COUNT and DONE while RST_N is low and again after RST_N rises with TM_EN low, with GATE unknown throughout.

`signoff/core.toml` judges each drawn block alone on its extraction with wiring resistance, with the benches below.

| bench | block | what it simulates | figures |
|---|---|---|---|
| bank | cap_bank | small-signal bank at eight codes, 5.05 GHz | step_ratio, lsb_fF, step_XX_lsb |
| balance | cap_bank | LP and LN each driven alone, the other at AC ground, at 0x00, 0x80 and 0xFF, 5.05 GHz | balance_pct, lp_XX_fF, ln_XX_fF |
| quality | cap_bank | differential admittance at 0xFF, 5.05 GHz | q_ff, c_ff_fF, r_series_ohm |
| core | dco_core | DC operating point with EN high, LP, LN and LCT joined as by L2 | tail_mA, switch_drop_mV, mirror_ratio |
| switch | ind_switch | SWA to SWB with the switch on, 5.05 GHz | r_on_ohm |
| return | dco_core | LCT to VSS with EN low, 10.1 GHz | return_ohm, return_pF |

The planted faults are listed below. Each is a patch that signoff applies to a copy of the project.

| fault | configuration | what it plants | caught by |
|---|---|---|---|
| bank_missing_via | core | a via of the bank unit cell left out of the layout | LVS |
| switch_single_via | core | one side of the band switch joined to its DC blocks by a single via stack, as in the earlier release | switch_on_wired |
| core_return_single_via | core | the centre-tap capacitor's plate off the VSS strip, joined by one via at each end of a Metal4 link | core_return |
| bank_msb_seven_units | morsil | bit 7 built from seven unit cells, in schematic and layout | model bench, monotonic_lo |
| switch_gate_open | morsil | the band-switch gate left unconnected, in schematic and layout | dco bench, function_typical_hi |
| switch_bias_vdd | morsil | the band-switch S/D bias returned to VDD, schematic only | not caught, listed miss (note 26) |
| gate_select_inverted | morsil | GATE read the wrong way round, 16 cycles for high and 4,096 for low | logic bench, logic_bench |

The waveform, model, agree and flow measurements (`measure/`), the layout scripts, the logic bench's script and the plot generator are product code with tests in `tests/`. The short benches of single blocks in `benches/blocks/` are run by hand and are not part of CI, except `counter_repeat.sp`, which the repeat bench runs. `benches/blocks/hold.sp` gives the level at which the replica holds LCT with EN low against its running level, LCT's ripple while the core runs, and LCT's lowest level when BAND rises with EN low (note 44). `layout/net_resistance.py` solves the DC resistance of one extracted net from its pin to chosen device terminals. The plan's design review and the project's answers to it, C1 to C12 and D1 to D10 included, are in `doc/design_review.rst`, and each design failure met so far is in `doc/design_failures.md` with its cause and fix.

## 9. Open items

Every item not yet met or built stands in `signoff/pending` with its reason, and `make test` prints the list. The items below are open in this release.

| item | state | reason |
|---|---|---|
| fault switch_bias_vdd | listed miss | the patch changes the schematic of a drawn block alone, so the run stops on the mismatch with its extraction (note 26) |
| wiring between the drawn blocks | not drawn | `circuits/tank_core.spice` joins the three blocks by ideal nets, so LP, LN, LCT, SWA and SWB between them are neither extracted nor judged (review findings D3 and P2) |
| buffer, dividers and bias block | schematics | not drawn, judged with estimated wire loads |
| dead tank | not built | with a silent input the CML divide-by-2 free-runs, so a tank that never starts still gives a count (D5) |
| agree bench | uncorrected | it fits and compares trapezoidal 5 ps frequencies without the correction of section 4.8, and has no converged reference of its own (D6) |
| `make sim` and `make tester` | schematic | they run the schematic of the drawn blocks, whose frequencies lie 6 to 22% above the extraction's (D7) |
| CML tails at slow | below their design currents | the three CML tails sit below VDSAT at slow (D8) |
| model and logic | review findings D9 | the model keeps its divider phase through a short EN low pulse, the reset test never raises TM_EN, and K_push comes from the high band alone |
| antenna and density rules | not run | `signoff/core.toml` runs the kit's DRC deck without them |
| fine-tuning bank | not built | the specification's fine bank, its rows and its terms in dco_model are not built yet |
| supply-ripple spur bench | not built | no bench drives a ripple onto VDD and judges the sidebands yet |
| CI wall time | over budget in the last run | the landing run on 0ca23da took 188 minutes on two cores, against 100 minutes, on a machine that ran every part 2.0 to 2.7 times slower than the run on fb5e000 (section 10) |

Moving the tail's reference diode into dco_core left the bias block's other mirrors on PB 13 to 14% above their earlier currents, and VSW at 0.903 V instead of 0.876 V at slow on the schematic (note 32). Every row was run again with it.

## 10. CI

`.ci/run` installs the apt and Python packages it uses, then calls `make test`. Each landing run below was `.ci/run` on a fresh clone with `../shared` beside it and an empty HOME, pinned to two of the machine's eight cores with `taskset -c 0,1`. The run on commit fb5e000 took 75 minutes 24 seconds of wall time (4524 s) against the plan's budget of 100 minutes. The run on commit 0ca23da, whose circuits, benches and logic are those of fb5e000, took 188 minutes 36 seconds (11316 s), over both the budget and CI's 120 minutes. Its split by configuration is given below beside that of fb5e000. The times of the checks are those that signoff reports.

| part | fb5e000 | 0ca23da |
|---|---|---|
| Python tests (368 passed) | 91 s | 230 s |
| `signoff/core.toml`: DRC, LVS, extraction with resistance, rows, faults | about 111 s | about 220 s |
| `signoff/morsil.toml`: specification rows | 4208 s | 10554 s |
| `signoff/morsil.toml`: planted faults | 134 s | 358 s |
| `.ci/run` in all, installation included | 75 min 24 s | 188 min 36 s |

Every part of the run on 0ca23da took 2.0 to 2.7 times as long as on fb5e000, with the same work and the same figures, which points at the machine and not at the project. The budget holds only on a machine as fast as that of the run on fb5e000 (section 9).

For the run on fb5e000, the core configuration gained the row core_return and the fault core_return_single_via, and the Python tests those of `layout/net_resistance.py`. The crossings of section 4.5, the enable and code_step runs at two crossings and the band toggle of section 4.6 ran on the other six cores during that run. Nothing else ran on cores 0 and 1 during the run on 0ca23da, apart from a few seconds of shell commands. The landing run before, on commit 5563ebb, took 86 minutes 57 seconds with 4898 s of specification rows, and a second run of the same circuits on commit 0faf409 took 74 minutes 57 seconds. Runs of the same circuits have varied by a factor of 2.5 in wall time, so the margin of 25 minutes of the run on fb5e000 does not hold on a slower machine.
