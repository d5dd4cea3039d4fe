quantizer core decision time at 5 mV overdrive
* ==========================================================
* quantizer.sp  qcore decision time, retiming delay, current
* ==========================================================
.include ../ip/qcore.spice
.include ../ip/comparator.spice
.include ../ip/ladder.spice
.include ../ip/dac2.spice

.csparam vhalf={vdd/2}

* supply and bias
vdd   vdd    0      {vdd}
ibias vdd    ib     10u
rbias vdd    ib     10meg

* references, 50 Ohm and decoupled
vrp   vrp_s  0      1.0
rrp   vrp_s  vrefp  50
crp   vrefp  0      10p
vrn   vrn_s  0      0.2
rrn   vrn_s  vrefn  50
crn   vrefn  0      10p

* clock, 320 MHz
vclk  clk_s  0      pulse(0 {vdd} 0.5n 50p 50p 1.5125n 3.125n)
rclk  clk_s  clk    50

* summing node
* The search holds y at vin to find each comparator's trip point from its first
* decision. The timing run then steps y to 5 mV beyond a trip point, on the side
* opposite to the previous level, one level every two periods. The 10 Ohm source
* takes up DAC2's step within 0.1 ns. Through 100 Ohm the step still moved y by
* 14 mV at the next edge when a slow decision delayed d at slow_cold.
.param search=1 od=5m
.csparam overdrive = {od}
.param th2=0.1333 th1=0 th0=-0.1333
.param a2={(1-search)*(th2-od)} b2={(1-search)*(th2+od)}
.param a1={(1-search)*(th1+od)} b1={(1-search)*(th1-od)}
.param a0={(1-search)*(th0+od)} b0={(1-search)*(th0-od)}
vyd   ys     0      pwl(0 {a2} 8.44n {a2} 8.49n {b2} 14.69n {b2} 14.74n {a2}
+ 20.94n {a2} 20.99n {a1} 27.19n {a1} 27.24n {b1} 33.44n {b1} 33.49n {a1}
+ 39.69n {a1} 39.74n {a0} 45.94n {a0} 45.99n {b0} 52.19n {b0} 52.24n {a0})
vin   yd     ys     0
byp   yp_s   0      v = 0.575 + v(yd)/2
byn   yn_s   0      v = 0.575 - v(yd)/2
ryp   yp_s   yp     10
ryn   yn_s   yn     10
cyp   yp     0      1p
cyn   yn     0      1p

xdut  vdd 0 yp yn vrefp vrefn clk ib d2 d1 d0 d2b d1b d0b qcore

* DAC1 gates and decimator input, estimated 20 fF each
cd2   d2     0      20f
cd1   d1     0      20f
cd0   d0     0      20f
cd2b  d2b    0      20f
cd1b  d1b    0      20f
cd0b  d0b    0      20f

* Every operating point of this netlist needs gmin stepping, so noopiter skips
* the direct attempt, which fails after 100 iterations.
.option method=gear reltol=1e-4 noopiter
.control
set num_threads=1
save clk d2 d1 d0 i(vdd) yd xdut.t5 xdut.t7 xdut.xc2.srq xdut.xc1.srq xdut.xc0.srq
save xdut.xc2.srqb xdut.xc1.srqb xdut.xc0.srqb
save xdut.xc2.sn xdut.xc2.sp xdut.xc1.sn xdut.xc1.sp xdut.xc0.sn xdut.xc0.sp
save xdut.xc2.op xdut.xc2.on xdut.xc1.op xdut.xc1.on xdut.xc0.op xdut.xc0.on

* trip points, first decision only, over +-60 mV to 0.47 mV
* Search state stays in the const plot and crosses from each transient as a
* string, because every tran opens a new plot. The search steps out from the tap
* by 7.5, 15 and 30 mV until the decision turns and then bisects on the grid of
* an 8-step bisection, so it ends on the same trip point in fewer runs.
tran 5p 1.8n 0 20p
if length(time) < 10
  quit 1
