Morsil dco: whole circuit at code 0x80 in both bands
* ----------------------------------------------------------------------------
* dco.sp : frequency, divided clock and power of the whole circuit
* ----------------------------------------------------------------------------
* EN is high from the operating point and a kick starts the tank, which
* settles in about 25 ns. The post script measures from 25 ns to the end.
* The trapezoidal rule at a fixed 5 ps reads the tank low by about
* (w h)^2/12, which the post script corrects (--step), so the function rows
* judge a converged frequency at less than half the cost of gear at 2 ps.
.param vdd=1.2 band=0 code=128
.include circuit.spice
.include stimulus.spice
.option method=trap

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd}
Xref    IREF  0                                            reference_current
Xen     EN    0                                            enable_edge  ton=0.5n level={vdd} start={vdd}
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BAND 0                     code_word    code={code} band={band} level={vdd}

* ---------------------------------------------------------------- device under test
XDUT    VDD 0 IREF EN BAND D0 D1 D2 D3 D4 D5 D6 D7 LP LN CKP CKN CKDIV  dco_top
Xkick   LP LN                                              tank_kick    ton=0.1n

* ---------------------------------------------------------------- loads
* CKP and CKN pins, 20 fF each; CKDIV drives the counter's input pin
Cckp    CKP   0     20f
Cckn    CKN   0     20f
Xwdiv   CKDIV 0     cparasitic c=5f

.control
set wr_singlescale
set wr_vecnames
save lp ln ckdiv vdd vdd#branch iref

* ---------------------------------------------------------------- low band
alterparam band=0
reset
tran 5p 75n 0 5p
let tank   = v(lp) - v(ln)
let divclk = v(ckdiv)
let pdd    = -v(vdd) * i(vdd)
wrdata dco_lo.txt tank divclk pdd

* ---------------------------------------------------------------- high band
alterparam band=1
reset
tran 5p 75n 0 5p
let tank   = v(lp) - v(ln)
let divclk = v(ckdiv)
let pdd    = -v(vdd) * i(vdd)
wrdata dco_hi.txt tank divclk pdd
.endc
.end
