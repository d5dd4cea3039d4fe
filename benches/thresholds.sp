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

* SR latch states at the operating point
* Every operating point of this netlist needs gmin stepping, so noopiter skips
* the direct attempt, which fails after 100 iterations. The states that gmin
* stepping leaves in the SR latches moved a threshold by up to 0.94 mV. The first
* run therefore keeps the usual gmin steps and reltol, and the later runs hold
* its states with nodesets, start gmin stepping at 1e-5 S (80 iterations instead
* of 250) and take reltol 2e-4 (0.03 mV on a trip point, against a 0.47 mV
* step). Such coarse gmin steps leave every latch metastable without the
* nodesets, so each run checks the states.
.param pinned=0 state2=0 state1=0 state0=0
.if (pinned == 1)
.nodeset v(xdut.xc2.srq)={state2*vdd}  v(xdut.xc2.srqb)={(1-state2)*vdd}
.nodeset v(xdut.xc1.srq)={state1*vdd}  v(xdut.xc1.srqb)={(1-state1)*vdd}
.nodeset v(xdut.xc0.srq)={state0*vdd}  v(xdut.xc0.srqb)={(1-state0)*vdd}
.endif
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

* first run, repeated once if the latches are metastable
* Without mismatch the operating point is symmetric and gmin stepping leaves
* every SR latch metastable. The run is then repeated with the latches held at
* the decisions of a level just above the middle threshold (0 1 1).
let attempt = 0
while attempt < 2
  tran 5p 1.5n 0 20p
  if length(time) < 10
    quit 1
  end
  let latched = vector(3)
  let latched[0] = abs(v(xdut.xc2.srq)[0] - v(xdut.xc2.srqb)[0])
  let latched[1] = abs(v(xdut.xc1.srq)[0] - v(xdut.xc1.srqb)[0])
  let latched[2] = abs(v(xdut.xc0.srq)[0] - v(xdut.xc0.srqb)[0])
  if vecmin(latched) ge 1.6 * vhalf
    break
  end
  if attempt > 0
    echo "SR latches metastable at the first operating point"
    quit 1
  end
  echo "SR latches metastable at the first operating point, held at 0 1 1"
  setplot const
  destroy all
  alterparam pinned=1
  alterparam state2=0
  alterparam state1=1
  alterparam state0=1
  reset
  option gminfactor=1000
  let attempt = attempt + 1
end
let state2 = v(xdut.xc2.srq)[0] gt vhalf
let state1 = v(xdut.xc1.srq)[0] gt vhalf
let state0 = v(xdut.xc0.srq)[0] gt vhalf
set states = ( "$&state2" "$&state1" "$&state0" )
let span = mean(v(xdut.t7) - v(xdut.t5))
set spans = "$&span"

* This run is also the first search step of comparator 1, whose ideal level is 0.
let last = length(time) - 1
let out2 = v(xdut.xc2.srq)[last]
let out1 = v(xdut.xc1.srq)[last]
let out0 = v(xdut.xc0.srq)[last]
set zero = ( "$&out2" "$&out1" "$&out0" )
setplot const
destroy all

* later operating points start from the first one's latch states
alterparam pinned=1
alterparam state2=$states[1]
alterparam state1=$states[2]
alterparam state0=$states[3]
reset
option gminfactor=1000 reltol=2e-4
let pin = vector(3)
let pin[0] = $states[1]
let pin[1] = $states[2]
let pin[2] = $states[3]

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
    if k eq 1 and first lt 0
      set outs = ( $zero )
    else
      alter vyp dc = $&plus
      alter vyn dc = $&minus
      tran 5p 1.5n 0 20p
      if length(time) < 10
        quit 1
      end
      let latched = vector(3)
      let latched[0] = (v(xdut.xc2.srq)[0] - v(xdut.xc2.srqb)[0]) * (2 * pin[0] - 1)
      let latched[1] = (v(xdut.xc1.srq)[0] - v(xdut.xc1.srqb)[0]) * (2 * pin[1] - 1)
      let latched[2] = (v(xdut.xc0.srq)[0] - v(xdut.xc0.srqb)[0]) * (2 * pin[2] - 1)
      if vecmin(latched) < 1.6 * vhalf
        echo "SR latches not in the states of the first operating point"
        quit 1
      end
      let last = length(time) - 1
      let out2 = v(xdut.xc2.srq)[last]
      let out1 = v(xdut.xc1.srq)[last]
      let out0 = v(xdut.xc0.srq)[last]
      set outs = ( "$&out2" "$&out1" "$&out0" )
      setplot const
      destroy all
    end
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
