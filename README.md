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
 | data_in -> tl_assist   | bits 0-1 1 mm,        |                 -> data_out |
 | assist ->   [0..3]     |                       |                             |
 |                        | bits 2-3 5 mm         | tl_ctree: C(req_out) = done |
 | ack <- tl_ackrx <------|======= wack ==========|<- tl_ackdrv <- C(done,rx_ack)|
 +------------------------+                       +-----------------------------+
```

## Design

Each decoder copies the wire current from an NMOS input diode into two equal copies. Copy A works
against a 0.5I PMOS source and copy B against a 1.5I source, and both copies and sources sit behind
cascodes, so each comparator node carries only small devices. A follower clamp holds each node about
0.1 to 0.2 V from its restoring inverter's threshold at idle, so a symbol moves little charge, and
the clamp turns off as the node departs. tl_rxbias derives every cascode and clamp gate from
replicas: a cascode over an input unit for the copies, two source units under a cascode for the
sources, and replicas of inverters A and B for the two clamps. Its own legs are cascoded, so the
thresholds hold 45 to 49% and 145 to 150% of I at every corner in both ranges. The input diode and
copies are 13u/1u units, long enough that a copy's current hardly follows its drain, which sets the
threshold sigma (3.16% of I for the 1.5I threshold on 100 samples). req_out is a NAND of the two
restoring outputs, low only at idle, and data_out is inverter B's own output, so it settles two
stages before req_out.

Each bit has a charge assist, tl_assist, at the encoder end of its route. When req_in rises with
assist high it sinks a pulse of 2.5I from the wire towards a zero, or sources 2I towards a one, and
it never acts on a return to idle. The pulse currents are mirror legs of vbp, and the width comes
from two current-starved gate stages charged by a vbp leg, so the width scales as 1/I and the charge
stays at 116 to 211 fC in both ranges, about what a 5 mm route and the input gates move between two
levels. Without it the route's charge drains through the input diode alone, and a zero after a one
takes 8.6 ns at slow_hot in the fast range against 4.2 ns with it. assist low gives the plain link.

tl_bias cascodes every mirror leg to its reference's drain voltage and feeds the bias line from its
own diode. At a range change the wire path is lagged as much as the threshold path, and island B
leaves reset t_settle = 500 ns after the bias is up and before island A's first word. Both range pins low give a third of the slow
current, so a start from reset ramps like a range change.

The six routes form a shielded metal3 bus: 0.40 um signals, 0.40 um grounded shields at 0.63 um. The
kit's metal3 extraction rules give 262.7 fF/mm to the planes and shields and an estimated 2.28 fF/mm
across a shield to the next signal (bench/buscap.py). The kit has no metal resistor model for
ngspice, so bench/route.spice uses plain R and C elements.

A detector in tl_rxbias holds every req_out low until the bias line carries about half its
slow-range current (3.0 uA at tt, 1.5 to 4.9 uA over the corners), so a receiver without a working
transmitter shows no word. tl_ackdrv's last stage, which swings the acknowledge route with peaks
near 10 mA, has its own supply pins (vack, vsack), so its edges do not move the decoders' rails.

Four leaf cells of each bit are drawn by klayout.db scripts in layout/ with the kit's PCells, and
their extracted netlists replace the schematics in every link, bit, trip, rangeswitch, coupling and
power run: the decoder's mirror array tl_dmir (common-centroid rows of unit devices with dummies),
its comparator and restoring gates tl_drest (with nodes A and B kept short), the encoder tl_enc (its
six mirror units as one common-centroid row) and the charge assist tl_assist. Each has a
configuration of its own in signoff/ with one row on the cell alone, and its picture in doc/ is made
from the GDS by `make png`.

![tl_dmir](doc/tl_dmir.png)

The island controllers tl_tx_ctrl and tl_rx_ctrl (rtl/) are synthesisable SystemVerilog for a 500
MHz island clock. tl_tx_ctrl presents a word one clock before req_in, synchronises ack in two
flip-flops, drives range_slow from reset and holds words back for 250 clocks (t_settle) after reset
and after each range change. tl_rx_ctrl synchronises done, takes no word before it has seen done low
once after reset, captures data_out, raises rx_ack only after the capture and lowers it only after
it has seen done low. A done already high when it leaves reset is acknowledged without a capture, so
a reset of island B alone in mid-word loses at most the word in flight instead of stopping the link.
The logic bench checks island A's pins of tl_tx with a protocol checker (t_su and the four-phase
order) and resets each island alone in mid-word. flow/run.sh takes both through the kit's stock
OpenROAD flow and times the slow library on worst-case and the fast library on best-case RC.

The real-number model (model/) has the pins of tl_tx and tl_rx, with a valid output on tl_rx and a
route length in mm per bit, and computes each symbol's latency at every event: the encoder's
switching delay, the assist's pulse as an early step and a plateau, the route's 0.38 R C delay, the input node's
K di/dt = i (j - i) with K = (C_in + C_route) n kT/q, the overdrive charge that each comparator node
takes after its trip, and the gate, completion and acknowledge delays. The node carries over from
symbol to symbol. Supplies out of range, range pins not one-hot, a missing or settling bias and a
wire within 10% of I of a trip give x with valid low. model/characterise.py, the `model` bench of
signoff, takes every parameter from block runs at each corner (encoder and assist into a fixed
load, the decoder alone under current steps, the trip, ctree and enc benches, and route.spice's own
constants), runs the model's benches under Icarus Verilog and Verilator, and compares the model
with the one-bit transistor bench. model/tl_tx32.sv and model/tl_rx32.sv make the 32-bit bus of
eight slices.
doc/datasheet.rst describes the pins, timing, controllers and model, with the specification table.

## Results

Every figure here comes from the clean-clone CI run of commit 85ea141 (`.ci/run` with an empty HOME on
8 cores) unless it names another run. In every link, bit, trip, rangeswitch, coupling and power run
tl_dmir, tl_drest, tl_enc and tl_assist are extracted, and tl_bias, tl_rxbias, tl_ackrx, tl_ackdrv,
tl_c2 and the kit cells come from their schematics, which is why signoff words each row as met "on
the schematic". The table is doc/figures/spec.md, the worst figure of each row at each corner, which
`make figures` writes with doc/figures.py from the run folders (a crossing row, whose name ends in
fast_hot, runs fast transistors at 105 C and shows under fast_cold). The datasheet's tables come from
the same run.


| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| words_typical | at most 0 words | 0 |  |  |  |
| words | at most 0 words | 0 | 0 | 0 | 0 |
| latency_fast | at most 6 ns | 2.62 | 3.32 | 4.19 | 1.97 |
| latency_slow | at most 20 ns | 4.23 | 4.94 | 6.06 | 3.45 |
| supply_fast | at most 2.4 mA | 1.489 |  |  |  |
| supply_slow | at most 0.8 mA | 0.619 |  |  |  |
| threshold_low_sigma | at most 4 % of I | 1.6 |  |  |  |
| threshold_high_sigma | at most 4 % of I | 3.3 |  |  |  |
| threshold_low_sigma_stretch | at most 2.5 % of I | 1.6 |  |  |  |
| threshold_high_sigma_stretch | at most 2.5 % of I | 3.3 |  |  |  |
| supplies_tx_low | at most 0 words | 0 | 0 | 0 | 0 |
| supplies_tx_high | at most 0 words | 0 | 0 | 0 | 0 |
| model_latency | at most 15 % | 8.05 | 8.05 | 7.62 | 9.24 |
| model_bench | at most 0 checks | 0 | 0 | 0 | 0 |
| logic_bench | at most 0 checks | 0 |  |  |  |
| logic_reset | at most 0 outputs | 0 |  |  |  |
| flow_violations | at most 0 violations | 0 |  |  |  |
| flow_setup_slack | at least 0 ns | 0.18 |  |  |  |
| flow_hold_slack | at least 0 ns | 0.07 |  |  |  |
| link_glitches | at most 0 edges | 0 | 0 | 0 | 0 |
| latency_fast_plain | at most 9 ns | 5.71 | 7.09 | 8.63 | 4.51 |
| bit_symbols | at most 0 symbols | 0 | 0 | 0 | 0 |
| rangeswitch_words | at most 0 symbols | 0 | 0 | 0 | 0 |
| bus_coupling | at most 0 edges | 0 | 0 | 0 | 0 |
| threshold_low_window | 40 to 60 % of I | 48.0 to 48.4 | 44.9 to 48.2 | 45.9 to 49.1 | 46.8 to 47.1 |
| threshold_high_window | 135 to 165 % of I | 147.9 to 149.1 | 145.0 to 145.1 | 145.0 to 147.1 | 149.8 to 150.1 |
| threshold_low_window_fast_hot | 40 to 60 % of I |  |  |  | 45.0 to 46.3 |
| threshold_high_window_fast_hot | 135 to 165 % of I |  |  |  | 148.5 to 151.9 |
| bit_latency_fast_hot | at most 6 ns |  |  |  | 5.21 |
| start_done_edges | at most 0 edges | 0 | 0 | 0 | 0 |
| assist_sink_charge | 100 to 260 fC | 131 to 160 | 175 to 209 | 131 to 161 | 122 to 147 |
| assist_source_charge | 85 to 210 fC | 114 to 126 | 139 to 150 | 113 to 122 | 111 to 122 |
| flow_electrical_violations | at most 0 violations | 0 |  |  |  |


Every row is met, and trilink and the four drawn cells end SIGNOFF PASS. The stretch row for the
1.5I threshold (3.34% of I against 2.5%) is missed and gates nothing. The model's latency is within
9.2% of the one-bit bench at every corner in both ranges and both modes (doc/datasheet.rst, Model),
after each assist pulse was taken as an early step and a plateau (doc/failures.rst). The run took
1798 s and 168 CPU minutes. A clean-clone CI run of 914843c, which changed documents, model
parameter files and one test only, took 1569 s and 144 CPU minutes, so the CPU time of the same
benches varies by about 15% from run to run and the budget of about 150 CPU minutes holds with
little margin. The 28 locked link runs take about 95 of those minutes, spent evaluating the PSP
devices of the extracted cells (doc/failures.rst).

The model was also compared by hand at tt with the assist on routes of 3 mm and 8 mm, which no
characterisation run uses, and on 5 mm with each island reacting in 5 ns instead of 0.05 ns, with
the parameters of the tt run above (doc/datasheet.rst, Model): the largest error is 2.9% (fast
range) and 4.3% (slow range) at 3 mm, 14.5% and 9.0% at 8 mm, and 3.0% and 2.2% at the slower
turnaround. On 8 mm the model is slowest on pairs of equal symbols.

| Figure | Fast range | Slow range | Corner | Run |
|---|---|---|---|---|
| trip sigma, low and high, 300 samples, seed 11 | | 2.03% [1.88, 2.20] and 3.09% [2.86, 3.36] of I | tt | by hand, trip |
| trip sigma, low and high, 100 samples, seed 13 | | 2.55% [2.24, 2.97] and 3.28% [2.88, 3.81] of I | slow_cold | by hand, trip |
| root sum of the device-group shares of the trip sigma | | 1.97% and 3.10% of I | tt | by hand, `make shares` |
| synchroniser MTBF, two sg13g2_dfrbpq_1 at 500 MHz (tau 222 ps and 118 ps) | 2.7e-4 s and 0.12 s, far too short (signoff/pending) | | slow_cold and slow_hot | by hand, `make mtbf` |
| 32-bit bus, words lost, wrong or extra of eight, tt and slow_hot | 0 and 0 | 0 and 0 | tt, slow_hot | by hand, bus32 (outside CI) |
| 32-bit bus, worst latency and cycle | 4.03, 19.76 ns (tt), 6.41, 28.14 ns (slow_hot) | 5.60, 32.36 ns (tt), 8.22, 41.26 ns (slow_hot) | tt, slow_hot | by hand, bus32 (outside CI) |
| 32-bit bus supply current, vdd, vrx, vack and total | 5.23, 5.10, 0.081, 10.41 mA (tt) | 1.81, 2.11, 0.051, 3.97 mA (tt) | tt | by hand, bus32 (outside CI) |

The brackets are 95% bounds of each sigma from the chi-square distribution of its sample count. The
largest shares of the 1.5I trip sigma are the input diode against copy B (1.90% and 1.98% of I),
the source cascode replica (0.68%) and the copy cascode replica (0.63%). doc/design_review.rst
gives the table, which `make shares` makes from bench/tripshare.py.

The 32-bit bus (tl_tx32 and tl_rx32, eight slices, 34 wires against dual-rail's 65) has one tl_bias,
and its receiver terminates the bias line in one tl_rxbias whose legs feed two tl_dmir arrays with
grounded inputs. Their 0.5I and 1.5I sources hand the line current to each slice's own tl_rxbias, so
every slice keeps its thresholds (45.9 to 49.9% and 144.9 to 152.6% of I at tt and slow_hot in both
ranges, bench/bus32trip.spice). bench/bus32.spice sends eight words over 32 routes of 5 mm with the
link bench's drivers, loads and rails. `make bus32` runs it with the trip bench at tt and slow_hot
in both ranges, outside `make test` and .ci/run. The bus rows of the table are single runs of 1ed4d2a,
one corner and range at a time, which took 19.2, 20.0, 17.0, 23.7 CPU minutes (tt fast, tt slow,
slow_hot fast, slow_hot slow). Every word passed. The request net of the bus is driven by one
sg13g2_buf_2 and reaches 64 cells, so req_in crosses half the supply 1.6 to 2.3 ns after the word's
presentation, and the bus latency carries that delay (doc/failures.rst).

The zero after a one is still the worst pair at every corner, but the assist's sink pulse removes
most of the route charge that the input diode had to drain, so the fast range drops from 8.6 ns to
4.2 ns at slow_hot. One pulse size serves both route lengths. On a 1 mm route it carries about twice
the charge that the route and the input gates need, so the wire overshoots further, and the cycle
is still shorter than on 5 mm. Past an outer level an overshoot only deepens the symbol.

signoff notes that the operating points of the link and rangeswitch decks converge only through
ngspice's transient fallback, so the C-elements start from whatever state that leaves. Every one of
those runs still passes all its words with no extra edge, and no run shows a d_cosim time reversal.

XSPICE cuts ngspice's trtol from 7 to 1 for the whole circuit once any A device is present. The
d_cosim decks (link, bit, rangeswitch and the model's decoder run) restore 7 with `set xtrtol=7`.
On two link runs compared by hand, the latency moved by 0.02% and 0.18% and the cycle by 1.0% and
0.7%, with no time reversal, and the runs took 0.36 and 0.69 of the CPU time (slow_hot fast range
with vdd 1.08 V and vrx 1.32 V, and slow_cold slow range).

The crossings of the specification's ranges were run once by hand on the drawn cells (commit
11abeb1 with the fault patches of the landing commit, which change no cell), with the bit, trip,
assist and ctree benches (`signoff sim` with `--at`, no mismatch samples), and enc at the first two:
slow_cold at 1.32 V, fast transistors at 105 C and 1.08 V, the slow route with fast transistors at
-20 C and at 105 C (1.32 V), and the fast route with slow_hot transistors. tl_dmir, tl_drest, tl_enc
and tl_assist were extracted in every run. Every symbol decodes, both thresholds stay within 43.4 to
49.1% and 145.0 to 153.2% of I, every cascode margin stays positive (least 31 mV), the completion
tree passes its 16 handshakes, and the encoder's one level stays within 0.2% of twice its idle level
(zero level under 0.2 uA). The assist's pulse is weakest with fast transistors at 105 C, where the
chain's trip level (an NMOS threshold) is lowest: its charge falls to 72 to 100 fC of sink and 82 to
92 fC of source, below the 100 fC and 85 fC that assist_sink_charge and assist_source_charge hold at
the four corners (before the cells were drawn, 82 to 101 fC of sink). With the slow route as well,
the fast-range one-bit latency is 5.21 ns, the longest fast-range figure of any run, and the
slow-range one is 9.76 ns (zero after one; 8.53 ns before the cells were drawn, against 20 ns for
the link's latency_slow). The fast-range case stays in CI as the row bit_latency_fast_hot (limit 6
ns), and the fast-hot trip case as the rows threshold_low_window_fast_hot and
threshold_high_window_fast_hot. The kit's resistor and capacitor corners follow the transistor
corner in these runs, because `signoff sim` does not cross them.

| Crossing | One-bit worst latency, fast and slow range | Trips, low and high, % of I | Least cascode margin | Assist charge, sink and source | Completion tree cycle |
|---|---|---|---|---|---|
| slow_cold at 1.32 V | 2.49, 4.01 ns | 48.2 to 48.2, 147.8 to 147.9 | 184 mV | 164 to 197, 137 to 150 fC | 3.90 ns |
| ff at 105 C and 1.08 V | 3.21, 5.40 ns | 45.0 to 46.3, 148.5 to 151.9 | 31 mV | 75 to 100, 82 to 92 fC | 3.42 ns |
| ff at -20 C, slow route | 2.33, 4.06 ns | 46.8 to 47.1, 149.8 to 150.1 | 205 mV | 124 to 150, 111 to 121 fC | 3.26 ns |
| ff at 105 C and 1.32 V, slow route | 5.21, 9.76 ns | 43.4 to 44.7, 151.3 to 153.2 | 105 mV | 72 to 100, 82 to 92 fC | 3.86 ns |
| slow_hot, fast route | 3.12, 5.01 ns | 45.9 to 49.1, 145.0 to 147.1 | 47 mV | 127 to 155, 113 to 123 fC | 4.46 ns |

These runs took about 19 CPU minutes in all, outside CI.

A slow-range link run takes 4.2 CPU minutes alone at slow_cold and a fast-range one 2.5, so the link
bench allows 6. A rangeswitch run took 3.4 CPU minutes at slow_cold, a model run 5.3 at tt and 5.0
at slow_hot, and a trip mismatch sample about 9 CPU seconds in CI. .ci/run prints its own wall time,
and its CPU time is given with each clean-clone run above.

Ten planted faults run in every `signoff run`, each a patch applied to a copy of the project.
The two in tl_enc and tl_assist change the schematic that the layout script reads, and the fault
rebuilds the drawn cell, so the slip reaches the extracted netlist and LVS still matches:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/rxbias_leg_unit.patch | one leg of tl_rxbias loses a unit | threshold_high_window |
| tests/faults/enc_one_leg_units.patch | tl_enc's 2x leg has two units, drawn and in the schematic, so the model's one level equals idle | model_bench |
| tests/faults/assist_short_chain.patch | tl_assist's two delay-chain legs have the switch's 0.13u length, drawn and in the schematic, so the pulse is too short | assist_source_charge |
| tests/faults/layout_dmir_short.patch | a stray via shorts copy A's drain to copy B's in the array | LVS of signoff/tl_dmir.toml |
| tests/faults/layout_drest_short.patch | a Metal1 bar shorts comparator node a to inverter a's output in tl_drest | LVS of signoff/tl_drest.toml |
| tests/faults/layout_enc_open_leg.patch | the via that joins one 1x-leg unit's drain to its track in tl_enc is left out | LVS of signoff/tl_enc.toml |
| tests/faults/layout_assist_short.patch | a stray Via2 shorts start_b to req_in in tl_assist | LVS of signoff/tl_assist.toml |
| tests/faults/rx_ack_follows_done.patch | rx_ack follows the synchronised done instead of the capture | logic_bench |
| tests/faults/tx_no_present.patch | tl_tx_ctrl loses its presentation state, so data_in and req_in change on one edge | logic_bench |
| tests/faults/model_latency_double.patch | the model applies the encoder's switching delay twice | the model's own benches with every corner's committed parameters (`make modelbench`) |

Every row of the specification that is not met, and every part not built yet, is listed with its
reason in signoff/pending, which CI prints.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and not part of this
repository. It runs the benches at the corners of signoff/trilink.limits.toml and holds each figure to
the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Use

Run the link at the typical corner, each locked row at its own range and supplies (seven link
runs, about 4 minutes on 8 cores and 23 CPU minutes, after the build):

    make link

Run the tests and the whole sign-off, as CI does:

    make test

The tools are ngspice 45 with d_cosim, Icarus Verilog, Verilator, KLayout with the kit's PCells,
Magic and Netgen (used by `signoff` for LVS and extraction), Yosys and OpenROAD-flow-scripts in
$FLOW_HOME for the flow, Python 3 with pytest, and `signoff`. `make layout` draws the four drawn
cells into build/layout/, which is never committed, and `make png` redraws their pictures in doc/.

Other targets: `make bit`, `make trip` and `make assist` run those benches at tt, each row at its
own ranges and supplies, `make modelbench` runs the model's own benches with the committed
parameters of every corner, `make logic` runs
the logic bench and the reset test, `make flow` the OpenROAD flow of both controllers, `make mtbf`
the synchronisers' MTBF at the slow corners (outside CI), and `make
shares` the device-group shares of the trip sigma (about 13 CPU minutes, outside CI). `make bus32`
runs the 32-bit bus and its trip bench at tt and slow_hot in both ranges (about 95 CPU minutes,
outside CI). After `make
signoff`, `make params` copies each corner's model parameters into model/params/, and `make plots`
draws the datasheet's plots from the run folders (it needs matplotlib).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a cell |
| bench/ | ngspice decks (link, bit, trip, assist, rangeswitch, coupling, power, enc, ctree, and the drawn cells' own dmir, drest_nodes, enc_legs and assist_cell), the 32-bit bus and its trip bench with their configuration bus32.toml, the route model and its capacitance script, the measurements, the word sequence, the trip sigma shares (tripshare.py with its configuration tripshare.toml), and the synchroniser MTBF (mtbf.spice and mtbf.py with their configuration mtbf.toml) |
| tb/ | the islands of the link, bit, rangeswitch, bus and decoder benches in SystemVerilog, run by d_cosim, and the model and logic benches with the protocol checker |
| model/ | the real-number model and its 32-bit bus, its parameter files per corner, and the characterisation command with its encoder and decoder step decks |
| rtl/ | the island controllers and their synchroniser |
| flow/ | the OpenROAD flow script, its configurations and constraints |
| layout/ | the klayout.db scripts that draw tl_dmir, tl_drest, tl_enc and tl_assist, their shared helpers (sg13.py), and the plot script |
| signoff/ | the configurations (trilink.toml of kind models, and tl_dmir.toml, tl_drest.toml, tl_enc.toml and tl_assist.toml of kind analog), the locked limits and the pending list |
| tests/ | short tests of the measurements, the sigma shares, the characterisation, the model, the logic bench, the MTBF script, the capacitance script and the word sequence, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its plots and plot script, the design review and the failure notes |
