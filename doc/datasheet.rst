kahwake-gainstage
=================

Power-gated switched-capacitor gain stage, SKY130
-------------------------------------------------

kahwake-gainstage is a fully differential switched-capacitor amplifier with a
gain of 4 at 100 kS/s for the SAR ADC of a wearable ECG and PPG patch chip. It
draws 18.3 uA while converting and about 2 nA asleep, and it wakes in a
programmed number of clock cycles. The macro uses only the 1.8 V devices of
sky130A and the kit's cap_mim_m3_1 capacitors. A small sequencer of
sky130_fd_sc_hd cells releases power-down and flags the first valid
conversion.

The amplifier is a PMOS-input folded-cascode OTA with a switched-capacitor
common-mode feedback (CMFB). The tail and the folding sources mirror one bias
branch through cascoded mirrors, so the folding current keeps its share of the
tail over process, supply and temperature. In power-down every bias line is
clamped to the rail that turns its devices off, both outputs and the CMFB
control line are clamped to vdd, and the clock phases are frozen at their first
gate, so only leakage flows.

Sources of the figures
~~~~~~~~~~~~~~~~~~~~~~

Every figure below names its origin and the run that made it.

========== =========================================================================================
Label      Run
========== =========================================================================================
extracted  ``signoff run signoff/gainstage.toml`` (``make test``). gs_ota and gs_cmfb are simulated
           from their layouts, extracted with capacitance only. gs_bias, gs_phase, gs_switch,
           gs_caps and the sequencer's cells are transistor schematics with estimated wire loads.
schematic  ``signoff run`` on a copy of the same configuration without the two layout keys, so
           gs_ota and gs_cmfb are simulated from their schematics, which carry no wire loads.
model      model/gs_stage.sv in Icarus, with the parameters that the model bench took from
           block simulations (extracted) at the same corner.
========== =========================================================================================

Corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C), ss_hot (1.62 V, 70 C) and ff
(1.98 V, 70 C), with the resistors and capacitors high at ss and ss_hot and low
at ff. Minimum and maximum are taken over these four corners, and typical is
tt.

Block diagram
-------------

::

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

=========== ==================================================================================
Block       Contents
=========== ==================================================================================
gs_ota      PMOS-input folded cascode. Tail 5 uA, folding sources 7.5 uA a side, loads split
            between a fixed part at vctl0 (16 fingers) and a CMFB part at vctl (4 fingers)
gs_cmfb     Sense capacitors Cc (0.1 pF) from each output to vctl, refresh capacitors Cr
            (0.4 pF) charged to vcmo - vctl0 in one phase and placed across Cc in the other
gs_bias     Cascoded mirrors of iref, cascode gate voltages, a half-circuit replica that sets
            vctl0, a switched ladder for vcmo = vdd/2 and vcmi = vdd/10, power-down clamps
gs_switch   Sampling switches S1, bottom-plate short S2, top-plate reset S3 to vcmi, output
            short S4, all transmission gates
gs_caps     Cs = 8 and Cf = 2 units of 0.25 pF on each side
gs_phase    Switch phases from phi1, phi2, pd and cfrst, with long-channel devices
=========== ==================================================================================

Pins
----

gs_stage (analog macro)
~~~~~~~~~~~~~~~~~~~~~~~

========== ========= ====================================================================
Pin        Direction Function
========== ========= ====================================================================
vdd, vss   supply    1.62 to 1.98 V
inp, inn   input     differential input, sampled in phase 1
outp, outn output    differential output, valid at the end of phase 2, common mode vdd/2
iref       input     1 uA reference current into the bias generator
phi1, phi2 input     non-overlapping 100 kHz clock phases, 50 ns gaps
pd         input     power-down, high to sleep
cfrst      input     holds the feedback capacitors in reset while high
========== ========= ====================================================================

gs_sequencer (logic)
~~~~~~~~~~~~~~~~~~~~

