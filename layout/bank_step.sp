Morsil bank: capacitance of the bank alone at four codes, high band centre
* ----------------------------------------------------------------------------
* bank_step.sp : capacitance steps of the drawn bank at 5.05 GHz
* ----------------------------------------------------------------------------
* Banks at codes 0x00, 0x01, 0x02, 0x04, 0x08, 0x0F, 0x10 and 0xFF, each on a
* port of its own:
* two sources of 0.5 V in antiphase, coupled by 1 nF, biased through 1 H and
* sensed by 0 V sources at the bank. C = Im(Y)/(2 pi f). The 0x0F to 0x10
* step over the mean step is the figure that the extra capacitance of drawn
* switch nodes moves (lower cells against the unit cell).
.param vdd = 1.2
.include ../circuits/bias.spice
.include ../circuits/cap_bank.spice
.include ../benches/stimulus.spice

* ---------------------------------------------------------------- differential port
.subckt port P N CM
VP      SP    0     dc 0  ac 0.5
VN      SN    0     dc 0  ac 0.5  180
CP      SP    DP    1n
CN      SN    DN    1n
LP      CM    DP    1
LN      CM    DN    1
VSP     DP    P     0
VSN     DN    N     0
.ends port

* ---------------------------------------------------------------- supplies and VSW
Vdd     VDD   0     {vdd}
Ven     EN    0     {vdd}
Vcm     CM    0     0.6
Xref    IREF  0                                            reference_current
Xbias   VDD 0 IREF EN PB NB VSW                            bias
XDIODE  VDD PB                                             tail_reference

* ---------------------------------------------------------------- banks
XP00    B00_P B00_N CM                                     port
XB00    B00_P B00_N 0 VSW 0   0   0   0   0   0   0   0    cap_bank
XP01    B01_P B01_N CM                                     port
XB01    B01_P B01_N 0 VSW VDD 0   0   0   0   0   0   0    cap_bank
XP02    B02_P B02_N CM                                     port
XB02    B02_P B02_N 0 VSW 0   VDD 0   0   0   0   0   0    cap_bank
XP04    B04_P B04_N CM                                     port
XB04    B04_P B04_N 0 VSW 0   0   VDD 0   0   0   0   0    cap_bank
XP08    B08_P B08_N CM                                     port
XB08    B08_P B08_N 0 VSW 0   0   0   VDD 0   0   0   0    cap_bank
XP0F    B0F_P B0F_N CM                                     port
XB0F    B0F_P B0F_N 0 VSW VDD VDD VDD VDD 0   0   0   0    cap_bank
XP10    B10_P B10_N CM                                     port
XB10    B10_P B10_N 0 VSW 0   0   0   0   VDD 0   0   0    cap_bank
XPFF    BFF_P BFF_N CM                                     port
XBFF    BFF_P BFF_N 0 VSW VDD VDD VDD VDD VDD VDD VDD VDD  cap_bank

.control
define admittance(ip, in, vp, vn) (ip - in) / (2 * (vp - vn))
define capacitance(y, f) imag(y) / (2 * pi * real(f)) * 1e15

ac lin 1 5.05e9 5.05e9
let f = real(frequency)
foreach code 00 01 02 04 08 0f 10 ff
  let c_{$code} = capacitance(admittance(i(v.xp{$code}.vsp), i(v.xp{$code}.vsn), v(b{$code}_p), v(b{$code}_n)), f)
end

* ---------------------------------------------------------------- figures
let mean  = (c_ff - c_00) / 255
let ratio = (c_10 - c_0f) / mean
echo "c_00_fF = $&c_00"
echo "c_ff_fF = $&c_ff"
echo "lsb_fF = $&mean"
echo "step_ratio = $&ratio"

* each lower bit's step in LSB, for the capacitors of the lower cells
foreach code 01 02 04 08 10
  let step = (c_{$code} - c_00) / mean
  echo "step_{$code}_lsb = $&step"
end
.endc
.end
