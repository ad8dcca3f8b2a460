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

Each bit of tl_tx has a charge assist, tl_assist, beside its encoder at the encoder end of the
route. With assist high, the rise of req_in starts a pulse that drives the route towards the new
level. A change from idle towards zero (data_in low) gets a sink pulse, and a change towards one
(data_in high) a source pulse. The fall of req_in, a change towards idle, gets none and resets the
cell. Both pulse currents are legs mirrored from vbp, so they follow I in both ranges. The sink
carries 2.5I, one leg more than the 2I source, because a zero after a one is the slowest pair. The
width is set by gate delays in a two-stage chain whose stages are charged by I/4 legs, so it scales
as 1/I and the pulse charge is about the same in both ranges. With assist high each cell draws a
static I/2 for its sink mirror, and with assist low it draws nothing.

.. list-table:: tl_assist on a 5 mm route, assist bench, signoff run of commit 9982d70 (schematic)
   :header-rows: 1

   * - Change
     - Pulse
     - Current
     - Width, fast range
     - Width, slow range
     - Charge, both ranges
   * - idle to zero
     - sink
     - 2.5I
     - 1.24 to 1.75 ns
     - 3.76 to 5.27 ns
     - 137 to 211 fC
   * - idle to one
     - source
     - 2I
     - 1.16 to 1.62 ns
     - 3.56 to 5.03 ns
     - 116 to 148 fC
   * - zero or one to idle
     - none
     -
     -
     -
     -

The pulse is measured at the encoder end of the route at every corner. Its width is the time for
which the pulse current exceeds I. The static current per cell is 20.4 to 20.6 uA in the fast range
and 6.0 to 6.2 uA in the slow range.

One pulse size serves both route lengths. A 5 mm bit needs the charge of about 0.9 pF of input
gates and 262.7 fF/mm of route, and a 1 mm bit about half as much, so on 1 mm the pulse drives the
wire further past its level. Every symbol still decodes, and the handshake cycle on 1 mm stays
shorter than on 5 mm.

.. list-table:: one bit with the assist, 5 mm against 1 mm
   :header-rows: 1

   * - Corner and range
     - Route
     - Worst latency
     - Wire excursion past the one and zero levels
     - Handshake cycle
     - Run
   * - slow_hot, fast
     - 5 mm
     - 4.06 ns
     - 28.7%, 28.1% of I
     - 19.01 ns
     - signoff run, bit
   * - slow_hot, fast
     - 1 mm
     - 2.33 ns
     - 244%, 202% of I
     - 15.16 ns
     - by hand, bit
   * - slow_hot, slow
     - 5 mm
     - 6.09 ns
     - 99.8%, 43.9% of I
     - 31.46 ns
     - signoff run, bit
   * - slow_hot, slow
     - 1 mm
     - 3.85 ns
     - 475%, 221% of I
     - 25.41 ns
     - by hand, bit
   * - fast_cold, fast
     - 5 mm
     - 1.98 ns
     - 135.8%, 90.4% of I
     - 11.24 ns
     - signoff run, bit
   * - fast_cold, fast
     - 1 mm
     - 1.47 ns
     - 528%, 307% of I
     - 9.64 ns
     - by hand, bit
   * - fast_cold, slow
     - 5 mm
     - 3.64 ns
     - 232.4%, 125.3% of I
     - 23.57 ns
     - signoff run, bit
   * - fast_cold, slow
     - 1 mm
     - 2.77 ns
     - 1089%, 508% of I
     - 19.74 ns
     - by hand, bit

Every run is the one-bit bench (bench/bit.spice) with the extracted array. The 1 mm runs were made
by hand with ``signoff sim`` on a copy of the bench with its route set to 1 mm, on this commit's
design, and lost no symbol. The
excursion is the decoder input current's largest departure past the symbol's level, in % of I, and a
negative figure means that the level is not reached before req_in falls.

