* ==========================================================
* dac1_delay_steps.spice  stand-in for DAC1's current in the model's quantizer run
* ==========================================================
* d changes tdel after each of the six edges from the second on, and the
* differential current reaches halfway lag after that, by a 100 ps ramp.
.param tclk = 3.125n
.param tedge = 0.1n
.param tdel = 1.7n
.param lag = 0.4n
.param gain = 1
.csparam tperiod = {tclk}
.csparam tfirst = {tedge}
.csparam tdelay = {tdel}
.csparam tstop = {tedge + 6.95*tclk}
.func at(n) {tedge + n*tclk + tdel + lag - 50p}
igp   0      dgp    pwl(0 0 {at(1)} 0 {at(1)+100p} {66u*gain}
+ {at(2)} {66u*gain} {at(2)+100p} 0
+ {at(3)} 0 {at(3)+100p} {66u*gain}
+ {at(4)} {66u*gain} {at(4)+100p} 0
+ {at(5)} 0 {at(5)+100p} {66u*gain}
+ {at(6)} {66u*gain} {at(6)+100p} 0)
vdgp  dgp    0      0
vdgn  dgn    0      0
rdgn  dgn    0      1k
