basram rowdec: row 0 selected, its wordline loaded as the array loads it, wl_en up and down
.include ../spice/basram_rowdec.spice

* supplies, the bitlines precharged to the supply
vvddp vddp 0 {vdd}
vvdd vdd 0 {vdd}
vvss vss 0 0
vbit bit 0 {vdd}
vhalf half 0 {vdd/2}

* row 0 addressed from the start, not isolated, wl_en high from about 1 ns to 4 ns
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
viso_n iso_n 0 {vdd}
vwle_b wle_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 4n 0 4.1n {vdd})
rwle_b wle_s wle_b 200

* wl_en from ctrl's 1.5/3 um driver
xdrive_p wl_en wle_b vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrive_n wl_en wle_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

xdut a1 a2 a3 wl_en iso_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vddp vdd vss basram_rowdec

* wl0 across the 16 slices, each section 7.42 um of 0.23 um metal1 (4.03 ohm), the 2.25 fF
* that the extracted slice gives wl0, and four access gates on precharged bitlines
rwire1 wl0 wl0_1 4.03
cwire1 wl0_1 0 2.25f
xaccess1_0 bit wl0_1 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_1 bit wl0_1 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_2 bit wl0_1 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess1_3 bit wl0_1 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire2 wl0_1 wl0_2 4.03
cwire2 wl0_2 0 2.25f
xaccess2_0 bit wl0_2 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess2_1 bit wl0_2 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess2_2 bit wl0_2 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess2_3 bit wl0_2 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire3 wl0_2 wl0_3 4.03
cwire3 wl0_3 0 2.25f
xaccess3_0 bit wl0_3 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess3_1 bit wl0_3 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess3_2 bit wl0_3 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess3_3 bit wl0_3 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire4 wl0_3 wl0_4 4.03
cwire4 wl0_4 0 2.25f
xaccess4_0 bit wl0_4 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess4_1 bit wl0_4 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess4_2 bit wl0_4 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess4_3 bit wl0_4 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire5 wl0_4 wl0_5 4.03
cwire5 wl0_5 0 2.25f
xaccess5_0 bit wl0_5 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess5_1 bit wl0_5 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess5_2 bit wl0_5 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess5_3 bit wl0_5 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire6 wl0_5 wl0_6 4.03
cwire6 wl0_6 0 2.25f
xaccess6_0 bit wl0_6 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess6_1 bit wl0_6 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess6_2 bit wl0_6 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess6_3 bit wl0_6 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire7 wl0_6 wl0_7 4.03
cwire7 wl0_7 0 2.25f
xaccess7_0 bit wl0_7 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess7_1 bit wl0_7 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess7_2 bit wl0_7 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess7_3 bit wl0_7 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire8 wl0_7 wl0_8 4.03
cwire8 wl0_8 0 2.25f
xaccess8_0 bit wl0_8 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess8_1 bit wl0_8 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess8_2 bit wl0_8 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess8_3 bit wl0_8 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire9 wl0_8 wl0_9 4.03
cwire9 wl0_9 0 2.25f
xaccess9_0 bit wl0_9 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess9_1 bit wl0_9 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess9_2 bit wl0_9 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess9_3 bit wl0_9 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire10 wl0_9 wl0_10 4.03
cwire10 wl0_10 0 2.25f
xaccess10_0 bit wl0_10 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess10_1 bit wl0_10 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess10_2 bit wl0_10 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess10_3 bit wl0_10 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire11 wl0_10 wl0_11 4.03
cwire11 wl0_11 0 2.25f
xaccess11_0 bit wl0_11 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess11_1 bit wl0_11 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess11_2 bit wl0_11 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess11_3 bit wl0_11 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire12 wl0_11 wl0_12 4.03
cwire12 wl0_12 0 2.25f
xaccess12_0 bit wl0_12 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess12_1 bit wl0_12 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess12_2 bit wl0_12 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess12_3 bit wl0_12 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire13 wl0_12 wl0_13 4.03
cwire13 wl0_13 0 2.25f
xaccess13_0 bit wl0_13 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess13_1 bit wl0_13 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess13_2 bit wl0_13 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess13_3 bit wl0_13 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire14 wl0_13 wl0_14 4.03
cwire14 wl0_14 0 2.25f
xaccess14_0 bit wl0_14 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess14_1 bit wl0_14 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess14_2 bit wl0_14 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess14_3 bit wl0_14 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire15 wl0_14 wl0_15 4.03
cwire15 wl0_15 0 2.25f
xaccess15_0 bit wl0_15 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess15_1 bit wl0_15 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess15_2 bit wl0_15 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess15_3 bit wl0_15 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rwire16 wl0_15 wl0_16 4.03
cwire16 wl0_16 0 2.25f
xaccess16_0 bit wl0_16 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess16_1 bit wl0_16 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess16_2 bit wl0_16 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess16_3 bit wl0_16 bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the other rows stay low, each with about the wire and access gates of a row lumped
cwl1 wl1 0 60f
cwl2 wl2 0 60f
cwl3 wl3 0 60f
cwl4 wl4 0 60f
cwl5 wl5 0 60f
cwl6 wl6 0 60f
cwl7 wl7 0 60f

.tran 1p 6n

.control
save half wl_en wl0 wl0_16 wl1 wl7
run
meas tran enable_rise when v(wl_en)=v(half) rise=1
meas tran far_rise when v(wl0_16)=v(half) rise=1
meas tran enable_fall when v(wl_en)=v(half) fall=1
meas tran far_fall when v(wl0_16)=v(half) fall=1
meas tran next_max max v(wl1) from=0 to=6n
meas tran top_max max v(wl7) from=0 to=6n
let rise_ps = (far_rise - enable_rise) * 1e12
let fall_ps = (far_fall - enable_fall) * 1e12
let unselected_mv = ((next_max gt top_max) * next_max + (next_max le top_max) * top_max) * 1e3
print rise_ps fall_ps unselected_mv
.endc
.end
