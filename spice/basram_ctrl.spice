* basram control

* gates, minimum unless the instance says otherwise
.subckt basram_ctrl_inv a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends basram_ctrl_inv

.subckt basram_ctrl_inv_l0p35 a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends basram_ctrl_inv_l0p35

.subckt basram_ctrl_inv_wn0p5_wp1 a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends basram_ctrl_inv_wn0p5_wp1

.subckt basram_ctrl_inv_wn1p5_wp3 a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends basram_ctrl_inv_wn1p5_wp3

.subckt basram_ctrl_inv_wn1_wp2 a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends basram_ctrl_inv_wn1_wp2

.subckt basram_ctrl_inv_wn0p75_wp1p5 a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends basram_ctrl_inv_wn0p75_wp1p5

.subckt basram_ctrl_inv_wn3_wp6 a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends basram_ctrl_inv_wn3_wp6

.subckt basram_ctrl_inv_wn0p6_wp1p2 a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends basram_ctrl_inv_wn0p6_wp1p2

.subckt basram_ctrl_inv_wn6_wp12 a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends basram_ctrl_inv_wn6_wp12

.subckt basram_ctrl_inv_wn12_wp24 a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends basram_ctrl_inv_wn12_wp24

.subckt basram_ctrl_inv_l0p43 a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.43 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.43 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends basram_ctrl_inv_l0p43

.subckt basram_ctrl_inv_wn2p5_wp5 a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends basram_ctrl_inv_wn2p5_wp5

.subckt basram_ctrl_nand2 a b y vddp vss
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends basram_ctrl_nand2

.subckt basram_ctrl_nand2_wn2p4_wp1p5 a b y vddp vss
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends basram_ctrl_nand2_wn2p4_wp1p5

.subckt basram_ctrl_nand2_wn4p8_wp3 a b y vddp vss
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
.ends basram_ctrl_nand2_wn4p8_wp3

.subckt basram_ctrl_nand2_wn1_wp1 a b y vddp vss
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends basram_ctrl_nand2_wn1_wp1

.subckt basram_ctrl_nand3_wn0p84_wp0p42 a b c y vddp vss
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc y c vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends basram_ctrl_nand3_wn0p84_wp0p42

.subckt basram_ctrl_nand3 a b c y vddp vss
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpc y c vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends basram_ctrl_nand3

.subckt basram_ctrl_nor2_wn0p84_wp2p4 a b y vddp vss
xpa n1 a vddp vddp sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb y b n1 vddp sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends basram_ctrl_nor2_wn0p84_wp2p4

.subckt basram_ctrl_nor2 a b y vddp vss
xpa n1 a vddp vddp sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpb y b n1 vddp sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends basram_ctrl_nor2

* clocked inverter, on while en is high and en_b low
.subckt basram_ctrl_cinv a y en en_b vddp vss
xp1 p1 a vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xp2 y en_b p1 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 y en n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends basram_ctrl_cinv

* transmission gate
.subckt basram_ctrl_tg a y en en_b vddp vss
xn a en y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp a en_b y vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends basram_ctrl_tg

.subckt basram_ctrl_tg_w0p84 a y en en_b vddp vss
xn a en y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp a en_b y vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends basram_ctrl_tg_w0p84

* latch open while the clock is low
.subckt basram_ctrl_latch d q ckb ckd vddp vss
xtg d m ckb ckd vddp vss basram_ctrl_tg
xi m q vddp vss basram_ctrl_inv
xfb q m ckd ckb vddp vss basram_ctrl_cinv
.ends basram_ctrl_latch

* master-slave register on the rising edge, q and its complement qn
* the slave switches on ck and ckb and the master one stage later on ckb and ckd, so at the
* falling edge the slave is shut before the master opens and new data cannot race through
.subckt basram_ctrl_dff d q qn ck ckb ckd vddp vss
xtm d m ckb ckd vddp vss basram_ctrl_tg
xim m mb vddp vss basram_ctrl_inv_wn0p6_wp1p2 $ widened, so the register settles before the replica fires
xfm mb m ckd ckb vddp vss basram_ctrl_cinv
xts mb qn ck ckb vddp vss basram_ctrl_tg_w0p84 $ same
xis qn q vddp vss basram_ctrl_inv_wn0p5_wp1 $ sized for ra1 to ra3, 10 fF of wire into rowdec
xfs q qn ckb ck vddp vss basram_ctrl_cinv
.ends basram_ctrl_dff

