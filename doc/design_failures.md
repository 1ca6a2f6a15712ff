# Morsil design failures

Each failure met while the design was built is kept here with its cause and its fix. The runs named are hand runs of `tools/spice_run.py` on the schematic, at the typical corner unless a note names another.

## 1. Tuning range far above both bands

The first core, with L2 of 5 nH and L1 of 2.2 nH as planned, ran from 2.57 to 3.44 GHz in the low band and from 5.14 to 7.58 GHz in the high band (core with bias and a 30 fF buffer load, 20 ns runs). The fixed capacitance of pair, bank and wiring was about 0.43 pF in the low band against 0.61 pF in the plan, and the bank's on-to-off ratio was larger than planned. The ranges were wide enough, so the fix moved their centres rather than adding fixed capacitance. L2 became 6.5 nH and L1 3.5 nH, which put the typical ranges at 2.25 to 3.05 GHz and 4.22 to 6.24 GHz. Larger inductors also raise the tank's parallel resistance, so the same swing needs less current.

## 2. Tail reference left floating

The bias block used the IREF pin itself as the gate of its PMOS diode and of every mirror, while its PB port was connected to nothing inside. The tail then sat at 24 mV of gate drive and the core did not oscillate. PB is now the diode's own node, joined to the IREF pin by a 260 Ohm rppd, so both leave the block as ports.

## 3. Pushing close to its limit

With a 2.5 mA tail, the push bench gave 46.3 MHz/V at 5.22 GHz against a limit of 50 MHz/V. The swing of about 2 Vpp lifted the tank common mode into the tail's headroom, so the tail current and the swing followed VDD, and the swing-dependent pair and junction capacitance followed the swing. A second cause was the tail's gate filter of 20 kOhm and 2 pF. The drain step of a rising EN disturbed the tail gate, which then took about 40 ns to settle, so the frequency still drifted by 2 MHz during the measurement window. The fix is a tail of 1.5 mA, with the bias diode and the tail twice as wide for more headroom, and a 5 kOhm filter resistor. The push bench then gave 9.9 MHz/V, with a smallest swing of 895 mVpp in the tune bench.

## 4. Anchor frequencies from start-up noise

The push and pn benches first counted zero crossings from the start of the run. The noise current that starts the oscillator crosses zero many times before the tank oscillates, so the high band at 0x80 read 5.82 GHz instead of 4.99 GHz. Both benches now count crossings from 12 ns on.

## 5. Anchors lost between analyses

In the push bench, the anchor frequencies were ngspice vectors, which end with their plot, so the next transient lost them and the code for 5.2 GHz came out empty. The anchors now cross from one analysis to the next as control variables.

## 6. Lower bank bits short of their weight

The small-signal bench `benches/blocks/tank_cap.sp` found bits 0 to 3 at 0.51, 1.33, 3.28 and 7.46 LSB, 12.6 LSB in all against 15, at every corner. The carry steps at 0x0F to 0x10 and 0x7F to 0x80 were then 3.4 to 3.5 times the mean step in capacitance. Every cell carries the same 6.7 fF of bias devices and wiring on its switch nodes, which takes a larger share of a small cell's swing, while the lower capacitors had been scaled from the unit's by area alone. Each lower capacitor now solves swing = C^2 / (2 (C + Cp)) for its share of the unit's swing. The same bench then gives 15.05, 15.07 and 15.01 LSB for bits 0 to 3 together at typical, slow and fast.

## 7. Off band-switch branch above its bound

The same bench measures the off branch of the band switch, L1 in series with the DC blocks and the off switch, at 156 fF at 2.88 GHz, with its series resonance at 7.59 GHz. The plan bounds it at 110 fF with a series resonance at 10 GHz or more. The 400 um switch and its two 20 um clamps put about 124 fF in series with L1. A narrower switch would cost high-band Q and swing, and the clamps are needed for the start-up case of the second review. The low band's range still covers 2.45 to 2.65 GHz with margin in the tune bench, so the switch was kept, and the bound stays open in `signoff/pending`.

## 8. Operating point lost at slow

The push bench at slow, 1.08 V and code 147 stopped with "Transient op failed, timestep too small" after gmin and source stepping had failed. The dynamic nodes of the TSPC stages have no DC path while they hold, so the operating point has no unique solution. Every simulation now runs with rshunt of 1 TOhm, set once in the sign-off configuration and taken over by `tools/spice_run.py`, and the same operating point then converges directly. A resistance of 1 TOhm changes no figure of the circuit.

## 9. VSW too high at slow

At slow, the push bench read VSW at 0.956 V, above the plan's 0.93 V, and dVSW/dVDD at 0.28 against 0.1. The replica diode (2/0.13 um) ran 0.16 V above threshold at 20 uA and -40 C, so the PMOS source had only 0.12 V across it and left saturation. The diode is now 8/0.13 um and sits near threshold, so the resistor alone sets the overdrive. A DC sweep of the bias block alone gives VSW of 0.83, 0.72 and 0.58 V at slow, typical and fast, with dVSW/dVDD of 0.11 at 1.08 V and 0.09 at 1.11 V at slow.

## 10. Slow start-up in the high band at slow

