DAC1 transition error and unit currents into the first integrator
* ==========================================================
* dac1.sp  DAC1 transition error into the integrator
* ==========================================================
.include ../ip/int1.spice

.param tclk  = 3.125n
.param tdel  = 1.6825n
.param tskew = 30p
.param tramp = 60p
.func  tr(n) {n*tclk + tdel + tskew}
.func  tf(n) {n*tclk + tdel}

* supply, references, bias
vdd    vdd   0      {vdd}
vcmsrc cm    0      0.6
rcm    cm    vcm    50
ccm    vcm   0      10p
iref   vdd   ibias  10u
rref   vdd   ibias  10meg

* ----------------------------------------------------------
* code lines
* ----------------------------------------------------------
* One pattern per run, the unit under test follows it and the others hold.
* Periods 8 to 11 high, 12 to 19 low (reference, two transitions), then
* 20 to 27 toggling (eight transitions) and 28 to 31 low. d changes
* T/2 + 120 ps after the clock edge, and a rising line starts 30 ps after
* a falling one, as the retiming latch's PMOS stack is the slower side.
vpat   pat   0      pwl(0 0
+ {tr(8)}  0      {tr(8)+tramp}  {vdd}  {tf(12)} {vdd}  {tf(12)+tramp} 0
+ {tr(20)} 0      {tr(20)+tramp} {vdd}  {tf(21)} {vdd}  {tf(21)+tramp} 0
+ {tr(22)} 0      {tr(22)+tramp} {vdd}  {tf(23)} {vdd}  {tf(23)+tramp} 0
+ {tr(24)} 0      {tr(24)+tramp} {vdd}  {tf(25)} {vdd}  {tf(25)+tramp} 0
+ {tr(26)} 0      {tr(26)+tramp} {vdd}  {tf(27)} {vdd}  {tf(27)+tramp} 0)
vpatb  patb  0      pwl(0 {vdd}
+ {tf(8)}  {vdd}  {tf(8)+tramp}  0      {tr(12)} 0      {tr(12)+tramp} {vdd}
+ {tf(20)} {vdd}  {tf(20)+tramp} 0      {tr(21)} 0      {tr(21)+tramp} {vdd}
+ {tf(22)} {vdd}  {tf(22)+tramp} 0      {tr(23)} 0      {tr(23)+tramp} {vdd}
+ {tf(24)} {vdd}  {tf(24)+tramp} 0      {tr(25)} 0      {tr(25)+tramp} {vdd}
+ {tf(26)} {vdd}  {tf(26)+tramp} 0      {tr(27)} 0      {tr(27)+tramp} {vdd})

* line k is its hold level plus gain times the pattern, both set per run
vh2    h2    0      0
vh1    h1    0      0
vh0    h0    0      0
vh2b   h2b   0      0
vh1b   h1b   0      0
vh0b   h0b   0      0
ed2    d2s   h2     pat   0  0
ed1    d1s   h1     pat   0  0
ed0    d0s   h0     pat   0  0
ed2b   d2bs  h2b    patb  0  0
ed1b   d1bs  h1b    patb  0  0
ed0b   d0bs  h0b    patb  0  0

* retiming latch output resistance and wire, each line
rd2    d2s   d2     500
rd1    d1s   d1     500
rd0    d0s   d0     500
rd2b   d2bs  d2b    500
rd1b   d1bs  d1b    500
rd0b   d0bs  d0b    500
cd2    d2    0      15f
cd1    d1    0      15f
cd0    d0    0      15f
cd2b   d2b   0      15f
cd1b   d1b   0      15f
cd0b   d0b   0      15f

* ----------------------------------------------------------
* input, 50 Ohm per side
* ----------------------------------------------------------
* The input carries the code, 1/6 V a unit, so x1 stays near mid-supply
* whatever the pattern. The 20 kOhm leaks across C1 take up the rest.
binp   sp    0      v = 0.6 + (v(d2s) - v(d2bs) + v(d1s) - v(d1bs) + v(d0s) - v(d0bs))/(12*{vdd})
binn   sn    0      v = 0.6 - (v(d2s) - v(d2bs) + v(d1s) - v(d1bs) + v(d0s) - v(d0bs))/(12*{vdd})
rinp   sp    inp    50
rinn   sn    inn    50
rleakp x1n   vgp    20k
rleakn x1p   vgn    20k

* ----------------------------------------------------------
* DAC1, the integrator and its load
* ----------------------------------------------------------
* Zero-volt probes carry DAC1's output currents into the virtual grounds.
xdac1  vdd 0 dp dn d2 d1 d0 d2b d1b d0b ib_dac                 dac1
vzp    dp    vgp    0
vzn    dn    vgn    0
cwvgp  vgp   0      10f
cwvgn  vgn   0      10f

xbias  vdd 0 ibias ib_ota ib_gm ib_cmp ib_dac                  bias
xint1  vdd 0 inp inn vgp vgn x1p x1n vcm ib_ota                int1
xgmc   vdd 0 x1p x1n yp yn vcm ib_gm trim2 trim1 trim0         gmc
xsum   x1p x1n yp yn                                           sumnet
cwx1p  x1p   0      20f
cwx1n  x1n   0      20f
cyp    yp    0      0.48p
cyn    yn    0      0.48p
rt2    vdd   trim2  1k
rt1    trim1 0      1k
rt0    trim0 0      1k
rcmp   ib_cmp 0     50k

