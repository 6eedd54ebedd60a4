* div_range: bk_div driven from a stand-in tank

.include ../ip/bk_div.sp

.param carrier=433e6 swing=0.3 enable=5n

vdivider divider 0 {vdd}
vlogic logic 0 {vdd}

* stand-in tank: the two sides in antiphase about VDDA, each through 50 ohm, with the wire loads
* of the div bench
vtpsrc tpsrc 0 sin({vdd} {swing} {carrier})
vtnsrc tnsrc 0 sin({vdd} {-swing} {carrier})
rtpsrc tpsrc tp 50
rtnsrc tnsrc tn 50
xwdivp tp 0 cparasitic c=10f
xwdivn tn 0 cparasitic c=10f

* DIVEN from a kit buffer, high from enable
vdivensrc divensrc 0 pwl(0 0 {enable} 0 {enable+0.5n} {vdd})
rdivensrc divensrc divenin 50
xdivenbuf diven divenin logic 0 sg13g2_buf_1
xwdiven diven 0 cparasitic c=10f

xdiv divider 0 tp tn diven div bk_div
xwdiv div 0 cparasitic c=20f
xflop count countn div countn logic logic 0 sg13g2_dfrbp_1

.save v(tp) v(tn) v(div)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7 klu
tran 10p 160n
wrdata div_range.txt v(tp) v(tn) v(div)
.endc

.end
