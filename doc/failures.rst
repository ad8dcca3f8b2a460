Design failures
===============

Each entry gives what failed, its cause and its fix.

Link measurement picked up a later word's data edge
   The first cut of bench/linkmeas.py searched 20 ns past a word's request for the data_out edge of
   a 5 mm bit, so a zero followed by a one took the next word's edge and read 18 ns. The search now
   ends at the word's own request fall, and a known-answer test covers a zero before a one.

Second island lost its ports in d_cosim
   Two d_cosim instances on Icarus shared one design in one process, so the second saw no inputs
   or outputs. Both islands now sit in one module, tb/islands.sv.

Handshake cycle 1 ns too long
   d_cosim adds a 1 ns output delay by default, which made the ctree bench cycle 7.3 ns. The model
   now sets delay=10p, and the cycle is 3.19 ns at tt (signoff sim, ctree bench, schematic).

Trip point of the 0.5I threshold at 44% of I
   The NMOS copies have a low output resistance, so drain-induced barrier lowering set the trip
   point. The first inverter on node a is skewed to trip near 0.45 V, close to the diode's drain
   voltage, which gives 48 to 49% at tt in the trip bench.

Link runs went on long after the sixteenth word
   The link deck ran to a fixed stop time taken for the slowest corner, so a slow-range run at tt
   spent two thirds of its CPU time after the last word. Island A now raises a finished output
   10 ns after its last handshake, and the deck stops the transient there with ``stop when``.
   The stop time is kept only as a cap for a hung link. A slow-range run takes 2.0 CPU minutes
   at slow_hot.

Time reversal between ngspice and the islands
   d_cosim cannot take back a time step. With a 10 ps d_cosim delay, reltol 1e-4 and 20 ps steps,
   ngspice rejected steps after the islands had advanced, and Icarus stopped the run with a time
   reversal in the split-supply runs. The islands now use a 100 ps delay, the deck keeps the
   default reltol with gear integration and caps the step at 100 ps, and all 24 link runs of
   ``signoff run`` (four corners, two ranges, three supply pairs) finish with none. Each island
   output arrives 100 ps later, which lengthens the cycle by about 0.6 ns.

Slow-range thresholds about 10% above nominal
   With the whole bias chain in the trip bench the first cut's trip points at tt in the slow range
   were 54.6% and 166.9% of I. tl_bias put 6.69 uA on the bias line in place of 6 uA, because its
   slow leg's drain sat at 0.75 V against its reference diode's 0.32 V (+7.7%) and the wbias source's
   at 0.27 V against its diode's 0.75 V (+3.4%). Each tl_rxbias leg carried up to 1.23 times its
   diode's current for the same reason. The kit's long devices still change their current by about
   6% over 0.3 V of drain in weak inversion, even at 20 um length. Every tl_bias leg and every
   tl_rxbias leg now sits under a cascode that holds its drain at its reference's voltage, and the
   bias line has a diode of its own. The bias line carries 6.03 uA and 20.06 uA at tt, and the trip
   points sit at 46.0 to 48.7% and 145.4 to 149.6% of I at every corner in both ranges.

Latency twice the limit in the first cut
   The worst word was a one after a zero on a 5 mm bit, 10.5 ns at tt and 12.9 ns at slow_hot in
   the fast range, 24.8 ns at slow_hot in the slow range. Comparator node B idled near the supply
   and slewed to its inverter's threshold with only the 0.5I surplus current into the large
   threshold-source drains, and node A idled near ground. The comparator nodes now sit behind
   cascodes with follower clamps that hold each node about 0.2 V from its inverter's threshold. The
   worst link word is 7.27 ns at slow_hot in the fast range and 17.61 ns in the slow range.

Copies in triode under their cascodes
   The first cascode gate for the copies came from one diode at a quarter of the current, and it
   left the copies' drains at 0.05 to 0.1 V in the slow range, so the trip points rose to 0.66I and
   above 2I. The gate now comes from a replica of one cascode over one input unit, which holds the
   copies' drains at the input diode's voltage at idle. The cascodes are 2 um wide on copy A and 8 um
   on copy B, so that each copy's drain also follows the diode's near its own trip current.

