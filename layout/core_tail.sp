Morsil core_tail: tail current of the core alone, EN high
* ----------------------------------------------------------------------------
* core_tail.sp : DC tail current, EN switch drop and mirror ratio
* ----------------------------------------------------------------------------
* The core runs from a supply of its own, so that its current is read apart
* from the bias block's. 1 Ohm from LCT to each of LP and LN stands for the DC
* path of L2, and the tail current is read where it leaves LCT, since the
* core's supply also feeds the tail's reference diode. With EN high the hold
* replica draws nothing. The mirror ratio is the tail current over the
* current that leaves PB for the bias block, the reference diode's.
.param vdd = 1.2
.include ../circuits/bias.spice
.include ../circuits/dco_core.spice
.include ../benches/stimulus.spice

* ---------------------------------------------------------------- supplies and PB
Vdd     VDD   0     {vdd}
Vcore   VDDC  0     {vdd}
Ven     EN    0     {vdd}
Xref    IREF  0                                            reference_current
Xbias   VDD 0 IREF EN PB NB VSW                            bias
Vpb     PB    PBC   0

* ---------------------------------------------------------------- core
Vtap    LCT   TAP   0
RLP     TAP   LP    1
RLN     TAP   LN    1
Xcore   VDDC 0 LP LN LCT PBC EN                            dco_core

.control
op
let tail = i(vtap) * 1e3
let drop = (v(xcore.td) - v(lct)) * 1e3
let ratio = -i(vtap) / i(vpb)
echo "tail_mA = $&tail"
echo "switch_drop_mV = $&drop"
echo "mirror_ratio = $&ratio"
.endc
.end
