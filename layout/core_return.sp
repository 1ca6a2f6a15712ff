Morsil core_return: centre-tap capacitor's branch at twice the high band
* ----------------------------------------------------------------------------
* core_return.sp : LCT to VSS impedance at 10.1 GHz, EN low
* ----------------------------------------------------------------------------
* The centre-tap capacitor returns the pair's second harmonic from LCT to
* VSS. Its branch is read as the impedance from LCT to VSS at twice the high
* band's centre, 10.1 GHz, with EN low, so that the tail's switch is open.
* LP and LN reach LCT through 1 MOhm each, which holds them at their DC level
* and leaves them open at 10.1 GHz. The real part is the branch's series
* resistance, wiring and plates, beside the little that the hold replica and
* the off devices on LCT add in parallel.
.param vdd = 1.2
.include ../circuits/bias.spice
.include ../circuits/dco_core.spice
.include ../benches/stimulus.spice

* ---------------------------------------------------------------- supplies and PB
Vdd     VDD   0     {vdd}
Ven     EN    0     0
Xref    IREF  0                                            reference_current
Xbias   VDD 0 IREF EN PB NB VSW                            bias

* ---------------------------------------------------------------- core
RLP     LCT   LP    1meg
RLN     LCT   LN    1meg
Iprobe  0     LCT   dc 0 ac 1
Xcore   VDD 0 LP LN LCT PB EN                              dco_core

.control
ac lin 1 10.1g 10.1g
let r_ohm = real(v(lct))
let c_pF = -1e12 / (2 * pi * 10.1e9 * imag(v(lct)))
echo "return_ohm = $&r_ohm"
echo "return_pF = $&c_pF"
.endc
.end
