model block run: quantizer core thresholds, timing and noise, DAC1's delay
* ==========================================================
* quantizer.sp  qcore thresholds, d delay, preamp noise and DAC1's delay
* ==========================================================
.param tclk = 3.125n
.param tedge = 0.1n
.csparam vhalf = {vdd/2}
.csparam tperiod = {tclk}
.csparam tfirst = {tedge}

* supply, references, bias as in the loop bench
vdd    vdd   0      {vdd}
iref   vdd   ibias  10u
rref   vdd   ibias  10meg
vrp    rp    0      1.0
rrp    rp    vrefp  10
crp    vrefp 0      200p
vrn    rn    0      0.2
rrn    rn    vrefn  10
crn    vrefn 0      200p
vcm    vcm   0      0.6
rota   ib_ota 0     50k
rgm    ib_gm  0     50k

* clock, first rising edge at tedge
vclk   ck    0      pulse(0 {vdd} {tedge} 50p 50p {tclk/2-50p} {tclk})
rclk   ck    clk    50

* ----------------------------------------------------------
* summing node
* ----------------------------------------------------------
* vyd sets y for the threshold search and the noise run. For the timing run
* each step source adds its level change 0.55 T after a rising edge, one a
* period, and its gain is set from the thresholds found.
vyd    yd0   0      dc 0 ac 0
vu1    u1    0      pwl(0 0 {tedge+0.55*tclk} 0 {tedge+0.55*tclk+50p} 1)
vu2    u2    0      pwl(0 0 {tedge+1.55*tclk} 0 {tedge+1.55*tclk+50p} 1)
vu3    u3    0      pwl(0 0 {tedge+2.55*tclk} 0 {tedge+2.55*tclk+50p} 1)
vu4    u4    0      pwl(0 0 {tedge+3.55*tclk} 0 {tedge+3.55*tclk+50p} 1)
vu5    u5    0      pwl(0 0 {tedge+4.55*tclk} 0 {tedge+4.55*tclk+50p} 1)
vu6    u6    0      pwl(0 0 {tedge+5.55*tclk} 0 {tedge+5.55*tclk+50p} 1)
ey1    yd1   yd0    u1 0 0
ey2    yd2   yd1    u2 0 0
ey3    yd3   yd2    u3 0 0
ey4    yd4   yd3    u4 0 0
ey5    yd5   yd4    u5 0 0
ey6    yd    yd5    u6 0 0

* y common mode as in the threshold bench, 10 Ohm to take up DAC2's step within 0.1 ns
byp    yps   0      v = 0.575 + v(yd)/2
byn    yns   0      v = 0.575 - v(yd)/2
ryp    yps   yp     10
ryn    yns   yn     10
cyp    yp    0      1p
cyn    yn    0      1p

* ----------------------------------------------------------
* quantizer core and the modulator's loads on d
* ----------------------------------------------------------
xbias  vdd 0 ibias ib_ota ib_gm ib_cmp ib_dac                  bias
xdut   vdd 0 yp yn vrefp vrefn clk ib_cmp d2 d1 d0 d2b d1b d0b qcore
xdac1  vdd 0 dgp dgn d2 d1 d0 d2b d1b d0b ib_dac               dac1
vdgp   dgp   vcm    0
vdgn   dgn   vcm    0

* wire estimates of ip/modulator.spice
cwd2   d2    0      15f
cwd1   d1    0      15f
cwd0   d0    0      15f
cwd2b  d2b   0      15f
cwd1b  d1b   0      15f
cwd0b  d0b   0      15f

.option method=gear reltol=1e-3 noinit

.control
set num_threads=1

* ladder span at the operating point, clock low
op
let span = v(xdut.t7) - v(xdut.t5)
set spans = "$&span"
setplot const

* ----------------------------------------------------------
* preamplifier noise, clock held in the tracking phase
* ----------------------------------------------------------
* An estimate. The middle comparator's preamplifier output noise is integrated
* from 1 MHz to 30 GHz and referred to y by its gain at 1 MHz. The StrongARM
* samples that output at the clock edge.
alter @vyd[acmag] = 1
noise v(xdut.xc1.op, xdut.xc1.on) vyd dec 10 1meg 30g
set outs = "$&onoise_total"
setplot previous
let gain0 = onoise_spectrum[0]/inoise_spectrum[0]
let noise_q_rms = $outs/gain0
echo "noise_q_rms = $&noise_q_rms"
alter @vyd[acmag] = 0
setplot const

