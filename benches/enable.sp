Morsil enable: frequency 200 ns after a rising EN against settled codes
* ----------------------------------------------------------------------------
* enable.sp : settling of the tank after a rising EN, code 0x00
* ----------------------------------------------------------------------------
* EN is low at the operating point and rises at 0.5 ns. A kick at 4 ns, once
* the tail is on, starts the tank, since a kick while the tail turns on dies
* away. In each band two runs of 45 ns start settled, with EN high from the
* operating point, at 0x00 and 0xFF, and give the settled frequency and the
* mean step (LSB) from 35 to 45 ns.
* A third run starts in the high band with EN low. BAND falls at 5 ns, EN
* rises at 10 ns and the kick follows at 13.5 ns. This run is judged against
* the low band's settled runs. BAND comes from a source of its own through
* 1 kOhm with a 50 ps edge, since the code word holds it static.
* The runs compare frequencies of one step size, so 5 ps steps do.
.param vdd=1.2 band=0 band_fall=0 code=0 held=0 turn_on=0.5n kick=4n
.include circuit.spice
.include stimulus.spice

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd}
Xref    IREF  0                                            reference_current
Xen     EN    0                                            enable_edge  ton={turn_on} level={vdd} start={vdd*held}
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BANDS 0                    code_word    code={code} band=0 level={vdd}
Vband   BANDT 0     pwl(0 {vdd*band} 5n {vdd*band} 5.05n {vdd*band*(1-band_fall)})
Rband   BANDT BAND  1k

* ---------------------------------------------------------------- device under test
* Only the tank is judged, so the TSPC divider is left out. Its CML-to-CMOS
* input pair, two 6/0.13 um gates, loads the divide-by-2 with about 10 fF a side.
XDUT    VDD 0 IREF EN BAND D0 D1 D2 D3 D4 D5 D6 D7 LP LN CKP CKN QP QN NB dco_tank
Xkick   LP LN                                              tank_kick    ton={kick}

* ---------------------------------------------------------------- loads
Cckp    CKP   0     20f
Cckn    CKN   0     20f
Cqp     QP    0     10f
Cqn     QN    0     10f

.control
set wr_singlescale
set wr_vecnames
save lp ln en

* ---------------------------------------------------------------- low band
alterparam band=0
alterparam band_fall=0
alterparam code=0
alterparam held=0
alterparam turn_on=0.5n
alterparam kick=4n
reset
tran 5p 212n 0 5p
let tank = v(lp) - v(ln)
let en = v(en)
wrdata enable_lo.txt tank en

alterparam held=1
alterparam kick=0.1n
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
wrdata enable_held_lo_00.txt tank

alterparam code=255
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
wrdata enable_held_lo_ff.txt tank

* ---------------------------------------------------------------- high band
alterparam band=1
alterparam code=0
alterparam held=0
alterparam kick=4n
reset
tran 5p 212n 0 5p
let tank = v(lp) - v(ln)
let en = v(en)
wrdata enable_hi.txt tank en

alterparam held=1
alterparam kick=0.1n
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
wrdata enable_held_hi_00.txt tank

alterparam code=255
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
wrdata enable_held_hi_ff.txt tank

* ---------------------------------------------------------------- band fall before EN
alterparam band=1
alterparam band_fall=1
alterparam code=0
alterparam held=0
alterparam turn_on=10n
alterparam kick=13.5n
reset
tran 5p 222n 0 5p
let tank = v(lp) - v(ln)
let en = v(en)
wrdata enable_fall.txt tank en
.endc
.end
