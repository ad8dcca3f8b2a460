trilink datasheet
=================

.. |run| replace:: the clean-clone CI run of commit 85ea141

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

.. list-table:: tl_assist pulses
   :header-rows: 1

   * - Change
     - Pulse
     - Current
   * - idle to zero
     - sink
     - 2.5I
   * - idle to one
     - source
     - 2I
   * - zero or one to idle
     - none
     -

The assist bench (bench/assist.spice) measures each pulse at the encoder end of a 5 mm route at every
corner. Its width is the time for which the pulse current exceeds I, and its charge and width at
each corner are in the table of thresholds and assist pulses under Specification.

One pulse size serves both route lengths. A 5 mm bit needs the charge of about 0.9 pF of input
gates and 262.7 fF/mm of route, and a 1 mm bit about half as much, so on 1 mm the pulse drives the
wire further past its level. Every symbol still decodes, and the handshake cycle on 1 mm stays
shorter than on 5 mm.

.. list-table:: one bit with the assist on a 1 mm route, by hand
   :header-rows: 1

   * - Corner
     - Range
     - Worst latency
     - Wire excursion past the one and zero levels
     - Handshake cycle
   * - tt
     - fast
     - 1.69 ns
     - 397%, 263% of I
     - 11.60 ns
   * - tt
     - slow
     - 2.89 ns
     - 722%, 327% of I
     - 21.26 ns
   * - slow_cold
     - fast
     - 2.13 ns
     - 298%, 280% of I
     - 15.27 ns
   * - slow_cold
     - slow
     - 3.40 ns
     - 504%, 412% of I
     - 27.07 ns
   * - slow_hot
     - fast
     - 2.34 ns
     - 256%, 198% of I
     - 15.27 ns
   * - slow_hot
     - slow
     - 3.74 ns
     - 472%, 229% of I
     - 24.80 ns
   * - fast_cold
     - fast
     - 1.42 ns
     - 548%, 313% of I
     - 9.47 ns
   * - fast_cold
     - slow
     - 2.61 ns
     - 1039%, 463% of I
     - 18.66 ns

The 1 mm runs are the one-bit bench with its bit's route set to 1 mm (bias and acknowledge routes
stay 5 mm), run by hand with ``signoff sim signoff/trilink.toml bit --corner
tt,slow_cold,slow_hot,fast_cold --at fast=1,0 --samples 0`` on commit 1b7cd6c, whose cells are those
of |run|, with tl_dmir, tl_drest, tl_enc and tl_assist extracted. None lost a symbol, and the runs
took 9.2 CPU minutes in all. The one-bit table under Timing gives the 5 mm figures. The excursion is
the decoder input current's largest departure past the symbol's level, in % of I, and a negative
figure means that the level is not reached before req_in falls.

With assist low the link runs on the encoder's levels alone (the plain link). Its fast-range latency
is at most 9 ns, held by the row latency_fast_plain, and the link tables under Timing give its
latency, cycle and supply current at each corner. The slow range of the plain link was not run.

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

Operating conditions
--------------------

.. list-table:: recommended operating conditions
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Note
   * - vdd (island A)
     - 1.08 V
     - 1.2 V
     - 1.32 V
     -
   * - vrx and vack (island B)
     - 1.08 V
     - 1.2 V
     - 1.32 V
     - independent of vdd, vack equal to vrx
   * - temperature
     - -20 C
     - 27 C
     - 105 C
     -
   * - iref
     -
     - 10 uA
     -
     - sets I, the levels and both thresholds in proportion
   * - route length, w[3:0], wack and wbias
     - 1 mm
     -
     - 5 mm
     - shielded metal3 bus, see Integration
   * - t_su, data_in to req_in
     - 0.3 ns
     -
     -
     - at the encoder pins
   * - supply ramp
     - 10 us
     -
     -
     - either order, both islands in reset
   * - island clocks
     -
     - 500 MHz
     - 500 MHz
     - controllers as synthesised (2.0 ns)

