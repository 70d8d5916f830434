basram sense: amplifier offset under mismatch and the bitline split at sae
.include ../spice/basram_colslice.spice
.include sense_amps.spice

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvdda vdda 0 {vdd}
vvss vss 0 0

* amplifiers fired every 4.5 ns while the input difference ramps from -90 to +90 mV
* around vdd less 100 mV
* sae stays high 2.2 ns, because a firing a few mV from the offset regenerates for over 1 ns at fs, 0 C
vinp inp_s 0 pwl(0 {vdd-0.145} 216n {vdd-0.055})
vinn inn_s 0 pwl(0 {vdd-0.055} 216n {vdd-0.145})
rinp inp_s inp 100
rinn inn_s inn 100
vapre apre_s 0 pulse({vdd} 0 2n 0.1n 0.1n 0.7n 4.5n)
vsel sel_s 0 pulse({vdd} 0 2.95n 0.1n 0.1n 0.7n 4.5n)
vasae asae_s 0 pulse(0 {vdd} 4n 0.1n 0.1n 2.2n 4.5n)
rapre apre_s apre_n 100
rsel sel_s sel_n 100
rasae asae_s asae 100

* two slices read through ctrl and rowdec, words 0, 2 ... 14 at the edges from 22 ns
vclk clk_s 0 pulse(0 {vdd} 2n 0.2n 0.2n 9.8n 20n)
rclk clk_s clk 200
vce ce_s 0 pwl(0 0 2.5n 0 2.7n {vdd})
va1 a1_s 0 pulse(0 {vdd} 22.5n 0.2n 0.2n 19.8n 40n)
va2 a2_s 0 pulse(0 {vdd} 42.5n 0.2n 0.2n 39.8n 80n)
va3 a3_s 0 pulse(0 {vdd} 82.5n 0.2n 0.2n 79.8n 160n)
rce ce_s ce 500
ra1 a1_s a1 500
ra2 a2_s a2 500
ra3 a3_s a3 500
rwe we 0 500
ra0 a0 0 500
* ready low from power-up until after the first edge, as the sequencer gives it
vready ready_s 0 pwl(0 0 2.3n 0 2.5n {vdd})
rready ready_s ready 500
riso iso_n vdd 500

xctrl clk ce we a0 a1 a2 a3 ready ra1 ra2 ra3 wl_en pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen sae dclk vddp vss basram_ctrl
xrowdec ra1 ra2 ra3 wl_en iso_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vddp vdd vss basram_rowdec
xa wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen 0 sae sa_outa sa_outba vddp vdda vss basram_colslice
xb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen 0 sae sa_outb sa_outbb vddp vdda vss basram_colslice

* estimated wire, and the access gates of the 14 other slices as one wide device per side
cwl0 wl0 0 50f
cwl1 wl1 0 50f
cwl2 wl2 0 50f
cwl3 wl3 0 50f
cwl4 wl4 0 50f
cwl5 wl5 0 50f
cwl6 wl6 0 50f
cwl7 wl7 0 50f
xlwl0a vss wl0 vss vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl0b vddp wl0 vddp vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl1a vss wl1 vss vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl1b vddp wl1 vddp vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl2a vss wl2 vss vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl2b vddp wl2 vddp vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl3a vss wl3 vss vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl3b vddp wl3 vddp vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl4a vss wl4 vss vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl4b vddp wl4 vddp vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl5a vss wl5 vss vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl5b vddp wl5 vddp vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl6a vss wl6 vss vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl6b vddp wl6 vddp vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl7a vss wl7 vss vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24
xlwl7b vddp wl7 vddp vss sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.4 as=3.4 pd=24 ps=24

* control gates of the 14 other slices and wire
cpre pre_n 0 20f
crs0 rsel_n0 0 20f
crs1 rsel_n1 0 20f
csae sae 0 20f
csa sa_outa 0 5f
csab sa_outba 0 5f
csb sa_outb 0 5f
csbb sa_outbb 0 5f
xlpre1 vddp pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=31.5 l=0.15 ad=9.1 as=9.1 pd=64 ps=64
xlpre2 vddp pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=31.5 l=0.15 ad=9.1 as=9.1 pd=64 ps=64
xlrs0 vddp rsel_n0 vddp vddp sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.1 as=8.1 pd=57 ps=57
xlrs1 vddp rsel_n1 vddp vddp sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.1 as=8.1 pd=57 ps=57
xlsaet tailf sae vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.1 as=8.1 pd=57 ps=57
xlsaep vddp sae vddp vddp sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.9 as=4.9 pd=35 ps=35
xlsaen vss sae vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.8 as=6.8 pd=48 ps=48

