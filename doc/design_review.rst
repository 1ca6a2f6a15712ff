.. ----------------------------------------------------------------------------
.. design_review.rst : review findings on the Morsil plan
.. ----------------------------------------------------------------------------

Morsil design review
====================

1. Scope
--------

The plan was reviewed before design work by reviewers with no part in it, who
worked concrete cases through it by hand. A second review of the plan added
two cases (S1 and S2), and a review of the first cut's netlists, benches and
waveforms added C1 to C12. Reviews of the extracted core and of the mended
blocks added D1 to D10, P1 to P5 and E1 to E12. The tables below keep each
finding with its severity, the fix in the design, and the bench or run that
covers it. The runs named here are the benches of ``signoff/morsil.toml``
unless stated otherwise.

2. Findings
-----------

The findings and their fixes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - High band with 4 pF DC blocks in series with L1. The blocks resonate
       with L1 near 2.7 GHz, the high band moves up by about 10%, code 0xFF
       misses 4.90 GHz and a second tank mode appears near 1.2 GHz.
     - fatal
     - DC blocks of 20 pF on each side (three cap_cmim of 6.7 pF) in
       ind_switch. L1 was sized with them. The series mode of L1 and the
       blocks lies below 0.6 GHz, where the tank cannot start.
     - tune (band_hi_bottom, band_hi_top), dco (function_typical_hi)
   * - R2
     - Pushing at slow and 1.08 V. VSW fed from the tail mirror with 0.1 V of
       headroom follows VDD by about 0.6 V/V, and the inductor switch alone
       adds 30 to 40 MHz/V.
     - serious
     - VSW comes from a PMOS source of its own (bias, 10/1 um, about 20 uA)
       into an NMOS replica and an rppd resistor. The push bench prints
       dvsw_dvdd beside the pushing figure.
     - push (pushing, dvsw_dvdd) at every corner
   * - R3
     - Start-up at slow and -40 C. With EN acting through PB, only the 100 uA
       reference discharges the tail gate, and start-up reaches 45 to 47 ns of
       the 50 ns limit before extraction.
     - serious
     - PB stays biased while EN is low. EN drives a series PMOS switch
       between the tail and the centre tap (dco_core, 360/0.13 um), so a
       rising EN charges LCT and nothing else.
     - startup (startup_lo, startup_hi)
   * - R4
     - Count bench at slow, low band. A 250 ns run ends before DONE, and a
       gate opened before the divided clock runs loses counts.
     - serious
     - The count bench starts a running oscillator, raises TM_EN at
       15.5 ns and reads COUNT 1 ns after DONE rises, in a 320 ns run. The
       counter opens its gate only after the divided clock has released its
       own domain from reset. The dco bench measures 50 ns of settled
       oscillation, three divided periods at slow.
     - count (count_lo, count_hi), dco (function_divider)
   * - R5
     - CI time. Whole-circuit runs were under-counted and 20 ns core runs
       cannot settle to a fraction of an LSB.
     - serious
     - The count bench runs its two bands as two parallel ngspice runs.
       Only the startup bench starts from tank noise, whose samples are
       breakpoints. The other whole-circuit benches start the settled
       oscillation from a kick with EN high, and use 5 ps steps where no
       absolute frequency is judged. Every bench saves only the nodes it
       measures. The per-bit model characterisation is not built yet.
     - CI wall time, recorded in the README
   * - R6
     - Low band at 0x00 with a wide inductor switch. A rule of series
       resonance above 6 GHz admits an off branch that adds 0.41 pF at
       2.88 GHz.
     - minor
     - The off branch is bounded as capacitance, in the table of fixed
       capacitance of the README. It measures 156 fF at 2.88 GHz, above the
       bound, and stays open. The low band's range is still met.
     - benches/blocks/tank_cap.sp (c_offbranch_2g88_fF), outside CI, and
       tune (band_lo_top)
   * - R7
     - BAND toggled while running. The switch S/D re-bias through the bias
       resistors into the blocks, and the oscillation can stop while they
       settle.
     - minor
     - Bias resistors of 5 kOhm into 20 pF, a time constant of 100 ns, and
       NMOS clamps of about 300 Ohm that pull S/D to VSS within about 10 ns
       when the high band is selected. In the low band S/D follow LCT.
     - benches/blocks/band_toggle.sp (make band-toggle), outside CI, with
       its result in the README
   * - R8
     - A 4096-cycle count at the fast corner with 4 pF blocks passes 8,191.
     - minor
     - With R1 fixed the largest count is about 7,800, and the counter
       saturates at 8,191.
     - not built yet: the logic bench is pending
   * - S1
     - High band after a long time with EN low. The rising tank common mode
       passes the 20 pF blocks and lifts the switch S/D to about 0.65 V, so
       the switch is off for tens of nanoseconds and the core starts on L2
       alone with a large swing, which an amplitude-only t90 passes.
     - serious
     - LCT is held near its running level while EN is low, so the step is
       about 0.1 V, and NMOS clamps of about 300 Ohm (4/0.13 um, gate at the
       switch gate) return both S/D nodes to VSS in the high band within
       about 10 ns. The first fix, 20/0.13 um clamps, caused C1. The start-up
       time is the time after which both the amplitude stays above 90% of its
       final value and the cycle frequency stays within 2% of its final
       value.
     - startup (startup_hi and the own row band_switch_held),
       measure.waveform.settle_time and its tests
   * - S2
     - Nothing defined how a second count starts or what clears DONE, so a
       tester could read an old count after a band change, and a dead band
       could return the last count as valid.
     - serious
     - One measurement per rising TM_EN. TM_EN low clears DONE, COUNT and the
       flags of both domains asynchronously, with a minimum low time of
       1 ns. The gate opens only after the divided clock has run, so a dead
       band never raises DONE.
     - repeat bench, benches/blocks/counter_repeat.sp (own rows
       repeat_count and repeat_dead_done: a second measurement with the
       divided clock running, then one with it stopped); the logic bench is
       pending

