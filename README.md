# kahwake-gainstage

kahwake-gainstage is a power-gated switched-capacitor gain stage for SKY130
(sky130A, 1.8 V devices only). It drives the SAR ADC of a wearable ECG and PPG
patch chip with a differential gain of 4 at 100 kS/s, draws under 20 uA while
converting and sleeps below 100 nA between bursts. It is a hard macro with a
power-down pin and a wake-up of a programmed number of clock cycles, set by a
small SystemVerilog sequencer built from sky130_fd_sc_hd cells.

The amplifier is a fully differential PMOS-input folded-cascode OTA with a
switched-capacitor common-mode feedback. Its tail and folding sources mirror one
bias branch through cascoded mirrors, so the folding current keeps its budget
over process, supply and temperature. In power-down every bias line is clamped
to the rail that turns its devices off, and every switch phase is frozen at its
first gate, so only leakage flows.

```
                 +----------------------------------------------------------+
   iref -------->| gs_bias  vbp vbpc vbn vbnc vctl0 ------------+           |
                 |          vcmo, vcmi = vdd/10 --+             |           |
                 |                                v             v           |
   inp, inn ---->| gs_switch <---> gs_caps <---> gs_ota  ----+------------->|--> outp, outn
                 |  S1 S2 S3 S4    Cs groups,     ^          |  (2 pF load) |
                 |  mode switches  Cf units       | vctl     v              |
                 |     ^                        gs_cmfb <-- outputs         |
   phi1, phi2 -->| gs_phase --(ps pa pr, c1 c2)--> switches and CMFB        |
   pd, cfrst --->|  (gated by pd at the first gate)                         |
   gain[1:0] --->|  gain decoder --> mode switches                          |
                 +----------------------------------------------------------+
                       ^ pd, cfrst
   clk (phi1), rst_n,  |
   sleep, cycles ---> gs_sequencer (sky130_fd_sc_hd) ---> ready
```

The pins `gain[1:0]` select a gain of 1, 2, 4 or 8 and may change only while
pd is high. Gain 4 is the setting of the specification. The datasheet
(`doc/datasheet.rst`) gives the pins, the timing of the phases and of the
wake-up, the modes, the electrical characteristics over the corners, the model
and the layout.

## Results

The figures below come from `signoff run signoff/gainstage.toml` (run by
`make test`) in a clean clone. In every bench the six analog leaves (gs_ota,
gs_cmfb, gs_caps, gs_switch, gs_bias and gs_phase) are their layouts,
extracted with capacitance only. The wiring between the leaves is still the
estimate in gs_stage's schematic, and the sequencer's cells are the kit's
SPICE netlists, which is why signoff labels the stage bench's rows "met on the
schematic". Corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C), ss_hot (1.62 V,
70 C) and ff (1.98 V, 70 C), with the passives high at ss and ss_hot and low
at ff. The rows that moved when gs_caps, gs_switch, gs_bias and gs_phase were
drawn are compared with the run before, which had those four as schematics
with estimated wire loads, under "Schematic against extracted".

| Row (specification) | Limit | tt | ss | ss_hot | ff | Bench |
|---|---|---|---|---|---|---|
| Closed-loop gain | 3.98 to 4.02 V/V | 3.9972 | 3.9992 | 3.9980 | 3.9944 | stage |
| Active current, reference excluded | 20 uA at tt | 18.35 | 17.97 | 18.06 | 18.76 | stage |
| Power-down current, macro alone | 100 nA at ff | 1.8 | 1.5 | 2.1 | 8.4 | stage |
| Release of power-down to ready | 50 us | 40.0 | 40.0 | 40.0 | 40.0 | stage |
| Differential error at ready | 0.1 % | 0.0003 | 0.0043 | 0.0084 | 0.0006 | stage |
| Common-mode error at ready | 10 mV | 3.8 | 3.1 | 2.8 | 2.8 | stage |
| Settling of the 1 V step to 0.1 % | 4 us | 2.85 | 3.08 | 3.40 | 2.67 | settle |
| Least folding current, % of quiescent | 20 % | 41.2 | 44.7 | 46.2 | 44.1 | settle |
| Phase margin, differential loop | 60 deg | 89.3 | 90.9 | 90.0 | 89.1 | loop |
| Phase margin, CMFB loop | 50 deg | 92.0 | 92.1 | 92.2 | 91.8 | loop |
| THD, 1.2 Vpp differential, 64 samples | -60 dB at tt | -85.9 | | | | thd |
| Offset sigma, input-referred, 30 samples | 3 mV | 2.29 | | | | offset |
| Noise estimate, input-referred (stretch) | 100 uVrms at tt | 124.7, missed | | | | noise |
| Model against transistors, settled 1 V step | 2 mV at tt | 0.0016 | | | | model |
| SNDR on the model, 1024 samples (stretch) | 56 dB at tt | 58.75 | | | | model |