=========== ========= ===================================================================
Pin         Direction Function
=========== ========= ===================================================================
clk         input     phi1
rst_n       input     asynchronous reset, active low
sleep       input     high sets pd and cfrst and clears ready at once, without a clock
cycles[1:0] input     reset hold after pd falls, cycles + 1 clock edges (1 to 4)
pd, cfrst   output    to gs_stage, registered
ready       output    rises on the edge where cfrst falls
=========== ========= ===================================================================

Operating conditions
--------------------

==================================== ====== ====== ====== ====
Parameter                            Min    Typ    Max    Unit
==================================== ====== ====== ====== ====
Supply vdd                           1.62   1.8    1.98   V
Temperature                          0      27     70     C
Reference current iref                      1             uA
Clock (phi1, phi2)                          100           kHz
Non-overlap between phi1 and phi2           50            ns
Load on each output (next stage)            2             pF
Differential input for the 1 V step         0.25          V
Differential output, THD condition          1.2           Vpp
==================================== ====== ====== ====== ====

The benches drive every input through 1 kOhm with edges of 2 ns, feed iref
from its own supply and load each output with a 2 pF cap_mim_m3_1.

Electrical characteristics
--------------------------

Conversion
~~~~~~~~~~

======================================= ============================ ======= ======= ======= ===== ===============
Parameter                               Conditions                   Min     Typ     Max     Unit  Source, bench
======================================= ============================ ======= ======= ======= ===== ===============
Closed-loop gain                        slope of DC levels, +-0.15 V 3.9941  3.9947  3.9950  V/V   extracted, stage
Gain at the 1 V output step             0.25 V input                 3.9846  3.9938  3.9938  V/V   extracted, stage
Settling of the 1 V step to 0.1 %                                    2.88    3.07    3.62    us    extracted, settle
Settling of the 1 V step to 0.1 %                                    2.75    2.94    3.48    us    schematic, settle
Least folding branch current            share of quiescent, step     39.6    39.6    47.9    %     extracted, settle
THD                                     64 samples, 1.2 Vpp                  -92.4           dB    extracted, thd
THD                                     64 samples, 1.2 Vpp                  -90.3           dB    schematic, thd
Offset, input-referred, sigma           30 samples                           2.38            mV    extracted, offset
Offset, input-referred, sigma           300 samples                          2.105           mV    extracted, make mismatch
Noise, input-referred (estimate)        .noise plus kT/C                     119.8           uVrms extracted, noise
Output common mode against vdd/2        at the sampling instant      -1.25   0.31    3.07    mV    extracted, stage
Mid-rail switch resistance              at vdd/2                     0.32    0.83    8.31    kOhm  schematic, switch
======================================= ============================ ======= ======= ======= ===== ===============

The gain at the 1 V step is lowest at ss_hot (3.9846), where each output stack
has the least headroom. The noise figure is an estimate: ngspice has no periodic
noise analysis, so the OTA part comes from ``.noise`` in the phase 2 state
(85.8 uV at tt) and the sampled part from kT/C of the summing node and the
feedback capacitor reset (83.7 uV at tt). It misses the 100 uVrms of the
specification's stretch row (see Open figures).

Stability
~~~~~~~~~

================================ ======= ======= ======= ==== ===============
Parameter                        Min     Typ     Max     Unit Source, bench
================================ ======= ======= ======= ==== ===============
Phase margin, differential loop  89.1    89.3    90.1    deg  extracted, loop
Phase margin, CMFB loop          89.1    89.1    89.6    deg  extracted, loop
Phase margin, CMFB loop          86.9    87.0    87.5    deg  schematic, loop
================================ ======= ======= ======= ==== ===============

.. image:: datasheet_loop.png

Supply current
~~~~~~~~~~~~~~