With assist low the link runs on the encoder's levels alone (the plain link). Its fast-range latency
is at most 9 ns, held by the row latency_fast_plain, and its worst pair on the one-bit bench takes
8.59 ns at slow_hot (by hand). The slow range of the plain link is run on the one-bit bench only,
where its worst pair takes 11.59 ns at tt, 12.95 ns at slow_cold, 15.61 ns at slow_hot and 9.85 ns
at fast_cold (the model command's one-bit runs, signoff run of commit 9982d70, extracted array).
The plain link draws 1.325 mA at tt in the fast range, against 1.462 mA with the assist (link
bench, signoff run of commit 9982d70).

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
   * - assist
     - in
     - charge assist, high in normal use (low gives the plain link, with its own figures)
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
   * - vack, vsack
     - supply
     - island B supply and ground of the acknowledge driver's last stage, taken to the island's
       grid on their own straps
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
runs with the extracted tl_dmir array and every other cell as schematic, in the signoff run of commit
9982d70. The assist is high unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Run
   * - latency, fast range (limit 6 ns)
     - 2.59 ns
     - 3.15 ns
     - 4.18 ns
     - 2.00 ns
     - link
   * - latency, slow range (limit 20 ns)
     - 4.35 ns
     - 4.98 ns
     - 6.11 ns
     - 3.62 ns
     - link
   * - handshake cycle, fast range
     - 14.33 ns
     - 18.71 ns
     - 19.42 ns
     - 11.60 ns
     - link
   * - handshake cycle, slow range
     - 27.62 ns
     - 35.24 ns
     - 32.58 ns
     - 24.32 ns
     - link
   * - latency, fast range, vdd 1.08 V and vrx 1.32 V
     - 2.70 ns
     - 2.88 ns
     - 4.05 ns
     - 2.11 ns
     - link
   * - latency, fast range, vdd 1.32 V and vrx 1.08 V
     - 2.69 ns
     - 2.99 ns
     - 4.14 ns
     - 2.10 ns
     - link
   * - latency, slow range, vdd 1.08 V and vrx 1.32 V
     - 4.44 ns
     - 4.25 ns
     - 6.03 ns
     - 3.64 ns
     - link
   * - latency, slow range, vdd 1.32 V and vrx 1.08 V
     - 4.40 ns
     - 4.89 ns
     - 6.03 ns
     - 3.52 ns
     - link
   * - latency, fast range, assist low (limit 9 ns)
     - 5.75 ns
     - 7.09 ns
     - 8.63 ns
     - 4.57 ns
     - link
   * - handshake cycle, fast range, assist low
     - 15.30 ns
     - 19.68 ns
     - 22.34 ns
     - 11.72 ns
     - link

The link runs use bench/link.spice (16 words, bits 0 and 1 on 1 mm, bits 2 and 3 on 5 mm, kit
drivers and loads). t_su, from data_in to req_in at the encoder pins, must be at least 0.3 ns, and
the benches use exactly 0.3 ns. The handshake cycle is that of islands that answer within 0.05 ns. A
clocked island adds its synchroniser and register delays on each side.

The latency counts from the word's presentation at the encoder pins (t_su before req_in) to the
later of req_out and data_out of a 5 mm bit. The worst pair is a zero after a one at every corner
with the assist, and at slow_hot without it. Without the assist the input node and its route are
discharged by the input diode alone, and with it the sink pulse removes most of that charge.

.. list-table:: one 5 mm bit at slow_hot, extracted array
   :header-rows: 1

   * - Figure
     - Fast range, assist high
     - Fast range, assist low
     - Slow range, assist high
     - Slow range, assist low
   * - zero after a settled idle
     - 3.95 ns
     - 8.32 ns
     - 5.87 ns
     - 14.68 ns
   * - zero after zero
     - 3.70 ns
     - 7.73 ns
     - 5.36 ns
     - 12.17 ns
   * - one after zero
     - 3.74 ns
     - 6.61 ns
     - 5.25 ns
     - 12.72 ns
   * - zero after one
     - 4.06 ns
     - 8.59 ns
     - 6.09 ns
     - 15.61 ns
   * - one after one
     - 3.33 ns
     - 5.80 ns
     - 4.38 ns
     - 9.70 ns
   * - wire excursion past the one and zero levels
     - 28.7%, 28.1% of I
     - -7.0%, -17.3% of I
     - 99.8%, 43.9% of I
     - -10.9%, -24.1% of I
   * - handshake cycle
     - 19.01 ns
     - 21.97 ns
     - 31.46 ns
     - 32.96 ns

The assisted columns come from the bit bench of the signoff run of commit 9982d70, and the plain
columns from the same bench run by hand (``signoff sim signoff/trilink.toml bit --corner slow_hot
--at fast=1,0 --at assist=0``). Without the assist the wire never passes a level within a symbol.

Range and start-up
------------------

The range pins change only while the link is idle. tl_bias lags the wire current as much as the
thresholds, so the wire-to-threshold ratio stays within 0.85 to 1.15 at slow_hot during a change,
and a word may follow t_settle = 500 ns after the change. The ratio spans 0.80 to 1.21 at tt, 0.76
to 1.28 at slow_cold and 0.78 to 1.26 at fast_cold, and every symbol decodes at every corner
(rangeswitch bench, signoff run of commit 9982d70, extracted array). Both pins low give a third of
the slow current, so a start from reset ramps like a range change. tl_tx_ctrl drives range_slow from
reset onwards, so the pins are one-hot except while island A is held in reset. With both pins high
both ranges add (52 uA), a code that decodes but is not used.

tl_rx shows no word without a transmitter. A detector in tl_rxbias holds every req_out low (hold)
until the bias line carries 3.0 uA at tt (1.5 to 4.9 uA over the corners), against the 6 uA of the
slow range, so a receiver whose island A is unpowered, or whose bias line is down, stays idle and
done stays low. The hold follows vrx as it ramps. tl_rx_ctrl takes no word before it has seen done
low once after its reset. The power bench runs the receiver with island A's supply off and vrx on,
and ramps the two supplies in both orders with both islands in reset, and counts no done edge at
any corner (0 edges at every corner in all three cases, the clean-clone CI run of commit 2cd9538). The supplies must ramp over 10 us or more, the ramp that the bench holds.
Island B must leave reset at least t_settle after the bias is up, and at least four of its clocks
before island A's first word, which follows island A's own release by one settle count.

Each island's supply and ground reach the macro through 2 ohm in the link and coupling benches,
which is 20 squares of Metal5 (a 200 um strap 10 um wide) at the 0.103 ohm per square of the kit's
technology LEF. The acknowledge driver's last stage swings wack with peaks near 10 mA, so it has its
own pins, vack and vsack, each taken to the island's grid through its own strap. On the decoders'
rails those peaks would move an idle input node against its ground. The coupling bench reads the
idle input node against the decoders' own ground: 2.8 to 5.4 mV over the corners and both ranges, with no false edge (the clean-clone CI run of commit 2cd9538).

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
before the count has run out, after reset too. tl_tx_ctrl does not drive assist, which the logic
bench ties high.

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

.. list-table:: flow results, the signoff run of commit 9982d70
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
file scaled by iref/10 uA. With assist high, the rise of req_in adds the assist pulse to each wire,
a sink in a zero and a source in a one, of the file's peak current (scaled like the levels) for the
file's width, and the pulse ends early if req_in or assist falls. An unknown assist pin makes the
wire unknown for the width of the pulse. Each decoder compares its wire current with the file's trip
currents scaled by wbias, and finds the range from wbias. A symbol reaches req_out and data_out
after the latency of its pair of successive symbols on its route, the first symbol after reset or a
range change after the settled-idle latency, and the return to idle after the release time of the
symbol that ends. Each latency comes from the assisted table when the wire current, as the symbol
arrives, lies past the symbol's level by more than a tenth of the idle level, and from the plain
table otherwise, and a release takes the table of the symbol that it ends. done and wack are
C-elements with the rise and fall delays of the completion tree and of the acknowledge path, the
latter taken to island A's end of the route.

The parameter files are written by model/characterise.py, the command bench ``model`` of
signoff/trilink.toml, from block runs at each corner: tl_enc's levels over a 5 mm route
(bench/enc.spice), the trip currents with the whole bias chain (bench/trip.spice), the completion
tree with the acknowledge path (bench/ctree.spice), and a 5 mm and a 1 mm bit with the route,
tl_assist and tl_dec (model/decode.spice), whose island emulates the acknowledge by the ctree run's
delays so that every pair is taken at the one-bit bench's shortest turnaround. The decoder run is
made with the assist on and off in both ranges. The pulse is read from an ammeter in the 5 mm bit's
assist. Its current is the median peak over the symbols of its kind, and its width is the median
charge over that peak. The same command then runs the model's self-checking bench (all 16 words in
both ranges with the assist on, then again with it off) under Icarus Verilog and Verilator, and the
one-bit transistor bench and the model at that corner in both ranges and both modes. A run takes
264 CPU s at slow_cold, the slowest corner. model/params/ holds the files of the four corners, each
written by model/characterise.py.

