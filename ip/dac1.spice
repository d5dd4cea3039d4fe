* ==========================================================
* dac1.spice  three-unit NRZ current-steering feedback DAC
* ==========================================================
.subckt dac1 vdd vss vgp vgn d2 d1 d0 d2b d1b d0b ib

* PMOS reference, 10 uA sunk by the bias block
xmpd   ib     ib     vdd  vdd  sg13_lv_pmos w=43.2u l=4u   ng=18  $ 18 fingers of 2.4 um against 60 per unit sets 10:33.3

* unit current sources
xmu2   s2     ib     vdd  vdd  sg13_lv_pmos w=144u  l=4u   ng=60  $ 33.3 uA; 576 um2 for 0.3% unit sigma, L=4u and the switch cascode for supply rejection
xmu1   s1     ib     vdd  vdd  sg13_lv_pmos w=144u  l=4u   ng=60  $ as above, own instance so each unit draws its own mismatch
xmu0   s0     ib     vdd  vdd  sg13_lv_pmos w=144u  l=4u   ng=60  $ as above

* steering switches, saturated so they cascode the units; d_k high sends unit k to vgn
xmsn2  vgn    gn2    s2   s2   sg13_lv_pmos w=16u   l=0.2u ng=8   $ well on the source removes body effect from the unit's headroom
xmsp2  vgp    gp2    s2   s2   sg13_lv_pmos w=16u   l=0.2u ng=8   $ as above
xmsn1  vgn    gn1    s1   s1   sg13_lv_pmos w=16u   l=0.2u ng=8   $ as above
xmsp1  vgp    gp1    s1   s1   sg13_lv_pmos w=16u   l=0.2u ng=8   $ as above
xmsn0  vgn    gn0    s0   s0   sg13_lv_pmos w=16u   l=0.2u ng=8   $ as above
xmsp0  vgp    gp0    s0   s0   sg13_lv_pmos w=16u   l=0.2u ng=8   $ as above

* switch-on level, one overdrive below the units' edge of saturation
xmcb   vcas   vcas   vdd  vdd  sg13_lv_pmos w=6u    l=4u   ng=2   $ 20 uA at a sixth of the unit density: vcas sits between switch saturation and unit saturation at slow_cold
xmnc   vcas   nd     vss  vss  sg13_lv_nmos w=16u   l=4u   ng=8   $ 2x the NMOS reference
xccas  vcas   vdd    cap_cmim w=30u l=30u                          $ 1.35 pF holds vcas while gates discharge into it

* switch drivers, rails vdd and vcas
xdpn2  gn2    d2     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xdnn2  gn2    d2     vcas vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xdpp2  gp2    d2b    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xdnp2  gp2    d2b    vcas vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xdpn1  gn1    d1     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xdnn1  gn1    d1     vcas vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xdpp1  gp1    d1b    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xdnp1  gp1    d1b    vcas vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xdpn0  gn0    d0     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xdnn0  gn0    d0     vcas vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xdpp0  gp0    d0b    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
xdnp0  gp0    d0b    vcas vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* common-mode sinks, 50 uA a side
xmpc   nd     ib     vdd  vdd  sg13_lv_pmos w=43.2u l=4u   ng=18  $ 10 uA copy into the NMOS reference
xmnd   nd     nd     vss  vss  sg13_lv_nmos w=8u    l=4u   ng=4   $ NMOS reference, Vgs about 0.55 V
xmcp   vgp    nd     vss  vss  sg13_lv_nmos w=40u   l=4u   ng=20  $ 5x the reference; Vds 0.6 V keeps it saturated at every corner
xmcn   vgn    nd     vss  vss  sg13_lv_nmos w=40u   l=4u   ng=20  $ as above, own instance

* wiring, estimate
cs2    s2     vss    10f                                           $ wire estimate, unit to switch pair
cs1    s1     vss    10f                                           $ wire estimate
cs0    s0     vss    10f                                           $ wire estimate

.ends dac1
