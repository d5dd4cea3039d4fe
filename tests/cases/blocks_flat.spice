* The cells of bench blocks
* qcore, extracted by Magic
.subckt qcore vdd vss yp yn vrefp vrefn clk ib d2 d1 d0 d2b d1b d0b
X0 xc2_srq xc2_bp vss vss sg13_lv_nmos w=1.5u l=0.13u
X1 xc2_srqb xc2_bn vss vss sg13_lv_nmos w=1.5u l=0.13u
X2 xc2_sn xc2_sp vdd vdd sg13_lv_pmos w=2u l=0.2u
X3 xc1_srq xc1_bp vss vss sg13_lv_nmos w=1.5u l=0.13u
X4 xc1_srqb xc1_bn vss vss sg13_lv_nmos w=1.5u l=0.13u
X5 xc1_sn xc1_sp vdd vdd sg13_lv_pmos w=2u l=0.2u
X6 xc1_op yp xc1_sa1 vss sg13_lv_nmos w=2.5u l=0.5u
X7 xc1_on yn xc1_sa2 vss sg13_lv_nmos w=2.5u l=0.5u
X8 xc0_srq xc0_bp vss vss sg13_lv_nmos w=1.5u l=0.13u
X9 xc0_srqb xc0_bn vss vss sg13_lv_nmos w=1.5u l=0.13u
X10 xc0_sn xc0_sp vdd vdd sg13_lv_pmos w=2u l=0.2u
X11 xc2_op yp xc2_sa1 vss sg13_lv_nmos w=2.5u l=0.5u
X12 xc2_on yn xc2_sa2 vss sg13_lv_nmos w=2.5u l=0.5u
X13 xc0_op yp xc0_sa1 vss sg13_lv_nmos w=2.5u l=0.5u
X14 xc0_on yn xc0_sa2 vss sg13_lv_nmos w=2.5u l=0.5u
Cw0 xc1_op xc1_on 1.2e-16
.ends qcore

* ota
.subckt ota vdd vss inp inn outp outn vcm ib
.ends ota
