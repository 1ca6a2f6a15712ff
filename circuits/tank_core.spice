* ----------------------------------------------------------------------------
* tank_core.spice : drawn core, pair, tail, band switch and bank
* ----------------------------------------------------------------------------
.subckt tank_core VDD VSS LP LN LCT SWA SWB PB VSW EN BAND D0 D1 D2 D3 D4 D5 D6 D7
XCORE   VDD VSS LP LN LCT PB EN                      dco_core
XBAND   VDD VSS VSW LCT BAND SWA SWB                 ind_switch
XBANK   LP LN VSS VSW D0 D1 D2 D3 D4 D5 D6 D7        cap_bank
.ends tank_core
