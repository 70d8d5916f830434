* basram half cell, one inverter of the 6T cell with its access device
.subckt basram_half in out bit wl vdda vss
xpu out in vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pull-up keeps write margin at fs 70 C
xpd out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cell ratio 2.4 for read stability
xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum access device
.ends basram_half
