Design review
=============

The plan was reviewed before design work by hand calculation against the kit's data, again after
the first transistor-level cut had run (R13 to R21, and S1 from a second reading of the budgets), and
again once the whole specification stood on transistors (R22 to R25), and once more with the
decoder array drawn (R26 to R32), and with the bit's signal path drawn, the model and the bus
built (R33 to R42, of which R33 is taken up below so far). Each finding below changed the
plan, and each has the test or run that covers it. The state column gives what has been run in the
project so far. Figures marked extracted use the drawn tl_dmir array with every other cell as
schematic, and unless a row names another run they come from the signoff run of commit 9982d70.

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
     - Latency budget rebuilt from the node equations, comparator nodes behind cascodes and clamps,
       make-before-break only towards a one.
     - bit bench at slow_hot in both ranges, then link latency_ns, in ``signoff run``. A zero after
       a one is the worst pair. Without the assist it takes 8.59 ns at slow_hot in the bit bench
       (by hand) and 8.63 ns in the link, and with it 4.06 ns and 4.18 ns (R22). latency_fast is
       met at every corner. Done.
   * - R2
     - A scaled-down copy A slows the slow-range zero word to 21.6 to 26.6 ns.
     - blocks latency_slow
     - Copies A and B of equal units, source A of 0.5I.
     - tl_dmir uses four equal units per copy. Bit bench in the slow range at slow_hot: the zero after a settled idle takes 16.95 ns and the worst pair (a zero after a one) 17.67 ns, and the link's worst word 17.61 ns.
       latency_slow is met. Done.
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
       tb/bit_islands.sv). The model's decoder block run emulates the acknowledge with the ctree
       run's delays, so every pair is taken at that turnaround, and model_latency holds the model
       within 3.77% of the one-bit bench at every corner in both ranges and both modes.
       The link at a second turnaround is not run.
   * - R5
     - Sixteen words sent once give fewer changes than both 5 mm bits need.
     - cosmetic
     - Coverage is stated per bit, and the sequence gives each 5 mm bit all four changes.
     - bench/words.txt, checked by tests/test_words.py. Tests pass.
   * - R6
     - A range change between words makes every decoder show a valid symbol for up to 35 ns.
     - blocks words
     - tl_bias lags the wire path as much as the threshold path, range pins one-hot from reset,
       island B released t_settle (500 ns) after the bias. tl_tx_ctrl drives range_slow from reset
       and holds words back for 250 clocks after reset and after each range change.
     - bench/rangeswitch.spice at every corner in ``signoff run``, row rangeswitch_words: 0 errors at every corner; the wire-to-threshold ratio stays within 0.84 to 1.16 at slow_hot and reaches 0.74 and 1.31 at slow_cold.
       Done.
   * - R7
     - rx_ack tied to done, or raised before capture, loses a one as a zero in a clocked island B.
     - blocks words
     - rx_ack rises only after capture and falls only after done is seen low.
     - tl_rx_ctrl raises rx_ack one clock after the capture and lowers it on the clock that sees
       the synchronised done low. The logic bench runs both controllers around the model with island
       B at half island A's clock, ready early and ready late, 32 words each, and checks R7 directly:
       0 failures in ``signoff run`` (logic_bench). The planted rx_ack_follows_done.patch gives 95.
       Done.
   * - R8
     - The full-swing acknowledge route beside a bit or the bias line couples 0.25 to 0.45 pF.
     - blocks words on silicon
     - Shielded metal3 bus, grounded shield between every two signals. The shields are 0.40 um
       wide, not 0.20 um, see R8a.
     - bench/coupling.spice toggles wack beside an idle 5 mm bit with the residual coupling of
       bench/buscap.py, row bus_coupling: 0 false edges at every corner in both ranges, input node swing 2.4 to 5.1 mV. Done.
   * - R8a
     - Found while building R8: an idle slow-range input node sits in weak inversion, so about
       14 mV on it moves the wire current past 1.5I. With 0.20 um shields the residual coupling of
       8.32 fF/mm moved the node by 17 to 20 mV, and the idle bit showed a false one on 4 to 32
       aggressor edges at tt and fast_cold.
     - blocks words on silicon
     - Shields 0.40 um wide, residual 2.28 fF/mm by the same estimate, node swing 3 to 5 mV. The
       screening factor is an estimate meant to err high, not an extraction.
     - bench/coupling.spice, row bus_coupling, 0 false edges at every corner. Done, not reviewed.
   * - R9
     - 180 fF/mm was a fit for minimum-width routed metal3, and neighbours at minimum space give
       230 to 260 fF/mm.
     - loses margin
     - Three times minimum space to the shields. The route model carries the kit's own figure.
     - bench/buscap.py computes 262.7 fF/mm to the planes and shields from the kit's metal3
       extraction rules (Magic gives 261.9 fF/mm on a drawn 100 um segment), so a 5 mm route is
       1.31 pF at tt and 1.51 pF at slow_hot, not the planned 0.80 and 0.92 pF. Done, and the larger
       figure costs latency (R13).
   * - R10
     - The on steering switch sits at its own Vsg above its grounded gate, and the wbias source has
       almost no headroom at 1.08 V.
     - loses margin
     - Switch length at least 0.5 um, leg drain budgeted from ground, rx diode at gm/Id of 12 or
       more.
     - By hand at slow_cold in the fast range: the enc bench gives a one of 79.8 uA at vdd 1.08 V,
       and the trip bench with vdd 1.08 V and vrx 1.32 V gives 47.3% and 146.9% of I, with the
       bias line at 19.9 uA. Done.
   * - R11
     - In the fast range at vrx 1.08 V the reference diode and the tl_rxbias leg leave the leg in
       triode, so the thresholds fall to 0.41I and 1.23I.
     - loses margin
     - Reference diode of 16u/4u units (low overdrive). The legs now carry cascodes after all,
       because the kit's long devices still gain about 6% from 0.3 V of drain, and at vrx 1.08 V
       the cascodes drop into triode without starving the legs.
     - trip bench at every corner in both ranges, rows threshold_low_window and
       threshold_high_window: 46.0 to 48.7% and 145.4 to 149.6% of I over the four corners and both ranges. Done.
   * - R12
     - The locked rows imply 24 link runs, and the 4 CPU-minute cap per run was not measured.
     - loses margin (CI time)
     - The model's reference is a one-bit bench, and one link run per range is timed at slow_cold.
     - With the assist, a link run took 3.0 to 3.5 CPU minutes until the d_cosim decks restored
       trtol (``set xtrtol=7``), and takes at most 2.1 CPU minutes now (slow_cold, slow range), so
       the link bench allows 6. A model run takes 4.4 CPU minutes at slow_cold. .ci/run on a clean
       clone of commit 9982d70 took 947 s and 97 CPU minutes on 8 cores, and prints its wall time.
       Done.
   * - R13
     - Worst link word 10.6 ns at tt in the fast range. Comparator node B idled at 1.11 V and
       slewed 100 fC at 0.5I, node A idled near 0 V.
     - blocks latency_fast and latency_slow
     - Cascodes under each comparator node, follower clamps from tl_rxbias holding each node about
       0.2 V from its inverter's threshold, node B's clamp level set by a replica of inverter B.
     - bit bench, every pair at the shortest turnaround, slow_hot, both ranges, and link
       latency_ns at every corner: with the assist the one-bit worst pair is 4.06 ns (fast) and
       6.09 ns (slow) at slow_hot, and the link 4.18 ns and 6.11 ns at slow_hot, 2.59 ns and 4.35 ns
       at tt. Both met. Done.
   * - R14
     - d_cosim cannot take back a time step, and the split-supply runs met time reversals.
     - blocks words and the supply rows
     - 100 ps d_cosim delay, default reltol with gear, 100 ps step cap.
     - All 24 link runs, 8 bit runs and 4 rangeswitch runs of ``signoff run`` finish with no time
       reversal. Done.
   * - R15
     - gm/Id of the input pair rises by about a third from 105 C to -20 C, so the 1.5I threshold's
       sigma grows at slow_cold.
     - blocks threshold_high_sigma, loses margin at -20 C
     - Input pair grown to 52 um2 per side, every pair's share taken at its operating point.
     - trip bench, now 100 samples at tt in CI: 2.04% and 3.16% of I. By hand, 100 samples at
       slow_cold on seed 13: 2.55% and 3.28% of I. Thirty samples had read 1.54% and 3.55% on a design
       whose 1.5I threshold gave 4.6 to 5.0% on other draws (R23). Done.
   * - R16
     - A stand-in source on the bias line left tl_bias out of the sigma and the means.
     - loses margin
     - The trip bench carries the whole chain from iref through the 5 mm bias route.
     - bench/trip.spice. Done.
   * - R17
     - The input pair was budgeted at slow_hot's gm/Id, not at the sigma run's 12 uA and 27 C.
     - blocks threshold_high_sigma
     - Every pair budgeted at the sigma run's operating point.
     - The budget left out the cascodes and the replica that sets their gate, which R23 found and
       cut. The shares are now found by bench/tripshare.py at the sigma run's own operating point
       (table below). Trip bench at tt: 2.04% and 3.16% of I on 100 samples. Done.
   * - R18
     - tl_bias's ratio errors count in full once the trip is read in % of the nominal I.
     - blocks threshold_high_sigma
     - tl_bias reference 600 um2 per side, the bias-line diode against the wbias source 300 um2,
       every leg cascoded to the reference's drain voltage.
     - Bias-line current sigma 0.33% in 30 samples at tt, bias line 6.03 uA against 6 uA.
       rangeswitch bench retimed (t_settle 500 ns). Done.
   * - R19
     - Q_c left out the cascode's source node, and node A's cascode fell into triode at slow_hot.
     - loses margin (latency_fast)
     - Node A idles 0.13 to 0.29 V below its inverter's threshold with its cascode saturated, and
       the copies' cascode gate comes from a replica of one cascode over one input unit.
     - bit bench at slow_hot in both ranges, zero after each symbol, with the assist: zero after
       zero 3.70 ns, after one 4.06 ns, after a settled idle 3.95 ns (fast range), 5.36, 6.09 and
       5.87 ns (slow range). Done.
   * - R20
     - The CPU budget left out the rangeswitch deck.
     - loses margin (CI time)
     - The rangeswitch deck holds the bias chain and one 5 mm bit.
     - A rangeswitch run takes 1.6 to 1.8 CPU minutes at slow_hot, ``minutes`` = 5. The 4 rangeswitch runs add about 7 CPU minutes. Done.
   * - R21
     - With clamps, source B delivers 1.5I in every state, so the comparators draw 2.5I to 3.5I.
     - cosmetic
     - Supply table corrected.
     - link idd_ma at tt: 1.309 mA and 0.514 mA. Done.
   * - S1
     - A zero word at slow_hot: comparator node A idles near 0 V and its inverter trips near 0.5 V,
       so 15 fF needs about 7.5 fC rather than 4 fC. The recomputed fast-range total is about 6.2 ns.
       Smaller input gates do not help, because the input pair's sigma grows at -20 C.
     - blocks latency_fast
     - Node A clamped near its inverter's threshold, the input pair sized for sigma and the input
       node's time constant together before the array was drawn.
     - The case held on the plain link: with the kit's 262.7 fF/mm route the input node alone
       needs most of the 6 ns, and the zero after a settled idle takes 8.32 ns at slow_hot in the
       fast range without the assist (by hand, bit bench, decoder sized for R23). The assist (R22) removes the route's charge, and the same
       symbol takes 3.95 ns with it. Done.
   * - R22
     - A zero after a one on a 5 mm bit, fast range, slow_hot: 7.15 ns against 6 ns. The route's
       charge drains through the input diode alone, and node A reaches its inverter's threshold on an
       overdrive that grows only as the diode current decays.
     - blocks latency_fast
     - tl_assist at the encoder end of each route: a 2.5I sink pulse towards zero and a 2I source
       pulse towards one, both vbp mirror legs behind series switches, never towards idle. The width
       comes from two current-starved gate stages, so the charge stays at 116 to 211 fC in both
       ranges. The assist pin turns it off.
     - link latency_fast at every corner with the assist: 4.18 ns at slow_hot, 2.00 to 3.15 ns
       elsewhere. Own row latency_fast_plain with the assist low: 8.63 ns at slow_hot (limit 9 ns,
       the datasheet's figure). Bit bench per pair on 5 mm at every corner in both ranges, and on
       1 mm by hand at slow_hot and fast_cold: 0 errors, worst 2.33 ns and 3.85 ns on 1 mm at
       slow_hot. Rows assist_sink_charge and assist_source_charge, and the planted
       assist_short_chain.patch caught by assist_sink_charge. rangeswitch, coupling and the
       split-supply link runs with the assist: 0 errors, 0 extra edges. Done.
   * - R23
     - The 1.5I threshold's sigma read 3.55% of I on 30 samples, 4.37% on the lock's 100 and 4.6 to
       5.0% on other draws, 5.4% at slow_cold.
     - blocks threshold_high_sigma
     - Shares found from each group's trip sensitivity and the kit's mismatch data (table below).
       The largest, the 0.5u/0.13u copy cascode replica, became 1.25u/0.5u over a 13u/1u unit, the
       copy cascodes 0.5 um long, and the input diode and copies 13u/1u at the same 52 um2 a side.
     - threshold rows on 100 samples in CI: 2.04% and 3.16% of I. By hand: 300 samples at tt on seed
       11, 2.03% [1.88, 2.20] and 3.09% [2.86, 3.36] of I; 100 samples at slow_cold on seed 13,
       2.55% [2.24, 2.97] and 3.28% [2.88, 3.81] (95% bounds). The 2.5% stretch is met for the 0.5I
       threshold and missed for the 1.5I threshold, whose input pair alone gives 2.75% of I. Done,
       stretch open.
   * - R24
     - vcp falls to 0.11 V at slow_hot and slow_cold in the fast range, so source cascode B has 0.12 V
       of Vsd and each comparator node carries its source's drains.
     - loses margin (latency, threshold)
     - vcp from two source units at the reference gate under a cascode replica wired as a diode,
       fed 0.25I. vcp is now 0.27 V at slow_hot and 0.24 V at slow_cold in the fast range.
     - trip bench prints each cascode's margin (Vds less the model's vdss at idle) at every corner in
       both ranges. All positive, the least 27 mV (copy A, slow_cold, fast range), 47 mV for source
       B at slow_hot and 31 mV for source B with ff at 105 C and 1.08 V. Done, the last two thin.
   * - R25
     - Node A idles at 0.455 V against inverter A's threshold near 0.65 V at slow_hot, so a zero
       moves it 0.2 V on a weak overdrive.
     - loses margin (latency_fast)
     - vcla from a replica of inverter A with a stronger NMOS under a clamp replica, so node A idles
       78 to 122 mV below inverter A's threshold at every corner.
     - bit bench per pair at slow_hot in both ranges: without the assist the slow-range zero after
       a one fell from 17.44 ns to 15.61 ns (by hand), and the fast range rose from 7.21 ns to 8.59
       ns, because the longer input diode has less transconductance. Coupling bench: 0 false edges,
       input node swing 2.8 to 5.3 mV. Done.
   * - R26
     - The model plays back per-pair latencies of a one-bit block run for 1 mm and 5 mm only, from a
       block run that is nearly its own transistor reference, so a 3 mm route takes one of two tables.
     - blocks use in a chip
     - A model from the route's RC per millimetre, the input node's discharge, the assist's charge and
       the gate delays, characterised from block runs without the reference circuit.
     - model bench at every corner: model_latency 7.6 to 9.2% in the clean-clone CI run of commit 85ea141, after the fix of R33.
       By hand at tt: 4.3% at 3 mm, 14.5% at 8 mm and 3.0% at a 5 ns island turnaround. Done.
   * - R27
     - The model decodes a clean one with vdd at 0 V, takes both range pins high as fast, and has no
       band around a threshold.
     - blocks use in a chip
     - X for every state that the transistors do not define.
     - model bench under Icarus Verilog and Verilator with the illegal states, known-answer
       latencies and a 32-bit bus: 0 failures at every corner (clean-clone CI run of commit
       98b08b4). model_latency_double.patch and enc_one_leg_units.patch were caught there, and
       model_latency_double.patch is caught on every corner's committed parameters in the clean-clone CI run of commit 85ea141. Done.
   * - R28
     - The logic bench checks neither t_su nor the four-phase order on island A's pins.
     - loses margin
     - A protocol checker on the sender's pins, with a planted fault that removes the presentation
       state.
     - tb/protocol_check.sv in every lane of the logic bench, with lanes that reset each island
       alone in mid-word. logic_bench gives 0 failures (``signoff sim``, logic), and
       tx_no_present.patch gives 102 by hand with ``make logic`` on a copy. The mid-word resets
       found that a reset of island B before its capture stopped the link, and tl_rx_ctrl now
       acknowledges such a word without taking it (doc/failures.rst). Done.
   * - R29
     - The synchronisers' inputs are unbounded false paths, and the flow counts only routing and
       antenna violations with one parasitics file for both corners.
     - loses margin
     - A max-delay bound with hold false on ack and done, slew, capacitance and fanout violations
       counted, parasitics per corner.
     - flow bench (``signoff sim``, flow): ack and done bounded to 0.5 ns with no hold check,
       synchroniser links dont_touch and checked in the routed database, slow library on
       worst-case and fast library on best-case RC extraction, 0 routing and antenna and 0
       electrical violations, setup slack 0.185 ns and hold slack 0.074 ns. Done. The MTBF
       (``make mtbf``, by hand) is 2.7e-4 s at slow_cold and 0.12 s at slow_hot for two flops at
       500 MHz, far too short. Open, no fix chosen (signoff/pending).
   * - R30
     - With island A unpowered or its bias line down, the wire current is zero and the receiver's
       bias floats, so a decoder can show a valid zero, and tl_rx_ctrl takes the first done after
       reset.
     - blocks words on silicon
     - A bias detector in tl_rxbias holds every req_out low until the bias line carries 3.0 uA at tt
       (1.5 to 4.9 uA over the corners, against 6 uA in the slow range), and tl_rx_ctrl captures
       only after it has seen done low once since reset.
     - power bench (bench/power.spice), island A off with vrx on and both supplies ramped over 10 us
       in both orders: 0 done edges at every corner (the clean-clone CI run of commit 2cd9538). logic_start (tb/logic_start.sv) with done high across the reset
       release: no capture, then one capture after done falls and rises. Done. A 1 us supply ramp
       is not covered (doc/failures.rst).
   * - R31
     - tl_ackdrv shares vrx and vss with the decoders and discharges a 1.5 pF route in about 150 ps,
       and every bench has ideal rails.
     - blocks words on silicon (estimate)
     - 2 ohm on each island's supply and ground in the link and coupling benches (20 squares of
       Metal5 at the kit's 0.103 ohm per square), and tl_ackdrv's last stage on its own pins, vack
       and vsack.
     - coupling bench prints the idle input node's swing against the decoders' own ground, with
       the rails in: 2.8 to 5.4 mV (the clean-clone CI run of commit 2cd9538), no false edge. The link rows hold with the rails in. Done.
   * - R31a
     - With 1 nH in series on the vack and vsack straps and no decoupling, vack rings above its
       1.5 V rating.
     - loses margin (integration)
     - Decoupling of the acknowledge pair at the macro (datasheet).
     - by hand at fast_cold, no bench or decoupling value. Open.
   * - R32
     - The datasheet has no integration section, no supply current per supply, mode and corner, and
       some figures from older runs.
     - loses margin (integration)
     - An integration section, and every figure from one run at the documented commit.
     - read at review. The datasheet has operating conditions, absolute maximum ratings, an
       integration section, the start-up sequence, the bench drivers and loads, a timing diagram
       and the supply current per supply, mode and corner, and its tables come from one run
       through doc/figures.py. Done, to be read at the next review.
   * - R33
     - model_latency misses at fast_cold in the slow range with the assist (17.25%). Every one is
       slow and every zero within 2.5%. The source pulse opens with a spike, because the source
       legs' node floats to vdd while the switch is off, and the model's rectangle carried too
       little charge early.
     - blocks model_latency
     - Each pulse taken from the encoder block run as an early step and a plateau that carry its
       charge, and applied so in tl_tx, for the sink as for the source.
     - model bench at every corner, both ranges and both modes, in the clean-clone CI run of commit 85ea141: model_latency
       7.6 to 9.2%, the slow range with the assist 3.1 to 6.6%. By hand at tt: 4.3% at 3 mm,
       14.5% at 8 mm and 3.0% at a 5 ns island turnaround. Done for the pulse. The one-bit bench
       still starts with a zero, so a one from a settled idle is compared only in tb/model_words.sv
       against the equations, not against transistors. Open.

