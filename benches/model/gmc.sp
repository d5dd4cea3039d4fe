model block run: Gm-C, summing node and DAC2
* ==========================================================
* gmc.sp  Gm-C, C_T, a1 and DAC2 for the loop model
* ==========================================================

* supply, references, bias
vdd    vdd   0      {vdd}
iref   vdd   ibias  10u
rref   vdd   ibias  10meg
vcmsrc cm    0      0.6
rcm    cm    vcm    50
ccm    vcm   0      10p
vrp    vrefp 0      dc 1.0 ac 0
vrn    vrefn 0      dc 0.2
rota   ib_ota 0     50k
rdac   vdd   ib_dac 50k

* x1 from an ideal differential source, as the model takes it
vx     xd    0      dc 0 ac 0
exp    x1p   0      vol='0.6 + 0.5*v(xd)'
exn    x1n   0      vol='0.6 - 0.5*v(xd)'

* ----------------------------------------------------------
* blocks on y, each through a zero-volt probe
* ----------------------------------------------------------
xbias  vdd 0 ibias ib_ota ib_gm ib_cmp ib_dac                  bias
xgmc   vdd 0 x1p x1n gp gn vcm ib_gm trim2 trim1 trim0         gmc
vgp    gp    yp     0
vgn    gn    yn     0
xsum   x1p x1n sp sn                                           sumnet
vsp    sp    yp     0
vsn    sn    yn     0
xq     vdd 0 qp qn vrefp vrefn clk ib_cmp d2 d1 d0 d2b d1b d0b qcore
vqp    yp    qp     0
vqn    yn    qn     0

* mid trim code 100
rt2    vdd   trim2  1k
rt1    trim1 0      1k
rt0    trim0 0      1k

* quantizer core in its tracking phase, every decision low
* The clock is held low, so each SR latch keeps the metastable state of the
* operating point unless it is set. Sources on the latch nodes pick the state
* the latch holds by itself (d low, db high), so they carry no current, and
* every DAC2 unit sits on one reference as in operation.
vclk   clk   0      0
vs2    xq.xc2.srq  0 0
vs2b   xq.xc2.srqb 0 {vdd}
vs1    xq.xc1.srq  0 0
vs1b   xq.xc1.srqb 0 {vdd}
vs0    xq.xc0.srq  0 0
vs0b   xq.xc0.srqb 0 {vdd}

* y held for AC through 1 F, free at DC
* The inductor holds y's differential DC at zero and leaves its common mode to
* the CMFB. It reads as 0.5 pF at 10 kHz and is negligible from 1 MHz up.
lyy    yp    yn     1k
chp    yp    hp     1
chn    yn    hn     1
vhp    hp    0      dc 0 ac 0
vhn    hn    0      dc 0 ac 0

* The deck keeps the sparse solver. With KLU the operating point fell back to
* source stepping on the extracted core's floating nets, and the deck took six
* times as long.
.option noinit

.control
set num_threads=1

* operating point, with the latch sources idle and d at the rails
op
let vref = v(vrefp) - v(vrefn)
set vrefs = "$&vref"
let latch = abs(i(vs2)) + abs(i(vs2b)) + abs(i(vs1)) + abs(i(vs1b)) + abs(i(vs0)) + abs(i(vs0b))
let rails = abs(v(d2)) + abs(v(d1)) + abs(v(d0)) + abs(v(d2b) - v(vdd)) + abs(v(d1b) - v(vdd)) + abs(v(d0b) - v(vdd))
echo "latch sources $&latch A, d lines $&rails V off their rails"
if latch > 1e-6
  echo "quantizer latches not in the set state"
  quit 1
end
if rails > 0.01
  echo "d lines not at the rails"
  quit 1
end
setplot const

* ----------------------------------------------------------
* x1 driven, y held: Gm, its lag, C_A1 and the DAC2 units
* ----------------------------------------------------------
* Gm is one output's current per differential volt of x1 at 10 kHz. Its lag is
* the first-order one that gives the phase at 10 MHz, and reads 4% longer at
* 100 MHz at tt. vrefp carries a test signal in the same run. It reaches y only
* through the yp side's three DAC2 units, so the core's probe current is their
* charge, and a step of v by 1 moves y by 3 C_unit (VREFP - VREFN)/C_T.
alter @vx[acmag] = 1
alter @vrp[acmag] = 1
ac dec 1 10k 100meg
if length(frequency) < 5
  echo "ac sweep stopped short"
  quit 1
end
let w = 2*pi*frequency
let g = (i(vgp) - i(vgn))/2
let gm = real(g[0])
let gm_delay = -imag(g[3])/real(g[3])/w[3]
let c_a1 = imag(i(vsp)[4] - i(vsn)[4])/w[4]
let c_dac = imag(i(vqn)[4] - i(vqp)[4])/w[4]
echo "gm = $&gm"
echo "gm_delay = $&gm_delay"
set cas = "$&c_a1"
set cdacs = "$&c_dac"
setplot const

* ----------------------------------------------------------
* y driven differentially, x1 held: output conductance and C_T
* ----------------------------------------------------------
alter @vx[acmag] = 0
alter @vrp[acmag] = 0
alter @vhp[acmag] = 1
alter @vhn[acmag] = 1
alter @vhn[acphase] = 180
ac dec 1 10k 100meg
if length(frequency) < 5
  echo "ac sweep stopped short"
  quit 1
end
let w = 2*pi*frequency
let load = -(i(vhp) - i(vhn))/2
let g_out = real(load[1])
let c_t = imag(load[4])/w[4]
let a1 = $cas/c_t
let dac2_step = $cdacs*$vrefs/c_t
echo "g_out = $&g_out"
echo "c_t = $&c_t"
echo "a1 = $&a1"
echo "dac2_step = $&dac2_step"
.endc
.end
