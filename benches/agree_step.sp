Morsil agree_step: one band stepped through eight codes
* ----------------------------------------------------------------------------
* agree_step.sp : tank frequency through a sequence of code words
* ----------------------------------------------------------------------------
* EN is high from the operating point and a kick starts the tank. The first
* code holds for 40 ns and each of the seven others for 30 ns, each bit with
* a 50 ps edge through 1 kOhm. The post script measures the last 10 ns of
* each code, 20 ns after its step, where the code_settle row holds the tank
* within 0.25 LSB of the settled code. One run a band, with the anchors'
* trapezoidal integration at 5 ps.
.param vdd=1.2 band=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 c8=0
.option method=trap
.include circuit.spice
.include stimulus.spice

* ---------------------------------------------------------------- code sequence
.subckt code_sequence D0 D1 D2 D3 D4 D5 D6 D7 BAND VSS band=0 level=1.2 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0
+ c7=0 c8=0 first=40n hold=30n
.param t1={first} t2={first+hold} t3={first+2*hold} t4={first+3*hold} t5={first+4*hold}
+ t6={first+5*hold} t7={first+6*hold} e=50p
V0      S0    VSS   pwl(0 {level*bit(c1,1)} {t1} {level*bit(c1,1)} {t1+e} {level*bit(c2,1)} {t2} {level*bit(c2,1)}
+                   {t2+e} {level*bit(c3,1)} {t3} {level*bit(c3,1)} {t3+e} {level*bit(c4,1)} {t4} {level*bit(c4,1)}
+                   {t4+e} {level*bit(c5,1)} {t5} {level*bit(c5,1)} {t5+e} {level*bit(c6,1)} {t6} {level*bit(c6,1)}
+                   {t6+e} {level*bit(c7,1)} {t7} {level*bit(c7,1)} {t7+e} {level*bit(c8,1)})
V1      S1    VSS   pwl(0 {level*bit(c1,2)} {t1} {level*bit(c1,2)} {t1+e} {level*bit(c2,2)} {t2} {level*bit(c2,2)}
+                   {t2+e} {level*bit(c3,2)} {t3} {level*bit(c3,2)} {t3+e} {level*bit(c4,2)} {t4} {level*bit(c4,2)}
+                   {t4+e} {level*bit(c5,2)} {t5} {level*bit(c5,2)} {t5+e} {level*bit(c6,2)} {t6} {level*bit(c6,2)}
+                   {t6+e} {level*bit(c7,2)} {t7} {level*bit(c7,2)} {t7+e} {level*bit(c8,2)})
V2      S2    VSS   pwl(0 {level*bit(c1,4)} {t1} {level*bit(c1,4)} {t1+e} {level*bit(c2,4)} {t2} {level*bit(c2,4)}
+                   {t2+e} {level*bit(c3,4)} {t3} {level*bit(c3,4)} {t3+e} {level*bit(c4,4)} {t4} {level*bit(c4,4)}
+                   {t4+e} {level*bit(c5,4)} {t5} {level*bit(c5,4)} {t5+e} {level*bit(c6,4)} {t6} {level*bit(c6,4)}
+                   {t6+e} {level*bit(c7,4)} {t7} {level*bit(c7,4)} {t7+e} {level*bit(c8,4)})
V3      S3    VSS   pwl(0 {level*bit(c1,8)} {t1} {level*bit(c1,8)} {t1+e} {level*bit(c2,8)} {t2} {level*bit(c2,8)}
+                   {t2+e} {level*bit(c3,8)} {t3} {level*bit(c3,8)} {t3+e} {level*bit(c4,8)} {t4} {level*bit(c4,8)}
+                   {t4+e} {level*bit(c5,8)} {t5} {level*bit(c5,8)} {t5+e} {level*bit(c6,8)} {t6} {level*bit(c6,8)}
+                   {t6+e} {level*bit(c7,8)} {t7} {level*bit(c7,8)} {t7+e} {level*bit(c8,8)})
V4      S4    VSS   pwl(0 {level*bit(c1,16)} {t1} {level*bit(c1,16)} {t1+e} {level*bit(c2,16)} {t2} {level*bit(c2,16)}
+                   {t2+e} {level*bit(c3,16)} {t3} {level*bit(c3,16)} {t3+e} {level*bit(c4,16)} {t4} {level*bit(c4,16)}
+                   {t4+e} {level*bit(c5,16)} {t5} {level*bit(c5,16)} {t5+e} {level*bit(c6,16)} {t6} {level*bit(c6,16)}
+                   {t6+e} {level*bit(c7,16)} {t7} {level*bit(c7,16)} {t7+e} {level*bit(c8,16)})
V5      S5    VSS   pwl(0 {level*bit(c1,32)} {t1} {level*bit(c1,32)} {t1+e} {level*bit(c2,32)} {t2} {level*bit(c2,32)}
+                   {t2+e} {level*bit(c3,32)} {t3} {level*bit(c3,32)} {t3+e} {level*bit(c4,32)} {t4} {level*bit(c4,32)}
+                   {t4+e} {level*bit(c5,32)} {t5} {level*bit(c5,32)} {t5+e} {level*bit(c6,32)} {t6} {level*bit(c6,32)}
+                   {t6+e} {level*bit(c7,32)} {t7} {level*bit(c7,32)} {t7+e} {level*bit(c8,32)})
V6      S6    VSS   pwl(0 {level*bit(c1,64)} {t1} {level*bit(c1,64)} {t1+e} {level*bit(c2,64)} {t2} {level*bit(c2,64)}
+                   {t2+e} {level*bit(c3,64)} {t3} {level*bit(c3,64)} {t3+e} {level*bit(c4,64)} {t4} {level*bit(c4,64)}
+                   {t4+e} {level*bit(c5,64)} {t5} {level*bit(c5,64)} {t5+e} {level*bit(c6,64)} {t6} {level*bit(c6,64)}
+                   {t6+e} {level*bit(c7,64)} {t7} {level*bit(c7,64)} {t7+e} {level*bit(c8,64)})
V7      S7    VSS   pwl(0 {level*bit(c1,128)} {t1} {level*bit(c1,128)} {t1+e} {level*bit(c2,128)} {t2} {level*bit(c2,128)}
+                   {t2+e} {level*bit(c3,128)} {t3} {level*bit(c3,128)} {t3+e} {level*bit(c4,128)} {t4} {level*bit(c4,128)}
+                   {t4+e} {level*bit(c5,128)} {t5} {level*bit(c5,128)} {t5+e} {level*bit(c6,128)} {t6} {level*bit(c6,128)}
+                   {t6+e} {level*bit(c7,128)} {t7} {level*bit(c7,128)} {t7+e} {level*bit(c8,128)})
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
.ends code_sequence

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd}
Xref    IREF  0                                            reference_current
Xen     EN    0                                            enable_edge  ton=0.5n level={vdd} start={vdd}
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BAND 0                     code_sequence band={band} level={vdd}
+       c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7} c8={c8}

* ---------------------------------------------------------------- device under test
* Only the tank is judged, so the TSPC divider is left out. Its CML-to-CMOS
* input pair, two 6/0.13 um gates, loads the divide-by-2 with about 10 fF a side.
XDUT    VDD 0 IREF EN BAND D0 D1 D2 D3 D4 D5 D6 D7 LP LN CKP CKN QP QN NB dco_tank
Xkick   LP LN                                              tank_kick    ton=0.1n

* ---------------------------------------------------------------- loads
Cckp    CKP   0     20f
Cckn    CKN   0     20f
Cqp     QP    0     10f
Cqn     QN    0     10f

.control
set wr_singlescale
set wr_vecnames
save lp ln

* ---------------------------------------------------------------- one band
tran 5p 250n 0 5p
let tank = v(lp) - v(ln)
wrdata step.txt tank
.endc
.end
