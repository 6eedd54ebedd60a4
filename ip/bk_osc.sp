.subckt bk_osc VDDA VSS IREF KEY CODE4 CODE3 CODE2 CODE1 CODE0 TP TN NBIAS KEYD

xtail VDDA VSS IREF KEY tail NBIAS KEYD bk_tail
xpair TP TN tail VSS bk_pair
xkick VDDA VSS KEYD TP TN bk_kick
xbank VDDA VSS TP TN CODE4 CODE3 CODE2 CODE1 CODE0 bk_bank

.ends bk_osc