3. Review of the first cut
--------------------------

The first cut was reviewed from its netlists, its benches and the waveforms
of a sign-off run. Its findings and their fixes are listed below. The
design failures named are the numbered notes of ``doc/design_failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - Slow, high band, 0x80. The amplitude swings between 0.44 and
       0.67 V with a period of about 10.5 ns and never settles, and the
       start-up at 0xFF overshoots and rings.
     - serious
     - The 20/0.13 um clamps put the 40 pF of the DC blocks on the tank
       common mode, which closed a loop with the pair's mean current. The
       clamps are now 4/0.13 um, about 300 Ohm, which damp that path
       (note 16). The tail gate filter is 1.25 kOhm and 8 pF, so enable no
       longer leaves a slow amplitude drift (note 19).
     - own rows am_ripple_dco and am_ripple_startup (dco and startup);
       make sim CORNER=slow BAND=1 CODE=0x80
   * - C2
     - A rising EN leaves the low band at slow 1.6% high, settling with
       about 0.9 us.
     - serious
     - In the low band the switch S/D take their bias from LCT, so they
       follow the common mode, and LCT is held near its running level
       while EN is low (note 17).
     - own row enable_settle (enable); the 2 us run of the first cut in the
       README
   * - C3
     - CI took 80 minutes on two cores with half the work built.
     - serious
     - The count bench stops at DONE and opens its gate as soon as the
       divided clock runs. The model bench uses small-signal runs only.
     - two-core wall time of .ci/run in the README
   * - C4
     - The off band-switch branch is 156 fF at 2.88 GHz against 110 fF.
     - minor
     - The bound becomes the margin it protects. On the extracted core the
       DC blocks' plates add about 210 fF more, and the inductors were
       sized again for it (note 23).
     - own row band_lo_top_margin (tune), at least 3% above 2.65 GHz
   * - C5
     - The divider is judged only at 0x80, while the high band reaches
       6.5 GHz at fast.
     - minor
     - The divide-by-2 and the first TSPC stage are judged at 0x00 and 0xFF
       of both bands.
     - own row divider_edges (tune)
   * - C6
     - The 4096-cycle count reaches about 8,330 at fast, 0x00.
     - minor
     - The counter saturates at 8,191, which only codes above the band
       reach.
     - not built yet: the logic bench is pending
   * - C7
     - make tester takes 625 s for one count.
     - minor
     - The count bench's cut shortens it too.
     - make tester time in the README
   * - C8
     - signoff simulates every extracted finger, so the drawn core would
       roughly triple the device count.
     - fatal
     - DC-gated devices have fingers of 10 to 20 um (tail, EN switch, band
       switch, bank switches), the pair alone keeps narrow fingers, and one
       bank driver serves each bit. The cost is measured on the drawn bank.
     - device counts of the extracted blocks in ``signoff/core.toml``:
       173 transistor instances in cap_bank, 90 in dco_core and 35 in
       ind_switch; CI wall time in the README
   * - C9
     - The switch S/D return through 2.5 kOhm and the VSW rail, about
       0.7 us, and speeding that to 20 ns costs 40% of the low band's
       parallel resistance.
     - serious
     - The step is removed instead of sped up: S/D follow LCT in the low
       band and LCT is held while EN is low (note 17).
     - own row enable_settle (enable)
   * - C10
     - X and Y of the off cells take about 90 ns to reach VSW, so a code
       step leaves about 0.5% of error at 10 ns.
     - serious
     - Bias devices of 1/0.5 um (PMOS) and 1/0.25 um (NMOS), and a
       regulated VSW that holds under the 1 pC of a full step (note 18).
     - own rows code_settle (code_step) and vsw_stable (vsw_step)
   * - C11
     - Extraction adds capacitance on every bank switch node, a systematic
       shift of the lower bits that the mismatch run cannot see.
     - serious
     - The lower cells were solved from the model bench's measured load
       (note 20), and again from the extracted bank (note 22).
     - bank bench of ``signoff/core.toml`` (bank_step) and the model bench
       on the extracted core (step_lo, step_hi and their mismatch rows)
   * - C12
     - The 2% amplitude rule judged in the tune bench's last 15 ns sees
       too little of a 10.5 ns beat.
     - serious
     - Judged over the dco bench's 50 ns window at 0x80 and the startup
       bench's last 20 ns at 0xFF.
     - own rows am_ripple_dco and am_ripple_startup