* input buffer, long first stage adds hold margin against inputs that change 0.5 ns after the edge
.subckt basram_ctrl_ibuf a y vddp vss
xi1 a a_b vddp vss basram_ctrl_inv_l0p35 $ long, the hold margin
xi2 a_b y vddp vss basram_ctrl_inv
.ends basram_ctrl_ibuf

.subckt basram_ctrl clk ce we a0 a1 a2 a3 ready ra1 ra2 ra3 wl_en pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen sae dclk vddp vss

* clock phases for the registers
xck1 clk c1 vddp vss basram_ctrl_inv_wn0p5_wp1 $ drives the 1.5/3 um ck stage
xck2 c1 ck vddp vss basram_ctrl_inv_wn1p5_wp3 $ six registers, the latch and the replica
xck3 ck ckb vddp vss basram_ctrl_inv_wn1_wp2 $ slave side of six registers, the latch and the ckd stage
xck4 ckb ckd vddp vss basram_ctrl_inv_wn1_wp2 $ master side of six registers and the latch

* data clock, 16 din registers and the wire across the macro
xdk1 clk d1 vddp vss basram_ctrl_inv_wn0p75_wp1p5 $ drives the 3/6 um dclk stage
xdk2 d1 dclk vddp vss basram_ctrl_inv_wn3_wp6 $ about 150 fF in under 0.3 ns, the din registers count on it for hold

* input buffers
xbce ce ce_i vddp vss basram_ctrl_ibuf
xbwe we we_i vddp vss basram_ctrl_ibuf
xba0 a0 a0_i vddp vss basram_ctrl_ibuf
xba1 a1 a1_i vddp vss basram_ctrl_ibuf
xba2 a2 a2_i vddp vss basram_ctrl_ibuf
xba3 a3 a3_i vddp vss basram_ctrl_ibuf

* ready held through the high phase, so the access at the entry edge completes
xrl ready rdy_b ckb ckd vddp vss basram_ctrl_latch
xrli rdy_b rdy vddp vss basram_ctrl_inv
xacc ce_i rdy acc_d vddp vss basram_ctrl_nand2

* registers, acc_n low for an access
xface acc_d acc_n acc ck ckb ckd vddp vss basram_ctrl_dff
xfwe we_i we_q we_n ck ckb ckd vddp vss basram_ctrl_dff
xfa0 a0_i a0_q a0_n ck ckb ckd vddp vss basram_ctrl_dff
xfa1 a1_i ra1 ra1_n ck ckb ckd vddp vss basram_ctrl_dff
xfa2 a2_i ra2 ra2_n ck ckb ckd vddp vss basram_ctrl_dff
xfa3 a3_i ra3 ra3_n ck ckb ckd vddp vss basram_ctrl_dff

* decoder replica: register output, address inverter, row NAND, and four stages of margin
xrp1 ck rp1 vddp vss basram_ctrl_inv
xrp2 rp1 rp2 vddp vss basram_ctrl_inv_wn0p5_wp1 $ as the rowdec address inverter, so the replica tracks it
xrp3 rp2 rp3 vddp vss basram_ctrl_inv_wn0p5_wp1 $ same
xrp4 rp3 rp4 vddp vss basram_ctrl_inv_wn0p5_wp1 $ same
xrp5 rp4 rp5 vddp vss basram_ctrl_inv_wn0p5_wp1 $ same
xrp6 rp5 rp6 vddp vss basram_ctrl_inv_wn0p5_wp1 $ same
xrp7 rp6 rp7 vddp vss basram_ctrl_inv_wn0p5_wp1 $ same
xrp8 rp7 rp8 vddp vss basram_ctrl_inv_wn0p5_wp1 $ same
xrp9 rp8 vddp vddp rep_n vddp vss basram_ctrl_nand3_wn0p84_wp0p42 $ as the rowdec row nand

