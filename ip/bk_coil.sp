* lumped model of the off-core coil, so L and R primitives stand in for it
.subckt bk_coil TP TN CT

* 30 nH a half, q = 10 at 433 MHz
lp TP sp 30n
rp sp CT 8.2
ln TN sn 30n
rn sn CT 8.2

.ends bk_coil
