* ----------------------------------------------------------------------------
* net_resistance_chain_reversed.spice : the gate chain with lines reversed
* ----------------------------------------------------------------------------
* The network of the chain case with its devices and resistors in the other
* order and each resistor written from its far end, so the far gate comes
* first. The figures are the same.
.subckt chain LP LN VSS
X6 LP__n2 VSS cap_cmim l=26u w=26u
X5 LP__n1 LN__n1 VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.15u pre_layout=0
X4 LP__n0 LN__n0 VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.15u pre_layout=0
X3 LN__n1 LP__n2 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.15u pre_layout=0
X2 LN__n1 LP__n1 VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.15u pre_layout=0
X1 LN__n0 LP__n0 VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.15u pre_layout=0
Rw4 LN__n1 LN__n0 3k
Rw3 LN__n0 LN 1k
Rw2 LP__n2 LP__n1 100
Rw1 LP__n1 LP__n0 20
Rw0 LP__n0 LP 10
.ends chain
