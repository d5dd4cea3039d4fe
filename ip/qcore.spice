* ==========================================================
* qcore.spice  2-bit quantizer core with DAC2
* ==========================================================
.subckt qcore vdd vss yp yn vrefp vrefn clk ib d2 d1 d0 d2b d1b d0b

* clock buffers
* 4 um fingers, so the buffer fits in the middle slice's switch rows.
* clkbi is the first stage itself, so it switches one inverter ahead of clki and the
* retiming latches close before any StrongARM can resolve.
xb1   clkbi  clk    vss    vss  sg13_lv_nmos w=16u  l=0.13u ng=4   $ drives xb3 to xb6 and the latches' NMOS
xb2   clkbi  clk    vdd    vdd  sg13_lv_pmos w=32u  l=0.13u ng=8
xb3   clki   clkbi  vss    vss  sg13_lv_nmos w=24u  l=0.13u ng=6   $ three StrongARM tails and precharge
xb4   clki   clkbi  vdd    vdd  sg13_lv_pmos w=48u  l=0.13u ng=12
xb5   clkr   clkbi  vss    vss  sg13_lv_nmos w=16u  l=0.13u ng=4   $ the retiming latches' own stage, 100 um of gate
xb6   clkr   clkbi  vdd    vdd  sg13_lv_pmos w=32u  l=0.13u ng=8

* thresholds
xlad  vrefp  vrefn  t5     t6     t7     ladder

* comparators, ib diodes in parallel
xc2   vdd vss yp yn t7 t5 clki clkbi clkr ib d2 d2b comparator
xc1   vdd vss yp yn t6 t6 clki clkbi clkr ib d1 d1b comparator
xc0   vdd vss yp yn t5 t7 clki clkbi clkr ib d0 d0b comparator

* loop-delay compensation
xdac  vdd vss yp yn vrefp vrefn d2 d1 d0 d2b d1b d0b dac2

.ends qcore