=============================================== ======= ======= ======= ==== ===============
Parameter                                       Min     Typ     Max     Unit Source, bench
=============================================== ======= ======= ======= ==== ===============
Active current, macro and sequencer, iref apart 17.89   18.26   18.67   uA   extracted, stage
Power-down current, macro alone                 1.53    1.83    7.56    nA   extracted, stage
=============================================== ======= ======= ======= ==== ===============

The active current is the mean over a burst at 0.25 V input. The power-down
current is the worse of two sleeps, each less its first and last 5 us, with the
clocks running.

Wake-up
~~~~~~~

=============================================== ======= ======= ======= ==== ===============
Parameter                                       Min     Typ     Max     Unit Source, bench
=============================================== ======= ======= ======= ==== ===============
Release of pd to ready, cycles = 2 (hold 3)     30.0    30.0    30.0    us   extracted, stage
First conversion after ready, differential      0.0033  0.0061  0.021   %    extracted, stage
First conversion after ready, common mode       4.21    6.86    7.68    mV   extracted, stage
First conversion after ready, common mode       2.47    4.34    4.73    mV   schematic, stage
=============================================== ======= ======= ======= ==== ===============

Both wake-up errors compare the first conversion after ready with the mean of
conversions 6 to 10 at the same input, and each figure is the worse of a
wake-up from the start and one after a burst and a 53 us sleep.

.. image:: datasheet_wake.png

Settling
~~~~~~~~

The plot gives the sixth phase 2 of the settle bench, held for 20 us, with its
error to the final value. Solid lines are the extracted core and dashed lines
the schematic.

.. image:: datasheet_step.png

Timing
------

Phases
~~~~~~

The macro converts once a period of phi1 and phi2 (10 us at 100 kHz). gs_phase
derives the switch phases, each gated by pd at its first gate.

============ ====================================================================
Phase        Behaviour
============ ====================================================================
phi1 high    S1 samples the input onto Cs, S3 holds the OTA inputs at vcmi and S4
             shorts the outputs, which resets Cf. ps (S1) follows phi1 about 10 ns
             late, so S3 opens first and the sampling is bottom-plate.
gap (50 ns)  every switch open
phi2 high    S2 shorts the Cs bottom plates and Cs dumps its charge into Cf. pa
             rises in about 50 ns (61 ns at ff, 126 ns at ss) to limit the kick
             into the folding nodes. The output is valid at the end of phase 2.
cfrst high   pr is forced high and pa low, so the outputs stay shorted and the
             differential output is zero. c1 and c2 keep refreshing the CMFB.
pd high      every phase frozen, the bias lines, vctl and both outputs clamped
============ ====================================================================

The next stage samples at the end of phase 2. The benches read the output
20 ns before phi2 falls.

Wake-up sequence
~~~~~~~~~~~~~~~~

sleep and rst_n act at once, without the clock, so the macro sleeps even when
the clocks have stopped. When sleep falls, the sequencer counts phi1 rising
edges.

===================== =============================================================
Edge of phi1          Event
===================== =============================================================
first after sleep     pd falls, the bias starts and the CMFB refreshes Cc
1 to cycles           cfrst stays high (Cf in reset, output differential zero)
cycles + 1            cfrst falls and ready rises on the same edge
===================== =============================================================

The hold is therefore cycles + 1 periods, from 10 us (cycles = 0) to 40 us
(cycles = 3). The accuracy at ready is specified for a hold of 3 or more
(cycles = 2 or 3).

====== ====== ========= ============== ============== ============================
Hold   cycles wake (us) vod error      vocm error     Verdict over the corners
====== ====== ========= ============== ============== ============================
1      0      10.0      up to 10.9 %   136 to 262 mV  misses both errors
2      1      20.0      up to 0.033 %  26 to 42 mV    misses the common-mode error
3      2      30.0      up to 0.021 %  4.2 to 7.7 mV  meets both (default)
4      3      40.0      up to 0.0035 % 0.27 to 1.1 mV meets both
====== ====== ========= ============== ============== ============================

The hold table comes from ``make wake-holds`` (stage bench at every corner,
extracted), whose full table is in the wake-up errors document.