The project's own rows, from the same run:

| Row (project) | Limit | tt | ss | ss_hot | ff | Bench |
|---|---|---|---|---|---|---|
| Mid-rail switch resistance at vdd/2 | 10 kOhm | 0.83 | 8.31 | 3.31 | 0.32 | switch |
| Gain at the 1 V step (the burst) | 3.98 to 4.02 V/V | 3.9950 | 3.9940 | 3.9861 | 3.9930 | stage |
| Sampled output common mode against vdd/2 | -5 to 5 mV | 1.16 | -1.34 | -3.17 | -3.29 | stage |
| Settling with iref 10 % low (0.9 uA) | 4 us | 3.15 | 3.40 | 3.73 | 2.95 | settle |
| Settling, every one of 30 mismatch samples | 4 us | 2.67 to 3.00 | | 3.21 to 3.55 | | settle |
| Least folding current, every one of 30 samples | 20 % | 38.3 to 43.2 | | | | settle |
| Sequencer's gate netlist, miscounted wake-ups, holds of 2 to 4 (phi1 edges 2, 5, 10 ns) | 0 | 0 | 0 | 0 | 0 | sequencer_edges |
| Sequencer's gate netlist, miscounted wake-ups, hold of 1 (phi1 edges 2, 5, 10 ns) | 0 | 0 | 0 | 0 | 0 | sequencer_edges |
| PPG burst setting, release of power-down to ready, hold 5 | 25 us | 25.0 | 25.0 | 25.0 | 25.0 | stage |
| PPG burst setting, differential error at ready | 0.1 % | 0.0006 | 0.0081 | 0.0103 | 0.0003 | stage |
| PPG burst setting, common-mode error at ready | 10 mV | 3.39 | 3.63 | 4.05 | 2.27 | stage |
| PPG burst setting, sampled output common mode against vdd/2 | -5 to 5 mV | 3.95 | -0.80 | -3.31 | 1.27 | stage |
| PPG burst setting, settling of the 1 V step to 0.1 % | 2 us | 1.49 | 1.61 | 1.79 | 1.40 | settle |
| PPG burst setting, settling with iref 10 % low (1.215 uA) | 2 us | 1.64 | 1.77 | 1.97 | 1.54 | settle |
| PPG burst setting, settling, every one of 30 mismatch samples | 2 us | | | 1.71 to 1.92 | | settle |
| PPG burst setting, least folding current | 20 % | 28.3 | 31.7 | 34.2 | 30.8 | settle |
| PPG burst setting, gain error at the 1 V step | -0.5 to 0.5 % | -0.091 | -0.167 | -0.435 | -0.105 | settle |
| PPG burst setting, gain error over +-0.6 V of output | -0.5 to 0.5 % | -0.012 | 0.062 | -0.008 | -0.070 | levels |
| Gains 1 and 2 at 100 kS/s, settling of the 1 V step | 4 us | 1.53, 1.97 | 1.63, 2.11 | 1.78, 2.33 | 1.43, 1.85 | settle |
| Gains 1 and 2, least folding current | 20 % | 28.1, 27.2 | 26.5, 29.2 | 31.3, 32.6 | 29.2, 29.3 | settle |
| Gains 1 and 2, gain error over +-0.6 V of output | -0.5 to 0.5 % | -0.027, -0.035 | 0.023, 0.047 | -0.038, -0.031 | -0.055, -0.087 | levels |
| Gain 8 at 50 kS/s, settling of the 1 V step | 8 us | 5.02 | 5.31 | 5.85 | 4.76 | settle |
| Gain 8, least folding current | 20 % | 63.0 | 63.9 | 65.9 | 65.3 | settle |
| Gain 8, gain error over +-0.6 V of output | -0.5 to 0.5 % | -0.221 | -0.140 | -0.173 | -0.314 | levels |
| Gain pins moved from 4 to 2 asleep, first conversion after ready against the settled output | 0.1 % at tt | 0.0007 | | | | stage |