The model does not draw supply current, carries no mismatch or noise, steps the levels at a range
change instead of ramping them, and uses the shortest-turnaround latency whatever the turnaround, so
that a slower island sees the model up to a few percent slow.

.. list-table:: model against the one-bit transistor bench, worst latency of transistors and model
   :header-rows: 1

   * - Corner
     - Fast range, assist high
     - Fast range, assist low
     - Slow range, assist high
     - Slow range, assist low
     - Largest error (limit 15%)
     - Self-checking bench failures
   * - tt
     - 2.53, 2.51 ns
     - 5.71, 5.77 ns
     - 4.35, 4.32 ns
     - 11.59, 11.63 ns
     - 2.68%
     - 0
   * - slow_cold
     - 3.05, 3.02 ns
     - 7.04, 7.13 ns
     - 4.97, 4.91 ns
     - 12.95, 12.97 ns
     - 2.67%
     - 0
   * - slow_hot
     - 4.06, 3.99 ns
     - 8.59, 8.61 ns
     - 6.09, 5.86 ns
     - 15.61, 15.69 ns
     - 3.77%
     - 0
   * - fast_cold
     - 1.98, 1.95 ns
     - 4.53, 4.51 ns
     - 3.64, 3.61 ns
     - 9.85, 9.96 ns
     - 2.21%
     - 0

