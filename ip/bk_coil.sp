* lumped model of the off-core coil, so L and R primitives stand in for it
.subckt bk_coil TP TN CT l=60n

* 60 nH by default, q = 10 at 433 MHz
* the loss of each half scales with its inductance, so a board coil within its 5% keeps q = 10
lp TP sp {l/2}
rp sp CT {8.2*l/60n}
ln TN sn {l/2}
rn sn CT {8.2*l/60n}

.ends bk_coil
