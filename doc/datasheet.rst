trilink datasheet
=================

trilink carries a four-bit word between two clock islands of an IHP SG13G2 chip over one of two
metal3 route lengths. Each bit crosses its route as a three-level current, and one voltage-mode
acknowledge wire returns, so a word takes five signal wires and a DC bias line. The link is
quasi-delay-insensitive: a four-phase handshake with a spacer between words, and no clock in the
link itself. The analog blocks are hand-written SPICE with sg13_lv devices at 1.2 V. The drawn
decoder mirror array, tl_dmir, replaces its schematic in every transistor run that this sheet quotes.

The hard IP is two macros, tl_tx in island A and tl_rx in island B. Two synthesisable controllers,
tl_tx_ctrl and tl_rx_ctrl, connect them to each island's word interface. A real-number model of both
macros (model/) runs in Icarus Verilog and Verilator for chip simulations.

Signalling
----------

A bit is idle at I, a zero at 0 and a one at 2I. I is 40 uA in the fast range and 12 uA in the slow
range, mirrored from a 10 uA reference into iref. tl_bias sends 0.5I down the bias line, and each
decoder compares its wire current with 0.5I and 1.5I sources derived from it.

.. list-table::
   :header-rows: 1

   * - Phase
     - req_in
     - data_in
     - Wire current
     - req_out
     - data_out
   * - idle (spacer)
     - 0
     - any
     - I
     - 0
     - 0
   * - zero
     - 1
     - 0
     - 0
     - 1
     - 0
   * - one
     - 1
     - 1
     - 2I
     - 1
     - 1

A transfer is four-phase and returns to idle. Island A presents data_in, raises req_in at least
t_su later, waits for ack, lowers req_in and waits for ack to fall. done is the C-element of the four
req_out, and the acknowledge wire is driven by the C-element of done and rx_ack. data_out settles
no later than req_out, so done never rises on a stale data bit. data_out holds until req_in falls,
which cannot happen before rx_ack has risen, so island B must raise rx_ack only after it has captured
the word, and lower it only after it has seen done low.

Pins
----

.. list-table:: tl_tx (island A)
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - island A supply (1.08 to 1.32 V) and common ground
   * - iref
     - in
     - 10 uA reference current into the bias block
   * - range_fast, range_slow
     - in
     - one-hot range select, changed only while the link is idle
   * - req_in, data_in[3:0]
     - in
     - four-phase request and bundled data
   * - ack
     - out
     - acknowledge to island A
   * - w[3:0], wbias
     - out
     - bit routes and bias line
   * - wack
     - in
     - acknowledge route

.. list-table:: tl_rx (island B)
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vrx, vss
     - supply
     - island B supply (1.08 to 1.32 V, independent of vdd) and common ground
   * - w[3:0], wbias
     - in
     - bit routes and bias line
   * - req_out[3:0], data_out[3:0]
     - out
     - per-bit valid and data
   * - done
     - out
     - all four bits valid, and all four back at idle when low
   * - rx_ack
     - in
     - island B has captured the word
   * - wack
     - out
     - acknowledge route

Bits 0 and 1 are characterised on 1 mm routes and bits 2 and 3, wack and wbias on 5 mm routes. The
six routes run as a shielded metal3 bus: 0.40 um signals with 0.40 um grounded shields at 0.63 um,
262.7 fF/mm and 229 ohm/mm at typical.

Timing
------

Every figure below is the worst over the word sequence at the shortest turnaround, from transistor
runs with the extracted tl_dmir array and every other cell as schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Run
   * - latency, fast range (limit 6 ns)
     - 5.28 ns
     - 5.87 ns
     - 7.15 ns
     - 4.58 ns
     - link
   * - latency, slow range (limit 20 ns)
     - 14.34 ns
     - 13.61 ns
     - 17.27 ns
     - 12.77 ns
     - link
   * - handshake cycle, fast range
     - 14.8 ns
     - 18.4 ns
     - 21.0 ns
     - 11.6 ns
     - link
   * - handshake cycle, slow range
     - 28.1 ns
     - 30.5 ns
     - 35.9 ns
     - 24.1 ns
     - link
   * - return to idle over 5 mm, req_in fall to req_out fall, fast range
     - 6.54 ns
     - 7.89 ns
     - 8.79 ns
     - 5.21 ns
     - decoder block run
   * - the same, slow range
     - 12.88 ns
     - 14.02 ns
     - 16.09 ns
     - 10.90 ns
     - decoder block run
   * - done after the last req_out edge, rise and fall
     - 0.21, 0.22 ns
     - 0.33, 0.36 ns
     - 0.33, 0.34 ns
     - 0.15, 0.15 ns
     - ctree
   * - ack after rx_ack, rise and fall
     - 1.08, 1.03 ns
     - 1.65, 1.61 ns
     - 1.91, 1.83 ns
     - 0.63, 0.61 ns
     - ctree

