Design review
=============

The plan was reviewed before design work by hand calculation against the kit's data. Each finding
below changed the plan, and each has the test or run that covers it. The state column gives what has
been run in the project so far.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - R1
     - A zero word over 5 mm in the fast range at slow_hot: only the input diode discharges the
       input node, and comparator A is driven by the small current past 0.5I. First sizes gave 6.5 to
       7.7 ns against 6 ns.
     - blocks latency_fast
     - Latency budget rebuilt from the node equations, comparator nodes under 15 fF, make-before-break
       only towards a one.
     - bit bench at slow_hot in both ranges, then link latency_ns. Run in ``signoff run``: the
       zero after a settled idle takes 8.92 ns in the fast range at slow_hot, and the worst link
       word 12.93 ns. Open, latency_fast is pending.
   * - R2
     - A scaled-down copy A slows the slow-range zero word to 21.6 to 26.6 ns.
     - blocks latency_slow
     - Copies A and B of equal units, source A of 0.5I.
     - tl_dmir uses equal units. Bit bench in the slow range at slow_hot, run in ``signoff run``:
       the zero after a settled idle takes 17.84 ns, the worst pair (a one after a zero) 24.52 ns.
       Open, latency_slow is pending.
   * - R3
     - Latency counted from req_in hides the data set-up time.
     - loses margin
     - latency_ns counts from the word's presentation at the encoder pins to the later of req_out
       and data_out of bits 2 and 3.
     - bench/linkmeas.py with its known-answer tests (tests/test_linkmeas.py). Tests pass.
   * - R4
     - Latency depends on the handshake turnaround, and settled runs are short by 2 to 17%.
     - loses margin
     - The link bench runs the islands at the shortest turnaround, and the model is characterised
       per pair of successive symbols.
     - The link and bit benches run their islands at the shortest turnaround (tb/islands.sv,
       tb/bit_islands.sv). The link at a second turnaround is not run yet.
   * - R5
     - Sixteen words sent once give fewer changes than both 5 mm bits need.
     - cosmetic
     - Coverage is stated per bit, and the sequence gives each 5 mm bit all four changes.
     - bench/words.txt, checked by tests/test_words.py. Tests pass.
   * - R6
     - A range change between words makes every decoder show a valid symbol for up to 35 ns.
     - blocks words
     - tl_bias ramps the current, range pins one-hot from reset, island B released t_settle after
       the bias.
     - rangeswitch bench at every corner. Not built, listed in signoff/pending.
   * - R7
     - rx_ack tied to done, or raised before capture, loses a one as a zero in a clocked island B.
     - blocks words
     - rx_ack rises only after capture and falls only after done is seen low.
     - island B of the link bench follows the rule; the logic bench with a slow island B is not
       built, listed in signoff/pending.
   * - R8
     - The full-swing acknowledge route beside a bit or the bias line couples 0.25 to 0.45 pF.
     - blocks words on silicon
     - Shielded metal3 bus, grounded shield between every two signals.
     - Extraction of a drawn bus segment and a coupling deck. Not built.
   * - R9
     - 180 fF/mm was a fit for minimum-width routed metal3, and neighbours at minimum space give
       230 to 260 fF/mm.
     - loses margin
     - Three times minimum space to the shields, about 160 fF/mm in bench/route.spice.
     - Extracted fF/mm of a drawn segment. Not built.
   * - R10
     - The on steering switch sits at its own Vsg above its grounded gate, and the wbias source has
       almost no headroom at 1.08 V.
     - loses margin
     - Switch length at least 0.5 um, leg drain budgeted from ground, rx diode at gm/Id of 12 or
       more.
     - trip bench at slow_cold with vdd 1.08 V and vrx 1.32 V, fast range, run by hand: 45.0% and
       138.9% of I. The 2I level at that corner is not printed by any bench yet. Open.
   * - R11
     - In the fast range at vrx 1.08 V the reference diode and the tl_rxbias leg leave the leg in
       triode, so the thresholds fall to 0.41I and 1.23I.
     - loses margin
     - Overdrives of the two add to at most 0.32 V in slow-range values, no cascode.
     - trip bench at slow_cold, fast range, vrx 1.08 V, run by hand: 44.3% and 136.9% of I, so the
       thresholds sag by 9% against tt. Open until the decoder reference stack is resized.
   * - R12
     - The locked rows imply 24 link runs, and the 4 CPU-minute cap per run was not measured.
     - loses margin (CI time)
     - The model's reference is a one-bit bench, and one slow-range link run is timed at slow_cold.
     - A slow-range link run took 1.6 CPU minutes at slow_cold and 2.0 at slow_hot, the slowest
       corner, recorded in the README, and sets the link bench's ``minutes``. The 24 link runs of ``signoff run`` took 42 CPU minutes with
       the rest, 5.4 minutes on 8 cores. .ci/run prints its wall time. Done.
   * - S1
     - A zero word at slow_hot: comparator node A idles near 0 V and its inverter trips near 0.5 V,
       so 15 fF needs about 7.5 fC rather than 4 fC. The recomputed fast-range total is about 6.2 ns.
       Smaller input gates do not help, because the input pair's sigma grows by about 1.35 at -20 C.
     - blocks latency_fast
     - Hold comparator node A near its inverter's threshold at idle so that Q_c stays under 3 fC,
       and size the input pair for sigma at -20 C, closing both budgets together before the array
       is drawn.
     - Bit bench at slow_hot in the fast range: the zero after a settled idle takes 8.92 ns, more
       than the 6.2 ns of the hand calculation, so the case holds. Trip bench with 30 samples at
       slow_cold, run by hand: 5.39% of I for the 1.5I threshold against 4.99% at tt. Open, listed
       in signoff/pending under latency_fast and threshold_high_sigma.