Each setting's gain at the 1 V output step is printed by the settle bench at
every corner (`step_gain_error_pct`): -0.09 to -0.20 % at gain 1, -0.10 to
-0.24 % at gain 2, -0.13 to -0.34 % at gain 4 and -0.29 to -0.64 % at gain 8
(tt to ss_hot). Gain 8 has no row on it; its gain over +-0.6 V of output is
held by the levels row.

### Schematic against extracted

The rows that moved when gs_caps, gs_switch, gs_bias and gs_phase were drawn,
tt / ss / ss_hot / ff. "Schematic" is the clean-clone sign-off run of commit
1aad454, with gs_ota and gs_cmfb extracted and the four other leaves as
schematics with estimated wire loads. "Extracted" is the run above, with every
leaf extracted. Between the two the S2 gate ramps were shortened and a trim
segment was added to the ladder, for the drawn gs_phase's wiring (design
notes, "PPG setting's settling with every leaf drawn" and "Output common mode
with every leaf drawn").

| Row | Schematic | Extracted |
|---|---|---|
| Closed-loop gain (V/V) | 3.9949 / 3.9953 / 3.9952 / 3.9942 | 3.9972 / 3.9992 / 3.9980 / 3.9944 |
| Gain at the 1 V step (V/V) | 3.9941 / 3.9923 / 3.9854 / 3.9938 | 3.9950 / 3.9940 / 3.9861 / 3.9930 |
| Active current at tt (uA) | 18.27 | 18.35 |
| Settling, gain 4 (us) | 2.81 / 3.03 / 3.34 / 2.61 | 2.85 / 3.08 / 3.40 / 2.67 |
| Settling, iref 0.9 uA (us) | 3.11 / 3.34 / 3.67 / 2.88 | 3.15 / 3.40 / 3.73 / 2.95 |
| Least folding current, gain 4 (%) | 43.1 / 46.8 / 49.2 / 44.0 | 41.2 / 44.7 / 46.2 / 44.1 |
| Sampled output common mode, gain 4 (mV) | 1.76 / -2.00 / -3.28 / -2.94 | 1.16 / -1.34 / -3.17 / -3.29 |
| Common-mode error at ready (mV) | 3.2 / 2.6 / 2.6 / 2.6 | 3.8 / 3.1 / 2.8 / 2.8 |
| Power-down current at ff (nA) | 8.6 | 8.4 |
| Differential error at ready (%) | 0.0030 / 0.0038 / 0.0079 / 0.0001 | 0.0003 / 0.0043 / 0.0084 / 0.0006 |
| Settling, 30 samples at tt and ss_hot (us) | 2.69 to 2.96, 3.21 to 3.51 | 2.67 to 3.00, 3.21 to 3.55 |
| Least folding current, 30 samples at tt (%) | 41.1 to 47.6 | 38.3 to 43.2 |
| THD at tt (dB) | -96.6 | -85.9 |
| Model against transistors at tt (mV) | 0.00085 | 0.0016 |
| Offset sigma at tt (mV) | 2.12 | 2.29 |
| PPG settling (us) | 1.47 / 1.59 / 1.76 / 1.37 | 1.49 / 1.61 / 1.79 / 1.40 |
| PPG settling, iref 1.215 uA (us) | 1.62 / 1.75 / 1.94 / 1.51 | 1.64 / 1.77 / 1.97 / 1.54 |
| PPG settling, 30 samples at ss_hot (us) | 1.69 to 1.85 | 1.71 to 1.92 |
| PPG least folding current (%) | 32.7 / 36.0 / 39.0 / 30.7 | 28.3 / 31.7 / 34.2 / 30.8 |
| PPG sampled output common mode (mV) | 4.59 / -1.35 / -3.49 / 1.67 | 3.95 / -0.80 / -3.31 / 1.27 |
| PPG common-mode error at ready (mV) | 3.10 / 3.47 / 3.87 / 2.01 | 3.39 / 3.63 / 4.05 / 2.27 |
| PPG differential error at ready (%) | 0.00045 / 0.0072 / 0.0098 / 0.00007 | 0.0006 / 0.0081 / 0.0103 / 0.0003 |
| PPG gain error at the 1 V step (%) | -0.093 / -0.186 / -0.430 / -0.093 | -0.091 / -0.167 / -0.435 / -0.105 |
| PPG gain error over +-0.6 V (%) | -0.068 / -0.068 / -0.069 / -0.082 | -0.012 / 0.062 / -0.008 / -0.070 |
| Gains 1 and 2, settling (us) | 1.52, 1.95 / 1.61, 2.09 / 1.77, 2.30 / 1.40, 1.81 | 1.53, 1.97 / 1.63, 2.11 / 1.78, 2.33 / 1.43, 1.85 |
| Gains 1 and 2, least folding current (%) | 32.5, 31.9 / 29.2, 33.5 / 35.3, 36.4 / 30.3, 29.5 | 28.1, 27.2 / 26.5, 29.2 / 31.3, 32.6 / 29.2, 29.3 |
| Gains 1 and 2, gain error over +-0.6 V (%) | -0.092, -0.095 / -0.059, -0.071 / -0.091, -0.083 / -0.071, -0.097 | -0.027, -0.035 / 0.023, 0.047 / -0.038, -0.031 / -0.055, -0.087 |
| Gain 8, settling (us) | 4.91 / 5.20 / 5.73 / 4.62 | 5.02 / 5.31 / 5.85 / 4.76 |
| Gain 8, gain error over +-0.6 V (%) | -0.237 / -0.217 / -0.221 / -0.268 | -0.221 / -0.140 / -0.173 / -0.314 |
| Gain change from 4 to 2 at tt (%) | 0.0028 | 0.0007 |

