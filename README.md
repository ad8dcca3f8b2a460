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

The table is filled from `signoff run` (spec/table.md) and from the benches run by hand. A figure
that has not been produced by a run is not given.

| Row or figure | Limit | Figure | Run | Source |
|---|---|---|---|---|
| words_typical | 0 errors | not run yet | | |
| latency_fast | 6 ns | not run yet | | |
| latency_slow | 20 ns | not run yet | | |
| supply_fast | 2.4 mA | not run yet | | |
| supply_slow | 0.8 mA | not run yet | | |
| threshold_low_sigma | 4% of I | 1.63% of I | `make test` (signoff run), trip bench, tt, slow range, 30 samples | schematic |
| threshold_high_sigma | 4% of I | 4.55% of I, unmet | `make test` (signoff run), trip bench, tt, slow range, 30 samples | schematic |
| trip points, fast range | | 48.1% and 149.1% of I | `signoff sim ... trip --corner tt --at fast=1 --samples 0` | schematic |
| trip points, slow range | | 49.1% and 149.7% of I | `signoff sim ... trip --corner tt --at fast=0 --samples 0` | schematic |
| wire current, fast range | | 39.4, 0.1 and 78.7 uA (idle, zero, one), least 37.2 uA from idle to one | `signoff sim ... enc --corner tt --at fast=1` | schematic |
| wire current, slow range | | 13.05, 0.1 and 26.1 uA, least 11.7 uA from idle to one | `signoff sim ... enc --corner tt --at fast=0` | schematic |
| handshake cycle, completion tree and acknowledge path | | 3.19 ns, 16 handshakes | `signoff sim ... ctree --corner tt` | schematic |

The trip bench still drives the bias line from a bench current source in place of tl_bias, so its
figures leave out the transmit side of the bias chain. The slow-range idle current is 8.8% above
12 uA.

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
| bench/ | ngspice decks, the route model, the link measurement and the word sequence |
| tb/ | the islands of the link bench in SystemVerilog, run by d_cosim |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | short tests of the measurements, with their inputs in tests/cases/ |
| doc/ | the design review and the failure notes |
