* loop.sp  whole modulator converting a -6 dBFS tone
* ==========================================================

.include ../ip/int1.spice
.include ../ip/modulator.spice

.param tclk  = 3.125n
.param fin   = 3.75meg
.param apeak = 0.125
.param tone_phase = 0

* The post script reads the 10 ps print grid. The internal step may grow to 50 ps,
* which takes a third of the time: over four tone phases at tt and slow_cold its mean
* SNDR lay within 0.8 dB of a 5 ps step, and 10 ps itself read 1.1 dB apart at slow_cold.
.param print_step = 10p
.param max_step   = 50p
.csparam tstep = {print_step}
.csparam tmax  = {max_step}

* supply and references
vdd    vdd   0      {vdd}
vrp    rp    0      1.0
rrp    rp    vrefp  10
crp    vrefp 0      200p
vrn    rn    0      0.2
rrn    rn    vrefn  10
crn    vrefn 0      200p
vcmsrc cm    0      0.6
rcm    cm    vcm    50
ccm    vcm   0      10p
iref   vdd   ibias  10u
rref   vdd   ibias  10meg

* clock, 50 Ohm source
vclk   ck    0      pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclk   ck    clk    50

* input tone, 50 Ohm per side
* benches/loop_run.py adds the input-referred thermal noise between sp0 and
* sp and between sn0 and sn, from the int1 block run's .noise.
vinp   sp0   0      sin(0.6 {apeak} {fin} 0 0 {tone_phase})
vinn   sn0   0      sin(0.6 {-apeak} {fin} 0 0 {tone_phase})
rinp   sp    inp    50
rinn   sn    inn    50

* mid trim code 100
rt2    vdd   trim2  1k
rt1    trim1 0      1k
rt0    trim0 0      1k

xmod   vdd 0 inp inn clk vrefp vrefn vcm ibias trim2 trim1 trim0 d2 d1 d0 modulator

.option method=gear

.control
set num_threads=1
save v(vdd) v(d2) v(d1) v(d0) v(xmod.x1p) v(xmod.x1n) v(xmod.yp) v(xmod.yn) v(inp) v(inn) i(vdd) i(vrp) i(vrn) i(vcmsrc) v(ibias)
tran $&tstep 903n 0 $&tmax

* power over the measured 256 periods
let pdd  = -v(vdd)*i(vdd)
let prp  = -1.0*i(vrp)
let prn  = -0.2*i(vrn)
let pcm  = -0.6*i(vcmsrc)
let pref = 1e-5*v(ibias)
meas tran pvdd  avg pdd  from=100n to=900n
meas tran pvrp  avg prp  from=100n to=900n
meas tran pvrn  avg prn  from=100n to=900n
meas tran pvcm  avg pcm  from=100n to=900n
meas tran pbias avg pref from=100n to=900n
let power_mw = 1e3*(pvdd + pvrp + pvrn + pvcm + pbias)
let vdd_mw = 1e3*pvdd
echo "power_mw = $&power_mw"
echo "vdd_power_mw = $&vdd_mw"

* waveforms for the post script
linearize v(d2) v(d1) v(d0) v(xmod.x1p) v(xmod.x1n) v(xmod.yp) v(xmod.yn) v(inp) v(inn)
set wr_singlescale
set wr_vecnames
wrdata loop_wave.txt v(d2) v(d1) v(d0) v(xmod.x1p) v(xmod.x1n) v(xmod.yp) v(xmod.yn) v(inp) v(inn)
.endc
.end