The startup bench at slow gives 34 ns in the high band at 0xFF, where the pair's excess gain over the tank loss is smallest. The oscillation grows for about 15 ns from noise and then rings in amplitude for another 20 ns. Runs of 30 ns in the tune and push benches therefore measured a tank that had not settled, and the push bench chose its code from wrong anchors (4.86 GHz instead of 5.2 GHz). The tune runs now last 60 ns, the push anchors 50 ns with crossings counted from 35 ns, and the pushing runs 80 ns with the last 30 ns measured. The start-up time itself meets its limit with 16 ns of margin on the schematic; a stiffer tail gate (1 and 2 kOhm filters with 4 and 8 pF) did not shorten it in a core-only run.

## 11. Divided clock stuck in the high band at slow

In the sign-off run of the first cut, the dco bench at slow found no edge on CKDIV in the high band at 0x80 (4.88 GHz), while the low band divided correctly. A debug run showed 340 mVpp at the buffer output and only 130 mVpp at the divide-by-2 output, too little for the CML-to-CMOS stage. The NB diode carried 21 uA instead of 50 uA. An NMOS switch driven by EN sat in series between the PMOS mirror and the diode, and at 1.08 V and -40 C its source, at the NB level, left it too little gate drive, so every CML tail ran at 40% of its current. The switch is gone. The mirror feeds the diode directly, and while EN is low an NMOS pulls NB to about 30 mV and sinks the 50 uA. A DC run of the bias block at slow then gives 49.5 uA in the diode and NB at 0.53 V.

## 12. Sidebands at 100 MHz in the high band at slow (closed by note 16)

The datasheet plot of the dco bench at slow shows the high-band tank amplitude modulated with a period of about 10 ns. In the sign-off run of commit e45eb47, a windowed spectrum of that waveform puts the largest sideband 16.5 dB below the carrier, against 31 to 46 dB at the other corners and in the low band. A core-only run at slow, high band, 0x80, 90 ns, puts sidebands at 4.94 and 4.76 GHz around the 4.84 GHz carrier, 18.6 and 23.4 dB down. The cause is not found yet. Neither the tail's gate filter (1 Ohm in place of 5 kOhm: 14.7 dB down) nor VSW (an ideal 0.83 V source: 19.3 dB down) nor the centre-tap capacitor (0.25 pF or none) removes it. Without the band-switch clamps the high band does not oscillate at all at slow, so the clamps stay. The larger upper sideband suggests a second tank mode near 4.94 GHz, such as the common mode that the clamps give L1 a path to ground for. In the sign-off run of commit abf11d3, whose dco bench starts from a kick and measures from 25 to 75 ns, the largest sideband lies 23.3 dB down. No locked row measures spurs yet, so this stays open in `signoff/pending`.

## 13. CI time of the first cut

The sign-off run of commit e45eb47 took 3,364 s on 8 cores, above the 30 minutes CI aims at, and a 2-core machine would have needed more than the 120 minutes CI allows. Every whole-circuit bench started from the tank noise source. Each of its trrandom samples, one every 10 ps, is a breakpoint, so ngspice held its step near 2 ps in every run whatever step the deck asked for, and about 90% of the time went into loading the transistor models at each step. The noise start also took up to 35 ns at slow before a measurement could begin. The benches that measure the settled oscillation (dco, tune, push, count and pn) now hold EN high from the operating point and start the tank with a kick of 0.2 pC, which settles in about 25 ns and sets no later breakpoint. Only the startup bench and `make sim` start from noise, and they raise EN at 5 ns instead of 20 ns, since the operating point with EN low is already the state after a long time with EN low. A kick while the tail is still turning on dies away (hand run at fast, high band, 0xFF, EN at 0.5 ns and kick at 1 ns), so no bench kicks a core that is being enabled. Without the breakpoints the deck's step governs, and gear integration reads the frequency low by 0.13% at 2 ps, 0.3% at 3 ps and 0.75% at 5 ps (hand runs at typical, high band, 0x80). The tune and dco benches and the push anchors therefore keep 2 ps steps, while the pushing runs, the count bench and the pn transient, which judge no absolute frequency, use 5 ps. These durations replace those of note 10.

## 14. Frequency drift after a rising EN (closed by note 17)

A hand run at slow, low band, 0x00, with EN rising at 0.5 ns from the operating point with EN low and a kick at 5 ns (5 ps steps, 400 ns), oscillates at 3.057 GHz from 10 to 30 ns and at 3.043 GHz from 350 to 360 ns. The same code with EN high from the operating point runs at 3.009 GHz from 10 ns on. The tank therefore starts about 1.6% above its settled frequency after a rising EN and approaches it with a time constant near 0.9 us. For the same reason, the sign-off run of commit e45eb47, whose benches raised EN during each run, read the top of the low band at slow as 3.067 GHz, against 3.017 GHz from the benches that start settled. The common-mode step of the tank reaches the off band switch and the off bank cells through their capacitors, and their bias paths set how fast it leaks away, but the node that holds the charge is not found yet. No row of the specification bounds this drift, so it stays open in `signoff/pending` as enable_drift.

## 15. Figures taken before the tank had settled

The tune and pn benches of commit 2828f8a raised EN during each run and measured 45 to 60 ns (tune) and 20 to 25 ns (pn) after it. Hand runs of those decks at fast show that the tank had not settled there. In the tune bench, the high band at 0xFF swung 538 mVpp from 45 to 50 ns and was still falling by about 10 mV every 5 ns, and the bench read 529 mVpp. The same case settled gives 491 mVpp. In the pn bench, the high band at 0x80 had an amplitude of 0.538 V and a frequency of 5.179 GHz from 20 to 25 ns, against 0.397 V and 5.154 GHz settled, so the estimate read -108.2 dBc/Hz instead of -105.6 dBc/Hz. The fix is the settled start of note 13. A kick near full swing with EN high settles in about 25 ns, and the hand runs of note 13 showed the frequency within 1 MHz and the swing within a few mV of their final values after that. The smallest swing and the high-band estimate now meet their limits by 91 mVpp and 1.6 dB on the schematic.

