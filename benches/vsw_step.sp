Morsil vsw_step: the VSW regulator's answer to a code-step load
* ----------------------------------------------------------------------------
* vsw_step.sp : bias block, 1 pC drawn from VSW in 5 ns
* ----------------------------------------------------------------------------
* A step of every bank bit draws about 1 pC from VSW within a few ns. The
* regulator is a feedback loop, so its answer to that load shows its phase
* margin: a loop with 60 degrees overshoots its final value by under 10% of
* the dip, and one near 45 degrees by about 20%. The load is 200 uA for 5 ns
* at 20 ns, through the bank's own switch-node path replaced by a current.
.param vdd=1.2
.include circuit.spice
.include stimulus.spice

* ---------------------------------------------------------------- supply and bias
Vdd     VDD   0     {vdd}
Ven     EN    0     {vdd}
Xref    IREF  0                                            reference_current
XBIAS   VDD 0 IREF EN PB NB VSW                            bias
XDIODE  VDD PB                                             tail_reference

* ---------------------------------------------------------------- load
Iload   VSW   0     pwl(0 0 20n 0 20.2n 200u 25n 200u 25.2n 0)

.control
set wr_singlescale
set wr_vecnames
save vsw xbias.vref
tran 10p 120n 0 10p
let vsw = v(vsw)
let vref = v(xbias.vref)
wrdata vsw_step.txt vsw vref
.endc
.end