* wordline enable, ended by the stop latch once the sense chain has run
xgo acc stop_b go_n vddp vss basram_ctrl_nand2
xwe1 rep_n go_n wle_p vddp vss basram_ctrl_nor2
xwe2 wle_p wle_b vddp vss basram_ctrl_inv_wn0p5_wp1 $ drives the 1.5/3 um wl_en stage
xwe3 wle_b wl_en vddp vss basram_ctrl_inv_wn1p5_wp3 $ rowdec enable gate, selects, two chains

* write selects, column decoded from the registers ahead of wl_en to keep their load light
* the select carries the gates of 32 mux devices of 6 um and stalls while they turn on under the
* falling bitlines; with a 2.4/1.5 um nand and a 6/12 um inverter the select stood at 1.52 V when
* the wordline reached half supply at ff, 70 C, 1.95 V, res and cap high, and the bitline read
* 51 mV at the flip; doubled, the select stands at 1.88 V and the bitline reads 42 mV
xwr0 we_n a0_q wr0 vddp vss basram_ctrl_nor2_wn0p84_wp2p4 $ doubled, drives a 4.8/3 um select nand ahead of wl_en
xwr1 we_n a0_n wr1 vddp vss basram_ctrl_nor2_wn0p84_wp2p4 $ same
xws0 wl_en wr0 ws0_n vddp vss basram_ctrl_nand2_wn4p8_wp3 $ drives the 12/24 um select inverter
xws0b ws0_n wsel0 vddp vss basram_ctrl_inv_wn12_wp24 $ 32 mux gates of 6 um and the wire, about 400 fF, up before the wordline opens the cell
xws1 wl_en wr1 ws1_n vddp vss basram_ctrl_nand2_wn4p8_wp3 $ same
xws1b ws1_n wsel1 vddp vss basram_ctrl_inv_wn12_wp24 $ as wsel0
* wen is taken from the replica four stages ahead of rep_n, so the driver through the extracted
* wire has the bitline low before the wordline rises. wsel still waits for wl_en, so an early or
* glitching wen moves only the driver's own nodes.
xwe0 go_n rp5 wen_p vddp vss basram_ctrl_nor2 $ rp5 arrives last, so it takes the input at the output
xwen wen_p we_q wen_n vddp vss basram_ctrl_nand2
xwenb wen_n wen vddp vss basram_ctrl_inv_wn1p5_wp3 $ 16 slices and the wire across the macro

* sense delay chain, six long stages, sae about 3.2 ns after clk in the access bench at ss, 1.5 V
xsd1 wl_en sd1 vddp vss basram_ctrl_inv_l0p43 $ long, the chain's delay places sae
xsd2 sd1 sd2 vddp vss basram_ctrl_inv_l0p43 $ same
xsd3 sd2 sd3 vddp vss basram_ctrl_inv_l0p43 $ same
xsd4 sd3 sd4 vddp vss basram_ctrl_inv_l0p43 $ same
xsd5 sd4 sd5 vddp vss basram_ctrl_inv_l0p43 $ same
xsd6 sd5 sd6 vddp vss basram_ctrl_inv_l0p43 $ same

* stop delay, six stages past sd6
* sae drives 16 tails and 32 iobit gates and rises slowly, so a stop taken two stages past sd6
* ended wl_en before sae had crossed half supply at tt
xsd7 sd6 sd7 vddp vss basram_ctrl_inv $ minimum, a light load on the last sense stage
xsd8 sd7 sd8 vddp vss basram_ctrl_inv_l0p43 $ long, holds wl_en until sae is past half supply
xsd9 sd8 sd9 vddp vss basram_ctrl_inv_l0p43 $ same
xsd10 sd9 sd10 vddp vss basram_ctrl_inv_l0p43 $ same
xsd11 sd10 sd11 vddp vss basram_ctrl_inv_l0p43 $ same
xsd12 sd11 sd12 vddp vss basram_ctrl_inv_l0p43 $ same

* stop latch, set by sd12 and cleared while the clock is low
* a write has the same wordline window as a read
xst1 sd12 sd_end_b vddp vss basram_ctrl_inv
xst2 sd_end_b hold_n stop vddp vss basram_ctrl_nand2
xst3 stop rep_b hold_n vddp vss basram_ctrl_nand2
xst4 stop stop_b vddp vss basram_ctrl_inv
xst5 rep_n rep_b vddp vss basram_ctrl_inv

