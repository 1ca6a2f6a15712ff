* ----------------------------------------------------------------------------
* tank_top.spice : oscillator without its TSPC divider, for tank benches
* ----------------------------------------------------------------------------
* The benches that judge only the tank run this top. The tank carries the CML
* buffer as its load and the buffer the CML divide-by-2, as in dco_top. The
* divide-by-2 drives the input pair of tspc_div16's CML-to-CMOS stage, two
* 6/0.13 um gates, here about 10 fF a side. The TSPC stages are a quarter of
* the whole circuit's devices and nothing the tank benches measure.
.subckt dco_tank VDD VSS IREF EN BAND D0 D1 D2 D3 D4 D5 D6 D7 LP LN CKP CKN

* ---------------------------------------------------------------- bias and tank
XBIAS   VDD VSS IREF EN PB NB VSW                                      bias
XTANK   VDD VSS LP LN LCT SWA SWB PB VSW EN BAND D0 D1 D2 D3 D4 D5 D6 D7 tank_core
XL1     LP SWA SWB LN VSS                                              inductor_l1
XL2     LP LN LCT VSS                                                  inductor_l2

* ---------------------------------------------------------------- clock path
XBUF    VDD VSS LP LN CKP CKN NB VSW                                   cml_buffer
XDIV2   VDD VSS CKP CKN QP QN NB                                       cml_div2
CQP     QP    VSS   10f
CQN     QN    VSS   10f

.ends dco_tank
