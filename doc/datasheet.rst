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

model/tl_tx.sv and model/tl_rx.sv have the pins of the macros, with real currents on w[3:0], wbias
and iref and real supplies, and tl_rx adds the output valid. Both read the parameter file named by
the plusarg ``+trilink_params=model/params/CORNER.txt`` at time 0, and stop with $fatal on a missing,
unknown, repeated or garbled entry. tl_rx takes the route length of each bit in mm as the real
parameters ROUTE0_MM to ROUTE3_MM (1, 1, 5 and 5 by default). model/tl_tx32.sv and
model/tl_rx32.sv place eight slices on one bias line with one completion over the 32 req_out and
one acknowledge (ROUTE_MM, 5 by default). The completion delays there are the four-bit tree's
scaled by 5/2, because a tree of two-input C-elements is five deep over 32 inputs and two deep over
four.

Each symbol's latency is computed from the following equations at every event, and nothing is
played back from a table.

.. list-table:: model equations
   :header-rows: 1

   * - Stage
     - Equation
     - Parameters
   * - Encoder
     - the wire current steps to zero_ua, idle_ua or one_ua (scaled by iref/10 uA) encoder_delay_ns
       after req_in or data_in
     - idle_ua, zero_ua, one_ua, encoder_delay_ns
   * - Assist
     - with assist high, the rise of req_in adds a rectangle of -assist_sink_ua (zero) or
       +assist_source_ua (one) for assist_sink_ns or assist_source_ns, ended early by req_in or
       assist falling
     - assist_sink_ua, assist_sink_ns, assist_source_ua, assist_source_ns
   * - Route
     - R = route_ohm_per_mm L and C_r = route_ff_per_mm L. The wire current reaches the decoder
       0.38 R C_r later (the 50% delay of a distributed RC line), and C_r is added to the input node
     - route_ohm_per_mm, route_ff_per_mm, ROUTEn_MM
   * - Input node
     - K di/dt = i (j - i) with K = (c_in_ff + C_r) n kT/q, for the diode current i and the wire
       current j at the decoder. For j = 0, i = i0/(1 + t/tau0) with tau0 = K/i0. Otherwise
       i = j/(1 + (j/i0 - 1) exp(-j t/K)), an exponential approach to the idle or one level
     - c_in_ff, slope_factor (n), temp_c
   * - Comparators
     - a comparator starts to switch when i crosses trip_low_ua or trip_high_ua (scaled by wbias).
       Its node must then take the overdrive charge, the integral of (i - trip) = (j - trip) t -
       K ln(i/i_trip), equal to comparator_EDGE_fc, and the restoring gates add comparator_EDGE_ns.
       A crossing back before that cancels the edge
     - trip_low_ua, trip_high_ua, bias_ua, comparator_{low_fall, low_rise, high_rise, high_fall}_{fc, ns}
   * - Outputs
     - req_out is low only at idle and data_out follows the 1.5I comparator alone
     -
   * - Completion and acknowledge
     - done is the C-element of the four req_out after done_rise_ns or done_fall_ns, and wack the
       C-element of done and rx_ack after ack_rise_ns or ack_fall_ns, to island A's end of the route
     - done_rise_ns, done_fall_ns, ack_rise_ns, ack_fall_ns

The diode current and the time of its last change carry over from symbol to symbol, so a short
turnaround, a stall and a settled idle follow from the same equations. A bias step moves both trips
at once, and a trip that passes the node starts its comparator as a crossing does.

valid is low, and every output that the condition reaches is x under Icarus Verilog, in these
states. Verilator has two states, so there the outputs read 0 and only valid tells.

