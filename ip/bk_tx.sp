.subckt bk_tx VDDA VSS IREF KEY TUNE3 TUNE2 TUNE1 TUNE0 OUTP OUTN

xosc VDDA VSS IREF KEY TUNE3 TUNE2 TUNE1 TUNE0 tp tn nbias keyd bk_osc
xbuf VDDA VSS tp tn nbias keyd OUTP OUTN bk_buf
xcoil tp tn VDDA bk_coil

.ends bk_tx
