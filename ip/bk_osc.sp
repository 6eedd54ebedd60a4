.subckt bk_osc VDDA VSS IREF KEY TUNE3 TUNE2 TUNE1 TUNE0 TP TN NBIAS KEYD

xtail VDDA VSS IREF KEY tail NBIAS KEYD bk_tail
xpair TP TN tail VSS bk_pair
xkick VDDA VSS KEYD TP TN bk_kick
xbank VDDA VSS TP TN TUNE3 TUNE2 TUNE1 TUNE0 bk_bank

* estimated wire loads
* the tank sides run to the coil pads and the buffer, and the tail is a short local net
xwp TP VSS cparasitic c=60f
xwn TN VSS cparasitic c=60f
xwt tail VSS cparasitic c=30f

.ends bk_osc