## 16. Amplitude limit cycle in the high band at slow

At slow, high band, 0x80, the tank amplitude of the first cut swung between 0.41 and 0.57 V with a period of about 10 ns and never settled. The sidebands of note 12 are this beat. A core deck (bias, tank core, inductors and buffer, kicked with EN high, 60 ns at 5 ps) reproduced it with 33% of cycle amplitude ripple from 25 ns on. Each element was then taken to its ideal form in the same deck. An ideal 1.5 mA tail into LCT still rang with 26% ripple. Without the two 20/0.13 um band-switch clamps the ripple fell to 1.1%, a slow settling with no beat. Through L1 and the clamps, the 40 pF of the DC blocks sat on the tank common mode. The pair's mean current follows that common mode and the amplitude, and with a common-mode capacitance this large the two formed a second-order loop that oscillated near 100 MHz.

The clamps now have 4/0.13 um each, about 300 Ohm at a gate of VSW. That resistance damps the common-mode path instead of closing it, and it still returns S/D to VSS within about 10 ns of a common-mode step. The same core deck at slow gives 0.9% ripple with these clamps and 4.4% with 2/0.13 um clamps, which leave S/D too free. The start-up case of the second review (S1) no longer needs strong clamps, since LCT is now held near its running level while EN is low (note 17).

## 17. Frequency drift after a rising EN

While EN was low, LCT fell to about 0.1 V, so a rising EN stepped the tank common mode by about 0.45 V. In the low band the step passed the 20 pF blocks to the off switch's S/D, which returned to VSW through 2.5 kOhm and the VSW rail with a time constant near 0.7 us. The junction capacitance of the off switch moved with them. A 2 us run of the first cut at slow, low band, 0x00, probing SA, VSW and LCT, is recorded in the README. Two changes remove the step. In the low band the S/D bias is now LCT itself, through a transmission gate, so S/D follow the common mode through the blocks and through their bias alike and no charge moves. While EN is low, a replica branch holds LCT near the running level. The hold is limited because its current also flows through the pair, which sits on LCT through L2. At 100 uA LCT is held at 0.43 V at slow, against 0.55 V running. A hold near 0.55 V would need about 0.5 mA, at which the pair oscillates with EN low. The high band keeps a residual step of about 0.1 V on S/D, which the soft clamps of note 16 return within about 10 ns. The enable bench measures the result.

## 18. VSW collapsed under a code step

The first code_step run at slow, low band, stepped 0x7F to 0x80 and back, which switches every bit. The frequency 20 ns after the step was 22 LSB from the settled code. A probe run showed VSW falling from 0.823 to 0.58 V. The cells that turn off must lift their X and Y nodes from VSS to VSW, about 1 pC in all, and VSW had 4 pF and a source impedance near 14 kOhm. The off cells' X and Y also rose slowly, since their 0.3/2 um bias PMOS have little overdrive. VSW now comes from a regulator in the bias block, a pass PMOS that mirrors one side of an NMOS pair ten to one, with 10 pF on VSW and one dominant pole there. The old VSW source became its reference, VREF. The bank's bias devices are now 1/0.5 um (PMOS) and 1/0.25 um (NMOS). The same run then gives 0.07 LSB in the low band. The vsw_step bench shows the regulator's answer to 1 pC in 5 ns: a dip of 66 to 79 mV over the corners, no overshoot, and 2 mV within about 20 ns.

The first regulator used 4/0.13 um diodes and a 20/0.13 um pass device. With 0.25 V across the pass device at slow, channel-length modulation held it to 300 uA against its 500 uA design current, and VSW settled at 0.71 V against a VREF of 0.83 V. Devices of 0.35 um and a sink of 150 uA fixed it, and VSW now lies 0 to 32 mV above VREF over the corners.

The stronger bias devices load the off cells. In the core deck at typical, code 0x00, the amplitude falls from 0.876 to 0.782 V in the low band and from 0.734 to 0.648 V in the high band, about 11% of the tank's parallel resistance, and the frequency by 0.12% and 0.33%. The swing row is judged at 0xFF, where every cell is on and these devices are off.

## 19. Amplitude overshoot after enable

With the changes of notes 16 and 17, `make sim CORNER=slow BAND=1 CODE=0x80` reached 0.54 V of amplitude 5 ns after EN and then fell to 0.42 V over about 50 ns. A rising EN pulls the tail drain down by 0.37 V, and the tail's gate-drain capacitance kicked the filtered gate PBF down by 23 mV, which then recovered through the 5 kOhm filter and its 2 pF plus the tail's own gate. The tail carried more current until it did. With the filter resistor at 1 Ohm in a probe run the amplitude settled within about 20 ns. The filter is now 1.25 kOhm and 8 pF, the same pole near 16 MHz, so the kick is a quarter as large and settles about four times faster.

## 20. Lower bank bits short after the bias change

