basram access: one column slice with rowdec, ctrl and one iobit, clock to dout
.include ../spice/basram_colslice.spice
.include access_loads.spice

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvdda vdda 0 {vdd}
vblfar blfar 0 {vdd}
vvss vss 0 0

* clock, rising at 2 ns and every 20 ns after
vclk clk_s 0 pulse(0 {vdd} 2n 0.2n 0.2n 9.8n 20n)
rclk clk_s clk 200

* inputs change 0.5 ns after each rising edge
* edge 1 writes 0 to word 5, edge 2 writes 1 to word 10, edges 3 to 5 read 10, 5, 10
vce ce_s 0 pwl(0 0 2.5n 0 2.7n {vdd} 102.5n {vdd} 102.7n 0)
vwe we_s 0 pwl(0 0 2.5n 0 2.7n {vdd} 42.5n {vdd} 42.7n 0)
va0 a0_s 0 pwl(0 0 2.5n 0 2.7n {vdd} 22.5n {vdd} 22.7n 0 62.5n 0 62.7n {vdd} 82.5n {vdd} 82.7n 0)
va1 a1_s 0 pwl(0 0 22.5n 0 22.7n {vdd} 62.5n {vdd} 62.7n 0 82.5n 0 82.7n {vdd})
va2 a2_s 0 pwl(0 0 2.5n 0 2.7n {vdd} 22.5n {vdd} 22.7n 0 62.5n 0 62.7n {vdd} 82.5n {vdd} 82.7n 0)
va3 a3_s 0 pwl(0 0 22.5n 0 22.7n {vdd} 62.5n {vdd} 62.7n 0 82.5n 0 82.7n {vdd})
vdin din_s 0 pwl(0 {vdd} 2.5n {vdd} 2.7n 0 22.5n 0 22.7n {vdd} 42.5n {vdd} 42.7n 0 62.5n 0 62.7n {vdd} 82.5n {vdd} 82.7n 0)
rce ce_s ce 500
rwe we_s we 500
ra0 a0_s a0 500
ra1 a1_s a1 500
ra2 a2_s a2 500
ra3 a3_s a3 500
rdin din_s din 500

* sequencer outputs held awake
vready ready_s 0 {vdd}
rready ready_s ready 500
viso iso_s 0 {vdd}
riso iso_s iso_n 500

* blocks
xctrl clk ce we a0 a1 a2 a3 ready ra1 ra2 ra3 wl_en pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen sae dclk vddp vss basram_ctrl
xrowdec ra1 ra2 ra3 wl_en iso_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vddp vdd vss basram_rowdec
xs wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd sae sa_out sa_outb vddp vdda vss basram_colslice
xio dclk din wd sa_out sa_outb sae iso_n dout vddp vdd vss basram_iobit

* estimated wire across 16 slices
cwl0 wl0 0 50f
cwl1 wl1 0 50f
cwl2 wl2 0 50f
cwl3 wl3 0 50f
cwl4 wl4 0 50f
cwl5 wl5 0 50f
cwl6 wl6 0 50f
cwl7 wl7 0 50f
cpre pre_n 0 20f
crs0 rsel_n0 0 20f
crs1 rsel_n1 0 20f
cws0 wsel0 0 20f
cws1 wsel1 0 20f
cwen wen 0 20f
csae sae 0 20f
cdclk dclk 0 20f
csa sa_out 0 5f
csab sa_outb 0 5f
cdout dout 0 20f

* gates of the other 15 slices and iobits
xlpre1 vddp pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 ad=6.5 as=6.5 pd=46 ps=46
xlpre2 vddp pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 ad=6.5 as=6.5 pd=46 ps=46
xlpre3 vddp pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 ad=6.5 as=6.5 pd=46 ps=46
xlrs0 vddp rsel_n0 vddp vddp sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=61 ps=61
xlrs1 vddp rsel_n1 vddp vddp sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=61 ps=61
xlws0a vss wsel0 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=26 as=26 pd=181 ps=181
xlws0b vddp wsel0 vddp vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=26 as=26 pd=181 ps=181
xlws1a vss wsel1 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=26 as=26 pd=181 ps=181
xlws1b vddp wsel1 vddp vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=26 as=26 pd=181 ps=181
xlwenp wenf wen vddp vddp sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.6 as=2.6 pd=19 ps=19
xlwenn wenf wen vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.8 as=1.8 pd=13.2 ps=13.2
xlsaet tailf sae vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=61 ps=61
xlsaep vddp sae vddp vddp sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.2 as=5.2 pd=37 ps=37
xlsaen vss sae vss vss sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.3 as=7.3 pd=51 ps=51
xldkp dckf dclk vddp vddp sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.6 as=2.6 pd=19 ps=19
xldkn dckf dclk vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.8 as=1.8 pd=13.2 ps=13.2
xldkt vss dclk vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.8 as=1.8 pd=13.2 ps=13.2
xldkf vddp dclk vddp vddp sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.8 as=1.8 pd=13.2 ps=13.2

