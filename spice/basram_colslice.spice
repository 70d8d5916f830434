* basram column slice
.include basram_bitcell.spice

* read mux and latch sense amplifier
.subckt basram_colslice_sa bl0 blb0 bl1 blb1 rsel_n0 rsel_n1 pre_n sae sa_out sa_outb vddp vss

* read mux, which is also the isolation switch, since ctrl opens it just before sae rises
xmr0 bl0 rsel_n0 st vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the latch follows the bitline within a few hundred ps
xmr0b blb0 rsel_n0 sc vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1 bl1 rsel_n1 st vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1b blb1 rsel_n1 sc vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense node precharge
xps st pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a few fF over half a clock
xpsb sc pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpse st pre_n sc vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch, long input pair against the kit's large threshold mismatch
xnl st sc tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.9 um2 each keeps the offset sigma near 10 mV
xnlb sc st tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl st sc vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the high side, long to match
xplb sc st vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt tail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decides in about 200 ps at ss

* output buffers
* at ff the low bitline pulls its latch node below the buffer's threshold through the read mux
* before sae, so the output on that side can rise early. It is the side the latch then decides
* for, and the dout latch takes the outputs only while sae is high.
xpo sa_out sc vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wire to the iobit
xno sa_out sc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpob sa_outb st vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnob sa_outb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends basram_colslice_sa

* cross-coupled write driver and NMOS write mux
.subckt basram_colslice_wd bl0 blb0 bl1 blb1 wsel0 wsel1 wen din vddp vss

* enable and data complements
xpiw wen_b wen vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, it loads the shared wen line
xniw wen_b wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpid din_b din vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnid din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down gates, gt = wen and not din, gc = wen and din
xpgt1 gt1 wen_b vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, wide enough to turn the driver on in 100 ps
xpgt2 gt din gt1 vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngt1 gt wen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngt2 gt din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgc1 gc1 wen_b vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgc2 gc din_b gc1 vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngc1 gc wen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngc2 gc din_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* driver, one NMOS in series with the mux to the bitline
xndt wbl gt vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 400 ohm with the mux at fs, 70 C
xndc wblb gc vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpxt wbl wblb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the far bitline high while the cell flips
xpxc wblb wbl vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write mux
xnw0 bl0 wsel0 wbl vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the driver, the pair sinks a strong pull-up at about 30 mV
xnw0b blb0 wsel0 wblb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnw1 bl1 wsel1 wbl vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnw1b blb1 wsel1 wblb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends basram_colslice_wd

.subckt basram_colslice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen din sae sa_out sa_outb vddp vdda vss

* cells, even words in column 0 and odd words in column 1
xr0c0 bl0 blb0 wl0 vdda vss basram_bitcell
xr1c0 bl0 blb0 wl1 vdda vss basram_bitcell
xr2c0 bl0 blb0 wl2 vdda vss basram_bitcell
xr3c0 bl0 blb0 wl3 vdda vss basram_bitcell
xr4c0 bl0 blb0 wl4 vdda vss basram_bitcell
xr5c0 bl0 blb0 wl5 vdda vss basram_bitcell
xr6c0 bl0 blb0 wl6 vdda vss basram_bitcell
xr7c0 bl0 blb0 wl7 vdda vss basram_bitcell
xr0c1 bl1 blb1 wl0 vdda vss basram_bitcell
xr1c1 bl1 blb1 wl1 vdda vss basram_bitcell
xr2c1 bl1 blb1 wl2 vdda vss basram_bitcell
xr3c1 bl1 blb1 wl3 vdda vss basram_bitcell
xr4c1 bl1 blb1 wl4 vdda vss basram_bitcell
xr5c1 bl1 blb1 wl5 vdda vss basram_bitcell
xr6c1 bl1 blb1 wl6 vdda vss basram_bitcell
xr7c1 bl1 blb1 wl7 vdda vss basram_bitcell

* precharge and equalize
xpp0 bl0 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ restores a full-swing bitline in under 1 ns
xpp0b blb0 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpe0 bl0 pre_n blb0 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp1 bl1 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpp1b blb1 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpe1 bl1 pre_n blb1 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bitline keepers, always on
* precharge is a short pulse after each access, so the keepers hold the bitlines at vddp through
* the idle time and bleed off what pre_n couples in as it rises, before the next wordline
xk0 bl0 vss vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 um long, weak beside the cell, and a 1 um keeper bled the pre_n step more slowly
xk0b blb0 vss vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1 bl1 vss vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1b blb1 vss vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xsa bl0 blb0 bl1 blb1 rsel_n0 rsel_n1 pre_n sae sa_out sa_outb vddp vss basram_colslice_sa
xwd bl0 blb0 bl1 blb1 wsel0 wsel1 wen din vddp vss basram_colslice_wd
.ends basram_colslice
