Design failures
===============

Each entry gives what failed, its cause and its fix.

Link measurement picked up a later word's data edge
   The first cut of bench/linkmeas.py searched 20 ns past a word's request for the data_out edge of
   a 5 mm bit, so a zero followed by a one took the next word's edge and read 18 ns. The search now
   ends at the word's own request fall, and a known-answer test covers a zero before a one.