end
let span = mean(v(xdut.t7) - v(xdut.t5))
set spans = "$&span"
setplot const
destroy all
let centre = vector(3)
let centre[0] = $spans
let centre[1] = 0
let centre[2] = -$spans
let trip = vector(3)
let upper = 1.8 * vhalf
let lower = 0.2 * vhalf
let n = 0
while n < 3
  let below = centre[n] - 0.06
  let above = centre[n] + 0.06
  let level = centre[n]
  let reach = 0.0075
  let first = -1

  * end each run once the comparator under test has decided
  * A run stops when the StrongARM has regenerated and the SR latch agrees, as
  * neither changes again before the clock falls. ngspice logs such a run as
  * interrupted and may repeat the last iteration note of its operating point.
  delete all
  if n eq 0
    stop when v(xdut.xc2.sn) < $&lower when v(xdut.xc2.sp) > $&upper when v(xdut.xc2.srq) > $&upper when v(xdut.xc2.srqb) < $&lower
    stop when v(xdut.xc2.sp) < $&lower when v(xdut.xc2.sn) > $&upper when v(xdut.xc2.srq) < $&lower when v(xdut.xc2.srqb) > $&upper
  end
  if n eq 1
    stop when v(xdut.xc1.sn) < $&lower when v(xdut.xc1.sp) > $&upper when v(xdut.xc1.srq) > $&upper when v(xdut.xc1.srqb) < $&lower
    stop when v(xdut.xc1.sp) < $&lower when v(xdut.xc1.sn) > $&upper when v(xdut.xc1.srq) < $&lower when v(xdut.xc1.srqb) > $&upper
  end
  if n eq 2
    stop when v(xdut.xc0.sn) < $&lower when v(xdut.xc0.sp) > $&upper when v(xdut.xc0.srq) > $&upper when v(xdut.xc0.srqb) < $&lower
    stop when v(xdut.xc0.sp) < $&lower when v(xdut.xc0.sn) > $&upper when v(xdut.xc0.srq) < $&lower when v(xdut.xc0.srqb) > $&upper
  end

  * one decision
  * The level moves with alter, as a reset would parse the whole netlist again.
  while above - below > 0.0007
    alter vin dc = $&level
    tran 5p 1.8n 0 20p

    * A stop met on the last step of the previous run pauses the next one at its
    * first point, so that run is made again.
    if length(time) < 10
      tran 5p 1.8n 0 20p
    end
    if length(time) < 10
      quit 1
    end
    let last = length(time) - 1
    let q2 = v(xdut.xc2.srq)[last]
    let q1 = v(xdut.xc1.srq)[last]
    let q0 = v(xdut.xc0.srq)[last]
    set decided = ( "$&q2" "$&q1" "$&q0" )
    setplot const
    destroy all
    let high = vector(3)
    let high[0] = $decided[1]
    let high[1] = $decided[2]
    let high[2] = $decided[3]
    let up = high[n] gt vhalf
    if up
      let above = level
    else
      let below = level
    end

    * next level, outwards while the decision holds, then halfway
    if first lt 0
      let first = up
    end
    if up eq first and reach gt 0
      let level = centre[n] + (1 - 2 * up) * reach
      let reach = 2 * reach
    else
      let reach = 0
      let level = (below + above) / 2
    end
    if level le below or level ge above
      let reach = 0
      let level = (below + above) / 2
    end
  end
  let trip[n] = (below + above) / 2
  if abs(trip[n] - centre[n]) > 0.059
    echo "trip point of comparator $&n outside the search range"
    quit 1
  end
  let n = n + 1
end
delete all
let t2 = trip[0]
let t1 = trip[1]
let t0 = trip[2]
let e2 = (trip[0] - centre[0]) * 1e3
let e1 = (trip[1] - centre[1]) * 1e3
let e0 = (trip[2] - centre[2]) * 1e3
echo "trip points d2 d1 d0 against the ladder (mV): $&e2 $&e1 $&e0"

* timing run
* Steps up to 7 ps moved the decision times by less than 1 ps from 5 ps steps
* and take three quarters of the time.
alterparam search=0
alterparam th2=$&t2
alterparam th1=$&t1
alterparam th0=$&t0
reset
tran 5p 57n 0 7p
if length(time) < 10
  quit 1
end
let level = -1
meas tran level find v(yd) at=12n
if abs(level - t2 - overdrive) > 1e-4
  echo "timing run not at the trip points: $&level"
  quit 1
end

* decision times, clock rise to SR latch
let missing = 0
let tdec = vector(6)
let tdel = vector(6)

let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=8.44n targ v(xdut.xc2.srq) val=$&vhalf rise=1 td=8.44n
if t < 0
  let missing = missing + 1
end
let tdec[0] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=14.69n targ v(xdut.xc2.srq) val=$&vhalf fall=1 td=14.69n
if t < 0
  let missing = missing + 1
end
let tdec[1] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=27.19n targ v(xdut.xc1.srq) val=$&vhalf fall=1 td=27.19n
if t < 0
  let missing = missing + 1
end
let tdec[2] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=33.44n targ v(xdut.xc1.srq) val=$&vhalf rise=1 td=33.44n
if t < 0
  let missing = missing + 1