.. list-table:: undefined states of the model
   :header-rows: 1

   * - State
     - Outputs
   * - vdd or vrx outside 1.08 to 1.32 V
     - tl_tx drives every wire and wbias unknown, tl_rx shows x on every bit
   * - range pins not one-hot (both high or both low)
     - tl_tx drives every wire and wbias unknown
   * - bias line below half the slow range's bias_ua, or unknown
     - x on every bit
   * - within t_settle (500 ns) of a range change, or of the bias coming up after time 0
     - an idle wire shows idle, a symbol shows x; the node restarts from its settled level at the end
   * - wire current within 10% of I of either trip
     - x on that bit. The band is three sigma of the 1.5I trip's mismatch (3.16% of I, 100
       samples at tt), rounded up
   * - a comparator edge whose block run did not complete (-1 in the file)
     - $fatal with the key's name when the edge is needed

An unknown current travels as -1e30 A and not as NaN, because Verilator finds every NaN changed and
never settles an event control on it.

The parameter files are written by model/characterise.py, the command bench ``model`` of
signoff/trilink.toml, from block runs at each corner that hold no part of the one-bit bench's
reference circuit in its place:

.. list-table:: model characterisation
   :header-rows: 1

   * - Run
     - Parameters
   * - bench/enc.spice, tl_bias and tl_enc into a 5 mm route and a diode load
     - idle_ua, zero_ua, one_ua
   * - bench/trip.spice, one decoder with the whole bias chain from iref
     - trip_low_ua, trip_high_ua, bias_ua
   * - model/encstep.spice, tl_bias, tl_enc and tl_assist into a 0 V ammeter at 0.3 V, symbols with
       the assist low and high
     - encoder_delay_ns (mean of a zero, a one and their returns, from req_in at half the supply
       to the current halfway), the pulses (width the time above I, current the charge over the
       width)
   * - model/decstep.spice, tl_rxbias and tl_dec alone, the bias line fed 0.5I, the input driven
       by current steps with 100 ps edges through 10 Mohm and 20 fF
     - slope_factor from the DC transfer between the two trips, c_in_ff from the time to each
       trip after a step from I to 0 and from 1.25I to 3I, and each comparator edge's charge and
       gate delay from the same edge at two overdrives
   * - bench/route.spice and the corner's rroute, croute and temperature (read, not fitted)
     - route_ohm_per_mm (229 ohm/mm with tc1 3.5e-3/K), route_ff_per_mm (262.7 fF/mm)
   * - bench/ctree.spice, the completion tree and the acknowledge path
     - done_rise_ns, done_fall_ns, ack_rise_ns, ack_fall_ns

The same command then runs the model's benches under Icarus Verilog and Verilator, and compares the
model with the one-bit transistor bench (bench/bit.spice, 5 mm) in both ranges and both modes.
tb/model_words.sv sends the 16 words from a settled idle (2 us apart) in the slow range with the
assist high, the fast range with it high, then low, and the slow range with it low, and holds each
bit's latency and release and both halves of each handshake to known answers that it computes from
the same equations in its own code (within 0.5% and 5 ps). Every word is then sent again at the
shortest turnaround and only its data checked, and the bench ends with each undefined state above.
A model whose encoder, route, comparator gate or completion delay, or whose node charge, is doubled
fails it (tests/test_model.py), and so does the planted fault model_latency_double. tb/model_bus32.sv
sends 16 32-bit words in each range through tl_tx32 and tl_rx32.

The parameters of the four corners follow. The slow-range keys are those of 12 uA and the fast-range
keys those of 40 uA.

