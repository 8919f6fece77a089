Design review
=============

The plan of the macro was reviewed before design work by reviewers who had the
requirements and the plan only. Each finding was worked through by hand with
numbers; none was simulated at review time. The plan carries every fix below. A
second reading of the plan later added case W1.

The last column names the bench, row or run that covers each case. "Now" means
that the bench exists and runs in CI; "later" means that the part it needs is
not built yet and the case stands in ``signoff/pending``.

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
       bench (pm_cm). Later: a 30-sample stage run.
   * - DR2
     - The offset budget used about 3.4 mV.um matching. With the kit's 5.86
       mV.um (pfet) and 3.36 mV.um (nfet) a 40 um2 pair gave a stage offset of
       2.8 to 3.6 mV sigma.
     - serious
     - Pair 100 um2, loads 100 um2, folding sources 200 um2, at kept W/L.
     - Now: offset row, 30 samples at tt. Later: a 300-sample run outside CI.
   * - DR3
     - Mirrors that tracked process and temperature but not supply left the
       folding margin near 14% at ff, 1.98 V.
     - serious
     - Cascoded mirrors whose diodes see the copied drain voltages, cascoded
       tail, folding ratio 1.5.
     - Now: fold row at every corner. Later: crossing runs at 1.62, 1.8 and
       1.98 V.
   * - DR4
     - The tail node drops about 65 mV when S2 closes, and its charge passes
       through the conducting input device into the folding node, leaving 0
       to 12% of the branch current.
     - serious
     - Folding ratio 1.5 and a pa rising edge of about 50 ns.
     - Now: fold row at every corner, with ``fold_min_us`` printed. Later:
       crossing ff, 1.62 V, 70 C.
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
       source and of its cascode per corner. Later: crossing at ss, 1.62 V,
       0 C.
   * - DR8
     - A 4-bit cycles field reached 150 us. With the clock stopped at sleep,
       pd never rose. A hold of 1 leaves the CM unconverged.
     - moderate
     - cycles[1:0] with a hold of cycles + 1, sleep asynchronous, release on
       the clock, accuracy required for a hold of 3 or more.
     - Later: sequencer bench cases (every cycles value, sleep with the
       clock stopped, sleep inside the hold) and a stage run at ss with a
       hold of 1.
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
     - Later: model bench.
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