4. Review of the extracted core
-------------------------------

The release that met every row on the capacitance-only extraction of the
drawn core was reviewed in a fresh clone, by reading its circuits, layout,
model, logic and flow and by short runs of its own benches. A review of the
plan's next steps added P1 to P5. Findings D1, D2, D4, D8 and D10 are mended
in the drawn blocks. The others are open and belong to later work on the
assembled tank, the test mode and the fine bank, as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - Wiring resistance. With resistance extracted, the band switch's
       branch reads 70.8 to 71.9 Ohm, since each DC block reached the
       switch through one via a level, and the high band does not start.
       The tail's feed and LCT output each pass one via stack (45 and
       46 Ohm), so the tail carries 0.99 to 1.15 mA.
     - fatal
     - ``signoff/core.toml`` extracts every block with resistance. Via
       fields join the DC blocks to the switch along its whole length, the
       tail's feed and LCT output are straps with via arrays (0.45 and
       0.69 Ohm), and the bank's strap to each capacitor plate is an array
       (notes 30 to 33).
     - ``signoff/core.toml``: core_tail, switch_on_wired, bank_q, and the
       planted fault switch_single_via
   * - D2
     - Bank balance. At 0x00 the merged bank puts 376.3 fF on LP against
       348.9 fF on LN, since every switch had an even finger count.
     - serious
     - Odd finger counts, so X and Y each take one outer strip (note 30).
     - own row bank_balance (``signoff/core.toml``)
   * - D3
     - The three drawn blocks are joined by ideal nets, and about 100 um of
       LP, LN, LCT, SWA and SWB is neither drawn nor extracted.
     - serious
     - Open. The tank is to be drawn as one cell with its spine and judged
       at the inductor pads.
     - open
   * - D4
     - Band change. At slow, 0xFF, a rising BAND leaves the tank below
       10 mVpp for about 40 ns, since GSW rises while source and drain
       still sit at LCT.
     - serious
     - The band switch sequences its edges from BAND (notes 34, 35 and
       37). Source and drain fall through their bias resistors, a detector
       on their mean closes the switch with its gate at VDD, and only then
       do the pulls hold them. A falling BAND opens the switch at once.
     - own row band_change_vpp (band_change), ``make band-toggle``
   * - D5
     - A dead tank passes the count, since the CML divide-by-2 free-runs
       at 2.45 to 2.75 GHz with a silent input.
     - serious
     - Open. A swing detector is to hold the divider off.
     - open
   * - D6
     - The agree bench fits and compares at trapezoidal 5 ps, whose error
       stays in the model.
     - serious
     - Open for the agree bench. The dco, tune and push benches now correct
       the trapezoidal error with f tan(x)/x, checked against one 1 ps run
       a band (README section 4.8).
     - open for agree_converged
   * - D7
     - ``make sim`` and ``make tester`` run the schematic, 6 to 22% above
       the product.
     - serious
     - Open.
     - open
   * - D8
     - The EN switch has its n-well on VDD and drops 84 to 99 mV. The tail
       mirror gives 15.8 to 17.3 against the drawn 17.9, from unequal
       finger widths. The CML tails lack headroom at slow.
     - minor
     - The EN switch sits in its own n-well on its source (50 to 59 mV).
       The reference diode moved into dco_core beside the tail, one finger
       of the tail's width against eighteen (note 32). The CML tails are
       open.
     - core_tail (``signoff/core.toml``), which also prints the switch's
       drop and the mirror ratio; CML tails open
   * - D9
     - dco_model keeps its divider phase through a short EN low pulse, the
       reset test never raises TM_EN, the logic bench allows DONE 1 us
       late, the flow's violators are not judged, and K_push comes from
       the high band alone.
     - minor
     - Open.
     - open
   * - D10
     - Comments and the README claim a 10 Ohm EN switch, a 1.79 mA tail,
       an on-resistance that holds over corners, a 25 ns band change, a Q
       of 10 where the model gives 10.2 to 10.4, a drawn tank core, and DRC
       clean without saying which rules were not run.
     - minor
     - The drawn blocks' claims are mended to measured figures. The
       inductors have a Q of exactly 10 at both band centres. The README
       says that antenna and density rules were not run. The claims on
       CKDIV, the CML currents and VREF at slow are open.
     - README, circuits
   * - P1
     - A fine bank of 63 units cannot meet its step and range rows at every
       corner.
     - serious
     - Open. Seven fine bits are planned.
     - open
   * - P2
     - No row judges the spine's resistance between the blocks.
     - serious
     - Open, with D3.
     - open
   * - P3
     - A sequenced pull as strong as the old clamps starves the pair
       during a band change.
     - serious
     - The pulls sink 0.33 to 0.39 mA a side, gated at VSW (notes 34
       and 35).
     - band_change_vpp
   * - P4
     - Gear at 1 ps is no converged reference.
     - serious
     - The converged reference is trapezoidal at 1 ps with the same
       correction (README section 4.8).
     - open for agree_converged
   * - P5
     - CI over its budget once the new work lands.
     - serious
     - The dco, tune and push benches run at trapezoidal 5 ps with the
       correction, which halves their time.
     - two-core CI time in the README

