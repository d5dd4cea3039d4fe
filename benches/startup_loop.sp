Whole modulator converting a -6 dBFS tone after a supply ramp from 0 V
* ==========================================================
* startup_loop.sp  modulator after a supply ramp
* ==========================================================

.include ../ip/int1.spice
.include ../ip/modulator.spice

.param tclk  = 3.125n
.param fin   = 3.75meg
.param apeak = 0.125
.param tramp = 10n

* supply from 0 V, no initial condition
vdd    vdd   0      pwl(0 0 {tramp} {vdd})

* references and bias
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

* clock driver on the same supply, 50 ps edges, 50 Ohm source
vph    ph    0      pulse(0 1 0 50p 50p {tclk/2-50p} {tclk})
bclk   ck    0      v = v(vdd) * v(ph)
rclk   ck    clk    50

* input tone, 50 Ohm per side
vinp   sp    0      sin(0.6 {apeak} {fin})
vinn   sn    0      sin(0.6 {-apeak} {fin})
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
save v(d2) v(d1) v(d0) v(xmod.x1p) v(xmod.x1n) v(xmod.yp) v(xmod.yn) v(inp) v(inn)
tran 10p 920n 0 50p
linearize v(d2) v(d1) v(d0) v(xmod.x1p) v(xmod.x1n) v(xmod.yp) v(xmod.yn) v(inp) v(inn)
set wr_singlescale
set wr_vecnames
wrdata startup_loop_wave.txt v(d2) v(d1) v(d0) v(xmod.x1p) v(xmod.x1n) v(xmod.yp) v(xmod.yn) v(inp) v(inn)
.endc
.end
