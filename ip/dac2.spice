* ==========================================================
* dac2.spice  loop-delay compensation DAC onto the summing node
* ==========================================================
.subckt dac2 vdd vss yp yn vrefp vrefn d2 d1 d0 d2b d1b d0b

* yp side, bottom plate at vrefn while d is high
xcp2  yp     bp2    cap_cmim w=8.05u l=8.05u                       $ 98 fF unit
xcp1  yp     bp1    cap_cmim w=8.05u l=8.05u
xcp0  yp     bp0    cap_cmim w=8.05u l=8.05u
xpp2  bp2    d2     vrefp  vdd  sg13_lv_pmos w=3u   l=0.13u ng=2   $ twice the NMOS, both driven with 1.0 V
xnp2  bp2    d2     vrefn  vss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xpp1  bp1    d1     vrefp  vdd  sg13_lv_pmos w=3u   l=0.13u ng=2
xnp1  bp1    d1     vrefn  vss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xpp0  bp0    d0     vrefp  vdd  sg13_lv_pmos w=3u   l=0.13u ng=2
xnp0  bp0    d0     vrefn  vss  sg13_lv_nmos w=1.5u l=0.13u ng=1

* yn side, driven from the complements
xcn2  yn     bn2    cap_cmim w=8.05u l=8.05u
xcn1  yn     bn1    cap_cmim w=8.05u l=8.05u
xcn0  yn     bn0    cap_cmim w=8.05u l=8.05u
xpn2  bn2    d2b    vrefp  vdd  sg13_lv_pmos w=3u   l=0.13u ng=2
xnn2  bn2    d2b    vrefn  vss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xpn1  bn1    d1b    vrefp  vdd  sg13_lv_pmos w=3u   l=0.13u ng=2
xnn1  bn1    d1b    vrefn  vss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xpn0  bn0    d0b    vrefp  vdd  sg13_lv_pmos w=3u   l=0.13u ng=2
xnn0  bn0    d0b    vrefn  vss  sg13_lv_nmos w=1.5u l=0.13u ng=1

.ends dac2