.. list-table:: absolute maximum ratings
   :header-rows: 1

   * - Parameter
     - Limit
     - Source
   * - vdd, vrx, vack, or any pin, to vss
     - 1.5 V
     - the kit's maximum drain-source voltage of its low-voltage MOS devices (ngspice model files)
   * - any pin below vss
     - not given
     - the kit's documents on this machine give no figure that the design could quote

Nothing outside the recommended conditions was simulated, except the crossings listed in the README
(slow_cold transistors at 1.32 V, fast transistors at 105 C). Stress beyond 1.32 V was not run.

Timing
------

Every figure in the tables below is the worst over the word sequence at the shortest turnaround, from
transistor runs in |run|, with tl_dmir, tl_drest, tl_enc and tl_assist extracted and tl_bias,
tl_rxbias, tl_ackrx, tl_ackdrv, tl_c2 and the kit cells from their schematics. The assist is high
unless the row says otherwise.

.. include:: figures/link.rst

The link runs use bench/link.spice, with 16 words, bits 0 and 1 on 1 mm routes and bits 2 and 3,
wack and wbias on 5 mm routes. t_su, from data_in to req_in at the encoder pins, must be at least
0.3 ns, and the bench uses exactly 0.3 ns. The handshake cycle is that of islands that answer within
0.05 ns. A clocked island adds its synchroniser and register delays on each side.

.. list-table:: drivers and loads of the link bench
   :header-rows: 1

   * - Pin
     - Driver or load
   * - req_in, data_in[3:0], assist
     - sg13g2_buf_2 on its own supply at vdd, from island A in d_cosim (40 ps edges, 100 ps delay)
   * - rx_ack
     - sg13g2_buf_2 on its own supply at vrx, from island B in d_cosim
   * - range_fast, range_slow
     - static, through 1 kohm from vdd or ground
   * - iref
     - 10 uA from vdd
   * - ack
     - sg13g2_inv_1 input on its own supply at vdd
   * - req_out[3:0], data_out[3:0], done
     - sg13g2_inv_1 input each, on its own supply at vrx
   * - w[3:0], wbias, wack
     - bench/route.spice, five pi sections of 229 ohm/mm and 262.7 fF/mm at typical, scaled by the
       corner's rroute and croute
   * - vdd, vss (A), vrx, vss (B), vack, vsack
     - 2 ohm each from an ideal source, shunted by 1 nH (20 squares of Metal5)

A four-phase transfer at the pins, with the latency and cycle as the tables count them:

.. code-block:: text

                      < t_su >
   data_in  ==========X====================================================X========
   req_in   _________________/------------------------\___________________________/-
   req_out  __________________________/---------------------\_______________________
   data_out __________________________/---------------------\_______________________
   done     _____________________________/---------------------\____________________
   rx_ack   _________________________________/---------------------\________________
   ack      _____________________________________/---------------------\____________
                      <--- latency --->
                             <---------------------- cycle ----------------------->

The latency counts from the word's presentation (t_su before req_in) to the later of req_out and
data_out of a 5 mm bit, and the cycle from one rise of req_in to the next. The diagram shows a one,
and a zero leaves data_out low. data_out moves no later than req_out. req_in falls after ack rises,
and the outputs return to idle after req_in falls.

The worst pair is a zero after a one at every corner with the assist. Without the assist the input
node and its route are discharged by the input diode alone, and with it the sink pulse removes most
of that charge. The one-bit bench (bench/bit.spice) takes one 5 mm bit with its bias chain,
completion tree and acknowledge path through each pair of successive symbols:

.. include:: figures/bit.rst

The excursion is the decoder input current's largest departure past the symbol's level, in % of I,
and a negative figure means that the level is not reached before req_in falls.

Start-up, reset and range
-------------------------

The link starts in this order:

#. Both islands are held in reset while vdd and vrx ramp, in either order, over 10 us or more.
   tl_tx_ctrl drives range_slow from reset onwards, so the range pins are one-hot except while
   island A is held in reset. Both pins low give a third of the slow current, so a start ramps the
   bias like a range change.
#. A detector in tl_rxbias holds every req_out low until the bias line carries about half the
   slow range's 6 uA (3.0 uA at tt, 1.5 to 4.9 uA over the corners, found by hand on the schematic
   of tl_rxbias), so a receiver whose island A is unpowered, or whose bias line is down, stays
   idle and done stays low. The hold follows vrx as it ramps.
