overload bench: 1.2 FS burst, then a -6 dBFS tone
* ==========================================================
* overload.sp  modulator after an input overload
* ==========================================================

.include ../ip/int1.spice
.include ../ip/modulator.spice

.param tclk   = 3.125n
.param fin    = 3.75meg
.param apeak  = 0.125
.param aburst = 0.3
.param tburst = {1000*tclk}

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

* 1.2 FS for 1000 periods, then -6 dBFS, 50 Ohm per side
* The amplitude steps within one 10 ps print interval, so the source is behavioural.
binp   sp    0      v = 0.6 + (time < {tburst} ? {aburst} : {apeak}) * sin(6.283185307 * {fin} * time)
binn   sn    0      v = 0.6 - (time < {tburst} ? {aburst} : {apeak}) * sin(6.283185307 * {fin} * time)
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
tran 10p 4.128u 0 50p
linearize v(d2) v(d1) v(d0) v(xmod.x1p) v(xmod.x1n) v(xmod.yp) v(xmod.yn) v(inp) v(inn)
set wr_singlescale
set wr_vecnames
wrdata overload_wave.txt v(d2) v(d1) v(d0) v(xmod.x1p) v(xmod.x1n) v(xmod.yp) v(xmod.yn) v(inp) v(inn)
.endc
.end
