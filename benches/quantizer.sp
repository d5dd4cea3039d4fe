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

* summing node, one level every two periods
* Each level is 5 mV beyond a threshold (+133.3, 0, -133.3 mV) on the side opposite
* to the previous level. The 100 Ohm source settles the DAC2 step within half a period,
* so the programmed level is what the comparators see at each rising edge.
vyp   yp_s   0      pwl(0 0.63915 8.44n 0.63915 8.49n 0.64415 14.69n 0.64415 14.74n 0.63915
+ 20.94n 0.63915 20.99n 0.57750 27.19n 0.57750 27.24n 0.57250 33.44n 0.57250 33.49n 0.57750
+ 39.69n 0.57750 39.74n 0.51085 45.94n 0.51085 45.99n 0.50585 52.19n 0.50585 52.24n 0.51085)
vyn   yn_s   0      pwl(0 0.51085 8.44n 0.51085 8.49n 0.50585 14.69n 0.50585 14.74n 0.51085
+ 20.94n 0.51085 20.99n 0.57250 27.19n 0.57250 27.24n 0.57750 33.44n 0.57750 33.49n 0.57250
+ 39.69n 0.57250 39.74n 0.63915 45.94n 0.63915 45.99n 0.64415 52.19n 0.64415 52.24n 0.63915)
ryp   yp_s   yp     100
ryn   yn_s   yn     100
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

.option method=gear reltol=1e-4
.control
set num_threads=1
save clk d2 d1 d0 i(vdd) xdut.xc2.srq xdut.xc1.srq xdut.xc0.srq yp yn
tran 5p 57n
if length(time) < 10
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
let idd_ma = idd * 1e3
echo "decision_ns = $&decision_ns"
echo "d_delay_ns = $&d_delay_ns"
echo "idd_ma = $&idd_ma"
.endc
.end
