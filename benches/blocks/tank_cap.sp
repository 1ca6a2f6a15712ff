Morsil tank_cap: differential capacitance and loss of each tank block
* ----------------------------------------------------------------------------
* tank_cap.sp : small-signal capacitance of each block at LP and LN
* ----------------------------------------------------------------------------
* Each block sits on a port of its own: two sources of 0.5 V in antiphase,
* coupled by 1 nF, biased through 1 H and sensed by 0 V sources at the block.
* C = Im(Y)/(2 pi f) and R = 1/Re(Y) come from the sensed current and the
* measured voltage, so the coupling parts do not enter the figures. A coupling
* capacitor much larger than 1 nF swamps the block's own admittance in the
* matrix and costs digits.

.include ../../circuits/inductors.spice
.include ../../circuits/bias.spice
.include ../../circuits/dco_core.spice
.include ../../circuits/ind_switch.spice
.include ../../circuits/cap_bank.spice
.include ../../circuits/cml_buffer.spice
.include ../stimulus.spice

.param vdd  = 1.2
.param code = 0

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

* ---------------------------------------------------------------- supplies
Vdd     VDD   0     {vdd}
Ven     EN    0     {vdd}
Vband   BAND  0     0
Vcm     CM    0     0.6

* ---------------------------------------------------------------- known answer
* 100 fF across 1 kOhm checks the sign and scale of the extraction
XPREFERENCE  REFERENCE_P REFERENCE_N CM                    port
Cref         REFERENCE_P REFERENCE_N 100f
Rref         REFERENCE_P REFERENCE_N 1k

* ---------------------------------------------------------------- pair, biased from its own centre tap
XPPAIR       PAIR_P PAIR_N LCT                             port
XRPAIR       IREF_PAIR 0                                   reference_current
XBPAIR       VDD 0 IREF_PAIR EN PB_PAIR NB_PAIR VSW_PAIR   bias
XPAIR        VDD 0 PAIR_P PAIR_N LCT PB_PAIR EN            dco_core

* ---------------------------------------------------------------- buffer input
XPBUFFER     BUFFER_P BUFFER_N CM                          port
XRBUFFER     IREF_BUFFER 0                                 reference_current
XBBUFFER     VDD 0 IREF_BUFFER EN PB_BUFFER NB_BUFFER VSW_BUFFER  bias
XDBUFFER     VDD PB_BUFFER                                 tail_reference
XBUFFER      VDD 0 BUFFER_P BUFFER_N CKP CKN NB_BUFFER VSW_BUFFER cml_buffer
Cckp         CKP   0     20f
Cckn         CKN   0     20f

* ---------------------------------------------------------------- band switch branch, low band
XPOFFBRANCH  OFFBRANCH_P OFFBRANCH_N CM                    port
XROFFBRANCH  IREF_OFFBRANCH 0                              reference_current
XBOFFBRANCH  VDD 0 IREF_OFFBRANCH EN PB_OFFBRANCH NB_OFFBRANCH VSW_OFFBRANCH  bias
XDOFFBRANCH  VDD PB_OFFBRANCH                              tail_reference
XL1          OFFBRANCH_P SWA SWB OFFBRANCH_N 0             inductor_l1
XSW          VDD 0 VSW_OFFBRANCH CM BAND SWA SWB           ind_switch

* ---------------------------------------------------------------- bank at 0x00 and 0xFF
XPBANK_00    BANK_00_P BANK_00_N CM                        port
XRBANK_00    IREF_BANK_00 0                                reference_current
XBBANK_00    VDD 0 IREF_BANK_00 EN PB_BANK_00 NB_BANK_00 VSW_BANK_00  bias
XDBANK_00    VDD PB_BANK_00                                tail_reference
XBANK_00     BANK_00_P BANK_00_N 0 VSW_BANK_00 0 0 0 0 0 0 0 0  cap_bank

XPBANK_FF    BANK_FF_P BANK_FF_N CM                        port
XRBANK_FF    IREF_BANK_FF 0                                reference_current
XBBANK_FF    VDD 0 IREF_BANK_FF EN PB_BANK_FF NB_BANK_FF VSW_BANK_FF  bias
XDBANK_FF    VDD PB_BANK_FF                                tail_reference
XBANK_FF     BANK_FF_P BANK_FF_N 0 VSW_BANK_FF VDD VDD VDD VDD VDD VDD VDD VDD  cap_bank