With the stronger bias devices of note 18, the model bench found bits 0 to 3 at 19.8 fF in all against 22.0 fF for bit 4 at typical, and the 0x0F to 0x10 step at 2.60 times the mean step at slow, against a limit of 3. The lower capacitors had been solved for 6.7 fF on each switch node. The load Cp of each lower cell was taken again from its measured capacitance, and the capacitors were solved again from swing = C^2 / (2 (C + Cp)). The model bench at typical then gives 1.377, 2.761, 5.524 and 11.02 fF for bits 0 to 3 in the low band, against 1.377, 2.755, 5.51 and 11.02 fF wanted.

## 21. Model bench first readings

The model bench first read the DC blocks as 11.4 pF. It fitted the reactance of L1 in series with the switch, and the inductor model's 15 fF terminal capacitors sat across that port and bent the fit. The switch is now probed alone through its ports, which gives 19.8 pF at typical. In ngspice 45 a linear .ac sweep of two points wrote one row, so the bench sweeps three. In Icarus, `$fscanf` with `%s` into a string variable failed at run time, so dco_model reads parameter names into a wide vector.

## 22. Lower bank bits long on the extracted bank

The first extraction of the drawn bank gave a step of -0.09 times the mean step from 0x0F to 0x10 in the bank bench of `signoff/core.toml` at typical, a reversal. The drawn unit cell carries about 10 fF of wiring on each switch node against the 2 fF of its estimated load, which lowers the unit's swing, while the lower cells had been solved for the schematic's load. The lower capacitors were solved again from each cell's extracted swing at typical, mean of both bands, with swing = C^2 / (2 (C + Cp)) and the unit's extracted swing as the target. The sides are now 1.945, 2.545, 3.460 and 4.720 um. The model bench on the extracted core at typical then gives 1.50 and 1.77 times the mean step in the low and high band, with no reversal.

## 23. Tank frequency low on the extracted core

With the three core blocks drawn and extracted, the model bench at typical put the low band at 2.03 to 2.47 GHz and the high band at 4.20 to 5.92 GHz, against 2.29 to 3.14 and 4.34 to 6.80 GHz on the schematic. Code 0x80 fell to 2.22 GHz, out of the low band. The fixed capacitance of the low band rose from 408 to 685 fF. Runs of the model bench at typical with one block extracted at a time gave 57 fF of it from the bank, 16 fF from dco_core and 212 fF from ind_switch. The DC blocks are three 67 x 67 um cap_cmim a side, and their Metal5 plates carry 119 fF each to the substrate, with 41 fF between the two switch nodes. In the low band these hang on the open ends of the L1 halves, where the branch's series resonance raises them by about a quarter. The plan's estimate of 3 to 6% for extraction left this out. The blocks stay at 20 pF, which the review's case R1 asks for, and turning them over would only move the plate to the other side of the same node. The inductors were sized again instead, L2 from 6.5 to 4.7 nH and L1 from 3.5 to 3.7 nH, which keeps 0x80 near the middle of both bands. The model bench on the extracted core then gives 2.37 to 2.83 GHz and 4.39 to 6.20 GHz at typical, and the tune bench 2.357 to 2.828 and 4.354 to 6.169 GHz (`signoff sim signoff/morsil.toml tune --corner typical`). The lower L2 lowers the low band's parallel resistance by about 10%, so the low band's swing falls with it.

## 24. Slow start-up of the high band at fast

With the retuned inductors of note 23 and a 1.5 mA tail, the start-up bench on the extracted core at fast, high band, 0xFF, reached 90% of its final amplitude after 34 ns, and its cycle amplitude still rippled by 2.31% in the last 20 ns, against the 2% of the am_ripple row. With every cell on, the switch nodes of the bank settle slowly to VSS, and the tail's mirror recovers slowly from the kick of note 19, so the loop gain is small while both drift. The diode of the tail mirror is now 16.8 um against 20 um, which raises the tail from 1.5 to 1.79 mA and keeps the reference branch at 50 uA. The same run then gives 14.6 ns and 1.02%, and the low band 7.9 ns. The supply power at typical rises to 7.24 mW in the dco bench, within its limit.

## 25. CI time of the extracted core

The first extracted netlists kept each transistor finger as its own device. The dco bench on them ran about 67% longer than on the schematic, which put CI well past its budget. The extracted netlists now pass through layout/merge_fingers.py, which joins parallel fingers of the same model, gate, bulk and size into one kit device with a multiplier and the mean junction areas and perimeters of each side. Joining them as more gates of one device instead gave about 24% less junction capacitance in the PSP model, while the multiplier gives the same frequencies as the fingers one by one (4.868623 GHz in both at slow, high band, 0x80). The start-up, pushing, phase-noise, enable and code-step decks now instantiate the tank alone, without the divide-by-16 stage that they do not read, which saves about 23% of their time with the same frequency to 0.6 ppm. A relative tolerance of 1e-3 instead of the default gave no speed-up and was not kept.

## 26. Switch bias fault on the drawn switch

The planted fault switch_bias_vdd changes the schematic of ind_switch alone. Since the switch is drawn, signoff simulates its extracted netlist, which the patch does not change, and the run stops on the mismatch between schematic and extraction instead of catching the fault. It stays in as a listed miss in signoff/pending. The fault switch_gate_open plants the same loss of L1 in the schematic and in the drawn switch alike, and the dco bench catches it.

## 27. Agree bench over its CPU budget

