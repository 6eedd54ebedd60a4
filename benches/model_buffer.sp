model, buffer: bk_buf driven at the carrier on TP and TN, keyed through KEYD

.include ../ip/bk_buf.sp

vbuffer buffer 0 {vdd}
vlogic logic 0 {vdd}

xbuf buffer 0 tp tn nbias keyd outp outn bk_buf
rantenna outp outn 74

* wire loads outside the drawn core, as in bk_tx
xwp tp 0 cparasitic c=60f
xwn tn 0 cparasitic c=60f
xwkey keyd 0 cparasitic c=20f
xwbias nbias 0 cparasitic c=20f
xwoutp outp 0 cparasitic c=50f
xwoutn outn 0 cparasitic c=50f

* NBIAS from a kit diode of the tail's 6u/0.25u unit at 100 uA, through the core's own 1 kohm and
* 20 pF filter, as the core feeds the sink gates
ibias 0 bias 100u
xdiode bias bias 0 0 sg13_lv_nmos w=6u l=0.25u ng=2
xrbias bias nbias 0 rppd w=1u l=4u
xcbias1 nbias 0 cap_cmim w=57.7u l=57.7u
xcbias2 nbias 0 cap_cmim w=57.7u l=57.7u
xcbias3 nbias 0 cap_cmim w=57.7u l=57.7u
xcbias4 nbias 0 cap_cmim w=57.7u l=57.7u

* carrier and drive level, replaced by the core fit's own
* the drive holds the tank level to 140 ns, then sweeps geometrically from 1.25% to 125% of it
* from 160 to 300 ns
.param carrier=432.55meg
vlevel level 0 pwl(0 0.86431722 1.4e-07 0.86431722 1.41e-07 0.0108 1.6e-07 0.0108 1.7e-07 0.01501
+ 1.8e-07 0.02086 1.9e-07 0.02898 2e-07 0.04027 2.1e-07 0.05596 2.2e-07 0.07775 2.3e-07 0.108
+ 2.4e-07 0.1501 2.5e-07 0.2086 2.6e-07 0.2898 2.7e-07 0.4027 2.8e-07 0.5596 2.9e-07 0.7775 3e-07 1.08)

* tank drive, differential peak on node level, about VDDA as the coil tap holds it
btp tpsrc 0 v = {vdd} + 0.5 * v(level) * sin(6.283185307 * {carrier} * time)
btn tnsrc 0 v = {vdd} - 0.5 * v(level) * sin(6.283185307 * {carrier} * time)
rtp tpsrc tp 50
rtn tnsrc tn 50

* key high from 40 to 100 ns, and again from 150 ns under the sweep
vkeysrc keysrc 0 pwl(0 0 40n 0 40.5n {vdd} 100n {vdd} 100.5n 0 150n 0 150.5n {vdd})
rkeysrc keysrc keyin 50
xkeybuf keyd keyin logic 0 sg13g2_buf_4

.save v(keyin) v(tp) v(tn) v(outp) v(outn) i(vbuffer)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7 klu
tran 10p 300n 0 20p
wrdata buffer.txt v(keyin) v(tp) v(tn) v(outp) v(outn) i(vbuffer)
.endc

.end
