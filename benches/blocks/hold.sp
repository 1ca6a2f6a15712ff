Morsil hold: centre tap held with EN low against running
* ----------------------------------------------------------------------------
* hold.sp : LCT with EN low and while the core runs, code 0x80
* ----------------------------------------------------------------------------
* The operating point with EN low gives the level at which the replica holds
* LCT, in each band. With EN high from the operating point and a kick, the
* mean of LCT from 30 to 45 ns is its running level and its peak-to-peak
* ripple, at twice the tank frequency, what the centre-tap capacitor leaves.
* A last run holds EN low while BAND rises at 5 ns, so that the band switch's
* pulls draw on LCT, and raises EN at 100 ns with a kick 3 ns later. It gives
* LCT's lowest level before EN and the time from EN until the tank swings
* 0.3 V differential.
.param vdd=1.2 band=0 rise=0 held=0 turn_on=0.5n kick=0.1n
.include ../circuit.spice
.include ../stimulus.spice

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd}
Xref    IREF  0                                            reference_current
Xen     EN    0                                            enable_edge  ton={turn_on} level={vdd} start={vdd*held}
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BANDS 0                    code_word    code=128 band=0 level={vdd}
Vband   BANDT 0     pwl(0 {vdd*band} 5n {vdd*band} 5.05n {vdd*(band+rise*(1-band))})
Rband   BANDT BAND  1k

* ---------------------------------------------------------------- device under test
XDUT    VDD 0 IREF EN BAND D0 D1 D2 D3 D4 D5 D6 D7 LP LN CKP CKN QP QN NB dco_tank
Xkick   LP LN                                              tank_kick    ton={kick}

* ---------------------------------------------------------------- loads
Cckp    CKP   0     20f
Cckn    CKN   0     20f
Cqp     QP    0     10f
Cqn     QN    0     10f

.control
save xdut.lct lp ln

* ---------------------------------------------------------------- held
alterparam held=0
alterparam band=0
reset
op
let held_lo = v(xdut.lct)
echo "lct_held_lo_V = $&held_lo"
alterparam band=1
reset
op
let held_hi = v(xdut.lct)
echo "lct_held_hi_V = $&held_hi"

* ---------------------------------------------------------------- running
alterparam held=1
alterparam band=0
reset
tran 5p 45n 0 5p
meas tran running_lo avg v(xdut.lct) from=30n to=45n
meas tran ripple_lo pp v(xdut.lct) from=30n to=45n
echo "lct_running_lo_V = $&running_lo"
echo "lct_ripple_lo_V = $&ripple_lo"
alterparam band=1
reset
tran 5p 45n 0 5p
meas tran running_hi avg v(xdut.lct) from=30n to=45n
meas tran ripple_hi pp v(xdut.lct) from=30n to=45n
echo "lct_running_hi_V = $&running_hi"
echo "lct_ripple_hi_V = $&ripple_hi"

* ---------------------------------------------------------------- band rising with EN low
alterparam held=0
alterparam band=0
alterparam rise=1
alterparam turn_on=100n
alterparam kick=103n
reset
tran 5p 130n 0 5p
meas tran lowest min v(xdut.lct) from=5n to=100n
let tank = v(lp) - v(ln)
meas tran swing when tank=0.3 rise=1 from=100n
let start = (swing - 100e-9) * 1e9
echo "lct_lowest_V = $&lowest"
echo "start_after_band_ns = $&start"
.endc
.end
