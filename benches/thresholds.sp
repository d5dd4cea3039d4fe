quantizer thresholds by bisection
* ==========================================================
* thresholds.sp  comparator threshold error against the ladder
* ==========================================================
.include ../ip/qcore.spice
.include ../ip/comparator.spice
.include ../ip/ladder.spice
.include ../ip/dac2.spice

.param vin=0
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
vclk  clk_s  0      pulse(0 {vdd} 0.1n 50p 50p 1.5125n 3.125n)
rclk  clk_s  clk    50

* summing node at the level under test
* Only the first decision (edge at 0.1 ns) is read, so the DAC2 kick into the
* 50 Ohm references of an earlier decision never shifts the thresholds.
vyp   yp_s   0      {0.575 + vin/2}
vyn   yn_s   0      {0.575 - vin/2}
ryp   yp_s   yp     50
ryn   yn_s   yn     50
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
save xdut.t5 xdut.t7 xdut.xc2.srq xdut.xc1.srq xdut.xc0.srq
save xdut.xc2.srqb xdut.xc1.srqb xdut.xc0.srqb
save xdut.xc2.sn xdut.xc2.sp xdut.xc1.sn xdut.xc1.sp xdut.xc0.sn xdut.xc0.sp

* ideal thresholds from the ladder as simulated
* Search state stays in the const plot and crosses from each transient as a string,
* because every tran opens a new plot. Steps up to 20 ps moved no threshold of the
* extracted core by more than one bisection step, and take a third less time.
tran 5p 1.5n 0 20p
if length(time) < 10
  quit 1
end
let span = mean(v(xdut.t7) - v(xdut.t5))
set spans = "$&span"
setplot const
destroy all
let ideal = vector(3)
let ideal[0] = $spans
let ideal[1] = 0
let ideal[2] = -$spans
let found = vector(3)

* search over +-60 mV to 0.47 mV
* The search steps out from the ideal threshold by 7.5, 15 and 30 mV until the
* decision turns and then bisects on the grid of an 8-step bisection, so it ends
* on the same threshold in fewer runs.
let upper = 1.8 * vhalf
let lower = 0.2 * vhalf
let k = 0
while k < 3
  let lo = ideal[k] - 0.06
  let hi = ideal[k] + 0.06
  let mid = ideal[k]
  let reach = 0.0075
  let first = -1

  * end each run once the comparator under test has decided
  * A run stops when the StrongARM has regenerated and the SR latch agrees, as
  * neither changes again before the clock falls. ngspice logs such a run as
  * interrupted and may repeat the last iteration note of its operating point.
  delete all
  if k eq 0
    stop when v(xdut.xc2.sn) < $&lower when v(xdut.xc2.sp) > $&upper when v(xdut.xc2.srq) > $&upper when v(xdut.xc2.srqb) < $&lower
    stop when v(xdut.xc2.sp) < $&lower when v(xdut.xc2.sn) > $&upper when v(xdut.xc2.srq) < $&lower when v(xdut.xc2.srqb) > $&upper
  end
  if k eq 1
    stop when v(xdut.xc1.sn) < $&lower when v(xdut.xc1.sp) > $&upper when v(xdut.xc1.srq) > $&upper when v(xdut.xc1.srqb) < $&lower
    stop when v(xdut.xc1.sp) < $&lower when v(xdut.xc1.sn) > $&upper when v(xdut.xc1.srq) < $&lower when v(xdut.xc1.srqb) > $&upper
  end
  if k eq 2
    stop when v(xdut.xc0.sn) < $&lower when v(xdut.xc0.sp) > $&upper when v(xdut.xc0.srq) > $&upper when v(xdut.xc0.srqb) < $&lower
    stop when v(xdut.xc0.sp) < $&lower when v(xdut.xc0.sn) > $&upper when v(xdut.xc0.srq) < $&lower when v(xdut.xc0.srqb) > $&upper
  end

  * one decision
  * The level moves with alter, as a reset would parse the whole netlist again.
  while hi - lo > 0.0007
    let plus = 0.575 + mid / 2
    let minus = 0.575 - mid / 2
    alter vyp dc = $&plus
    alter vyn dc = $&minus
    tran 5p 1.5n 0 20p
    if length(time) < 10
      quit 1
    end
    let last = length(time) - 1
    let out2 = v(xdut.xc2.srq)[last]
    let out1 = v(xdut.xc1.srq)[last]
    let out0 = v(xdut.xc0.srq)[last]
    set outs = ( "$&out2" "$&out1" "$&out0" )
    setplot const
    destroy all
    let outv = vector(3)
    let outv[0] = $outs[1]
    let outv[1] = $outs[2]
    let outv[2] = $outs[3]
    let up = outv[k] gt vhalf
    if up
      let hi = mid
    else
      let lo = mid
    end

    * next level, outwards while the decision holds, then halfway
    if first lt 0
      let first = up
    end
    if up eq first and reach gt 0
      let mid = ideal[k] + (1 - 2 * up) * reach
      let reach = 2 * reach
    else
      let reach = 0
      let mid = (lo + hi) / 2
    end
    if mid le lo or mid ge hi
      let reach = 0
      let mid = (lo + hi) / 2
    end
  end
  let found[k] = (lo + hi) / 2
  if abs(found[k] - ideal[k]) > 0.059
    echo "threshold of comparator $&k outside the search range"
    quit 1
  end
  let k = k + 1
end
delete all

let error = abs(found - ideal)
let error_mv = vecmax(error) * 1e3
let e2 = (found[0] - ideal[0]) * 1e3
let e1 = (found[1] - ideal[1]) * 1e3
let e0 = (found[2] - ideal[2]) * 1e3
echo "threshold errors d2 d1 d0 (mV): $&e2 $&e1 $&e0"
echo "error_mv = $&error_mv"
.endc
.end