The noise estimate (124.7 uV), the phase margins, the wake-up times, the
switch resistance and the sequencer's rows moved by less than their last
printed digit.

### Modes

| Setting | Beta | Rate | iref | Current at tt | Charge per conversion | Settling, worst corner | Wake-up |
|---|---|---|---|---|---|---|---|
| gain 1 | 0.36 | 100 kS/s | 1 uA | as gain 4 | as gain 4 | 1.78 us | 40 us |
| gain 2 | 0.27 | 100 kS/s | 1 uA | as gain 4 | as gain 4 | 2.33 us | 40 us |
| gain 4 (the specification) | 0.17 | 100 kS/s | 1 uA | 18.35 uA | 183.5 pC | 3.40 us | 40 us |
| gain 8 | 0.095 | 50 kS/s | 1 uA | as gain 4 | about 367 pC, calculated | 5.85 us | 80 us at hold 4 |
| PPG burst, gain 2 | 0.27 | 200 kS/s | 1.35 uA | 24.51 uA | 122.6 pC | 1.79 us | 25 us at hold 5 |

Beta comes from the model bench's block runs at tt (the setting's capacitors
and the OTA's input capacitance), the current and charge from the stage bench,
and the settling from the settle bench, all in the same run. The gain pins
switch only capacitors and add no current, so gains 1, 2 and 8 draw the gain-4
current; the stage bench ran the current at gain 4 and at the PPG setting
only. Gain 8's wake-up is its hold of 4 periods at 50 kS/s, which no bench
ran. The input-referred offset, noise and THD of every setting are in
`doc/modes.rst` (`make modes`, tt), and gain 4 at lower rates in
`doc/rates.rst` (`make rates`). Both tables come from runs made before
gs_caps, gs_switch, gs_bias and gs_phase were drawn and were not rerun.

The stage bench also prints the common-mode step between the phases
(`vocm_step_mv`: -1.9, -1.3, 1.4 and 5.6 mV at tt, ss, ss_hot and ff). The
wake-up figures are the worse of two wake-ups in one run, the first from the
operating point asleep and the second after a burst and a 53 us sleep, both
with the default reset hold of 4 periods (cycles = 3). The stage bench and the
sequencer deck place a breakpoint every 50 ps across each phi1 edge while the
sequencer counts (and, in the stage bench, through the ten conversions after
each ready), so that ngspice cannot miscount the sequencer's flops (see the
design notes). The noise figure is an estimate from `.noise` in
the phase 2 state plus the sampled kT/C, because ngspice has no periodic noise
analysis and its devices are silent in transient. At tt the OTA gives 92.4 uV
of it and the kT/C 83.7 uV. The offset run uses 30 fixed-seed mismatch samples
(range -5.7 to 4.8 mV).

The logic rows come from the same run. They have no corner, because Icarus and
the flow's own slow and fast corners bear on them alone.

| Row (specification) | Limit | Figure | Bench |
|---|---|---|---|
| Sequencer testbench around the model, failed checks | 0 | 0 of 3475 | sequencer |
| Unknown outputs after reset, RTL and gate netlist | 0 | 0 | sequencer |
| Routing, antenna and DRC violations (KLayout, and Magic full DRC of the final GDS), stock OpenROAD flow | 0 | 0 | flow |
| Worst setup slack, slow and fast, 5 % derate, 5 us clock | 0 ns | 3998.06 | flow |
| Worst hold slack, slow and fast, 5 % derate, 5 us clock | 0 ns | 0.283 | flow |

