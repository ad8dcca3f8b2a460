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