end
let tdec[3] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=45.94n targ v(xdut.xc0.srq) val=$&vhalf fall=1 td=45.94n
if t < 0
  let missing = missing + 1
end
let tdec[4] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=52.19n targ v(xdut.xc0.srq) val=$&vhalf rise=1 td=52.19n
if t < 0
  let missing = missing + 1
end
let tdec[5] = t

* retiming delay, clock fall to d
let t = -1
meas tran t trig v(clk) val=$&vhalf fall=1 td=10.2n targ v(d2) val=$&vhalf rise=1 td=10.2n
if t < 0
  let missing = missing + 1
end
let tdel[0] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf fall=1 td=16.45n targ v(d2) val=$&vhalf fall=1 td=16.45n
if t < 0
  let missing = missing + 1
end
let tdel[1] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf fall=1 td=28.95n targ v(d1) val=$&vhalf fall=1 td=28.95n
if t < 0
  let missing = missing + 1
end
let tdel[2] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf fall=1 td=35.2n targ v(d1) val=$&vhalf rise=1 td=35.2n
if t < 0
  let missing = missing + 1
end
let tdel[3] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf fall=1 td=47.7n targ v(d0) val=$&vhalf fall=1 td=47.7n
if t < 0
  let missing = missing + 1
end
let tdel[4] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf fall=1 td=53.95n targ v(d0) val=$&vhalf rise=1 td=53.95n
if t < 0
  let missing = missing + 1
end
let tdel[5] = t

* preamplifier lag, step of y to op - on
* A time constant. It ends where op - on crosses 1 - 1/e of its way from its
* value at the start of the step to its value as the next clock edge begins,
* last crossing before that edge, and starts at the step's midpoint. For a
* first-order response the crossing halfway (a delay) comes at ln 2 times this.
* The halfway point is not used because the reset holds op - on near zero until
* about 0.3 ns after the falling edge, so it does not start from its settled
* value, and the crossing of the trip level is missing on some steps. A step that
* moves op - on by less than 1 mV is left out, which a StrongARM offset can
* cause, but each comparator must keep one of its two.
let diff2 = v(xdut.xc2.op) - v(xdut.xc2.on)
let diff1 = v(xdut.xc1.op) - v(xdut.xc1.on)
let diff0 = v(xdut.xc0.op) - v(xdut.xc0.on)
compose lagstart values 8.44n 14.69n 27.19n 33.44n 45.94n 52.19n
compose lagunit values 2 2 1 1 0 0
let tlag = vector(6)
let read2 = 0
let read1 = 0
let read0 = 0
let k = 0
while k < 6
  let begin = lagstart[k]
  let edge = begin + 1.43n
  let opening = 0
  let closing = 0
  let t = -1
  if lagunit[k] = 2
    meas tran opening find diff2 at=$&begin
    meas tran closing find diff2 at=$&edge
    let mark = opening + (1 - exp(-1)) * (closing - opening)
    meas tran t when diff2=$&mark cross=last from=$&begin to=$&edge
  end
  if lagunit[k] = 1
    meas tran opening find diff1 at=$&begin
    meas tran closing find diff1 at=$&edge
    let mark = opening + (1 - exp(-1)) * (closing - opening)
    meas tran t when diff1=$&mark cross=last from=$&begin to=$&edge
  end
  if lagunit[k] = 0
    meas tran opening find diff0 at=$&begin
    meas tran closing find diff0 at=$&edge
    let mark = opening + (1 - exp(-1)) * (closing - opening)
    meas tran t when diff0=$&mark cross=last from=$&begin to=$&edge
  end
  if t > 0 and abs(closing - opening) ge 1m
    let tlag[k] = t - begin - 25p
    let read2 = read2 + (lagunit[k] eq 2)
    let read1 = read1 + (lagunit[k] eq 1)
    let read0 = read0 + (lagunit[k] eq 0)
  end
  let k = k + 1
end
let missing = missing + (read2 eq 0) + (read1 eq 0) + (read0 eq 0)

* supply current over whole periods
let idd = -1
meas tran idd avg i(vdd) from=3.65n to=53.65n
let idd = -idd

if missing > 0
  echo "measures not found: $&missing"
  quit 1
end
let decision_ns = vecmax(tdec) * 1e9
let d_delay_ns = vecmax(tdel) * 1e9
let lag_ns = vecmax(tlag) * 1e9
let idd_ma = idd * 1e3
echo "decision_ns = $&decision_ns"
echo "d_delay_ns = $&d_delay_ns"
echo "lag_ns = $&lag_ns"
echo "idd_ma = $&idd_ma"
.endc
.end
