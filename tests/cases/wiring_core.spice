* qcore, extracted by Magic (test case written for tests/test_wiring.py)
.subckt qcore vdd vss yp yn vrefp vrefn clk ib d2 d1 d0 d2b d1b d0b
Cw0 xc2_sn vss 1f
Cw1 xc2_sp vss 1f
Cw2 xc2_ns vss 1f
Cw3 xc2_x1 vss 1f
Cw4 xc2_x2 vss 1f
Cw5 xc2_bn vss 1f
Cw6 xc2_bp vss 1f
Cw7 xc2_srq vss 1f
Cw8 xc2_srqb vss 1f
Cw9 xc2_la vss 1f
Cw10 xc2_lb vss 1f
Cw11 xc2_rstg vss 1f
Cw12 xc2_dn vss 1f
Cw13 xc2_dp vss 1f
Cw14 xc2_op vss 1f
Cw15 xc2_on vss 1f
Cw16 xc1_sn vss 1f
Cw17 xc1_sp vss 1f
Cw18 xc1_ns vss 1f
Cw19 xc1_x1 vss 1f
Cw20 xc1_x2 vss 1f
Cw21 xc1_bn vss 1f
Cw22 xc1_bp vss 1f
Cw23 xc1_srq vss 1f
Cw24 xc1_srqb vss 1f
Cw25 xc1_la vss 1f
Cw26 xc1_lb vss 1f
Cw27 xc1_rstg vss 1f
Cw28 xc1_dn vss 1f
Cw29 xc1_dp vss 1f
Cw30 xc1_op vss 1f
Cw31 xc1_on vss 1f
Cw32 xc0_sn vss 1f
Cw33 xc0_sp vss 1f
Cw34 xc0_ns vss 1f
Cw35 xc0_x1 vss 1f
Cw36 xc0_x2 vss 1f
Cw37 xc0_bn vss 1f
Cw38 xc0_bp vss 1f
Cw39 xc0_srq vss 1f
Cw40 xc0_srqb vss 1f
Cw41 xc0_la vss 1f
Cw42 xc0_lb vss 1f
Cw43 xc0_rstg vss 1f
Cw44 xc0_dn vss 1f
Cw45 xc0_dp vss 1f
Cw46 xc0_op vss 1f
Cw47 xc0_on vss 1f
Cw48 xc1_sn vss 2.5f
Cw49 xc1_sn xc1_sp 1.2e-15
Cw50 xc0_la vdd 2.0f
Cw51 clki vss 10f
Cw52 clkbi vss 10f
Cw53 clkr vss 10f
Cw54 yp vss 10f
Cw55 yn vss 10f
Cw56 d2 vss 10f
Cw57 d1 vss 10f
Cw58 d0 vss 10f
Cw59 d2b vss 10f
Cw60 d1b vss 10f
Cw61 d0b vss 10f
Cw62 d1 d2 0.004p
.ends qcore