Restoring inverter B switched far below its clamp level
   Inverter B was first skewed with a weak 0.3 um PMOS, and its output crossed half the supply only
   when node B reached 0.24 V at slow_hot, 0.47 V below the clamp level. A one then took 8.4 ns in
   the one-bit deck. A 2u/1u inverter switches near 0.5 V there.

Node B's clamp level crossed inverter B's threshold
   Node B's idle level first came from two NMOS diodes and a PMOS replica, which follow the NMOS
   threshold, while inverter B's threshold rises with vrx. At fast_cold in the slow range node B
   idled at inverter B's threshold and the 1.5I trip fell to 1.27I, and at ff and 105 C with 1.08 V
   bit lost every symbol. Node B's level now comes from a replica of inverter B with a weak NMOS,
   which sits 0.15 to 0.2 V above inverter B's threshold at every corner.

False ones from the acknowledge route across a 0.20 um shield
   With the residual coupling of 8.32 fF/mm across a 0.20 um shield, a toggling acknowledge route
   moved the idle slow-range input node by 17 to 20 mV, and the idle bit showed a false one on 4 to
   32 of 16 aggressor edges at tt and fast_cold. In weak inversion about 14 mV on the input node
   moves the wire current past 1.5I. The shields are now 0.40 um wide, the estimate falls to 2.28
   fF/mm and the node moves by 2.4 to 5.1 mV with no false edge at any corner.

Coupling deck failed its operating point at slow_cold
   The coupling deck first set reltol to 1e-4, and its operating point failed at slow_cold with
   trouble at iref. It now uses gear with the default reltol, as the link deck does, and converges.

Route capacitance larger than planned
   The kit's metal3 extraction rules give 262.7 fF/mm for the shielded bus, not 160 fF/mm, so a
   5 mm route is 1.51 pF at slow_hot. The input node's time constant grows with it, and a zero after
   a one takes about 4 ns of its 7.15 ns at slow_hot in the input node alone. latency_fast stays
   unmet and is listed in signoff/pending.

Low trip point with fast transistors at 105 C in the slow range
   At ff, 105 C and 1.08 V, a crossing run outside CI, the 0.5I trip fell to 39.1% of I (38.3%
   with the slow route), below the 40% of threshold_low_window, while every symbol still decoded.
   The input diode sits at 12 to 64 mV there, below four kT/q, and the copy cascodes' gate came
   from a replica at the diode's idle density, so copy A's drain sat about 20 mV above the diode
   and carried a fifth more current. Input units of 1 um length raised the trip to 44.3% but cost
   0.8 ns of fast-range latency at slow_hot. The replica now runs at an eighth of I, the diode's
   density at the 0.5I trip, which gives 41.4% there with no latency cost. The case is kept as the
   rows threshold_low_window_fast_hot and threshold_high_window_fast_hot.

Decoder block run crashed inside d_cosim
   The first island of model/decode.spice bounded each wait with fork, join_any and disable fork.
   The same code ran alone in vvp, but inside d_cosim vvp stopped on an assertion in its join, and
   ngspice exited with signal 6. A hung bit is now found by a check that wakes every 100 ns and
   ends the run once no island input has moved for that long (tb/stall_watch.svh), which the bit
   bench uses too.

Model bench stopped under Verilator on its time-out
   The same fork and disable fork in tb/model_words.sv stopped the Verilator build's run with a null
   pointer. The bounded wait is now woken by a free-running 10 ns tick.

Model stopped on a symbol that never decoded
   With the planted encoder fault the decoder block run never sees a one, and the characterisation
   writes -1 for the latencies it could not measure. The model first took any negative latency as
   a garbled file and stopped, so the model bench gave no figure. -1 now marks a symbol that never
   completes, and the model bench counts the words it loses.

