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

Settling at slow and hot
------------------------

The first cut settled the 1 V step in 4.20 us at ss, 1.62 V, 70 C (ss_hot),
against 4 us, because the weak-inversion pair loses gm/ID as 1/T and the
locked ss corner was cold. The step is almost all linear settling, with a time
constant of 0.57 us at ss_hot and only about 0.1 us of slewing. The aim was
3.6 us at every corner on the schematic, which leaves room for the wiring of
the drawn core. The attempts below were made on the settle bench at ss_hot,
schematic, with the 1 V step's settled value (vod_final_v, 0.25 V in) as the
measure of the large-signal gain there.

.. list-table::
   :header-rows: 1

   * - Attempt
     - settle_us at ss_hot
     - vod_final_v at ss_hot
     - Result
   * - First cut: tail 16 fingers (4 uA), folding 8 of 2.5/10 a side, loads
       16 of 1.25/5
     - 4.19
     - 0.99511 (gain 3.980)
     - missed settle
   * - Every OTA group and the replica scaled by 1.25 in finger count, so
       per-finger current and vdsat stay: tail 20, folding 10, loads 20
       (16 at vctl0, 4 at vctl), cascodes 10 and 45/1, replica at 1/10
     - 3.44
     - 0.99503 (3.980)
     - settle met, but no headroom gained at the step
   * - The same with folding fingers of 5/10 and load fingers of 2.5/5,
       which lowers their vdsat
     - 3.50
     - 0.99612 (3.984)
     - better, but the unchanged vbnc still gave the folding source 0.12 V
       above its vdsat and starved the nmos cascode at the low output
   * - Wide fingers, and the vbnc diode 0.7/20 instead of 0.5/20; 1.0/20 and
       1.5/20 went too far (0.99309, 0.99238), and a wider vbpc diode
       (0.6 to 1.7 um) pushed the loads out of saturation
     - 3.48
     - 0.99752 (3.990)
     - met, but the wide load fingers doubled the gate load on vctl and
       lowered vctl0, and wake_vocm at ss rose from 0.84 to 8.7 mV (stage
       bench)
   * - Kept: loads back to 1.25/5 fingers, folding 5/10, vbnc diode 0.7/20
     - 3.44
     - 0.99632 (3.985)
     - met; wake_vocm 4.8 mV at ss
   
The current is the price. The active current at tt rose from 15.3 to
18.25 uA (stage bench, tt), above the 18 uA aimed at, with 8.7% margin to the
idd row. Finger counts come in steps of a quarter of the first cut, so the
next step down (1.125 times) would not have settled in 3.6 us. The OTA part of
the noise estimate rose from 81.4 to 88.0 uV with the wider folding sources
(noise bench, tt).

An odd load count in the first sweep left 18 of the 20 load fingers in the
netlist. The CMFB then had to make up 10% of the branch current, vctl sat
0.1 V off vctl0 and the output common mode fell by 80 mV, which looked like a
loss of headroom. The counts were made even (16 and 4).

Common-mode step between the phases
-----------------------------------

The output common mode stepped by about 40 mV between phase 2 and phase 1
(stage bench, tt). When phase 2 ends, the switches that join Cr to vctl
release their channel charge, and at vctl (0.45 to 0.9 V) only the nfet
conducts, so about 3.7 fC a switch lands on the 0.2 pF of Cc. Half-size
dummies at vctl, clocked in antiphase, brought the step to between -10 and
+7 mV, but the sampled common mode at ff moved to +8.2 mV from vdd/2, out of
the 5 mV aimed at. The dummies take back the charge at the end of phase 2 and
return it to vctl at the start of the next one, so they cannot remove the
error of the charge balance per period, and they add to it.

The switches on the vctl and vctl0 side of Cr were then narrowed from 8 um
to 1 um without dummies. They pass 0.45 to 0.9 V, where a 1 um nfet is a few
kOhm against a time constant set by 80 fF, and they are not in the mid-rail
switch_ron row, whose path (outp to vcmo) keeps its 8 um switches. The step
is now -2.0, 0.5, 0.4 and -5.1 mV and the sampled common mode 0.5, 0.2, 1.0
and 3.3 mV from vdd/2 at tt, ss, ss_hot and ff (stage bench, schematic).

Two fingers in one instance against two instances
-------------------------------------------------

With gs_ota and gs_cmfb extracted, the sampled common mode moved to -5.1 mV at
ss and +9.1 mV at ff (stage bench, extracted core), against 0.2 and 3.3 mV on
the schematic, and switch_ron rose from 9.94 to 10.33 kOhm at ss. Swapping the
extracted and schematic cells one at a time in a short common-mode deck put the
common-mode error on the extracted OTA, where vctl settled 3 mV above vctl0 at
ff and 5.4 mV below it at ss. The layout extracts every finger as a device of
its own, and the kit's model gives a pfet of w = 2.5 um, l = 5 um, nf = 2
1.5% more current at ss and 1% less at ff than two single fingers of 1.25 um
(operating-point run, 0.25 V of source-drain voltage). The replica's load was
still an nf = 2 device, so it no longer matched the drawn loads. The tail, the
loads, the replica's load and the vbn reference's source are now written as
single-finger instances, as the layout extracts them, and the refresh-path
switches of gs_cmfb are pairs of single fingers. The same cause made
switch_ron read 4% high on the extracted switches, so their nfets were widened
from 4 to 5 um a finger (8.2 kOhm at ss, extracted). The wider switches and the
extraction still left +5.65 mV at ff, and the pfet fingers of the mid-rail
refresh switches were narrowed to 3 um, which balances the channel charge left
on Cr. A short common-mode deck on the extracted core then gave 0.1, -1.4,
-1.2 and 2.8 mV at tt, ss, ss_hot and ff.

Sweeps outside CI
-----------------

The crossings (``make crossings``, table in the corner crossings document)
ran the settle, loop and switch benches at tt, ss and ff crossed with 1.62 and
1.98 V and with 0 and 70 C, at sf and fs, and with the passives against the
transistors. All 85 figures met their rows, so nothing was mended and no
crossing became a row of the project. The worst were a settling of 3.62 us at
ss, 1.62 V, 70 C with the passives high, a least folding current of 32.3 % at
tt, 1.98 V, 0 C, phase margins of 89.1 and 88.7 deg at ff, 1.98 V, 0 C and a
mid-rail switch resistance of 8.31 kOhm at ss, 1.62 V, 0 C (gs_ota and gs_cmfb
extracted, the other blocks schematic). The run took 8 minutes at -j 8.

The wake-hold sweep (``make wake-holds``, table in the wake-up document) ran
the stage bench at holds of 1 to 4 cycles at the four locked corners. Holds of
1 and 2 leave the common mode 136 to 262 mV and 26 to 42 mV from its settled
level at ready, against the 10 mV of the common-mode error row; a hold of 3
leaves 4.2 to 7.7 mV and a hold of 4 at most 1.1 mV. A hold of 1 also misses
the differential row at ss (10.9 %) and ss_hot (5.5 %). The macro therefore
needs a hold of 3 or more, as the plan of the blocks assumes; the
datasheet will give the table. The 16 runs took 34 minutes at -j 8, in two
waves of about 17 minutes each.

The mismatch sweep (``make mismatch``, table in the mismatch spread document;
gs_ota and gs_cmfb extracted, the other blocks schematic) drew 300 samples of
the offset bench and 30 of the stage bench at tt, seed N for sample N. The
input-referred offset has a sigma of 2.105 mV over the 300 (range -6.0 to
5.3 mV) against the 3 mV of its row, and 2.38 mV over the 30 that CI runs.
Every one of the 30 stage samples met the gain row (3.993 to 3.998 from the
slope of the DC levels), the differential wake error (at most 0.011 %) and the
common-mode wake error (6.1 to 7.2 mV). The active current spread from 17.0 to
19.4 uA (sigma 0.61 uA), which leaves the 20 uA row 3% at the worst sample. The
offset took 11 minutes and the stage samples 12 minutes, both at -j 8.

Two figures of the project's own rows, which judge the nominal run, do not
hold for every sample:

- The gain at the 1 V step lies between 3.942 and 4.051 (sigma 0.027), and 13
  of the 30 are outside 3.98 to 4.02. By its definition, the settled output
  over the sampled 0.25 V input, it carries the output offset: 4 times a
  2.1 mV sigma is 8.4 mV on 1 V, or 0.034 in gain. The gain itself, from the
  slope, holds. The figure is kept as defined, so it stays a check of the
  nominal headroom at the step and not of the offset, which has its own row.
- The sampled output common mode lies between -21.6 and 17.4 mV from vdd/2
  (sigma 9.9 mV), and 21 of the 30 are outside the project's 5 mV. The
  switched-capacitor CMFB holds the output common mode minus vcmo at vctl
  minus vctl0, so any gap between the vctl that the mismatched OTA needs and
  the replica's vctl0 moves the output one to one. A rerun of sample 15 to
  140 us, saving the internal nodes, showed it: from the nominal run to the
  sample, vctl - vctl0 moved by 13.2 mV, vcmo by -1.4 mV and the sampled
  common mode by 12.2 mV. vctl drives 4 of the 20 load fingers, so it has to
  move five times as far for a given current gap as it would if it drove all
  of them. No limit of the specification covers the absolute output common
  mode, so this stays open in the pending list as the project's own item,
  after the three attempts below.

The latest ``make mismatch``, after Cr left the outputs in phase 2 and the
core was redrawn, gives the gain at the step between 3.959 and 4.047 (21 of
30 outside) and the sampled common mode between -21.5 and 22.5 mV (sigma
10.0 mV, 19 of 30 outside), with the offset sigma 1.941 mV over 300 samples.

The attempts ran the stage deck of samples 1 to 8 at tt, cut to 140 us, with
the internal nodes saved, and read the common mode at the end of phase 2
after the first wake-up. On the schematic as built, those samples gave -9.3
to 17.0 mV.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Common mode, samples 1 to 8
     - Cost
     - Result
   * - vctl0 held by an ideal source at its nominal 0.6616 V (a diagnosis
       on the extracted core, not a design)
     - -36.2 to 41.9 mV
     - none
     - the replica follows the errors that the OTA shares with it through
       vbp and vbn, so what is left is local mismatch, most of it the
       OTA's: the next attempt leaves at most a few mV to the replica
   * - all 20 load fingers a side on vctl, none on vctl0 (schematic)
     - -4.0 to 1.4 mV
     - five times the gate capacitance on vctl, so each refresh moves vctl
       less: wake_vocm 10.6 to 15.1 mV over the corners (stage bench,
       schematic), against 2.5 to 4.7 mV as built
     - missed the common-mode wake row; not taken
   * - 10 of the 20 on vctl (schematic)
     - -3.8 to 6.5 mV, one of the eight outside 5 mV
     - wake_vocm 4.5 to 8.2 mV over the corners (schematic); the extracted
       core added about 3 mV to it as built (7.7 mV at ss), which would leave
       little or none of the row's 10 mV
     - not taken

The common mode under mismatch, the wake-up error of the common mode and the
settling therefore trade against each other through the vctl share and the
CMFB capacitors. Larger sensing and refresh capacitors would restore the
refresh with more gate on vctl, but they load the outputs in phase 2, and the
settling at ss_hot has 10% left. A continuous-time amplifier between the
sensed common mode and vctl would break the trade, at some current. Neither
has been tried.

The first rerun of sample 15 outside signoff drew a different mismatch for
the same seed: -17.2 mV instead of 12.5 mV. ngspice ran without the
``.spiceinit`` that signoff writes beside its runs (``ngbehavior=hsa``), and
that mode changes the random draws. With that file copied into the run
folder, the rerun matched the sweep.

Schematic against the extracted core
------------------------------------

``signoff run`` on a copy of the gainstage configuration without the two
layout keys simulates gs_ota and gs_cmfb from their schematics, which carry no
wire loads. It ran in 4.5 minutes at -j 8. Against the extracted core of the
results table (tt, ss, ss_hot, ff), the wiring costs:

- settling of the 1 V step: 2.94, 3.19, 3.48 and 2.75 us on the schematic,
  3.07, 3.31, 3.62 and 2.88 us extracted;
- common-mode error at ready: 4.3, 4.7, 4.3 and 2.5 mV on the schematic, 6.9,
  7.7, 7.0 and 4.2 mV extracted;
- differential error at ready: 0.0023 to 0.013 % on the schematic, 0.0033 to
  0.021 % extracted;
- the CMFB phase margin rises from 86.9 to 87.5 deg on the schematic to 89.1
  to 89.6 deg extracted, and the differential one stays at 89.2 to 90.2 deg.

Gain (3.9943 to 3.9952 on the schematic), active current (18.25 uA at tt)
and power-down current (7.5 nA at ff) move by less than 2 %, and the least
folding current by up to 2 points (40.7, 45.4, 48.9 and 39.8 % on the
schematic, 39.6, 43.3, 47.9 and 40.3 % extracted). The noise estimate is 120.4 uV on the schematic and 119.8 uV
extracted, and the offset sigma of the 30 samples 1.95 mV against 2.38 mV.