* read window, closes the mux a few stages before sae fires
xrw1 wl_en we_n sd3 rw_n vddp vss basram_ctrl_nand3
xrw2 rw_n rw vddp vss basram_ctrl_inv_wn0p5_wp1 $ both read select nands
xrs0 rw a0_n rs0 vddp vss basram_ctrl_nand2
xrs0a rs0 rs0_b vddp vss basram_ctrl_inv_wn0p5_wp1 $ drives the 1.5/3 um rsel stage
xrs0b rs0_b rsel_n0 vddp vss basram_ctrl_inv_wn1p5_wp3 $ 32 mux gates of 1 um and the wire
xrs1 rw a0_q rs1 vddp vss basram_ctrl_nand2
xrs1a rs1 rs1_b vddp vss basram_ctrl_inv_wn0p5_wp1 $ same
xrs1b rs1_b rsel_n1 vddp vss basram_ctrl_inv_wn1p5_wp3 $ as rsel_n0

* sense enable, reads only, falls straight with wl_en
xse1 sd6 wl_en we_n se1 vddp vss basram_ctrl_nand3
xse2 se1 se2 vddp vss basram_ctrl_inv
xse3 se2 se3 vddp vss basram_ctrl_inv_wn0p75_wp1p5 $ drives the 2.5/5 um sae stage
xse4 se3 sae vddp vss basram_ctrl_inv_wn2p5_wp5 $ 16 tails and 32 iobit gates, a fast edge fires every slice together

* precharge pulse once the wordline, selects and sae are down
* the pulse lasts from pq5 to pq16, and the slice's keepers hold the bitlines after it, so no
* precharge gate moves near the next rising edge to couple the bitlines above vddp
* pre_n carries 144 gates and the wire across the array, so a pulse of five stages left the
* sense nodes of the drawn slice 0.85 V short of vddp at tt; eleven stages restore them
xpq1 wl_en pq1 vddp vss basram_ctrl_inv_l0p35 $ long, sets the pulse's start and length
xpq2 pq1 pq2 vddp vss basram_ctrl_inv_l0p35 $ same
xpq3 pq2 pq3 vddp vss basram_ctrl_inv_l0p35 $ same
xpq4 pq3 pq4 vddp vss basram_ctrl_inv_l0p35 $ same
xpq5 pq4 pq5 vddp vss basram_ctrl_inv_l0p35 $ same
xpq6 pq5 pq6 vddp vss basram_ctrl_inv_l0p35 $ same
xpq7 pq6 pq7 vddp vss basram_ctrl_inv_l0p35 $ same
xpq8 pq7 pq8 vddp vss basram_ctrl_inv_l0p35 $ same
xpq9 pq8 pq9 vddp vss basram_ctrl_inv_l0p35 $ same
xpq10 pq9 pq10 vddp vss basram_ctrl_inv_l0p35 $ same
xpq11 pq10 pq11 vddp vss basram_ctrl_inv_l0p35 $ same
xpq12 pq11 pq12 vddp vss basram_ctrl_inv_l0p35 $ same
xpq13 pq12 pq13 vddp vss basram_ctrl_inv_l0p35 $ same
xpq14 pq13 pq14 vddp vss basram_ctrl_inv_l0p35 $ same
xpq15 pq14 pq15 vddp vss basram_ctrl_inv_l0p35 $ same
xpq16 pq15 pq16 vddp vss basram_ctrl_inv_l0p35 $ same
xpr1 pq16 pq5 pr_n vddp vss basram_ctrl_nand2_wn1_wp1 $ drives the wide pr2 nand
* held on while ready is low, so the sense nodes are restored after power-up and wake, when
* no access has yet ended to start a pulse
xpr2 pr_n rdy pr vddp vss basram_ctrl_nand2_wn2p4_wp1p5 $ series pair near the pull-down of the 1/2 um inverter it replaced
xpr3 pr pre_n vddp vss basram_ctrl_inv_wn3_wp6 $ 144 precharge gates
.ends basram_ctrl