The error is taken over the first symbol and the four pairs of successive symbols of the one-bit
bench (bench/bit.spice), in each range and mode. The self-checking bench
(tb/model_words.sv) sends all 16 words with the assist on in the slow range and then in the fast
range, and again with it off in the fast range and then in the slow range, and checks each one
received, under Icarus Verilog and under Verilator.

Specification
-------------

Every row is held at every corner of signoff/trilink.limits.toml unless the corner column names
fewer. "extracted array" means the extracted tl_dmir with every other cell as schematic, and
"schematic" a bench that holds no decoder. Every figure comes from the signoff run of commit 9982d70
(``make test``), which met every row, and the run column names its bench. dmir_copy_error comes
from signoff/tl_dmir.toml in the same .ci/run.
The assist is high in every transistor row except latency_fast_plain, and model_latency and
model_bench take the model in both modes.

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
     - 4.18 ns
     - slow_hot (worst)
     - extracted array
     - link
   * - latency_slow
     - 20 ns
     - 6.11 ns
     - slow_hot (worst)
     - extracted array
     - link
   * - latency_fast_plain (own row)
     - 9 ns
     - 8.63 ns (assist low)
     - slow_hot (worst)
     - extracted array
     - link
   * - supply_fast
     - 2.4 mA
     - 1.462 mA (1.325 mA with the assist low)
     - tt
     - extracted array
     - link
   * - supply_slow
     - 0.8 mA
     - 0.599 mA
     - tt
     - extracted array
     - link
   * - threshold_low_sigma
     - 4% of I
     - 2.04% of I, 1.79 to 2.37% at 95% (100 samples, slow range)
     - tt
     - extracted array
     - trip
   * - threshold_high_sigma
     - 4% of I
     - 3.16% of I, 2.77 to 3.67% at 95% (100 samples, slow range)
     - tt
     - extracted array
     - trip
   * - threshold_low_sigma_stretch
     - 2.5% of I
     - 2.04% of I
     - tt
     - extracted array
     - trip
   * - threshold_high_sigma_stretch
     - 2.5% of I
     - 3.16% of I, missed (stretch, gates nothing)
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
     - 3.77% (worst)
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
   * - bit_latency_fast_hot (own row)
     - 6 ns
     - 5.23 ns (fast range)
     - ff, 105 C, 1.32 V, slow route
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
     - 44.9 to 49.1% of I
     - every corner, both ranges
     - extracted array
     - trip
   * - threshold_high_window (own row)
     - 135 to 165% of I
     - 145.0 to 150.1% of I
     - every corner, both ranges
     - extracted array
     - trip
   * - threshold_low_window_fast_hot (own row)
     - 40 to 60% of I
     - 45.1% (slow range) and 46.4% (fast range)
     - ff, 105 C, 1.08 V
     - extracted array
     - trip
   * - threshold_high_window_fast_hot (own row)
     - 135 to 165% of I
     - 151.9% (slow range) and 148.5% (fast range)
     - ff, 105 C, 1.08 V
     - extracted array
     - trip
   * - assist_sink_charge (own row)
     - 100 to 260 fC
     - 137 to 211 fC
     - every corner, both ranges
     - schematic
     - assist
   * - assist_source_charge (own row)
     - 85 to 210 fC
     - 116 to 148 fC
     - every corner, both ranges
     - schematic
     - assist
   * - cascode margin, least of the four decoder cascodes (figure, no row)
     - none
     - 27 mV (copy A, fast range)
     - slow_cold (least)
     - extracted array
     - trip
   * - tl_dmir: dmir_copy_error (own row)
     - 5%
     - 1.85%
     - slow_hot
     - extracted array
     - dmir, signoff/tl_dmir.toml

