* ==========================================================
* lag_preamp.spice  RC stand-in for the three preamplifiers
* ==========================================================
.param gain=0.43 tau2=0.2n tau1=0.3n tau0=0.1n

.subckt preamp y th=0 tau=0.2n
bop   opx    0      v = 0.6 + gain*(v(y) - th)
bon   onx    0      v = 0.6 - gain*(v(y) - th)
rop   opx    op     1k
ron   onx    on     1k
cop   op     0      {tau/1k}
con   on     0      {tau/1k}
.ends preamp

.subckt core y
xc2   y      preamp th=0.13  tau={tau2}
xc1   y      preamp th=0     tau={tau1}
xc0   y      preamp th=-0.13 tau={tau0}
.ends core

xdut  y      core