.. list-table:: model parameters per corner, model/params/ (``signoff sim signoff/trilink.toml model --corner CORNER --samples 0 -j 2``, by hand)
   :header-rows: 1

   * - Key
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - fast.idle_ua
     - 40.32
     - 40.01
     - 40.16
     - 40.78
   * - fast.zero_ua
     - 0.1682
     - 0.1655
     - 0.2263
     - 0.1217
   * - fast.one_ua
     - 80.56
     - 79.83
     - 79.76
     - 81.5
   * - fast.bias_ua
     - 20.05
     - 19.91
     - 19.94
     - 20.14
   * - fast.trip_low_ua
     - 19.19
     - 17.98
     - 18.37
     - 18.74
   * - fast.trip_high_ua
     - 59.15
     - 58.05
     - 57.99
     - 59.91
   * - fast.encoder_delay_ns
     - 0.321
     - 0.4677
     - 0.49
     - 0.1592
   * - fast.assist_sink_ua
     - 146.9
     - 130.1
     - 131
     - 155.8
   * - fast.assist_sink_ns
     - 1.23
     - 1.674
     - 1.375
     - 1.094
   * - fast.assist_source_ua
     - 108.9
     - 96.95
     - 100.1
     - 120.3
   * - fast.assist_source_ns
     - 1.172
     - 1.569
     - 1.247
     - 1.02
   * - fast.c_in_ff
     - 857
     - 852
     - 836.6
     - 893.7
   * - fast.slope_factor
     - 1.838
     - 1.876
     - 1.817
     - 1.863
   * - fast.comparator_low_fall_fc
     - 1.067
     - 4.402
     - 2.09
     - 0.8371
   * - fast.comparator_low_fall_ns
     - 0.7439
     - 0.6628
     - 0.9399
     - 0.6205
   * - fast.comparator_low_rise_fc
     - 0.104
     - 2.692
     - 0
     - 0.5676
   * - fast.comparator_low_rise_ns
     - 2.651
     - 2.45
     - 3.202
     - 2.305
   * - fast.comparator_high_rise_fc
     - 6.41
     - 10.7
     - 8.205
     - 7.669
   * - fast.comparator_high_rise_ns
     - 0.5029
     - 0.6801
     - 0.6793
     - 0.3998
   * - fast.comparator_high_fall_fc
     - 22.35
     - 24.66
     - 18.39
     - 24.97
   * - fast.comparator_high_fall_ns
     - 1.228
     - 1.714
     - 1.425
     - 1.081
   * - slow.idle_ua
     - 12.17
     - 11.99
     - 12.06
     - 12.37
   * - slow.zero_ua
     - 0.1649
     - 0.1622
     - 0.2187
     - 0.1201
   * - slow.one_ua
     - 24.33
     - 23.96
     - 24.11
     - 24.73
   * - slow.bias_ua
     - 6.028
     - 5.991
     - 6.006
     - 6.057
   * - slow.trip_low_ua
     - 5.807
     - 5.779
     - 5.893
     - 5.656
   * - slow.trip_high_ua
     - 17.89
     - 17.39
     - 17.65
     - 18.01
   * - slow.encoder_delay_ns
     - 0.2504
     - 0.3675
     - 0.3741
     - 0.1829
   * - slow.assist_sink_ua
     - 46.13
     - 39.99
     - 42.09
     - 50.89
   * - slow.assist_sink_ns
     - 3.415
     - 4.715
     - 3.65
     - 3.02
   * - slow.assist_source_ua
     - 34.75
     - 30.46
     - 32.47
     - 38.69
   * - slow.assist_source_ns
     - 3.303
     - 4.607
     - 3.512
     - 2.894
   * - slow.c_in_ff
     - 648
     - 637.1
     - 640.8
     - 670.8
   * - slow.slope_factor
     - 1.435
     - 1.454
     - 1.419
     - 1.455
   * - slow.comparator_low_fall_fc
     - 0.5539
     - 2.123
     - 0.8146
     - 0.748
   * - slow.comparator_low_fall_ns
     - 1.49
     - 1.482
     - 1.861
     - 1.234
   * - slow.comparator_low_rise_fc
     - 1.546
     - 3.361
     - 0.3533
     - 2.988
   * - slow.comparator_low_rise_ns
     - 4.698
     - 4.599
     - 5.864
     - 4.085
   * - slow.comparator_high_rise_fc
     - 5.204
     - 5.436
     - 4.641
     - 6.592
   * - slow.comparator_high_rise_ns
     - 0.8437
     - 1.046
     - 1.117
     - 0.6932
   * - slow.comparator_high_fall_fc
     - 18.33
     - 15.13
     - 14.03
     - 20.74
   * - slow.comparator_high_fall_ns
     - 2.808
     - 4.636
     - 2.952
     - 2.645
   * - temp_c
     - 27
     - -20
     - 105
     - -20
   * - route_ohm_per_mm
     - 229
     - 250.6
     - 381.9
     - 143.5
   * - route_ff_per_mm
     - 262.7
     - 302.1
     - 302.1
     - 223.3
   * - done_rise_ns
     - 0.2112
     - 0.3272
     - 0.3315
     - 0.1461
   * - done_fall_ns
     - 0.2216
     - 0.358
     - 0.3441
     - 0.1473
   * - ack_rise_ns
     - 1.078
     - 1.65
     - 1.912
     - 0.6345
   * - ack_fall_ns
     - 1.033
     - 1.61
     - 1.834
     - 0.6071

