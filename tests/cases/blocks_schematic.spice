* qcore
.subckt qcore vdd vss yp yn vrefp vrefn clk ib d2 d1 d0 d2b d1b d0b
xc2   vdd vss yp yn t7 t5 clki clkbi ib d2 d2b comparator
xc1   vdd vss yp yn t6 t6 clki clkbi ib d1 d1b comparator
xc0   vdd vss yp yn t5 t7 clki clkbi ib d0 d0b comparator
.ends qcore

.subckt comparator vdd vss inp inn refp refn clk clkb ib q qb
xm1   on     inp    sa1    vss  sg13_lv_nmos w=10u  l=0.5u  ng=2
xm2   op     inn    sa2    vss  sg13_lv_nmos w=10u  l=0.5u  ng=2
xs3   sn     sp     x1     vss  sg13_lv_nmos w=4u   l=0.2u  ng=2
xl1   srq    bp     vss    vss  sg13_lv_nmos w=3u   l=0.13u ng=2
xl5   srqb   bn     vss    vss  sg13_lv_nmos w=3u   l=0.13u ng=2
.ends comparator
