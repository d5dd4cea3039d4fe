* qcore, extracted by Magic, one comparator's preamplifier nets renamed
.subckt qcore vdd vss yp yn vrefp vrefn clk ib d2 d1 d0 d2b d1b d0b
X0 xc2_srq xc2_bp vss vss sg13_lv_nmos w=1.5u l=0.13u
X1 xc2_srqb xc2_bn vss vss sg13_lv_nmos w=1.5u l=0.13u
X2 xc2_sn xc2_sp vdd vdd sg13_lv_pmos w=2u l=0.2u
X3 xc1_srq xc1_bp vss vss sg13_lv_nmos w=1.5u l=0.13u
X4 xc1_srqb xc1_bn vss vss sg13_lv_nmos w=1.5u l=0.13u
X5 xc1_sn xc1_sp vdd vdd sg13_lv_pmos w=2u l=0.2u
X6 net_12_7 yp xc1_sa1 vss sg13_lv_nmos w=2.5u l=0.5u
X7 net_12_9 yn xc1_sa2 vss sg13_lv_nmos w=2.5u l=0.5u
X8 xc0_srq xc0_bp vss vss sg13_lv_nmos w=1.5u l=0.13u
X9 xc0_srqb xc0_bn vss vss sg13_lv_nmos w=1.5u l=0.13u
X10 xc0_sn xc0_sp vdd vdd sg13_lv_pmos w=2u l=0.2u
.ends qcore
