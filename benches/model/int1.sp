model block run: first integrator with DAC1 and its loads
* ==========================================================
* int1.sp  int1 and DAC1 figures for the loop model
* ==========================================================
.include "ip/int1.spice"

* supply, common mode, bias
vdd    vdd   0      {vdd}
iref   vdd   ibias  10u
rref   vdd   ibias  10meg
vcmsrc cm    0      0.6
rcm    cm    vcm    50
ccm    vcm   0      10p
rcmp   ib_cmp 0     50k

* differential input, zero-volt probes into int1
vu     ud    0      dc 0 ac 0
eup    usp   0      vol='0.6 + 0.5*v(ud)'
eun    usn   0      vol='0.6 - 0.5*v(ud)'
vip    usp   inp    0
vin    usn   inn    0

* DAC1 code set by vcode (0 gives 000, 1 gives 001, 2 gives 010, 3 gives 100)
vcode  code  0      0
bd2    d2    0      v = v(code) > 2.5 ? {vdd} : 0
bd1    d1    0      v = v(code) > 1.5 && v(code) < 2.5 ? {vdd} : 0
bd0    d0    0      v = v(code) > 0.5 && v(code) < 1.5 ? {vdd} : 0
bd2b   d2b   0      v = {vdd} - v(d2)
bd1b   d1b   0      v = {vdd} - v(d1)
bd0b   d0b   0      v = {vdd} - v(d0)

* ----------------------------------------------------------
* int1, DAC1 and the next stage, wired as in ip/modulator.spice
* ----------------------------------------------------------
xbias  vdd 0 ibias ib_ota ib_gm ib_cmp ib_dac                  bias
xint1  vdd 0 inp inn vgp vgn x1p x1n vcm ib_ota                int1
xdac1  vdd 0 dp dn d2 d1 d0 d2b d1b d0b ib_dac                 dac1
vzp    dp    vgp    0
vzn    dn    vgn    0
xgmc   vdd 0 x1p x1n yp yn vcm ib_gm trim2 trim1 trim0         gmc
xsum   x1p x1n yp yn                                           sumnet
rt2    vdd   trim2  1k
rt1    trim1 0      1k
rt0    trim0 0      1k

* wire estimates of ip/modulator.spice
cwx1p  x1p   0      20f
cwx1n  x1n   0      20f
cwvgp  vgp   0      10f
cwvgn  vgn   0      10f

* quantizer core input, 0.47 pF a side as extracted at tt
cyp    yp    0      0.47p
cyn    yn    0      0.47p

* DC servos
* The integrator has no DC feedback and the Gm-C a gain of about 30, so x1 and y
* would rail at the operating point. The inductors close both loops at DC and are
* open from 1 kHz up (6.3 MOhm), where every figure is read.
rlkp   x1n   lkp    1k
llkp   lkp   vgp    1k
rlkn   x1p   lkn    1k
llkn   lkn   vgn    1k
lyy    yp    yn     1k

* differential test current into the virtual grounds
iip    0     vgp    dc 0 ac 0
iin    vgn   0      dc 0 ac 0

* ----------------------------------------------------------
* rppd noise check, one input resistor alone
* ----------------------------------------------------------
irt    0     rta    dc 10u ac 0
xrt    rta   0      0 rppd w=1u l=19.2u
btk    tk    0      v = temper + 273.15

.option noinit

.control
set num_threads=1

* input resistor and DAC1 units, 0.2 V across the input
alter vu dc = 0.2
dc vcode 0 3 1
if length(i(vip)) < 4
  echo "code sweep stopped short"
  quit 1
end
let rin = ((v(inp) - v(vgp))/i(vip) + (v(inn) - v(vgn))/i(vin))/2
let r_in = rin[0]
let id = i(vzp) - i(vzn)
let dac1_units_0 = -(id[1] - id[0])/2
let dac1_units_1 = -(id[2] - id[0])/2
let dac1_units_2 = -(id[3] - id[0])/2
echo "r_in = $&r_in"
echo "dac1_units_0 = $&dac1_units_0"
echo "dac1_units_1 = $&dac1_units_1"
echo "dac1_units_2 = $&dac1_units_2"
set rins = "$&r_in"
let thermal = 4*1.380649e-23*v(tk)[0]*v(rta)[0]/10e-6
set thermals = "$&thermal"
setplot const

* integrator and OTA, code 001 held, 1 A injected
* The model's node equation C1 dx1/dt = -vg/R + id - (C1 + Cvg) dvg/dt, divided
* by x1 + vg, gives C1 + Cvg vg/(x1 + vg). At 100 MHz its imaginary part weighs
* Cvg, whose Miller share there is flat within 4% from 25 to 630 MHz, and its
* real part then gives C1.
alter vu dc = 0
alter vcode dc = 1.0
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
ac dec 1 1k 100meg
if length(frequency) < 6
  echo "ac sweep stopped short"
  quit 1
end
let x1 = v(x1p) - v(x1n)
let vg = v(vgp) - v(vgn)
let gain = mag(x1/vg)
let w = 2*pi*frequency
let charge = (1 - vg/$rins)/j(w)
let lead = vg/(x1 + vg)
let c_vg = imag(charge[5]/(x1[5] + vg[5]))/imag(lead[5])
let c1 = real(charge[5]/(x1[5] + vg[5])) - c_vg*real(lead[5])
echo "c1 = $&c1"
echo "c_vg = $&c_vg"

* OTA gain at 1 kHz, and the one-pole unity-gain frequency that gives its gain at 100 MHz
let ota_a0 = gain[0]
let ota_fu = ota_a0*frequency[5]/sqrt((ota_a0/gain[5])^2 - 1)
echo "ota_a0 = $&ota_a0"
echo "ota_fu = $&ota_fu"
setplot const

* input-referred noise, mean density from 0.1 to 10 MHz
* inoise_total is the rms over the band, so its square is the band's power.
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vu[acmag] = 1
noise v(x1p, x1n) vu dec 10 100k 10meg
let noise_in_psd = inoise_total^2/(10e6 - 100e3)
echo "noise_in_psd = $&noise_in_psd"
setplot const

* the input resistor alone must show 4kTR, within 5%
alter @vu[acmag] = 0
alter @irt[acmag] = 1
noise v(rta) irt dec 1 1meg 10meg
let ratio = onoise_total^2/(10e6 - 1e6)/$thermals
echo "rppd noise against 4kTR: $&ratio"
if abs(ratio - 1) > 0.05
  echo "rppd resistor noise missing"
  quit 1
end
.endc
.end