* slice a holds ones, slice b zeros
.ic v(xa.xr0c0.q)={vdd} v(xa.xr1c0.q)={vdd} v(xa.xr2c0.q)={vdd} v(xa.xr3c0.q)={vdd}
.ic v(xa.xr4c0.q)={vdd} v(xa.xr5c0.q)={vdd} v(xa.xr6c0.q)={vdd} v(xa.xr7c0.q)={vdd}
.ic v(xa.xr0c1.q)={vdd} v(xa.xr1c1.q)={vdd} v(xa.xr2c1.q)={vdd} v(xa.xr3c1.q)={vdd}
.ic v(xa.xr4c1.q)={vdd} v(xa.xr5c1.q)={vdd} v(xa.xr6c1.q)={vdd} v(xa.xr7c1.q)={vdd}
.ic v(xa.xr0c0.qb)=0 v(xa.xr1c0.qb)=0 v(xa.xr2c0.qb)=0 v(xa.xr3c0.qb)=0
.ic v(xa.xr4c0.qb)=0 v(xa.xr5c0.qb)=0 v(xa.xr6c0.qb)=0 v(xa.xr7c0.qb)=0
.ic v(xa.xr0c1.qb)=0 v(xa.xr1c1.qb)=0 v(xa.xr2c1.qb)=0 v(xa.xr3c1.qb)=0
.ic v(xa.xr4c1.qb)=0 v(xa.xr5c1.qb)=0 v(xa.xr6c1.qb)=0 v(xa.xr7c1.qb)=0
.ic v(xb.xr0c0.q)=0 v(xb.xr1c0.q)=0 v(xb.xr2c0.q)=0 v(xb.xr3c0.q)=0
.ic v(xb.xr4c0.q)=0 v(xb.xr5c0.q)=0 v(xb.xr6c0.q)=0 v(xb.xr7c0.q)=0
.ic v(xb.xr0c1.q)=0 v(xb.xr1c1.q)=0 v(xb.xr2c1.q)=0 v(xb.xr3c1.q)=0
.ic v(xb.xr4c1.q)=0 v(xb.xr5c1.q)=0 v(xb.xr6c1.q)=0 v(xb.xr7c1.q)=0
.ic v(xb.xr0c0.qb)={vdd} v(xb.xr1c0.qb)={vdd} v(xb.xr2c0.qb)={vdd} v(xb.xr3c0.qb)={vdd}
.ic v(xb.xr4c0.qb)={vdd} v(xb.xr5c0.qb)={vdd} v(xb.xr6c0.qb)={vdd} v(xb.xr7c0.qb)={vdd}
.ic v(xb.xr0c1.qb)={vdd} v(xb.xr1c1.qb)={vdd} v(xb.xr2c1.qb)={vdd} v(xb.xr3c1.qb)={vdd}
.ic v(xb.xr4c1.qb)={vdd} v(xb.xr5c1.qb)={vdd} v(xb.xr6c1.qb)={vdd} v(xb.xr7c1.qb)={vdd}

* gear, so that no trapezoidal ringing moves a decision near the threshold
.option method=gear
.tran 50p 216n 0 100p

.control
set wr_singlescale
set wr_vecnames
save inp inn sel_n asae sae rsel_n0 xa.xsa.st xa.xsa.sc xb.xsa.st xb.xsa.sc xa.bl0 xa.blb0 xa.bl1 xa.blb1 xb.bl0 xb.blb0 xb.bl1 xb.blb1 out0 outb0 out1 outb1 out2 outb2 out3 outb3 out4 outb4 out5 outb5 out6 outb6 out7 outb7 out8 outb8 out9 outb9 out10 outb10 out11 outb11 out12 outb12 out13 outb13 out14 outb14 out15 outb15 out16 outb16 out17 outb17 out18 outb18 out19 outb19 out20 outb20 out21 outb21 out22 outb22 out23 outb23 out24 outb24 out25 outb25 out26 outb26 out27 outb27 out28 outb28 out29 outb29 out30 outb30 out31 outb31
run
wrdata offset.txt v(inp) v(inn) v(sel_n) v(asae) v(out0) v(outb0) v(out1) v(outb1) v(out2) v(outb2) v(out3) v(outb3) v(out4) v(outb4) v(out5) v(outb5) v(out6) v(outb6) v(out7) v(outb7) v(out8) v(outb8) v(out9) v(outb9) v(out10) v(outb10) v(out11) v(outb11) v(out12) v(outb12) v(out13) v(outb13) v(out14) v(outb14) v(out15) v(outb15) v(out16) v(outb16) v(out17) v(outb17) v(out18) v(outb18) v(out19) v(outb19) v(out20) v(outb20) v(out21) v(outb21) v(out22) v(outb22) v(out23) v(outb23) v(out24) v(outb24) v(out25) v(outb25) v(out26) v(outb26) v(out27) v(outb27) v(out28) v(outb28) v(out29) v(outb29) v(out30) v(outb30) v(out31) v(outb31)
wrdata split.txt v(sae) v(xa.bl0) v(xa.blb0) v(xa.bl1) v(xa.blb1) v(xb.bl0) v(xb.blb0) v(xb.bl1) v(xb.blb1) v(rsel_n0) v(xa.xsa.st) v(xa.xsa.sc) v(xb.xsa.st) v(xb.xsa.sc)
.endc
