# trilink

trilink is a four-bit quasi-delay-insensitive link between two clock islands on IHP SG13G2, built at
transistor level from sg13_lv devices at 1.2 V. Each bit crosses its metal3 route as a three-level
current (I at idle, 0 for a zero, 2I for a one), and one voltage-mode acknowledge wire returns, so a
word needs five signal wires where dual-rail needs nine. Two range pins set I to 40 uA (fast) or
12 uA (slow), mirrored from a 10 uA reference. A DC bias line carries the reference to the receiving
island, and there is no trim.

```
 island A (vdd)                                       island B (vrx)
 +------------------------+                       +-----------------------------+
 | iref -> tl_bias -------|======= wbias ========>|-> tl_rxbias -> 4 x 0.5I     |
 |           | vbp        |                       |        |                    |
 | req_in -> tl_enc[0..3]-|======= w[3:0] =======>|-> tl_dec[0..3] -> req_out   |
 | data_in ->             | bits 0-1 1 mm,        |                 -> data_out |
 |                        | bits 2-3 5 mm         | tl_ctree: C(req_out) = done |
 | ack <- tl_ackrx <------|======= wack ==========|<- tl_ackdrv <- C(done,rx_ack)|
 +------------------------+                       +-----------------------------+
```

## Design

Each decoder copies the wire current from an NMOS input diode into two equal copies. Copy A works
against a 0.5I PMOS source and copy B against a 1.5I source, and both copies and sources sit behind
cascodes, so each comparator node carries only small devices. A follower clamp holds each node about
0.2 V from its restoring inverter's threshold at idle, so a symbol moves little charge, and the clamp
turns off as the node departs. tl_rxbias derives every cascode and clamp gate from replicas (a cascode
over an input unit for the copies, a replica of inverter B for node B's clamp) and cascodes its own
legs, so the thresholds hold 46 to 49% and 145 to 150% of I at every corner in both ranges. req_out
is a NAND of the two restoring outputs, low only at idle, and data_out is inverter B's own output, so
it settles two stages before req_out.

tl_bias cascodes every mirror leg to its reference's drain voltage and feeds the bias line from its
own diode. At a range change the wire path is lagged as much as the threshold path, and island B
leaves reset t_settle = 500 ns after the bias is up. Both range pins low give a third of the slow
current, so a start from reset ramps like a range change.

The six routes form a shielded metal3 bus: 0.40 um signals, 0.40 um grounded shields at 0.63 um. The
kit's metal3 extraction rules give 262.7 fF/mm to the planes and shields and an estimated 2.28 fF/mm
across a shield to the next signal (bench/buscap.py). The kit has no metal resistor model for
ngspice, so bench/route.spice uses plain R and C elements.

The mirror array of one decoder, tl_dmir, is drawn by layout/tl_dmir.py with the kit's PCells as
common-centroid rows of unit devices with dummies at both ends (106.4 um x 20.5 um). doc/tl_dmir.png
is made from the GDS by `make png`.

![tl_dmir](doc/tl_dmir.png)

The island controllers tl_tx_ctrl and tl_rx_ctrl (rtl/) are synthesisable SystemVerilog for a 500
MHz island clock. tl_tx_ctrl presents a word one clock before req_in, synchronises ack in two
flip-flops, drives range_slow from reset and holds words back for 250 clocks (t_settle) after reset
and after each range change. tl_rx_ctrl synchronises done, captures data_out, raises rx_ack only
after the capture and lowers it only after it has seen done low. flow/run.sh takes both through the
kit's stock OpenROAD flow.

The real-number model (model/) has the pins of tl_tx and tl_rx and reads its levels, trip currents
and per-pair latencies from model/params/CORNER.txt. model/characterise.py, the `model` bench of
signoff, writes that file at each corner from block runs, then compares the model with the one-bit
transistor bench and runs the model's self-checking bench under Icarus Verilog and Verilator.
doc/datasheet.rst describes the pins, timing, controllers and model, with the specification table.

## Results

"signoff run" is `make test` on this commit. Every link, bit, trip, rangeswitch and coupling run uses
the extracted tl_dmir array, and every other cell is simulated from its schematic, so signoff reports
the rows as met or missed on the schematic. "by hand" is a single bench run with `signoff sim
signoff/trilink.toml BENCH`, outside CI.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| words_typical | 0 words | 0 in both ranges | tt | signoff run |
| words | 0 words | 0 in both ranges | every corner | signoff run |
| latency_fast | 6 ns | 7.15 ns, unmet (5.28 at tt, 5.87 slow_cold, 4.58 fast_cold) | slow_hot | signoff run |
| latency_slow | 20 ns | 17.27 ns (14.34 at tt, 13.61 slow_cold, 12.77 fast_cold) | slow_hot | signoff run |
| supply_fast | 2.4 mA | 1.301 mA | tt | signoff run |
| supply_slow | 0.8 mA | 0.512 mA | tt | signoff run |
| threshold_low_sigma | 4% of I | 1.54% of I (30 samples, slow range) | tt | signoff run |
| threshold_high_sigma | 4% of I | 3.55% of I (30 samples, slow range) | tt | signoff run |
| threshold stretch rows | 2.5% of I | 1.54% met, 3.55% unmet | tt | signoff run |
| supplies_tx_low | 0 words | 0 in both ranges | every corner | signoff run |
| supplies_tx_high | 0 words | 0 in both ranges | every corner | signoff run |
| link_glitches (own row) | 0 edges | 0 in both ranges | every corner | signoff run |
| bit_symbols (own row) | 0 symbols | 0 in both ranges | every corner | signoff run |
| rangeswitch_words (own row) | 0 symbols | 0 | every corner | signoff run |
| bus_coupling (own row) | 0 edges | 0 in both ranges | every corner | signoff run |
| threshold_low_window (own row) | 40 to 60% of I | 47.0 to 49.0% | every corner, both ranges | signoff run |
| threshold_high_window (own row) | 135 to 165% of I | 146.5 to 151.3% | every corner, both ranges | signoff run |
| threshold_low_window_fast_hot (own row) | 40 to 60% of I | 41.4% slow, 47.9% fast | ff, 105 C, 1.08 V | signoff run |
| threshold_high_window_fast_hot (own row) | 135 to 165% of I | 151.4% slow, 152.6% fast | ff, 105 C, 1.08 V | signoff run |
| tl_dmir: dmir_copy_error | 5% | 1.85% | slow_hot, extracted | signoff run, signoff/tl_dmir.toml |
| model_latency | 15% | 1.33 to 1.67% | every corner | signoff run, model |
| model_bench | 0 checks | 0 under Icarus Verilog and Verilator | every corner | signoff run, model |
| logic_bench | 0 checks | 0 | model at tt | signoff run, logic |
| logic_reset | 0 outputs | 0 | RTL in Icarus Verilog | signoff run, logic |
| flow_violations | 0 | 0 | slow and fast libraries | signoff run, flow |
| flow_setup_slack | 0 ns | 0.224 ns | slow and fast libraries, 5% derate | signoff run, flow |
| flow_hold_slack | 0 ns | 0.112 ns | slow and fast libraries, 5% derate | signoff run, flow |

latency_fast stays unmet after three recorded attempts, with its analysis in signoff/pending. The
figures above are those of the signoff run of commit 20badca, and doc/datasheet.rst gives them per
corner.

| Figure | Fast range | Slow range | Corner | Run |
|---|---|---|---|---|
| link handshake cycle | 14.8 ns | 28.1 ns | tt | signoff run |
| link latency, vdd 1.08 V and vrx 1.32 V | 7.11 ns | 18.80 ns | slow_hot | signoff run |
| link latency, vdd 1.32 V and vrx 1.08 V | 7.07 ns | 17.26 ns | slow_hot | signoff run |
| one-bit latency, zero after zero, one after zero, zero after one, one after one | 6.75, 5.64, 7.16, 5.21 ns | 14.89, 11.19, 17.35, 8.93 ns | slow_hot | signoff run, bit |
| the same | 5.02, 4.01, 5.29, 3.74 ns | 12.64, 8.67, 14.37, 7.08 ns | tt | signoff run, bit |
| one-bit latency, zero after a settled idle | 7.00 ns | 16.56 ns | slow_hot | signoff run, bit |
| trip sigma, low and high, 30 samples | | 1.70% and 3.89% of I | slow_cold | by hand, trip |
| range switch, wire to threshold ratio | 0.84 to 1.03 (to fast) | 0.97 to 1.16 (to slow) | slow_hot | signoff run, rangeswitch |
| the same | 0.74 to 1.01 | 0.98 to 1.31 | slow_cold | signoff run, rangeswitch |
| idle bit's input node swing, wack toggling | 2.4 to 3.6 mV | 3.9 to 5.1 mV | every corner | signoff run, coupling |

signoff notes that the operating points of the link and rangeswitch decks converge only through
ngspice's transient fallback, so the C-elements start from whatever state that leaves. Every one of
those runs still passes all its words with no extra edge.

The zero after a one is the worst pair at every corner. Its input node discharges through the input
diode alone, and with 1.51 pF of route at slow_hot that takes about 4 ns of the 7.15 ns. The range
switch keeps its ratio within 0.75 to 1.25 at slow_hot as planned, and leaves that band by a few
percent at the cold corners, where every symbol still decodes.

The crossings of the specification's ranges were run once each outside CI with `signoff sim` on the
enc, ctree, trip (no mismatch) and bit benches: slow_cold at 1.32 V, fast transistors at 105 C and
1.08 V, the slow route with fast transistors at -20 C and at 105 C, and the fast route with slow_hot
transistors. Every bit run decodes every symbol. With fast transistors at 105 C and 1.08 V the 0.5I
trip in the slow range first fell to 39.1% of I, because the copy cascode replica sat at the input
diode's idle density. It now sits at the diode's density at the trip, which gives 41.4% there with
no latency cost, and the case is kept as the rows threshold_low_window_fast_hot and
threshold_high_window_fast_hot. That change raised the 1.5I sigma from 3.19% to 3.55% of I at tt and
to 3.89% at slow_cold (by hand), inside the 4% limit. The kit's resistor and capacitor corners follow the
transistor corner in these runs, because `signoff sim` does not cross them.

A link run takes 2.5 CPU minutes alone in the slow range and 2.2 in the fast range at slow_cold, and
2.5 in the slow range at slow_hot, so the link bench allows 6 minutes a run. A rangeswitch run takes
1.6 to 1.8 CPU minutes at slow_hot. A model run takes 4.0 to 4.1 CPU minutes at every corner (slow_cold
the slowest, 248 s), and one with the planted encoder fault 2.9 minutes at slow_hot, so the model
bench allows 10. The flow takes 2.2 CPU minutes on two cores. The whole `make test` took 132.6 CPU
minutes and 21 minutes on 8 shared cores, and .ci/run on a clean clone of commit 20badca took 1109 s
and 111 CPU minutes on 8 cores. .ci/run prints its own wall time.

Four planted faults run in every `signoff run`, each a patch applied to a copy of the project:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/rxbias_leg_unit.patch | one leg of tl_rxbias loses a unit | threshold_high_window |
| tests/faults/enc_one_leg_units.patch | tl_enc's 2x leg has two units, so the model's one level equals idle | model_bench |
| tests/faults/layout_dmir_short.patch | a stray via shorts copy A's drain to copy B's in the array | LVS of signoff/tl_dmir.toml |
| tests/faults/rx_ack_follows_done.patch | rx_ack follows the synchronised done instead of the capture | logic_bench |

Every row of the specification that is not met, and every part not built yet, is listed with its
reason in signoff/pending, which CI prints.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and not part of this
repository. It runs the benches at the corners of signoff/trilink.limits.toml and holds each figure to
the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Use

Run the link at the typical corner in both ranges:

    make link

Run the tests and the whole sign-off, as CI does:

    make test

The tools are ngspice 45 with d_cosim, Icarus Verilog, Verilator, KLayout with the kit's PCells,
Magic and Netgen (used by `signoff` for LVS and extraction), Yosys and OpenROAD-flow-scripts in
$FLOW_HOME for the flow, Python 3 with pytest, and `signoff`. `make layout` draws
build/layout/tl_dmir.gds, which is never committed.

Other targets: `make logic` runs the logic bench and the reset test, `make flow` the OpenROAD flow of
both controllers. After `make signoff`, `make params` copies each corner's model parameters into
model/params/, and `make plots` draws the datasheet's plots from the run folders (it needs
matplotlib).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a cell |
| bench/ | ngspice decks (link, bit, trip, rangeswitch, coupling, enc, ctree, dmir), the route model and its capacitance script, the measurements and the word sequence |
| tb/ | the islands of the link, bit, rangeswitch and decoder benches in SystemVerilog, run by d_cosim, and the model and logic benches |
| model/ | the real-number model, its parameter files per corner, and the characterisation command with its decoder deck |
| rtl/ | the island controllers and their synchroniser |
| flow/ | the OpenROAD flow script, its configurations and constraints |
| layout/ | the klayout.db script that draws tl_dmir, and its plot script |
| signoff/ | the configurations (trilink.toml of kind models, tl_dmir.toml of kind analog), the locked limits and the pending list |
| tests/ | short tests of the measurements, the characterisation, the model, the logic bench, the capacitance script and the word sequence, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its plots and plot script, the design review and the failure notes |