Mismatch and crossings
----------------------

The offset bench ran 300 fixed-seed mismatch samples at tt (``make mismatch``,
extracted). The input-referred offset has a sigma of 2.105 mV and lies between
-6.0 and 5.3 mV.

.. image:: datasheet_offset.png

Over 30 samples of the stage bench at tt every sample met the gain row (3.993
to 3.998), the wake-up errors (at most 0.011 % and 7.2 mV) and the active
current limit (17.0 to 19.4 uA). Two figures spread more than the nominal run
suggests:

- The gain at the 1 V step carries four times the sample's offset by its
  definition and spreads from 3.942 to 4.051.
- The sampled output common mode spreads with a sigma of 9.9 mV about vdd/2
  (-21.6 to 17.4 mV). The CMFB passes the gap between the vctl that the
  mismatched OTA needs and the replica's vctl0 to the output one to one. The
  next stage must not rely on the output common mode within 5 mV.

The settle, loop and switch benches ran at 85 crossings of the corners with
1.62 and 1.98 V and 0 and 70 C, at the skewed sf and fs process corners, and
with the passives against the transistors (``make crossings``, extracted). All
85 met their rows. The worst were a settling of 3.62 us (ss, 1.62 V, 70 C,
passives high), a folding current of 32.3 % (tt, 1.98 V, 0 C), phase margins of
89.1 and 88.7 deg (ff, 1.98 V, 0 C) and a switch resistance of 8.31 kOhm (ss,
1.62 V, 0 C).

Linearity
---------

The THD record of the thd bench holds 64 conversions with 3 cycles of a 0.15 V
input sine. Its spectrum at tt:

.. image:: datasheet_thd.png

Longer records run on the model (``make linearity``, model, extracted core).
The DC sweep takes 101 conversions across +-0.25 V at the input.

======= ======== ================= ======== ========= ==========
Corner  DC slope DC deviation (mV) THD (dB) SNDR (dB) ENOB (bit)
======= ======== ================= ======== ========= ==========
tt      3.9943   0.116             -91.5    58.94     9.50
ss      3.9934   0.348             -81.9    59.61     9.61
ss_hot  3.9891   1.065             -72.2    58.45     9.42
ff      3.9938   0.085             -94.1    58.08     9.36
======= ======== ================= ======== ========= ==========

THD is taken from a noiseless record of 16384 conversions with 1031 cycles at
1.2 Vpp, and SNDR from the same record with the model's noise. SNDR is set by
the noise estimate, so it tracks the noise at each corner.

Model
-----

model/gs_stage.sv is a real-number SystemVerilog model of gs_stage with the
same pins (inp, inn and the outputs are reals). Its switch phases follow
gs_phase: it samples inp - inn, plus a seeded normal draw of the input-referred
noise, when phi1 falls, and holds the output differential at zero while phi1 or
cfrst is high. In phase 2 the output moves towards the static transfer

    vt = GAIN u (1 + CUBIC (u^2 - 0.25^2)),  u = sampled input + OFFSET

first at the slew rate SLEW while the error is larger than SLEW tau, then with
the single-pole time constant tau = 1 / (2 pi BETA GBW) of the closed loop. In
power-down both outputs sit at vdd. GAIN is exactly the gain at the swing of
the 1 V step.

The model bench (``model`` in the gainstage configuration) simulates the macro
through the same netlists as every other bench at its corner, and derives each
parameter from a block run:

============ ============================================================================
Parameter    Derived from
============ ============================================================================
GAIN         a phase 2 held for 20 us after a 0.25 V sample (model_step deck)
CUBIC        the settled conversion at 0.0625 V, with GAIN and OFFSET
OFFSET       the settled conversion at zero input, nominal devices (systematic part only)
GBW          the unity-gain frequency of the differential loop gain (Tian probe, loop
             deck) divided by BETA
