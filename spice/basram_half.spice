* basram half cell, one inverter of the 6T cell with its access device
.subckt basram_half in out bit wl vdda vss
* sizes from the Monte Carlo sweep in Bitcell Vmin sweep (sections Results at 1.5 V and Choice)
xpu out in vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, so the access device wins a write at fs 70 C (write margin 267 mV m-4s)
xpd out in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ cell ratio 1.5, the smallest that holds read SNM above 70 mV m-4s at sf and ff (122 mV at sf)
xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width and length, the smallest cell
.ends basram_half
