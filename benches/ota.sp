first-integrator OTA loop gain, CM loop gain, DC gain and supply current
* ==========================================================
* ota.sp  OTA loop gain in the integrator network
* ==========================================================
.include ../ip/ota.spice
.include ../ip/int1.spice

* supplies and bias
vdd    vdd    0     {vdd}
vddl   vddl   0     {vdd}
iib    vdd    ib    10u
rib    vdd    ib    10meg
iibl   vddl   ibl   10u
ribl   vddl   ibl   10meg

* common-mode reference
vcmsrc vcmraw 0     0.6
rcm    vcmraw vcm   50
ccm    vcm    0     10p

* input source, 50 Ohm each side
vsigp  sigp   0     dc 0.6 ac 0
vsign  sign   0     dc 0.6 ac 0
rsigp  sigp   inp   50
rsign  sign   inn   50
rsiglp sigp   inpl  50
rsigln sign   innl  50

* ----------------------------------------------------------
* integrator with its loads (supply current, DC gain, CM loop)
* ----------------------------------------------------------
xint   vdd 0 inp inn vgp vgn x1p x1n vcm ib int1
cdacp  vgp    0     50f                                   $ DAC1 output capacitance, estimate
cdacn  vgn    0     50f                                   $ DAC1 output capacitance, estimate
xca1p  x1p    yp    cap_cmim w=21.85u l=21.85u
xca1n  x1n    yn    cap_cmim w=21.85u l=21.85u
xcyp   yp     0     cap_cmim w=17.84u l=17.84u
xcyn   yn     0     cap_cmim w=17.84u l=17.84u
rgmcp  yp     vcm   1meg                                  $ Gm-C output resistance, estimate
rgmcn  yn     vcm   1meg                                  $ Gm-C output resistance, estimate
xdvp   x1p    midp  0 rppd w=0.5u l=39.2u
xdvn   x1n    midn  0 rppd w=0.5u l=39.2u
xdvm   midp   midn  0 rppd w=0.5u l=39.2u

* CM loop current injection, at the CMFB input inside the OTA
iinjcm 0 xint.xota.cmin dc 0 ac 0

* ----------------------------------------------------------
* the same network around a bare OTA, broken at its outputs
* ----------------------------------------------------------
xrinp  inpl   vglp  0 rppd w=1u l=19.2u
xrinn  innl   vgln  0 rppd w=1u l=19.2u
xc1p   vglp   loopn cap_cmim w=17.39u l=17.39u
xc1n   vgln   loopp cap_cmim w=17.39u l=17.39u
cdaclp vglp   0     50f                                   $ DAC1 output capacitance, estimate
cdacln vgln   0     50f                                   $ DAC1 output capacitance, estimate
xdut   vddl 0 vglp vgln outlp outln vcm ibl ota
vbrkp  loopp  outlp dc 0 ac 0
vbrkn  loopn  outln dc 0 ac 0
iinjp  0      loopp dc 0 ac 0
iinjn  0      loopn dc 0 ac 0
xcalp  loopp  ylp   cap_cmim w=21.85u l=21.85u
xcaln  loopn  yln   cap_cmim w=21.85u l=21.85u
xcylp  ylp    0     cap_cmim w=17.84u l=17.84u
xcyln  yln    0     cap_cmim w=17.84u l=17.84u
rgmclp ylp    vcm   1meg                                  $ Gm-C output resistance, estimate
rgmcln yln    vcm   1meg                                  $ Gm-C output resistance, estimate
xdvlp  loopp  midlp 0 rppd w=0.5u l=39.2u
xdvln  loopn  midln 0 rppd w=0.5u l=39.2u
xdvlm  midlp  midln 0 rppd w=0.5u l=39.2u

.control
set num_threads=1
option method=gear reltol=1e-4

* Loop gains use Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2),
* so the loading at the break drops out. A figure is printed only when its
* crossing was found.

* differential loop gain, voltage then current injection
save outlp outln loopp loopn vbrkp#branch vbrkn#branch
alter @vbrkp[acmag]=0.5
alter @vbrkn[acmag]=0.5
alter @vbrkn[acphase]=180
ac dec 40 1k 10g
alter @vbrkp[acmag]=0
alter @vbrkn[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=0.5
alter @iinjn[acphase]=180
ac dec 40 1k 10g
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0
let tv = -(ac1.v(outlp)-ac1.v(outln))/(ac1.v(loopp)-ac1.v(loopn))
let iota = i(vbrkp)-i(vbrkn)
let ti = iota/(1-iota)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = -1
let phu = -1e9
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let ugfmhz = ugf/1e6
let pm = 180+phu
* cph unwraps freely, so bring the margin into (-180, 180]
while pm > 180
  let pm = pm-360
end
while pm <= -180
  let pm = pm+360
end
if ugf > 0
  if phu > -1e9
    echo "ugf_mhz = $&ugfmhz"
    echo "pm_deg = $&pm"
  end
end

* common-mode loop gain, broken at the CMFB input
save xint.xota.cmin xint.xota.cmsense v.xint.xota.vcmprobe#branch
alter @v.xint.xota.vcmprobe[acmag]=1
ac dec 40 1k 10g
alter @v.xint.xota.vcmprobe[acmag]=0
alter @iinjcm[acmag]=1
ac dec 40 1k 10g
alter @iinjcm[acmag]=0
let tv = -ac3.v(xint.xota.cmsense)/ac3.v(xint.xota.cmin)
let iota = i(v.xint.xota.vcmprobe)
let ti = iota/(1-iota)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = -1
let phu = -1e9
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let cmugfmhz = ugf/1e6
let cmpm = 180+phu
while cmpm > 180
  let cmpm = cmpm-360
end
while cmpm <= -180
  let cmpm = cmpm+360
end
if ugf > 0
  if phu > -1e9
    echo "cm_ugf_mhz = $&cmugfmhz"
    echo "cm_pm_deg = $&cmpm"
  end
end

* open-loop gain at 1 kHz, integrator driven at its input
save x1p x1n vgp vgn
alter @vsigp[acmag]=0.5
alter @vsign[acmag]=0.5
alter @vsign[acphase]=180
ac lin 1 1k 1k
alter @vsigp[acmag]=0
alter @vsign[acmag]=0
let a0db = db((v(x1p)-v(x1n))/(v(vgp)-v(vgn)))
echo "dc_gain_db = $&a0db"

* supply current of the integrator, from a transient
save vdd#branch
tran 0.5n 200n
let iavg = 1
meas tran iavg avg i(vdd) from=100n to=200n
let idd = -1e3*iavg
if iavg < 0
  echo "idd_ma = $&idd"
end
.endc
.end
