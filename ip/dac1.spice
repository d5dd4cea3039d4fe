* ==========================================================
* dac1.spice  three-unit NRZ current-steering feedback DAC
* ==========================================================
.subckt dac1 vdd vss vgp vgn d2 d1 d0 d2b d1b d0b ib

* PMOS reference, 10 uA sunk by the bias block
* The diode closes through xrs, so the units' gate g equals ib in operation
* and the drop across xrs measures xmpd's current error after a supply ramp.
xmpd   ib     g      vdd  vdd  sg13_lv_pmos w=43.2u l=4u   ng=18  $ 18 fingers of 2.4 um against 60 per unit sets 10:33.3
xrs    g      ib     vdd  rhigh        w=0.5u  l=34u         $ 100 kOhm, 1 V per 10 uA of error; over n-well at vdd
xmcap  vdd    g      vdd  vdd  sg13_lv_pmos w=40u   l=10u  ng=4   $ 400 um2 of gate to vdd, so the gate follows the supply at 2.5 MHz

* unit current sources
xmu2   s2     g      vdd  vdd  sg13_lv_pmos w=144u  l=4u   ng=60  $ 33.3 uA; 576 um2 for 0.3% unit sigma
xmu1   s1     g      vdd  vdd  sg13_lv_pmos w=144u  l=4u   ng=60  $ own instance, so each unit draws its own mismatch
xmu0   s0     g      vdd  vdd  sg13_lv_pmos w=144u  l=4u   ng=60

* cascodes, gate held at vcas
* The cascode gate carries no switching charge, so the units' drains do not
* move with the code.
xmk2   x2     vcas   s2   s2   sg13_lv_pmos w=96u   l=0.3u ng=24  $ near weak inversion, Vsd,sat 0.14 V at slow_hot; well on the source
xmk1   x1     vcas   s1   s1   sg13_lv_pmos w=96u   l=0.3u ng=24
xmk0   x0     vcas   s0   s0   sg13_lv_pmos w=96u   l=0.3u ng=24

* steering switches, d_k high sends unit k to vgn
xmsn2  vgn    gn2    x2   x2   sg13_lv_pmos w=8u    l=0.13u ng=4   $ triode, 51 mV at slow_hot; well on the source
xmsp2  vgp    gp2    x2   x2   sg13_lv_pmos w=8u    l=0.13u ng=4
xmsn1  vgn    gn1    x1   x1   sg13_lv_pmos w=8u    l=0.13u ng=4
xmsp1  vgp    gp1    x1   x1   sg13_lv_pmos w=8u    l=0.13u ng=4
xmsn0  vgn    gn0    x0   x0   sg13_lv_pmos w=8u    l=0.13u ng=4
xmsp0  vgp    gp0    x0   x0   sg13_lv_pmos w=8u    l=0.13u ng=4

* cascode bias
xmcb   vcas   vcas   vdd  vdd  sg13_lv_pmos w=2.5u  l=0.3u ng=1   $ cascode's L at 23x its density, so Vsg exceeds the cascode's by the units' Vsd
xmnc   vcas   nd     vss  vss  sg13_lv_nmos w=16u   l=4u   ng=8   $ 2x the NMOS reference
xccas  vcas   vdd    cap_cmim w=30u l=30u                          $ 1.35 pF, vcas follows vdd at the ripple frequency

* switch drivers
* Each pair is a NOR latch, gn = nor(d, gp) and gp = nor(db, gn), so a switch
* opens only after its partner's gate has fallen. One switch always conducts,
* and the skew between d and db cannot leave x floating.
xln2a  gn2    d2     vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ fast fall turns the switch on
xln2b  gn2    gp2    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xlp2a  an2    d2     vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ slow series rise turns it off
xlp2b  gn2    gp2    an2  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xlm2a  gp2    d2b    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xlm2b  gp2    gn2    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xlq2a  ap2    d2b    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xlq2b  gp2    gn2    ap2  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

xln1a  gn1    d1     vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xln1b  gn1    gp1    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xlp1a  an1    d1     vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xlp1b  gn1    gp1    an1  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xlm1a  gp1    d1b    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xlm1b  gp1    gn1    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xlq1a  ap1    d1b    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xlq1b  gp1    gn1    ap1  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

