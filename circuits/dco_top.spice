* ----------------------------------------------------------------------------
* dco_top.spice : whole Morsil oscillator, tank to divided clock
* ----------------------------------------------------------------------------
* dco_tank holds everything up to the full-rate clock and its divide-by-2, and
* dco_top adds the TSPC divider. The benches that judge only the tank run
* dco_tank alone. LP and LN are pins so that benches can reach the tank.

* ---------------------------------------------------------------- tank to divide-by-2
.subckt dco_tank VDD VSS IREF EN BAND D0 D1 D2 D3 D4 D5 D6 D7 LP LN CKP CKN QP QN NB

* bias and tank
XBIAS   VDD VSS IREF EN PB NB VSW                                      bias
XTANK   VDD VSS LP LN LCT SWA SWB PB VSW EN BAND D0 D1 D2 D3 D4 D5 D6 D7 tank_core
XL1     LP SWA SWB LN VSS                                              inductor_l1
XL2     LP LN LCT VSS                                                  inductor_l2

* full-rate clock path
XBUF    VDD VSS LP LN CKP CKN NB VSW                                   cml_buffer
XDIV2   VDD VSS CKP CKN QP QN NB                                       cml_div2

.ends dco_tank

* ---------------------------------------------------------------- whole oscillator
.subckt dco_top VDD VSS IREF EN BAND D0 D1 D2 D3 D4 D5 D6 D7 LP LN CKP CKN CKDIV
XOSC    VDD VSS IREF EN BAND D0 D1 D2 D3 D4 D5 D6 D7 LP LN CKP CKN QP QN NB dco_tank
XDIV16  VDD VSS QP QN NB CKDIV                                         tspc_div16
.ends dco_top