Threshold sigma read on thirty samples
   The 1.5I threshold read 3.55% of I on the thirty fixed-seed samples, inside the 4% limit, but
   4.37% on a hundred samples of the same seed and 4.6 to 5.0% on a hundred of two other draws. A
   sigma from thirty samples is known only to about +-26%. The largest share was the 0.5u/0.13u
   replica that sets the copy cascodes' gate (2.8% of I alone): its 15 mV threshold spread moved
   every copy drain, and the 0.5 um copies changed their current by about 0.12% per mV of drain in
   weak inversion. The input diode and copies are now 13u/1u in two fingers at the same gate area,
   the copy cascodes 0.5 um long and the replica 1.25u/0.5u over a 13u/1u unit, and the rows take a
   hundred samples. bench/tripshare.py (``make shares``) gives each device group's share.

Assist pulse widest at the fast corner
   The first delay chain of tl_assist tripped each stage at half the supply, so the pulse width
   followed vdd/I and the charge was largest at fast_cold and smallest at slow_hot, where it is
   needed. Each stage now trips a skewed inverter near an NMOS threshold, and the charge stays
   within 116 to 211 fC over the corners and both ranges.

Trip bench lost its fine windows
   ngspice keeps a vector made with let in the plot that was current, so the trip bench's second
   fine sweep found no window and the run stopped with a syntax error. The windows are now carried
   in ngspice variables.

Icarus Verilog took known pins as unknown
   In Icarus Verilog 13, $isunknown on a concatenation of input ports returned 1 with every port
   known, so the model's tl_tx drove an unknown wire. tl_tx now copies the pins into a local variable
   first.

Assist hid an encoder fault
   With an early tl_assist the planted fault that gives tl_enc's 2x leg two units still passed the
   assisted one-bit bench, because the source pulse alone carried the wire past 1.5I. The model's
   self-checking bench runs the plain link as well, so the fault is still caught by model_bench.

Link runs over the CPU budget with the assist
   The four assists added about 200 devices to the link, and a link run rose from 2.2 to 2.5 CPU
   minutes to 3.0 to 3.5, and the whole signoff run of trilink took 171 CPU minutes on a shared
   machine. ngspice had also cut trtol from 7 to 1 for the whole circuit, as XSPICE does once any A
   device is present, so a quarter of the time points were rejected. The d_cosim decks now set xtrtol=7. A
   link run takes 1.3 to 2.1 CPU minutes, its latency moved by under 0.2%, and the whole of .ci/run
   on a clean clone takes 94 CPU minutes.

Bias detector released the hold while vrx ramped
   The first bias detector of tl_rxbias pulled its node up through a long PMOS against a copy of
   the bias line, and below about 0.7 V of vrx the PMOS could not lift the node, so the detector
   read a bias that was not there and every req_out followed vrx up. The detector now mirrors the
   bias copy up into a node that only the bias drives high, against a long NMOS load, so hold
   follows vrx from the start of its ramp.

Decoders showed a one while island A's supply came up
   With the release point at 0.6 to 2 uA of bias line current and island A's supply ramped in
   1 us, the hold let go while vdd was near 0.55 V. The encoders' steering gates were still below
   threshold and the thresholds lagged the wires behind the bias line's 18 pF of gates, so the
   power bench read a one and two done edges. The release point is now 1.5 to 4.9 uA (3.0 at tt),
   and the power bench ramps each supply over 10 us, which the datasheet states as the shortest
   supply ramp the link accepts. A 1 us ramp is not covered.

Logic bench released island B after the first word
   tl_rx_ctrl takes no word before it has seen done low, and the logic bench released island B
   17 ns after island A's settle count, when the first word was already waiting, so no word was
   taken and the bench counted 67 failures. Island B now leaves reset four of its clocks before
   island A's first word, which the datasheet states as the reset order.

Operating point lost with the rails in
   With 2 ohm in series with each island's supply and ground, ngspice found no operating point of
   the link at several corners (tt with vdd 1.08 V and vrx 1.32 V, slow_cold in the fast range) and
   of the coupling bench at tt, through gmin stepping, source stepping and its transient fallback
   alike. The same decks converged with the rails at 1 mohm, and a 1 Gohm shunt at every node did
   not fix every case. Each rail resistor is now shunted by 1 nH, which leaves 2 ohm at the
   acknowledge edges and gives the operating point the ideal rails.

