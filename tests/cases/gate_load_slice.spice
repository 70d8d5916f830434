* small two-level netlist for the gate-width sum of the model bench
.subckt load_inv a y vddp vss
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ one pull-up, l=9 in a comment
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends load_inv

.subckt load_slice en sel out vddp vss
xi1 en en_b vddp vss load_inv
xi2 en en_c vddp vss load_inv
xt out sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu out en_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends load_slice
