gmc bench: second-integrator Gm-C with its summing-node load
* ==========================================================
* gmc.sp  Gm, linearity, trim range, CM loop margin, current
* ==========================================================
.include ../ip/gmc.spice
.include ../ip/qcore.spice
.include ../ip/comparator.spice
.include ../ip/ladder.spice
.include ../ip/dac2.spice

* ----------------------------------------------------------
* supply, bias and references
* ----------------------------------------------------------
* The bias feed has its own source so idd_ma is the block alone.
vdd   vdd   0     {vdd}
vib   vbs   0     {vdd}
iib   vbs   ib    10u
rib   vbs   ib    10meg

vrefp refps 0     1.0
rrefp refps vrefp 50
crefp vrefp 0     10p
vrefn refns 0     0.2
rrefn refns vrefn 50
crefn vrefn 0     10p
vcm   vcms  0     0.6
rvcm  vcms  vcm   50
ccm   vcm   0     10p

* trim code 100, tied through 10 kOhm
vt2   t2s   0     {vdd}
vt1   t1s   0     0
vt0   t0s   0     0
rt2   t2s   trim2 10k
rt1   t1s   trim1 10k
rt0   t0s   trim0 10k

* ----------------------------------------------------------
* x1 from the first integrator, 500 Ohm per side
* ----------------------------------------------------------
vdiff vd    0     dc 0 ac 1
exp   xps   0     vol='0.6 + 0.5*v(vd)'
exn   xns   0     vol='0.6 - 0.5*v(vd)'
rxp   xps   inp   500
rxn   xns   inn   500

* ----------------------------------------------------------
* device under test and the summing-node load
* ----------------------------------------------------------
xdut  vdd 0 inp inn pinp pinn vcm ib trim2 trim1 trim0 gmc
* output pin current monitors
vop   pinp  outp  0
von   pinn  outn  0

* C_A1 0.72 pF per side, and the quantizer core itself: DAC2, the three comparator
* inputs and their wiring, as extracted when qcore has its layout. Its clock is held
* low and it has its own supply, so idd_ma is the Gm-C alone.
xca1p outp  xps   cap_cmim w=21.9u l=21.9u
xca1n outn  xns   cap_cmim w=21.9u l=21.9u
vdq   vdq   0     {vdd}
iqb   vdq   qib   10u
vqck  qck   0     0
xq    vdq 0 outp outn vrefp vrefn qck qib qd2 qd1 qd0 qd2b qd1b qd0b qcore

* y hold, open until the sweeps
rhp   outp  hp    1e12
rhn   outn  hn    1e12
vhp   hp    0     0.6
vhn   hn    0     0.6

* ----------------------------------------------------------
* CM loop copy, broken between y and the CMFB sense gates
* ----------------------------------------------------------
* Own x1, trim and bias keep the copy at rest while the sweeps run on the main instance.
vdl   vdl   0     {vdd}
iib2  vdl   ib2   10u
rib2  vdl   ib2   10meg
vxl   xls   0     0.6
rxlp  xls   xlp   500
rxln  xls   xln   500
rl2   vdl   tl2   10k
rl1   tl1   0     10k
rl0   tl0   0     10k
xlc   vdl 0 xlp xln yp yn vcm ib2 tl2 tl1 tl0 pf2 vcp2 vcn2 cmg2 gmc_core
xlf   vdl 0 sp sn vcm ib2 pf2 vcp2 vcn2 cmg2 gmc_cmfb
xla1p yp    xls   cap_cmim w=21.9u l=21.9u
xla1n yn    xls   cap_cmim w=21.9u l=21.9u
iqb2  vdq   qib2  10u
xlq   vdq 0 yp yn vrefp vrefn qck qib2 lqd2 lqd1 lqd0 lqd2b lqd1b lqd0b qcore
lbp   yp    sp    1g
lbn   yn    sn    1g
cip   inj   sp    1
cin   inj   sn    1
vinj  inj   0     dc 0 ac 1

* Every operating point needs gmin stepping, so noopiter skips the direct attempt.
.option noopiter

.control
set num_threads=1
option gmin=1e-15

