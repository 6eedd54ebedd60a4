.subckt bk_osc VDDA VSS IREF KEY TUNE3 TUNE2 TUNE1 TUNE0 TP TN NBIAS KEYD

xtail VDDA VSS IREF KEY tail NBIAS KEYD bk_tail
xpair TP TN tail VSS bk_pair
xkick VDDA VSS KEYD TP TN bk_kick
xbank VDDA VSS TP TN TUNE3 TUNE2 TUNE1 TUNE0 bk_bank

.ends bk_osc