The first agree bench ran its anchors and stepped runs at 2 ps with gear integration, the step of the benches that judge an absolute frequency. At typical one anchor of 45 ns took 70 to 75 CPU seconds, which put a corner near 21 CPU minutes and the three corners near 63, against 35 in the plan. Trapezoidal integration at 5 ps, one of the two levers the plan names, was measured on one run first (typical, high band, 0x00, 35 to 45 ns): it read 6.1573 GHz in 35 CPU seconds, where gear read 6.1643 GHz at 2 ps in 75 s and 6.1732 GHz at 1 ps in 150 s. Its error is thus close to that of gear at 2 ps, and the anchors carry it too, so it drops out of the fit. An `option method=trap` line in the control block had no effect after `reset`, so the decks set it with a `.option` line. The bench then took 8.5 to 9.6 CPU minutes a corner (`signoff sim signoff/morsil.toml agree` at each corner).

## 28. String comparisons in Icarus

In Icarus 13 a `case` statement on a string variable with a loop in its default branch matched the first name given twice and failed at run time with an operand width mismatch. dco_model now reads each line with `$fgets` and `$sscanf` and looks its name up in a table of strings with a loop of `==` comparisons, which also lets the parameters file carry comment lines. Text after a value is refused.

## 29. Tank stops for about 25 ns after BAND rises

`make band-toggle CORNER=typical` on the extracted core showed the tank amplitude falling below 1 mV from about 57 to 82 ns after BAND rose at 50 ns, before the high band started again and came within 1 LSB of its final frequency 39 ns after the edge. A shorter run of the same deck that saved the switch's nodes (typical, merged extraction, 120 ns) gives the cause. The gate GSW reaches VSW, 0.78 V, within 2 ns, while source and drain still sit at the low band's bias of about 0.45 V. The switch is then only partly on, a resistance near the L1 branch's own reactance, which takes the tank's energy in about 4 ns. The clamps discharge source and drain through the 20 pF blocks with a time constant of about 15 ns, and the tank starts again once they are below about 0.1 V. After BAND falls the switch's source and drain return to LCT through 5 kOhm into 20 pF, and until they do the swing drives them below VSS, so the amplitude dips to 0.24 V and recovers over about 150 ns (1 LSB after 223 ns). The specification sets no limit on a band change, and the oscillator always starts again, so this is not fixed in the drawn switch. A fix would pull source and drain to VSS before the gate rises, for example by delaying GSW behind SBIAS, and would need the switch drawn and extracted again.

## 30. Bank unbalanced on the extraction

On the merged capacitance-only extraction at typical, 5.05 GHz, the bank put 375.9 fF on LP against 348.6 fF on LN at 0x00, 7.8% apart, and it was balanced at 0xFF. Every switch had an even finger count, so its X side took both outer strips, three strips to Y's two, with more junction and wiring. The schematic leans the other way, since the kit's model gives the source the larger junctions. The unit switch is now 39/0.13 um in three fingers of 13 um and bit 3 19.5/0.13 um in three fingers of 6.5 um, so X and Y each take one outer strip and as many strips. The width is 39 um rather than 40 um because 40/3 um is off the drawing grid. The lower capacitors were solved again from `layout/bank_step.sp` on the merged extraction, and the bank then reads 372.6 against 372.0 fF at 0x00 (0.17%). A trial with Metal2 doubling the switch strips raised the Q at 0xFF from 24.3 to 25.0 but added 33 fF between X and Y at 0x00, which cut the LSB by 11%, and it was dropped.

## 31. Bank Q low with wiring resistance

With resistance extracted, the bank's differential Q at 0xFF and 5.05 GHz read 17.85 at typical against 29.10 on the schematic. Setting the resistance of one net group to zero in the extracted netlist at a time took the Q to 27.33 for the X and Y wiring and to 18.63 for the LP and LN rails. The strap from each switch to its capacitor plate was one 2 x 2 via stack from Metal1 to Metal5, about 9 Ohm a side in every cell. It is now a strap with a 14 x 3 array at every level and a Metal5 joint along the plate, and the bank's frame grew by 2.1 um to hold it. The Q is now 21.13 to 25.34 over the corners against a row of 19.43, which is 80% of the schematic's 24.29 at fast.

## 32. Tail starved with wiring resistance

With resistance extracted, dco_core carried 0.995 to 1.148 mA against the row's 1.25 mA. The tail's VDD feed and the EN switch's LCT output each passed one via stack and 0.3 um of Metal4, 45 and 46 Ohm. Both are now Metal1 straps over the sources and drains, 1.8 um wide for the 2 mA/um of Metal2 to Metal5 and 1 mA/um of Metal1 at 105 C, with via arrays of 38 x 3 and 28 x 2. The feed then reads 0.45 Ohm and the output 0.69 Ohm, estimated by a DC solve of each net's extracted resistors with the tail current spread evenly over its fingers. Moving the LCT pin onto the strap first left the centre-tap capacitor 62.7 Ohm away through its old single stacks, and a TopMetal1 strap now joins them (4.86 Ohm).

The EN switch had its n-well on VDD and dropped 84 to 99 mV. It now sits in an n-well of its own on its source, TD, and drops 50 to 59 mV (26 to 34 Ohm). A wider switch bought little: 504 um gave 28.8 Ohm against 34.0 Ohm at slow on the schematic. The tail mirror gave 15.8 to 17.3 against a drawn 17.9, because the tail's 15 um fingers and the diode's 4.2 um fingers differ. The reference diode moved from the bias block into dco_core beside the tail, as one finger of 16.8 um against eighteen for the tail, and the ratio now reads 17.21 to 18.81 on the resistance extraction. The remaining error at slow comes from the drain voltages, 0.38 V on the tail against 0.67 V on the diode. The tail current is read where it leaves LCT, since the core's supply now also carries the reference's 100 uA. One finger of 16.8 um needs about 16 mV less gate drive at 100 uA than four of 4.2 um, so the bias block's other mirrors on PB carry 13 to 14% more than before, and VSW rose from 0.876 to 0.903 V at slow on the schematic. This was kept, since every row that depends on it was run again. The first placement left the diode 0.5 um from the tail and broke the pSD spacing rule, and a 1 um gap mends it.