The trip bench gives each decoder cascode's margin as its Vds less the PSP model's vdss at idle.
The least of the four, always in the fast range, is 146 mV at tt, 27 mV at slow_cold, 47 mV at
slow_hot, 205 mV at fast_cold and 31 mV with fast transistors at 105 C and 1.08 V. Copy A sets it
at slow_cold and source B at the others.

The array is DRC clean on the kit's KLayout deck and matches its schematic in LVS (signoff/tl_dmir.toml).
Eight planted faults, each a patch applied to a copy of the project, run in every signoff run. The
two in tl_enc and tl_assist change the schematic that the layout script reads, and the fault
rebuilds the drawn cell, so the slip reaches the extracted netlist while LVS still matches:

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/rxbias_leg_unit.patch
     - one leg of tl_rxbias loses a unit
     - threshold_high_window
   * - tests/faults/enc_one_leg_units.patch
     - tl_enc's 2x leg has two units, drawn and in the schematic, so the model's one level equals idle
     - model_bench
   * - tests/faults/assist_short_chain.patch
     - tl_assist's two delay-chain legs have the 0.13u length of the switch beside them, drawn and in
       the schematic, so the pulse shrinks (at tt by hand, 71 to 79 fC of source)
     - assist_source_charge
   * - tests/faults/layout_dmir_short.patch
     - a via shorts two drains of the array
     - LVS of tl_dmir
   * - tests/faults/layout_drest_short.patch
     - a Metal1 bar shorts comparator node a to inverter a's output
     - LVS of tl_drest
   * - tests/faults/layout_enc_open_leg.patch
     - the via from one 1x-leg unit's drain to its track is left out
     - LVS of tl_enc
   * - tests/faults/layout_assist_short.patch
     - a stray Via2 shorts start_b to req_in
     - LVS of tl_assist
   * - tests/faults/rx_ack_follows_done.patch
     - rx_ack follows done instead of the capture
     - logic_bench

Layout
------

Four leaf cells of one bit are drawn by klayout.db scripts (layout/), each DRC clean in the kit's
KLayout deck and matched by LVS, and their extracted netlists replace the schematics in every
transistor run that this sheet quotes. The other cells (tl_bias, tl_rxbias, tl_ackrx, tl_ackdrv and
tl_c2) are still simulated from their schematics, and the macros' top levels are not drawn.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Size
     - Area
   * - tl_enc
     - six 12u/1u PMOS units of the 1x and 2x legs in one common-centroid row with end dummies,
       the steering pairs and their gates
     - 39.75 x 23.65 um
     - 940.1 um2
   * - tl_assist
     - four source units and five sink units in matched rows with dummies, their switches, the
       delay chain and the gates
     - 100.14 x 19.42 um
     - 1,944.7 um2
   * - tl_dmir
     - the decoder's input diode, copies and threshold sources, common-centroid with dummies
     - 106.42 x 20.50 um
     - 2,181.6 um2
   * - tl_drest
     - the comparator cascodes, clamps, restoring gates and bias decoupling of one decoder
     - 29.59 x 14.90 um
     - 440.9 um2

The areas are the figures of the signoff run of each cell's own configuration. A bit takes about
2,890 um2 of drawn cells in tl_tx and 2,620 um2 in tl_rx, before tl_bias, tl_rxbias, the completion
tree and the acknowledge path, which serve all four bits.

The extracted comparator nodes carry less than the schematic with its 3 fF wiring estimates (AC
admittance at 1 GHz at idle, bench/drest_nodes.spice):

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted, four corners and both ranges
     - Schematic, devices alone (by hand)
     - Schematic with its 3 fF estimate (by hand)
   * - A
     - 11.8 to 12.6 fF
     - 12.1 to 13.3 fF
     - 15.1 to 16.3 fF
   * - B
     - 27.9 to 30.4 fF
     - 29.2 to 31.8 fF
     - 32.2 to 34.8 fF

