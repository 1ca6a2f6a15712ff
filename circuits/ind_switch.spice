* ----------------------------------------------------------------------------
* ind_switch.spice : band switch between the halves of L1
* ----------------------------------------------------------------------------
* The DC blocks let the switch's source and drain sit at VSS when it is on and
* at the centre-tap level LCT when it is off. Off, the source and drain follow
* the tank common mode through the blocks and through their bias alike, so a
* common-mode step moves no charge through the bias resistors and leaves no
* slow drift.
*
* A rising BAND does not close the switch at once. A switch closed on source
* and drain at LCT is only partly on and drains the tank. Two current-limited
* pulls first lower source and drain, and a detector on their mean closes the
* switch once the mean is low enough for its gate at VDD to turn it fully on.
* A falling BAND opens the switch at once, and source and drain return to LCT
* through their bias after it.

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
* 400 um at a gate of VDD gives 1.5 to 1.6 Ohm without its wiring, where a
* gate of VSW gave 2.6 to 4.1 Ohm. Fingers of 10 um halve the wiring's share
* but add as much to the device.
XSW     SA    GSW   SB    VSS   sg13_lv_nmos  w=400u  l=0.13u  ng=20

* ---------------------------------------------------------------- bias
* 5 kOhm into 20 pF, 100 ns, and a small load on the off branch
XRA     SA    SBIAS VSS         rppd          w=0.5u  l=9.4u
XRB     SB    SBIAS VSS         rppd          w=0.5u  l=9.4u

* ---------------------------------------------------------------- pulls
* Gated at VSW, which sits about 0.25 V above the NMOS threshold at every
* corner, 4/0.25 um sinks 0.33 to 0.39 mA a side. The charge comes
* through L1 and L2 from the tail, so a pull of a few mA starved the pair
* and stopped the tank. In the high band they hold source and drain at VSS
* and return them within about 10 ns after the tank starts, where pulls of
* 2/0.5 um left the amplitude settling for 50 ns.
XKA     SA    PULL  VSS   VSS   sg13_lv_nmos  w=4u    l=0.25u  ng=1
XKB     SB    PULL  VSS   VSS   sg13_lv_nmos  w=4u    l=0.25u  ng=1

* ---------------------------------------------------------------- pull driver on VSW
* BAND arrives at VDD levels, which hold a VSW-sourced PMOS off
XD1P    BANDB BAND  VSW   VSW   sg13_lv_pmos  w=2u    l=0.13u  ng=1
XD1N    BANDB BAND  VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XD2P    PULL  BANDB VSW   VSW   sg13_lv_pmos  w=4u    l=0.13u  ng=1
XD2N    PULL  BANDB VSS   VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1

* ---------------------------------------------------------------- S/D bias
* SBIAS is LCT in the low band, through a gate driven at VDD levels, and
* VSS once the switch is on; it carries no DC current
XD3P    SBIAS BAND  LCT   VDD   sg13_lv_pmos  w=4u    l=0.13u  ng=1
XD3N    SBIAS BANDV LCT   VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XD4P    BANDV BAND  VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XD4N    BANDV BAND  VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XD5N    SBIAS GSW   VSS   VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1

* ---------------------------------------------------------------- detector
* SBIAS carries the mean of source and drain. XDET, gated at VSW, conducts
* once that mean falls below VSW less a threshold, near 0.28 V. Each load
* sources a few uA from VDD, and XDH adds its share only until DET rises,
* so the detector snaps over and does not chatter.
XDET    DETB  PULL  SBIAS VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XDL     DETB  VSS   VDD   VDD   sg13_lv_pmos  w=0.5u  l=8u     ng=1
XDH     DETB  DET   VDD   VDD   sg13_lv_pmos  w=0.5u  l=8u     ng=1
XI1P    DET   DETB  VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XI1N    DET   DETB  VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XI2P    DETC  DET   VDD   VDD   sg13_lv_pmos  w=4u    l=0.13u  ng=1
XI2N    DETC  DET   VSS   VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1

* ---------------------------------------------------------------- gate driver on VDD
* GSW is BAND and DET. The series PMOS are wide, since a slow edge holds
* the switch partly on, where it drains the tank fastest.
XG1P    GN    BANDV VDD   VDD   sg13_lv_pmos  w=32u   l=0.13u  ng=4
XG2P    GSW   DETC  GN    VDD   sg13_lv_pmos  w=32u   l=0.13u  ng=4
XG1N    GSW   BANDV VSS   VSS   sg13_lv_nmos  w=4u    l=0.13u  ng=1
XG2N    GSW   DETC  VSS   VSS   sg13_lv_nmos  w=4u    l=0.13u  ng=1

.ends ind_switch