## 33. Band switch branch with wiring resistance

With resistance extracted, the band switch's branch from SWA to SWB read 70.8 to 71.9 Ohm, since each DC block reached the switch's bar through one via at each of Via1 to Via4. Each side now has a field from Metal1 to Metal5 along the whole length of the switch, which reaches under the blocks' plates with 21 arrays of 3 x 25 vias a level, and its Metal5 joins the plate along the whole length. The branch then read 3.31, 3.78 and 4.81 Ohm at slow, typical and fast, where the switch alone, with every wiring resistor set to zero, read 4.13 Ohm at fast. Fingers of 10 um halved the wiring's share but added as much to the device (4.79 Ohm), and Metal2 over every strip saved 0.14 Ohm for three times the capacitance between SA and SB, so both were dropped. The switch's gate was then moved from VSW, about 0.25 V above threshold, to VDD, which gives 1.5 to 1.6 Ohm on the schematic. The first via fields put three-column arrays 0.29 um apart, which the kit's deck takes as one large array and flags under V1.b1 to V4.b1, so the arrays now repeat every 1.32 um. A Metal2 field wider than 10 um also needs 0.6 um from the gate's Metal2 line under M2.f.

## 34. Tank stops after a rising BAND

At slow, 0xFF, a rising BAND left the tank below 10 mVpp for about 40 ns, from about 50 to 100 ns after the edge in the band_change bench on the merged extraction. GSW reached VSW while source and drain still sat at LCT, so the switch was only partly on and drained the tank. The 4/0.13 um clamps then pulled 44 pF of blocks to VSS, and that charge comes through L1 and L2 from the tail, so the pair was starved until the clamps let go. Four sequenced variants of the switch were run on the schematic, with the core and bank as their merged extraction, at slow:

1. Two 6.6/0.5 um pulls and GSW as the NOR of BANDB and a detector on SA. The detector closed the switch with SA at 45 mV, but the tank fell from 1.5 to 0.3 Vpp within 2 ns of the edge. In the low band SA swings from 0.02 to 0.89 V, so each pull runs in triode at the bottom of every cycle, about 375 Ohm against an off branch of about 250 Ohm.
2. GSW driven to VDD at once, without sequencing. The tank still stopped, and the high band started only once the clamps had brought source and drain below 10 mV, 40 ns later.
3. Pulls of 4/0.13 um gated at VSW and a detector on SBIAS, the mean of source and drain. The pull's current dropped the swing to 0.65 Vpp, and closing the switch dipped it to 123 mVpp.
4. Pulls of 1/0.5 um. The swing held at 1.34 Vpp, but DETB crossed the gate driver's threshold slowly, GSW crawled through the switch's partly-on range for about 8 ns, and the swing dipped to 187 mVpp.

The fifth variant, with pulls of 2/0.5 um gated at VSW (0.07 to 0.12 mA a side), a detector with a second load that its output removes, two inverters and a NOR on VDD that drives GSW, held the swing above 513 mVpp at every corner. The switch closed about 38 ns after the edge with source and drain near 0.28 V, where its gate at VDD turns it fully on. Note 35 gives the pulls' final size.

## 35. Slow amplitude settling in the high band with weak pulls

The first CI run with the sequenced band switch (`.ci/run` on a fresh clone of commit 159e4fb) failed am_ripple_dco at 3.05% at typical and 4.28% at slow, against 2%, while every other row was met. The cycle amplitude of the high band fell monotonically from 1338 mVpp at 5 ns to 1160 mVpp at 75 ns, with a time constant of about 16 ns. A run of the dco deck's high band at slow that probed the switch's nodes showed the cause. When the tank starts, its common mode moves, and the DC blocks pass the step to source and drain, which sat 85 mV below VSS at 5 ns and came back with the same time constant. The 2/0.5 um pulls held them with far less conductance than the earlier 4/0.13 um clamps. Pulls of 4/0.5 um gave 2.15% at slow, and pulls of 4/0.25 um give 0.67% at slow and 1.58% at typical in the same deck with the switch as schematic. The stronger pulls sink 0.33 to 0.39 mA a side during a band change, and the band_change bench's swing at slow fell from 591 to 301 mVpp in the CI run, still above its 200 mVpp.

## 36. Drawing the sequenced switch's driver

The first drawing of the detector and gate driver in ind_switch broke four ways, each found by `signoff run signoff/core.toml`. XDET's drain strip met the Metal1 pad of its via stack on the DETB track by only a sliver, so DRC flagged M1.b and the Metal1 area, LVS left the drain floating, and with GSW held low the switch read 5.78 to 8.80 Ohm. A 0.3 um Metal1 strap up to the track's centre mends it. The implants of XG1P and XG2P came within 0.30 um of each other against pSD.b's 0.31 um, and the XG2 column moved by 0.2 um. A new VDD well that only touched the edge of the old one failed the kit's nBuLay notch rule NBL.b, and one rectangle now covers both. Two planted faults that redraw the layout side by side failed at random, since the kit's PCell library writes its code into the temporary folder and deletes it after loading, so each removed the other's file. `make draw` now gives every draw a temporary folder of its own.

