* ==========================================================
* ota.spice  two-stage Miller OTA, resistive CM sense
* ==========================================================
.subckt ota vdd vss inp inn outp outn vcm ib

* bias
xmb0  ib      ib      vss     vss  sg13_lv_nmos w=4u   l=1u    ng=1   $ 2.5 uA/um as the tails, L=1u for mirror accuracy
xmb1  pbias   ib      vss     vss  sg13_lv_nmos w=20u  l=1u    ng=5   $ 5x ib into the PMOS diode
xmb2  pbias   pbias   vdd     vdd  sg13_lv_pmos w=10u  l=0.26u ng=2   $ 5 uA/um, sets M6 at 12x

* input stage
xm0   tail    ib      vss     vss  sg13_lv_nmos w=160u l=1u    ng=40  $ 40x ib (0.38 mA at tt), Vds,sat 0.13 V at slow_cold
xm1p  gatep   inp     tail    vss  sg13_lv_nmos w=80u  l=0.4u  ng=16  $ 2.5 uA/um, weak inversion; L=0.4u for gain when Vds falls to 0.19 V at fast_hot
xm1n  gaten   inn     tail    vss  sg13_lv_nmos w=80u  l=0.4u  ng=16  $ matched to M1p
xm4p  gatep   cmctl   vdd     vdd  sg13_lv_pmos w=40u  l=0.26u ng=8   $ 2x the CM diode (0.19 mA at tt); short L keeps the cmctl pole high
xm4n  gaten   cmctl   vdd     vdd  sg13_lv_pmos w=40u  l=0.26u ng=8   $ matched to M4p

* output stage
xm5p  outp    gatep   vss     vss  sg13_lv_nmos w=40u  l=0.13u ng=8   $ sinks M6's current; L=0.13u raises Vgs, which gives M1 drain room at fast_hot
xm5n  outn    gaten   vss     vss  sg13_lv_nmos w=40u  l=0.13u ng=8   $ matched to M5p
xm6p  outp    pbias   vdd     vdd  sg13_lv_pmos w=120u l=0.26u ng=24  $ 12x pbias (0.69 mA at tt), Vsd,sat 0.18 V for x1 at 1.08 V
xm6n  outn    pbias   vdd     vdd  sg13_lv_pmos w=120u l=0.26u ng=24  $ matched to M6p

* compensation
xrzp  gatep   zp      vss  rppd w=2u l=1.5u                          $ 230 Ohm, above 1/gm5 so the zero is in the left half-plane
xrzn  gaten   zn      vss  rppd w=2u l=1.5u                          $ matched to Rzp
xccp  zp      outp    cap_cmim w=16.3u l=16.3u                       $ 0.40 pF, loop UGF 500 MHz at slow_hot
xccn  zn      outn    cap_cmim w=16.3u l=16.3u                       $ matched to Ccp

* common-mode sense
xrsp  outp    cmsense vss  rppd w=0.5u l=96u                         $ 49 kOhm, light next to the 30 kOhm divider load
xrsn  outn    cmsense vss  rppd w=0.5u l=96u                         $ matched to Rsp
xcsp  cmsense outp    cap_cmim w=5.8u l=5.8u                         $ 50 fF, sense stays flat above 65 MHz
xcsn  cmsense outn    cap_cmim w=5.8u l=5.8u                         $ matched to Csp

* Zero-volt probe, where the testbench breaks the CM loop. It carries no current in operation.
vcmprobe cmin cmsense 0

* common-mode amplifier
xm9p  cmtailp ib      vss     vss  sg13_lv_nmos w=40u  l=1u    ng=10  $ 10x ib, same density as M0 so the CM balance tracks the tail
xm9n  cmtailn ib      vss     vss  sg13_lv_nmos w=40u  l=1u    ng=10  $ matched to M9p
xrdeg cmtailp cmtailn vss  rppd w=1u l=5.8u                          $ 1.6 kOhm, trims CM loop gain for phase margin
xm7p  cmctl   cmin    cmtailp vss  sg13_lv_nmos w=30u  l=0.26u ng=6   $ about 3 uA/um, Vgs close to M1 so both tails see the same headroom
xm7n  cmref   vcm     cmtailn vss  sg13_lv_nmos w=30u  l=0.26u ng=6   $ matched to M7p
xm8p  cmctl   cmctl   vdd     vdd  sg13_lv_pmos w=20u  l=0.26u ng=4   $ CM diode, M4 mirrors it at 2x
xm8n  cmref   cmref   vdd     vdd  sg13_lv_pmos w=20u  l=0.26u ng=4   $ load symmetry with M8p

.ends ota
