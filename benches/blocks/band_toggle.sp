Morsil band_toggle: settling after BAND toggles while the core runs
* ----------------------------------------------------------------------------
* band_toggle.sp : BAND flips while the tank oscillates, code 0x80
* ----------------------------------------------------------------------------
* EN is high from the operating point and a kick starts the tank in the low
* band. BAND rises at 50 ns and falls at 350 ns. Two more runs hold 0x00 and
* 0xFF of each band from the start for the mean step (LSB) of each band.
* measure.settling band_toggle gives the time from each BAND edge after
* which the frequency stays within 1 LSB of the new band's final frequency.
.param vdd=1.2 band=0 code=128 toggle=1
.include ../circuit.spice
.include ../stimulus.spice

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd}
Xref    IREF  0                                            reference_current
Xen     EN    0                                            enable_edge  ton=0.5n level={vdd} start={vdd}
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BANDS 0                    code_word    code={code} band=0 level={vdd}
Vband   BANDT 0     pwl(0 {vdd*band} 50n {vdd*band} 50.05n {vdd*(band+toggle*(1-2*band))}
+                       350n {vdd*(band+toggle*(1-2*band))} 350.05n {vdd*band})
Rband   BANDT BAND  1k

* ---------------------------------------------------------------- device under test
XDUT    VDD 0 IREF EN BAND D0 D1 D2 D3 D4 D5 D6 D7 LP LN CKP CKN CKDIV  dco_top
Xkick   LP LN                                              tank_kick    ton=0.1n

* ---------------------------------------------------------------- loads
Cckp    CKP   0     20f
Cckn    CKN   0     20f
Xwdiv   CKDIV 0     cparasitic c=5f

.control
set wr_singlescale
set wr_vecnames
save lp ln band

* ---------------------------------------------------------------- toggles
alterparam band=0
alterparam toggle=1
reset
tran 5p 650n 0 5p
let tank = v(lp) - v(ln)
let band = v(band)
wrdata band_toggle.txt tank band

* ---------------------------------------------------------------- held band edges
alterparam toggle=0
alterparam code=0
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
wrdata band_held_lo_00.txt tank

alterparam code=255
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
wrdata band_held_lo_ff.txt tank

alterparam band=1
alterparam code=0
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
wrdata band_held_hi_00.txt tank

alterparam code=255
reset
tran 5p 45n 0 5p
let tank = v(lp) - v(ln)
wrdata band_held_hi_ff.txt tank
.endc
.end
