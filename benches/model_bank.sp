Morsil model bank: differential admittance of the bank at each code word
* ----------------------------------------------------------------------------
* model_bank.sp : bank alone, small-signal, all bits off and each bit on
* ----------------------------------------------------------------------------
* One bank instance is run at every code word, so that every difference
* C(bit on) - C(all off) comes from the same mismatch draw. Two ideal
* sources in antiphase drive LP and LN. The bank is AC-coupled, so their DC
* level does not matter. VSW comes from the bias block and the bits arrive at
* VDD levels through 1 kOhm. measure.model reads the tables.
.param vdd=1.2 code=0
.include ../circuits/bias.spice
.include ../circuits/cap_bank.spice
.include stimulus.spice

* ---------------------------------------------------------------- supply and inputs
Vdd     VDD   0     {vdd}
Ven     EN    0     {vdd}
Xref    IREF  0                                            reference_current
XBIAS   VDD 0 IREF EN PB NB VSW                            bias
XDIODE  VDD PB                                             tail_reference
Xcode   D0 D1 D2 D3 D4 D5 D6 D7 BAND 0                     code_word    code={code} band=0 level={vdd}

* ---------------------------------------------------------------- device under test
XBANK   LP LN 0 VSW D0 D1 D2 D3 D4 D5 D6 D7                cap_bank

* ---------------------------------------------------------------- differential port
VP      LP    0     dc 0  ac 0.5
VN      LN    0     dc 0  ac 0.5  180

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- each code word
* A source's current flows into its plus node, so the current into the bank
* at LP is -i(vp).
foreach code 0 1 2 4 8 16 32 64 128 255
  alterparam code = $code
  reset
  ac lin 3 2.55e9 5.05e9
  let y = (i(vn) - i(vp)) / (2 * (v(lp) - v(ln)))
  wrdata bank_{$code}.txt y
end
.endc
.end