The link rows come from bench/link.spice (16 words, bits 0 and 1 on 1 mm, bits 2 and 3 on 5 mm, kit
drivers and loads) and the others from the block runs of the model command, all in the signoff run of commit 20badca.
t_su, from data_in to req_in at the encoder pins, must be at least 0.3 ns, and the benches use
exactly 0.3 ns. The handshake cycle is that of islands that answer within 0.05 ns. A clocked island
adds its synchroniser and register delays on each side.

The latency counts from the word's presentation at the encoder pins (t_su before req_in) to the later
of req_out and data_out of a 5 mm bit. The worst pair at every corner is a zero after a one, because
the input node then discharges through the input diode alone.

Range and start-up
------------------

The range pins change only while the link is idle. tl_bias lags the wire current as much as the
thresholds, so the wire-to-threshold ratio stays within 0.75 to 1.25 at slow_hot during a change,
and a word may follow t_settle = 500 ns after the change. Both pins low give a third of the slow
current, so a start from reset ramps like a range change. tl_tx_ctrl drives range_slow from reset
onwards, so the pins are one-hot except while island A is held in reset. Island B must leave reset at
least t_settle after the bias is up. With both pins high both ranges add (52 uA), a code that
decodes but is not used.

Controllers
-----------

tl_tx_ctrl and tl_rx_ctrl are synthesisable SystemVerilog (rtl/) for a 500 MHz island clock. Each
leaves reset through its own two-flop release, and every output comes from a flip-flop.

.. list-table:: tl_tx_ctrl
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - island A clock, asynchronous reset (low)
   * - word_data[3:0], word_valid
     - in
     - word from island A
   * - word_ready
     - out
     - a word is taken on a clock edge with word_valid and word_ready high
   * - fast
     - in
     - range request, taken while the link is idle
   * - ack
     - in
     - from tl_tx, synchronised in two flip-flops
   * - req_in, data_in[3:0], range_fast, range_slow
     - out
     - to tl_tx

data_in is presented on the clock edge that takes the word, and req_in rises on the next edge, so
t_su is one clock period. req_in falls once the synchronised ack is high, and word_ready returns once
it is low. A change of fast is taken only while the link is idle, moves both range pins on one edge
and restarts the settle count (SETTLE_CYCLES, 250 clocks at 500 MHz, t_settle). No word is accepted
before the count has run out, after reset too.

.. list-table:: tl_rx_ctrl
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - island B clock, asynchronous reset (low)
   * - done
     - in
     - from tl_rx, synchronised in two flip-flops
   * - data_out[3:0]
     - in
     - from tl_rx, bundled with done
   * - rx_ack
     - out
     - to tl_rx
   * - word_data[3:0], word_valid
     - out
     - word to island B
   * - word_ready
     - in
     - island B takes the word

When the synchronised done is high and the output register is free, data_out is captured and
word_valid is set, and rx_ack rises on the next edge. rx_ack falls on the edge on which the
synchronised done is seen low. A word not yet taken stalls the capture, and the link waits with done
high.

The controllers were taken through the kit's stock OpenROAD flow (flow/run.sh, ``make flow``) with
a 2.0 ns clock, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, and a 5% derate
(early 0.95, late 1.05). Each corner was read alone after routing. ack and done have a false path
to their first synchroniser stage only, and data_out a 2.0 ns maximum delay, because it is stable for
the two synchroniser clocks before it is captured.

.. list-table:: flow results, the signoff run of commit 20badca
   :header-rows: 1

   * - Controller
     - Corner
     - Setup slack
     - Hold slack
     - Violations
   * - tl_tx_ctrl, tl_rx_ctrl
     - slow and fast
     - 0.224 ns (worst)
     - 0.112 ns (worst)
     - 0 (routing and antenna)

Model
-----

