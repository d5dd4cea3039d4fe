* ==========================================================
* comparator.spice  preamplifier, StrongARM, SR and retiming latches
* ==========================================================
.subckt comparator vdd vss inp inn refp refn clk clkb clkr ib q qb

* bias
xmb   ib     ib     vss    vss  sg13_lv_nmos w=2u   l=4u    ng=1   $ one third of ib, the three diodes of qcore share it

* input pair, degenerated
xm1   on     inp    sa1    vss  sg13_lv_nmos w=10u  l=0.5u  ng=2   $ weak inversion, area for 3.9 mV/um mismatch
xm2   op     inn    sa2    vss  sg13_lv_nmos w=10u  l=0.5u  ng=2
xra   sa1    sa2    vss    rppd w=1u l=14u                         $ 3.75 kOhm, 0.15 V at 40 uA keeps the 133 mV thresholds linear
xt1   sa1    ib     vss    vss  sg13_lv_nmos w=24u  l=4u    ng=2   $ 40 uA, long for matching, 0.1 V saturation
xt2   sa2    ib     vss    vss  sg13_lv_nmos w=24u  l=4u    ng=2

* reference pair, degenerated
xm3   op     refp   sb1    vss  sg13_lv_nmos w=10u  l=0.5u  ng=2   $ matches the input pair
xm4   on     refn   sb2    vss  sg13_lv_nmos w=10u  l=0.5u  ng=2
xrb   sb1    sb2    vss    rppd w=1u l=14u
xt3   sb1    ib     vss    vss  sg13_lv_nmos w=24u  l=4u    ng=2   $ one row below xt1 and xt2 in layout
xt4   sb2    ib     vss    vss  sg13_lv_nmos w=24u  l=4u    ng=2

* loads and reset
xrlp  vdd    op     vss    rppd w=1u l=13.5u                       $ 3.5 kOhm, 0.28 V drop at 80 uA keeps the StrongARM pair strong at slow_cold
xrln  vdd    on     vss    rppd w=1u l=13.5u
xsw   op     rstg   on     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ on only while the StrongARM has resolved

* StrongARM, evaluates while clk is high
xs0   ns     clk    vss    vss  sg13_lv_nmos w=8u   l=0.13u ng=4   $ wide, so the wired sn and sp fall fast at slow_cold
xs1   x1     op     ns     vss  sg13_lv_nmos w=8u   l=0.3u  ng=4   $ sets the common-mode fall of the wired sn and sp
xs2   x2     on     ns     vss  sg13_lv_nmos w=8u   l=0.3u  ng=4
xs3   sn     sp     x1     vss  sg13_lv_nmos w=4u   l=0.2u  ng=2   $ regeneration against about 30 fF of wiring
xs4   sp     sn     x2     vss  sg13_lv_nmos w=4u   l=0.2u  ng=2
xs5   sn     sp     vdd    vdd  sg13_lv_pmos w=4u   l=0.2u  ng=2
xs6   sp     sn     vdd    vdd  sg13_lv_pmos w=4u   l=0.2u  ng=2
xs7   sn     clk    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xs8   sp     clk    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xs9   x1     clk    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xs10  x2     clk    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* resolution detect
* The detectors trip near 0.3 V, well below the latch's metastable level, so that
* the common-mode fall of both outputs at a small input never closes the reset.
xd1   dn     sn     vss    vss  sg13_lv_nmos w=3u   l=0.13u ng=2   $ strong pull-down
xd2   dn     sn     vdd    vdd  sg13_lv_pmos w=0.9u l=0.5u  ng=1   $ weak pull-up, low trip point, charges the wired dn
xd3   dp     sp     vss    vss  sg13_lv_nmos w=3u   l=0.13u ng=2
xd4   dp     sp     vdd    vdd  sg13_lv_pmos w=0.9u l=0.5u  ng=1
xd5   rstg   dn     vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ overrides the series pull-up, pulls the wired rstg down
xd6   rstg   dp     vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xd7   rstg   dn     nr     vdd  sg13_lv_pmos w=3u   l=0.13u ng=2   $ series pull-up releases the reset in time
xd8   nr     dp     vdd    vdd  sg13_lv_pmos w=3u   l=0.13u ng=2

* output buffers
* Each StrongARM output sees one inverter and one detector in both states, so the
* latch load carries no memory of the last decision.
xi1   bn     sn     vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xi2   bn     sn     vdd    vdd  sg13_lv_pmos w=4u   l=0.13u ng=2   $ bn rise drives the set side through wiring
xi3   bp     sp     vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xi4   bp     sp     vdd    vdd  sg13_lv_pmos w=4u   l=0.13u ng=2

* SR latch, set by bn high
xl1   srq    bp     vss    vss  sg13_lv_nmos w=3u   l=0.13u ng=2   $ discharges the wired srq
xl2   srq    srqb   vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xl3   srq    bp     la     vdd  sg13_lv_pmos w=8u   l=0.13u ng=4   $ series pull-up sets the decision time at slow_cold
xl4   la     srqb   vdd    vdd  sg13_lv_pmos w=8u   l=0.13u ng=4
xl5   srqb   bn     vss    vss  sg13_lv_nmos w=3u   l=0.13u ng=2
xl6   srqb   srq    vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xl7   srqb   bn     lb     vdd  sg13_lv_pmos w=8u   l=0.13u ng=4
xl8   lb     srq    vdd    vdd  sg13_lv_pmos w=8u   l=0.13u ng=4

* latch output buffers
xo1   sa     srqb   vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ keeps the retiming load off the SR latch
xo2   sa     srqb   vdd    vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
xo3   sb     srq    vss    vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xo4   sb     srq    vdd    vdd  sg13_lv_pmos w=4u   l=0.13u ng=2

* retiming latches, transparent while clkr is low
* Clocked inverters drive q and qb straight, one stage after the clock, to meet the
* 100 ps from the falling clock edge. The clock devices sit next to the outputs.
* clkr is clk's phase from a buffer of its own, so the StrongARM's clock doesn't
* carry the latches' 32 um of PMOS gate.
xr1   ra     sa     vdd    vdd  sg13_lv_pmos w=16u  l=0.13u ng=8   $ drives DAC1, DAC2, the decimator and about 100 fF of d wiring
xr2   qb     clkr   ra     vdd  sg13_lv_pmos w=16u  l=0.13u ng=8
xr3   qb     clkb   rb     vss  sg13_lv_nmos w=8u   l=0.13u ng=4
xr4   rb     sa     vss    vss  sg13_lv_nmos w=8u   l=0.13u ng=4
xr5   ka     qb     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ keeper, weak against xr1 to xr4
xr6   ka     qb     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
xr7   qb     clkr   fa     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xr8   fa     ka     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xr9   qb     clkb   ga     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
xr10  ga     ka     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1

xr11  rc     sb     vdd    vdd  sg13_lv_pmos w=16u  l=0.13u ng=8
xr12  q      clkr   rc     vdd  sg13_lv_pmos w=16u  l=0.13u ng=8
xr13  q      clkb   rd     vss  sg13_lv_nmos w=8u   l=0.13u ng=4
xr14  rd     sb     vss    vss  sg13_lv_nmos w=8u   l=0.13u ng=4
xr15  kb     q      vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xr16  kb     q      vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
xr17  q      clkr   fb     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xr18  fb     kb     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xr19  q      clkb   gb     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
xr20  gb     kb     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends comparator
