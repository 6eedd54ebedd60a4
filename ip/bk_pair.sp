.subckt bk_pair TP TN TAIL VSS

* junction areas from the model's own calculation (as=ad=0)
* 0.4 mA each at gm/ID 13 (8.7 uA/um at L 0.13u, fT 60 GHz)
* gm 5.2 mS puts (gm/2) Rp above 3 at tt
xmp TP TN TAIL VSS sg13_lv_nmos w=48u l=0.13u ng=8
xmn TN TP TAIL VSS sg13_lv_nmos w=48u l=0.13u ng=8

.ends bk_pair
