Morsil count: test-mode count of the whole circuit, 16-cycle gate
* ----------------------------------------------------------------------------
* count.sp : transistor oscillator and tm_counter in d_cosim
* ----------------------------------------------------------------------------
* EN is high from the operating point and a kick starts the tank, which
* settles in about 25 ns. A kick while the tail is still turning on dies
* away, so the start-up from EN is left to the startup bench. TM_EN rises
* right after RST_N at 2.5 ns, since the counter's synchronisers hold the
* gate shut for at least four TCLK cycles more, until about 50 ns, when the
* tank has settled. The run stops 2 ns after DONE rises, and the post script
* reads COUNT 1 ns after DONE. Each run holds one band, and count.sh runs
* both.
*
* The time step is coarser than in the benches that judge an absolute
* frequency. The row compares the count with the tank frequency of the same
* run over the same gate, so the integration's frequency error drops out.
* The step follows the relative tolerance, not the largest step: at 1e-4 the
* steps average 2.7 ps whatever the largest step, and at 1e-3 about 6.7 ps.
.param vdd=1.2 band=0 code=128
.include circuit.spice
.include stimulus.spice

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd}
Vlevel  LEVEL 0     {vdd}
Xref    IREF  0                                            reference_current
Xen     EN    0                                            enable_edge  ton=0.5n level={vdd} start={vdd}
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BAND 0                     code_word    code={code} band={band} level={vdd}

* ---------------------------------------------------------------- device under test
XDUT    VDD 0 IREF EN BAND D0 D1 D2 D3 D4 D5 D6 D7 LP LN CKP CKN CKDIV  dco_top
Xkick   LP LN                                              tank_kick    ton=0.1n
Cckp    CKP   0     20f
Cckn    CKN   0     20f

* ---------------------------------------------------------------- tester
* 100 MHz with 100 ps edges through 50 Ohm; the other pins through 1 kOhm
Vtclk   TCLK_S  0   pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rtclk   TCLK_S  TCLK    50
Vrst    RST_S   0   pwl(0 0 2n 0 2.05n {vdd})
Rrst    RST_S   RST_N   1k
Vtm     TM_S    0   pwl(0 0 2.5n 0 2.55n {vdd})
Rtm     TM_S    TM_EN   1k
Vgate   GATE_S  0   0
Rgate   GATE_S  GATE    1k
Xwtclk  TCLK    0   cparasitic c=5f
Xwrst   RST_N   0   cparasitic c=5f
Xwtm    TM_EN   0   cparasitic c=5f
Xwgate  GATE    0   cparasitic c=5f
Xwdiv   CKDIV   0   cparasitic c=5f

* ---------------------------------------------------------------- counter logic
Ain     [TCLK RST_N TM_EN GATE CKDIV] [d_tclk d_rst_n d_tm_en d_gate d_divclk] pin_in
Acount  [d_tclk d_rst_n d_tm_en d_gate d_divclk]
+       [d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done] tm_counter
Aout    [d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done]
+       [C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 DONE] pin_out
.model pin_in      adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model pin_out     dac_bridge  out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.model tm_counter  d_cosim     simulation="ivlng" delay=10p
+                  sim_args=["$ROOT/build/logic/tm_counter.vvp"]

* ---------------------------------------------------------------- end of the run
* STOP follows DONE by 2 ns and ends the transient.
Astop   d_done  d_stop                                     stop_delay
Astopa  [d_stop] [STOP]                                    stop_out
.model stop_delay  d_buffer    rise_delay=2n fall_delay=10p
.model stop_out    dac_bridge  out_low=0 out_high=1 t_rise=10p t_fall=10p

* ---------------------------------------------------------------- time step
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save lp ln done level tm_en tclk ckdiv stop c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12
stop when v(stop) > 0.5
tran 10p 400n 0 10p

* ---------------------------------------------------------------- outputs
let tank   = v(lp) - v(ln)
let done   = v(done)
let tm_en  = v(tm_en)
let tclk   = v(tclk)
let divclk = v(ckdiv)
let count  = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) + 4096*v(c12)) / v(level)
wrdata count.txt tank done count tm_en tclk divclk
.endc
.end