model/tl_tx.sv and model/tl_rx.sv have exactly the pins of the macros, with real currents on w[3:0],
wbias and iref and real supplies. Both read the parameter file named by the plusarg
``+trilink_params=model/params/CORNER.txt`` at time 0, and stop with $fatal on a missing, unknown,
repeated or garbled entry. tl_rx takes the parameter LONG_ROUTE (4'b1100 by default), whose bits mark
the bits on 5 mm routes.

The encoder steers its 1x leg to the wire at idle and its 2x leg in a one, with the levels of the
file scaled by iref/10 uA. Each decoder compares its wire current with the file's trip currents scaled
by wbias, and finds the range from wbias. A symbol reaches req_out and data_out after the latency of
its pair of successive symbols on its route, the first symbol after reset or a range change after
the settled-idle latency, and the return to idle after the release time of the symbol that ends. done
and wack are C-elements with the rise and fall delays of the completion tree and of the acknowledge
path, the latter taken to island A's end of the route.

The parameter files are written by model/characterise.py, the command bench ``model`` of
signoff/trilink.toml, from block runs at each corner: tl_enc's levels over a 5 mm route (bench/enc.spice),
the trip currents with the whole bias chain (bench/trip.spice), the completion tree with the
acknowledge path (bench/ctree.spice), and a 5 mm and a 1 mm bit with the route and tl_dec
(model/decode.spice), whose island emulates the acknowledge by the ctree run's delays so that every
pair is taken at the one-bit bench's shortest turnaround. The same command then runs the one-bit
transistor bench and the model at that corner, and the model's self-checking bench (all 16 words in
both ranges) under Icarus Verilog and Verilator. model/params/ holds the files of the four corners
from the signoff run of commit 20badca, copied by ``make params``.

The model does not draw supply current, carries no mismatch or noise, steps the levels at a range
change instead of ramping them, and uses the shortest-turnaround latency whatever the turnaround, so
that a slower island sees the model up to a few percent slow.

.. list-table:: model against the one-bit transistor bench, the signoff run of commit 20badca
   :header-rows: 1

   * - Corner
     - Worst latency, fast range, transistors and model
     - Worst latency, slow range, transistors and model
     - Largest error over every pair (limit 15%)
     - Self-checking bench failures
   * - tt
     - 5.29, 5.31 ns
     - 14.37, 14.40 ns
     - 1.42%
     - 0
   * - slow_cold
     - 5.86, 5.82 ns
     - 13.62, 13.63 ns
     - 1.59%
     - 0
   * - slow_hot
     - 7.16, 7.15 ns
     - 17.35, 17.36 ns
     - 1.67%
     - 0
   * - fast_cold
     - 4.58, 4.54 ns
     - 12.80, 12.86 ns
     - 1.33%
     - 0

The error is taken over the first symbol and the four pairs of successive symbols of the one-bit
bench (bench/bit.spice), in both ranges. The self-checking bench (tb/model_words.sv) sends all 16
words in the slow range and then in the fast range and checks each one received, under Icarus Verilog
and under Verilator.

Specification
-------------

Every row is held at every corner of signoff/trilink.limits.toml unless the corner column names
fewer. "extracted array" means the extracted tl_dmir with every other cell as schematic. All figures
come from the signoff run of commit 20badca (``make test``), and the run column names its bench.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - words_typical
     - 0 words
     - 0 in both ranges
     - tt
     - extracted array
     - link
   * - words
     - 0 words
     - 0 in both ranges
     - every corner
     - extracted array
     - link
   * - latency_fast
     - 6 ns
     - 7.15 ns, unmet
     - slow_hot (worst)
     - extracted array
     - link
   * - latency_slow
     - 20 ns
     - 17.27 ns
     - slow_hot (worst)
     - extracted array
     - link
   * - supply_fast
     - 2.4 mA
     - 1.301 mA
     - tt
     - extracted array
     - link
   * - supply_slow
     - 0.8 mA
     - 0.512 mA
     - tt
     - extracted array
     - link
   * - threshold_low_sigma
     - 4% of I
     - 1.54% of I (30 samples, slow range)
     - tt
     - extracted array
     - trip
   * - threshold_high_sigma
     - 4% of I
     - 3.55% of I (30 samples, slow range)
     - tt
     - extracted array
     - trip
   * - threshold_low_sigma_stretch
     - 2.5% of I
     - 1.54% of I
     - tt
     - extracted array
     - trip
   * - threshold_high_sigma_stretch
     - 2.5% of I
     - 3.55% of I, unmet (stretch, gates nothing)
     - tt
     - extracted array
     - trip
   * - supplies_tx_low
     - 0 words
     - 0 in both ranges (vdd 1.08 V, vrx 1.32 V)
     - every corner
     - extracted array
     - link
   * - supplies_tx_high
     - 0 words
     - 0 in both ranges (vdd 1.32 V, vrx 1.08 V)
     - every corner
     - extracted array
     - link
   * - model_latency
     - 15%
     - 1.67% (worst)
     - slow_hot (worst)
     - model against extracted array
     - model
   * - model_bench
     - 0 checks
     - 0
     - every corner
     - model
     - model
   * - logic_bench
     - 0 checks
     - 0
     - tt parameters
     - model and RTL
     - logic
   * - logic_reset
     - 0 outputs
     - 0
     - none (RTL)
     - RTL
     - logic
   * - flow_violations
     - 0
     - 0
     - slow and fast libraries
     - routed layout
     - flow
   * - flow_setup_slack
     - 0 ns
     - 0.224 ns
     - slow and fast libraries
     - routed layout
     - flow
   * - flow_hold_slack
     - 0 ns
     - 0.112 ns
     - slow and fast libraries
     - routed layout
     - flow
   * - link_glitches (own row)
     - 0 edges
     - 0 in both ranges
     - every corner
     - extracted array
     - link
   * - bit_symbols (own row)
     - 0 symbols
     - 0 in both ranges
     - every corner
     - extracted array
     - bit
   * - rangeswitch_words (own row)
     - 0 symbols
     - 0
     - every corner
     - extracted array
     - rangeswitch
   * - bus_coupling (own row)
     - 0 edges
     - 0 in both ranges
     - every corner
     - extracted array
     - coupling
   * - threshold_low_window (own row)
     - 40 to 60% of I
     - 47.0 to 49.0% of I
     - every corner, both ranges
     - extracted array
     - trip
   * - threshold_high_window (own row)
     - 135 to 165% of I
     - 146.5 to 151.3% of I
     - every corner, both ranges
     - extracted array
     - trip
   * - threshold_low_window_fast_hot (own row)
     - 40 to 60% of I
     - 41.4% (slow range) and 47.9% (fast range)
     - ff, 105 C, 1.08 V
     - extracted array
     - trip
   * - threshold_high_window_fast_hot (own row)
     - 135 to 165% of I
     - 151.4% and 152.6%
     - ff, 105 C, 1.08 V
     - extracted array
     - trip
   * - tl_dmir: dmir_copy_error (own row)
     - 5%
     - 1.85%
     - slow_hot
     - extracted array
     - dmir, signoff/tl_dmir.toml

