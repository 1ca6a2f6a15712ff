Morsil code_step: settling after a code step of every bit
* ----------------------------------------------------------------------------
* code_step.sp : code 0x7F to 0x80 and back, against settled codes
* ----------------------------------------------------------------------------
* EN is high from the operating point and a kick starts the tank. The code
* steps from 0x7F to 0x80 at 25 ns and back at 50 ns, which switches every
* bit. Two more runs hold 0x80 and 0x7F from the start, so that each window
* 20 to 25 ns after a step has a settled reference at the same time since
* the kick. The runs compare frequencies of one step size, so 5 ps steps do.
.param vdd=1.2 band=0 first=127 second=128
.include circuit.spice
.include stimulus.spice

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd}
Xref    IREF  0                                            reference_current
Xen     EN    0                                            enable_edge  ton=0.5n level={vdd} start={vdd}
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BAND 0                     code_step    first={first} second={second} band={band} level={vdd}
+                                                          tstep=25n tback=50n

* ---------------------------------------------------------------- device under test
* Only the tank is judged, so the TSPC divider is left out. Its CML-to-CMOS
* input pair, two 6/0.13 um gates, loads the divide-by-2 with about 10 fF a side.
XDUT    VDD 0 IREF EN BAND D0 D1 D2 D3 D4 D5 D6 D7 LP LN CKP CKN QP QN NB dco_tank
Xkick   LP LN                                              tank_kick    ton=0.1n

* ---------------------------------------------------------------- loads
Cckp    CKP   0     20f
Cckn    CKN   0     20f
Cqp     QP    0     10f
Cqn     QN    0     10f

.control
set wr_singlescale
set wr_vecnames
save lp ln

* ---------------------------------------------------------------- low band
alterparam band=0
alterparam first=127
alterparam second=128
reset
tran 5p 75n 0 5p
let tank = v(lp) - v(ln)
wrdata code_step_lo.txt tank

alterparam first=128
reset
tran 5p 50n 0 5p
let tank = v(lp) - v(ln)
wrdata code_held_lo_80.txt tank

alterparam first=127
alterparam second=127
reset
tran 5p 75n 0 5p
let tank = v(lp) - v(ln)
wrdata code_held_lo_7f.txt tank

* ---------------------------------------------------------------- high band
alterparam band=1
alterparam first=127
alterparam second=128
reset
tran 5p 75n 0 5p
let tank = v(lp) - v(ln)
wrdata code_step_hi.txt tank

alterparam first=128
reset
tran 5p 50n 0 5p
let tank = v(lp) - v(ln)
wrdata code_held_hi_80.txt tank

alterparam first=127
alterparam second=127
reset
tran 5p 75n 0 5p
let tank = v(lp) - v(ln)
wrdata code_held_hi_7f.txt tank
.endc
.end
