Morsil push: supply pushing at the code nearest 5.2 GHz
* ----------------------------------------------------------------------------
* push.sp : df/dVDD near 5.2 GHz, and dVSW/dVDD
* ----------------------------------------------------------------------------
* Two anchors at 0x00 and 0xFF give the code for 5.2 GHz, taking 1/f^2 as
* linear in code. The two supply points stay inside 1.08 to 1.32 V, 60 mV
* apart and centred on the corner's supply where the range allows. EN is high
* from the operating point and a kick starts the tank, which settles in about
* 25 ns, so anchor crossings are counted from 20 ns and the pushing runs last
* 50 ns, of which the post script measures the last 25 ns. Every run uses
* the trapezoidal rule at a fixed 5 ps, and each frequency is corrected by
* f tan(x)/x with x = pi f h, the anchors here and the pushing runs in the
* post script (--step).
.param vdd=1.2 band=1 code=0 dvdd=0 step=5p
.csparam vdd_corner={vdd}
.csparam step={step}
.include circuit.spice
.include stimulus.spice
.option method=trap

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
save lp ln vdd xdut.vsw

* ---------------------------------------------------------------- anchors
alterparam code=0
reset
tran 5p 30n 0 5p
let tank = v(lp) - v(ln)
meas tran anchor_low_a when tank=0 rise=1 td=20n
meas tran anchor_low_b when tank=0 rise=51 td=20n
let f_top = 50 / (anchor_low_b - anchor_low_a)
let x = pi * f_top * step
let f_top = f_top * tan(x) / x
set f_top_text = "$&f_top"

alterparam code=255
reset
tran 5p 30n 0 5p
let tank = v(lp) - v(ln)
meas tran anchor_high_a when tank=0 rise=1 td=20n
meas tran anchor_high_b when tank=0 rise=31 td=20n
let f_bottom = 30 / (anchor_high_b - anchor_high_a)
let x = pi * f_bottom * step
let f_bottom = f_bottom * tan(x) / x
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
echo "code_5g2 = $&code_target"

* ---------------------------------------------------------------- supply points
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
tran 5p 50n 0 5p
let tank = v(lp) - v(ln)
let vdd = v(vdd)
let vsw = v(xdut.vsw)
wrdata push_a.txt tank vdd vsw

alterparam dvdd=$high_value
reset
tran 5p 50n 0 5p
let tank = v(lp) - v(ln)
let vdd = v(vdd)
let vsw = v(xdut.vsw)
wrdata push_b.txt tank vdd vsw
.endc
.end