* cell states, each written word starts at the opposite value
.ic v(xs.xr2c1.q)={vdd} v(xs.xr2c1.qb)=0 v(xs.xr5c0.q)=0 v(xs.xr5c0.qb)={vdd}
.ic v(xs.xr0c0.q)=0 v(xs.xr0c0.qb)={vdd} v(xs.xr0c1.q)={vdd} v(xs.xr0c1.qb)=0
.ic v(xs.xr1c0.q)={vdd} v(xs.xr1c0.qb)=0 v(xs.xr1c1.q)=0 v(xs.xr1c1.qb)={vdd}
.ic v(xs.xr2c0.q)=0 v(xs.xr2c0.qb)={vdd} v(xs.xr3c0.q)={vdd} v(xs.xr3c0.qb)=0
.ic v(xs.xr3c1.q)=0 v(xs.xr3c1.qb)={vdd} v(xs.xr4c0.q)=0 v(xs.xr4c0.qb)={vdd}
.ic v(xs.xr4c1.q)={vdd} v(xs.xr4c1.qb)=0 v(xs.xr5c1.q)={vdd} v(xs.xr5c1.qb)=0
.ic v(xs.xr6c0.q)={vdd} v(xs.xr6c0.qb)=0 v(xs.xr6c1.q)=0 v(xs.xr6c1.qb)={vdd}
.ic v(xs.xr7c0.q)=0 v(xs.xr7c0.qb)={vdd} v(xs.xr7c1.q)={vdd} v(xs.xr7c1.qb)=0

.tran 50p 120n 0 100p

.control
save clk vdd dout sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 xs.bl0 xs.blb0 xs.bl1 xs.blb1 xs.xr2c1.q xs.xr5c0.q xs.xr2c0.q xs.xr5c1.q
run
meas tran vsup find v(vdd) at=1n
let half = vsup/2

* read of word 5 (0) at the edge at 82 ns, read of word 10 (1) at 102 ns
meas tran tcq0 trig v(clk) val=$&half td=81n rise=1 targ v(dout) val=$&half td=81n fall=1
meas tran tcq1 trig v(clk) val=$&half td=101n rise=1 targ v(dout) val=$&half td=101n rise=1
meas tran twl0 trig v(clk) val=$&half td=81n rise=1 targ v(wl2) val=$&half td=81n rise=1
meas tran twl1 trig v(clk) val=$&half td=101n rise=1 targ v(wl5) val=$&half td=101n rise=1
meas tran tsae0 trig v(clk) val=$&half td=81n rise=1 targ v(sae) val=$&half td=81n rise=1
meas tran tsae1 trig v(clk) val=$&half td=101n rise=1 targ v(sae) val=$&half td=101n rise=1
meas tran bl_w5 find v(xs.bl1) when v(sae)=$&half td=81n rise=1
meas tran blb_w5 find v(xs.blb1) when v(sae)=$&half td=81n rise=1
meas tran bl_w10 find v(xs.bl0) when v(sae)=$&half td=101n rise=1
meas tran blb_w10 find v(xs.blb0) when v(sae)=$&half td=101n rise=1

* dout late in each read cycle, stored values at the end
meas tran dout3 find v(dout) at=80n
meas tran dout4 find v(dout) at=100n
meas tran dout5 find v(dout) at=119n
meas tran q5 find v(xs.xr2c1.q) at=119n
meas tran q10 find v(xs.xr5c0.q) at=119n
meas tran q4 find v(xs.xr2c0.q) at=119n
meas tran q11 find v(xs.xr5c1.q) at=119n

* rows that are never addressed
meas tran wlx0 max v(wl0) from=1n to=120n
meas tran wlx1 max v(wl1) from=1n to=120n
meas tran wlx3 max v(wl3) from=1n to=120n
meas tran wlx4 max v(wl4) from=1n to=120n
meas tran wlx6 max v(wl6) from=1n to=120n
meas tran wlx7 max v(wl7) from=1n to=120n

let tcq_ns = 1e9*max(tcq0, tcq1)
let tcq0_ns = 1e9*tcq0
let tcq1_ns = 1e9*tcq1
let twl_ns = 1e9*max(twl0, twl1)
let tsae_ns = 1e9*max(tsae0, tsae1)
let split_mv = 1e3*min(blb_w5 - bl_w5, bl_w10 - blb_w10)
let wl_glitch_mv = 1e3*max(max(max(wlx0, wlx1), max(wlx3, wlx4)), max(wlx6, wlx7))
let lo = 0.1*vsup
let hi = 0.9*vsup
* words 4 and 11 share rows with the written words and are only half-selected
let read_errors = (dout3 lt hi) + (dout4 gt lo) + (dout5 lt hi) + (q5 gt lo) + (q10 lt hi) + (q4 gt lo) + (q11 lt hi)
print tcq_ns tcq0_ns tcq1_ns twl_ns tsae_ns split_mv wl_glitch_mv read_errors
.endc