The model's parameters come from block simulations at the same corner, and the
model bench runs at tt, where its rows are. `make linearity` runs it at every
corner and records the long records on the model in `doc/linearity.rst`.

The six drawn leaves are signed off on their own by `signoff run
signoff/core.toml` (SIGNOFF PASS): Magic and KLayout DRC clean, netgen LVS
matched, and rows on each cell alone with its extracted layout, from the same
clean-clone CI.

| Row (core) | Limit | tt | ss | ss_hot | ff | Bench |
|---|---|---|---|---|---|---|
| gs_ota open-loop gain, phase 2 load | 70 dB | 73.9 | 74.7 | 74.6 | 73.1 | ota_open_loop |
| gs_cmfb settled vctl error | -5 to 5 mV | -1.96 | -1.67 | -1.89 | -1.72 | cmfb_refresh |
| gs_cmfb share of the error left after one refresh | 0.5 | 0.399 | 0.383 | 0.379 | 0.409 | cmfb_refresh |
| gs_switch largest on-resistance of S1, S2, S4 and the bottom-plate group gates at vdd/2 | 10 kOhm | 0.803 | 8.17 | 3.12 | 0.291 | switch_ron |
| gs_caps Cs to Cf ratio against 1, 2, 4 and 8, differential, with the array's wiring (%) | -0.2 to 0.2 % | -0.005, -0.011, -0.019, -0.062 | -0.005, -0.010, -0.017, -0.055 | -0.005, -0.010, -0.017, -0.055 | -0.006, -0.013, -0.022, -0.070 | caps_ratio |
| gs_phase S1 off to S2 on, 50 ns gap | at least 0 ns | 33.6 | 22.2 | 22.3 | 38.6 | phase_edges |
| gs_phase S3 off to S1 opening | at least 0 ns | 16.5 | 28.3 | 27.9 | 11.2 | phase_edges |
| gs_bias tail finger copy against iref/4 | -2 to 2 % | 0.26 | -0.89 | -0.22 | 1.28 | bias_mirror |
| gs_bias folding finger copy against 3 iref/4 | -2 to 2 % | 0.18 | -1.00 | -0.32 | 1.24 | bias_mirror |
| gs_bias vbp, vbpc, vctl0, vbn, vbnc and vcmo at their clamp rails in power-down (six rows) | -5 to 5 mV | 0.002 at most | 0.002 at most | 0.002 at most | 0.003 at most | bias_mirror |

The caps bench also prints the summing node's parasitic, everything on the
enabled summing nets other than their own plates: 12.9, 19.5, 31.3 and 30.5 fF
at gains 1, 2, 4 and 8 (tt). The phase edges are lower bounds, taken where a
gate leaves or enters the band within 10 % of vdd of its off rail.

| Cell | Area | Picture |
|---|---|---|
| gs_ota | 12500 um2 | `doc/gs_ota_layout.png` |
| gs_cmfb | 6249 um2 | `doc/gs_cmfb_layout.png` |
| gs_caps | 13890 um2 | `doc/gs_caps_layout.png` |
| gs_switch | 1803 um2 | `doc/gs_switch_layout.png` |
| gs_bias | 14873 um2 | `doc/gs_bias_layout.png` |
| gs_phase | 4436 um2 | `doc/gs_phase_layout.png` |

The leaves come to 53751 um2. They are not yet assembled into gs_stage, whose
wiring between the leaves is still an estimate in its schematic.

Crossings of supply, temperature, skewed process and passives, the 300-sample
offset run and the wake-hold sweep are in `doc/crossings.rst`,
`doc/mismatch.rst` and `doc/wake_holds.rst`. The crossings (85 of 85 met) and
the mismatch runs were rerun with every leaf drawn; the wake-hold sweep was
not. Under mismatch the sampled output common mode spreads with a sigma of
11.1 mV about vdd/2 at tt and gain 4 (-22.4 to 23.1 mV over 30 samples of
`make mismatch`), so the next stage should not rely on it within 5 mV; this
stays open in `signoff/pending`. The 300-sample offset has a sigma of
1.91 mV.

