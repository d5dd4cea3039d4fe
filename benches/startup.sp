DAC1 and bias block start-up from a supply ramp
* ==========================================================
* startup.sp  DAC1 full scale after a supply ramp
* ==========================================================

* Three copies of DAC1 with the bias block, each on its own supply that
* ramps from 0 V: 10 ns, 100 us, and 100 us with the bias current ramping
* along. The operating point takes each source's DC value, the transient
* starts from the ramps' 0 V with no initial condition.
.param tfast = 10n
.param tslow = 100u
.param tread = 2u
.csparam tfast_read = {tfast + tread}
.csparam tfast_end = {tfast}
.csparam tslow_end = {tslow}
.csparam tslow_read = {tslow + tread}

* ----------------------------------------------------------
* supplies and bias currents
* ----------------------------------------------------------
vdda   vdda  0      dc {vdd} pwl(0 0 {tfast} {vdd})
vddb   vddb  0      dc {vdd} pwl(0 0 {tslow} {vdd})
vddc   vddc  0      dc {vdd} pwl(0 0 {tslow} {vdd})
ibsa   vdda  ibsa   10u
ibsb   vddb  ibsb   10u
ibsc   vddc  ibsc   dc 10u pwl(0 0 {tslow} 10u)
rbsa   vdda  ibsa   10meg
rbsb   vddb  ibsb   10meg
rbsc   vddc  ibsc   10meg

* ----------------------------------------------------------
* full-scale code 111, logic levels through 1 kOhm
* ----------------------------------------------------------
rda2   vdda  da2    1k
rda1   vdda  da1    1k
rda0   vdda  da0    1k
rdab2  dab2  0      1k
rdab1  dab1  0      1k
rdab0  dab0  0      1k
rdb2   vddb  db2    1k
rdb1   vddb  db1    1k
rdb0   vddb  db0    1k
rdbb2  dbb2  0      1k
rdbb1  dbb1  0      1k
rdbb0  dbb0  0      1k
rdc2   vddc  dc2    1k
rdc1   vddc  dc1    1k
rdc0   vddc  dc0    1k
rdcb2  dcb2  0      1k
rdcb1  dcb1  0      1k
rdcb0  dcb0  0      1k

* ----------------------------------------------------------
* DAC1 and the bias block, virtual grounds held at 0.6 V
* ----------------------------------------------------------
xbiasa vdda 0 ibsa ioa iga ica ida                             bias
xdac1a vdda 0 vpa vna da2 da1 da0 dab2 dab1 dab0 ida           dac1
xbiasb vddb 0 ibsb iob igb icb idb                             bias
xdac1b vddb 0 vpb vnb db2 db1 db0 dbb2 dbb1 dbb0 idb           dac1
xbiasc vddc 0 ibsc ioc igc icc idc                             bias
xdac1c vddc 0 vpc vnc dc2 dc1 dc0 dcb2 dcb1 dcb0 idc           dac1

vgpa   vpa   0      0.6
vgna   vna   0      0.6
vgpb   vpb   0      0.6
vgnb   vnb   0      0.6
vgpc   vpc   0      0.6
vgnc   vnc   0      0.6

* bias outputs into the blocks' NMOS diodes, 0.5 V at 10 uA
rioa   ioa   0      50k
riga   iga   0      50k
rica   ica   0      50k
riob   iob   0      50k
rigb   igb   0      50k
ricb   icb   0      50k
rioc   ioc   0      50k
rigc   igc   0      50k
ricc   icc   0      50k

.option method=gear

.control
set num_threads=1

* full-scale differential current at the operating point
op
let iop = i(vgna) - i(vgpa)
let iopb = i(vgnb) - i(vgpb)
let iopc = i(vgnc) - i(vgpc)
if abs(iop - iopb) gt 1e-9 or abs(iop - iopc) gt 1e-9
  echo "the three copies disagree at the operating point"
  quit 1
end
if abs(iop) lt 1e-6
  echo "no full-scale current at the operating point"
  quit 1
end
set iop = $&iop

* At slow_cold the 0 V starting state defeats gmin and source stepping, and
* ngspice finds it with its transient operating point.
save i(vgpa) i(vgna) i(vgpb) i(vgnb) i(vgpc) i(vgnc)

