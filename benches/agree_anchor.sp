Morsil agree_anchor: settled anchors and a supply pair for dco_model
* ----------------------------------------------------------------------------
* agree_anchor.sp : settled tank at both band ends, and pushing
* ----------------------------------------------------------------------------
* EN is high from the operating point and a kick starts the tank, which
* settles in about 25 ns. Each anchor holds 0x00 or 0xFF of one band for
* 45 ns, and the post script measures 35 to 45 ns. The supply pair sits at
* the high-band code nearest 5.2 GHz, taking 1/f^2 as linear in code between
* the anchors, 60 mV apart inside 1.08 to 1.32 V and centred on the corner's
* supply where the range allows.
.param vdd=1.2 band=0 code=0 dvdd=0

* Trapezoidal integration at 5 ps read 6.1573 GHz at typical, high band,
* 0x00, where gear read 6.1643 at 2 ps and 6.1732 at 1 ps, in half the time
* of gear at 2 ps. Anchors and stepped runs share the method and the step.
.option method=trap
.csparam vdd_corner={vdd}
.include circuit.spice
.include stimulus.spice

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd+dvdd}
Xref    IREF  0                                            reference_current
Xen     EN    0                                            enable_edge  ton=0.5n level={vdd} start={vdd}
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BAND 0                     code_word    code={code} band={band} level={vdd}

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
save lp ln vdd

* ---------------------------------------------------------------- low band
alterparam band=0
alterparam code=0
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
wrdata anchor_lo_0.txt tank

alterparam code=255
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
wrdata anchor_lo_255.txt tank

* ---------------------------------------------------------------- high band
alterparam band=1
alterparam code=0
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
wrdata anchor_hi_0.txt tank
meas tran top_a when tank=0 rise=1 td=35n
meas tran top_b when tank=0 rise=41 td=35n
let f_top = 40 / (top_b - top_a)
set f_top_text = "$&f_top"

alterparam code=255
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
wrdata anchor_hi_255.txt tank
meas tran bottom_a when tank=0 rise=1 td=35n
meas tran bottom_b when tank=0 rise=31 td=35n
let f_bottom = 30 / (bottom_b - bottom_a)
set f_bottom_text = "$&f_bottom"

* ---------------------------------------------------------------- code for 5.2 GHz
* vectors end with their plot, so the anchors cross as variables
let f_top = $f_top_text
let f_bottom = $f_bottom_text
let share = (1/5.2e9^2 - 1/f_top^2) / (1/f_bottom^2 - 1/f_top^2)
let code_target = floor(255*share + 0.5)
if code_target < 0
  let code_target = 0
end
if code_target > 255
  let code_target = 255
end
echo "push_code = $&code_target"

* ---------------------------------------------------------------- supply pair
let low_step = -0.03
if vdd_corner - 0.03 < 1.08
  let low_step = 1.08 - vdd_corner
end
if vdd_corner + low_step + 0.06 > 1.32
  let low_step = 1.32 - 0.06 - vdd_corner
end
let high_step = low_step + 0.06
set code_value = "$&code_target"
set low_value  = "$&low_step"
set high_value = "$&high_step"

alterparam code=$code_value
alterparam dvdd=$low_value
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
let supply = v(vdd)
wrdata push_low.txt tank supply

alterparam dvdd=$high_value
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
let supply = v(vdd)
wrdata push_high.txt tank supply
.endc
.end
