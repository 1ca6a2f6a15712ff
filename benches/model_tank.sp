Morsil model tank: resonances of the tank with EN low, and the band switch
* ----------------------------------------------------------------------------
* model_tank.sp : tank admittance at 0x00 and 0xFF, band switch reactance
* ----------------------------------------------------------------------------
* The whole tank sits between LP and LN with EN low, so that the pair is off
* and the tank is linear: core, band switch, bank, inductors, bias, and the
* buffer with its pin loads. A current of 1 A into LP and out of LN gives
* the tank's impedance. A second band switch alone, on its own bias block
* and with BAND high, gives the series capacitance of its two DC blocks
* through its ports, whatever its inside.
.param vdd=1.2 band=0 code=0
.include ../circuits/inductors.spice
.include ../circuits/bias.spice
.include ../circuits/dco_core.spice
.include ../circuits/ind_switch.spice
.include ../circuits/cap_bank.spice
.include ../circuits/tank_core.spice
.include ../circuits/cml_buffer.spice
.include stimulus.spice

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd}
Ven     EN    0     0
Xref    IREF  0                                            reference_current
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BAND 0                     code_word    code={code} band={band} level={vdd}

* ---------------------------------------------------------------- tank
XBIAS   VDD 0 IREF EN PB NB VSW                                        bias
XTANK   VDD 0 LP LN LCT SWA SWB PB VSW EN BAND D0 D1 D2 D3 D4 D5 D6 D7 tank_core
XL1     LP SWA SWB LN 0                                                inductor_l1
XL2     LP LN LCT 0                                                    inductor_l2
XBUF    VDD 0 LP LN CKP CKN NB VSW                                     cml_buffer
Cckp    CKP   0     20f
Cckn    CKN   0     20f
Iport   LN    LP    dc 0  ac 1

* ---------------------------------------------------------------- band switch on, alone
Xrefb   IREFB 0                                                        reference_current
Vhigh   HIGHS 0     {vdd}
Rhigh   HIGHS HIGH  1k
XBIASB  VDD 0 IREFB EN PBB NBB VSWB                                    bias
XDIODEB VDD PBB                                                        tail_reference
* with BAND high the switch's bias ignores LCT, which sits at VSS here
XSWB    VDD 0 VSWB 0 HIGH BRP BRN                                      ind_switch
VBP     BRP   0     dc 0  ac 0.5
VBN     BRN   0     dc 0  ac 0.5  180

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- low band
alterparam band = 0
foreach code 0 255
  alterparam code = $code
  reset
  ac lin 501 1.5e9 4e9
  let y = 1 / (v(lp) - v(ln))
  wrdata tank_lo_{$code}.txt y
end

* ---------------------------------------------------------------- high band
alterparam band = 1
foreach code 0 255
  alterparam code = $code
  reset
  ac lin 901 3.5e9 8e9
  let y = 1 / (v(lp) - v(ln))
  wrdata tank_hi_{$code}.txt y
end

* ---------------------------------------------------------------- band switch
* the current into the switch at BRP is -i(vbp)
let z = 2 * (v(brp) - v(brn)) / (i(vbn) - i(vbp))
wrdata switch.txt z
.endc
.end