Drawn encoder added 0.4 ns to the plain link
   The first drawing of tl_enc ran every net of its steering gates along one channel, so an
   inverter's input and output lay side by side over most of the cell (6.3 fF between g1w and g1d).
   The gates are small and interlock make-before-break, so their delays add, and the one-bit
   latency with the assist low rose from 8.32 ns on the schematic to 8.75 ns at slow_hot
   (latency_fast_plain 9.08 ns in the link against 9 ns). The gate devices now sit under their
   switches and no net runs beside one of its own inputs, which cut those nets from 130 fF to 48 fF
   in all and the one-bit figure to 8.49 ns.

Trip bench lost its cascode margins on the drawn cell
   The trip bench read each cascode's vds and vdss from the device by its schematic name. In the
   extracted tl_drest the devices are renumbered and split into fingers, so the deck stopped. A copy
   of each cascode now sits in the bench at the real one's terminal voltages, fed from ideal
   sources, and the margins read its vdss.

Schematic faults stopped reaching the simulation
   The planted faults enc_one_leg_units and assist_short_chain patch the schematics of tl_enc and
   tl_assist. Once those cells were drawn, every run used their extracted netlists, so the faults
   changed nothing and signoff reported them as not caught. A first try at the assist fault, which
   moved two gates to vss in both views, did not match in LVS, because the script routes tl_assist's
   nets by channel. Both layout scripts read their devices and sizes from the schematic, so each
   fault now changes the schematic only in what the script reads (two fewer units of the 2x leg, and
   a 0.13u length for the two delay-chain legs) and rebuilds the drawn cell with a build command.
   Both then pass LVS and DRC in the copy, and at tt by hand model_bench gave 128 failures and the
   assist's source charge fell to 71 to 79 fC.

Node B above the planned 20 fF
   The plan put each comparator node under 20 fF. The 15u/0.5u copy cascode that the threshold sigma
   needed gives node B about 14 fF of its own, so the drawn node reads 28 to 30 fF over the
   corners, under the schematic's 32 to 35 fF with its wiring estimate that every latency run before
   the layout assumed. tl_drest's own rows hold node A at 20 fF and node B at 32 fF.

Fault build lost a file of the kit's PCell library
   A clean-clone CI run reported enc_one_leg_units as not caught, because its rebuild of tl_enc
   stopped with a missing via_stack_code_pre.py. At start-up the kit's PCell library writes each
   preprocessed module to a fixed name in the temporary folder and deletes it after import, so two
   KLayout runs that start together (the two fault builds, or any other layout job on the machine)
   remove each other's file. Each layout script now runs with a temporary folder of its own under
   build/tmp.

Island B's reset in mid-word stopped the link
   tl_rx_ctrl takes no word before it has seen done low once after reset, so that a false done
   from an unpowered island A is never captured. When island B alone was reset as done rose, or
   after its capture but before rx_ack rose, done stayed high with island A waiting for ack, and
   neither side moved again: the mid-word lane of the logic bench received three of eight words and
   timed out. tl_rx_ctrl now raises rx_ack, without a capture, for a done that is already high when
   it leaves reset, and lowers it once done falls. Island A then ends the handshake and the word in
   flight is the only one lost. tb/logic_start.sv checks that such a done is acknowledged and never
   taken.

Hold repair put delay cells between the synchroniser flops
   With a 0.1 ns hold margin the flow's hold repair met the short path from each synchroniser's first
   flop to its second with a delay cell (sg13g2_dlygate4sd3_1 on every synchroniser of both
   controllers), which takes resolution time from the first flop. Those nets are now dont_touch from
   synthesis on, and flow/run.sh fails if any cell sits on them after routing. The hold slack of the
   links is then 0.074 ns at the fast corner.

