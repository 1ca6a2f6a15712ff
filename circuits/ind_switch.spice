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
* and drain at LCT is only partly on and drains the tank. SBIAS, the far end
* of the bias resistors, goes to VSS at once, and source and drain follow
* through the resistors alone, which load the tank no more than in the low
* band. A detector on their mean closes the switch once the mean is low
* enough for its gate at VDD to turn it fully on, and only then do the pulls
* hold them at VSS. A falling BAND opens the switch at once, and source and
* drain return to LCT through the same resistors.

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
* 1.5 kOhm into 20 pF, about 45 ns at slow with the pass gate, so that
* source and drain are back within about 10 mV of LCT 200 ns after a
* falling BAND. 5 kOhm left the tank 5 LSB off there at slow. The lower
* resistance loads the low band, whose swing at slow falls from about 1.42
* to 1.16 Vpp.
XRA     SA    SBIAS VSS         rppd          w=0.5u  l=2.82u
XRB     SB    SBIAS VSS         rppd          w=0.5u  l=2.82u

* ---------------------------------------------------------------- mean of source and drain
* The detector's few uA through 15 kOhm lift SMEAN 50 to 80 mV above the
* mean, and 30 kOhm a side loads the tank a twentieth as much as the bias
* resistors
XMA     SA    SMEAN VSS         rppd          w=0.5u  l=56u
XMB     SB    SMEAN VSS         rppd          w=0.5u  l=56u

* ---------------------------------------------------------------- pulls
* Gated at VSW, which sits about 0.25 V above the NMOS threshold at every
* corner, 4/0.25 um sinks 0.33 to 0.39 mA a side. They turn on only once
* the switch is closed, where source and drain hardly swing, and hold them
* at VSS when the tank's common mode moves as it starts. Pulls on the
* swinging S/D of the low band sank 0.6 mA a side, in triode at the bottom
* of every cycle, and drained the tank at the lowest code.
XKA     SA    PULL  VSS   VSS   sg13_lv_nmos  w=4u    l=0.25u  ng=1
XKB     SB    PULL  VSS   VSS   sg13_lv_nmos  w=4u    l=0.25u  ng=1

* ---------------------------------------------------------------- BAND on VSW
* BAND arrives at VDD levels, which hold a VSW-sourced PMOS off
XD1P    BANDB BAND  VSW   VSW   sg13_lv_pmos  w=2u    l=0.13u  ng=1
XD1N    BANDB BAND  VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XD2P    BANDP BANDB VSW   VSW   sg13_lv_pmos  w=4u    l=0.13u  ng=1
XD2N    BANDP BANDB VSS   VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1

* ---------------------------------------------------------------- pull driver on VSW
* PULL is BAND and DET, the NOR of BANDB and DETC
XP1P    PN    BANDB VSW   VSW   sg13_lv_pmos  w=4u    l=0.13u  ng=1
XP2P    PULL  DETC  PN    VSW   sg13_lv_pmos  w=4u    l=0.13u  ng=1
XP1N    PULL  BANDB VSS   VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XP2N    PULL  DETC  VSS   VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1

* ---------------------------------------------------------------- S/D bias
* SBIAS is LCT in the low band and VSS in the high band, and it carries the
* resistors' current after every BAND edge, 0.7 mA at first. LCT sits near
* mid-supply, where at slow and 1.08 V both sides of the pass gate work near
* their threshold and their resistance rises as the current falls. The NMOS
* is therefore wide. At 40 um the pass gate still held SBIAS 35 mV below LCT
* 100 ns after the edge and left the tank 1.1 LSB off 200 ns after it.
XD3P    SBIAS BAND  LCT   VDD   sg13_lv_pmos  w=16u   l=0.13u  ng=2
XD3N    SBIAS BANDV LCT   VSS   sg13_lv_nmos  w=120u  l=0.13u  ng=12
XD4P    BANDV BAND  VDD   VDD   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XD4N    BANDV BAND  VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XD5N    SBIAS BAND  VSS   VSS   sg13_lv_nmos  w=8u    l=0.13u  ng=1

* ---------------------------------------------------------------- detector
* SMEAN carries the mean of source and drain. XDET, gated at VSW while BAND
* is high, conducts once that mean falls below VSW less a threshold, near
* 0.25 V. Each load sources a few uA from VDD, and XDH adds its share only
* until DET rises, so the detector snaps over and does not chatter.
XDET    DETB  BANDP SMEAN VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1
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
