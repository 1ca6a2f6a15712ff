Morsil startup: enable to 90% of the final tank amplitude
* ----------------------------------------------------------------------------
* startup.sp : start-up from EN at the lowest-frequency code
* ----------------------------------------------------------------------------
* EN is low at the operating point, so bias and band switch start from their
* settled off state, and EN rises at 5 ns, once the tank noise has built up.
* Only the tank noise source starts the oscillation, never an initial
* condition or a kick. No absolute frequency is judged, so 5 ps steps do.
.param vdd=1.2 band=0 code=255
.include circuit.spice
.include stimulus.spice

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd}
Xref    IREF  0                                            reference_current
Xen     EN    0                                            enable_edge  ton=5n level={vdd}
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BAND 0                     code_word    code={code} band={band} level={vdd}

* ---------------------------------------------------------------- device under test
* Only the tank is judged, so the TSPC divider is left out. Its CML-to-CMOS
* input pair, two 6/0.13 um gates, loads the divide-by-2 with about 10 fF a side.
XDUT    VDD 0 IREF EN BAND D0 D1 D2 D3 D4 D5 D6 D7 LP LN CKP CKN QP QN NB dco_tank
Xnoise  LP LN                                              tank_noise

* ---------------------------------------------------------------- loads
Cckp    CKP   0     20f
Cckn    CKN   0     20f
Cqp     QP    0     10f
Cqn     QN    0     10f

.control
set wr_singlescale
set wr_vecnames
save lp ln en xdut.xtank.xband.sa

* ---------------------------------------------------------------- low band
alterparam band=0
reset
tran 5p 80n 0 5p
let tank = v(lp) - v(ln)
let en = v(en)
wrdata startup_lo.txt tank en

* ---------------------------------------------------------------- high band
alterparam band=1
reset
tran 5p 80n 0 5p
let tank = v(lp) - v(ln)
let en = v(en)
wrdata startup_hi.txt tank en

* band switch S/D, 10 to 20 ns after EN, held at VSS
meas tran sd_hi_avg avg v(xdut.xtank.xband.sa) from=15n to=25n
let sd_hi_mV = abs(sd_hi_avg) * 1000
echo "sd_hi_mV = $&sd_hi_mV"
.endc
.end
