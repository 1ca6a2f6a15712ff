Morsil core_tail: tail current of the core alone, EN high
* ----------------------------------------------------------------------------
* core_tail.sp : DC current of the core from its own supply
* ----------------------------------------------------------------------------
* The core runs from a supply of its own, so that its current is read apart
* from the bias block's. 1 Ohm from LCT to each of LP and LN stands for the DC
* path of L2. With EN high the hold replica draws nothing, and the supply
* current is the tail's.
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

* ---------------------------------------------------------------- core
RLP     LCT   LP    1
RLN     LCT   LN    1
Xcore   VDDC 0 LP LN LCT PB EN                             dco_core

.control
op
let tail = -i(vcore) * 1e3
echo "tail_mA = $&tail"
.endc
.end
