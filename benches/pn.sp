Morsil pn: phase-noise estimate from .noise and the tank
* ----------------------------------------------------------------------------
* pn.sp : tank noise, loss and amplitude at code 0x80
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the phase noise is an estimate.
* The transient gives amplitude and frequency. With EN high, .noise and .ac
* at the operating point give the noise current of pair, tail and tank, as
* the output noise over the squared transimpedance. With EN low, an .ac sweep
* gives the tank's own loss and Q. measure.post pn turns these into the
* Leeson estimate at 1 MHz. In the transient, EN is high from the operating
* point and a kick starts the tank, which settles in about 25 ns.
.param vdd=1.2 band=0 code=128 start=0
.csparam vdd_value={vdd}
.include circuit.spice
.include stimulus.spice

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd}
Xref    IREF  0                                            reference_current
Xen     EN    0                                            enable_edge  ton=0.5n level={vdd} start={start}
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BAND 0                     code_word    code={code} band={band} level={vdd}

* ---------------------------------------------------------------- device under test
* Only the tank is judged, so the TSPC divider is left out. Its CML-to-CMOS
* input pair, two 6/0.13 um gates, loads the divide-by-2 with about 10 fF a side.
XDUT    VDD 0 IREF EN BAND D0 D1 D2 D3 D4 D5 D6 D7 LP LN CKP CKN QP QN NB dco_tank
Xkick   LP LN                                              tank_kick    ton=0.1n
Iprobe  LP    LN    dc 0 ac 1
Cckp    CKP   0     20f
Cckn    CKN   0     20f
Cqp     QP    0     10f
Cqn     QN    0     10f

.control
save lp ln
set vdd_text = "$&vdd_value"

* ---------------------------------------------------------------- low band
alterparam band=0
alterparam start=$vdd_text
reset
tran 5p 40n 0 5p
let tank = v(lp) - v(ln)
meas tran lo_t_a when tank=0 rise=1 td=25n
meas tran lo_t_b when tank=0 rise=31 td=25n
meas tran lo_top max tank from=30n to=40n
meas tran lo_bottom min tank from=30n to=40n
let lo_f0_hz = 30 / (lo_t_b - lo_t_a)
let lo_amplitude_v = (lo_top - lo_bottom) / 2
echo "pn_lo_f0_hz = $&lo_f0_hz"
echo "pn_lo_amplitude_v = $&lo_amplitude_v"
set f_point = "$&lo_f0_hz"

* tank alone, EN low
alterparam start=0
reset
ac lin 601 1.5e9 4.5e9
let zmag = mag(v(lp) - v(ln))
meas ac lo_rp_ohm max zmag
let lo_half = lo_rp_ohm / sqrt(2)
meas ac lo_f_low when zmag=lo_half rise=1
meas ac lo_f_high when zmag=lo_half fall=1
let lo_q = sqrt(lo_f_low * lo_f_high) / (lo_f_high - lo_f_low)
echo "pn_lo_rp_ohm = $&lo_rp_ohm"
echo "pn_lo_q = $&lo_q"

* noise current at the active operating point, EN high
alterparam start=$vdd_text
reset
ac lin 1 $f_point $f_point
let lo_z2 = mag(v(lp) - v(ln))^2
set z2_text = "$&lo_z2"
noise v(lp,ln) Iprobe lin 1 $f_point $f_point

let lo_in2 = onoise_spectrum^2 / $z2_text
echo "pn_lo_noise_a2_per_hz = $&lo_in2"


* ---------------------------------------------------------------- high band
alterparam band=1
alterparam start=$vdd_text
reset
tran 5p 40n 0 5p
let tank = v(lp) - v(ln)
meas tran hi_t_a when tank=0 rise=1 td=25n
meas tran hi_t_b when tank=0 rise=51 td=25n
meas tran hi_top max tank from=30n to=40n
meas tran hi_bottom min tank from=30n to=40n
let hi_f0_hz = 50 / (hi_t_b - hi_t_a)
let hi_amplitude_v = (hi_top - hi_bottom) / 2
echo "pn_hi_f0_hz = $&hi_f0_hz"
echo "pn_hi_amplitude_v = $&hi_amplitude_v"
set f_point = "$&hi_f0_hz"

* tank alone, EN low
alterparam start=0
reset
ac lin 601 3e9 8e9
let zmag = mag(v(lp) - v(ln))
meas ac hi_rp_ohm max zmag
let hi_half = hi_rp_ohm / sqrt(2)
meas ac hi_f_low when zmag=hi_half rise=1
meas ac hi_f_high when zmag=hi_half fall=1
let hi_q = sqrt(hi_f_low * hi_f_high) / (hi_f_high - hi_f_low)
echo "pn_hi_rp_ohm = $&hi_rp_ohm"
echo "pn_hi_q = $&hi_q"

* noise current at the active operating point, EN high
alterparam start=$vdd_text
reset
ac lin 1 $f_point $f_point
let hi_z2 = mag(v(lp) - v(ln))^2
set z2_text = "$&hi_z2"
noise v(lp,ln) Iprobe lin 1 $f_point $f_point

let hi_in2 = onoise_spectrum^2 / $z2_text
echo "pn_hi_noise_a2_per_hz = $&hi_in2"

.endc
.end
