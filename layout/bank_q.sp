Morsil bank_q: quality factor of the bank at 0xFF, high band centre
* ----------------------------------------------------------------------------
* bank_q.sp : differential Q of the bank at 0xFF and 5.05 GHz
* ----------------------------------------------------------------------------
* Two sources of 0.5 V in antiphase on LP and LN, both at 0.6 V, sensed by
* 0 V sources at the bank. The differential admittance Y = I / (V(LP) -
* V(LN)), with I the mean of the current into LP and out of LN, gives
* Q = Im(Y)/Re(Y) and C = Im(Y)/(2 pi f). At 0xFF every switch is on, so Q
* holds the switches' channel and the wiring's resistance.
.param vdd = 1.2
.include ../circuits/bias.spice
.include ../circuits/cap_bank.spice
.include ../benches/stimulus.spice

* ---------------------------------------------------------------- supplies and VSW
Vdd     VDD   0     {vdd}
Ven     EN    0     {vdd}
Xref    IREF  0                                            reference_current
Xbias   VDD 0 IREF EN PB NB VSW                            bias
XDIODE  VDD PB                                             tail_reference

* ---------------------------------------------------------------- port
VP      SP    0     dc 0.6  ac 0.5
VN      SN    0     dc 0.6  ac 0.5  180
VSP     SP    LP    0
VSN     SN    LN    0
XBANK   LP LN 0 VSW VDD VDD VDD VDD VDD VDD VDD VDD        cap_bank

.control
ac lin 1 5.05e9 5.05e9
let f = real(frequency)
let y = (i(vsp) - i(vsn)) / (2 * (v(lp) - v(ln)))
let q = abs(imag(y) / real(y))
let c = imag(y) / (2 * pi * f) * 1e15
let r = real(1 / y)
echo "c_ff_fF = $&c"
echo "r_series_ohm = $&r"
echo "q_ff = $&q"
.endc
.end