5. Review of the mended blocks
------------------------------

The release that mended the drawn blocks for wiring resistance was reviewed
in fresh clones by running the band change at the corner crossings and
through mode changes that no bench ran, and by solving the nets of the
resistance extraction. Findings E1 to E4, E7 and E12 were mended in the
release after the review. E5, E6 and E8 to E11, which concern dco_core's
drawing and the layout script, are mended in the release that readies
dco_core for the assembled tank.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - E1
     - A rising BAND drains the tank at code 0x00. At slow devices and
       passives, -40 C and 1.32 V the swing falls to 29 mVpp, since the
       pulls sink 0.63 mA a side from source and drain that swing from
       0 to 1 V every cycle. The bench ran 0xFF, the mildest code, at
       each corner's own supply only.
     - serious
     - A rising BAND takes the far end of the bias resistors to VSS, and
       the pulls turn on only after the detector has closed the switch.
       The detector senses the mean of source and drain on a node of its
       own (note 37).
     - own row band_change_vpp at code 0x00, both ends of the supply at
       every corner; band_change at 0x80 and 0xFF at the crossings
       (README section 4.5)
   * - E2
     - ``logic/dco_typical.txt`` predates the rebalanced bank, the
       1.8 mA tail and the inductors' Q of 10, and reads up to 1.0% high.
     - serious
     - Written again by ``make typical-parameters``. The agree bench runs
       dco_model with the committed file as well and prints its error.
     - own row model_committed at typical
   * - E3
     - The open items name neither the fine-tuning bank nor the
       supply-ripple spur bench.
     - minor
     - Both stand in ``signoff/pending`` as rows without a colon.
     - ``make test`` prints them
   * - E4
     - The README's crossings come from a release before the tail,
       switch, bank and inductors changed.
     - minor
     - ``make crossings`` and the band change at the crossings run again
       on this release.
     - README sections 4.5 and 4.6
   * - E5
     - The plot of the drawn core predates the band switch's last change.
     - minor
     - Every plot of the README is made again from the commit it names.
       The plot of the drawn blocks is made from the commit that last
       changed their layout, and its title names that commit.
     - README section 1
   * - E6
     - ``layout/draw_core.py`` holds three blocks in 1,100 lines.
     - minor
     - One script a drawn block, ``layout/draw_cap_bank.py``,
       ``layout/draw_dco_core.py`` and ``layout/draw_ind_switch.py``,
       beside ``layout/drawing.py``. The GDS of the split was identical,
       shape for shape, to the one before (note 46).
     - the layout folder
   * - E7
     - After a falling BAND, source and drain return to LCT through
       5 kOhm and a weak pass gate, and the tank is still 2.7 LSB off
       200 ns later at fast devices, 105 C and 1.08 V, and 3.5 LSB off
       200 ns after EN when BAND fell just before EN.
     - serious
     - The bias resistors are 1.5 kOhm and the pass gate's NMOS is
       120 um, since at slow and 1.08 V the pass gate works near its
       threshold. An active pull-up was not built (note 38).
     - own row band_settle, both ends of the supply at every corner;
       enable_settle with its case of BAND falling 5 ns before EN
   * - E8
     - dco_core's centre-tap capacitor reaches VSS through 108.9 Ohm of
       single vias and narrow Metal4.
     - serious
     - The capacitor sits on the VSS strip above the pair, its Metal5
       plate merged into it and its TopMetal1 plate the LCT pin. It cuts
       LCT's ripple in the high band from 64 to 12 mVpp, and the
       phase-noise estimate moves by 0.2 dB (note 41).
     - own row core_return in ``signoff/core.toml``, at most 2 Ohm on the
       RC extraction; planted fault core_return_single_via
   * - E9
     - dco_core's VSS port is a 1.3 um bar that the spine can reach only
       at its ends.
     - serious
     - The bar is 2 um high and free of gate wiring, and rises at both ends
       through arrays to a Metal5 strip above the pair, the VSS pin. VDD
       is the filter capacitors' TopMetal1 at the lower edge. The supply
       and tank pins of cap_bank and ind_switch sit at their edges too
       (note 42).
     - core_tail, driven at the edge pins
   * - E10
     - The cross-coupled gate lines hang on single vias and are unequal,
       11.3 against 5.4 Ohm.
     - minor
     - Two contacts and two vias a level at every gate, lines and joints
       0.8 um on two layers with arrays, LP's line above LN's. LP and LN
       reach their gates through 3.80 and 3.95 Ohm (note 43).
     - ``layout/net_resistance.py`` on the RC extraction, README section
       7.6
   * - E11
     - The EN-low replica holds LCT below its running level, which the
       comment in dco_core does not say.
     - minor
     - The comment gives the held and running levels of
       ``benches/blocks/hold.sp`` and the low LCT after a BAND rising with
       EN low. The replica stays, since a replica at the pair's full
       density gains only 9 to 18 mV (note 44).
     - enable_settle and the start-up rows; ``benches/blocks/hold.sp``
   * - E12
     - ``signoff/morsil.toml`` says the operating point needs no gmin
       stepping, but every whole-circuit run uses it.
     - minor
     - The comment says what the logs show.
     - CI log
