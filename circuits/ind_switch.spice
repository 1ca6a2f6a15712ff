* ----------------------------------------------------------------------------
* ind_switch.spice : band switch between the halves of L1
* ----------------------------------------------------------------------------
* The DC blocks let the switch's source and drain sit at VSS when it is on and
* at the centre-tap level LCT when it is off. The gate comes from VSW, which
* tracks the NMOS threshold, so on-resistance holds over corners and supply.
* Off, the source and drain follow the tank common mode through the blocks
* and through their bias alike, so a common-mode step moves no charge
* through the bias resistors and leaves no slow drift.

.subckt ind_switch VDD VSS VSW LCT BAND SWA SWB

* ---------------------------------------------------------------- DC blocks
* 3 x 6.7 pF per side, 20 pF, moves the L1 series mode below 0.6 GHz
XCA1    SWA   SA                cap_cmim      w=67u   l=67u
XCA2    SWA   SA                cap_cmim      w=67u   l=67u
XCA3    SWA   SA                cap_cmim      w=67u   l=67u
XCB1    SWB   SB                cap_cmim      w=67u   l=67u
XCB2    SWB   SB                cap_cmim      w=67u   l=67u
XCB3    SWB   SB                cap_cmim      w=67u   l=67u

* ---------------------------------------------------------------- switch
* 400 um gives 3.2 to 4.1 Ohm at a gate of VSW, without its wiring. Fingers
* of 10 um halve the wiring's share but add as much to the device at fast.
XSW     SA    GSW   SB    VSS   sg13_lv_nmos  w=400u  l=0.13u  ng=20

* ---------------------------------------------------------------- bias
* 5 kOhm into 20 pF, 100 ns, and a small load on the off branch
XRA     SA    SBIAS VSS         rppd          w=0.5u  l=9.4u
XRB     SB    SBIAS VSS         rppd          w=0.5u  l=9.4u
* In the high band these clamps return S/D to VSS within about 10 ns of a
* common-mode step. They are about 300 Ohm at a gate of VSW: wide clamps put
* the 40 pF of the blocks on the tank common mode through L1, which made the
* amplitude ring as a limit cycle, and these damp that path instead.
XKA     SA    GSW   VSS   VSS   sg13_lv_nmos  w=4u    l=0.13u  ng=1
XKB     SB    GSW   VSS   VSS   sg13_lv_nmos  w=4u    l=0.13u  ng=1

* ---------------------------------------------------------------- driver on VSW
* BAND arrives at VDD levels, which hold a VSW-sourced PMOS off
XD1P    BANDB BAND  VSW   VSW   sg13_lv_pmos  w=2u    l=0.13u  ng=1
XD1N    BANDB BAND  VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1
* the gate holds 0.5 pF of switch and clamps, charged in under 1 ns
XD2P    GSW   BANDB VSW   VSW   sg13_lv_pmos  w=16u   l=0.13u  ng=4
XD2N    GSW   BANDB VSS   VSS   sg13_lv_nmos  w=8u    l=0.13u  ng=2
* SBIAS is LCT in the low band, through a gate driven at VDD levels, and
* VSS in the high band; it carries no DC current
XD3P    SBIAS BAND  LCT   VDD   sg13_lv_pmos  w=4u    l=0.13u  ng=1
XD3N    SBIAS BANDV LCT   VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XD4P    BANDV BAND  VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XD4N    BANDV BAND  VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XD5N    SBIAS GSW   VSS   VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1

.ends ind_switch
