.subckt bk_tx VDDA VSS IREF KEY BUFKEY CODE4 CODE3 CODE2 CODE1 CODE0 DIVEN DIV OUTP OUTN lcoil=60n

xosc VDDA VSS IREF KEY CODE4 CODE3 CODE2 CODE1 CODE0 tp tn nbias keyd bk_osc
xbuf VDDA VSS tp tn nbias BUFKEY OUTP OUTN bk_buf
xcoil tp tn VDDA bk_coil l={lcoil}
xdiv VDDA VSS tp tn DIVEN DIV bk_div

* estimated wire loads outside the drawn core
* the tank sides run to the coil pads and the buffer, BUFKEY from the logic and NBIAS across to the buffer
xwp tp VSS cparasitic c=60f
xwn tn VSS cparasitic c=60f
xwbufkey BUFKEY VSS cparasitic c=20f
xwbias nbias VSS cparasitic c=20f
* the divider sits beside the core, a short run from each tank side, and DIV runs to the logic
xwdivp tp VSS cparasitic c=10f
xwdivn tn VSS cparasitic c=10f
xwdiven DIVEN VSS cparasitic c=10f
xwdiv DIV VSS cparasitic c=20f
* the outputs run to the pads
xwoutp OUTP VSS cparasitic c=50f
xwoutn OUTN VSS cparasitic c=50f

.ends bk_tx
