* ==========================================================
* modulator.spice  second-order CT delta-sigma modulator
* ==========================================================
.subckt modulator vdd vss inp inn clk vrefp vrefn vcm ibias trim2 trim1 trim0 d2 d1 d0

* bias
xbias  vdd vss ibias ib_ota ib_gm ib_cmp ib_dac                    bias

* first integrator and its DAC
xint1  vdd vss inp inn vgp vgn x1p x1n vcm ib_ota                  int1
xdac1  vdd vss vgp vgn d2 d1 d0 d2b d1b d0b ib_dac                 dac1

* second integrator and feedforward into y
xgmc   vdd vss x1p x1n yp yn vcm ib_gm trim2 trim1 trim0           gmc
xsum   x1p x1n yp yn                                               sumnet

* quantizer, ladder and DAC2
xq     vdd vss yp yn vrefp vrefn clk ib_cmp d2 d1 d0 d2b d1b d0b   qcore

* wiring between blocks, estimates
cwx1p  x1p  vss  20f    $ estimate, x1 to C_A1 and the Gm-C divider
cwx1n  x1n  vss  20f    $ estimate
cwvgp  vgp  vss  10f    $ estimate, DAC1 to the virtual ground
cwvgn  vgn  vss  10f    $ estimate
cwd2   d2   vss  15f    $ estimate, quantizer to DAC1 switches
cwd1   d1   vss  15f    $ estimate
cwd0   d0   vss  15f    $ estimate
cwd2b  d2b  vss  15f    $ estimate
cwd1b  d1b  vss  15f    $ estimate
cwd0b  d0b  vss  15f    $ estimate

.ends modulator