## 37. Tank drained by the pulls after a rising BAND

With code 0x00 at slow devices and passives, -40 C and 1.32 V, a crossing that the specification's ranges allow, a rising BAND left 29 mVpp of swing where band_change_vpp asks for 200 mVpp. A run of the band_change deck on the merged extraction, with a 0 V source in series with each pull, showed the mechanism. In the 10 ns after the edge the pulls sank 0.63 mA a side while the mean of SA fell only from 0.51 to 0.41 V, and the smallest cycle swing fell from 1423 to 48 mVpp. GSW rose only 10 to 20 ns later. In the low band SA swings from about 0 to 1 V every cycle, so each pull is in triode at the bottom of the cycle and loads the off branch, and its current comes from the tail through L1 and L2. The tank holds the least energy at 0x00, so it emptied in about a nanosecond, and 0xFF, which the bench had run, was the mildest code.

The pulls now act only once the switch is closed, where source and drain hardly swing. A rising BAND takes SBIAS, the far end of the bias resistors, to VSS at once, so source and drain fall through the resistors alone, which load the tank exactly as in the low band. Two 30 kOhm resistors give their mean on SMEAN, where the detector now sits, and PULL is the NOR of BANDB and the detector's output on VSW. On the merged core, with the switch's extracted netlist edited to the final connections and sizes of note 38, the smallest swing after the rising edge at 0x00 is 403 mVpp at that crossing, 514 mVpp at slow and 630 mVpp at fast devices, 105 C and 1.08 V. The swing now dips only when the switch closes and the tank moves to the high band's mode.

## 38. Slow return after a falling BAND

After a falling BAND, source and drain return from VSS to LCT through their bias resistors, and 200 ns after the edge the low band must lie within 1 LSB of its settled frequency. The frequency moves by about 0.06 MHz for each mV that they sit below LCT, through the switch's junction capacitance, and 1 LSB at slow is 1.9 MHz. With 5 kOhm resistors at code 0x00, slow devices and passives, -40 C and 1.32 V, the tank read 10.2 MHz (5.4 LSB) low 200 ns after the edge. Shorter resistors helped less than their time constant promised. A run that probed SBIAS showed why. The pass gate that joins SBIAS to LCT sees LCT near mid-supply, where at slow and 1.08 V both of its devices work near their threshold, so its resistance rises as the current falls. With a 40 um NMOS and 2 kOhm resistors it held SBIAS 63 mV below LCT 50 ns after the edge and still 13 mV below it 200 ns after, at about 600 Ohm, and the tank read 1.13 LSB low.

The runs below were made at code 0x00, slow and 1.08 V, on the merged extraction with the switch's netlist edited to each variant.

| resistors | pass NMOS | pass PMOS well | 200 ns after the edge |
|---|---|---|---|
| 2 kOhm | 40 um | VDD | 1.13 LSB |
| 1.5 kOhm | 40 um | VDD | 0.83 LSB |
| 2 kOhm | 40 um | LCT | 1.07 LSB |
| 2 kOhm | 120 um | VDD | 0.64 LSB |
| 1.5 kOhm | 120 um | VDD | 0.36 LSB |

The bias resistors are now 1.5 kOhm and the pass NMOS 120 um. The PMOS's well on LCT gained too little to be worth a well of its own. An active pull-up for a fixed time after the edge was considered and not built, since its landing point moves with LCT, VDD and the corner by about 0.1 V, and the pass gate would still have to carry the last part of the return.

## 39. Stale model parameters could not be written again

The first `make typical-parameters` after the band switch changed stopped before it wrote `logic/dco_typical.txt`. The agree bench now also judges the committed file (row model_committed), which read 1.36% against 0.5%, and `signoff sim` exits with an error on a missed row, so make stopped at its agree step. The target now runs the bench and ignores that status, since the file it is about to write is the cause, and the script that writes the file refuses a run folder without a fit and a comparison. It writes into a new file and renames it, so a failed run leaves the committed file as it was.

## 40. Band change at the crossings ran code 0x00

The first pass of `make crossings` with the band change was to run codes 0x80 and 0xFF, and it gave the same figures for both. The band_change deck set its code with alterparam in its control section before its first run, which overrides a code given from outside, so both runs were at 0x00. The deck's first run now takes the deck's own code, whose default of 0x00 is what CI runs, and a run at slow and 1.08 V gave CI's figures to every printed digit. The band change at the crossings then ran again at 0x80 and 0xFF.

## 41. Centre-tap capacitor off VSS

dco_core's 26 x 26 um capacitor on LCT, which returns the pair's second harmonic, sat below the filter capacitors, far from the pair. Its LCT plate had been joined by a TopMetal1 strap (note 32), but its VSS plate reached the VSS port through ten single via stacks and 49 um of 0.3 um Metal4, 108.9 Ohm in a DC solve of the RC extraction (`layout/net_resistance.py`). `layout/core_return.sp`, LCT to VSS at 10.1 GHz with EN low, read 43.8 Ohm for the real part of that branch on the extraction of commit 50891f5 at typical, against 0.53 Ohm on the schematic, and the branch looked like 0.36 pF instead of 1.1 pF. No row judged it, so the release passed.