* ----------------------------------------------------------
* settling after the 10 ns ramp, 0.2 ns steps
* ----------------------------------------------------------
* The last crossing of the 0.5% band is taken, so a later overshoot counts.
* A missed crossing keeps the 1e30 preset, as does a run that ends outside.
tran 0.1n $&tfast_read 0 0.2n
let iop = $iop
let band_a = abs(i(vgna) - i(vgpa) - iop)/abs(iop) - 0.005
let tsa = 1e30
meas tran tsa when band_a=0 cross=last
if band_a[length(band_a)-1] gt 0 or tsa gt 1e29
  echo "the 10 ns ramp did not settle into its 0.5% band"
  quit 1
end
let settle_fast_ns = 1e9*(tsa - tfast_end)
set settle_fast_ns = $&settle_fast_ns

tran 10n 102.5u 0 20n

* currents 2 us after each ramp ends
* A measure that misses its instant keeps the 1e30 preset.
let tend = time[length(time)-1]
if tend lt tslow_read
  echo "transient stopped short"
  quit 1
end
let tfa = tfast_read
let tsb = tslow_read
let ipa = 1e30
let ina = 1e30
let ipb = 1e30
let inb = 1e30
let ipc = 1e30
let inc = 1e30
meas tran ipa find i(vgpa) at=$&tfa
meas tran ina find i(vgna) at=$&tfa
meas tran ipb find i(vgpb) at=$&tsb
meas tran inb find i(vgnb) at=$&tsb
meas tran ipc find i(vgpc) at=$&tsb
meas tran inc find i(vgnc) at=$&tsb
let found = vector(6)
let found[0] = abs(ipa)
let found[1] = abs(ina)
let found[2] = abs(ipb)
let found[3] = abs(inb)
let found[4] = abs(ipc)
let found[5] = abs(inc)
if vecmax(found) gt 1e29
  echo "a current was not found 2 us after its ramp"
  quit 1
end

let iop = $iop

* settling after the 100 us ramps, negative when inside before the ramp ends
let band_b = abs(i(vgnb) - i(vgpb) - iop)/abs(iop) - 0.005
let band_c = abs(i(vgnc) - i(vgpc) - iop)/abs(iop) - 0.005
let tsb = 1e30
let tsc = 1e30
meas tran tsb when band_b=0 cross=last
meas tran tsc when band_c=0 cross=last
if band_b[length(band_b)-1] gt 0 or band_c[length(band_c)-1] gt 0 or tsb gt 1e29 or tsc gt 1e29
  echo "a 100 us ramp did not settle into its 0.5% band"
  quit 1
end
let settle_fast_ns = $settle_fast_ns
let settle_100us_ns = 1e9*(tsb - tslow_end)
let settle_bias_ramp_ns = 1e9*(tsc - tslow_end)

* last instant at which the 10 ns run lay more than 1% from the operating point
let ifsa = i(vgna) - i(vgpa)
let outside = abs(ifsa - iop) gt 0.01*abs(iop)
let settle_10ns_us = 1e6*vecmax(time*outside)

let ifast = ina - ipa
let islow = inb - ipb
let ibias = inc - ipc
let error = vector(3)
let error[0] = 100*abs(ifast - iop)/abs(iop)
let error[1] = 100*abs(islow - iop)/abs(iop)
let error[2] = 100*abs(ibias - iop)/abs(iop)
let i_fs_op_ua = 1e6*iop
let i_fs_ramp_10ns_ua = 1e6*ifast
let i_fs_ramp_100us_ua = 1e6*islow
let i_fs_bias_ramp_ua = 1e6*ibias
let error_10ns_pct = error[0]
let error_100us_pct = error[1]
let error_bias_ramp_pct = error[2]
let startup_error_pct = vecmax(error)
echo "i_fs_op_ua = $&i_fs_op_ua"
echo "i_fs_ramp_10ns_ua = $&i_fs_ramp_10ns_ua"
echo "i_fs_ramp_100us_ua = $&i_fs_ramp_100us_ua"
echo "i_fs_bias_ramp_ua = $&i_fs_bias_ramp_ua"
echo "error_10ns_pct = $&error_10ns_pct"
echo "error_100us_pct = $&error_100us_pct"
echo "error_bias_ramp_pct = $&error_bias_ramp_pct"
echo "settle_10ns_us = $&settle_10ns_us"
echo "settle_fast_ns = $&settle_fast_ns"
echo "settle_100us_ns = $&settle_100us_ns"
echo "settle_bias_ramp_ns = $&settle_bias_ramp_ns"
echo "startup_error_pct = $&startup_error_pct"
.endc
.end