#. Island A leaves reset. tl_tx_ctrl counts SETTLE_CYCLES (250 clocks at 500 MHz, t_settle =
   500 ns) before it takes its first word.
#. Island B leaves reset at least t_settle after the bias is up, and at least four of its clocks
   before island A's first word. tl_rx_ctrl takes no word before it has seen done low once after
   its own reset.

The range pins change only while the link is idle. tl_tx_ctrl moves both pins on one edge and
restarts its settle count, and a word may follow t_settle after the change. tl_bias lags the wire
current as much as the thresholds, so the wire-to-threshold ratio stays near 1 during the ramp. With
both pins high tl_bias gives the fast range (40 uA), a code that is not used.

.. include:: figures/startup.rst

The rangeswitch bench (bench/rangeswitch.spice) starts one 5 mm bit from reset and changes the range
each way between words. The power bench (bench/power.spice) runs the receiver with island A's supply
off and vrx on, and ramps the two supplies in both orders with both islands in reset. The coupling
bench (bench/coupling.spice) reads an idle 5 mm bit's input node against the decoders' own ground
while the acknowledge route beside it, across a grounded shield, toggles 16 times with the rails in.

Integration
-----------

The figures of this sheet hold only for a link placed by these rules.

Routes
   w[3:0], wbias and wack run as one metal3 bus in the order wbias, w[0] to w[3], wack, with 0.40 um
   signals and a 0.40 um grounded shield between every two at 0.63 um spacing. Metal2 and metal4
   must be grounded planes over the whole route, because the 262.7 fF/mm and the 2.28 fF/mm of
   residual coupling across a shield (bench/buscap.py, from the kit's extraction coefficients)
   assume them. The resistance is 229 ohm/mm at typical.
Route lengths
   The benches run 1 mm and 5 mm routes, which are the shortest and longest that this sheet
   covers. A route between them is bounded by the two. Longer routes were not run.
No buffer
   w[3:0] and wbias carry currents into diode-connected inputs, so no buffer, repeater, level
   shifter, via resistor or ESD device may sit on them. wack is driven by tl_ackdrv for a 5 mm
   route and was run without a buffer, which is how it must be placed.
Ground
   vss of tl_tx and vss of tl_rx must be one net, because the wire currents return through it.
Supplies
   Each island's supply and ground reach the macro through no more than 2 ohm, which is 20 squares
   of Metal5 (a 200 um strap 10 um wide) at the 0.103 ohm per square of the kit's technology LEF,
   the value in the link and coupling benches. vack and vsack are taken to island B's grid on their
   own straps, never through the decoders' vrx and vss, because the acknowledge driver's last stage
   swings wack with peaks near 10 mA.
Decoupling
   The macros hold the decoupling of the decoders' shared bias gates (tl_drest) and no supply
   decoupling. The benches' 2 ohm straps are shunted by 1 nH, so they carry no series inductance.
   With series inductance on the vack and vsack straps and no decoupling between them, the
   acknowledge driver's edges ring vack above the 1.5 V rating (found by hand at fast_cold with 1 nH
   in series), so the acknowledge pair needs its own decoupling at the macro. Where an island adds
   more, it goes on the island grid at the strap ends.
Reference
   iref takes 10 uA from island A's supply. I, the levels, the thresholds and the assist pulse
   scale with it.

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

A done that is already high when tl_rx_ctrl leaves reset is acknowledged but not captured, and the
first word is taken only after done has been seen low. A false done from an unpowered island A is
therefore never taken (tl_rx also holds every bit idle while its bias line is down). After a reset of
island B alone, this acknowledge lets island A finish the handshake of the word left on the link,
which is lost. Without it the link would wait for ever.

Resets
~~~~~~

Either island can be reset alone while the other runs. Island A's reset drops req_in and data_in at once, so
the word on the link is ended and may be lost. It may also reach island B altered, because a one on
its way back to idle passes the 1.5I trip, and data_out falls before req_out, while island B's
synchronised done may still take the word. Island B's reset clears word_valid, so a captured word
not yet taken is lost, and its rx_ack falls while the acknowledge C-element of tl_rx holds ack high
until req_in falls. In both cases only the word in flight can be lost (or, after a reset of island A,
altered), and the following words arrive in order and once each.