* The figure is a difference of two window charges near 1e-5 of either,
* so reltol is ten times tighter than in the other benches.
.option method=gear reltol=1e-5

.control
set num_threads=1
save i(vzp) i(vzn)

let vsup = @vdd[dc]
set vsup = $&vsup
set missing = 0

* runs: unit 0 (code 0 to 1), unit 1 (1 to 2), unit 2 (2 to 3), all (0 to 3)
foreach run 0 1 2 3
  alter @ed2[gain]  = 0
  alter @ed1[gain]  = 0
  alter @ed0[gain]  = 0
  alter @ed2b[gain] = 0
  alter @ed1b[gain] = 0
  alter @ed0b[gain] = 0
  alter @vh2[dc]    = 0
  alter @vh1[dc]    = 0
  alter @vh0[dc]    = 0
  alter @vh2b[dc]   = $vsup
  alter @vh1b[dc]   = $vsup
  alter @vh0b[dc]   = $vsup
  set units = 1
  if $run = 0
    alter @ed0[gain]  = 1
    alter @ed0b[gain] = 1
    alter @vh0b[dc]   = 0
  end
  if $run = 1
    alter @ed1[gain]  = 1
    alter @ed1b[gain] = 1
    alter @vh1b[dc]   = 0
    alter @vh0[dc]    = $vsup
    alter @vh0b[dc]   = 0
  end
  if $run = 2
    alter @ed2[gain]  = 1
    alter @ed2b[gain] = 1
    alter @vh2b[dc]   = 0
    alter @vh1[dc]    = $vsup
    alter @vh1b[dc]   = 0
    alter @vh0[dc]    = $vsup
    alter @vh0b[dc]   = 0
  end
  if $run = 3
    alter @ed2[gain]  = 1
    alter @ed1[gain]  = 1
    alter @ed0[gain]  = 1
    alter @ed2b[gain] = 1
    alter @ed1b[gain] = 1
    alter @ed0b[gain] = 1
    alter @vh2b[dc]   = 0
    alter @vh1b[dc]   = 0
    alter @vh0b[dc]   = 0
    set units = 3
  end

  tran 20p 100n

  * window charges and settled currents
  * meas clips a window to the simulated time without a word, so the last
  * window edge is checked against the end of the run first.
  let tclk = 3.125e-9
  let tl0 = 6*tclk
  let ta0 = 8*tclk
  let th0 = 10*tclk
  let th1 = 12*tclk
  let tb0 = 20*tclk
  let tb1 = 32*tclk
  if time[length(time)-1] lt tb1
    echo "transient stopped short"
    quit 1
  end
  let qan = 1e30
  let qbn = 1e30
  let qap = 1e30
  let qbp = 1e30
  let iln = 1e30
  let ihn = 1e30
  let ilp = 1e30
  let ihp = 1e30
  meas tran qan integ i(vzn) from=$&ta0 to=$&tb0
  meas tran qbn integ i(vzn) from=$&tb0 to=$&tb1
  meas tran qap integ i(vzp) from=$&ta0 to=$&tb0
  meas tran qbp integ i(vzp) from=$&tb0 to=$&tb1
  meas tran iln avg   i(vzn) from=$&tl0 to=$&ta0
  meas tran ihn avg   i(vzn) from=$&th0 to=$&th1
  meas tran ilp avg   i(vzp) from=$&tl0 to=$&ta0
  meas tran ihp avg   i(vzp) from=$&th0 to=$&th1

  * A measure that missed its window keeps the 1e30 preset or reads exactly 0.
  let q = vector(8)
  let q[0] = abs(qan)
  let q[1] = abs(qbn)
  let q[2] = abs(qap)
  let q[3] = abs(qbp)
  let q[4] = abs(iln)
  let q[5] = abs(ihn)
  let q[6] = abs(ilp)
  let q[7] = abs(ihp)
  let lost = 8*mean((q eq 0) + (q gt 1e29))
  set missing = "$missing + $&lost"

  * Both windows hold the code high for four periods, B with six more
  * transitions than A, so (B - A)/6 is the charge of one transition.
  let units = $units
  let iunit = ((ihn - iln) + (ilp - ihp))/(2*units)
  let qunit = iunit*tclk
  let errn = 100*(qbn - qan)/(6*units*qunit)
  let errp = 100*(qbp - qap)/(6*units*qunit)
  let errd = (errn - errp)/2
  let iua = iunit*1e6
  echo "run $run: unit current $&iua uA, error into vgn $&errn %, vgp $&errp %, differential $&errd %"
  let worst = abs(errn)
  if abs(errp) gt worst
    let worst = abs(errp)
  end
  set iua$run = $&iua
  set worst$run = $&worst
end

let missing = $missing
if missing gt 0
  echo "measures not found: $&missing"
  quit 1
end

let err = vector(3)
let err[0] = $worst0
let err[1] = $worst1
let err[2] = $worst2
let transition_error_pct = vecmax(err)
let transition_error_all_pct = $worst3
let i_unit0_ua = $iua0
let i_unit1_ua = $iua1
let i_unit2_ua = $iua2
echo "transition_error_pct = $&transition_error_pct"
echo "transition_error_all_pct = $&transition_error_all_pct"
echo "i_unit0_ua = $&i_unit0_ua"
echo "i_unit1_ua = $&i_unit1_ua"
echo "i_unit2_ua = $&i_unit2_ua"
.endc
.end