The array is DRC clean on the kit's KLayout deck and matches its schematic in LVS (signoff/tl_dmir.toml).
Four planted faults, each a patch applied to a copy of the project, are caught in every signoff run:
a tl_rxbias leg short of one unit (threshold_high_window), tl_enc's 2x leg short of two units, which
gives the model a one level equal to idle (model_bench), a via shorting two drains of the array (LVS
of tl_dmir), and rx_ack following done instead of the capture (logic_bench).

Plots
-----

The plot script doc/plots.py makes the first three plots from the run folders of the signoff run of commit 20badca
(``make plots``), and layout/plot.py draws the fourth from the GDS (``make png``).

.. image:: trip.png

Decoder outputs against the wire current at tt, with the whole bias chain from iref and no
mismatch (trip bench, extracted array).

.. image:: latency.png

One-bit latency per pair of successive symbols at each corner, with the limit in red (one-bit bench
inside the model command, extracted array).

.. image:: supply.png

Supply current of the four-bit link, bias included, at each corner (link bench, extracted array).

.. image:: tl_dmir.png

The drawn tl_dmir array of one decoder, 106.4 um x 20.5 um.

Not run and pending
-------------------

latency_fast is unmet at slow_hot (7.15 ns against 6 ns) after three recorded attempts, and stays
in signoff/pending with its analysis: a zero after a one discharges the input node through the input
diode alone, and its 1.5 pF of route and input gates hold about 4 ns of the latency at 105 C. Every
other corner meets 6 ns. The stretch row for the 1.5I threshold's sigma (3.55% of I against 2.5%)
is missed, and gates nothing.

The crossings of the specification's ranges were run once outside CI on the enc, ctree, trip and bit
benches. With fast transistors at 105 C and 1.08 V the 0.5I trip had fallen to 39.1% of I in the
slow range. The copy cascode replica now runs at the input diode's density at the trip, and that case
is held by the rows threshold_low_window_fast_hot and threshold_high_window_fast_hot. A larger
replica (four input units and a 2 um cascode at 0.5I) raised that trip to 43.4% but the 1.5I sigma to
4.96% of I at tt, so it was not taken.

Not run: the link at a second, slower turnaround, so the model's use of the shortest-turnaround
latency for slow islands rests on the design review's estimate. No noise figure is given, because
ngspice's devices are silent in transient and no .noise run was made. The threshold sigma at
slow_cold (1.70% and 3.89% of I, 30 samples) comes from one trip run outside CI with this commit's
circuit, and leaves the 1.5I threshold 0.11% of I inside the limit there. The controllers were not simulated
at gate level after the flow.
