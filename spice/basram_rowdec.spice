* basram row decoder and wordline drivers

* one row: address NAND, enable NOR and a two-stage driver
.subckt basram_rowdec_row x y z en_n wl iso vddp vss

* address NAND, low when the row is addressed
xpa dec_n x vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only the rising edge, off the critical path
xpb dec_n y vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc dec_n z vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna dec_n x na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three, doubled
xnb na y nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc nb z vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* enable NOR, high when addressed and enabled
xpe1 g1 en_n vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair on the rising edge
xpe2 g dec_n g1 vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne1 g en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xne2 g dec_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* driver, fanout about 4 then 10 into 64 access gates and 50 fF of wire
xpd1 h g vddp vddp sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnd1 h g vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpd2 wl h vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2 wl h vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp for retention, gate on vdd so it holds while vddp collapses
xncl wl iso vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ outlasts the driver leakage and a power-up glitch
.ends basram_rowdec_row

.subckt basram_rowdec a1 a2 a3 wl_en iso_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vddp vdd vss

* address complements, each line loads four NANDs
xp1 a1_b a1 vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 a1_b a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 a2_b a2 vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 a2_b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 a3_b a3 vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 a3_b a3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* enable, forced off while isolated so no row can rise as vddp comes up
xpen1 en_n wl_en vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpen2 en_n iso_n vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen1 en_n wl_en nen vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falling edge starts every wordline, drives eight NORs
xnen2 nen iso_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp gate on vdd
xpiso iso iso_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xniso iso iso_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rows, a3 a2 a1 binary
xrow0 a1_b a2_b a3_b en_n wl0 iso vddp vss basram_rowdec_row
xrow1 a1 a2_b a3_b en_n wl1 iso vddp vss basram_rowdec_row
xrow2 a1_b a2 a3_b en_n wl2 iso vddp vss basram_rowdec_row
xrow3 a1 a2 a3_b en_n wl3 iso vddp vss basram_rowdec_row
xrow4 a1_b a2_b a3 en_n wl4 iso vddp vss basram_rowdec_row
xrow5 a1 a2_b a3 en_n wl5 iso vddp vss basram_rowdec_row
xrow6 a1_b a2 a3 en_n wl6 iso vddp vss basram_rowdec_row
xrow7 a1 a2 a3 en_n wl7 iso vddp vss basram_rowdec_row
.ends basram_rowdec
