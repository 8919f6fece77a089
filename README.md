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
| Closed-loop gain | 3.98 to 4.02 V/V | 3.9949 | 3.9953 | 3.9952 | 3.9942 | stage |
| Active current, reference excluded | 20 uA at tt | 18.27 | 17.90 | 17.99 | 18.67 | stage |
| Power-down current, macro alone | 100 nA at ff | 1.9 | 1.5 | 2.1 | 8.6 | stage |
| Release of power-down to ready | 50 us | 40.0 | 40.0 | 40.0 | 40.0 | stage |
| Differential error at ready | 0.1 % | 0.0030 | 0.0038 | 0.0079 | 0.0001 | stage |
| Common-mode error at ready | 10 mV | 3.2 | 2.6 | 2.6 | 2.6 | stage |
| Settling of the 1 V step to 0.1 % | 4 us | 2.81 | 3.03 | 3.34 | 2.61 | settle |
| Least folding current, % of quiescent | 20 % | 43.1 | 46.8 | 49.2 | 44.0 | settle |
| Phase margin, differential loop | 60 deg | 89.3 | 90.9 | 89.9 | 89.0 | loop |
| Phase margin, CMFB loop | 50 deg | 92.0 | 92.2 | 92.3 | 91.8 | loop |
| THD, 1.2 Vpp differential, 64 samples | -60 dB at tt | -96.6 | | | | thd |
| Offset sigma, input-referred, 30 samples | 3 mV | 2.12 | | | | offset |
| Noise estimate, input-referred (stretch) | 100 uVrms at tt | 124.7, missed | | | | noise |
| Model against transistors, settled 1 V step | 2 mV at tt | 0.00085 | | | | model |
| SNDR on the model, 1024 samples (stretch) | 56 dB at tt | 58.75 | | | | model |

The project's own rows, from the same run:

| Row (project) | Limit | tt | ss | ss_hot | ff | Bench |
|---|---|---|---|---|---|---|
| Mid-rail switch resistance at vdd/2 | 10 kOhm | 0.83 | 8.31 | 3.31 | 0.32 | switch |
| Gain at the 1 V step (the burst) | 3.98 to 4.02 V/V | 3.9941 | 3.9923 | 3.9854 | 3.9938 | stage |
| Sampled output common mode against vdd/2 | -5 to 5 mV | 1.76 | -2.00 | -3.28 | -2.94 | stage |
| Settling with iref 10 % low (0.9 uA) | 4 us | 3.11 | 3.34 | 3.67 | 2.88 | settle |
| Settling, every one of 30 mismatch samples | 4 us | 2.69 to 2.96 | | 3.21 to 3.51 | | settle |
| Least folding current, every one of 30 samples | 20 % | 41.1 to 47.6 | | | | settle |
| Sequencer's gate netlist, miscounted wake-ups, holds of 2 to 4 (phi1 edges 2, 5, 10 ns) | 0 | 0 | 0 | 0 | 0 | sequencer_edges |
| Sequencer's gate netlist, miscounted wake-ups, hold of 1 (phi1 edges 2, 5, 10 ns) | 0 | 0 | 0 | 0 | 0 | sequencer_edges |
| PPG burst setting, release of power-down to ready, hold 5 | 25 us | 25.0 | 25.0 | 25.0 | 25.0 | stage |
| PPG burst setting, differential error at ready | 0.1 % | 0.00045 | 0.0072 | 0.0098 | 0.00007 | stage |
| PPG burst setting, common-mode error at ready | 10 mV | 3.10 | 3.47 | 3.87 | 2.01 | stage |
| PPG burst setting, sampled output common mode against vdd/2 | -5 to 5 mV | 4.59 | -1.35 | -3.49 | 1.67 | stage |
| PPG burst setting, settling of the 1 V step to 0.1 % | 2 us | 1.47 | 1.59 | 1.76 | 1.37 | settle |
| PPG burst setting, settling with iref 10 % low (1.215 uA) | 2 us | 1.62 | 1.75 | 1.94 | 1.51 | settle |
| PPG burst setting, settling, every one of 30 mismatch samples | 2 us | | | 1.69 to 1.85 | | settle |
| PPG burst setting, least folding current | 20 % | 32.7 | 36.0 | 39.0 | 30.7 | settle |
| PPG burst setting, gain error at the 1 V step | -0.5 to 0.5 % | -0.093 | -0.186 | -0.430 | -0.093 | settle |
| PPG burst setting, gain error over +-0.6 V of output | -0.5 to 0.5 % | -0.068 | -0.068 | -0.069 | -0.082 | levels |
| Gains 1 and 2 at 100 kS/s, settling of the 1 V step | 4 us | 1.52, 1.95 | 1.61, 2.09 | 1.77, 2.30 | 1.40, 1.81 | settle |
| Gains 1 and 2, least folding current | 20 % | 32.5, 31.9 | 29.2, 33.5 | 35.3, 36.4 | 30.3, 29.5 | settle |
| Gains 1 and 2, gain error over +-0.6 V of output | -0.5 to 0.5 % | -0.092, -0.095 | -0.059, -0.071 | -0.091, -0.083 | -0.071, -0.097 | levels |
| Gain 8 at 50 kS/s, settling of the 1 V step | 8 us | 4.91 | 5.20 | 5.73 | 4.62 | settle |
| Gain 8, least folding current | 20 % | 63.0 | 64.5 | 66.7 | 65.0 | settle |
| Gain 8, gain error over +-0.6 V of output | -0.5 to 0.5 % | -0.237 | -0.217 | -0.221 | -0.268 | levels |
| Gain pins moved from 4 to 2 asleep, first conversion after ready against the settled output | 0.1 % at tt | 0.0028 | | | | stage |

