* ==========================================================
* int1.spice  first active-RC integrator
* ==========================================================
.subckt int1 vdd vss inp inn vgp vgn outp outn vcm ib

* input resistors
xrinp  inp  vgp   vss  rppd w=1u l=19.2u             $ 5.0 kOhm, sets the input full scale with the DAC1 current
xrinn  inn  vgn   vss  rppd w=1u l=19.2u             $ matched to Rinp

* integrating capacitors
xc1p   vgp  outn  cap_cmim w=17.39u l=17.39u         $ 0.456 pF, RC = 2.28 ns (0.73 T)
xc1n   vgn  outp  cap_cmim w=17.39u l=17.39u         $ matched to C1p

xota   vdd vss vgp vgn outp outn vcm ib ota

.ends int1
