# trilink

trilink is a four-bit quasi-delay-insensitive link between two clock islands on IHP SG13G2, built at
transistor level from sg13_lv devices at 1.2 V. Each bit crosses its metal3 route as a three-level
current (I at idle, 0 for a zero, 2I for a one), and one voltage-mode acknowledge wire returns, so a
word needs five signal wires where dual-rail needs nine. Two range pins set I to 40 uA (fast) or
12 uA (slow), mirrored from a 10 uA reference. A DC bias line carries the reference to the receiving
island, and there is no trim.

```
 island A (vdd)                                       island B (vrx)
 +------------------------+                       +-----------------------------+
 | iref -> tl_bias -------|======= wbias ========>|-> tl_rxbias -> 4 x 0.5I     |
 |           | vbp        |                       |        |                    |
 | req_in -> tl_enc[0..3]-|======= w[3:0] =======>|-> tl_dec[0..3] -> req_out   |
 | data_in ->             | bits 0-1 1 mm,        |                 -> data_out |
 |                        | bits 2-3 5 mm         | tl_ctree: C(req_out) = done |
 | ack <- tl_ackrx <------|======= wack ==========|<- tl_ackdrv <- C(done,rx_ack)|
 +------------------------+                       +-----------------------------+
```

## Results

Every figure below comes from the schematic, because no layout is drawn yet. "signoff run" is
`make test` on this commit (`signoff run signoff/trilink.toml`, which writes spec/table.md under
build/signoff/trilink), and "signoff sim" is a single bench run by hand with `signoff sim
signoff/trilink.toml BENCH`.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| words_typical | 0 words | 0 in both ranges | tt | signoff run |
| words | 0 words | 0 in both ranges | every corner | signoff run |
| latency_fast | 6 ns | 12.93 ns, unmet (10.52 at tt, 11.88 slow_cold, 9.52 fast_cold) | slow_hot | signoff run |
| latency_slow | 20 ns | 24.76 ns, unmet (22.23 at tt, 24.50 slow_cold, 21.08 fast_cold) | slow_hot | signoff run |
| supply_fast | 2.4 mA | 1.060 mA | tt | signoff run |
| supply_slow | 0.8 mA | 0.410 mA | tt | signoff run |
| threshold_low_sigma | 4% of I | 2.19% of I (30 samples, slow range) | tt | signoff run |
| threshold_high_sigma | 4% of I | 4.99% of I, unmet (30 samples, slow range) | tt | signoff run |
| threshold stretch rows | 2.5% of I | 2.19% met, 4.99% unmet | tt | signoff run |
| supplies_tx_low | 0 words | 0 in both ranges | every corner | signoff run |
| supplies_tx_high | 0 words | 0 in both ranges | every corner | signoff run |
| link_glitches (own row) | 0 edges | 0 in both ranges | every corner | signoff run |
| bit_symbols (own row) | 0 symbols | 0 in both ranges | every corner | signoff run |

The model, logic and flow rows are not built and are listed in signoff/pending.

| Figure | Fast range | Slow range | Corner | Run |
|---|---|---|---|---|
| link handshake cycle | 18.1 ns | 34.2 ns | tt | signoff run |
| link latency, split supplies, worst | 13.66 ns | 26.62 ns | slow_hot, vdd 1.08 V, vrx 1.32 V | signoff run |
| one-bit latency, zero after zero, one after zero, zero after one, one after one | 5.65, 10.26, 7.96, 5.17 ns | 9.60, 21.84, 17.71, 7.69 ns | tt | signoff run, bit bench |
| the same | 7.81, 12.75, 10.28, 7.57 ns | 13.68, 24.52, 21.95, 10.52 ns | slow_hot | signoff run, bit bench |
| one-bit latency, zero after a settled idle | 6.67 ns, 8.92 ns at slow_hot | 13.67 ns, 17.84 ns at slow_hot | tt, slow_hot | signoff run, bit bench |
| trip points, low and high | 48.9% and 151.6% of I | 54.6% and 166.9% of I | tt | signoff sim, trip, no mismatch |
| trip points | 44.3% and 136.9% of I | 49.6% and 152.1% of I | slow_cold | signoff sim, trip, no mismatch |
| trip points, vdd 1.08 V, vrx 1.32 V | 45.0% and 138.9% of I | | slow_cold | signoff sim, trip, no mismatch |
| trip means, low and high, 30 samples | | 55.0% and 167.3% of I | tt | signoff sim, trip |
| trip sigma, low and high, 30 samples | | 2.39% and 5.39% of I | slow_cold | signoff sim, trip, outside CI |
| bias line current at the receiver | 20.3 uA | 6.69 uA | tt | signoff sim, trip |
| wire current, idle, zero and one | 39.4, 0.1 and 78.7 uA | 13.05, 0.1 and 26.1 uA | tt | signoff sim, enc |
| handshake cycle, completion tree and acknowledge path alone | 3.19 ns, 16 handshakes | | tt | signoff sim, ctree |

In the slow range the thresholds sit high, because tl_bias puts 6.69 uA on the bias line in place
of 6 uA and each tl_rxbias leg carries 1.23 times its diode's current (doc/failures.rst). The
encoder's idle current is 8.8% high from the same bias chain.

A slow-range link run, the longest of the link runs, took 2.0 CPU minutes at slow_hot and 1.6 at
slow_cold (ngspice alone on one core), so the link bench allows 6 minutes a run. The whole `signoff run` took 5.4 minutes
on 8 cores and 42 CPU minutes in all, most of it the 24 link runs, and .ci/run on a clean clone
took 403 s on 8 cores. .ci/run prints its own wall time.

Every row of the specification that is not met, and every part not built yet, is listed with its
reason in signoff/pending, which CI prints.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and not part of this
repository. It runs the benches at the corners of signoff/trilink.limits.toml and holds each figure to
the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

The kit has no metal resistor model for ngspice, so the route model in bench/route.spice uses plain
R and C elements scaled from the kit's metal3 data.

## Use

Run the link at the typical corner in both ranges:

    make link

Run the tests and the whole sign-off, as CI does:

    make test

The tools are ngspice 45 with d_cosim, Icarus Verilog, Python 3 with pytest, and `signoff`.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a cell |
| bench/ | ngspice decks (link, bit, trip, enc, ctree), the route model, the link measurement and the word sequence |
| tb/ | the islands of the link bench in SystemVerilog, run by d_cosim |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | short tests of the link and one-bit measurements and the word sequence, with their inputs in tests/cases/ |
| doc/ | the design review and the failure notes |
