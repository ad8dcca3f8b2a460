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

Slow-range thresholds 37% above nominal
   With the whole bias chain in the trip bench the trip points at tt in the slow range are 54.6%
   and 166.9% of I. tl_bias puts 6.69 uA on the bias line in place of 6 uA, most likely from the
   different drain voltages across its two mirror ratios, which are not yet measured device by
   device. Each tl_rxbias leg then carries 1.23 times its diode's current, because the leg's
   drain sits at 0.81 V and the diode's at 0.25 V, and the 4.5 um units still show that much
   output conductance. The link
   decodes every word with this offset, and the wire current follows the same bias line, but the
   1.5I threshold's sigma grows with the offset. Not mended yet: both ratios are to be reset by
   longer or cascoded units when tl_bias and tl_rxbias are grown for matching.

Latency twice the limit in the first cut
   The worst word is a one after a zero on a 5 mm bit, 10.5 ns at tt and 12.9 ns at slow_hot in
   the fast range (limit 6 ns), 24.8 ns at slow_hot in the slow range (limit 20 ns). The one-bit
   bench shows the same order of pairs at every corner. Comparator node B idles near the supply
   and slews to its inverter's threshold with only the 0.5I surplus current into the large
   threshold-source drains, and node A idles near ground against a threshold near 0.45 V. Not
   mended yet: the comparator nodes are to go behind cascodes, with clamps holding each node near
   its inverter's threshold at idle.
