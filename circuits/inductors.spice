* ----------------------------------------------------------------------------
* inductors.spice : lumped tank inductors L1 and L2, Q of 10
* ----------------------------------------------------------------------------
* Each half is a series L and R with a parallel R. The series R sets the loss at
* the low band and the parallel R at the high band. With Rs = k w0 L and
* Rp = w0 L / k the Q is w/w0 / (k (1 + k^2 + (w/w0)^2)), which is exactly 10
* at both band centres, 2.55 and 5.05 GHz, for k = 0.047165 and
* w0 = sqrt(w1 w2 / (1 + k^2)). Each terminal carries 15 fF to ground.

* ---------------------------------------------------------------- one half
.subckt inductor_half A B VSS l=1n
.param w0     = 2.25223e10
.param k      = 0.047165
Ls  A  mid    {l}
Rs  mid B     {k*w0*l}
Rp  A  B      {w0*l/k}
Xca A  VSS    cparasitic c=15f
Xcb B  VSS    cparasitic c=15f
.ends inductor_half

* ---------------------------------------------------------------- L2, 4.7 nH with centre tap
.subckt inductor_l2 LP LN LCT VSS
Xp LP  LCT VSS inductor_half l=2.35n
Xn LCT LN  VSS inductor_half l=2.35n
.ends inductor_l2

* ---------------------------------------------------------------- L1, 3.7 nH split by the switch
.subckt inductor_l1 LP SWA SWB LN VSS
Xp LP  SWA VSS inductor_half l=1.85n
Xn SWB LN  VSS inductor_half l=1.85n
.ends inductor_l1