Threshold sigma shares
----------------------

Each group's share of the trip sigma is its trip sensitivity to a small step of every unit's
threshold, current factor, length and width, times the kit's mismatch for that unit (NMOS 3.9 mV um
and 0.5% um, PMOS 2.2 mV um and 0.33% um, over the root of the gate area, and 2 nm and 4 nm of
length and width), divided by the root of the unit count. The table comes from ``make shares``
(bench/tripshare.py, tt, slow range, extracted array) on commit 5e65e1c and lists every group above
0.2% of I.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - 1.5I trip per mV of threshold
     - Share at 0.5I
     - Share at 1.5I
   * - copy B
     - 8 x 6.5u/1u NMOS (extracted fingers)
     - 3.66% of I
     - 0
     - 1.98% of I
   * - input diode
     - 8 x 6.5u/1u NMOS
     - -3.51% of I
     - 0.73%
     - 1.90%
   * - source cascode replica (vcp)
     - 0.4u/0.13u PMOS
     - 0.07% of I
     - 0.68%
     - 0.68%
   * - copy cascode replica (vcn)
     - 1.25u/0.5u NMOS
     - -0.13% of I
     - 0.24%
     - 0.63%
   * - tl_rxbias bias line diode and leg 0
     - 4 x 8u/9u NMOS each
     - 2.33 and -2.33% of I
     - 0.18% and 0.14%
     - 0.54% each
   * - reference diode
     - 4 x 8u/4u PMOS
     - 1.91% of I
     - 0.10%
     - 0.37%
   * - tl_bias slow legs, wbias source, vbw diode, reference
     - 3 x 6u/20u, 2 x 25u/6u, 2 x 25u/6u, 5 x 6u/20u
     - 1.4 to 1.9% of I, either sign
     - 0.07 to 0.09%
     - 0.22 to 0.29%
   * - source B
     - 12 x 8u/4u PMOS
     - -1.96% of I
     - 0
     - 0.22%
   * - inverter A NMOS, clamp A replica, copy A, clamp A
     - 0.3u/0.13u, 1u/0.13u, 8 x 6.5u/1u, 4u/0.13u
     - 0
     - 0.88, 0.85, 0.76 and 0.48%
     - 0
   * - root sum
     -
     -
     - 1.97% of I
     - 3.10% of I
   * - measured, 100 samples
     -
     -
     - 2.04% of I
     - 3.16% of I

