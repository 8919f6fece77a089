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

## Block diagram

```
                 +----------------------------------------------------------+
   iref -------->| gs_bias  vbp vbpc vbn vbnc vctl0 ------------+           |
                 |          vcmo, vcmi = vdd/10 --+             |           |
                 |                                v             v           |
   inp, inn ---->| gs_switch <---> gs_caps <---> gs_ota  ----+------------->|--> outp, outn
                 |  S1 S2 S3 S4    Cs 2 pF,       ^          |  (2 pF load) |
                 |     ^           Cf 0.5 pF      | vctl     v              |
                 |     |                        gs_cmfb <-- outputs         |
   phi1, phi2 -->| gs_phase --(ps pa pr, c1 c2)--> switches and CMFB        |
   pd, cfrst --->|  (gated by pd at the first gate)                         |
                 +----------------------------------------------------------+
                       ^ pd, cfrst
   clk (phi1), rst_n,  |
   sleep, cycles ---> gs_sequencer (sky130_fd_sc_hd) ---> ready
```

In phase 1 the sampling capacitors Cs take the input, the OTA inputs are held at
vcmi and the outputs are shorted together, which resets the feedback capacitors
Cf. In phase 2 the bottom plates of Cs are shorted and their charge moves into
Cf, so the differential output is 4 times the sampled input. The next stage
samples at the end of phase 2.

## Results

Every figure below comes from a simulation of the transistor schematic (no
layout has been extracted yet), made by
`signoff sim signoff/gainstage.toml BENCH --corner C` with the bench and corner
named in the table. Corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff
(1.98 V, 70 C).

| Row (specification) | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Closed-loop gain | 3.98 to 4.02 V/V | 3.9954 | 3.9954 | 3.9948 | stage |
| Active current, reference excluded | 20 uA at tt | 15.26 | 15.00 | 15.56 | stage |
| Power-down current, macro alone | 100 nA at ff | 0.12 | 0.076 | 4.5 | stage |
| Release of power-down to ready | 50 us | 30.0 | 30.0 | 30.0 | stage |
| Differential error at ready | 0.1 % | 0.0027 | 0.0042 | 0.00077 | stage |
| Common-mode error at ready | 10 mV | 1.9 | 0.84 | 1.2 | stage |
| Settling of the 1 V step to 0.1 % | 4 us | 3.63 | 3.88 | 3.40 | settle |
| Least folding current, % of quiescent | 20 % | 34.6 | 41.0 | 31.1 | settle |
| Phase margin, differential loop | 60 deg | 89.5 | 90.2 | 89.4 | loop |
| Phase margin, CMFB loop | 50 deg | 87.8 | 87.8 | 87.7 | loop |
| THD, 1.2 Vpp differential, 64 samples | -60 dB at tt | -91.3 | | | thd |
| Offset sigma, input-referred, 30 samples | 3 mV | 2.27 | | | offset |
| Noise estimate, input-referred (stretch) | 100 uVrms at tt | 116.5, missed | | | noise |
| Mid-rail switch resistance at vdd/2 (own row, design review) | 10 kOhm | 1.02 | 9.94 | 0.33 | switch |

The wake-up figures are the worse of two wake-ups in one run, the first from
the operating point asleep and the second after a burst and a 53 us sleep,
both with a reset hold of 3 cycles. The noise figure is an estimate from
`.noise` in the phase 2 state plus the sampled kT/C, because ngspice has no
periodic noise analysis and its devices are silent in transient. At tt the
OTA gives 81.4 uV of it and the kT/C 83.3 uV. The offset run uses 30 fixed-seed
mismatch samples (range -7.0 to 3.0 mV).

The rows not met yet, and the parts not built yet, are listed in
`signoff/pending`, which CI prints after every run.

## Pins

### gs_stage (analog macro)

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, sampled in phase 1 |
| outp, outn | output | differential output, valid at the end of phase 2, common mode vdd/2 |
| iref | input | 1 uA reference current into the bias generator |
| phi1, phi2 | input | non-overlapping 100 kHz clock phases, 50 ns gaps |
| pd | input | power-down, high to sleep |
| cfrst | input | holds the feedback capacitors in reset while high |

### gs_sequencer (logic)

| Pin | Direction | Function |
|---|---|---|
| clk | input | phi1 |
| rst_n | input | asynchronous reset, active low |
| sleep | input | high sets pd and cfrst and clears ready at once, without a clock |
| cycles[1:0] | input | reset hold after pd falls, cycles + 1 clock edges (1 to 4); the accuracy at ready needs a hold of 3 or more (see `doc/wake_holds.rst`) |
| pd, cfrst | output | to gs_stage, registered |
| ready | output | rises on the edge where cfrst falls |

## Use

`make` builds the project's Python environment in `build/venv` (numpy, scipy
and pytest, from `requirements.txt`), synthesises the sequencer with Yosys into
a SPICE netlist of kit cells, and draws gs_ota and gs_cmfb with Magic into
`build/layout`.

`make test` runs the pytest tests of the extractors in `gainstage/` and of the
sweep scripts, then `signoff run` on every configuration in `signoff/`, then
prints `signoff/pending`. It fails when any sign-off run fails.

`.ci/run` installs the system packages that the project uses and calls `make`
and `make test`.

Sweeps too long for CI are make targets. Each writes its table into `doc/`,
failures included.

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | settle, loop and switch at the crossings of supply, temperature, skewed process and passives | `doc/crossings.rst` |
| `make mismatch` | 300 mismatch samples of offset and 30 of the stage bench at tt | `doc/mismatch.rst` |
| `make wake-holds` | the stage bench with reset holds of 1 to 4 at every corner | `doc/wake_holds.rst` |

## Requirements

- ngspice (45 is used here), Yosys, Magic, netgen and KLayout, with the sky130
  kit under `$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd).
- Python 3 with the venv module. `make` installs numpy, scipy and pytest into
  `build/venv`.
- `signoff`, the project's sign-off command, installed on the machine. It runs
  every bench at every corner of `signoff/gainstage.toml` and judges each
  figure against the rows of `signoff/gainstage.limits.toml`. Only a last line
  of SIGNOFF PASS means that the macro is signed off. The current verdict is
  SIGNOFF OPEN, because the rows and parts in `signoff/pending` are still open.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written ngspice subcircuit a block |
| `bench/` | ngspice decks of the benches |
| `rtl/` | the sequencer in SystemVerilog |
| `flow/` | the Yosys script and the netlist writer for the synthesised sequencer |
| `layout/` | the Magic script that draws gs_ota and gs_cmfb, and the script of their pictures |
| `tools/` | the sweeps outside CI and the configuration of their extra corners |
| `gainstage/` | Python extractors called by the benches |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (the macro, and the drawn core alone), rows and the pending list |
| `doc/` | design review, design notes, sweep tables and layout pictures |