Verification
~~~~~~~~~~~~

tb/logic.sv runs both controllers around the model with the typical parameters (``make logic``, row
logic_bench). Two lanes send the 16 words of bench/words.txt in the slow and then the fast range,
one with a consumer that is always ready and one that stalls the link, and check the words, the range
pins and rx_ack. Five more lanes (tb/logic_midword.sv) send eight words and reset one island alone
during the fourth:

.. list-table:: mid-word resets, each for five clocks of the island
   :header-rows: 1

   * - Island
     - Moment
     - Words lost
   * - A
     - one clock after req_in rises, the word on the wire
     - 1
   * - A
     - as ack rises
     - 0
   * - B
     - as done rises, before the capture
     - 1
   * - B
     - just after the capture edge, before rx_ack rises
     - 1
   * - B
     - as ack rises
     - 0

Each lane fails on a hang, on a word out of order or repeated, and on any lost word other than the one
in flight. Their failures add into logic_bench.

A protocol checker (tb/protocol_check.sv) watches island A's pins of tl_tx in every lane. It counts a
rise of req_in less than t_su (0.3 ns) after data_in last changed or with data_in unknown, a change of
data_in between the rise of req_in and the rise of ack, and any break of the four-phase order: req_in
rising with ack high or falling with ack low, ack rising with req_in low or falling with req_in high.
A reset of island A ends the word and its edges are not judged. The planted fault
tests/faults/tx_no_present.patch removes the presentation state of tl_tx_ctrl, so that data_in and
req_in change on one edge. By hand on a copy, ``make logic`` gave 102 failures with the fault and 0
without it, and with the checker's count left out the faulty copy also gave 0.

tb/logic_reset.sv drives random and unknown inputs during reset and counts outputs still unknown
after it (row logic_reset), and tb/logic_start.sv holds done high across the release of tl_rx_ctrl's
reset.

Implementation
~~~~~~~~~~~~~~

The controllers were taken through the kit's stock OpenROAD flow (flow/run.sh, ``make flow``) with
a 2.0 ns clock and a 5% derate (early 0.95, late 1.05). Each corner is read alone after routing and
timed on its own extraction of the routed layout: the slow library (1.08 V, 125 C) with worst-case
RC and the fast library (1.32 V, -40 C) with best-case RC. The OpenRCX rules of the platform are
scaled on every layer by the process specification's metal spreads, the same as the route model's
(resistance x1.31 and capacitance x1.15 at worst case, x0.75 and x0.85 at best case).

ack and done reach the first flop of their synchroniser within 0.5 ns (set_max_delay, with no hold
check), and data_out within 2.0 ns, because it is stable for the two synchroniser clocks before it is
captured. The net from each synchroniser's first flop to its second is marked dont_touch right after
synthesis, so no repair step puts a cell on it, and flow/run.sh stops with an error if the routed
database shows any load on it other than the second flop's D. In the routed netlists of the run below
every stage[0] Q drives only its stage[1] D (ack_sync, done_sync, done_primer and both reset_sync).
Slew, capacitance and fanout violations are counted apart from routing and antenna violations, as
flow.electrical_violations (row flow_electrical_violations).

.. list-table:: flow results, ``signoff sim signoff/trilink.toml flow --corner tt`` on this commit
   :header-rows: 1

   * - Controller
     - Corner
     - Setup slack
     - Hold slack
     - Routing and antenna
     - Slew, capacitance, fanout
   * - tl_tx_ctrl
     - slow, worst-case RC
     - 0.216 ns
     - 0.248 ns
     - 0
     - 0
   * - tl_tx_ctrl
     - fast, best-case RC
     - 0.386 ns
     - 0.075 ns
     - 0
     - 0
   * - tl_rx_ctrl
     - slow, worst-case RC
     - 0.185 ns
     - 0.245 ns
     - 0
     - 0
   * - tl_rx_ctrl
     - fast, best-case RC
     - 0.385 ns
     - 0.074 ns
     - 0
     - 0

