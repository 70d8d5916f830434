* basram data bit

.subckt basram_iobit_inv a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends basram_iobit_inv

.subckt basram_iobit_inv_l1 a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends basram_iobit_inv_l1

.subckt basram_iobit_inv_wn0p5_wp1 a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends basram_iobit_inv_wn0p5_wp1

.subckt basram_iobit_nand2 a b y vddp vss
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends basram_iobit_nand2

.subckt basram_iobit_cinv a y en en_b vddp vss
xp1 p1 a vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xp2 y en_b p1 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 y en n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends basram_iobit_cinv

.subckt basram_iobit_tg a y en en_b vddp vss
xn a en y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp a en_b y vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends basram_iobit_tg

.subckt basram_iobit dclk din wd sa_out sa_outb sae iso_n dout vddp vdd vss

* local clock phases, minimum, the master one stage behind the slave as in ctrl
xck1 dclk dckb vddp vss basram_iobit_inv
xck2 dckb dckd vddp vss basram_iobit_inv

* din register
xib1 din din_b vddp vss basram_iobit_inv_l1 $ long, holds din off the master for 0.3 ns past dckd at ss
xib2 din_b din_i vddp vss basram_iobit_inv
xtm din_i m dckb dckd vddp vss basram_iobit_tg
xim m mb vddp vss basram_iobit_inv
xfm mb m dckd dckb vddp vss basram_iobit_cinv
xts mb wd_b dclk dckb vddp vss basram_iobit_tg
xis wd_b wd vddp vss basram_iobit_inv_wn0p5_wp1 $ write driver gates and the wire into the slice
xfs wd wd_b dckb dclk vddp vss basram_iobit_cinv

* dout latch, set and reset by the sense amplifier while sae is high, minimum gates
xgs sa_out sae set_n vddp vss basram_iobit_nand2
xgr sa_outb sae rst_n vddp vss basram_iobit_nand2
xlq set_n q_b q vddp vss basram_iobit_nand2
xlb rst_n q q_b vddp vss basram_iobit_nand2

* isolation on vdd, the iso_n device at the bottom of the stack cuts a floating q
xpio o_n q vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives only the output stage
xpii o_n iso_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnio o_n q nio vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, doubled
xnii nio iso_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver, a 20 fF pin load in about 100 ps
xpo dout o_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno dout o_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends basram_iobit