* operating point, free y common mode and idle supply current
* The loop break is a short at DC, so the copy is settled at the operating point
* and the supply current is read there, without a transient.
op
let ycm = (v(outp) + v(outn))/2
let vsup = v(vdd)
let idd_ma = -i(vdd)*1e3
echo "y_cm_v = $&ycm"
echo "idd_ma = $&idd_ma"
set ycmv = "$&ycm"
set vsupv = "$&vsup"

* CM loop gain, and the integrator DC gain from x1 to y on the main instance
ac dec 40 10k 10g
let adiff = v(outp) - v(outn)
let adb = db(adiff)
let a0_db = adb[0]
echo "a0_db = $&a0_db"
let lg = -(v(yp) + v(yn))/(v(sp) + v(sn))
let lgmag = mag(lg)
let lgph = 180/pi*cph(lg)
let fu = -1
meas ac fu when lgmag=1 fall=1
if fu > 0
  meas ac phu find lgph at=fu
  let pm = 180 + phu
  let fu_mhz = fu/1e6
  echo "cm_ugf_mhz = $&fu_mhz"
  echo "cm_pm_deg = $&pm"
end
setplot const

* loop break shorted for the analyses below, so the injection stays out
alter lbp 1n
alter lbn 1n
alter cip 1f
alter cin 1f

* large-signal sweep, y held at its common mode
alter vhp dc = $ycmv
alter vhn dc = $ycmv
alter rhp 1e-3
alter rhn 1e-3
dc vdiff -0.74 0.74 0.005
let iout = (i(vhp) - i(vhn))/2
let k = 148
let gm = (iout[k+1] - iout[k-1])/(2*0.005)
let dev = iout - iout[k] - gm*v(vd)
let devmax = vecmax(abs(dev))
let lin = 100*devmax/(gm*0.74)
let gm_us = gm*1e6
echo "gm_us = $&gm_us"
echo "gm_lin_pct = $&lin"
set gmv = "$&gm_us"
setplot const

* Gm phase lag at 10 MHz from the output pin currents, y held
ac lin 1 10meg 10meg
let gac = (i(vop) - i(von))/2
let gph = 180/pi*cph(gac)
let gm_ph10_deg = gph
let gm_delay_ns = -gph/360/10e6*1e9
echo "gm_ph10_deg = $&gm_ph10_deg"
echo "gm_delay_ns = $&gm_delay_ns"
setplot const

* summing-node capacitance per side, y driven differentially so the CMFB stays out
alter vdiff ac = 0
alter @vhp[acmag] = 1
alter @vhn[acmag] = 1
alter @vhn[acphase] = 180
ac lin 1 100meg 100meg
let ct = abs(imag(i(vhp)))/(2*pi*100e6)
let c_t_pf = ct*1e12
echo "c_t_pf = $&c_t_pf"
set ctv = "$&ct"
setplot const

* trim range
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
dc vdiff -0.01 0.01 0.005
let gmin = 1e6*((i(vhp)[4] - i(vhn)[4]) - (i(vhp)[0] - i(vhn)[0]))/2/0.02
echo "gm_min_us = $&gmin"
set gminv = "$&gmin"
setplot const
alter vt2 dc = $vsupv
alter vt1 dc = $vsupv
alter vt0 dc = $vsupv
dc vdiff -0.01 0.01 0.005
let gmax = 1e6*((i(vhp)[4] - i(vhn)[4]) - (i(vhp)[0] - i(vhn)[0]))/2/0.02
echo "gm_max_us = $&gmax"

* Gm T / C_T at codes 000, 100 and 111, the trim table
let ctn = $ctv
let gm_t_ct_000 = $gminv*1e-6*3.125e-9/ctn
let gm_t_ct_100 = $gmv*1e-6*3.125e-9/ctn
let gm_t_ct_111 = gmax*1e-6*3.125e-9/ctn
echo "gm_t_ct_000 = $&gm_t_ct_000"
echo "gm_t_ct_100 = $&gm_t_ct_100"
echo "gm_t_ct_111 = $&gm_t_ct_111"
.endc
.end
