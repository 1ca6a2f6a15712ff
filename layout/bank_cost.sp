Morsil bank_cost: the bank alone driven differentially at 5 GHz
* ----------------------------------------------------------------------------
* bank_cost.sp : short transient that times the bank's netlist
* ----------------------------------------------------------------------------
* LP and LN swing 0.3 V in antiphase about 0.6 V at 5 GHz through 10 Ohm, at
* code 0x80. layout/bank_cost.py puts the netlist under test in place of
* NETLIST and times 5 ns at 5 ps steps on one thread.
.param vdd = 1.2
.include ../circuits/bias.spice
.include ../benches/stimulus.spice
.include NETLIST

* ---------------------------------------------------------------- supplies and VSW
Vdd     VDD   0     {vdd}
Ven     EN    0     {vdd}
Xref    IREF  0                                            reference_current
Xbias   VDD 0 IREF EN PB NB VSW                            bias
XDIODE  VDD PB                                             tail_reference

* ---------------------------------------------------------------- drive
VP      SP    0     sin(0.6 0.3 5g 0 0 0)
VN      SN    0     sin(0.6 0.3 5g 0 0 180)
RP      SP    LP    10
RN      SN    LN    10

* ---------------------------------------------------------------- bank at 0x80
XBANK   LP LN 0 VSW 0 0 0 0 0 0 0 VDD                      cap_bank

.control
save lp ln
tran 5p 5n 0 5p
rusage totiter traniter tranpoints tranaccept trantime
.endc
.end