The extracted figures come from signoff/tl_drest.toml in the clean-clone CI run of commit 2cd9538.

The macros are planned as four bit slices stacked along the bus, each with its encoder and assist
in tl_tx and its mirror array and restoring gates in tl_rx, placed so that the wire pin sits at the
slice's route end:

.. code-block:: text

                 tl_tx (island A)                              tl_rx (island B)
     +------------------------------------+            +------------------------------------+
     | iref range_fast range_slow  tl_bias|== wbias ===|tl_rxbias                           |
     |                                    |            |                                    |
     | data_in[0] -> tl_enc  tl_assist    |== w[0] ====| tl_dmir  tl_drest    -> req_out[0] |
     | req_in, assist (to every slice)    |            |                      -> data_out[0]|
     | data_in[1] -> tl_enc  tl_assist    |== w[1] ====| tl_dmir  tl_drest    -> req_out[1] |
     | data_in[2] -> tl_enc  tl_assist    |== w[2] ====| tl_dmir  tl_drest    -> req_out[2] |
     | data_in[3] -> tl_enc  tl_assist    |== w[3] ====| tl_dmir  tl_drest    -> req_out[3] |
     | ack <- tl_ackrx                    |== wack ====| tl_ackdrv  tl_ctree  -> done       |
     |                                    |            |            vack vsack <- rx_ack    |
     | vdd, vss straps along the slices   |            | vrx, vss straps along the slices   |
     +------------------------------------+            +------------------------------------+
       island pins on the far edge           route pins on the facing edges, in bus order
                                             with a grounded shield between every two

The route pins keep the bus order of the routes (wbias, w[0] to w[3], wack) with a shield between
every two, so wack and wbias never sit beside a bit without one. vack and vsack sit at the wack end
of tl_rx beside tl_ackdrv.

32-bit bus
----------

The 32-bit bus is eight four-bit slices between two macros, tl_tx32 in island A and tl_rx32 in
island B. It takes 32 bit routes, one acknowledge route and one bias line, 34 wires where a
dual-rail bus needs 65. Both macros are schematics built from the leaf cells of tl_tx and tl_rx,
and their top levels are not drawn.

tl_tx32 holds one tl_bias for the whole bus, 32 tl_enc each with its tl_assist, and one tl_ackrx.
req_in and assist reach every slice. tl_rx32 holds 32 tl_dec, a completion tree of 31 tl_c2 over
the 32 req_out with one more tl_c2 for C(done, rx_ack), and one tl_ackdrv on its own supply pins.
req_out stays inside tl_rx32, because done carries the word's validity, and ngspice does not keep
a subcircuit's pins beyond the hundredth apart from the deck's parameters (doc/failures.rst).

The bias line carries 0.5I, which is one tl_rxbias's worth. A tl_rxbias in every slice on that line
would split it eight ways, and one tl_rxbias has legs for four decoders only. tl_rx32 therefore
terminates the line in one tl_rxbias whose two legs feed the reference diodes of two tl_dmir arrays
with grounded inputs. Each array's 0.5I source feeds one slice's tl_rxbias and its 1.5I source three
more, so every slice has a tl_rxbias of its own, fed the line current, with its detector and its
cascode and clamp gates. The line block's other two legs are grounded and draw nothing.

.. list-table:: pins of tl_tx32
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - island A supply, common ground
   * - iref
     - in
     - 10 uA reference current into tl_bias
   * - range_fast, range_slow
     - in
     - one-hot range select
   * - assist
     - in
     - charge-assist pulses on (high in normal use) or off
   * - req_in
     - in
     - four-phase request of the whole word
   * - data_in[31:0]
     - in
     - bundled data from island A
   * - ack
     - out
     - acknowledge to island A
   * - w[31:0], wbias
     - out
     - bit routes and bias line
   * - wack
     - in
     - acknowledge route

.. list-table:: pins of tl_rx32
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vrx, vss
     - supply
     - island B supply, common ground
   * - vack, vsack
     - supply
     - supply and ground of tl_ackdrv's last stage
   * - w[31:0], wbias
     - in
     - bit routes and bias line
   * - data_out[31:0]
     - out
     - per-bit data
   * - done
     - out
     - all 32 bits valid
   * - rx_ack
     - in
     - island B has captured the word
   * - wack
     - out
     - acknowledge route