* ----------------------------------------------------------
* thresholds, first decision only
* ----------------------------------------------------------
* Bisection over 128 mV around each ladder tap in 7 steps leaves a 1 mV bracket.
* The decision is read on the StrongARM (sp above sn sets srq) 1.4 ns after the
* edge, before the clock falls. At slow_cold srq crosses 1.27 ns after the edge
* at 5 mV overdrive and later still nearer the trip point. A 50 ps step ceiling
* at reltol 1e-3 moved a threshold at tt by 0.06 mV against 20 ps at 1e-4.
option klu
let centre = vector(3)
let centre[0] = $spans
let centre[1] = 0
let centre[2] = -$spans
let trip = vector(3)
let k = 0
while k < 3
  let below = centre[k] - 0.064
  let above = centre[k] + 0.064
  repeat 7
    let level = (below + above)/2
    alter vyd dc = $&level
    tran 10p 1.5n 0 50p
    if length(time) < 10
      echo "threshold transient stopped short"
      quit 1
    end
    let last = length(time) - 1
    let s2 = v(xdut.xc2.sp)[last] - v(xdut.xc2.sn)[last]
    let s1 = v(xdut.xc1.sp)[last] - v(xdut.xc1.sn)[last]
    let s0 = v(xdut.xc0.sp)[last] - v(xdut.xc0.sn)[last]
    set decided = ( "$&s2" "$&s1" "$&s0" )
    setplot const
    destroy all
    let high = vector(3)
    let high[0] = $decided[1]
    let high[1] = $decided[2]
    let high[2] = $decided[3]
    if high[k] > 0
      let above = level
    else
      let below = level
    end
  end
  let trip[k] = (below + above)/2
  if abs(trip[k] - centre[k]) > 0.063
    echo "threshold of comparator $&k outside the search range"
    quit 1
  end
  let k = k + 1
end
let thresholds_0 = trip[2]
let thresholds_1 = trip[1]
let thresholds_2 = trip[0]
echo "thresholds_0 = $&thresholds_0"
echo "thresholds_1 = $&thresholds_1"
echo "thresholds_2 = $&thresholds_2"

* ----------------------------------------------------------
* timing, six decisions at 5 mV beyond each trip point
* ----------------------------------------------------------
* Levels by period: th2+, th2-, th1-, th0-, th0+, th1+, th2+. Each period flips
* exactly one comparator, and every large step goes the way that comparator
* is meant to decide, so no preamplifier residue works against it.
let level = vector(7)
let level[0] = trip[0] + 5m
let level[1] = trip[0] - 5m
let level[2] = trip[1] - 5m
let level[3] = trip[2] - 5m
let level[4] = trip[2] + 5m
let level[5] = trip[1] + 5m
let level[6] = trip[0] + 5m
let start = level[0]
alter vyd dc = $&start
let step = level[1] - level[0]
alter @ey1[gain] = $&step
let step = level[2] - level[1]
alter @ey2[gain] = $&step
let step = level[3] - level[2]
alter @ey3[gain] = $&step
let step = level[4] - level[3]
alter @ey4[gain] = $&step
let step = level[5] - level[4]
alter @ey5[gain] = $&step
let step = level[6] - level[5]
alter @ey6[gain] = $&step

* The timing run keeps a 20 ps step ceiling. At tt, 50 ps read the decision time
* 19 ps short of a run at reltol 1e-4 and 20 ps came within 3 ps. d moved by 1 ps.
* It ends late in the seventh period, so DAC1's last step has settled.
let stop = tfirst + 6.95*tperiod
tran 10p $&stop 0 20p
if time[length(time) - 1] < stop - 1p
  echo "timing transient stopped short"
  quit 1
end

* every period's code, read before the next edge
compose code2 values 1 0 0 0 0 0 1
compose code1 values 1 1 0 0 0 1 1
compose code0 values 1 1 1 0 1 1 1
let wrong = 0
let n = 0
while n < 7
  let tread = tfirst + (n + 0.9)*tperiod
  if n = 6
    let tread = stop - 2p
  end
  let q2 = -1
  let q1 = -1
  let q0 = -1
  meas tran q2 find v(d2) at=$&tread
  meas tran q1 find v(d1) at=$&tread
  meas tran q0 find v(d0) at=$&tread
  let wrong = wrong + ((q2 gt vhalf) ne code2[n]) + ((q1 gt vhalf) ne code1[n]) + ((q0 gt vhalf) ne code0[n])
  let wrong = wrong + (q2 lt -0.5) + (q1 lt -0.5) + (q0 lt -0.5)
  let n = n + 1
end
if wrong > 0
  echo "timing run codes wrong or unread: $&wrong"
  quit 1
end

