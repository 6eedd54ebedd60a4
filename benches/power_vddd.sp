power, VDDD: bk_seq as kit standard cells, keyed 1 then 0

.include ../build/rtl/bk_seq_cells.sp

vddd vddd 0 {vdd}
vload loadsupply 0 {vdd}

* bit clock: first rise e0 at 10 ns, EN at 20 ns
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 249.5n 500n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 20n 0 20.5n {vdd})
ren ensrc en 50

* PAT[0] high and the rest low
vpathi pathisrc 0 {vdd}
rpathi pathisrc pat0 50
vpatlo patlosrc 0 0
rpatlo patlosrc patlo 50

* PAT[0] = 1 is keyed at e3 = 1510 ns and PAT[1] = 0 at e4. KEY drives a kit buffer as in the
* macro; that buffer's own current is counted in the VDDA deck, so it runs here from a source that
* is not read.
xseq clk en pat0 patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo
+ patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo key
+ vddd 0 bk_seq_cells
xkeyload keyout key loadsupply 0 sg13g2_buf_4
ckeyout keyout 0 50f

.save v(clk) v(key) i(vddd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1n 2520n
wrdata power_vddd.txt v(clk) v(key) i(vddd)
.endc

.end