Layout symmetry of the core
---------------------------

In the first drawing of gs_ota every row had the same track order, so the
coupling of the a and b rows added up on one side instead of cancelling, and
the n-side switch rows of gs_cmfb were copies of the p-side rows. The redraw
keeps every device size and changes the arrangement only:

- gs_ota: the b rows of the folding sources and loads hold the swapped units
  under the reversed source and drain tracks. Each folding row holds 5 units
  of each side (ABBA), each load row one vctl unit of each side in its middle,
  and the NMOS cascodes are in ABBA order, starting their tracks with foldn.
  vctl and vctl0 have spines on both sides.
- gs_ota: the tail strap runs beside the input pair instead of across its inn
  units. A p+ ring tied to vss surrounds the pair's well, which has a second
  tap strip below the devices.
- gs_cmfb: the n-side switch rows mirror the p-side rows, vcmo and vctl0 have
  spines on both sides, and the spines of outp and outn and of the refresh
  plates reach equally far down, since the n-side rows sit above the p-side
  rows.
- Both cells: a fill keep-out covers the rows, the ring and the capacitors,
  and no metal 5 is drawn over the MIM capacitors.

Magic's ``fillblock`` type is written to the metal fill drops of the kit's
layer map (62/24, 105/52, 107/24, 112/4 and 117/4 for metal 1 to 5). Read back
from GDS, these layers become obstructions on the metal planes, and Magic's
extraction takes them as shields. With the keep-out inside gs_ota's GDS the
extracted wiring fell from 1243 fF to 748 fF (foldp from 96.6 to 37.3 fF), so
the keep-out is written to ``build/layout/gs_ota_keepout.gds`` and
``build/layout/gs_cmfb_keepout.gds`` on the origin of each cell, to be merged
into the macro after extraction. Magic's check of a GDS that holds the
keep-out also wants the metal1 overlap of via1 on every side, which every via1
now has. Each cell merged with its keep-out and flattened is clean in Magic's
full check. Left as an instance of its own over the cell, the keep-out fails
Magic's hierarchical check against the cell's metal. No sign-off run reads the
keep-out.