* clock rise to SR latch, and to d
let tdec = vector(6)
let tdel = vector(6)
let from = tfirst + 1*tperiod - 0.2n
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=$&from targ v(xdut.xc2.srq) val=$&vhalf fall=1 td=$&from
let tdec[0] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=$&from targ v(d2) val=$&vhalf fall=1 td=$&from
let tdel[0] = t
let from = tfirst + 2*tperiod - 0.2n
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=$&from targ v(xdut.xc1.srq) val=$&vhalf fall=1 td=$&from
let tdec[1] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=$&from targ v(d1) val=$&vhalf fall=1 td=$&from
let tdel[1] = t
let from = tfirst + 3*tperiod - 0.2n
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=$&from targ v(xdut.xc0.srq) val=$&vhalf fall=1 td=$&from
let tdec[2] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=$&from targ v(d0) val=$&vhalf fall=1 td=$&from
let tdel[2] = t
let from = tfirst + 4*tperiod - 0.2n
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=$&from targ v(xdut.xc0.srq) val=$&vhalf rise=1 td=$&from
let tdec[3] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=$&from targ v(d0) val=$&vhalf rise=1 td=$&from
let tdel[3] = t
let from = tfirst + 5*tperiod - 0.2n
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=$&from targ v(xdut.xc1.srq) val=$&vhalf rise=1 td=$&from
let tdec[4] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=$&from targ v(d1) val=$&vhalf rise=1 td=$&from
let tdel[4] = t
let from = tfirst + 6*tperiod - 0.2n
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=$&from targ v(xdut.xc2.srq) val=$&vhalf rise=1 td=$&from
let tdec[5] = t
let t = -1
meas tran t trig v(clk) val=$&vhalf rise=1 td=$&from targ v(d2) val=$&vhalf rise=1 td=$&from
let tdel[5] = t

* preamplifier lag, each period's step to op - on of the comparator it flips
* A time constant, read as in the quantizer bench. It ends where op - on crosses
* 1 - 1/e of its way from its value at the start of the step to its value as
* the next clock edge begins, and starts at the step's midpoint. The crossing
* halfway (a delay) would come at ln 2 times this for a first-order response.
let diff2 = v(xdut.xc2.op) - v(xdut.xc2.on)
let diff1 = v(xdut.xc1.op) - v(xdut.xc1.on)
let diff0 = v(xdut.xc0.op) - v(xdut.xc0.on)
compose lagunit values 2 1 0 0 1 2
let tlag = vector(6)
let short = 0
let k = 0
while k < 6
  let begin = tfirst + (k + 0.55)*tperiod
  let edge = tfirst + (k + 1)*tperiod - 5p
  let opening = 0
  let closing = 0
  let t = -1
  if lagunit[k] = 2
    meas tran opening find diff2 at=$&begin
    meas tran closing find diff2 at=$&edge
    let mark = opening + (1 - exp(-1))*(closing - opening)
    meas tran t when diff2=$&mark cross=last from=$&begin to=$&edge
  end
  if lagunit[k] = 1
    meas tran opening find diff1 at=$&begin
    meas tran closing find diff1 at=$&edge
    let mark = opening + (1 - exp(-1))*(closing - opening)
    meas tran t when diff1=$&mark cross=last from=$&begin to=$&edge
  end
  if lagunit[k] = 0
    meas tran opening find diff0 at=$&begin
    meas tran closing find diff0 at=$&edge
    let mark = opening + (1 - exp(-1))*(closing - opening)
    meas tran t when diff0=$&mark cross=last from=$&begin to=$&edge
  end
  let short = short + (t le 0) + (abs(closing - opening) lt 1m)
  let tlag[k] = t - begin - 25p
  let k = k + 1
end

* DAC1's own delay, each period's change of d to the halfway point of its
* differential current into the held virtual grounds
let idac = i(vdgp) - i(vdgn)
let tdac = vector(6)
let k = 0
while k < 6
  let edge = tfirst + (k + 1)*tperiod
  let late = edge + tperiod - 5p
  if k = 5
    let late = stop - 2p
  end
  let before = 0
  let after = 0
  let t = -1
  meas tran before find idac at=$&edge
  meas tran after find idac at=$&late
  let mark = (before + after)/2
  meas tran t when idac=$&mark cross=last from=$&edge to=$&late
  let short = short + (t le 0) + (abs(after - before) lt 10u)
  let tdac[k] = t - edge - tdel[k]
  let k = k + 1
end

let missing = 6*mean(tdec le 0) + 6*mean(tdel le 0) + short
if missing > 0
  echo "timing measures not found: $&missing"
  quit 1
end
let decision_time = vecmax(tdec)
let d_delay = mean(tdel)
let d_delay_worst = vecmax(tdel)
let lag = mean(tlag)
let lag_worst = vecmax(tlag)
let dac1_delay = mean(tdac)
echo "decision_time = $&decision_time"
echo "d_delay = $&d_delay"
echo "d_delay_worst = $&d_delay_worst"
echo "lag = $&lag"
echo "lag_worst = $&lag_worst"
echo "dac1_delay = $&dac1_delay"
.endc
.end
