* ==========================================================
* sumnet.spice  feedforward capacitors into the summing node
* ==========================================================
.subckt sumnet x1p x1n yp yn

* C_A1, one per side
xca1p  yp  x1p  cap_cmim w=21.86u l=21.86u   $ 0.720 pF, a1 = 0.598 of C_T = 1.2 pF; top plate on y keeps its bottom-plate parasitic on x1
xca1n  yn  x1n  cap_cmim w=21.86u l=21.86u   $ 0.720 pF, as above

.ends sumnet
