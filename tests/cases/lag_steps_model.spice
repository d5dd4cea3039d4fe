* ==========================================================
* lag_steps_model.spice  y steps of the model's quantizer run
* ==========================================================
.param tclk = 3.125n
.param tedge = 0.1n
.csparam tperiod = {tclk}
.csparam tfirst = {tedge}
.csparam tstop = {tedge + 6.5*tclk + 0.6n}
vyd   y      0      pwl(0 0.135 {tedge+0.55*tclk} 0.135 {tedge+0.55*tclk+50p} 0.125
+ {tedge+1.55*tclk} 0.125 {tedge+1.55*tclk+50p} -0.005
+ {tedge+2.55*tclk} -0.005 {tedge+2.55*tclk+50p} -0.135
+ {tedge+3.55*tclk} -0.135 {tedge+3.55*tclk+50p} -0.125
+ {tedge+4.55*tclk} -0.125 {tedge+4.55*tclk+50p} 0.005
+ {tedge+5.55*tclk} 0.005 {tedge+5.55*tclk+50p} 0.135)
