Design review
=============

The plan of the macro was reviewed before design work by reviewers who had the
requirements and the plan only. Each finding was worked through by hand with
numbers; none was simulated at review time. The plan carries every fix below. A
second reading of the plan later added case W1. The first cut was then read as
netlists and waveforms and run at crossings that CI did not run (cases FC1 to
FC7), and the plan of the work after it was read against the landed circuit
(cases NW1 to NW6). The macro that met every row of the specification was
then run at cases that CI did not run, and its drawn core read against its
extracted netlists (cases RV1 to RV10). The macro after the margin work was
run from a clean clone and its CI time measured (cases MR1 to MR4), and the
plan of the gain settings and the PPG burst setting was read against the
landed circuit and its recorded figures (cases PX1 to PX5).

The last column names the bench, row or run that covers each case. "Now" means
that the bench runs in CI, or that the make target named beside it has been
run outside CI and its results recorded.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With S4 tying both outputs to vcmo in phase 1 and vctl forced to vctl0,
       each branch's error current flowed into the 450 kOhm ladder tap. A 1%
       tail error moved vcmo by 20 to 40 mV at tt and up to 0.19 V at ss.
     - serious
     - S4 shorts outp to outn. The CMFB is the two-capacitor switched type,
       closed in both phases. vctl0 comes from a half-circuit replica.
     - Now: stage bench (wake_vocm at every corner, ``vocm_half_mv``), loop
       bench (pm_cm), and a 30-sample stage run outside CI (``make mismatch``).
   * - DR2
     - The offset budget used about 3.4 mV.um matching. With the kit's 5.86
       mV.um (pfet) and 3.36 mV.um (nfet) a 40 um2 pair gave a stage offset of
       2.8 to 3.6 mV sigma.
     - serious
     - Pair 100 um2, loads 100 um2, folding sources 200 um2, at kept W/L.
     - Now: offset row, 30 samples at tt, and a 300-sample run outside CI
       (``make mismatch``).
   * - DR3
     - Mirrors that tracked process and temperature but not supply left the
       folding margin near 14% at ff, 1.98 V.
     - serious
     - Cascoded mirrors whose diodes see the copied drain voltages, cascoded
       tail, folding ratio 1.5.
     - Now: fold row at every corner, and crossing runs at 1.62 and 1.98 V
       (``make crossings``).
   * - DR4
     - The tail node drops about 65 mV when S2 closes, and its charge passes
       through the conducting input device into the folding node, leaving 0
       to 12% of the branch current.
     - serious
     - Folding ratio 1.5 and a pa rising edge of about 50 ns.
     - Now: fold row at every corner, with ``fold_min_us`` printed, and the
       crossing ff, 1.62 V, 70 C (``make crossings``).
   * - DR5
     - A minimum S4 at 0.81 V and ss, 1.62 V, 0 C has both devices below
       threshold (65 kOhm to 2 MOhm) and leaves tens of mV into the next
       conversion.
     - moderate
     - Every mid-rail switch is 10 kOhm or less at ss, 1.62 V, 0 C.
     - Now: the project's own row ``switch_ron`` (switch bench, at most
       10 kOhm at every corner, ss being 1.62 V and 0 C), and the stage
       bench prints ``short_residual_mv``.
   * - DR6
     - A delay chain ahead of the pd gating in gs_phase toggled at 100 kHz in
       sleep, about 40 nA at ff.
     - moderate
     - pd gates phi1 and phi2 at the first gate of gs_phase.
     - Now: ipd row at ff with the clocks running.
   * - DR7
     - With a long-channel pfet threshold near 1 V, vcmi at vdd/5 left the
       tail 0.15 V at ss, 0 C, out of saturation.
     - moderate
     - vcmi = vdd/10.
     - Now: settle bench prints the least source-drain voltage of the tail
       source and of its cascode per corner, and the crossing at ss, 1.62 V,
       0 C (``make crossings``).
   * - DR8
     - A 4-bit cycles field reached 150 us. With the clock stopped at sleep,
       pd never rose. A hold of 1 leaves the CM unconverged.
     - moderate
     - cycles[1:0] with a hold of cycles + 1, sleep asynchronous, release on
       the clock, accuracy required for a hold of 3 or more.
     - Now: seq_bench (every cycles value, sleep and rst_n with the clock
       running and stopped and inside the hold), and stage runs with a hold
       of 1 at every corner (``make wake-holds``).
   * - DR9
     - The wake rows had no reference, and the static gain error alone
       (0.18 to 0.3%) fails 0.1% against 4 vin.
     - moderate
     - The reference is the mean of conversions 6 to 10 at the same input in
       the same run.
     - Now: extractor tests (0.2% off fails, 0.05% off passes) and the stage
       bench at every corner.
   * - DR10
     - A model with small-signal A0 misplaces the settled output of the 1 V
       step by about 2 mV.
     - moderate
     - The model takes its static gain from a closed-loop DC transfer at the
       step's swing.
     - Now: the model bench takes the gain from a phase 2 held after the
       0.25 V sample and compares settled outputs at 0.25 V (model_agree),
       0.0625, -0.25 and 0.15 V.
   * - DR11
     - The noise estimate used a noise factor of 1.8, where the folding and
       load devices make it 3.6.
     - moderate
     - Budget corrected to about 95 uVrms.
     - Now: noise bench prints the OTA and sampling parts apart.
   * - DR12
     - The THD budget assumed 60 dB of loop gain, where A0 of 70 dB and beta
       0.18 give 55 dB.
     - minor
     - Corrected.
     - Now: thd row.
   * - DR13
     - Feedback polarity was unstated, and a straight connection of topp to
       inp gives positive feedback.
     - minor
     - inp and inn cross relative to topp and topn.
     - Now: loop bench (pm_diff) and the gain row.
   * - W1
     - After a burst and a short sleep, the outputs rest near vcmo while vctl
       is clamped to vdd, so each Cc holds about 1 V of CM error, not 0.4 V.
       With Cr = 2 Cc four refreshes leave 12 mV, and the stage bench woke
       only from the rest level.
     - serious
     - Cr = 4 Cc, so every refresh leaves a fifth of the error. Both outputs
       are clamped to vdd in power-down, like vctl, so Cc wakes empty with an
       error of 0.2 V or less after a sleep of any length. The stage bench
       runs a burst, a short sleep and a second wake-up and reports the worse
       wake figures.
     - Now: stage bench, ``wake1_*`` and ``wake2_*`` with the worse as the
       row figure.
   * - FC1
     - The settling missed at ss, 1.62 V, 70 C (4.20 us, schematic), a
       corner that CI did not run, because the weak-inversion pair loses
       gm/ID as 1/T.
     - serious
     - Corner ss_hot joined the rows. Tail, folding sources, loads and
       cascodes have 1.25 times the fingers at the same current a finger,
       so the step settles in 3.44 us at ss_hot on the schematic and in
       3.62 us with gs_ota and gs_cmfb extracted.
     - Now: settle row at tt, ss, ss_hot and ff on the extracted core, and
       the project's own row ``settle_mismatch`` (30 samples at tt).
   * - FC2
     - The 1 V step settled to a gain of 3.980 at ss_hot, where the output
       stacks compress, and a faster OTA bought with current would spend
       that headroom.
     - moderate
     - Folding fingers of 5/10 (lower vdsat) and a vbnc diode of 0.7/20 that
       hands the freed headroom to the nmos cascode.
     - Now: the stage bench prints ``gain_step`` at every corner, held by
       the project's own row ``gain_step`` (3.98 to 4.02).
   * - FC3
     - The output common mode stepped by 43 mV between the phases, from the
       channel charge of the 8 um refresh switches at vctl.
     - moderate
     - The switches on the vctl and vctl0 side of Cr are 1 um. The mid-rail
       switches of the refresh path are two fingers of 5 um (nfet) and 3 um
       (pfet), which holds switch_ron and balances the charge left on Cr.
       Half-size dummies were tried and dropped (design notes).
     - Now: the stage bench prints ``vocm_step_mv``, and the project's own
       row ``vocm_sampled`` holds the sampled common mode within 5 mV of
       vdd/2 at every corner.
   * - FC4
     - After pd falls the outputs dip and a hold of 2 misses wake_vocm.
     - moderate
     - None in the circuit. The hold is a parameter of the stage bench.
     - Now: ``make wake-holds`` writes the wake errors for holds of 1 to 4 at
       every corner into ``doc/wake_holds.rst``.
   * - FC5
     - ipd_na averaged only the first sleep.
     - minor
     - ipd_na is the worse of the two sleeps.
     - Now: stage bench (``ipd1_na``, ``ipd2_na``), ipd row at ff.
   * - FC6
     - 30 samples gave an offset sigma of 2.27 mV and 100 samples 2.00 mV.
     - minor
     - None.
     - Now: offset row (30 samples). ``make mismatch`` runs 300 samples,
       recorded in ``doc/mismatch.rst``.
   * - FC7
     - ``make test`` on a fresh machine stopped without pytest.
     - minor
     - The Makefile builds ``build/venv`` from ``requirements.txt`` as a
       prerequisite of ``make`` and ``make test``.
     - Now: ``.ci/run`` calls ``make`` and ``make test`` in a clean clone
       with an empty HOME.
   * - NW1
     - Once gs_ota is drawn, a fault patched into its schematic changes no
       figure.
     - serious
     - Faults in drawn cells patch the layout script and redraw. The model
       fault goes into gs_bias, which stays schematic.
     - Now: faults ``layout_tail_via`` (LVS in core) and
       ``vbp_two_fingers`` (settle, with the model's GBW and slew rate).
   * - NW2
     - With a hold of 4 the stage bench's fixed schedule put the second sleep
       inside the reference conversions.
     - serious
     - The bench times the schedule from ready through its ``hold``
       parameter, and its post refuses a reference window that overlaps pd
       high or an input change.
     - Now: stage bench tests (``tests/test_stage.py``) and the wake-hold
       sweep.
   * - NW3
     - With the model's noise on, the sequencer bench's wake check fails for
       about 5% of seeds.
     - serious
     - The sequencer bench runs the model without noise and checks exact
       values.
     - Now: seq_bench.
   * - NW4
     - A tiny or negative agree_mv reads as a missing unit prefix or meets
       the row by its sign.
     - serious
     - The model bench prints the magnitude and lists it in ``as_printed``.
     - Now: model_agree.
   * - NW5
     - 3.6 us at ss_hot needs about 17% more current, which spends the
       headroom of FC2.
     - moderate
     - 25% more current with wider folding sources, idd 18.25 uA at tt.
     - Now: settle row at ss_hot, idd row at tt.
   * - NW6
     - The OTA's closed-loop noise scales with its noise factor over beta and
       the load, so more current does not lower it.
     - moderate
     - Three attempts on the folding and load devices, recorded in the
       design notes. The best that met every other row gave 101.4 uVrms, and
       the one under 100 uVrms lost the step gain at ss_hot.
     - Now: noise stretch row, listed in ``signoff/pending`` with its best
       figure.
   * - RV1
     - The 1 V step settled in 3.62 us at ss_hot (extracted), 3.997 us with
       iref at 0.9 uA and 3.861 us at worst over 30 mismatch samples there,
       and iref at 1.1 uA already drew 19.98 uA at tt.
     - serious
     - Cr is refreshed in phase 2 and sits across Cc in phase 1, so the
       settling outputs drive Cc alone. The default hold became 4, and the
       pfet that joins Cr to vctl 3 um, to keep wake_vocm and vocm_sampled
       (design notes, three attempts).
     - Now: settle row at every corner, and the project's own rows
       ``settle_iref_low`` (iref 0.9 uA, every corner) and
       ``settle_mismatch`` (30 samples at tt and at ss_hot).
   * - RV2
     - Every row of gs_ota had the same track order, so the a and b rows
       added their coupling instead of cancelling it (loadp and loadn to
       vctl0 9.2 and 19.1 fF).
     - moderate
     - The b rows of the folding sources and loads take the reverse track
       order.
     - Now: DRC and LVS of the core; net capacitances before and after in
       the design notes.
   * - RV3
     - The n-side switch rows of gs_cmfb were copies of the p-side rows, so
       outp and outn differed by 2.5 fF.
     - moderate
     - The n-side rows mirror the p-side rows, and vcmo and vctl0 have
       spines on both sides.
     - Now: as RV2.
   * - RV4
     - Folding rows of 6 and 4 units a side, every vctl finger of a side in
       one load row, cascodes ABABA, and a tail strap across the inn units.
     - minor
     - 5 and 5 units a fold row, one vctl unit of each side in each load
       row, cascodes ABBA, the tail strap outside the pair.
     - Now: layout script; the layout fault's patch was made again for the
       new script and still fails LVS.
   * - RV5
     - No substrate tap near the input pair, whose well was 19.7 um from
       the nearest one.
     - moderate
     - A p+ ring tied to vss around the pair's well and a second well-tap
       strip on its lower side.
     - Now: DRC and LVS of the core.
   * - RV6
     - No fill keep-out over the pair, the arrays and the capacitors.
     - minor
     - A fill blockage over them, and no metal 5 over the capacitors. The
       blockage is a GDS of its own per cell
       (``build/layout/CELL_keepout.gds``), to be merged at assembly,
       because inside the cell's GDS the extraction took it as shields
       (design notes, "Layout symmetry of the core").
     - Now: layout script; each cell merged with its keep-out was clean in
       Magic's full DRC in a run outside sign-off (design notes). No
       sign-off run reads the keep-out.
   * - RV7
     - The sequencer's final GDS had 14 licon.8a errors in the
       clkdlybuf4s15_1 port buffers under Magic's full DRC, from the flow
       platform's older copy of the cell layouts, and the flow's count
       missed them.
     - moderate
     - The flow takes the cell layouts from the PDK, checks the merge log,
       and adds Magic's full DRC of the final GDS to its violations.
     - Now: flow_drc row (``magic_drc_errors`` printed); with the old
       layouts put back it counts 14.
   * - RV8
     - The quiescent folding current was one time point of a probe that
       alternates by 1 to 3% from point to point.
     - minor
     - The time mean over the last 2 us of phase 1.
     - Now: extractor tests of known answer (``tests/test_settling.py``).
   * - RV9
     - The active current follows iref one to one, and the datasheet gave
       no tolerance of the reference.
     - minor
     - The datasheet gives the reference as 1 uA within 10%, with the
       settling and the active current at both ends.
     - Now: datasheet table from recorded runs (``--at iref=0.9u,1.1u``).
   * - RV10
     - The stage bench integrated the sequencer's cells with steps of up to
       10 ns, and at ff with a hold of 4 ready came 30 us after pd fell
       instead of 40, which no row noticed.
     - serious
     - The stage bench and a new deck of the sequencer alone set
       breakpoints every 50 ps across each phi1 edge, so no step across an
       edge exceeds 50 ps (design notes, "Miscounts of the sequencer in
       ngspice"). The stage post refuses a wake-up whose pd-to-ready time
       differs from the hold that its cycles pins program.
     - Now: the project's row ``sequencer_count`` (the sequencer deck, two
       wake-ups at each hold of 1 to 4 and phi1 edges of 2, 5 and 10 ns,
       every corner: no miscount), the stage bench's wake rows, reader
       tests (``tests/test_wakeup.py``, ``tests/test_stage.py``) and the
       planted fault ``coarse_clock_steps``, which removes the breakpoints.
   * - MR1
     - A clean-clone CI took 26 to 28 minutes. The sequencer deck's twelve
       transients ran in one run a corner (7 minutes) and started last, the
       coarse_clock_steps fault reran the whole deck at four corners, and
       the stage bench took 7.4 minutes a corner.
     - serious
     - The sequencer deck runs one edge and one hold a run and stops after
       its second ready; the fault reruns only the hold-1 runs; the stage
       bench keeps its 50 ps breakpoints only from each release to the tenth
       conversion after ready; the project's rows start with the longest
       runs; printed-only figures of the settings went to ``make modes``.
     - Now: the CI time of a clean clone (1019 s on 8 cores with the gain
       settings' rows) and the bench timing tables in the design notes ("CI
       time", "CI time with the gain settings").
   * - MR2
     - vocm_sampled had 0.88 mV of room at tt and cmfb_error 0.60 mV at ff,
       and the gain switches move both.
     - moderate
     - Both centred by a second adjustment (PX4).
     - Now: vocm_sampled and cmfb_error at every corner (design notes,
       "Centring the output common mode").
   * - MR3
     - The README did not show the block diagram.
     - minor
     - The README opens with what the macro is and its block diagram.
     - Now: README.
   * - MR4
     - After release the output common mode dips to about 0.03 V and needs
       31 to 36 us to come within 10 mV, which sets the hold of 4 at
       100 kS/s; at 200 kS/s the same hold gives 20 us.
     - moderate
     - ``cycles`` widened to three bits. The PPG setting wakes with a hold of
       5 (25 us), which left 3.1 to 3.6 mV of common-mode error at ready.
     - Now: the rows ``ppg_wake``, ``ppg_wake_vod`` and ``ppg_wake_vocm`` at
       every corner; the sequencer bench and flow with three-bit cycles.
   * - PX1
     - At twice the reference the output stacks leave saturation at the 1 V
       step at ss and ss_hot, and no PPG row read the step's gain.
     - serious
     - Speed from beta: the idle Cs groups leave the summing node at gains 1
       and 2, and the PPG setting runs at 1.35 uA. The headroom deck showed
       that a cascode bias in the cascodes' own inversion level would win
       only about 7 % of the step error at 1.5 uA, because the load's and
       the PMOS cascode's vdsat exceed the output's room there.
     - Now: ``ppg_gain_step`` (step gain within 0.5 % at every corner) and
       the headroom bench, which prints each stack device's drain-source
       voltage against its vdsat from 0.25 to 1.5 uA.
   * - PX2
     - A nominal-reference PPG row hides the reference's tolerance and
       mismatch.
     - serious
     - The PPG settling rows with the reference 10 % low and over 30
       samples at ss_hot.
     - Now: ``ppg_settle``, ``ppg_settle_iref_low`` at every corner and
       ``ppg_settle_mismatch`` (30 samples, ss_hot).
   * - PX3
     - Splitting alone would not bring CI under 20 minutes once the modes'
       runs were added.
     - moderate
     - Each new run costed before it was added; per-setting offset, noise
       and THD in ``make modes``; every row stays in CI.
     - Now: bench timing table (design notes, "CI time"), ``doc/modes.rst``,
       CI time of a clean clone.
   * - PX4
     - The one recorded knob for the common mode moves vocm_sampled and
       cmfb_error the same way.
     - moderate
     - A second adjustment with a different effect, its sensitivities
       recorded by a short sweep.
     - Now: design notes, "Centring the output common mode".
   * - PX5
     - The flow timed phi1 at 10 us only.
     - minor
     - The flow's constraints time phi1 at 5 us, the PPG setting's period.
     - Now: ``slack_setup`` and ``slack_hold`` rows.
   * - DS1
     - The datasheet put the active current at iref 1.1 uA inside 20 uA, from
       a run before four leaves were drawn.
     - minor
     - Its table names that run; the text says 1.1 uA exceeds 20 uA.
     - Now: datasheet, "Reference current".
