mtbf bench: data-to-clock offset sweep of the synchroniser's first flop

* The first flop drives the second one's D directly, as in tl_sync. The clock
* rises at 1 ns and at tclk, and D moves from level to !level dt before the
* second edge. Clock and data ramps are 80 ps from rail to rail.
.param level = 0
.param dt = 100p
.param tclk = 3n
.param ramp = 80p

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* stimulus
vclk clk 0 pwl(0 0 {1n - ramp/2} 0 {1n + ramp/2} {vdd} {2n - ramp/2} {vdd} {2n + ramp/2} 0
+ {tclk - ramp/2} 0 {tclk + ramp/2} {vdd})
vreset reset_b 0 pwl(0 0 0.3n 0 {0.3n + ramp} {vdd})
vd d 0 pwl(0 {level * vdd} {tclk - dt - ramp/2} {level * vdd} {tclk - dt + ramp/2} {(1 - level) * vdd})

* synchroniser
xfirst q clk d reset_b vdd vss sg13g2_dfrbpq_1
xsecond q2 clk q reset_b vdd vss sg13g2_dfrbpq_1
* link wire between the abutting flops
cwire q 0 2f

.option method=gear reltol=1e-6 abstol=1e-14 vntol=1e-8

.control
set num_threads=1

* Every vector is made before the first run. One first made after a run belongs
* to that run's plot and is no longer found after the next run.
let half = 0
let new = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0
let qend = 0
let taken = 0
let early = 0
let late = 0
let offset = 0

foreach start 0 1
  alterparam level = $start
  let new = (1 - $start)

  * bounds of the bisection, late data keeps the old level
  let lo = -200e-12
  let hi = 400e-12
  alterparam dt = $&hi
  reset
  tran 0.2p 5.5n 0 2p
  let half = v(vdd)[0] / 2
  let qend = v(q)[length(v(q)) - 1]
  let early = abs(qend - new * 2 * half) lt half
  alterparam dt = $&lo
  reset
  tran 0.2p 5.5n 0 2p
  let qend = v(q)[length(v(q)) - 1]
  let late = abs(qend - new * 2 * half) lt half
  echo "bracket level=$start early=$&early late=$&late"

  let n = 0
  while n lt 48
    let mid = (lo + hi) / 2
    alterparam dt = $&mid
    reset
    tran 0.2p 5.5n 0 2p
    let qend = v(q)[length(v(q)) - 1]
    let taken = abs(qend - new * 2 * half) lt half
    if taken
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  echo "boundary level=$start dt=$&hi"

  * offsets past the boundary on the side that takes the new level
  foreach delta 1e-16 3e-16 1e-15 3e-15 1e-14 3e-14 1e-13 3e-13 1e-12 3e-12 1e-11 2e-11 5e-11 1e-10 2e-10
    let offset = hi + $delta
    alterparam dt = $&offset
    reset
    tran 0.2p 5.5n 0 2p
    let qend = v(q)[length(v(q)) - 1]
    let taken = abs(qend - new * 2 * half) lt half
    meas tran clk_to_q trig v(clk) val=$&half rise=2 targ v(q) val=$&half td=2.5n cross=1
    echo "point level=$start delta=$delta qend=$&taken clk_to_q=$&clk_to_q"
  end
end
.endc

.end
