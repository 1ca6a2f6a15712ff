* ----------------------------------------------------------------------------
* bias.spice : tail, CML and switch-rail bias from IREF
* ----------------------------------------------------------------------------
* PB is the gate of a PMOS diode on the 100 uA bench current, the reference of
* the core's tail. The diode is drawn in dco_core beside the tail, and the
* PMOS mirrors here keep their gates on PB. NB feeds the tails of the CML buffer and dividers, which
* have no enable of their own, so NB is pulled to VSS while EN is low. VSW is
* a supply-independent rail for every switch gate and off-state bias. A PMOS
* source of its own into an NMOS replica and a resistor sets its level, VREF,
* and a one-pole regulator copies VREF onto VSW, because a code step draws
* about 1 pC from VSW to recharge the bank's switch nodes.

.subckt bias VDD VSS IREF EN PB NB VSW

* ---------------------------------------------------------------- tail reference
* The diode, 16.8/0.35 um at 100 uA, is dco_core's XP0, and the core's tail
* of eighteen such fingers carries 1.8 mA. 260 Ohm joins PB to the IREF pin,
* so that PB can leave as a port of its own. At 1.5 mA the high band at fast,
* code 0xFF, started from noise only after its switch S/D had settled and was
* still settling 75 ns after EN.
XRPB    PB    IREF  VSS         rppd          w=1u    l=1u
XCPB    VDD   PB                cap_cmim      w=10u   l=10u

* ---------------------------------------------------------------- NB
* half the diode, 50 uA, into the NB diode of 4/0.5 um
XP1     NB    PB    VDD   VDD   sg13_lv_pmos  w=8.4u  l=0.35u  ng=2
XN0     NB    NB    VSS   VSS   sg13_lv_nmos  w=4u    l=0.5u   ng=1
* While EN is low, XNOFF sinks the 50 uA at about 30 mV, so the CML tails are
* off. A series switch in the diode's path starved it at slow.
XNOFF   NB    ENB   VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XCNB    NB    VSS               cap_cmim      w=10u   l=10u

* ---------------------------------------------------------------- enable inverter
XEP     ENB   EN    VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XEN     ENB   EN    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ---------------------------------------------------------------- VREF
* 10/1 um at about 20 uA stays near weak inversion, so 0.15 V across it is
* enough at 1.08 V, and its long channel keeps dVREF/dVDD small
XP2     VREF  PB    VDD   VDD   sg13_lv_pmos  w=10u   l=1u     ng=2
* replica of the switches' threshold, wide so that it sits near threshold,
* plus 12.5 kOhm for about 0.25 V of overdrive; VREF is then 0.83 V at slow
XN1     VSWR  VSWR  VSS   VSS   sg13_lv_nmos  w=8u    l=0.13u  ng=2
XRSW    VREF  VSWR  VSS         rppd          w=0.5u  l=24u
* 4 pF filters the reference
XCSW1   VREF  VSS               cap_cmim      w=36u   l=37u
XCSW2   VREF  VSS               cap_cmim      w=36u   l=37u

* ---------------------------------------------------------------- VSW regulator
* The pass device mirrors the diode on the side of the pair that VREF drives,
* ten to one, so the only high-impedance node is VSW itself and the loop has
* one dominant pole there, near 40 MHz of unity gain with 10 pF. A rising VSW
* takes current from that side and so from the pass device.
XP3     TB    PB    VDD   VDD   sg13_lv_pmos  w=20u   l=0.35u  ng=2
XN2     TB    TB    VSS   VSS   sg13_lv_nmos  w=4u    l=0.5u   ng=1
* 50 uA tail and 150 uA sink; the pass device needs about 15 uA of its side
XN3     TA    TB    VSS   VSS   sg13_lv_nmos  w=2u    l=0.5u   ng=1
XN4     VSW   TB    VSS   VSS   sg13_lv_nmos  w=6u    l=0.5u   ng=1
* pair in weak inversion for the most gm at 25 uA
XN5     DA    VREF  TA    VSS   sg13_lv_nmos  w=10u   l=0.13u  ng=1
XN6     DB    VSW   TA    VSS   sg13_lv_nmos  w=10u   l=0.13u  ng=1
XP4     DA    DA    VDD   VDD   sg13_lv_pmos  w=4u    l=0.35u  ng=1
XP5     DB    DB    VDD   VDD   sg13_lv_pmos  w=4u    l=0.35u  ng=1
* l of 0.35 um holds the ten-to-one ratio with only 0.25 V across the pass
* device at slow; it carries up to 0.5 mA while a code step recharges the bank
XP6     VSW   DA    VDD   VDD   sg13_lv_pmos  w=40u   l=0.35u  ng=4
* 10 pF sets the dominant pole and takes the first charge of a code step
XCV1    VSW   VSS               cap_cmim      w=36u   l=37u
XCV2    VSW   VSS               cap_cmim      w=36u   l=37u
XCV3    VSW   VSS               cap_cmim      w=36u   l=37u
XCV4    VSW   VSS               cap_cmim      w=36u   l=37u
XCV5    VSW   VSS               cap_cmim      w=36u   l=37u

.ends bias