The tables below sum the capacitors of the extracted netlists by net pair
(wiring only, without the devices' junctions or the MIM plates), from
``signoff extract signoff/core.toml gs_ota gs_cmfb`` and, for gs_ota,
``build/venv/bin/python tools/netcaps.py build/extracted/gs_ota.spice --pair outp outn
--pair foldp foldn --pair loadp loadn --pair inp inn --to vctl vctl0 vbn vdd
vss``. gs_cmfb has no vbn, so its tables give vcmo instead. "Before" is the
layout at commit e8ce9e6. Figures are in fF.

gs_ota before:

=====  =====  ====  =====  =====  =====  =====
Net    Total  vctl  vctl0  vbn    vdd    vss
=====  =====  ====  =====  =====  =====  =====
outp   47.44  0.00  0.03   0.01   1.95   6.40
outn   46.83  0.00  0.03   0.02   1.78   7.79
foldp  96.65  0.00  0.20   11.04  0.33   49.77
foldn  94.81  0.28  0.00   15.23  0.34   41.28
loadp  75.51  2.45  9.21   0.00   41.57  4.27
loadn  77.75  4.02  19.05  0.00   33.41  1.73
inp    24.53  0.02  0.00   0.00   0.41   5.37
inn    25.55  0.03  0.00   0.00   0.43   5.45
=====  =====  ====  =====  =====  =====  =====

gs_ota after:

=====  =====  ====  =====  =====  =====  =====
Net    Total  vctl  vctl0  vbn    vdd    vss
=====  =====  ====  =====  =====  =====  =====
outp   47.76  0.00  0.03   0.01   1.94   6.64
outn   47.23  0.00  0.03   0.01   1.77   7.61
foldp  96.64  0.16  0.16   13.06  0.10   47.44
foldn  95.83  0.17  0.25   13.04  0.10   45.30
loadp  77.07  2.65  14.94  0.00   36.86  4.61
loadn  77.37  2.62  14.98  0.00   37.81  2.38
inp    24.90  0.02  0.00   0.00   0.12   4.81
inn    25.59  0.02  0.00   0.00   0.11   4.84
=====  =====  ====  =====  =====  =====  =====

gs_cmfb before:

=====  =====  ====  =====  ====  ====  =====
Net    Total  vctl  vctl0  vcmo  vdd   vss
=====  =====  ====  =====  ====  ====  =====
outp   24.56  7.68  0.77   0.08  2.38  3.67
outn   22.09  6.74  0.42   0.00  2.24  3.05
refp1  48.77  2.33  0.63   5.80  1.97  12.13
refn1  47.40  2.56  1.15   4.21  3.11  11.15
refp2  35.13  1.44  2.05   1.18  1.05  7.66
refn2  33.17  0.92  4.29   0.00  0.94  6.29
=====  =====  ====  =====  ====  ====  =====

gs_cmfb after:

=====  =====  ====  =====  ====  ====  =====
Net    Total  vctl  vctl0  vcmo  vdd   vss
=====  =====  ====  =====  ====  ====  =====
outp   25.61  7.53  0.65   1.03  2.29  3.48
outn   26.13  7.58  0.55   1.32  2.24  3.60
refp1  50.28  2.10  1.18   7.45  1.93  12.04
refn1  50.45  1.80  1.19   7.30  2.86  11.96
refp2  37.14  1.06  5.46   0.55  1.02  7.25
refn2  36.44  0.74  5.24   0.91  1.00  7.02
=====  =====  ====  =====  ====  ====  =====

The gs_cmfb figures after the redraw are those of its 1 um pfet at vctl. With
the 3 um pfet of "Settling margin at slow and hot" refp2 and refn2 carry
37.61 and 36.88 fF, 1.39 and 1.05 fF of it to vctl, and no other figure moves
by more than 0.06 fF (same commands). The 4 um pfet tried and dropped in
"Miscounts of the sequencer in ngspice" gave, with the same commands:

=====  =====  ====  =====  ====  ====  =====
Net    Total  vctl  vctl0  vcmo  vdd   vss
=====  =====  ====  =====  ====  ====  =====
outp   25.94  7.56  0.66   1.03  2.38  3.48
outn   26.45  7.61  0.56   1.32  2.31  3.58
refp1  50.66  2.22  1.20   7.51  1.97  12.13
refn1  50.83  1.84  1.21   7.36  2.92  12.09
refp2  38.09  1.57  5.48   0.54  1.15  7.52
refn2  37.36  1.22  5.26   0.93  1.15  7.19
=====  =====  ====  =====  ====  ====  =====

The load nodes now see vctl0 within 0.04 fF of each other (9.2 against
19.1 fF before) and the folding nodes vbn within 0.02 fF (11.0 against
15.2 fF). In gs_cmfb outp and outn see vctl within 0.05 fF (7.7 against
6.7 fF). What is left is mostly to the rails: foldp has 2.1 fF more to vss
than foldn (3.3 fF before the cascode row started with foldn), and outn
1.0 fF more than outp. The mirrored rows, both-sided spines and
the ring add wiring: 1243 fF in gs_ota (1192 fF before) and 378 fF in gs_cmfb
(336 fF). The areas grow from 12106 to 12500 um2 and from 5466 to 5646 um2.
``signoff run signoff/core.toml`` passes (DRC, LVS, the planted layout fault
caught by LVS), and its rows on each cell alone, extracted, are:

============================= ======= ======= ======= =======
Row                           tt      ss      ss_hot  ff
============================= ======= ======= ======= =======
ota_a0 (dB)                   73.91   74.69   74.64   73.12
cmfb_error (mV)               -1.88   -1.48   -1.75   -2.49
cmfb_ratio                    0.402   0.386   0.382   0.412
============================= ======= ======= ======= =======

cmfb_ratio rose from 0.368 to 0.397 before to 0.382 to 0.412 with the added
wiring on the refresh plates, against a limit of 0.5. These rows are those of
the 1 um pfet at vctl. With the 3 um pfet the same run gives cmfb_error -2.81 /
-2.16 / -2.49 / -4.40 mV and cmfb_ratio 0.401 / 0.385 / 0.381 / 0.412, and
ota_a0 is unchanged.

Model output that skipped its settling
--------------------------------------

The first run of the model gave the right settled output for the first
conversion after the reset hold and a fully settled output 0.5 us into every
later phase 2. The model took the start value and the target of each phase 2 in
one always block and advanced the output in another, both waiting on the same
rising edge of the amplify phase. Icarus ran the second block first, so it
computed the new phase from the previous phase's start and target and 10 us of
elapsed time, and the first block then read that settled value as the new
start. Both now sit in one block, which takes the start and target before the
first step. The same kind of race sat at the sampling instant, where the model
takes one of its 5 ns steps exactly 20 ns before phi2 falls. The model's driver
and the sequencer's testbench read the output 1 ps later, so they see the step
whatever order the simulator picks.

Model of the transfer
---------------------

A model with one gain, taken at the 1 V step, put the settled output at a
quarter of the step 0.073 mV below the transistors' at tt (model bench), and it
cannot give the THD of the stage, because its transfer is straight. The
transfer now has a cubic term that is zero at the step's swing, fitted to the
settled conversions at 0.0625 V and at zero. At tt the cubic term is
-0.0048 per V2, which predicts a THD of -91.5 dB at 1.2 Vpp against the -92.4 dB
of the thd bench, and the conversions at -0.25 V and 0.15 V, which take no part
in the fit, agree within 0.028 and 0.008 mV. At ss_hot the compression near the
step is steeper than a cubic, and the conversion at 0.15 V is 0.45 mV off
(``make linearity``, extracted core).

Planted model fault
-------------------

The model fault draws the vbp reference diode of gs_bias with two fingers, so
the tail, the vbn reference and with it the folding sources, and the replica
all carry about half their current. gs_bias stays schematic in every run, so
the patch takes effect with the core extracted. At tt (``signoff sim
signoff/gainstage.toml model settle --corner tt``, extracted core):

================================ ============ ==========
Figure                           As designed  With fault
================================ ============ ==========
settle.settle_us                 3.07         5.93
model.gbw_mhz                    2.185        1.114
model.slew_v_per_us              1.499        0.829
model.agree_mv                   0.0057       0.89
================================ ============ ==========

In ``signoff run`` the fault takes the settling to between 5.46 and 6.89 us over
the four corners, so the settle row fails at each of them.

Noise of the folding and load devices
-------------------------------------

The noise estimate misses its stretch row at 120.4 uVrms on the schematic
(119.8 uV extracted), of which 86.7 uV is the OTA's and 83.5 uV the sampled
kT/C (noise bench, tt, schematic). With the capacitors fixed, the OTA part must
fall to about 55 uV. A ``.noise`` deck that prints each device's contribution
put 76 % of the OTA part in the folding sources, 14 % in the loads and 8 % in
the input pair, and the OTA's noise over the pair's alone at 11.9. The budget's
noise factor of 3.6 used 4kT gm for every device, but the kit's nfet gave a
drain noise of about 2.2 times 4kT gm at every size tried (1/20 to 5/1), the
pfet load about 0.9 times and the weak-inversion pair about 0.6 times. The
device gm at tt are 43.6 uS for each input device (gm/ID 17.5), 115 uS for
each folding source (gm/ID 15.3) and 50 uS for each load (gm/ID 10).

Three attempts lowered the gm of the folding and load devices at the same
currents. Each changed gs_ota and the matching references in gs_bias, and ran
on the schematic with the mismatch samples left out (``--samples 0``).

============================== ========= ========= ========= =========
Figure (tt unless marked)      As built  Attempt 1 Attempt 2 Attempt 3
============================== ========= ========= ========= =========
noise_uv                       120.4     108.2     101.4     99.75
OTA part (uV)                  86.7      68.8      57.6      54.6
OTA noise over the pair's      11.9      7.5       5.25      4.72
settle_us, tt                  2.94      2.96      2.94      2.94
settle_us, ss_hot              3.48      3.44      3.50      3.47
fold_min_pct, tt               40.7      42.4      42.0      42.0
pm_diff_deg / pm_cm_deg        89.3/87.0 89.3/87.2 89.3/86.7 89.3/87.7
gain_step, tt                  3.9938    3.9899    3.9940    3.9935
gain_step, ss_hot              3.9850    3.9674    3.9810    3.9763
idd_ua                         18.26     18.25     18.25     18.25
wake_vocm_mv, ss_hot           4.34      3.99      2.97      1.70
vocm_half_mv, ss_hot           -1.70     -0.62     -1.28     -3.57
============================== ========= ========= ========= =========

Attempt 1 drew each folding finger 2.5/20 in place of 5/10, which raised its
vdsat from 0.11 to 0.21 V and halved its gm, with the vbnc diode narrowed to
0.5/20 to keep the folding source in saturation. The noise fell to 108 uV, but
the NMOS cascode kept only 24 mV of drain-source voltage against 73 mV of vdsat
with the output at 0.31 V at ss_hot, and the gain at the step fell to 3.967
there, below its row.

Attempt 2 degenerated each folding finger (5/5) with its own 133 kOhm
res_high_po, which drops 0.1 V, and put the same resistor under the vbn
reference, the replica's folding device and the vbnc diode. A resistor's noise
is about 4kT/R, below that of a device with the same drop, so it buys more
noise per volt of headroom. It met every row that ran, with the noise at
101.4 uV and the gain at the step at 3.981 at ss_hot, 0.001 above its limit
before any wiring.

Attempt 3 added a 300 kOhm resistor (75 mV) under each load finger (1.25/2.5)
and the replica's loads. The noise reached 99.75 uV, but the PMOS stack lost the
75 mV at ss_hot and the gain at the step fell to 3.976 there, below its row.
The common-mode loop's unity-gain frequency also fell from 540 to 367 kHz.

None was taken. The stretch row needs the OTA part near 55 uV, and at these
currents and capacitors that takes more than the 0.31 V that each output stack
has at the 1 V step at ss_hot. Without resistors the folding sources alone
would need a gm/ID near 3.3 (vdsat near 0.45 V). With a noiseless load they
would still need a gm/ID near 6, whose vdsat of about 0.27 V at ss_hot plus
the 0.065 V of the cascode exceeds the 0.31 V. Both stacks are at the edge
there already: with the outputs held at 0.31 and 1.31 V the NMOS cascode has
75 mV against its 63 mV vdsat and the PMOS cascode 65 mV against 111 mV.
Attempt 2 would also add about 1000 um2 of resistor and a redraw of gs_ota for
1.4 uV short of the row. The noise row stays open with its best figure of
119.8 uV as built (extracted), and 99.75 uV in attempt 3 at the cost of the
step gain at ss_hot.

Contact errors in the sequencer's port buffers
----------------------------------------------

Magic's full DRC (style drc(full)) of the sequencer's final GDS found 14
licon.8a errors (poly overlap of a poly contact under 0.08 um in one
direction), two in each of the seven clkdlybuf4s15_1 buffers that the flow
places at the ports (input2 to input5, output6 to output8). The flow's own
KLayout check and its routing check reported none, so the flow_drc row read 0.
The sky130hd platform of the OpenROAD flow merges its own copy of the
sky130_fd_sc_hd layouts, which is older than the kit's, and its
clkdlybuf4s15_1 differs from the kit's. Every other cell that the sequencer
uses is the same in both.

``flow/config.mk`` now sets ``GDS_FILES`` to the kit's
``sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`` with ``override``,
because the platform's configuration is read after it. ``flow/run_flow.py``
checks that the merge log names exactly the configured files, then runs
``flow/magic_drc.tcl`` headless with the kit's magicrc on ``6_final.gds``. The
script flattens the top cell before the check, so errors inside the standard
cells are counted at every placement. The count is printed as
``magic_drc_errors`` and added to ``violations``. A Magic run that fails or a
report that cannot be read makes the bench fail.

With the platform's layouts put back by a local change to ``flow/config.mk``
(not kept), ``signoff sim signoff/gainstage.toml flow`` printed
``violations=14, magic_drc_errors=14`` and the row missed. With the kit's
layouts the same command printed ``violations=0, magic_drc_errors=0``, with
setup and hold slack unchanged (7998.1 and 0.2753 ns). The bench takes about
61 s on two cores, of which Magic takes about 1 s.

Settling margin at slow and hot
-------------------------------

The landed design settled the 1 V step in 3.62 us at ss_hot with gs_ota and
gs_cmfb extracted, 3.997 us with the reference 10% low and 3.861 us at worst
over 30 mismatch samples there, and the current had no room left (iref
1.1 uA gives 19.98 uA at tt). The aim was 3.4 us or less at ss_hot,
extracted, at the same current.

In phase 2 each output drove Cc and Cr (0.5 pF) together, because Cr sat
across Cc in the amplifying phase. gs_stage now joins gs_cmfb with its clock
pins exchanged, so Cr is refreshed to vcmo - vctl0 in phase 2 and sits across
Cc in phase 1, and the settling output drives Cc alone. gs_cmfb itself is
unchanged, so its layout, its LVS and its cell bench stand. The loop bench's
phase 2 fixture joins it the same way. Three attempts were needed to keep
every other row. Figures are from ``signoff sim signoff/gainstage.toml stage
settle --corner tt,ss,ss_hot,ff --samples 0`` with gs_ota and gs_cmfb
extracted, given as tt / ss / ss_hot / ff.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figures
     - Result
   * - Clock pins exchanged, hold of 3
     - settle 2.61 / 2.85 / 3.13 / 2.45 us; wake_vocm 14.8 / 12.7 / 12.3 /
       12.6 mV; vocm_sampled 4.94 / -0.12 / -1.05 / 5.61 mV
     - settling met with 0.87 us to spare at ss_hot, but wake_vocm and
       vocm_sampled (at ff) missed
   * - The same with a hold of 4 (``--at hold=4``)
     - wake_vocm 2.89 / 2.50 / 2.31 / 12.5 mV; the ff run counted a hold of
       3 (ready 30 us after pd fell, see "Miscounts of the sequencer in
       ngspice"), so its figure is that of a hold of 3
     - wake_vocm met where the count was right; vocm_sampled unchanged
   * - Hold of 4, and the pfet that joins Cr to vctl widened from 1 to 3 um
     - settle 2.61 / 2.85 / 3.13 / 2.45 us; wake_vocm 2.98 / 2.46 / 2.36 /
       2.53 mV; vocm_sampled 2.68 / -2.07 / -2.89 / 0.79 mV; idd 18.26 uA
       at tt; ipd 8.04 nA at ff
     - every row met (kept)

The wake_vocm miss is a lost refresh, not channel charge. The first sampled
phase 2 after ready no longer follows a phase in which Cr joined Cc, so the
first conversion has one refresh fewer, and 12 to 15 mV lies between the
holds of 2 and 3 of the earlier wake-hold table. A steady injection cancels in
the figure, which is judged against conversions 6 to 10 of the same run. The
default hold is therefore 4 (40 us, inside the 50 us row), in the stage bench,
the sequencer testbench and the datasheet.

The vocm_sampled miss comes from the switches that join Cr to vctl, which now
open at the end of phase 1, just before the amplifying phase. Their kick at
vctl shifts the common mode that the loop holds in phase 2. The widths were
found with a short deck outside signoff (200 us of regular periods at 0.25 V
in, the extracted gs_cmfb with its device widths edited in the netlist, the
mean of the last five sampled common modes):

.. list-table::
   :header-rows: 1

   * - Change
     - Sampled common mode, tt / ss / ss_hot / ff (mV)
   * - none (1 um nfet and pfet at vctl)
     - 4.95 / -0.03 / -0.96 / 5.54
   * - pfet at vctl 1.5 um
     - 4.48 / -0.45 / -1.37 / 4.36
   * - pfet at vctl 2 um
     - 3.98 / -0.86 / -1.73 / 3.25
   * - pfet at vctl 3 um
     - 2.94 / -1.69 / -2.56 / 1.03
   * - pfet of the vcmo switches 2.5 um (not taken, it raises switch_ron)
     - 4.50 / -0.25 / -1.27 / 4.63

The 3 um pfet centres the range best. The switches at vctl are not in the
path of the switch_ron row, which stays 8.31 kOhm at ss.
These figures, and those of the attempts above, come from ``tran`` steps of
up to 10 ns across the clock edges. With steps of 50 ps there the sampled
common mode moved up by 1.2 to 1.5 mV (see "Miscounts of the sequencer in
ngspice").

With the reference 10% low the step settles in 2.89 / 3.14 / 3.44 / 2.70 us
(``--at iref=0.9u``, the project's row ``settle_iref_low``), and 30 mismatch
samples at ss_hot settle in 2.98 to 3.31 us with the least folding current
between 45.7 and 50.8% (``signoff sim signoff/gainstage.toml settle --corner
ss_hot --samples 30``). Both were 3.997 us and 3.861 us before.

Miscounts of the sequencer in ngspice
-------------------------------------

The stage bench simulated the sequencer's kit cells with ``tran 10n``, so
steps of up to 10 ns crossed the phi1 edges. In a trial at ff with a hold of 4,
count0 toggled at a falling phi1 edge and ready rose 30 us after pd fell, and
no row noticed.

``bench/sequencer_edges.sp`` runs the sequencer's gate netlist alone: two
wake-ups for each hold of 1 to 4 (cycles 0 to 3) at phi1 edges of 2, 5 and
10 ns, with the stage bench's 1 kOhm drivers and estimated pin loads. Its post
(``gainstage.post`` reading the runs with ``gainstage/wakeup.py``) prints each
pd-to-ready time and ``miscounts``, the
wake-ups in which pd did not fall once at the first phi1 rise after sleep fell,
or ready did not rise once, hold periods later; the project's row
``sequencer_count`` allows none. With ``tran 10n`` alone at tt
(``signoff sim signoff/gainstage.toml sequencer_edges --corner tt``), 13 of the
24 wake-ups miscounted, all at edges of 5 and 10 ns: at 10 ns ready rose
2 ns after pd for a hold of 1, after 10 us for a hold of 2, 20 and 10 us for a
hold of 3 and 20 and 30 us for a hold of 4. The count also depended on the
history of the run: the case of 5 ns edges and a hold of 3 counted right in a
deck of its own and wrong inside the deck's loop.

Three integrations were tried on four of the failing cases (5 ns with holds
of 3 and 4, 10 ns with holds of 1 and 2) at tt, each in a deck of its own:

.. list-table::
   :header-rows: 1

   * - Integration
     - Wake-ups counted right
     - Time of one case (16 runs sharing 8 cores)
   * - ``tran 10n`` (as before)
     - 3 of 8
     - 52 s
   * - ``option method=gear``
     - 5 of 8
     - 48 s
   * - ``option trtol=1``
     - 8 of 8
     - 51 s
   * - breakpoints every 50 ps from 1 ns before to 4 ns after each phi1 edge
     - 8 of 8
     - 131 s

A tighter truncation tolerance counted right here, but it bounds no step, so
nothing shows that it would at another corner or edge. The breakpoints do: no
step across a phi1 edge is longer than 50 ps, the step with which the
sequencer had counted right at every edge in the review's runs. Each deck
holds an unloaded source, ``vsteps``, whose PWL corners its control section
writes with a short loop (``alter @vsteps[pwl]``) for the deck's own clock.
A PWL with ``r=0`` repeating one period was tried first and dropped: from the
second period on ngspice kept only part of its breakpoints.

The first version of the loop filled the PWL with ``vector(2*count)``, whose
entries are 0, 1, 2 and so on, and wrote only the times, so the unloaded
source stepped up to over 10 kV by the end of the run (seen in the operating
point of ``steps``). It drew no current that mattered and the counts were
right, but a one-case deck timed the same with the values at zero (61 s either
way), and the loop now starts from ``0*vector(2*count)``.

With the breakpoints, ``signoff sim signoff/gainstage.toml sequencer_edges
--corner tt,ss,ss_hot,ff`` counted every one of the 96 wake-ups right:
10.0, 20.0, 30.0 and 40.0 us for holds of 1 to 4 at every edge and corner
(``miscounts = 0``). The deck took about 11 minutes a corner with the four
corners sharing the machine, against about 5 minutes at tt before, so its
second sleep was then moved from 22 to 5 us after the latest ready and the
record from 165 to 135 us. With that schedule the same command again counted
all 96 right, and without the breakpoints 8 of the 24 at tt miscounted, at
5 and 10 ns edges. The planted fault ``tests/faults/coarse_clock_steps.patch``
removes the breakpoints from a copy, and the row must then fail.

The stage bench takes the same breakpoints at its phi1 edges. Both its
wake-ups now count 40 us at every corner, and its post refuses a wake-up whose
pd-to-ready time differs from the hold that the cycles pins program. The finer
steps at phi1, where S1 and S3 open and the refresh switches leave vctl, moved
the common-mode figures and left the differential ones (gs_ota and gs_cmfb
extracted, tt / ss / ss_hot / ff):

.. list-table::
   :header-rows: 1

   * - Figure
     - 10 ns steps
     - 50 ps across phi1 edges
   * - vocm_sampled (mV)
     - 2.68 / -2.07 / -2.89 / 0.79
     - 4.14 / -0.55 / -1.67 / 1.99
   * - wake_vocm (mV)
     - 2.98 / 2.46 / 2.36 / 2.53
     - 3.08 / 2.51 / 2.38 / 2.52
   * - gain (V/V)
     - 3.9949 / 3.9954 / 3.9953 / 3.9943
     - 3.9949 / 3.9953 / 3.9952 / 3.9943

The same breakpoints at the phi2 edges as well moved vocm_sampled at tt by
0.015 mV more (4.138 mV) and took 9.3 against 6.9 minutes, so the stage bench
keeps them at phi1 alone. The other transient benches (settle, thd, offset)
still take ``tran`` steps of 5 or 10 ns across the clock edges; their figures
are differential and were not rerun with finer steps.

With the finer steps the sampled common mode at tt lies 0.88 mV inside the
project's 5 mV. A pfet of 4 um at vctl, against the 3 um kept since "Settling
margin at slow and hot", centred it again in the stage bench (same command,
gs_ota and gs_cmfb extracted, tt / ss / ss_hot / ff), but moved gs_cmfb's own
refresh error out of its row (``signoff run signoff/core.toml``):

.. list-table::
   :header-rows: 1

   * - Figure
     - pfet at vctl 3 um (kept)
     - pfet at vctl 4 um
   * - vocm_sampled (mV)
     - 4.14 / -0.55 / -1.67 / 1.99
     - 3.04 / -1.46 / -2.54 / -0.43
   * - wake_vocm (mV)
     - 3.08 / 2.51 / 2.38 / 2.52
     - 3.13 / 2.51 / 2.39 / 2.53
   * - ipd (nA)
     - 1.86 / 1.52 / 2.16 / 7.98
     - 1.85 / 1.52 / 2.15 / 8.07
   * - pm_cm (degrees, loop bench)
     - 91.9 / 92.1 / 92.2 / 91.8
     - 92.0 / 92.1 / 92.3 / 91.8
   * - cmfb_error (mV, cmfb_refresh bench)
     - -2.81 / -2.16 / -2.49 / -4.40
     - -2.57 to -5.46, -5.46 at ff (row: within 5 mV)

The cell bench holds the outputs through 1 kOhm and runs gs_cmfb with its
own phase order, so the wider pfet's kick as it leaves vctl lands in its
settled error. The 3 um pfet stays. Both figures are left with thin room: the
stage's sampled common mode 0.88 mV at tt and the cell's refresh error 0.60 mV
at ff. The cell bench's figures were taken with ``tran`` steps of 10 ns and
were not rerun with finer ones.

CI time
-------

A clean clone took 26 to 28 minutes in CI on 8 cores. Of that, the spec phase
of ``signoff/gainstage.toml`` took 1103 s and its planted faults 489 s.
signoff starts the runs in the order of the rows, eight at a time, and a fault
reruns its row's bench at every corner. The sequencer deck ran its 12
transients in one run of about 7 minutes a corner. It started 9.3 minutes into
the spec phase and ended it, and the ``coarse_clock_steps`` fault ran it again
at four corners.

The sequencer deck now takes one phi1 edge and one hold a run (``.param edge``
and ``.param hold``), set by ``at`` on its rows, and stops half a period after
its second ready (75 us for a hold of 1, 135 us for a hold of 4). Its 50 ps
breakpoints cover only the periods in which the flops are out of reset,
because sleep holds every flop of the sequencer in reset, and ``tran`` takes
steps of up to 50 ns elsewhere. The post reads the hold from the cycles pins
and refuses a run whose ``SIGNOFF_HOLD`` differs. The row is split into
``sequencer_count`` (holds of 2 to 4) and ``sequencer_count_hold1`` (a hold of
1), and the fault is aimed at the second. With
``signoff sim signoff/gainstage.toml sequencer_edges --corner tt,ss,ss_hot,ff``
every one of the 96 wake-ups counted right (48 runs, 930 CPU-s). With the
fault's patch applied to a copy, the same command with ``--at hold=1`` missed
7 wake-ups in 5 of its 12 runs (at tt, ss_hot and ff) in 49 CPU-s.

The stage bench keeps its breakpoints from each release to the tenth
conversion after ready, where the sequencer counts and the post reads the
common mode, and takes steps of up to 50 ns. Its schedule is written in clock
periods (``.param period=10u``), and the post takes the period from the phi1
and phi2 edges. Figures at tt
(``signoff sim signoff/gainstage.toml stage --corner tt --samples 0``):

=====================  ==================  ==================
Figure                 Before (366 CPU-s)  After (203 CPU-s)
=====================  ==================  ==================
gain (V/V)             3.9949              3.9952
gain_step (V/V)        3.9935              3.9943
idd_ua                 18.265              18.265
ipd_na                 1.861               1.886
wake_us                40.0                40.0
wake_vod_pct           0.0039              0.0007
wake_vocm_mv           3.082               3.137
vocm_half_mv           4.123               4.133
vocm_step_mv           -1.835              -1.835
=====================  ==================  ==================

The breakpoint windows alone, with the 10 ns steps kept, took 315 CPU-s and
moved no figure that a row reads by more than 0.2 % (ipd_na 1.865). The 50 ns
steps then moved wake_vocm_mv by 1.8 % and the other figures by 1.3 % or less,
apart from wake_vod_pct, which stays below 0.004 % against its 0.1 % row. At
ss, ss_hot and ff every row of the bench was met, with vocm_half_mv -0.55,
-1.69 and 1.98 and gain_step 3.9921, 3.9854 and 3.9939, in 208 CPU-s a run on
average. At
``--at period=5u`` (200 kS/s) the same command gave gain 3.9901, gain_step
3.9876, idd_ua 18.35, ipd_na 3.16, wake_us 20.0, wake_vod_pct 0.0016,
wake_vocm_mv 18.6 and vocm_half_mv 6.59, so the two common-mode rows are
missed at that rate.

The CPU time of one run at tt was measured on this 8-core machine while other
jobs shared it, with ``/usr/bin/time`` around ``signoff sim
signoff/gainstage.toml BENCH --corner tt --samples 0 -j 1`` for the stage and
sequencer benches, and from the times of each run folder's files for the
others (the same command with all of them). Runs at the other corners are
taken as long as at tt, which the sequencer deck's four corners bear out (230
to 242 s each).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs per CI (before / after)
     - CPU-s per run at tt (before / after)
     - CPU-min per CI, before
     - CPU-min per CI, after
   * - stage
     - 4
     - 366 / 203
     - 24.4
     - 13.5
   * - sequencer_edges
     - 4 / 48
     - 503 / 10 to 34
     - 33.5
     - 15.5
   * - settle
     - 68
     - 32 to 39
     - 36.7
     - 36.7
   * - thd
     - 1
     - 177
     - 3.0
     - 3.0
   * - offset
     - 30
     - 8
     - 4.0
     - 4.0
   * - model
     - 1
     - 65
     - 1.1
     - 1.1
   * - flow
     - 1
     - 58
     - 1.0
     - 1.0
   * - loop, noise, switch, sequencer
     - 10
     - 1 to 3
     - 0.3
     - 0.3
   * - Total
     -
     -
     - 104
     - 75.1

The settle bench runs once per corner for its rows (4), for the low reference
current (4) and for 30 mismatch samples at tt and at ss_hot (60). The
faults add four settle runs each for ``fold_two_fingers`` and
``vbp_two_fingers``, one sequencer run for ``ready_early``, and now 12 runs of
about 4 s for ``coarse_clock_steps``, against 33.5 CPU-min before.

A list schedule of these runs on 8 cores in the order of the rows gives a spec
phase of 17.2 minutes before (CI measured 18.4) and 9.7 minutes after, close
to the 9.4 minutes of the total CPU time over 8 cores. No run is longer than
the stage bench's 3.4 minutes, so the critical path is the total and no
longer one deck. Scaled by the same 7 %, the spec phase should take about 10.5
minutes and the faults about 2 minutes (two waves of settle runs and a few
short ones), which with core.toml and the unit tests gives about 14 minutes
for the whole CI. The project's rows now start with the settle runs, whose
single runs are the longest left, then the sequencer runs.

CI time with the gain settings
------------------------------

Two clean-clone runs of ``.ci/run`` with an empty HOME on this 8-core machine,
nothing else running, measured the whole CI once the gain settings, the PPG
setting and their rows were in. The first took 1275 s (spec phase 1128 s,
faults 78 s) and missed the 20 minutes. Its runs added up to 151 CPU-minutes,
66 of them in 118 settle runs of 34 s each, so the spec phase was bound by
CPU time, not by one run. The settle bench then took steps of up to 10 ns
instead of 5 ns ("Settle bench step"), and the second run took 1019 s (spec
phase 898 s, faults 46 s, core.toml 44 s) and ended in SIGNOFF PASS on both
configurations. A third clean-clone run, after the make targets' tables and
the documents were rerun, took 1082 s (spec phase 952 s, faults 62 s), also
in SIGNOFF PASS. A trial that kept 5 ns breakpoints over the held phase 2 and
50 ns steps elsewhere cost more per run, not less, and was dropped.

CPU time and span of each bench in the second run, from the times of its run
folders' files (start and end in seconds from the first run):

=================  ====  =========  =====  =====  ===========
Bench              Runs  CPU-min    Start  End    Longest (s)
=================  ====  =========  =====  =====  ===========
settle             118   38.5       0      686    36
stage              9     38.5       0      500    268
sequencer_edges    48    20.5       667    838    49
levels             16    7.2        438    896    42
offset             30    4.4        22     112    9
thd                1     3.4        22     225    202
model              1     2.7        112    273    162
flow               1     1.1        114    178    64
loop, noise,       10    0.2
sequencer, switch
Total                    116.5
=================  ====  =========  =====  =====  ===========

Against the table above (104 CPU-minutes before the split, 75 after it), the
settings added 9 runs of the stage bench (the PPG setting at four corners and
the gain change at tt), 58 settle runs (30 of them the PPG setting's mismatch
at ss_hot) and 16 levels runs. The headroom deck is printed by ``make rates``
and has no row, so ``signoff run`` leaves it out.

Cascode bias across the reference current
-----------------------------------------

The cascode gates come from diodes in another inversion level than the
cascodes: vbpc from a 0.84/15 pfet in strong inversion above 2.5/1 cascodes in
weak inversion, and vbnc from a 0.7/20 nfet. The concern was that the gap
between each cascode gate and its source finger's gate would shrink towards
0.1 V at a low reference and starve the tail, load and folding fingers, and
grow at a high one and push the cascodes out of saturation at the 1 V step.

The headroom deck (``bench/headroom.sp``) holds the extracted gs_ota's outputs
at vcmo + 0.5 V and vcmo - 0.5 V, servos the summing nodes and vctl until the
outputs take no current, and sweeps iref from 0.25 to 1.5 uA. A copy of one
finger of each stack device, whose terminals follow the probed nodes, gives
its vdsat. It also prints ``step_vid_mv``, the change of the OTA's input
between the quiescent outputs and the held step. Over the feedback factor it
predicts how far the step lands low, for example 0.645 mV against the 3.65 mV
(0.37%) that the settle bench gives at ss_hot and 1 uA. The deck takes about
16 s a corner and runs in CI with its figures printed and no row. Drain-source
voltage less vdsat at ss_hot (``signoff sim signoff/gainstage.toml headroom
--corner tt,ss,ss_hot,ff --samples 0``):

============== ======== ======= ======= ======= =======
Device (mV)    0.25 uA  0.5 uA  1 uA    1.4 uA  1.5 uA
============== ======== ======= ======= ======= =======
tail source    +60      +66     +83     +97     +100
folding source +86      +93     +107    +115    +116
NMOS cascode   +92      +62     +12     -21     -29
PMOS cascode   +82      +32     -45     -95     -107
load           +58      +63     +66     +55     +51
step_vid_mv    0.357    0.355   0.645   1.264   1.467
============== ======== ======= ======= ======= =======

Over the four corners the OTA's source fingers keep 51 to 117 mV above vdsat
from 0.25 to 1.5 uA, and the vbp and vbn reference fingers of gs_bias 74 to
131 mV, so the gaps hold at the low reference. At the high one the stacks run
out of room instead. At ss_hot the load's vdsat grows from 179 to 214 mV and
the PMOS cascode's from 111 to 154 mV between 1 and 1.5 uA, which together
exceed the 0.31 V that each output has at the step. BSIM's vdsat overstates
what a weak-inversion cascode needs, since the gain at the step holds at 1 uA with
the PMOS cascode 45 mV below its vdsat.

A bias that tracks the cascodes' inversion level can only move the gaps, so it
was tried first with ideal gaps. In a copy of the headroom deck at ss_hot vbpc
was set to vbp less a fixed offset and vbnc to vbn plus a fixed offset, which
is the most that a tracking bias can do. Some points of the trial did not
converge and are left out.

=================== ======================== ========================
Offsets (V)         step_vid_mv at 1 uA      step_vid_mv at 1.5 uA
=================== ======================== ========================
as built            0.645 (0.202 and 0.196)  1.467 (0.248 and 0.236)
0.10 and 0.12       1.103                    1.849
0.13 and 0.15       0.765                    1.522
0.16 and 0.15       0.701                    1.460
0.20 and 0.20       0.644                    1.382
0.20 and 0.24       0.719                    1.502
0.28 and 0.20       0.738                    1.369
=================== ======================== ========================

Less source margin and more cascode margin than as built made the step worse
at 1 uA and no better at 1.5 uA, and more gap at 0.25 uA made it better (0.240
against 0.357 mV with 0.20 and 0.24 V). At ss and ff the pair of 0.20 and 0.20
V gave 0.171 and 0.135 mV at 0.25 uA against 0.400 and 0.356 mV as built, and
came within 0.06 mV of as built from 1 to 1.5 uA. The drawn bias is at the
optimum at 1 uA, and the best pair at 1.5 uA takes 7% off the error, which
would bring the step from 0.785% to about 0.73% low at a 5 us clock. No bias
reaches 0.5% there, so gs_bias was left as it is and the fault patches stand.
A gap fixed in volts is also what a bias that follows the cascodes' inversion
level comes to, since vbpc is then a constant 0.2 V below vbp. That needs a
drop that does not scale with iref, for example a resistor fed from the
ladder's current, which would move with vdd. It would halve the step's error
at 0.25 uA, where the step is already within 0.25% (see "Rates by the
reference current"). The PMOS stack needs a lower vdsat at the step, which
means wider load fingers and a redraw of gs_ota, with the wake-up common mode
to watch (see "Settling at slow and hot").

With this bias the step at a 5 us clock at ss_hot lands at 0.99635, 0.99318
and 0.99215 V at 1.0, 1.4 and 1.5 uA (``signoff sim signoff/gainstage.toml
settle --corner ss_hot --samples 0 --at iref=1u,1.4u,1.5u --at period=5u``),
so by interpolation gain 4 at a 200 kHz clock holds 0.5% at ss_hot up to about
1.15 uA.

At the lower rates (``make rates``, "Rates by the reference current") gain 4
settles in 4.63 to 5.85 us at 0.5 uA and a 20 us clock, and in 8.63 to 10.92
us at 0.25 uA and a 40 us clock, against 8 and 16 us, with the step's gain
between 3.9908 and 3.9923 and the least folding current between 31.9 and 40.4%
over the four corners. The CM ladder draws 0.75 to 1.15 uA whatever the
reference, which is 4.2 to 6.2% of the OTA and bias current at 1 uA and 14.8
to 20.7% at 0.25 uA. The stage bench was not run at these rates, because its
deck has no clock period parameter yet, so the active and power-down currents
and the wake-up there are not shown.

Second Cf unit switched at the output
-------------------------------------

The gain settings first took the second Cf unit off the output at gain 8
with a transmission gate between its output-side plate and outp, sized as S4
(w = 10 um each) for the 10 kOhm mid-rail row, and a clamp of that plate to
vcmi. Settling of the gain 4 step rose from 2.615 to 2.665 us at tt (settle
bench). Runs with each part bypassed in turn put almost all of it on the
devices themselves: with every new capacitor connection bypassed and the
devices left in place the step took 2.654 us, and with the devices removed
2.615 us. The gate's channel and junctions add about 40 fF to each output.

The unit now leaves the summing node instead. Its top plate sits at vcmi, so
a minimum NMOS (w = 0.42 um) serves as the series switch, and a second one
clamps the plate to vcmi at gain 8, where the unit stays on the output as
0.25 pF of extra load. The gain 4 step takes 2.633 us at tt, and beta at gain
8 rises from 0.087 to 0.095, since the idle unit no longer loads the summing
node. Of the 18 ns left, the bottom-plate gates of the Cs groups cost about
3 ns (2.630 us with them bypassed), because S2 holds the two bottom plates
together while the output settles. The rest comes with the top-plate switches
and the wire estimates of the group plates (2 fF a group).

The gain of the levels bench moves with the time step by a few hundredths of
a percent: -0.066, -0.109 and -0.083 % at gain 1 with steps of 10, 5 and 2 ns
(tt). The bench runs at 10 ns, which costs 29 s a run at 100 kS/s and 44 s at
50 kS/s, against a row of 0.5 %.

Wake-up of the PPG burst setting
--------------------------------

The stage bench's inputs are now scaled by 4/gain, so every setting sees the
same outputs (a 1 V differential burst), and gain 4's deck is numerically
unchanged. At the PPG setting (``signoff sim signoff/gainstage.toml stage
--corner tt --samples 0 --at gain=2 --at period=5u --at iref=1.35u``) the
default hold of 4 gave 20 us of wake-up, wake_vod_pct 0.0029 and wake_vocm_mv
15.4 (8.4 for the second wake-up), so the common-mode row was missed.

The output common mode at the end of each phase 2 after the first release,
against its settled value, shows why (hold-6 runs, first wake-up). Both
outputs fall from the clamp at vdd to about 0.1 V within 10 us, and from there
each period leaves about a fifth of the error, because the CMFB corrects Cc
once a period. The slewing part runs on the current and the refreshes count
periods, so at 200 kS/s the 20 us of a hold of 4 stop one refresh short.

==========================  =======  =======  =======  =======  =======
Time after release (us)     14.9     19.9     24.9     29.9     34.9
==========================  =======  =======  =======  =======  =======
tt (mV)                     -360.4   -78.0    -15.7    -2.6     -0.52
ss (mV)                     -364.2   -81.4    -15.7    -1.3     -0.72
ss_hot (mV)                 -372.8   -85.8    -15.2    1.1      -0.54
ff (mV)                     -248.1   -50.2    -9.1     -0.92    -0.24
==========================  =======  =======  =======  =======  =======

The first conversion after ready falls 4.9 us after a hold of N periods ends,
so the columns stand for holds of 2 to 6. The sequencer's ``cycles`` was
widened to three bits (holds of 1 to 8), and the PPG setting takes a hold of 5
(25 us). Runs at that hold gave wake_vocm_mv 3.07, 3.45, 3.58 and 1.78 at tt,
ss, ss_hot and ff, about the margin that gain 4 has at its default hold (2.4 to
3.1 mV), with wake_vod_pct at most 0.0098. A hold of 6 gave at most 0.72 mV,
and is the setting to take if the extracted macro eats into that margin.

The widened sequencer has 23 cells after synthesis and passes the flow (no
violations, hold slack 0.280 ns, ``signoff sim signoff/gainstage.toml flow -j
1``) and every sequencer row at tt (``signoff sim signoff/gainstage.toml
sequencer sequencer_edges --corner tt``, 12 runs in 274 CPU-s). A hold of 8
counted right at edges of 2, 5 and 10 ns (``--at hold=8``), but took 42, 58
and 82 CPU-s a run, or about 12 CPU-minutes at four corners, so it has no row.
The PPG rows count a hold of 5 (cycles = 4) through the gate netlist at every
corner, and the stage post refuses a wake-up that differs from the programmed
hold. The locked setting at tt then gave gain 3.9949, wake_vocm_mv 3.23 and
vocm_half_mv 4.14, against 3.14 and 4.13 in "CI time".

The sampled common mode missed its row at tt (6.69 mV) and ff (5.49 mV) at
every hold, against -0.07 mV at ss and -2.34 mV at ss_hot. It is not a wake-up
effect. A run that saved the CMFB nodes (tt, hold 4, before the sequencer was
widened) showed the output common mode kicked at the start of phase 2, where
vctl dips by 1.6 mV as Cr leaves it, then rising to 8.2 mV above vdd/2 at 4 us
into the period and falling towards about 4 mV with a time constant of about
2.5 us, which is the CMFB loop's in phase 2 with 4 of the 20 load fingers on
vctl. At 100 kS/s the sample lands on the settled value (4.13 mV at tt), at
200 kS/s on the tail. vcmo, vctl0 and the bias lines had settled to within
0.15 mV at the sample. The fix belongs with the CMFB (a faster common-mode
loop in phase 2 or a smaller kick as Cr leaves vctl, next to PX4's second
adjustment), so ``ppg_vocm_sampled`` stays open in the pending list.

Each new run took 246 to 258 CPU-s at the PPG setting (hold 5, four corners)
and 249 CPU-s for the gain change, about 21 CPU-minutes added to CI. The
gain change moved the pins from 4 to 2 halfway through the second sleep
(``--at gain=4 --at gain_after=2``, tt): the first conversion after the next
ready differed from the settled output at gain 2 (1.9983) by 0.000065 %.

Folding current at the lower gains
----------------------------------

The first runs of the gain settings (settle bench, 1 V output step, gs_ota and
gs_cmfb extracted, ``signoff sim signoff/gainstage.toml settle --samples 0``)
missed the 20 % folding row at gains 1 and 2: 3.8 % at ff and 12.6 % at tt for
gain 1, 18.3 % at ff for gain 2, and 19.4 % at ff for the PPG setting, against
40 % for gain 4. A 1 V output at gain 1 needs a 1 V input, so S2 kicks each
summing node by about 0.18 V, twice gain 4's kick. A run that saved the switch
and summing nodes (ff, gain 1) showed the kick within 5 to 15 ns of phase 2,
the pair steered fully, the tail falling by 0.2 V with the lower gate, and the
tail's own charge flowing through the conducting device on top of the tail
current, so the folding branch fell below the 50 % that a full steer leaves.

1. Four times longer always-on devices in the S2 gate drivers (4 x l = 15
   for pa, 16 x l = 10 for pab): no change (3.4 % at ff, gain 1). The probe
   showed pab falling from 1.98 to 0.71 V within 2 ns of phase 2, because
   the channel charge of the long devices, at vss while pab is high, shares
   with the gate as soon as the driver turns on. The same was true of the
   earlier chain, whose nominal 50 to 80 ns ramps therefore did not slow S2.
2. Starving devices of w = 0.42, l = 0.5 gated by vbp (pa) and vbn (pab):
   0.7 % at ff, gain 1. pab now ramped over 60 ns, but pa rose in 15 ns and
   the nmos of S2 shorted the plates alone.
3. The same devices at l = 8 (pa) and l = 4 (pab): the short takes 100 to
   180 ns after phase 2 starts, and the probe's least folding current at ff,
   gain 1 rose to 30.4 %. Taken. Every settle row was met at every corner
   (``signoff sim signoff/gainstage.toml settle --samples 0``): folding at
   least 29.3 % at gains 1 and 2, 29.9 % at the PPG setting, 43.7 % at
   gain 4. The short starts later, so settling grew by about 0.15 to 0.2 us:
   gain 4 at ss_hot 3.16 to 3.34 us (3.67 us with iref 10 % low), the PPG
   setting at ss_hot 1.64 to 1.76 us (1.93 us with iref 10 % low). The
   ramps come from the bias, which follows iref, so they keep their length
   over the corners, and in power-down both starving devices are off.

Centring the output common mode
-------------------------------

After the gain settings two rows had little room: the sampled common mode
(vocm_sampled, within 5 mV of vdd/2) at tt and the refresh error of gs_cmfb
alone (cmfb_error, within 5 mV) at ff. The aim was 1.5 mV of room in both at
every corner. The width of the pfet that joins Cr to vctl moves the two
figures the same way, so no width of it alone reaches the aim (see "Miscounts
of the sequencer in ngspice").

Each refresh leaves on the vctl-side plate of Cr the charge q0 that the vctl0
switches release as c1 falls, less the part qr of the channel of the vctl
switches that stays on that plate as c2 falls. The cell bench settles with
vctl (q0 - qr)/Cr above its target. In the stage Cr sits across Cc in phase 1,
so the same error enters the output common mode with the opposite sign, and the
part qv of the vctl switches' channel that stays on vctl moves it by a further
-qv/Cc in phase 2. A wider pfet at vctl raises qr and qv together and lowers
both figures. A wider pfet at vctl0 raises q0 alone, which raises the cell's
error and lowers the sampled common mode, so the two pfets together can set
both. The 1 um nfets at vctl and vctl0 were not changed.

``python3 tools/cm_sweep.py --variant VCTL,VCTL0`` redraws gs_cmfb with the
two pfet widths from a copy of ``layout/draw.tcl`` and runs the stage bench and
the cell's refresh bench on it, extracted, at the four corners with
``--samples 0`` (``tools/cm_sweep.toml``). A stage run costs about 200 CPU-s
a corner, a refresh run a few seconds, so the rows marked "not run" were run
with ``--no-stage``. Figures are tt / ss / ss_hot / ff, and the stage figure
of the 4 um pfet at vctl is the one recorded before the gain settings (same
bench), which moved it by 0.04 mV or less.

.. list-table::
   :header-rows: 1

   * - pfet at vctl, at vctl0 (um)
     - vocm_half_mv (stage)
     - vctl_error_mv (cell)
   * - 3, 1 (as drawn before)
     - 4.14 / -0.54 / -1.65 / 1.97
     - -2.81 / -2.16 / -2.49 / -4.40
   * - 2, 1
     - not run
     - -2.47 / -1.84 / -2.09 / -3.45
   * - 4, 1
     - 3.04 / -1.46 / -2.54 / -0.43
     - -3.37 / -2.57 / -2.93 / -5.46
   * - 3, 2
     - not run
     - -2.51 / -1.97 / -2.27 / -3.69
   * - 3, 3
     - not run
     - -2.20 / -1.75 / -2.01 / -2.97
   * - 3, 5
     - 3.21 / -0.96 / -2.20 / 0.21
     - -1.76 / -1.50 / -1.72 / -1.76
   * - 3, 7
     - 3.02 / -0.86 / -2.23 / -0.35
     - -1.47 / -1.32 / -1.52 / -0.77
   * - 3.5, 7 (kept)
     - 2.43 / -1.39 / -2.71 / -1.60
     - -1.69 / -1.51 / -1.71 / -1.24

From 3 to 4 um at vctl the sampled common mode moves by -1.10 / -0.91 / -0.87
/ -2.42 mV (both runs before the gain settings) and the cell's error by -0.56 /
-0.41 / -0.44 / -1.06 mV. From 1
to 7 um at vctl0 they move by -1.12 / -0.32 / -0.58 / -2.32 mV and +1.34 /
+0.84 / +0.98 / +3.63 mV. The pfet at vctl0 gives less per micron as it
widens (the sampled common mode at ss rose again from 5 to 7 um), so the last
step came from the pfet at vctl. With 3.5 and 7 um the stage's spread from tt
to ss_hot is 5.14 mV, against 5.79 mV before. Both figures lie inside 3.5 mV
at every corner, the sampled common mode by 0.79 mV at least (ss_hot) and the
cell's error by 1.79 mV (ss_hot). The gain at the 1 V step moved by 0.0002 or
less, the wake-up common mode (2.54 to 3.15 mV) by 0.12 mV or less and the
refresh ratio (0.378 to 0.408) by 0.005 or less. The common-mode step between the phases, which has no row, went from
-1.84 / 0.24 / 2.21 / 3.60 mV to -1.52 / 0.23 / 2.26 / 4.75 mV.

The rows before and after, from ``signoff sim signoff/gainstage.toml stage
--corner tt,ss,ss_hot,ff --samples 0 -j 2`` and ``signoff run
signoff/core.toml -j 2``:

================== ========================================== ==========================================
Row                Before (3 and 1 um)                        After (3.5 and 7 um)
================== ========================================== ==========================================
vocm_sampled (mV)  4.137 / -0.535 / -1.650 / 1.972            2.432 / -1.390 / -2.706 / -1.596
gain_step (V/V)    3.9941 / 3.9918 / 3.9852 / 3.9938          3.9941 / 3.9920 / 3.9853 / 3.9938
cmfb_error (mV)    -2.812 / -2.162 / -2.494 / -4.398          -1.692 / -1.508 / -1.711 / -1.235
cmfb_ratio         0.4015 / 0.3847 / 0.3811 / 0.4123          0.3971 / 0.3858 / 0.3784 / 0.4078
================== ========================================== ==========================================

The power-down current at ff rose from 7.98 to 8.61 nA against 100 nA, and
the active current moved by 0.01 uA or less.

The 7 um pfet sets the height of the pfet row, so gs_cmfb grows from 5646 to
6249 um2 (75.4 um wide, 82.9 um high). ``signoff run signoff/core.toml -j 2``
passes, with DRC, LVS and the planted layout fault, and the layout fault's
patch still applies.

Last step of the common-mode centring
-------------------------------------

The first clean-clone CI after the centring above (pfets of 3.5 um at vctl and
7 um at vctl0) left the PPG setting's sampled common mode at 5.18 mV at tt
against 5 mV (``ppg_vocm_sampled``), the CMFB loop still settling at the end of
its 2.45 us phase 2. The pfet at vctl went to 4 um, which lowers both figures
(``signoff sim signoff/gainstage.toml stage --samples 0`` with every ``--at``
key, and ``signoff run signoff/core.toml``):

=============================  =======  =======  =======  =======
Figure (mV)                    tt       ss       ss_hot   ff
=============================  =======  =======  =======  =======
vocm_half_mv, PPG setting      4.59              -3.49    1.67
vocm_half_mv, 100 kS/s         1.76              -3.28    -2.94
vctl_error_mv (core)           -1.96    -1.67    -1.89    -1.72
=============================  =======  =======  =======  =======

ss was not run in the stage bench by hand; the clean-clone CI gives it.

Settle bench step
-----------------

The settle bench's largest step went from 5 to 10 ns, which took its runs from
about 34 to about 22 CPU-s each. Against the same runs at 5 ns (ss_hot and ff,
every row's setting, ``signoff sim signoff/gainstage.toml settle --samples
0``) the settling times moved by 0.2 % or less (3.336 to 3.341 us at ss_hot,
1.932 to 1.936 us for the PPG setting with the reference 10 % low), the step's
gain error by 0.004 points, and the least folding current, a dip some 40 ns
wide that the steps sample, by up to 1.6 points (29.9 to 30.7 % for the PPG
setting at ff).

Offset and THD after the S2 ramps and the CMFB switches
--------------------------------------------------------

The offset row at gain 4 rose from 1.805 mV to 2.116 mV sigma (30 samples,
tt, offset bench) between the gain settings' first cut and the clean-clone
run that followed the S2 gate ramps and the CMFB switch sizes, and THD at
gain 1 fell from -83.3 to -75.1 dB (``make modes``). Both changes came in
together and were not run apart, so the share of each is not known. Both
figures stay inside their rows (3 mV at gain 4, -60 dB at gain 4's THD row);
gain 1's offset sigma of 4.09 mV is larger than the specification's 3 mV,
which is judged at gain 4 only.

Open figures
------------

The stretch noise row is missed: 124.7 uVrms against 100 uVrms at tt, of
which 92.4 uV is the OTA's and 83.7 uV the sampled kT/C (noise bench, tt,
gs_ota and gs_cmfb extracted, ``signoff run signoff/gainstage.toml``). It was
119.8 uV (85.8 uV of the OTA) before Cr left the outputs in phase 2 (see
"Settling margin at slow and hot"): the lighter load in phase 2 widens the
bandwidth over which the OTA's noise is integrated. The three attempts of
"Noise of the folding and load devices" show it out of reach within the
headroom of the output stacks at ss_hot.

Drawing gs_caps
---------------

gs_caps is drawn by ``layout/gs_caps.tcl`` as one row of twelve units a side,
with the p row above the n row and a row of twelve dummies beyond each. Each
active row reads ``D C B A C F1 F2 C A B C D`` from west to east, so groups
A, B and C and the pair F1 and F2 are centred on the row. Gain 8's Cf is F1
alone and sits half a pitch off the centre. It was kept as one whole unit
rather than two half units, because half units have another ratio of edge to
area and would give the ratios an error of their own, which the ratio rows
would then see.

The generator puts the bottom plate's via3 strip on one side of the unit.
Every second unit is flipped east to west, so that strips face strips and top
plates face top plates across each gap. The summing nets leave the top plates
on metal4 stubs for metal3 tracks above each row, behind a vss shield on
metal3 beside the plates. The driven nets leave the bottom plates on metal3
stubs for metal2 tracks on the side between the two rows. The summing and
driven wiring therefore never cross. The dummies tie both plates to vss, and
the cell has its own substrate tap under the middle vss tracks. Without that
tap, Magic extracted the bottom plates' substrate capacitance to a floating
``untied_substrate`` node. The cell gained a ``vss`` port for the dummies,
the shield and the tap.

Unit size
~~~~~~~~~

With 11.03 um sides (0.25 pF in the model), each extracted unit measured
261.5 fF between its plates. The extraction adds about 11.5 fF from the
capm edge to the bottom plate on top of the model's own perimeter term, the
same on every unit within 0.1 fF. That is 4.6 % more Cs and Cf than the
schematic. Run on the schematic of the other leaves
(``signoff sim signoff/gainstage.toml settle --corner ss_hot --at gain=2
--at iref=1.215u,1.35u --at period=5u --samples 0``), it raised the PPG
setting's settling with the reference 10 % low from 1.94 to 1.98 us against
its 2 us row. The unit went to 10.78 um sides (0.239 pF in the model), so
that a drawn unit simulates as 250.0 fF, as planned.

Ratio rows
~~~~~~~~~~

``bench/caps_ratio.sp`` holds one copy of the extracted array for each gain
setting and side. It drives the summing node in an ac run and reads the
currents of the enabled bottom plates and of the outputs on both sides. The
differential ratio takes the other side's plates with a minus sign. At the
first cut, one flipped unit of the n row sat unflipped, because ``getcell``
takes one orientation word and read ``h v`` as ``v``. That put F1n's bottom
strip beside F2n's top plate, 0.43 fF more Cf on the n side, and gain 1's
ratio error went to -0.079 %. Rotating by 180 degrees fixed it. 
The summing node's parasitic at gain 2, everything on topp, topbp and topfp
other than their own plates, first came to 37.5 fF (sum of the extracted
capacitors by net pair, ``signoff extract signoff/core.toml gs_caps``). Of
that, 15.3 fF lay between topp and the shield and substrate and 9.1 fF
between topbp and the idle topcp beside it, with every summing track running
the whole row to a port at its west end. Each summing track now spans only
its own units, the tracks run at a 1.6 um pitch, and topcp's track is the
outermost, 3 um from topbp's. The parasitic at gain 2 fell to 19.5 fF
(12.9 fF at gain 1, 31.3 fF at gain 4, tt). The PPG setting's settling at
ss_hot with the reference 10 % low went from 1.984 to 1.971 us against
1.936 us with the schematic array (the other three leaves still schematic).

Layout of gs_switch
-------------------

gs_switch is drawn by ``layout/gs_switch.tcl`` in eight rows from the kit's
device generators, with the p side on the left and its mirror image, the n
side, on the right. From the bottom up:

===================  ======  ============================================


Row                  Type    Devices, left to right
===================  ======  ==========================================================
S3 pfets             pfet    S3 of each side
summing node         nfet    top-plate series gates f, c, b and S3 of the p side, mirrored
top-plate clamps     nfet    clamps of the f, c and b top plates, mirrored
bottom-plate clamps  nfet    clamps of the c and b bottom plates, mirrored
large nfets          nfet    dummy, group c, group b, S1, two halves of S2, mirrored, dummy
large pfets          pfet    as the large nfets
S4 pfet              pfet    dummy, two halves of S4, dummy
S4 nfet              nfet    dummy, two halves of S4, dummy
===================  ======  ==========================================================

The summing-node rows sit at one end and S4 at the other, so topp, topn and
the top-plate nets of the groups are separated from inp, inn, outp and outn by
at least the bottom-plate clamp row (the extracted coupling between them is
below 0.01 fF). S2 and S4 join the two sides, so each is drawn as two
single-finger halves of 5 um on the axis, turned so that the two halves are
mirror images of each other. The schematic's w = 10 nf = 2 matches them in
LVS. The S/D and gate tracks are on metal 2, and the vertical wiring is on
metal 3 columns at a 1.2 um pitch over the rows, mirrored about the axis. Nets
whose rows do not overlap share a column (topp, botp and outp at -1.2 um).
vcmi runs on the axis, and vss and vdd, pr and prb have a column on each
side. Every port is labelled on its metal 3 column in the top cell. The rows
and the fill keep-out are written as for gs_ota and gs_cmfb.

The cell is 24.6 by 73.3 um (1803 um2) with 258 fF of extracted wiring.
``signoff run signoff/core.toml -j 2`` ends in SIGNOFF PASS (Magic and
KLayout DRC clean, netgen LVS matched with no property errors).

The cell's row in the core configuration reads the on-resistance of S1, S2,
S4 and the bottom-plate group gates at vdd/2, the input common mode, with
5 mV across each closed gate (``bench/switch_ron.sp``). Figures in kOhm, from
``signoff sim signoff/core.toml switch_ron --corner C``, with ``--schematic``
for the schematic:

=====================================  =====  =====  ======  =====
Figure                                 tt     ss     ss_hot  ff
=====================================  =====  =====  ======  =====
Largest at vdd/2, extracted (row)      0.803  8.17   3.12    0.291
Largest at vdd/2, schematic            0.803  7.92   3.05    0.292
S1 peak over vdd/2 +-0.125 V, extr.    1.81   29.5   4.91    0.461
S1 peak over vdd/2 +-0.125 V, schem.   1.81   28.8   4.84    0.465
=====================================  =====  =====  ======  =====

The four switches give the same figure at vdd/2, because they have the same
size. The extraction has no wire resistance, and its devices are single
fingers of 5 um. The kit's models do not give two 5 um fingers the current of
one w = 10 nf = 2 device (the nfet alone at ss, 0 C and 0.81 V: 8.4 against
5.7 kOhm), so schematic and extraction differ by 3 % at ss. The transmission gates have a narrow
dead zone just above vdd/2 at ss, 0 C, where both devices are near threshold.
S1 and the group gates reach 29.5 kOhm at about vdd/2 + 0.1 V there, which
the 1 V step at gain 4 (vdd/2 +-0.125 V at the inputs) passes through. The
row is held at vdd/2 as the architecture sizes these switches, and the peak
is printed without a limit (``ron_s1_swing_gain4_kohm``). With 2 pF it is a
time constant of 59 ns against a sampling phase of about 4.9 us. The
gainstage configuration's switch row, now on the extracted cell, gives 0.832,
8.31, 3.31 and 0.319 kOhm (tt, ss, ss_hot, ff), unchanged, because its
largest figure is the CMFB path.

With gs_switch extracted in the gainstage configuration, the settle rows move
as below (``signoff sim signoff/gainstage.toml settle --corner C --samples 0
-j 2``, the schematic columns from the same command before the layout key was
added).

=========================================  ==========  ==========  ==========  ==========
Figure                                     tt, schem.  tt, extr.   ss_hot,     ss_hot,
                                                                   schem.      extr.
=========================================  ==========  ==========  ==========  ==========
Settling of the 1 V step, gain 4 (us)      2.808       2.860       3.341       3.397
Step gain error, gain 4 (%)                -0.146      -0.117      -0.361      -0.334
Least folding current, gain 4 (%)          43.1        45.2        49.2        50.2
Settling with iref 0.9 uA (us)             3.105       3.163       3.674       3.736
PPG setting, settling (us)                 1.470       1.504       1.764       1.801
PPG setting, settling, iref 1.215 uA (us)  1.624       1.662       1.936       1.976
PPG setting, least folding current (%)     32.7        35.4        39.0        40.7
Gains 1 and 2, settling (us)               1.52, 1.95  1.56, 2.00  1.77, 2.30  1.80, 2.35
Gain 8, settling (us)                      4.906       4.978       5.733       5.807
=========================================  ==========  ==========  ==========  ==========

The extraction adds about 5 fF of wiring to each summing node (topp 5.14 fF,
topn 4.90 fF) and 3.7 to 4.8 fF to each group top plate, and every settling
time grows by 1.3 to 2.4 %. The PPG setting with the reference 10 % low keeps a
margin of 24 ns against its 2 us at ss_hot.

Failed attempts:

- Magic and KLayout flagged the metal 1 minimum area (met1.6) on the dummies
  of the large rows. The generator draws a gate contact below and above each
  single-finger gate, and the dummy's tie to the tap covers the upper one only.
  The tie now reaches down over the lower contact.
- LVS found 12 floating gates, one in each two-finger device. For gates
  shorter than 0.26 um the generator puts the contacts of alternate fingers
  below and above the device, and ``place_row`` joins the upper contacts only.
  The lower contact of the first finger is now brought round the outer side of
  each device to the upper gate strap in metal 1.
- The first extracted settle run at tt gave a step gain error of +0.077 %
  against -0.146 % on the schematic, an output offset of about 2.2 mV. pr had
  its column on the left and prb on the right, so the tracks that reach them
  coupled pr into topp and the p-side top plates (0.21 fF against 0.11 fF at
  topp) and prb into topn (0.25 fF against 0.15 fF), and S3's opening injected
  unequal charge. With a pr and a prb column on each side the couplings agree
  within 0.03 fF and the step gain error is -0.117 %.

Not done: each pair of p and n tracks in a row is on two levels 0.6 um apart,
which leaves topp with 0.24 fF more wiring than topn, mostly to vss. Shared
levels would need a row procedure of their own. Settling at ss and ff and the
stage, loop, offset and noise benches were not run with the extracted cell.
=======
gs_phase layout
---------------

gs_phase is drawn as logic by its own Magic script. Each gate's nfets sit side
by side in an nfet row with a p+ tap strip above, and its pfets in the next row,
in an n-well with an n+ tap strip. No diffusion is shared, each device is one
finger of its schematic size, and the four l = 10 um pull-downs of d1 stay four
devices in series. From the bottom up the rows hold the gain decoder, the d1
pull-downs (two rows), the input gates (pdb, a1, a2, r0, p2, c1i, d1 and a1d),
the drivers of c1 and c2, the drivers of pr and ps, and at the top the drivers
of pa and pab with their starved ramps.

Each row has a metal2 track for every source and drain net below the devices
and one for every gate net above them, as in the shared row procedure, with a
length for each device. A net that leaves its row, or has both kinds of track in
one row, gets a metal3 column. Nets whose rows do not overlap share a column,
and each net takes the free column nearest its devices. pa and pab keep the
columns beside theirs empty, so the cell is four columns wider than its busiest
row needs.

=============================================================  =====  ======
Pins                                                           Edge   Layer
=============================================================  =====  ======
ps psb pa pab pr prb c1 c1b c2 c2b enb enbb enc encb enf enfb  north  metal3
phi1 phi2 pd cfrst gain1 gain0 vbp vbn                         west   metal2
vdd vss                                                        south  metal3
=============================================================  =====  ======

The outputs face gs_switch and gs_cmfb. Each input is labelled on the gate
track of the first row that uses it. The cell is 32.3 um wide and 137.4 um high
(4436 um2) and passes Magic's and KLayout's DRC and netgen's LVS with no
property errors (``signoff run signoff/core.toml --only drc,lvs``). A fill
keep-out covers the whole cell in ``build/layout/gs_phase_keepout.gds``.

The row on the cell alone (phase_edges bench) drives phi1 and phi2 at 100 kHz
with 50 ns gaps, releases pd at 1 us and cfrst after the second phi1 rise, holds
gain 4, makes vbp and vbn from kit diodes as the OTA bench does, and loads each
output with kit devices of the sizes that it drives in gs_switch and gs_cmfb.
Both figures are taken at the end of the second phase 1. A gate within 10 % of
vdd of its off rail leaves every device of its switch off for any plate voltage,
so both figures are lower bounds and both floors are 0 ns. pa rise (10 to 90 %)
is printed only. Figures in ns, schematic (``signoff sim signoff/core.toml
phase_edges --schematic -j 2``) against extracted (the same without
``--schematic``):

==================  ============  ============  ============  ============
Figure              tt            ss            ss_hot        ff
==================  ============  ============  ============  ============
S1 off to S2 on     51.6 / 33.6   46.6 / 22.2   47.9 / 22.6   55.0 / 38.6
S3 off to S1        3.7 / 15.8    6.0 / 27.1    6.1 / 26.7    2.6 / 10.8
ps after pr         4.3 / 17.1    6.8 / 28.8    6.9 / 28.5    3.1 / 11.9
pa rise             137 / 194     110 / 156     149 / 210     167 / 237
==================  ============  ============  ============  ============

The wiring of d1 (8.4 fF extracted, where the schematic carried a 2 fF
estimate) slows its weak pull-down, so ps falls 12 to 29 ns after pr instead of
3 to 7 ns. This is longer than the 10 ns that the architecture gives, but S1 is
off 22 ns before S2 can conduct at ss.

With gs_phase extracted in the stage (``signoff sim signoff/gainstage.toml
settle --samples 0 -j 2`` at tt and ss_hot), the slower S2 ramps add 40 to
80 ns to every settling time and raise the least folding current. Before is
gs_phase from its schematic, at ss_hot from the results tables of the project
overview:

==================================  ===============  ===============
Figure (us, %)                      tt               ss_hot
==================================  ===============  ===============
settle_us, gain 4                   2.808 / 2.861    3.34 / 3.411
fold_min_pct, gain 4                43.1 / 46.3      49.2 / 50.4
settle_us, iref 0.9 uA              3.105 / 3.160    3.67 / 3.747
settle_us, PPG setting              1.470 / 1.509    1.76 / 1.817
settle_us, PPG, iref 1.215 uA       1.624 / 1.663    1.94 / 1.9905
fold_min_pct, PPG setting           32.7 / 38.8      39.0 / 42.2
settle_us, gains 1 and 2            1.519, 1.954 /   1.77, 2.30 /
                                    1.535, 1.994     1.795, 2.360
settle_us, gain 8                   4.906 / 4.965    5.73 / 5.802
==================================  ===============  ===============

The PPG setting with the reference 10 % low keeps 9.5 ns of its 2 us at
ss_hot. Three drawings came before this one:

- The first had the decoder at the top, every input on a metal3 column from
  the lower edge, and the c1 and c2 drivers in the pa rows. It passed DRC and
  LVS at once, but its wiring put 19 fF on d1 and 12.6 fF on pa, so ps fell 17
  to 41 ns after pr and pa rose in 272 to 401 ns. a1d moved into the input rows
  so that d1 stays in two rows, d1 went next to the rails in the track order,
  and each column went near its devices: 11.5 fF on d1, 6.9 fF on pa.
- Empty columns beside d1 took its column away from its devices and raised d1
  to 18.6 fF, so only pa and pab have them.
- With pa at 6.9 fF and pab at 10.1 fF the PPG setting with the reference
  10 % low settled in 2.012 us at ss_hot, against 2 us. Grounded capacitors on
  the schematic showed why: 6.6 fF on pa alone added 2 ns and 10 fF on pab
  alone 24 ns, but both together 99 ns, because S2 closes late only when both
  of its gates are late. The vbp and vbn columns also ran the height of the
  cell beside a1 (4.1 fF to each) and pax, so every phase edge kicked the
  OTA's bias. The inputs now enter on their gate tracks at the western edge,
  vbp and vbn last in their rows beside r0, which is static, and the c1 and c2
  drivers have rows of their own, so the pa and pab rows are short. pa has
  4.8 fF, pab 5.5 fF, and vbp and vbn under 0.5 fF to any switching net.

The schematic is unchanged apart from its wire-load estimates. The pa and pab
ramps were not retuned for the extracted load, nor was the d1 pull-down
shortened to bring ps back to about 10 ns, since both would change the long
devices. The settle bench ran at tt and ss_hot only, and the stage, loop, thd,
offset, noise, levels and model benches and the mismatch rows were not rerun
with gs_phase extracted.
=======
Layout of gs_bias
-----------------

gs_bias is drawn by ``layout/gs_bias.tcl`` on the procedures of
``layout/lib.tcl``, from the kit's MOS and res_high_po generators, with every
device size of the schematic. Each row is written as a pattern of letters, one
letter a unit, so that a finger is turned into a dummy, or a dummy into a
finger, by changing one letter. The rows, from the bottom up:

============ ========================================= ==========================================
Row          Devices                                   Arrangement
============ ========================================= ==========================================
ladder       the twenty cm ladder segments             side by side along x, a dummy at each end
nb           vbnc diode, 0.7/20                        alone
nswitch      n-side power-down switches and clamps     tracks below the devices
master       master diode (4 of 2.5/10) and its        ``- R R P B R R -``, the copies in the
             copies into the vbp and vbpc references   middle
fold         vbn reference and the replica's folding   ``- F Q -``
             finger, 5/10
ncas         their cascodes, 6.75/1 and 4.5/1          ``= f q -``
input        replica input, 10/1                       own well on rtail, tapped above and below
cascode      cascodes on vbpc of the vbp fingers       ``- a c e k t l =``, in the order of the row
                                                       above
mirror       vbp fingers, 1.25/5: the vbp diode A,     ``- A C E C T C L L -``
             the vbn reference C, the vbnc feed E,
             the replica's tail T and load L
pb           vbpc diode, 0.84/15                       alone
pswitch      p-side switches, clamps, ladder switch    tracks below the devices
============ ========================================= ==========================================

The replica sits in the rows of the devices it copies: its folding finger
beside the vbn reference, its cascodes in the cascode rows, and its tail and
load fingers among the vbp fingers. The ladder's segments are one instance of
the res_high_po_0p35 generator (w 0.35, l 96, 22 bars at its own pitch of
0.83 um) turned to run along x. Metal1 joins the segments' ends in turn, so
that vcmi, vcmo and the top of the ladder come out at the west end. The two
dummy bars and the vss end of the first segment go to the p+ ring around the
ladder. Every port is labelled on its metal3 spine in the top cell, and the
fill keep-out covers the rows and the ladder (``build/layout/gs_bias_keepout.gds``).

The cell is 127.8 um by 112.2 um (``gs_bias.area_um2`` = 14336) and its
extracted wiring is 681 fF, of which 78 fF is on iref and 40 to 68 fF on each
bias line. The ladder's length sets the width, and the long master and
folding fingers most of the height. Its schematic lost its wire-load
estimates, and signoff/gainstage.toml simulates the extracted layout.

Magic extracts each segment as ``sky130_fd_pr__res_high_po_0p35 l=96``, which
the kit defines as ``sky130_fd_pr__res_high_po`` with w = 0.35 and the same l,
so the extracted ladder simulates the schematic's model and size. netgen merges
the series segments between taps (10, 8 and 2 of them) in both netlists and
matches them. One segment alone in ngspice 45 (``.noise`` at 1 kHz and 27 C,
a deck outside the project) makes 39.52 nV/sqrt(Hz), the thermal noise of an
ideal resistor of its 94.24 kOhm. The kit's ``isnoisy=0`` on the segment's models is an unknown
parameter to ngspice, which ignores it.

The cell's rows in signoff/core.toml come from ``bench/bias_mirror.sp``,
which feeds 1 uA into iref and mirrors the cell's lines into one tail finger of gs_ota (1.25/5 under a 2.5/1 cascode on vbp and vbpc,
its drain held at the replica's tail node, which is the OTA's at rest) and one
folding finger (5/10 under a 9/1 cascode on vbn and vbnc, its drain at vdd/2).
Their currents are compared with iref/4 and 3 iref/4. It then raises pd and
reads each bias line against its clamp rail, and the ladder's middle tap
against vss. From ``signoff run signoff/core.toml -j 2`` (extracted; the
schematic gives the same figures to five digits):

=========================  ===========  ========  ========  ========  ========
Row                        Limit        tt        ss        ss_hot    ff
=========================  ===========  ========  ========  ========  ========
Tail copy error (%)        -2 to 2      0.258     -0.887    -0.223    1.276
Folding copy error (%)     -2 to 2      0.178     -0.998    -0.319    1.235
vdd - vbp, pd (mV)         -5 to 5      2.1e-5    2.4e-5    3.6e-5    3.2e-5
vdd - vbpc, pd (mV)        -5 to 5      2.1e-5    2.4e-5    3.6e-5    3.2e-5
vdd - vctl0, pd (mV)       -5 to 5      2.0e-5    2.4e-5    3.8e-5    3.3e-5
vbn, pd (mV)               -5 to 5      1.0e-5    9.6e-6    1.4e-5    1.3e-5
vbnc, pd (mV)              -5 to 5      5.0e-6    4.8e-6    6.9e-6    6.3e-6
vcmo, pd (mV)              -5 to 5      0.0020    0.0018    0.0022    0.0028
=========================  ===========  ========  ========  ========  ========

The cell draws 3.18 uA from vdd at tt (2.98 to 3.41 uA over the corners), of
which about 1 uA is the ladder, and 0.02 to 0.03 nA in power-down with iref
still flowing through the master diode. The bench lists its power-down
figures in ``as_printed``, since they lie far under their limits.

With gs_bias extracted in every bench of signoff/gainstage.toml, the settle
and stage benches were run at tt (``signoff sim signoff/gainstage.toml settle
--corner tt --samples 0 -j 2``, the same for the stage bench, and both on the
commit before the drawing). Settling times, gains, the active current and the
wake-up times moved by 0.1 % or less. The figures that moved more, every one
inside its row:

=============================================  ===========  ==========
Figure at tt                                   Schematic    Extracted
=============================================  ===========  ==========
fold_min_pct, gain 4                           43.13        43.00
fold_min_pct, gain 4, iref 0.9 uA              42.74        42.50
fold_min_pct, gain 8                           62.96        63.70
fold_min_pct, PPG setting                      32.71        32.63
wake_vod_pct                                   0.0030       0.00038
wake_vocm_mv                                   3.18         3.55
vocm_half_mv                                   1.761        1.768
wake_vod_pct, PPG setting                      0.00045      0.00068
wake_vocm_mv, PPG setting                      3.10         3.23
vocm_half_mv, PPG setting                      4.591        4.581
gain_change_pct                                0.0028       0.00085
ipd_na                                         1.88         1.83
=============================================  ===========  ==========

The model bench at tt gives gbw_mhz 2.5676 and slew_v_per_us 1.7169,
against 2.5676 and 1.7149 with the schematic.

The planted faults on gs_bias now patch both the schematic and the layout
script, and their entries build the layout, since no bench simulates the
schematic of a drawn cell. ``fold_two_fingers`` turns the third vbn reference
finger of the mirror row and its 1.25/1 cascode finger into dummies, and
``vbp_two_fingers`` turns the dummy beside the vbp diode, at the west end of
the mirror row, into a second finger. Both patched copies pass DRC and LVS
(``signoff run signoff/core.toml --only drc,lvs -j 2``). At tt:

==============  ==========  ==================  ==================
Figure at tt    Unpatched   fold_two_fingers    vbp_two_fingers
==============  ==========  ==================  ==================
settle_us       2.8076      2.8098              5.3995, fails
fold_min_pct    43.00       5.68, fails         41.16
gbw_mhz         2.5676      2.5710              1.3090
slew_v_per_us   1.7169      1.7257              0.9311
==============  ==========  ==================  ==================

Three attempts failed on the way:

- The first LVS refused the schematic's wire-load capacitors as ideal
  elements. They were removed, as the extraction now gives the wiring.
- The vbp fault was first drawn as the diode's unit with two fingers. In a
  row whose tracks lie below the devices, ``place_row`` jogs every inner
  source or drain contact 0.45 um to the east and down, across the lower gate
  contact of the next finger. The shared drain therefore shorted pa to vbp,
  and LVS found 21 nets against the schematic's 22. The diode now sits at the end of its row with one finger, and the fault turns
  its neighbouring dummy into a finger. Units of several fingers are kept out
  of such rows.
- The bench first held the tail finger's drain at vdd/10 + 0.55 V (0.73 V at
  tt), 0.37 V under the OTA's tail node, which the replica puts at 1.10 V. It
  now follows the replica's tail node.

Not done: mismatch samples of the bias row (the rows are nominal), gradients
across the rows (the interdigitation is judged by position only), the stage
bench at ss, ss_hot and ff with gs_bias extracted, and the settle bench at
corners other than tt. The cell has no LEF yet.

PPG setting's settling with every leaf drawn
--------------------------------------------

Each drawn leaf added to the settling of the PPG setting with the reference
10 % low at ss_hot, the row with the least room (1.936 us against 2 us with the
four leaves schematic): gs_caps about 35 ns (its summing-node parasitic), gs_switch
40 ns and gs_phase 55 ns, whose wiring on pa and pab slowed the starved S2 gate
ramps from about 140 to about 200 ns (10 to 90 % at tt). With gs_caps,
gs_switch and gs_phase extracted it settled in 2.069 us and missed the row.

The ramps' starving devices (xpar, a 0.42 um pfet on vbp, and xpabr, a 0.42 um
nfet on vbn) were shortened, with the layout script and the schematic changed
together. Each trial ran ``signoff sim signoff/gainstage.toml settle`` at
ss_hot for the PPG setting (reference 1.215 and 1.35 uA) and at ss, ff and
ss_hot for gains 1 and 2 at 100 kS/s, whose folding current the ramps were
made slow for:

==============  =====================  ================  =============================
xpar / xpabr    PPG, 1.215 uA, ss_hot  PPG, 1.35 uA      Least folding current,
length (um)     (us)                   (us)              gains 1 and 2 (%)
==============  =====================  ================  =============================
8 / 4           2.069                  1.887             39.1 (ff, gain 2)
5 / 2.5         1.993                  1.818             31.5 (ss, gain 1)
4 / 2           1.966                  1.794             26.5 (ss, gain 1)
3 / 1.5         1.935                  1.766             18.6 (ss, gain 1), missed
==============  =====================  ================  =============================

4 and 2 um were taken. The ramps now rise in 90 to 125 ns (10 to 90 %,
phase_edges bench, extracted), and with gs_bias drawn too the PPG setting with
the reference 10 % low settles in 1.967 us at ss_hot. A higher PPG reference
would buy more, but the gain at the 1 V step at ss_hot (-0.44 % against
-0.5 %) falls with the current, as the review of the modes plan found, so the
reference stays at 1.35 uA.

Output common mode with every leaf drawn
----------------------------------------

The first clean-clone CI with every leaf drawn (commit 4032876) failed one row:
the PPG setting's sampled output common mode was 6.81 mV at tt against 5 mV
(``ppg_vocm_sampled``). Both sampled common-mode rows had moved up by 2.2 to
3.1 mV at every corner against the run with four leaves schematic
(gain 4: 4.04 / 1.10 / -0.89 / -0.10 mV, PPG setting: 6.81 / 1.68 / -1.21 /
4.47 mV at tt / ss / ss_hot / ff).

Stage runs of the PPG setting at tt (``signoff sim signoff/gainstage.toml
stage --corner tt`` with every ``--at`` key) placed the cause in gs_phase: with
gs_phase from its schematic (no wire loads) the figure was 4.53 mV, and with the
S2 ramps back at 8 and 4 um it stayed at 6.74 mV. Lumped capacitors of the
extracted size on the schematic's nets moved it by +0.44 mV (the CMFB clocks),
+0.62 mV (pr, ps and their inner nets), -0.21 mV (pa, pab and theirs) and
+0.02 mV (static nets), 0.87 mV together, so most of the shift comes from the
couplings of the drawn cell rather than the load on each net.

Attempts:

1. The pfet at vctl in gs_cmfb, the knob of "Centring the output common mode",
   moves ff about twice as far as tt. At 5 um the PPG setting stayed at
   5.71 mV at tt; at 6 um it reached 4.62 mV while gain 4 fell to -4.88 mV at
   ff. Neither was taken.
2. A trim segment of the ladder's own resistor, 5.3 um long, between the
   ladder's top and its switch lowers vcmo by a share of vdd (about 2.9 mV at
   tt), the same at every corner because it tracks the ladder. Taken: the
   sampled common mode is 1.16 / -1.34 / -3.17 / -3.29 mV at gain 4 and
   3.95 / -0.80 / -3.31 / 1.27 mV for the PPG setting (stage bench, every
   leaf extracted), at least 1.05 mV inside the row at every corner.

