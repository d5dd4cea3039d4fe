* psr.sp  supply rejection of the first integrator with DAC1
* ==========================================================

.include ../ip/int1.spice

* supply, references, bias
vdd    vdd   0      dc {vdd} ac 0
vcmsrc cm    0      0.6
rcm    cm    vcm    50
ccm    vcm   0      10p
iref   vdd   ibias  10u
rref   vdd   ibias  10meg

* input, 50 Ohm per side, offset to carry the held DAC1 code
vinp   sp    0      dc 0.68333 ac 0
vinn   sn    0      dc 0.51667 ac 0
rinp   sp    inp    50
rinn   sn    inn    50

* DAC1 code held at two units, logic levels through 1 kOhm
vhi    hi    0      {vdd}
rd2    d2    0      1k
rd1    hi    d1     1k
rd0    hi    d0     1k
rd2b   hi    d2b    1k
rd1b   d1b   0      1k
rd0b   d0b   0      1k

* DC servo across C1: the inductor shorts the leak at DC and opens it at 2.5 MHz (157 MOhm)
rleakp x1n   lkp    20k
lleakp lkp   vgp    10
rleakn x1p   lkn    20k
lleakn lkn   vgn    10

* next stage: Gm-C and C_A1, y loaded as in the loop
rt2    vdd   trim2  1k
rt1    trim1 0      1k
rt0    trim0 0      1k
cyp    yp    0      0.48p
cyn    yn    0      0.48p

xbias  vdd 0 ibias ib_ota ib_gm ib_cmp ib_dac                  bias
xint1  vdd 0 inp inn vgp vgn x1p x1n vcm ib_ota                int1
xdac1  vdd 0 vgp vgn d2 d1 d0 d2b d1b d0b ib_dac               dac1
xgmc   vdd 0 x1p x1n yp yn vcm ib_gm trim2 trim1 trim0         gmc
xsum   x1p x1n yp yn                                           sumnet
rcmp   ib_cmp 0      50k

.control
set num_threads=1

* signal path, differential 1 V
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 2.5meg 2.5meg
let signal = mag(v(x1p) - v(x1n))

* supply path, 1 V on vdd
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 2.5meg 2.5meg
let ripple = mag(v(x1p) - v(x1n))

let psr = 20*log10(ac1.signal/ripple)
echo "psr_db = $&psr"
let gain = 20*log10(ac1.signal)
echo "signal_gain_db = $&gain"
.endc
.end
