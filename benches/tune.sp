Morsil tune: both ends of the code range in both bands
* ----------------------------------------------------------------------------
* tune.sp : code range edges, whole circuit as load
* ----------------------------------------------------------------------------
* EN is high from the operating point and a kick starts the tank, so each run
* settles in about 25 ns. The post script measures the last 15 ns of 40 ns.
* It compares 4 times the frequency of the first TSPC stage's output with the
* tank's, so that the CML divide-by-2 and that stage are seen to divide at
* both ends of both bands.
* The trapezoidal rule at a fixed 5 ps reads the tank low by about
* (w h)^2/12, which the post script corrects (--step).
.param vdd=1.2 band=0 code=0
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
* CKP and CKN pins, 20 fF each; CKDIV drives the counter's input
Cckp    CKP   0     20f
Cckn    CKN   0     20f
Cdiv    CKDIV 0     5f

.control
set wr_singlescale
set wr_vecnames
save lp ln xdut.xdiv16.div2

* ---------------------------------------------------------------- low band
alterparam band=0
alterparam code=0
reset
tran 5p 40n 0 5p
let tank   = v(lp) - v(ln)
let stage1 = v(xdut.xdiv16.div2)
wrdata tune_lo_00.txt tank stage1

alterparam code=255
reset
tran 5p 40n 0 5p
let tank   = v(lp) - v(ln)
let stage1 = v(xdut.xdiv16.div2)
wrdata tune_lo_ff.txt tank stage1

* ---------------------------------------------------------------- high band
alterparam band=1
alterparam code=0
reset
tran 5p 40n 0 5p
let tank   = v(lp) - v(ln)
let stage1 = v(xdut.xdiv16.div2)
wrdata tune_hi_00.txt tank stage1

alterparam code=255
reset
tran 5p 40n 0 5p
let tank   = v(lp) - v(ln)
let stage1 = v(xdut.xdiv16.div2)
wrdata tune_hi_ff.txt tank stage1
.endc
.end