The error is the largest over the first symbol and the four pairs of successive symbols of the
one-bit bench in each range and mode, from the same runs. fast_cold misses the 15% of
model_latency in the slow range with the assist, where a one after a one takes 2.79 ns in the
model against 2.38 ns on transistors, and the row is listed in signoff/pending. One slope factor
and one C_in serve both sides of idle, while the input node's n Ut runs from about 35 mV below 0.5I
to 55 mV above I at tt in the fast range (decstep transfer), so the model is slow on a one that starts below idle.
A model run took 6.3 to 6.9 CPU minutes, the most at slow_cold.

The model was also compared by hand, at tt with the assist high and the parameters of the tt run
above, on routes of 3 mm and 8 mm, which no characterisation run uses, and at the 5 mm route with a
slower turnaround, each island reacting in 5 ns instead of 0.05 ns. The transistor runs used copies
of bench/bit.spice with the route's len set to the length and of tb/bit_handshake.svh with T_REACT
set to 5.0, run by model/characterise.py's simulate() with the tt run's header and netlist, and the
model ran tb/model_bit.sv built with ``-P model_bit.ROUTE_MM=3.0`` (or 8.0) or with the slower
handshake file. The latencies are of transistors and model, worst pair first.

.. list-table:: model against the one-bit transistor bench away from the characterised case (tt, assist high, by hand)
   :header-rows: 1

   * - Case
     - Fast range, worst pair
     - Fast range, largest error
     - Slow range, worst pair
     - Slow range, largest error
   * - 3 mm route
     - 2.03, 2.16 ns (zero after one)
     - 7.6% (zero after zero)
     - 3.45, 3.48 ns (zero after one)
     - 13.2% (one after one)
   * - 8 mm route
     - 3.61, 3.59 ns (one after zero)
     - 19.9% (zero after zero, 3.03 against 3.63 ns)
     - 5.50, 5.65 ns (zero after one)
     - 16.5% (one after one, 4.09 against 4.77 ns)
   * - 5 mm, 5 ns island turnaround
     - 2.44, 2.66 ns (zero after one)
     - 9.8% (zero after zero)
     - 4.09, 4.17 ns (zero after one)
     - 9.5% (one after one)

Every symbol decoded in all six pairs of runs. The model stays slow on 8 mm, most on pairs that
follow the same symbol, where the node starts furthest from idle, so the 15% of model_latency holds
it at 3 mm and at the slower turnaround but not at 8 mm. These runs took 37 to 61 CPU s each.

The model does not draw supply current and carries no mismatch or noise. It steps the levels at a
range change where tl_bias ramps them, which is why it shows x for a symbol within t_settle.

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
Nine planted faults, each a patch applied to a copy of the project, run in every signoff run. The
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
   * - tests/faults/model_latency_double.patch
     - the model applies the encoder's switching delay twice
     - model_bench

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
