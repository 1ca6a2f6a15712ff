* ----------------------------------------------------------------------------
* cap_bank.spice : 8-bit binary differential cap_cmim bank
* ----------------------------------------------------------------------------
* Each cell is LP - cap - X - switch - Y - cap - LN. X and Y sit at VSS when
* the cell is on and at VSW when it is off, so the off switch stays off and
* its junctions reverse-biased under the whole tank swing. Bits 4 to 7 repeat
* one unit cell of 16 LSB, 1, 2, 4 and 8 times, and one driver a bit serves
* all of its cells. Bits 0 to 3 scale the unit's switch by 1/16 to 1/2. Their
* capacitors are larger than a plain scale of the unit's, since every cell
* carries the same bias devices and wiring on X and Y, which take a larger
* share of a small cell's swing.

* ---------------------------------------------------------------- one cell
* cap and switch sizes are parameters of the lower cells only; the unit cell
* is the default and is never given other values
.subckt bank_cell LP LN VSS VSW DG side=6.525u wsw=39u ng=3
* side: 1.5 fF/um2 plus 40 aF/um of edge, 64.9 fF a side for the unit
XCP     LP    X                 cap_cmim      w={side} l={side}
XCN     LN    Y                 cap_cmim      w={side} l={side}
* about 2.5 um per LSB, about 20 Ohm for the unit. Three fingers of 13 um,
* since the gate carries DC only. An odd count gives X and Y as many strips
* and one outer strip each, so LP and LN see the same junctions and wiring.
XSW     X     DG    Y     VSS   sg13_lv_nmos  w={wsw}  l=0.13u  ng={ng}
* X and Y return to VSW within about 7 ns after the cell turns off, and to
* VSS as fast after it turns on, so a code step settles in 20 ns. The PMOS
* load the off cell's X and Y with about 20 kOhm, which costs the tank some
* of its parallel resistance at 0x00, where the swing is largest.
XBNX    X     DG    VSS   VSS   sg13_lv_nmos  w=1u     l=0.25u  ng=1
XBNY    Y     DG    VSS   VSS   sg13_lv_nmos  w=1u     l=0.25u  ng=1
XBPX    X     DG    VSW   VSW   sg13_lv_pmos  w=1u     l=0.5u   ng=1
XBPY    Y     DG    VSW   VSW   sg13_lv_pmos  w=1u     l=0.5u   ng=1
.ends bank_cell

* ---------------------------------------------------------------- one driver a bit
* D arrives at VDD levels, which hold a VSW-sourced PMOS off. The second
* stage is sized by the number of unit cells on DG, about 80 fF each.
.subckt bank_driver D DG VSS VSW size=1
XD1P    DB    D     VSW   VSW   sg13_lv_pmos  w=1u          l=0.13u  ng=1
XD1N    DB    D     VSS   VSS   sg13_lv_nmos  w=0.5u        l=0.13u  ng=1
XD2P    DG    DB    VSW   VSW   sg13_lv_pmos  w={2e-6*size} l=0.13u  ng=1
XD2N    DG    DB    VSS   VSS   sg13_lv_nmos  w={1e-6*size} l=0.13u  ng=1
.ends bank_driver

* ---------------------------------------------------------------- bank
.subckt cap_bank LP LN VSS VSW D0 D1 D2 D3 D4 D5 D6 D7

* drivers
XR0     D0 G0 VSS VSW  bank_driver  size=1
XR1     D1 G1 VSS VSW  bank_driver  size=1
XR2     D2 G2 VSS VSW  bank_driver  size=1
XR3     D3 G3 VSS VSW  bank_driver  size=1
XR4     D4 G4 VSS VSW  bank_driver  size=1
XR5     D5 G5 VSS VSW  bank_driver  size=2
XR6     D6 G6 VSS VSW  bank_driver  size=4
XR7     D7 G7 VSS VSW  bank_driver  size=8

* lower bits, own cells, 1, 2, 4 and 8 LSB; each capacitor solves
* swing = C^2 / (2 (C + Cp)) for its share of the unit's swing, with the Cp
* of each cell taken from the step_XX_lsb figures of layout/bank_step.sp on
* the merged capacitance-only extraction at typical, 5.05 GHz. Bit 3 has
* three fingers of 6.5 um, since an odd count balances X and Y and the
* unit's frame holds fingers of 13 um at most.
XB0     LP LN VSS VSW G0  bank_cell  side=1.955u  wsw=2.5u  ng=1
XB1     LP LN VSS VSW G1  bank_cell  side=2.560u  wsw=5u    ng=1
XB2     LP LN VSS VSW G2  bank_cell  side=3.480u  wsw=10u   ng=1
XB3     LP LN VSS VSW G3  bank_cell  side=4.710u  wsw=19.5u ng=3

* bit 4, one unit
XB4     LP LN VSS VSW G4  bank_cell

* bit 5, two units
XB5A    LP LN VSS VSW G5  bank_cell
XB5B    LP LN VSS VSW G5  bank_cell

* bit 6, four units
XB6A    LP LN VSS VSW G6  bank_cell
XB6B    LP LN VSS VSW G6  bank_cell
XB6C    LP LN VSS VSW G6  bank_cell
XB6D    LP LN VSS VSW G6  bank_cell

* bit 7, eight units
XB7A    LP LN VSS VSW G7  bank_cell
XB7B    LP LN VSS VSW G7  bank_cell
XB7C    LP LN VSS VSW G7  bank_cell
XB7D    LP LN VSS VSW G7  bank_cell
XB7E    LP LN VSS VSW G7  bank_cell
XB7F    LP LN VSS VSW G7  bank_cell
XB7G    LP LN VSS VSW G7  bank_cell
XB7H    LP LN VSS VSW G7  bank_cell

.ends cap_bank