BETA         Cf / (Cs + Cf + Cin), with Cin of the OTA from the noise deck
SLEW         the steepest slope of the differential output over 50 ns in the held step
NOISE        the input-referred noise estimate of the noise deck
============ ============================================================================

Parameters at each corner (``make linearity``, extracted core):

======= ====== ============ ========= ====== =========== =========== ==========
Corner  GAIN   CUBIC (1/V2) GBW (MHz) BETA   SLEW (V/us) OFFSET (uV) NOISE (uV)
======= ====== ============ ========= ====== =========== =========== ==========
tt      3.9939 -0.0048      2.185     0.1735 1.499       8.1         119.8
ss      3.9920 -0.0143      2.103     0.1729 1.308       9.3         110.7
ss_hot  3.9850 -0.0439      1.847     0.1742 1.275       8.2         124.3
ff      3.9935 -0.0035      2.278     0.1741 1.693       7.9         132.3
======= ====== ============ ========= ====== =========== =========== ==========

The model then runs the deck's conversions without noise. Its settled output
for the 1 V step differs from the transistors' by 0.0057 mV at tt (model_agree,
extracted, limit 2 mV), and by 0.0009 to 0.018 mV at the other corners. At
-0.25 V and at 0.15 V, which take no part in the fit, the differences are at
most 0.042 and 0.45 mV (ss_hot). Because GAIN comes from the same 0.25 V input,
the agreement at the step shows that the model's slewing and settling reach
the static value by the sampling instant as the transistors do. A 1024-sample
coherent record with the model's noise gives the SNDR of the stretch row,
59.09 dB at tt against 56 dB.

.. image:: datasheet_model.png

Sequencer
---------

gs_sequencer (rtl/gs_sequencer.sv) synthesises to 19 sky130_fd_sc_hd cells
(5 flip-flops). Its testbench runs the RTL around the model at the model's
default parameters without noise and checks, for every cycles value, the edge
of each output after sleep and rst_n, sleep and rst_n with the clock running
and stopped and inside the hold, a zero differential output while cfrst is
high, and a first conversion after ready exactly equal to conversions 6 to 10.
A reset test counts unknown outputs on the RTL and on the synthesised netlist
with the kit's cell models. The sequencer bench gives 0 failures and 0 unknowns
in 1983 checks.

The kit's stock OpenROAD flow (sky130hd) places and routes the sequencer on a
50 x 50 um die. OpenSTA times the final netlist with its SPEF at the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) corners, one at a time, with a 5 %
derate, against phi1 at 10 us with 20 % of the period at each port.

============================== ========= ========= ====
Figure                         slow      fast      Unit
============================== ========= ========= ====
Setup slack                    7998.08   7999.30   ns
Hold slack                     0.864     0.275     ns
============================== ========= ========= ====

The routed block has 31 cells and 16 taps, with no routing, antenna or KLayout
DRC violation.

Layout
------

gs_ota and gs_cmfb are drawn by a Magic script from the kit's device
generators. The input pair is a common-centroid ABBA quad with dummies, the
folding sources and loads are interdigitated with dummies, and Cc and Cr are
matched. Both cells are clean in Magic and KLayout DRC and match their
schematics in netgen LVS (``signoff run signoff/core.toml``). The other blocks
are not drawn yet.

========= ========== =========================
Cell      Area (um2) Picture
========= ========== =========================
gs_ota    12106      gs_ota_layout.png
gs_cmfb   5466       gs_cmfb_layout.png
========= ========== =========================

.. image:: gs_ota_layout.png

.. image:: gs_cmfb_layout.png

Open figures
------------

The noise estimate (119.8 uVrms at tt, extracted) misses the stretch row of
100 uVrms. The sampled kT/C alone is 83.7 uV, which leaves 55 uV for the OTA
against its 85.8 uV. The attempts on the folding and load devices are in the
design notes. The output common mode under mismatch (sigma 9.9 mV) is the
project's own open item. Both stand in the pending list that CI prints.