Two-flop synchronisers at the slow corners
   A transistor run of the kit's sg13g2_dfrbpq_1 at ss and 1.08 V (bench/mtbf.spice) gives a
   resolution time constant of 222 ps at -20 C and 118 ps at 105 C. With one 2.0 ns period less
   clk-to-Q and setup left to resolve, the MTBF of the two-flop synchronisers is 2.7e-4 s at
   slow_cold and 0.12 s at slow_hot. When
   metastable the latch sits near 0.54 V, close to the threshold of the slow devices. No fix has
   been chosen. The datasheet gives the depth that the same formula asks for.

The model played back its reference
   The first model read a latency per pair of successive symbols from a decoder block run for 1 mm
   and 5 mm only. That run held the route, tl_assist and tl_dec with the one-bit bench's
   acknowledge delays, so it was nearly the circuit that model_latency compared it with, and its
   2 to 4% agreement showed repeatability rather than a model. Any other route length took one of
   the two tables. It also decoded a one with vdd at 0 V, took both range pins high as a valid
   range, and under Verilator turned a missing bias into valid symbols, and its bench passed with
   every latency twenty times over because it checked data only. The model now computes each
   latency from the node equation, the route's R and C per mm, the assist's charge and the
   comparator charge and gate delays, with parameters from block runs that leave the reference
   circuit out (model/encstep.spice, model/decstep.spice, enc, trip, ctree and route.spice). It
   shows x with valid low in the undefined states, and its bench holds every latency and
   handshake from a settled idle to known answers, which a doubled delay fails.

Verilator dropped pending delayed assignments
   In Verilator 5.046 a delayed nonblocking assignment keeps one pending update per statement, so
   a second one before the first is due replaced it at the first's time. The model's encoder
   steering (data_in, then req_in 0.3 ns later against a 0.32 ns delay) and its cancelled trip
   events then fired early, and the known-answer bench failed only under Verilator. Each delayed
   update now runs in its own forked process under Verilator. Icarus Verilog lost the task
   arguments of such a fork, so it keeps the plain delayed assignment.

32-bit receiver thresholds at an eighth of their place
   The bus has one bias line of 0.5I. With a tl_rxbias in every slice on that line, its eight
   diodes shared the current, so each slice's legs gave 2.56 uA into a reference diode against
   20 uA, the 1.5I threshold tripped at 18% of I, and every slice's detector held its decoders idle
   (trip bench with seven more tl_rxbias on the line, tt, fast range). With one tl_rxbias for the
   bus, each of its four legs fed eight reference diodes, and the thresholds tripped at 8.2% and
   15.2% of I. tl_rx32 now terminates the line in one tl_rxbias and hands its current to each
   slice's own tl_rxbias through the PMOS sources of two tl_dmir arrays (0.5I to one slice and 1.5I
   to three), which gives every slice 100.8% of the line current in the fast range and 102.3% in
   the slow range at tt.

32-bit receiver unpowered in ngspice
   The first tl_rx32 had 104 pins, with req_out[31:0] among them. ngspice protects only the first
   100 pins of a subcircuit from parameter substitution, so the pin vrx, the 101st, was replaced by
   the deck's parameter vrx, and every device on it lost its supply (vrx drew no current at the
   operating point). The same cut happens in a small deck with 101 pins and not with 100. req_out
   now stays inside tl_rx32, which has 72 pins.

32-bit request edge from one kit buffer
   The bus bench drives req_in, like each data bit, from one sg13g2_buf_2. On the bus that net
   reaches 32 tl_enc and 32 tl_assist gates, so req_in crossed half the supply 1.6 ns after the
   word's presentation at tt and 2.3 ns at slow_hot in the fast range, against the 0.3 ns of t_su,
   and the worst latency over the bus (4.03 ns and 6.41 ns) carries that delay. Every word still
   passed. With sg13g2_buf_16 on req_in, in a copy of the bench run once by hand at slow_hot in
   the fast range, the worst latency fell to 4.26 ns. A request tree inside tl_tx32, or a driver
   sized for the net in the bench and the datasheet, is needed and is not built yet.