Each setting's gain at the 1 V output step is printed by the settle bench at
every corner (`step_gain_error_pct`): -0.08 to -0.18 % at gain 1, -0.10 to
-0.24 % at gain 2, -0.15 to -0.36 % at gain 4 and -0.27 to -0.64 % at gain 8
(tt to ss_hot). Gain 8 has no row on it; its gain over +-0.6 V of output is
held by the levels row.

### Modes

| Setting | Beta | Rate | iref | Current at tt | Charge per conversion | Settling, worst corner | Wake-up |
|---|---|---|---|---|---|---|---|
| gain 1 | 0.36 | 100 kS/s | 1 uA | as gain 4 | as gain 4 | 1.77 us | 40 us |
| gain 2 | 0.27 | 100 kS/s | 1 uA | as gain 4 | as gain 4 | 2.30 us | 40 us |
| gain 4 (the specification) | 0.17 | 100 kS/s | 1 uA | 18.27 uA | 182.7 pC | 3.34 us | 40 us |
| gain 8 | 0.095 | 50 kS/s | 1 uA | as gain 4 | about 365 pC, calculated | 5.73 us | 80 us at hold 4 |
| PPG burst, gain 2 | 0.27 | 200 kS/s | 1.35 uA | 24.35 uA | 121.8 pC | 1.76 us | 25 us at hold 5 |

Beta comes from the model bench's block runs at tt (the setting's capacitors
and the OTA's input capacitance), the current and charge from the stage bench,
and the settling from the settle bench, all in the same run. The gain pins
switch only capacitors and add no current, so gains 1, 2 and 8 draw the gain-4
current; the stage bench ran the current at gain 4 and at the PPG setting
only. Gain 8's wake-up is its hold of 4 periods at 50 kS/s, which no bench
ran. The input-referred offset, noise and THD of every setting are in
`doc/modes.rst` (`make modes`, tt), and gain 4 at lower rates in
`doc/rates.rst` (`make rates`).

The stage bench also prints the common-mode step between the phases
(`vocm_step_mv`: -0.6, 1.0, 3.0 and 6.5 mV at tt, ss, ss_hot and ff). The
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
(range -3.6 to 5.6 mV).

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

The drawn core is signed off on its own by `signoff run signoff/core.toml`
(SIGNOFF PASS): Magic and KLayout DRC clean, netgen LVS matched, and four rows
on each cell alone with its extracted layout.

| Row (core) | Limit | tt | ss | ss_hot | ff | Bench |
|---|---|---|---|---|---|---|
| gs_ota open-loop gain, phase 2 load | 70 dB | 73.9 | 74.7 | 74.6 | 73.1 | ota_open_loop |
| gs_cmfb settled vctl error | -5 to 5 mV | -1.96 | -1.67 | -1.89 | -1.72 | cmfb_refresh |
| gs_cmfb share of the error left after one refresh | 0.5 | 0.399 | 0.383 | 0.379 | 0.409 | cmfb_refresh |
| gs_switch largest on-resistance of S1, S2, S4 and the bottom-plate group gates at vdd/2 | 10 kOhm | 0.803 | 8.17 | 3.12 | 0.291 | switch_ron |

| Cell | Area | Picture |
|---|---|---|
| gs_ota | 12500 um2 | `doc/gs_ota_layout.png` |
| gs_cmfb | 6249 um2 | `doc/gs_cmfb_layout.png` |
| gs_switch | 1803 um2 | `doc/gs_switch_layout.png` |

Crossings of supply, temperature, skewed process and passives, the 300-sample
offset run and the wake-hold sweep are in `doc/crossings.rst`,
`doc/mismatch.rst` and `doc/wake_holds.rst`. Under mismatch the sampled output
common mode spreads with a sigma of 10.0 mV about vdd/2 at tt (-21.5 to
22.5 mV over 30 samples of `make mismatch`, extracted core), so the next stage
should not rely on it within 5 mV; this stays open in `signoff/pending`.

Every part of the specification is built, and `signoff run` ends in SIGNOFF
PASS on both configurations (clean-clone CI, 1019 and 1082 s on 8 cores in two
runs).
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
| `make mismatch` | 300 mismatch samples of offset and 30 of the stage bench at tt | `doc/mismatch.rst` |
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
