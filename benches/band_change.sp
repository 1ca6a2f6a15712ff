Morsil band_change: tank swing and frequency while BAND changes with EN high
* ----------------------------------------------------------------------------
* band_change.sp : one rising and one falling BAND edge at code 0x00
* ----------------------------------------------------------------------------
* EN is high from the operating point and a kick starts the tank in the low
* band. BAND rises at 30 ns and falls at 130 ns, each edge through 1 kOhm as
* from a logic driver, and the run goes on to 340 ns. measure.settling
* band_change prints the smallest cycle swing from 5 ns after each edge to
* the next edge or the end. Code 0x00 holds the least bank capacitance and
* the least tank energy, where a band change drains the tank most. It also
* prints the frequency 200 to 210 ns after the falling edge against the low
* band's frequency from 20 to 30 ns, in mean steps (LSB). The kicked low band
* at 0x00 lies within 0.01 LSB of its final frequency from 10 ns on. A second
* run of 45 ns holds the low band at 0xFF from the start and gives the LSB.
* The runs compare frequencies of one step size, so 5 ps steps do.
.param vdd=1.2 code=0 toggle=1
.include circuit.spice
.include stimulus.spice

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd}
Xref    IREF  0                                            reference_current
Xen     EN    0                                            enable_edge  ton=0.5n level={vdd} start={vdd}
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BANDS 0                    code_word    code={code} band=0 level={vdd}
Vband   BANDT 0     pwl(0 0 30n 0 30.05n {vdd*toggle} 130n {vdd*toggle} 130.05n 0)
Rband   BANDT BAND  1k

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
save lp ln band xdut.xtank.xband.sa xdut.xtank.xband.gsw

* ---------------------------------------------------------------- band edges
* The first run takes the deck's code, so that other codes can be run by hand.
tran 5p 340n 0 5p
let tank = v(lp) - v(ln)
let band = v(band)
let sa = v(xdut.xtank.xband.sa)
let gsw = v(xdut.xtank.xband.gsw)
wrdata band_change.txt tank band sa gsw

* ---------------------------------------------------------------- held low band
alterparam code=255
alterparam toggle=0
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
wrdata band_change_held_ff.txt tank
.endc
.end