Island A's mid-word reset delivered an altered word
   With the equation model in the logic bench, a reset of island A one clock after req_in rose gave
   island B the word 0000 in place of 0010. The reset drops req_in before ack, the one of bit 1
   heads back to idle and passes the 1.5I trip, and data_out falls two stages before req_out, while
   island B's synchronised done is already high and takes the word. The old model's table of
   latencies hid this. It is the protocol's own limit (data_out holds only while req_in does), so
   the mid-word bench now accepts the word in flight as lost or altered after a reset of island A,
   and the datasheet says so.

Model slow on every one with the assist at fast_cold
   model_latency read 17.25% at fast_cold, against 15%, in the slow range with the assist, where a
   one after a one took 2.79 ns in the model and 2.38 ns on transistors. Every one was slow and every
   zero within 2.5%, which rules out the first suspect, one slope factor on both sides of idle,
   because a slope of its own above idle makes a one faster still. The cause is the source pulse.
   The source legs' node floats up to vdd while their switch is off, and the switch dumps it onto
   the wire as it closes, so in encstep at fast_cold the pulse peaks near 190 uA 0.3 ns after
   req_in and carries about 35 of its 112 fC in its first 0.5 ns, where the model's rectangle of
   the mean current carried 11%. model/characterise.py now takes each pulse as an early step and a
   plateau that together carry its charge, and tl_tx applies both. In the clean-clone CI run of
   85ea141 the slow range with the assist is within 6.6% at fast_cold, and the largest error of
   any corner, 9.2%, is in the plain link.

Completion bench lost its last handshake at slow_hot
   To save CPU time the ctree block run was given the link's 100 ps d_cosim delay and step cap in
   place of 10 ps. Each island output then came 90 ps later, the sixteen handshakes no longer fit
   in the bench's 100 ns at slow_hot, and the measure of the sixteenth ack failed, so the model
   bench gave no figure there and the enc_one_leg_units fault could catch nothing. The run saved
   under a second of its 27 CPU seconds, so the bench keeps its 10 ps delay.

CI passed its CPU budget
   The equation model's bench (about 7 CPU minutes a corner), its Verilator builds at -Os (16 CPU
   minutes, mostly the 32-bit bus) and the two model faults at four corners took the clean-clone CI
   run to 204 CPU minutes. The Verilator benches are now built at -O0, which compiles in about 3 CPU
   minutes and runs each bench in under a second. Stopping a model that failed its own benches with
   the committed parameters, before its block runs, saved the model fault's runs, but the command
   then never read $SIGNOFF_NETLIST and signoff rightly refused the fault, so it was taken out. The
   budget is still passed and stays open.

   A clean-clone CI run of df58ac1 took 205 CPU minutes (12326 s of user and system time over
   2546 s, with other runs beside it). The 28 locked link runs take 95 of them, 3.4 CPU minutes
   each at slow_cold. In a link run about 85% of the time is matrix load, the PSP evaluation of
   about 1030 devices, 840 of them the four drawn cells of each bit, whose extracted netlists hold
   every finger and dummy as a device of its own (tl_assist 94 against 50 in its schematic,
   tl_dmir 52 against 26). The time points are set by the 100 ps step cap that d_cosim's 100 ps
   island delay needs. A cap and delay of 150 or 200 ps cut the CPU by 20 to 40%, but some
   split-supply and slow-range runs stopped with a timestep too small. KLU and device bypass
   gained nothing, and a trtol of 14 cut the iterations by 8 to 13% only. The planted model fault
   now runs the model's own benches on every corner's committed parameters instead of the four
   block runs (about 14 CPU minutes), and the block runs' step cap went from 50 to 200 ps where
   the circuit settles between steps. The clean-clone CI run of 85ea141 took 1798 s and 168 CPU
   minutes (10107 s), and that of 914843c, with the same benches, 1569 s and 144 CPU minutes
   (8649 s). The budget holds on the second run only, so its margin is thin, and drawn cells with
   fewer fingers are the way to widen it.

