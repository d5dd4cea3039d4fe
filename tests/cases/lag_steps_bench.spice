* ==========================================================
* lag_steps_bench.spice  y steps of the quantizer bench
* ==========================================================
vyd   y      0      pwl(0 0.125 8.44n 0.125 8.49n 0.135 14.69n 0.135 14.74n 0.125
+ 20.94n 0.125 20.99n 0.005 27.19n 0.005 27.24n -0.005 33.44n -0.005 33.49n 0.005
+ 39.69n 0.005 39.74n -0.125 45.94n -0.125 45.99n -0.135 52.19n -0.135 52.24n -0.125)
.csparam tstop = 57n