The bus bench, bench/bus32.spice, runs both macros with every bit on a 5 mm route, the acknowledge
route and the bias line, with kit drivers (sg13g2_buf_2) and loads (sg13g2_inv_1) and the rails of
the link bench (2 ohm shunted by 1 nH on each supply and ground). Every route shares a grounded
shield with one neighbour at the residual coupling of tl_route_pair: the bias line with bit 0, bit
31 with the acknowledge route, and the other bits in pairs. Its islands (tb/bus32_islands.sv) send
eight words at the shortest turnaround, in which every bit takes each of the four changes 0-0, 0-1,
1-0 and 1-1 and no two bits share a sequence. bench/bus32meas.py counts every word lost, wrong or
extra, and gives the worst latency over all 32 bits, from presentation to the later of req_out and
data_out, and the mean handshake cycle. The supply current is the mean over the run, per supply,
with iref. The tl_dmir, tl_drest, tl_enc and tl_assist cells run from their extracted netlists and
the other cells from their schematics.

.. list-table:: 32-bit bus, assist high, eight words
   :header-rows: 1

   * - Corner and range
     - Errors
     - Worst latency
     - Cycle
     - vdd
     - vrx
     - vack
     - Total
     - CPU minutes
   * - tt, fast
     - 0
     - 4.03 ns
     - 19.76 ns
     - 5.229 mA
     - 5.096 mA
     - 0.081 mA
     - 10.406 mA
     - 19.2
   * - tt, slow
     - 0
     - 5.60 ns
     - 32.36 ns
     - 1.810 mA
     - 2.114 mA
     - 0.051 mA
     - 3.974 mA
     - 20.0
   * - slow_hot, fast
     - 0
     - 6.41 ns
     - 28.14 ns
     - 4.976 mA
     - 4.438 mA
     - 0.059 mA
     - 9.473 mA
     - 17.0
   * - slow_hot, slow
     - 0
     - 8.22 ns
     - 41.26 ns
     - 1.680 mA
     - 1.621 mA
     - 0.041 mA
     - 3.343 mA
     - 23.7

Each run was made on its own with ``signoff sim bench/bus32.toml bus32 --corner CORNER --at fast=F
--samples 0 -j 1`` at commit 1ed4d2a, the command of ``make bus32`` taken one corner and range at a
time, and its CPU minutes are those of /usr/bin/time. The other corners are not run.

req_in reaches 32 tl_enc and 32 tl_assist gates and is driven in the bench by one sg13g2_buf_2, so
it crosses half the supply 1.6 ns (tt) and 2.3 ns (slow_hot, fast range) after the word's
presentation, against the 0.3 ns of t_su, and every latency above carries that delay. A request
tree in tl_tx32, or a driver sized for the net, is not built yet. In one trial
run by hand on a copy of the bench with req_in driven by sg13g2_buf_16 (slow_hot, fast range), every
word passed with a worst latency of 4.26 ns and a cycle of 23.52 ns, in 15.9 CPU minutes.

The receiver's thresholds were read with the method of the trip bench on tl_rx32 with its whole bias
chain (bench/bus32trip.spice): tl_bias, the 5 mm bias line, and a DC sweep of bits 0 and 31 while
the other 30 wires sit at I. Bit 0 is fed from the 0.5I source of the first array and bit 31 from
the 1.5I source of the second, and their trips agree within 0.01% of I.

.. list-table:: thresholds of tl_rx32, no mismatch
   :header-rows: 1

   * - Corner and range
     - Slice share of the line current
     - 0.5I trip
     - 1.5I trip
   * - tt, fast
     - 100.8%
     - 48.3% of I
     - 149.0% of I
   * - tt, slow
     - 102.3%
     - 49.5% of I
     - 152.6% of I
   * - slow_hot, fast
     - 100.0%
     - 45.9% of I
     - 144.9% of I
   * - slow_hot, slow
     - 101.6%
     - 49.9% of I
     - 149.5% of I

