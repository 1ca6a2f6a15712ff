Morsil switch_on: series resistance of the band switch branch, BAND high
* ----------------------------------------------------------------------------
* switch_on.sp : the band switch alone, on, between SWA and SWB at 5.05 GHz
* ----------------------------------------------------------------------------
* A 1 V source across SWA and SWB through 0 V sensors, both ends at 0.6 V as
* L1 would hold them. R = Re(V/I) is the switch with its DC blocks and their
* wiring, the loss that sets the L1 branch's Q. Sign-off runs it on the
* extraction with wiring resistance.
.param vdd = 1.2
.include ../circuits/bias.spice
.include ../circuits/ind_switch.spice
.include ../benches/stimulus.spice

* ---------------------------------------------------------------- supplies, VSW and LCT
Vdd     VDD   0     {vdd}
Ven     EN    0     {vdd}
Vband   BAND  0     {vdd}
Vlct    LCT   0     0.6
Xref    IREF  0                                            reference_current
Xbias   VDD 0 IREF EN PB NB VSW                            bias
XDIODE  VDD PB                                             tail_reference

* ---------------------------------------------------------------- port
VP      SP    0     dc 0.6  ac 0.5
VN      SN    0     dc 0.6  ac 0.5  180
VSA     SP    SWA   0
VSB     SN    SWB   0
XSWITCH VDD 0 VSW LCT BAND SWA SWB                         ind_switch

.control
ac lin 1 5.05e9 5.05e9
let z = (v(swa) - v(swb)) / i(vsa)
let r = real(z)
echo "r_on_ohm = $&r"
.endc
.end