The worst hold slack is on the synchroniser links at the fast corner, now that they carry no delay
cell. The whole flow took 2.0 CPU minutes.

Synchroniser MTBF
~~~~~~~~~~~~~~~~~

Each synchroniser is two sg13g2_dfrbpq_1 flops, the first driving the second directly. bench/mtbf.py
runs bench/mtbf.spice on the kit's transistor netlist of the flop at the corner's models, with the
second flop and 2 fF as the load and 80 ps clock and data ramps. For each starting level of D it
bisects the data-to-clock offset at which the flop just takes the new level, then measures clk-to-Q
at offsets from 0.1 fs to 200 ps past that boundary and fits clk-to-Q = t0 - tau ln(dt) from 10 fs
to 1 ps. The window is T_w = 2 exp((t0 - t_cq)/tau), taking both sides of the boundary as equal, and
the resolution time t_r is one 2.0 ns period less the nominal clk-to-Q (t_cq, 200 ps past the
boundary) and the setup time (the offset at which clk-to-Q is 1.1 t_cq). The MTBF is then::

    MTBF = exp(t_r / tau) / (T_w f_clk f_data)

with f_clk = 500 MHz and f_data = 172 MHz, two edges of ack or done in the shortest handshake cycle
(11.60 ns at fast_cold). The worse starting level is quoted (``make mtbf``, which runs ``signoff sim
bench/mtbf.toml mtbf --corner slow_cold`` and the same at slow_hot, about 6 CPU minutes each, outside
CI):

.. list-table:: synchroniser of two sg13g2_dfrbpq_1 at 500 MHz
   :header-rows: 1

   * - Corner
     - tau
     - T_w
     - t_cq
     - Setup
     - t_r
     - MTBF
   * - slow_cold (ss, -20 C, 1.08 V)
     - 222.2 ps
     - 43.8 ps
     - 251.3 ps
     - 210.3 ps
     - 1538 ps
     - 2.7e-4 s
   * - slow_hot (ss, 105 C, 1.08 V)
     - 117.6 ps
     - 46.0 ps
     - 255.1 ps
     - 206.6 ps
     - 1538 ps
     - 0.12 s
   * - tt (27 C, 1.2 V), for comparison
     - 58.7 ps
     - 26.1 ps
     - 166.7 ps
     - 122.0 ps
     - 1711 ps
     - 2.0e6 s

The tt row was run the same way with ``--corner tt``. The same figures hold for ack_sync and
done_sync, which use the same flop and clock. The MTBF of two
flops at 500 MHz is far too short at the slow corners. At 1.08 V the flop's latch sits at about
0.54 V when metastable, near the threshold of the ss devices, so tau is large, and largest when cold.
Each further flop adds about 1.54 ns of resolution, a factor of about 1000 at slow_cold, so by the
same formula seven flops would be needed for more than ten years. No fix has been chosen, and the controllers still use two
flops.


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
     - with assist high, the rise of req_in adds -assist_sink_early_ua (zero) or
       +assist_source_early_ua (one) for the first assist_sink_early_ns or assist_source_early_ns,
       then -assist_sink_ua or +assist_source_ua up to assist_sink_ns or assist_source_ns, ended
       early by req_in or assist falling
     - assist_sink_ua, assist_sink_ns, assist_source_ua, assist_source_ns, and the same keys with
       _early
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
       to the current halfway), and each pulse from req_in plus encoder_delay_ns to its last sample
       above I. The early step lasts until the current, past its opening peak, first comes within
       a quarter of the plateau (the mean over 40 to 90% of the pulse). Each step's current is its
       charge over its time, so the two carry the whole charge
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
fails it (tests/test_model.py), and so does one whose source pulse has no early step, and the
planted fault model_latency_double fails it with every corner's parameters. tb/model_bus32.sv
sends 16 32-bit words in each range through tl_tx32 and tl_rx32.

The parameters of the four corners follow. The slow-range keys are those of 12 uA and the fast-range
keys those of 40 uA.

.. include:: figures/model_params.rst

The model is compared with the one-bit bench in both ranges and both modes at each corner, from the
same runs. The error is the largest over the first symbol and the four pairs of successive symbols.

