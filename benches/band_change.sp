Morsil band_change: tank swing while BAND changes with EN high
* ----------------------------------------------------------------------------
* band_change.sp : one rising and one falling BAND edge at code 0xFF
* ----------------------------------------------------------------------------
* EN is high from the operating point and a kick starts the tank in the low
* band. BAND rises at 50 ns and falls at 175 ns, each edge through 1 kOhm as
* from a logic driver. measure.settling band_change prints the smallest cycle
* swing from 5 ns after each edge to the next edge or the end. Code 0xFF holds
* the most bank capacitance, where the pair has the least margin. No
* frequency is judged, so 5 ps steps do.
.param vdd=1.2 code=255
.include circuit.spice
.include stimulus.spice

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd}
Xref    IREF  0                                            reference_current
Xen     EN    0                                            enable_edge  ton=0.5n level={vdd} start={vdd}
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BANDS 0                    code_word    code={code} band=0 level={vdd}
Vband   BANDT 0     pwl(0 0 50n 0 50.05n {vdd} 175n {vdd} 175.05n 0)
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

tran 5p 300n 0 5p
let tank = v(lp) - v(ln)
let band = v(band)
let sa = v(xdut.xtank.xband.sa)
let gsw = v(xdut.xtank.xband.gsw)
wrdata band_change.txt tank band sa gsw
.endc
.end