xln0a  gn0    d0     vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xln0b  gn0    gp0    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xlp0a  an0    d0     vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xlp0b  gn0    gp0    an0  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xlm0a  gp0    d0b    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xlm0b  gp0    gn0    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xlq0a  ap0    d0b    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xlq0b  gp0    gn0    ap0  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* common-mode sinks, 50 uA a side
xmpc   nc     g      vdd  vdd  sg13_lv_pmos w=43.2u l=4u   ng=18  $ 10 uA copy into the NMOS reference
xmkc   nd     vcas   nc   nc   sg13_lv_pmos w=32u   l=0.3u ng=8   $ units' cascode density; xmpc's Cgd then sees a node that follows vdd, not nd
xmnd   nd     nd     vss  vss  sg13_lv_nmos w=8u    l=4u   ng=4   $ NMOS reference, Vgs about 0.55 V
xmcp   vgp    nd     vss  vss  sg13_lv_nmos w=40u   l=4u   ng=20  $ 5x the reference; Vds 0.6 V keeps it saturated at every corner
xmcn   vgn    nd     vss  vss  sg13_lv_nmos w=40u   l=4u   ng=20  $ own instance

* start-up
* vcas has a second stable state near vdd, with xmkc off, no current into
* nd and xmnc off, which a supply ramp can leave DAC1 in. st is high while
* nd is low and pulls vcas down until nd conducts.
xmtl   st     vss    vdd  vdd  sg13_lv_pmos w=0.15u l=10u  ng=1   $ 0.4 to 0.7 uA; its gate at vss lifts st with the supply, before the units' gate has settled
xmts   st     nd     vss  vss  sg13_lv_nmos w=1u    l=4u   ng=1   $ xmnd's density, holds st at 27 to 65 mV in operation
xmtp   vcas   st     vss  vss  sg13_lv_nmos w=1u    l=1u   ng=1   $ st of 0.35 V already pulls vcas down at slow_cold

* gate settling after a supply ramp
* The 10 uA diode alone settles the units' 20 pF gate with a 150 ns time
* constant, which the psr rows need: that pole filters the bias block's
* current. For about 150 ns after a fast ramp, while the timer node tmr is
* high, a pair drives g until the drop across xrs is nulled, that is until
* xmpd carries the bias block's current, and a mirror slews g down while the
* drop is large. The pair fades with tmr, and a slow ramp lifts tmr only by
* RC times its slope, about 2 mV for 100 us. In operation every part is off
* and held at a rail, and apart from the pair's own 0.5 um2 only PMOS sources
* and n-well touch g: a 24 um NMOS drain there cost 2.6 dB of psr. A pull-up
* slew path was left out: it left the model's int1 run at slow_cold under
* mismatch without an operating point.
xct    vdd    tmr    cap_cmim w=20u l=20u                          $ 0.6 pF; with xrt's 250 kOhm about 150 ns
xrt    tmr    vss    vss  rhigh        w=0.5u  l=85u         $ tmr at vss in operation, no latch, one DC state
xmip   tmrb   tmr    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ inverter: tmrb low while tmr is high
xmin   tmrb   tmr    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ minimum inverter, it drives xmsw's gate alone

xmot   tl     tmr    vss  vss  sg13_lv_nmos w=4u    l=0.5u ng=1   $ tail fades with tmr
xmo1   mir    ib     tl   vss  sg13_lv_nmos w=1u    l=0.5u ng=1   $ small pair, whose gain times xrs sets the loop; 1 um for current at 0.54 V at slow_cold
xmo2   g      g      tl   vss  sg13_lv_nmos w=1u    l=0.5u ng=1   $ the pair's other half; its drain is the only NMOS on g, 0.5 um2
xmo3   mir    mir    vdd  vdd  sg13_lv_pmos w=4u    l=0.5u ng=1   $ mirror load, long enough to match xmo4
xmo4   g      mir    vdd  vdd  sg13_lv_pmos w=3.9u  l=0.5u ng=1   $ the mirror's output into the gate
xmtc   tl     tmr    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ holds tl at vdd once tmr has decayed, so the pair is off, not floating
xmmc   mir    tmr    vdd  vdd  sg13_lv_pmos w=0.15u l=2u   ng=1   $ holds mir at vdd; weak, so the mirror stays balanced while the pair fades

xmsa   sn     ib     g    vdd  sg13_lv_pmos w=4u    l=0.13u ng=1   $ on while ib is a threshold below g, xmpd far below 10 uA
xmsb   sn     sn     vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ narrowest diode, so the mirror's gain is 80
xrsb   sn     vss    vss  rhigh        w=0.5u  l=340u        $ 1 MOhm holds sn at vss in operation
xmsc   pq     sn     vss  vss  sg13_lv_nmos w=12u   l=0.13u ng=2   $ 80x the sense current slews the gate down
xmsw   pq     tmrb   g    vdd  sg13_lv_pmos w=24u   l=0.13u ng=4   $ keeps xmsc's drain off the gate in operation
xmcl   ib     ib     g    vdd  sg13_lv_pmos w=1u    l=0.5u ng=1   $ limits how far ib falls below the gate, so it recovers in time

* wiring, estimate
cx2    x2     vss    10f                                           $ wire estimate, cascode to switch pair
cx1    x1     vss    10f
cx0    x0     vss    10f

.ends dac1
