Design notes
============

Each entry is a failure met while designing the macro, with its cause and the
fix. Figures come from ``signoff sim signoff/gainstage.toml BENCH --corner C``
on the schematic unless an entry says otherwise.

CMFB error after a short sleep
------------------------------

During sleep vctl is clamped to vdd while the outputs rest near vcmo, so each
sense capacitor Cc wakes with about 1 V of common-mode error instead of the
0.4 V that the first budget assumed. With Cr = 2 Cc each refresh leaves a
third of the error, and four refreshes leave about 12 mV against the 10 mV of
the wake_vocm row. Cc was set to 0.1 pF and Cr to 0.4 pF a side, so each
refresh leaves a fifth of the error (1.6 mV after four). The stage bench now
runs a burst, a 53 us sleep and a second wake-up, and its row figures are the
worse of the two wake-ups. At tt the first wake-up gives 6.7 mV and the
second 0.5 mV (stage bench, tt).

The first wake-up at ff then still missed the row at 11.1 mV (stage bench,
ff). It starts from the operating point asleep, where leakage has moved the
floating outputs far from vcmo, so the error reached about 2 V at 1.98 V.
Both outputs are now clamped to vdd in power-down, as vctl already was, so
each Cc wakes empty and its error is vctl0 - vcmo, about 0.2 V or less at
every corner, whatever the length of the sleep. The worse wake-up then gives
1.9 mV at tt and 1.2 mV at ff, and ipd_na at ff rose from 0.22 to 4.5 nA
through the off output stack (stage bench, tt and ff).

nan from the kit's nfet near l = 20 um at ss
--------------------------------------------

Every bench failed its operating point at ss, 1.62 V, 0 C, with every node of
gs_phase at nan. The kit's nfet_01v8 at w = 0.42 um and l = 20 um has a
negative Pclm in its ss bin, which ngspice reports as fatal once model checks
are on and which turns into nan once they are off. A bias scan of every
device size in ``circuit/`` at tt, ss and ff found no other size with the
fault, and l = 18 um still works. The always-on pull-downs of gs_phase that
used l = 20 um are now strings of l = 10 um devices.

Slow amplify edge
-----------------

The first pa rising edge took 109 ns (10 to 90%) at tt and 166 ns at ss, twice
the planned 50 ns. A 55 ns edge did not shorten the settling at tt (3.62 us
against 3.63 us) but dropped the least folding current from 41% to 27%,
because more of the tail's charge reaches the folding node while S2 closes.
The pull-up of the slow stage was set to l = 15 um, which gives 82 ns at tt,
126 ns at ss and 61 ns at ff, with fold_min_pct of 35%, 41% and 31% and
settle_us of 3.63, 3.88 and 3.39 (settle bench).

Loop gain read as positive feedback
-----------------------------------

The loop bench first reported a loop gain that started at 180 degrees. The
1 GH inductors that hold the floating phase 2 nodes at their DC voltages have
6.3 GOhm of reactance at 1 Hz, well below the 320 GOhm of the 0.5 pF feedback
capacitor, so at the bottom of the sweep they, not the capacitors, set the
summing node. The inductors are now 1 TH and the sweep starts at 10 Hz, where
they are over 2000 times the capacitor's reactance. The differential margin
is then 89.5 degrees at 322 kHz (loop bench, tt).

Noise analysis aborted
----------------------

``.noise`` stopped with "too many iterations" while the input source had no
AC value. The phase 2 fixture now gives vinp an AC value of 0, which leaves
the loop bench undisturbed, and the noise bench sets it to 1 before
``.noise``. Only the output spectrum is used, referred to the input by the
nominal gain of 4.

Open figures
------------

The stretch noise row is missed: 116 uVrms against 100 uVrms at tt, of which
81 uV is the OTA's and 83 uV the sampled kT/C (noise bench, tt). The OTA part
is above the 51 uV of the budget. No attempt to lower it has been made yet.
