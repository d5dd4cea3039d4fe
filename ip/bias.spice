* ==========================================================
* bias.spice  mirror bank from the 10 uA reference
* ==========================================================
.subckt bias vdd vss ibias ib_ota ib_gm ib_cmp ib_dac

* reference diode
xmn0   ibias  ibias  vss  vss  sg13_lv_nmos w=8u l=2u ng=2   $ 0.6 uA/um, Vgs about 0.45 V; long L for mirror matching

* NMOS mirrors
xmn1   pd     ibias  vss  vss  sg13_lv_nmos w=8u l=2u ng=2   $ 1:1 into the PMOS diode
xmn2   nc     ibias  vss  vss  sg13_lv_nmos w=8u l=2u ng=2   $ 1:1 sink, DAC1 terminates it in a PMOS diode
xmc2   ib_dac vcas   nc   vss  sg13_lv_nmos w=8u l=1u ng=2   $ cascode: DAC1's full scale must not follow the supply, 7 dB of rejection without it
xmn3   vcas   vcas   vss  vss  sg13_lv_nmos w=1u l=4u ng=1   $ long and narrow, so nc sits near 0.3 V and xmn2 stays saturated at slow_cold

* PMOS diode and sources
xmp0   pd     pd     vdd  vdd  sg13_lv_pmos w=16u l=2u ng=4  $ Vsg about 0.5 V at 10 uA, leaves 0.55 V for the block diodes at 1.08 V
xmp1   ib_ota pd     vdd  vdd  sg13_lv_pmos w=16u l=2u ng=4  $ 10 uA into the OTA's NMOS diode
xmp2   ib_gm  pd     vdd  vdd  sg13_lv_pmos w=16u l=2u ng=4  $ 10 uA into the Gm-C's NMOS diode
xmp3   ib_cmp pd     vdd  vdd  sg13_lv_pmos w=16u l=2u ng=4  $ 10 uA into the quantizer core's NMOS diode
xmp4   vcas   pd     vdd  vdd  sg13_lv_pmos w=16u l=2u ng=4  $ 10 uA for the cascode bias

* mirror node, estimate
cpd    pd     vdd    20f                                     $ wire estimate, 60 um of Metal2

.ends bias