* ---------------------------------------------------------------- bank at the code
V0           D0    0     {vdd*(floor(code/1)   - 2*floor(code/2))}
V1           D1    0     {vdd*(floor(code/2)   - 2*floor(code/4))}
V2           D2    0     {vdd*(floor(code/4)   - 2*floor(code/8))}
V3           D3    0     {vdd*(floor(code/8)   - 2*floor(code/16))}
V4           D4    0     {vdd*(floor(code/16)  - 2*floor(code/32))}
V5           D5    0     {vdd*(floor(code/32)  - 2*floor(code/64))}
V6           D6    0     {vdd*(floor(code/64)  - 2*floor(code/128))}
V7           D7    0     {vdd*(floor(code/128) - 2*floor(code/256))}
XPBANK       BANK_P BANK_N CM                              port
XRBANK       IREF_BANK 0                                   reference_current
XBBANK       VDD 0 IREF_BANK EN PB_BANK NB_BANK VSW_BANK   bias
XDBANK       VDD PB_BANK                                   tail_reference
XBANK        BANK_P BANK_N 0 VSW_BANK D0 D1 D2 D3 D4 D5 D6 D7  cap_bank

.control
set lo = 2.55e9
set hi = 5.05e9

* Admittance of the port named by a part, and its capacitance in fF. The
* measures print names in lower case, so each figure is echoed instead.
define admittance(ip, in, vp, vn) (ip - in) / (2 * (vp - vn))
define capacitance(y, f) imag(y) / (2 * pi * real(f)) * 1e15

* ---------------------------------------------------------------- every block
ac lin 1901 1e9 20e9
let f = real(frequency)
foreach part reference pair buffer offbranch bank_00 bank_ff
  let y_{$part} = admittance(i(v.xp{$part}.vsp), i(v.xp{$part}.vsn), v({$part}_p), v({$part}_n))
end

foreach part reference pair buffer bank_00 bank_ff
  let c = capacitance(y_{$part}, f)
  let r = 1 / real(y_{$part})

  unlet value
  meas ac value find c at=$lo > /dev/null
  echo "c_{$part}_lo_fF = $&value"
  unlet value
  meas ac value find c at=$hi > /dev/null
  echo "c_{$part}_hi_fF = $&value"
  unlet value
  meas ac value find r at=$lo > /dev/null
  echo "r_{$part}_lo_ohm = $&value"
  unlet value
  meas ac value find r at=$hi > /dev/null
  echo "r_{$part}_hi_ohm = $&value"
end

* ---------------------------------------------------------------- bank Q at the top of the high band
let q = imag(y_bank_ff) / real(y_bank_ff)
unlet value
meas ac value find q at=5.9e9 > /dev/null
echo "q_bank_ff_5g9 = $&value"

* ---------------------------------------------------------------- off branch
* The branch is capacitive below its series resonance and turns inductive
* where its reactance crosses zero.
let c = capacitance(y_offbranch, f)
let r = 1 / real(y_offbranch)
let x = imag(1 / y_offbranch)
let ghz = f / 1e9

unlet value
meas ac value find c at=$lo > /dev/null
echo "c_offbranch_lo_fF = $&value"
unlet value
meas ac value find c at=2.88e9 > /dev/null
echo "c_offbranch_2g88_fF = $&value"
unlet value
meas ac value find r at=$lo > /dev/null
echo "r_offbranch_lo_ohm = $&value"
unlet value
meas ac value find ghz when x=0 rise=1 > /dev/null
echo "f_offbranch_series_GHz = $&value"

* ---------------------------------------------------------------- each bit alone
foreach bit 0 1 2 3 4 5 6 7
  let weight = 2^$bit
  alterparam code = $&weight
  reset
  ac lin 251 $lo $hi
  let f = real(frequency)
  let y_bank = admittance(i(v.xpbank.vsp), i(v.xpbank.vsn), v(bank_p), v(bank_n))
  let y_bank_00 = admittance(i(v.xpbank_00.vsp), i(v.xpbank_00.vsn), v(bank_00_p), v(bank_00_n))
  let step = capacitance(y_bank, f) - capacitance(y_bank_00, f)

  unlet value
  meas ac value find step at=$lo > /dev/null
  echo "c_bit{$bit}_lo_fF = $&value"
  unlet value
  meas ac value find step at=$hi > /dev/null
  echo "c_bit{$bit}_hi_fF = $&value"
end
.endc

.end