These come from ``signoff sim bench/bus32.toml bus32trip --corner tt --at fast=1,0 --samples 0``
and the same at slow_hot. Both stay inside the 40 to 60% and 135 to 165% of I of
threshold_low_window and threshold_high_window. The fan-out arrays' sources are not cascoded, so a
slice takes up to 2.3% more than the line current in the slow range, where its tl_rxbias diode
sits lowest, and the 1.5I trip moves up by as much. The trip sigma of the bus, the slow_cold and
fast_cold corners, the split supplies and a range change on the bus are not run.

Plots
-----

The plot script doc/plots.py redraws the first three plots from the run folders of the signoff run
of commit 5e65e1c (``make plots``), and layout/plot.py draws the fourth from the GDS (``make png``).

.. image:: trip.png

Decoder outputs against the wire current at tt, with the whole bias chain from iref and no
mismatch (trip bench, extracted array).

.. image:: latency.png

One-bit latency per pair of successive symbols at each corner with the assist high, with the limit
in red (the one-bit bench's own runs, bench/bit.spice, extracted array).

.. image:: supply.png

Supply current of the four-bit link with the assist high, bias included, at each corner (link
bench, extracted array).

.. image:: tl_dmir.png

The drawn tl_dmir array of one decoder, 106.4 um x 20.5 um.

Not run and pending
-------------------

Every locked row is met in the clean-clone CI run of commit 2cd9538, which ends SIGNOFF OPEN for trilink only because two
planted faults are open, and SIGNOFF PASS for tl_dmir, tl_drest, tl_enc and tl_assist. Every link,
bit, trip, rangeswitch, coupling and power run there used the extracted tl_dmir, tl_drest, tl_enc and
tl_assist. latency_fast is 4.19 ns and latency_slow 6.06 ns at slow_hot, latency_fast_plain 8.63 ns,
and the supply 1.489 mA and 0.619 mA at tt. signoff/pending lists the two schematic faults of tl_enc
and tl_assist, which no longer reach the drawn cells, the 32-bit bus, the crossings (last run before
these cells were drawn) and the rest of this datasheet's integration section (R32). The other
figures of this sheet are from the run of commit 9982d70 unless they name another run.

The threshold sigma was also run by hand on the trip bench (slow range, extracted array), with 95%
bounds from the chi-square distribution:

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples and seed
     - 0.5I threshold
     - 1.5I threshold
   * - tt
     - 300, seed 11
     - 2.03% of I (1.88 to 2.20%)
     - 3.09% of I (2.86 to 3.36%)
   * - tt
     - 100, seed 7
     - 2.20% of I
     - 3.10% of I
   * - slow_cold
     - 100, seed 13
     - 2.55% of I (2.24 to 2.97%)
     - 3.28% of I (2.88 to 3.81%)

At slow_cold the upper bound of the 1.5I sigma stays inside the 4% limit. Split by device group
(``make shares``, tt, slow range, extracted array) the shares add in root sum to 1.97% and 3.10% of
I against the 2.04% and 3.16% measured, and copy B (1.98%) and the input diode (1.90%) carry most of
the 1.5I figure.

The crossings of the specification's ranges were run once by hand on the drawn cells, all four
extracted, with the bit, trip, assist and ctree benches: slow_cold at 1.32 V, fast transistors at
105 C and 1.08 V, the slow route with fast transistors at -20 C and at 105 C, and the fast route with
slow_hot transistors (README, crossings table). Every symbol decodes, the trips stay within 43.4 to
49.1% and 145.0 to 153.2% of I, every cascode margin stays positive (least 31 mV), and the encoder's
one level stays within 0.2% of twice its idle level. The assist's pulse is weakest with fast
transistors at 105 C, where the trip level of its delay chain, an NMOS threshold, is lowest, and
its charge falls to 72 to 100 fC of sink and 82 to 92 fC of source. The windows of
assist_sink_charge and assist_source_charge are held at the four corners only. With the slow route
as well, the fast-range one-bit latency is 5.21 ns, the longest fast-range figure of any run, and
the row bit_latency_fast_hot holds it to 6 ns in every signoff run; the slow-range one is 9.76 ns.
The fast-hot trip case is held by the rows threshold_low_window_fast_hot and
threshold_high_window_fast_hot.

Not run: the link at a second, slower turnaround, so the model's use of the shortest-turnaround
latency for slow islands rests on the design review's estimate. The slow range with the assist low
is not run on the link bench. No noise figure is given, because ngspice's devices are silent in
transient and no .noise run was made. The controllers were not simulated at gate level after the
flow.