gs_bias grew from 14336 to 14873 um2 for the trim segment and its wiring, and
``signoff run signoff/core.toml`` passes with it.

CI time with every leaf drawn
-----------------------------

The first clean-clone CI with every leaf drawn (commit 4032876, 8 cores, empty
HOME) took 1289 s, its spec phase 1183 s against 898 s before. Its runs added
up to 153 CPU-minutes against 116.5: the stage bench's nine runs went from
38.5 to 55.8 CPU-minutes (longest 411 s) and the settle bench's 118 runs from
38.5 to 49.8, because the extracted leaves, gs_phase most, add nodes that
switch every period. In both runs the drawn cells' configuration, core.toml,
ran on two cores beside the models configuration instead of after it, as the
Makefile now has it.

ngspice 45 solves with Sparse 1.3 unless told otherwise. One settle run at tt
took 24.0 s with it and 19.2 s with KLU, and one stage run 269 s and 221 s,
with the same figures to five or more digits (the power-down current asleep at
the operating point, a few pA, differed in the third). The transient decks
(settle, stage, levels, offset, thd and sequencer_edges) now set ``.option
klu``; the noise deck keeps Sparse, since KLU breaks ``.noise``. The planted
sequencer fault was rebased on the deck's new lines.

The second clean-clone CI (commit a11410e, with KLU and the ladder's trim)
ended in SIGNOFF PASS on both configurations in 1069 s (spec phase 973 s,
faults 58 s). CPU time and span of each bench, from the times of its run
folders' files:

=================  ====  =========  =====  =====  ===========
Bench              Runs  CPU-min    Start  End    Longest (s)
=================  ====  =========  =====  =====  ===========
stage              9     43.9       0      579    340
settle             118   39.3       0      757    35
sequencer_edges    48    19.0       738    900    47
levels             16    7.9        511    968    48
offset             30    6.8        33     174    21
thd                1     4.0        32     272    240
model              1     3.0        171    348    178
flow               1     1.1        174    240    66
loop, noise,       10    0.4
sequencer, switch
Total                    125.5
=================  ====  =========  =====  =====  ===========

A third clean-clone run, on commit 6610912 with the same circuits and benches
and only documents and the mismatch tool changed, also ended in SIGNOFF PASS
on both configurations, in 1180 s (spec phase 1078 s, faults 63 s). Its runs
took 139 CPU-minutes for the same work, each bench about a tenth slower than
in the run before, so the machine's speed alone moves the CI between about 18
and 20 minutes. The margin under 20 minutes is therefore small.

Sweeps with every leaf drawn
----------------------------

``make crossings`` ran with every leaf extracted and met all 85 figures. The
worst were a settling of 3.40 us (ss, 1.62 V, 70 C, passives high), a folding
current of 36.7 % (ss, 1.98 V, 0 C), phase margins of 89.0 and 91.6 deg and a
switch resistance of 8.31 kOhm (``doc/crossings.rst``).

``make mismatch`` first ran the stage bench at every setting that its rows
name, which gives each sample three run folders (gain 4, the PPG setting and
the gain change). The tool expects one, so it now pins the stage bench to the
specification's setting (gain 4, hold 4, 1 uA, 10 us). signoff then judges
every stage row at that setting, and the PPG wake-up row read missed there
(40 us against its 25 us at hold 5), which made the run exit 1. The tool now
names such rows in the table instead of counting the exit as a failed run,
when every sample printed its figures and every missed row belongs to another
setting. Over 300 samples the offset sigma is 1.908 mV (-6.12 to 4.99 mV), and
over 30 samples of the stage bench at tt the sampled output common mode has a
sigma of 11.1 mV (-22.4 to 23.1 mV, 18 samples outside 5 mV), against 10.0 mV
before the four leaves were drawn. The gain at the 1 V step spreads from 3.941
to 4.039 (four times each sample's offset), and every other figure stays inside
its row (``doc/mismatch.rst``).
