* ----------------------------------------------------------------------------
* stimulus.spice : bench sources for reference, code and band
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- reference current
* 100 uA sunk from IREF, with 1 MOhm and 1 pF of source impedance
.subckt reference_current IREF VSS
Iref    IREF  VSS   100u
Rref    IREF  VSS   1meg
Cref    IREF  VSS   1p
.ends reference_current

* ---------------------------------------------------------------- tail reference
* The reference diode on PB is drawn in dco_core beside the tail. A bench of
* the bias block without the core gives PB this copy of it.
.subckt tail_reference VDD PB
XP0     PB    PB    VDD   VDD   sg13_lv_pmos  w=16.8u   l=0.35u  ng=1
.ends tail_reference

* ---------------------------------------------------------------- static logic inputs
* each bit through 1 kOhm, as from a logic driver
.subckt code_word D0 D1 D2 D3 D4 D5 D6 D7 BAND VSS code=128 band=0 level=1.2
V0      S0    VSS   {level*(floor(code/1)   - 2*floor(code/2))}
V1      S1    VSS   {level*(floor(code/2)   - 2*floor(code/4))}
V2      S2    VSS   {level*(floor(code/4)   - 2*floor(code/8))}
V3      S3    VSS   {level*(floor(code/8)   - 2*floor(code/16))}
V4      S4    VSS   {level*(floor(code/16)  - 2*floor(code/32))}
V5      S5    VSS   {level*(floor(code/32)  - 2*floor(code/64))}
V6      S6    VSS   {level*(floor(code/64)  - 2*floor(code/128))}
V7      S7    VSS   {level*(floor(code/128) - 2*floor(code/256))}
VB      SB    VSS   {level*band}
R0      S0    D0    1k
R1      S1    D1    1k
R2      S2    D2    1k
R3      S3    D3    1k
R4      S4    D4    1k
R5      S5    D5    1k
R6      S6    D6    1k
R7      S7    D7    1k
RB      SB    BAND  1k
.ends code_word

* ---------------------------------------------------------------- code step
* the code word steps from first to second at tstep and back at tback, each
* bit with a 50 ps edge through 1 kOhm
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
.subckt code_step D0 D1 D2 D3 D4 D5 D6 D7 BAND VSS first=127 second=128 band=0 level=1.2 tstep=30n tback=60n
V0      S0    VSS   pwl(0 {level*bit(first,1)} {tstep} {level*bit(first,1)} {tstep+50p} {level*bit(second,1)}
+                   {tback} {level*bit(second,1)} {tback+50p} {level*bit(first,1)})
V1      S1    VSS   pwl(0 {level*bit(first,2)} {tstep} {level*bit(first,2)} {tstep+50p} {level*bit(second,2)}
+                   {tback} {level*bit(second,2)} {tback+50p} {level*bit(first,2)})
V2      S2    VSS   pwl(0 {level*bit(first,4)} {tstep} {level*bit(first,4)} {tstep+50p} {level*bit(second,4)}
+                   {tback} {level*bit(second,4)} {tback+50p} {level*bit(first,4)})
V3      S3    VSS   pwl(0 {level*bit(first,8)} {tstep} {level*bit(first,8)} {tstep+50p} {level*bit(second,8)}
+                   {tback} {level*bit(second,8)} {tback+50p} {level*bit(first,8)})
V4      S4    VSS   pwl(0 {level*bit(first,16)} {tstep} {level*bit(first,16)} {tstep+50p} {level*bit(second,16)}
+                   {tback} {level*bit(second,16)} {tback+50p} {level*bit(first,16)})
V5      S5    VSS   pwl(0 {level*bit(first,32)} {tstep} {level*bit(first,32)} {tstep+50p} {level*bit(second,32)}
+                   {tback} {level*bit(second,32)} {tback+50p} {level*bit(first,32)})
V6      S6    VSS   pwl(0 {level*bit(first,64)} {tstep} {level*bit(first,64)} {tstep+50p} {level*bit(second,64)}
+                   {tback} {level*bit(second,64)} {tback+50p} {level*bit(first,64)})
V7      S7    VSS   pwl(0 {level*bit(first,128)} {tstep} {level*bit(first,128)} {tstep+50p} {level*bit(second,128)}
+                   {tback} {level*bit(second,128)} {tback+50p} {level*bit(first,128)})
VB      SB    VSS   {level*band}
R0      S0    D0    1k
R1      S1    D1    1k
R2      S2    D2    1k
R3      S3    D3    1k
R4      S4    D4    1k
R5      S5    D5    1k
R6      S6    D6    1k
R7      S7    D7    1k
RB      SB    BAND  1k
.ends code_step

* ---------------------------------------------------------------- enable edge
* EN rises at ton with a 50 ps edge through 1 kOhm; start sets its level at
* the operating point, for the small-signal runs
.subckt enable_edge EN VSS ton=1n level=1.2 start=0
VE      SE    VSS   pwl(0 {start} {ton} {start} {ton+50p} {level})
RE      SE    EN    1k
.ends enable_edge

* ---------------------------------------------------------------- tank noise
* Gaussian current across the tank, 1.556 uA rms held for 20 ps steps. Its
* one-sided density, 2 sigma^2 dt = 1.0e-22 A^2/Hz up to about 25 GHz, is the
* noise current of pair, tail and tank that the pn bench's .noise run gives
* at typical. It starts the oscillation in the startup bench, with a fixed
* seed. Each new sample is a breakpoint, after which the time step starts
* small again, so holds of 20 ps take 30% less time than holds of 10 ps at
* the same density.
.subckt tank_noise LP LN
Inoise  LP    LN    trrandom(2 20p 0 1.556u 0)
.ends tank_noise

* ---------------------------------------------------------------- tank kick
* 0.2 pC across the tank at ton, a few tenths of a volt of differential
* swing, for the benches that measure the settled oscillation. A start near
* full swing settles in about 25 ns and sets no breakpoint after ton.
.subckt tank_kick LP LN ton=0.1n
Ikick   LP    LN    pwl(0 0 {ton} 0 {ton+20p} 2m {ton+120p} 2m {ton+140p} 0)
.ends tank_kick