.. include:: figures/model.rst

Each assist pulse opens with an early step. The source legs' node floats up to vdd while their
switch is off, so the switch dumps that charge onto the wire as it closes (a peak near 190 uA within
0.4 ns of req_in at fast_cold in the slow range, about a third of the pulse's charge within 0.5 ns).
A single rectangle of the mean current put too little charge on the wire early, and every one in
the slow range with the assist came out 12 to 17% slow at fast_cold. The sink legs show a smaller
spike. model/characterise.py therefore takes each pulse from encstep as an early step and a
plateau, and tl_tx applies both.

A model run took 5.3 CPU minutes at tt and 5.0 at slow_hot, each run alone by hand.

The model was also compared by hand, at tt with the assist high and the parameters of the tt run
above, on routes of 3 mm and 8 mm, which no characterisation run uses, and at the 5 mm route with a
slower turnaround, each island reacting in 5 ns instead of 0.05 ns. The transistor runs used copies
of bench/bit.spice with the bit's own route (xrw) set to the length and of tb/bit_handshake.svh with T_REACT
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
     - 2.03, 1.99 ns (zero after one)
     - 2.9% (one after zero)
     - 3.45, 3.31 ns (zero after one)
     - 4.3% (zero after one)
   * - 8 mm route
     - 3.61, 3.63 ns (one after zero)
     - 14.5% (zero after zero, 3.03 against 3.46 ns)
     - 5.50, 5.51 ns (zero after one)
     - 9.0% (one after one, 4.09 against 4.46 ns)
   * - 5 mm, 5 ns island turnaround
     - 2.44, 2.50 ns (zero after one)
     - 3.0% (zero after zero)
     - 4.09, 4.01 ns (zero after one)
     - 2.2% (one after zero)

Every symbol decoded in all six pairs of runs, and every error is within the 15% of model_latency.
The model is slow on 8 mm on pairs that follow the same symbol, where the node starts furthest from
idle and its comparator has the least time to return to its clamp between the two symbols. These
runs took 32 to 60 CPU s each.

The model does not draw supply current and carries no mismatch or noise. It steps the levels at a
range change where tl_bias ramps them, which is why it shows x for a symbol within t_settle.

Specification
-------------

Every row is held at every corner of signoff/trilink.limits.toml unless it names fewer, and the
table gives its worst figure at each corner in |run|. A crossing row (a name that ends in
fast_hot) runs fast transistors at 105 C and shows under fast_cold. Every transistor run has
tl_dmir, tl_drest, tl_enc and tl_assist extracted and the other cells from their schematics. The
assist is high in every transistor row except latency_fast_plain, and model_latency and model_bench
take the model in both modes. The sigma rows take 100 mismatch samples at tt in the slow range.

.. include:: figures/spec.rst

.. include:: figures/thresholds.rst

The trip bench gives each decoder cascode's margin as its Vds less the PSP model's vdss at idle, and
the least of the four, always in the fast range, is the margin in the table.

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
   * - tests/faults/tx_no_present.patch
     - data_in and req_in change on one edge, with no presentation state
     - logic_bench
   * - tests/faults/model_latency_double.patch
     - the model applies the encoder's switching delay twice
     - the model's own benches under Icarus Verilog with every corner's committed parameters
       (``make modelbench``)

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

The tables of this sheet marked as |run| come from the signoff run inside that CI run, made by
doc/figures.py from its run folders, with tl_dmir, tl_drest, tl_enc and tl_assist extracted in every
link, bit, trip, rangeswitch, coupling and power run. Every locked row is met there, and trilink
ends SIGNOFF PASS. The drawn cells' own configurations end SIGNOFF PASS in the same CI run.

signoff/pending lists the transistor bus's latency with its single-buffer request net and the
synchronisers' MTBF at the slow corners. The controller, MTBF, model and bus figures name their own
runs.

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

Not run: the link at a second, slower turnaround (the model was compared with the one-bit bench at
a 5 ns island turnaround by hand, see Model). The slow range with the assist low
is not run on the link bench. No noise figure is given, because ngspice's devices are silent in
transient and no .noise run was made. The controllers were not simulated at gate level after the
flow.
