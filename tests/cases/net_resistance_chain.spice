* ----------------------------------------------------------------------------
* net_resistance_chain.spice : gates along a resistor chain on LP and LN
* ----------------------------------------------------------------------------
* LP runs 10 Ohm to LP__n0, 20 Ohm on to LP__n1 and 100 Ohm on to LP__n2.
* X1 and X2 take their gates at LP__n0 and LP__n1 with w=3u, X3 at LP__n2 with
* w=2u. LN runs 1 kOhm to LN__n0 and 3 kOhm on to LN__n1, with the gates of
* X4 and X5. Pin 2 of the w=3u devices reads 15, 20, 10 and 10 Ohm on LP and
* 1750, 2500, 1000 and 1000 Ohm on LN as mean, worst, best and joined.
.subckt chain LP LN VSS
X1 LN__n0 LP__n0 VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.15u pre_layout=0
X2 LN__n1 LP__n1 VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u
+ w=3u l=0.15u pre_layout=0
X3 LN__n1 LP__n2 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.15u pre_layout=0
X4 LP__n0 LN__n0 VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.15u pre_layout=0
X5 LP__n1 LN__n1 VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.15u pre_layout=0
X6 LP__n2 VSS cap_cmim l=26u w=26u
Rw0 LP LP__n0 10
Rw1 LP__n0 LP__n1 20
Rw2 LP__n1 LP__n2 100
Rw3 LN LN__n0 1k
Rw4 LN__n0 LN__n1 3k
Cw0 LP__n1 VSS 1.5f
Cw1 LN__n1 VSS 2.5f
Rfloat0 net_floating 0 1e15
.ends chain