The capacitor now sits on the pair's VSS strip (note 42), with its Metal5 plate merged into the strip, and its TopMetal1 plate is the LCT pin. The plate lies 0.048 Ohm from the VSS pin, and core_return reads 0.47 to 0.89 Ohm at the three corners of `signoff run signoff/core.toml` on commit e2bd852, against 2 Ohm. On the merged extraction at typical, code 0x80, the capacitor takes LCT's ripple in the high band from 64 to 12 mVpp (`benches/blocks/hold.sp`), and the phase-noise estimate of the pn bench moves from -111.86 to -111.66 dBc/Hz in the high band and from -116.98 to -116.81 dBc/Hz in the low band. That estimate is linear about the operating point and sees neither the ripple nor the tail's noise near twice the tank frequency, which the capacitor shunts, so the capacitor is kept. The planted fault core_return_single_via joins the plate by one via at each end of a Metal4 link and fails core_return at 13.4 to 13.9 Ohm.

## 42. VSS port on a covered bar

dco_core's VSS label sat on the 1.3 um Metal1 bar under the pair's sources, under the Metal2 gate line of one side and crossed by eight Metal3 gate stubs, so a spine could land on it only in a corner about 1.4 um wide at either end. From one end the bar would carry 1.33 to 1.46 mA/um against the 1 mA/um of Metal1 at 105 C (SG13G2 Process Specification, section 2.15), and core_tail grounded the label in the bar's middle, where no wire would feed it.

The bar is now 2 um high and free of gate wiring, the gate lines run below it, and at each end a 6 x 4 array a level rises to Metal5 and up to a Metal5 strip across the top of the pair, the VSS pin. The tail then flows at most 0.47 mA/um in the bar. VDD is the filter capacitors' TopMetal1 at the block's lower edge, joined to the tail's VDD strap by a TopMetal1 strap and arrays, and LP, LN, LCT and VSS lie at the upper edge with nothing drawn above them. core_tail drives VDD and VSS at those pins and reads 1.726 to 1.894 mA on commit e2bd852. The pair's sources lie 1.30 Ohm on average from the VSS pin.

cap_bank's VSS and VSW and ind_switch's VDD, VSS, VSW and LCT had their labels inside the blocks as well. Each now lands on a 3 x 3 um Metal5 pad at the block's edge with nothing above it, cap_bank's at its left end beside the driver column and ind_switch's along its lower edge, joined by Metal5 straps and arrays of at least 2 x 2 vias a level. The straps carry the largest currents of a transient run of the schematic tank at slow and fast through a band change and a code step from 0x00 to 0xFF, taken as DC (cap_bank 2.0 mA into VSS, ind_switch 2.8 mA into VSS and LCT for 0.5 ns after a rising BAND). A single via stack on each supply's tap line gave way to an array on the way. With the pins at the edges, `layout/net_resistance.py` gives 22.3 Ohm from ind_switch's VSS pin to its pulls, against 36.7 Ohm from the label before, and the rows of `signoff/core.toml` moved by less than 0.02 in bank_balance's percent and not at all elsewhere.

## 43. Unequal gate lines on single vias

The cross-coupled gate lines were 0.3 um wide with one contact and one via a level, and LP reached the gates of its sixteen fingers on a Metal3 line through a Via2 stack each, LN on Metal2. In a DC solve of the RC extraction with equal shares of current into the gates, LP reached them through 11.3 Ohm on average and LN through 5.4 Ohm.

Each unit's gate is now contacted twice with two vias a level, the lines are 0.8 um of Metal3 and Metal4 with arrays between them, and the joints are 0.8 um of Metal2 and Metal3 with arrays. LP's line lies above LN's, so that LP's longer joint from its higher drain bar meets the nearer line and both paths are as long. The same solve on commit e2bd852 gives 3.80 Ohm for LP and 3.95 Ohm for LN.

## 44. EN-low hold held lower than claimed

dco_core's comment said that the replica holds LCT near its running level while EN is low. `benches/blocks/hold.sp` on the merged extraction, code 0x80, gives 0.37 against 0.47 V at typical, 0.26 against 0.41 V at ff, 105 C and 1.08 V and 0.44 against 0.53 V at slow. The running pair conducts in pulses at a higher peak density than its mean, so its common mode sits above the replica's VGS, and a replica at the pair's full density raised the held level by only 9 to 18 mV on the schematic. With EN low, a rising BAND lets the band switch's pulls take LCT to 0.05 to 0.07 V, since the replica sources only 120 uA, and the high band then swings 0.3 V differential 3.4 to 9.0 ns after EN with a kick 3 ns after it. The replica stays as it is, since enable_settle and the start-up rows are met with it, and the comment now gives these figures.

## 45. One TopVia1 in a kit via stack of many columns

The kit's via_stack PCell draws one TopVia1 whatever its column and row counts, while it draws the arrays below it as asked. dco_core's LCT strap met its TopMetal1 strap through such a stack of 8 columns, so the tail's 1.8 mA and the second harmonic's current crossed one TopVia1. `layout/drawing.py` now has `top_vias`, which draws a row of TopVia1 at their 0.84 um pitch, and dco_core's LCT and VDD reach TopMetal1 through 8 and 15 of them. `Drawing.via` now refuses an array up to TopMetal1, so that the trap cannot come back unseen.

## 46. A planted fault that no longer applied strictly

When the layout script was split into one script a block, `git apply --check` refused the switch_gate_open patch at the release before. A comment in `circuits/ind_switch.spice` that one of its context lines quotes had changed in commit d760963. The patch now quotes the comment as it stands. The split itself left every GDS identical, shape for shape, to the one drawn before it (strmcmp and a flattened XOR per layer).
