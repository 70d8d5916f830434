* basram power switch: periphery and array headers, retention clamp
* every pfet that is off in retention is 0.18 um long, because the 0.15 um pfet leaks about 250 times more
.subckt basram_pswitch periph_on array_on vdd vddp vdda vss

* periphery trickle leg, closes first and alone
xtrickle vddp gate_trickle vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ saturation current sets the inrush, 1.7 mA at ff
xtrickle_up gate_trickle periph_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 20 fF of gate, well under a ns
xtrickle_dn gate_trickle periph_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same

* rail sense, low once vddp is near vdd
* periph_on gates the stack, so a collapsed vddp at mid-rail draws no current in retention
xsense_p1 sense_n vddp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against the pull-down, raises the trip point
xsense_p2 sense_n periph_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds sense_n high while off
xsense_n1 sense_n vddp sense_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, so the trip point sits well above mid-rail
xsense_n2 sense_mid periph_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, in series with the weak device

xenable_p enable_main sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates only
xenable_n enable_main sense_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same

* main gate driver, slow fall and fast rise
xmain_up gate_main enable_main vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the 0.7 pF gate in a few ns at entry
xmain_dn gate_main enable_main vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the main leg closes the remaining gap over a few ns

* periphery main leg
xmain0 vddp gate_main vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.18 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 8 x 50 um: 15 ohm at ss, 1.5 V for the precharge peak
xmain1 vddp gate_main vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.18 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmain2 vddp gate_main vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.18 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmain3 vddp gate_main vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.18 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmain4 vddp gate_main vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.18 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmain5 vddp gate_main vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.18 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmain6 vddp gate_main vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.18 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmain7 vddp gate_main vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.18 ad=14.5 as=14.5 pd=100.58 ps=100.58

* array gate driver, slow fall
xarray_up gate_array array_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 80 fF of gate, shuts within a ns
xarray_dn gate_array array_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, spreads the vdda inrush over a few ns

* array header
xarray0 vdda gate_array vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 4 x 12 um: 16 cells flipping at once in a write
xarray1 vdda gate_array vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xarray2 vdda gate_array vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xarray3 vdda gate_array vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58

* retention clamp
xclamp vdd vdd vdda vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vdd less about 0.5 V at the array leakage of tt, 27 C

.ends basram_pswitch
