* ----------------------------------------------------------------------------
* dco_core.spice : NMOS cross-coupled pair with switched PMOS tail
* ----------------------------------------------------------------------------
* The tail mirrors a PMOS diode on PB, drawn beside it, whose source is also
* VDD, so a supply step moves gate and source of the tail together. The bias
* block feeds the diode its 100 uA through PB. EN only opens the series
* switch between the tail and the centre tap, so a rising EN charges LCT and
* nothing else while PB stays biased. While EN is low a replica of the pair
* holds LCT 60 to 150 mV below its running level, so that a rising EN moves
* the tank common mode by that much instead of the whole level.

.subckt dco_core VDD VSS LP LN LCT PB EN

* ---------------------------------------------------------------- pair
* 48/0.15 um gives gm of about 9 mS per device at 0.9 mA, a pair of
* -222 Ohm against a high-band tank near 500 Ohm; 3 um fingers keep the
* gate resistance low
XM1     LP    LN    VSS   VSS   sg13_lv_nmos  w=48u     l=0.15u  ng=16
XM2     LN    LP    VSS   VSS   sg13_lv_nmos  w=48u     l=0.15u  ng=16

* ---------------------------------------------------------------- tail
* The reference diode on the 100 uA bench current and the tail are one
* device type with fingers of 16.8/0.35 um, drawn side by side, so the tail
* carries 18 times the reference, 1.8 mA. l of 0.35 um for output
* resistance, width for at least 0.25 V of headroom at slow. A much larger
* current only lifts the tank common mode into the tail's headroom, which
* pushes.
XP0     PB    PB    VDD   VDD   sg13_lv_pmos  w=16.8u   l=0.35u  ng=1
XMT     TD    PBF   VDD   VDD   sg13_lv_pmos  w=302.4u  l=0.35u  ng=18
* gate filter, 1.25 kOhm and 8 pF to VDD, pole near 16 MHz. A rising EN
* pulls the tail drain down by 0.37 V, and its Cgd kicks the gate; the large
* capacitor keeps that kick to a few mV and the small resistor lets it
* settle in about 10 ns, so the amplitude does not drift after enable.
XRF     PB    PBF   VSS         rppd          w=0.5u    l=2.35u
XCF1    VDD   PBF               cap_cmim      w=36u     l=37u
XCF2    VDD   PBF               cap_cmim      w=36u     l=37u
XCF3    VDD   PBF               cap_cmim      w=36u     l=37u
XCF4    VDD   PBF               cap_cmim      w=36u     l=37u

* ---------------------------------------------------------------- enable
* The switch's n-well is its source, TD, in a well of its own, so no body
* effect raises its threshold. It drops 60, 57 and 51 mV (slow, typical,
* fast) at 1.73 to 1.89 mA, 27 to 35 Ohm, in core_tail on the extraction
* with resistance. With its well on VDD it dropped 84 to 99 mV.
XMS     LCT   ENB   TD    TD    sg13_lv_pmos  w=360u    l=0.13u  ng=24
* the inverter only drives the switch gate, 0.5 pF, in about 100 ps
XMIP    ENB   EN    VDD   VDD   sg13_lv_pmos  w=8u      l=0.13u  ng=2
XMIN    ENB   EN    VSS   VSS   sg13_lv_nmos  w=4u      l=0.13u  ng=1

* ---------------------------------------------------------------- common-mode hold
* 120 uA, 20/16.8 of the reference diode's 100 uA, into a replica at a quarter of
* the pair's current density. The transmission gate joins it to LCT only while
* EN is low, and the replica's current stops while EN is high. The running
* pair conducts in pulses of a higher peak density, so the replica's VGS lies
* below the running common mode: 0.37 against 0.47 V at typical, 0.26
* against 0.41 V at ff, 105 C and 1.08 V, and 0.44 against 0.53 V at slow
* (benches/blocks/hold.sp on the merged extraction, code 0x80). A replica
* at the pair's full density gains only 9 to 18 mV on the schematic. The
* replica sources no more than its 120 uA, so a BAND rising while EN is low
* lets the band switch's pulls take LCT to 0.05 to 0.07 V, and the high band
* then swings 0.3 V differential 3.4 to 9.0 ns after EN, with a kick 3 ns
* after it.
XMH1    HS    PB    VDD   VDD   sg13_lv_pmos  w=20u     l=0.35u  ng=2
XMH2    HOLD  EN    HS    VDD   sg13_lv_pmos  w=4u      l=0.13u  ng=1
XMH3    HOLD  HOLD  VSS   VSS   sg13_lv_nmos  w=24u     l=0.15u  ng=2
XMH4    HOLD  ENB   LCT   VSS   sg13_lv_nmos  w=4u      l=0.13u  ng=1
XMH5    HOLD  EN    LCT   VDD   sg13_lv_pmos  w=8u      l=0.13u  ng=1

* ---------------------------------------------------------------- centre tap
* 1.1 pF returns the second harmonic from LCT to VSS without slowing the
* tail's start. On the merged extraction at typical, code 0x80, it takes
* LCT's ripple in the high band from 64 to 12 mVpp (hold.sp) and moves the
* phase-noise estimate of pn.sp by 0.2 dB, less than that linear estimate
* resolves. It also shunts the tail's noise near twice the tank frequency,
* which the estimate leaves out. core_return bounds its branch with wiring.
XCT     LCT   VSS               cap_cmim      w=26u     l=26u

.ends dco_core
