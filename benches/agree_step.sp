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
* One bit of the code through the eight code words c1 to c8, its weight the
* bit's place value.
.subckt code_bit D VSS weight=1 level=1.2 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 c8=0 first=40n hold=30n
.param t1={first} t2={first+hold} t3={first+2*hold} t4={first+3*hold} t5={first+4*hold}
+ t6={first+5*hold} t7={first+6*hold} e=50p
V       S     VSS   pwl(0 {level*bit(c1,weight)} {t1} {level*bit(c1,weight)} {t1+e} {level*bit(c2,weight)}
+                   {t2} {level*bit(c2,weight)} {t2+e} {level*bit(c3,weight)} {t3} {level*bit(c3,weight)}
+                   {t3+e} {level*bit(c4,weight)} {t4} {level*bit(c4,weight)} {t4+e} {level*bit(c5,weight)}
+                   {t5} {level*bit(c5,weight)} {t5+e} {level*bit(c6,weight)} {t6} {level*bit(c6,weight)}
+                   {t6+e} {level*bit(c7,weight)} {t7} {level*bit(c7,weight)} {t7+e} {level*bit(c8,weight)})
R       S     D     1k
.ends code_bit

.subckt code_sequence D0 D1 D2 D3 D4 D5 D6 D7 BAND VSS band=0 level=1.2 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0
+ c7=0 c8=0 first=40n hold=30n
X0      D0    VSS   code_bit  weight=1   level={level} first={first} hold={hold}
+                   c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7} c8={c8}
X1      D1    VSS   code_bit  weight=2   level={level} first={first} hold={hold}
+                   c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7} c8={c8}
X2      D2    VSS   code_bit  weight=4   level={level} first={first} hold={hold}
+                   c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7} c8={c8}
X3      D3    VSS   code_bit  weight=8   level={level} first={first} hold={hold}
+                   c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7} c8={c8}
X4      D4    VSS   code_bit  weight=16  level={level} first={first} hold={hold}
+                   c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7} c8={c8}
X5      D5    VSS   code_bit  weight=32  level={level} first={first} hold={hold}
+                   c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7} c8={c8}
X6      D6    VSS   code_bit  weight=64  level={level} first={first} hold={hold}
+                   c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7} c8={c8}
X7      D7    VSS   code_bit  weight=128 level={level} first={first} hold={hold}
+                   c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7} c8={c8}
VB      SB    VSS   {level*band}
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