Every part of the specification is built with every leaf drawn, and `signoff
run` ends in SIGNOFF PASS on both configurations (clean-clone CI with an empty
HOME on 8 cores, 1069 s on commit a11410e). The transient decks solve
with KLU, which took about a fifth off each run.
`signoff/pending`, which CI prints after every run, holds the noise stretch
row, which three recorded attempts showed out of reach within the output
headroom (`doc/design_notes.rst`), and the project's own item on the common
mode under mismatch.

## Use

`make` builds the project's Python environment in `build/venv` (numpy, scipy,
pytest and matplotlib, from `requirements.txt`), synthesises the sequencer with Yosys into
a SPICE netlist of kit cells, and draws the six analog leaves (gs_ota, gs_cmfb,
gs_caps, gs_switch, gs_bias and gs_phase) with Magic into `build/layout`.

`make test` runs the pytest tests of the extractors in `gainstage/`, of the
model bench, the sequencer bench's runner, the flow script and the sweep
scripts, then `signoff run` on every configuration in `signoff/`, then
prints `signoff/pending`. It fails when any sign-off run fails. Each run also
applies the planted faults of its configuration, patches in `tests/faults/`
applied to a copy, and checks that each one fails its row:

| Fault | Slip | Must fail |
|---|---|---|
| `fold_two_fingers` | the vbn reference of gs_bias fed by two tail fingers instead of three, in its schematic and its layout script | fold |
| `vbp_two_fingers` | the vbp reference diode of gs_bias drawn with two fingers instead of one, in its schematic and its layout script | settle |
| `ready_early` | ready raised one edge before cfrst falls | seq_bench |
| `coarse_clock_steps` | the sequencer deck without its 50 ps breakpoints across the phi1 edges | sequencer_count_hold1 |
| `layout_tail_via` | a missing via on the tail connection in the layout script | LVS of the core |

`.ci/run` installs the system packages that the project uses and calls `make`
and `make test`.

Sweeps too long for CI are make targets. Each writes its table into `doc/`,
failures included.

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | settle, loop and switch at the crossings of supply, temperature, skewed process and passives | `doc/crossings.rst` |
| `make mismatch` | 300 mismatch samples of offset and 30 of the stage bench at tt and gain 4 | `doc/mismatch.rst` |
| `make wake-holds` | the stage bench with reset holds of 1 to 4 at every corner | `doc/wake_holds.rst` |
| `make linearity` | the model bench at every corner, then a DC sweep and a 16384-sample spectrum on the model | `doc/linearity.rst` |
| `make rates` | gain 4 at 50 and 25 kS/s with iref at 0.5 and 0.25 uA (settle, and stage where its deck takes the clock period), and the bias currents of the headroom deck, at every corner | `doc/rates.rst` |
| `make modes` | offset over 30 mismatch samples, the noise estimate and (at gains 1 and 8) THD of every gain setting and of the PPG burst setting at tt | `doc/modes.rst` |
| `make datasheet` | the settle (extracted and schematic), loop, model, thd, stage and 300-sample offset runs behind the datasheet's plots | `doc/datasheet_*.png` |

## Requirements

- ngspice (45 is used here), Yosys, Magic, netgen and KLayout, with the sky130
  kit under `$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd).
- Icarus Verilog (13 is used here) for the model and the sequencer's benches.
- OpenROAD-flow-scripts under `$FLOW_HOME` with its sky130hd platform, and
  OpenSTA (`sta`), for the sequencer's flow.
- Python 3 with the venv module. `make` installs numpy, scipy, pytest and
  matplotlib into `build/venv`.
- `signoff`, the project's sign-off command, installed on the machine. It runs
  every bench at every corner of `signoff/gainstage.toml` and judges each
  figure against the rows of `signoff/gainstage.limits.toml`. Only a last line
  of SIGNOFF PASS means that the macro is signed off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written ngspice subcircuit a block |
| `bench/` | ngspice decks of the benches |
| `model/` | the real-number SystemVerilog model of gs_stage and the top that drives it from a file |
| `tb/` | the sequencer's testbench and reset test, and their runner |
| `rtl/` | the sequencer in SystemVerilog |
| `flow/` | the Yosys script and the netlist writer for the synthesised sequencer, and the OpenROAD flow's configuration, constraints and script |
| `layout/` | one Magic script a leaf, their shared procedures in `lib.tcl`, and the script of their pictures |
| `tools/` | the sweeps outside CI, the datasheet's plots and the configuration of the extra corners |
| `gainstage/` | Python extractors called by the benches, and the model bench |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (the macro, and the drawn core alone), rows and the pending list |
| `doc/` | datasheet with its plots, design review, design notes, sweep tables and layout pictures |
