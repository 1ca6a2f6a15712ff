Morsil bank_balance: single-ended capacitance of LP and LN at three codes
* ----------------------------------------------------------------------------
* bank_balance.sp : single-ended LP and LN capacitance of the bank
* ----------------------------------------------------------------------------
* Each bank has both rails held at 0.6 V by ideal sources, one of them with
* 1 V of AC at 5.05 GHz and the other with none. The quiet rail is then at AC
* ground, and the driven rail's admittance is its capacitance to ground and to
* the other rail together: C = Im(Y)/(2 pi f). Each code has one bank with LP
* driven and one with LN driven. The figure is the worst of the three codes,
* |C(LP) - C(LN)| over the smaller of the two, in percent.
.param vdd = 1.2
.include ../circuits/bias.spice
.include ../circuits/cap_bank.spice
.include ../benches/stimulus.spice

* ---------------------------------------------------------------- single-ended port
* D is driven with 1 V of AC, Q is held at AC ground
.subckt single D Q
VD      SD    0     dc 0.6  ac 1
VQ      SQ    0     dc 0.6
VSD     SD    D     0
VSQ     SQ    Q     0
.ends single

* ---------------------------------------------------------------- supplies and VSW
Vdd     VDD   0     {vdd}
Ven     EN    0     {vdd}
Xref    IREF  0                                            reference_current
Xbias   VDD 0 IREF EN PB NB VSW                            bias
XDIODE  VDD PB                                             tail_reference

* ---------------------------------------------------------------- banks, LP driven
XSP00   P00_P P00_N                                        single
XBP00   P00_P P00_N 0 VSW 0   0   0   0   0   0   0   0    cap_bank
XSP80   P80_P P80_N                                        single
XBP80   P80_P P80_N 0 VSW 0   0   0   0   0   0   0   VDD  cap_bank
XSPFF   PFF_P PFF_N                                        single
XBPFF   PFF_P PFF_N 0 VSW VDD VDD VDD VDD VDD VDD VDD VDD  cap_bank

* ---------------------------------------------------------------- banks, LN driven
XSN00   N00_N N00_P                                        single
XBN00   N00_P N00_N 0 VSW 0   0   0   0   0   0   0   0    cap_bank
XSN80   N80_N N80_P                                        single
XBN80   N80_P N80_N 0 VSW 0   0   0   0   0   0   0   VDD  cap_bank
XSNFF   NFF_N NFF_P                                        single
XBNFF   NFF_P NFF_N 0 VSW VDD VDD VDD VDD VDD VDD VDD VDD  cap_bank

.control
define capacitance(current, voltage, f) imag(current / voltage) / (2 * pi * real(f)) * 1e15

ac lin 1 5.05e9 5.05e9
let f = real(frequency)
let worst = 0
foreach code 00 80 ff
  let lp_{$code} = capacitance(i(v.xsp{$code}.vsd), v(p{$code}_p), f)
  let ln_{$code} = capacitance(i(v.xsn{$code}.vsd), v(n{$code}_n), f)
  let apart = abs(lp_{$code} - ln_{$code}) / (lp_{$code} + ln_{$code} - abs(lp_{$code} - ln_{$code})) * 200
  let apart_{$code} = apart
  let worst = (worst + apart + abs(worst - apart)) / 2
end

* ---------------------------------------------------------------- figures
echo "lp_00_fF = $&lp_00"
echo "ln_00_fF = $&ln_00"
echo "lp_80_fF = $&lp_80"
echo "ln_80_fF = $&ln_80"
echo "lp_ff_fF = $&lp_ff"
echo "ln_ff_fF = $&ln_ff"
echo "apart_00_pct = $&apart_00"
echo "apart_80_pct = $&apart_80"
echo "apart_ff_pct = $&apart_ff"
echo "balance_pct = $&worst"
.endc
.end