Before the resize the same script gave 4.58% of I at 1.5I on the schematic, with the 0.5u/0.13u copy
cascode replica at 2.83%, copy B at 2.41%, the input diode at 2.29% and the 8u/0.13u copy cascode B
at 0.85%. Both root sums now lie within 0.07% of I of the measured sigmas.

Changes found while building
----------------------------

These departures from the reviewed plan were made during design and have not had a review of their
own. Each is covered by the run named in its row above.

- The tl_rxbias legs and every tl_bias leg carry cascodes (R11, R18), because the kit's long devices
  still change their current by about 6% over 0.3 V of drain in weak inversion.
- The bus shields are 0.40 um wide (R8a).
- tl_bias feeds the bias line from its own diode, steers its unselected legs into vdd instead of
  switching them off, and lags the wire path instead of ramping the legs (R6).
- req_out is a NAND of the restoring outputs in place of the AOI22 with two buffers, and data_out is
  inverter B's output (R13).
- The assist's sink carries 2.5I and its source 2I, because a zero after a one is the slowest word
  and the sink carries it (R22).
- The trip bench finds each trip with a coarse sweep at 1% of I and a 41-point fine sweep at 0.1%,
  which cut a mismatch sample from 12 to 16 CPU seconds to 5.8 (R23).
- The d_cosim decks restore trtol to 7 (``set xtrtol=7``), which XSPICE lowers to 1 once any A
  device is present. Two link runs moved by under 0.2% in latency and 1% in cycle (R12).
- The assist's delay chain trips at an NMOS threshold, so its pulse is shortest with fast transistors
  at 105 C (72 to 100 fC of sink on the drawn cells, against 116 to 211 fC at the four corners),
  found in the crossing runs. With the slow route there the fast-range one-bit latency is 5.21 ns on
  the drawn cells, and the row
  bit_latency_fast_hot holds that case to 6 ns in CI (R22).
