basram pin timing: access slice with every input changing tin ns after each rising clock edge
.include ../spice/basram_colslice.spice
.include access_loads.spice

* supply through 1 ohm and 1 nH, rails through the power switch
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
vvss vss 0 0
xpsw periph_on array_on vdd vddp vdda vss basram_pswitch

* sequencer outputs held awake through their drivers' resistance
rperiph_on vdd periph_on 2k
rarray_on vdd array_on 2k
rready vdd ready 2k
riso_n vdd iso_n 2k

* clock, rising at 2 ns and every 20 ns after
vclk clk_s 0 pulse(0 {vdd} 2n 0.2n 0.2n 9.8n 20n)
rclk clk_s clk 200

* the first change is fixed at 2.5 ns, every later one is tin ns after its edge
* edge 1 writes 0 to word 5, edge 2 writes 1 to word 10, edges 3 to 5 read 10, 5, 10
* tin comes from signoff sim --at and has no default here
vtin tin_level 0 {tin}
rtin tin_level 0 1k
vce ce_s 0 pwl(0 0 2.5n 0 2.7n {vdd} {(102+tin)*1e-9} {vdd} {(102.2+tin)*1e-9} 0)
vwe we_s 0 pwl(0 0 2.5n 0 2.7n {vdd} {(42+tin)*1e-9} {vdd} {(42.2+tin)*1e-9} 0)
va0 a0_s 0 pwl(0 0 2.5n 0 2.7n {vdd} {(22+tin)*1e-9} {vdd} {(22.2+tin)*1e-9} 0 {(62+tin)*1e-9} 0 {(62.2+tin)*1e-9} {vdd} {(82+tin)*1e-9} {vdd} {(82.2+tin)*1e-9} 0)
va1 a1_s 0 pwl(0 0 {(22+tin)*1e-9} 0 {(22.2+tin)*1e-9} {vdd} {(62+tin)*1e-9} {vdd} {(62.2+tin)*1e-9} 0 {(82+tin)*1e-9} 0 {(82.2+tin)*1e-9} {vdd})
va2 a2_s 0 pwl(0 0 2.5n 0 2.7n {vdd} {(22+tin)*1e-9} {vdd} {(22.2+tin)*1e-9} 0 {(62+tin)*1e-9} 0 {(62.2+tin)*1e-9} {vdd} {(82+tin)*1e-9} {vdd} {(82.2+tin)*1e-9} 0)
va3 a3_s 0 pwl(0 0 {(22+tin)*1e-9} 0 {(22.2+tin)*1e-9} {vdd} {(62+tin)*1e-9} {vdd} {(62.2+tin)*1e-9} 0 {(82+tin)*1e-9} 0 {(82.2+tin)*1e-9} {vdd})
vdin din_s 0 pwl(0 {vdd} 2.5n {vdd} 2.7n 0 {(22+tin)*1e-9} 0 {(22.2+tin)*1e-9} {vdd} {(42+tin)*1e-9} {vdd} {(42.2+tin)*1e-9} 0 {(62+tin)*1e-9} 0 {(62.2+tin)*1e-9} {vdd} {(82+tin)*1e-9} {vdd} {(82.2+tin)*1e-9} 0)
rce ce_s ce 500
rwe we_s we 500
ra0 a0_s a0 500
ra1 a1_s a1 500
ra2 a2_s a2 500
ra3 a3_s a3 500
rdin din_s din 500

* blocks
xctrl clk ce we a0 a1 a2 a3 ready ra1 ra2 ra3 wl_en pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen sae dclk vddp vss basram_ctrl
xrowdec ra1 ra2 ra3 wl_en iso_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vddp vdd vss basram_rowdec
xs wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd sae sa_out sa_outb vddp vdda vss basram_colslice
xio dclk din wd sa_out sa_outb sae iso_n dout vddp vdd vss basram_iobit

* wire of the other 15 slices, 15 times the slice's extracted wiring, and 3 to 5 fF to ctrl
cwl0 wl0 0 35f
cwl1 wl1 0 35f
cwl2 wl2 0 35f
cwl3 wl3 0 35f
cwl4 wl4 0 35f
cwl5 wl5 0 35f
cwl6 wl6 0 35f
cwl7 wl7 0 35f
cpre pre_n 0 92f
crs0 rsel_n0 0 30f
crs1 rsel_n1 0 35f
cws0 wsel0 0 40f
cws1 wsel1 0 41f
cwen wen 0 35f
csae sae 0 30f
cdclk dclk 0 20f

* rails: the other slices' extracted rail wiring, 50 fF outside the array, and the n-well
* junctions of the macro as in the top netlist
cvddp vddp 0 520f
cvdda vdda 0 665f
xwell_array0 vss vdda sky130_fd_pr__model__parasitic__diode_pd2nw area=154.3 perim=240
xwell_array1 vss vdda sky130_fd_pr__model__parasitic__diode_pd2nw area=154.3 perim=240
xwell_array2 vss vdda sky130_fd_pr__model__parasitic__diode_pd2nw area=154.3 perim=240
xwell_array3 vss vdda sky130_fd_pr__model__parasitic__diode_pd2nw area=154.3 perim=240
xwell_array4 vss vdda sky130_fd_pr__model__parasitic__diode_pd2nw area=154.3 perim=240
xwell_array5 vss vdda sky130_fd_pr__model__parasitic__diode_pd2nw area=154.3 perim=240
xwell_array6 vss vdda sky130_fd_pr__model__parasitic__diode_pd2nw area=154.3 perim=240
xwell_array7 vss vdda sky130_fd_pr__model__parasitic__diode_pd2nw area=154.3 perim=240
xwell_slices0 vss vddp sky130_fd_pr__model__parasitic__diode_pd2nw area=328.9 perim=243
xwell_slices1 vss vddp sky130_fd_pr__model__parasitic__diode_pd2nw area=1174.1 perim=257.2
xwell_rowdec_rows vss vddp sky130_fd_pr__model__parasitic__diode_pd2nw area=148 perim=168
xwell_rowdec_header vss vddp sky130_fd_pr__model__parasitic__diode_pd2nw area=13.6 perim=18
xwell_rowdec_iso vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=3.8 perim=7.8
xwell_ctrl vss vddp sky130_fd_pr__model__parasitic__diode_pd2nw area=937.6 perim=500.8
xwell_iobit_latch vss vddp sky130_fd_pr__model__parasitic__diode_pd2nw area=370.4 perim=243.7
xwell_iobit_output vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=363.3 perim=243.6
xwell_pswitch vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw area=1058.4 perim=139.3
csa sa_out 0 5f
csab sa_outb 0 5f
cdout dout 0 20f

* gates of the other 15 slices and iobits
* the bitline precharge of those slices is in access_loads.spice, so only their sense node precharge is left here
xlpre vddp pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=18.9 l=0.15 ad=5.48 as=5.48 pd=38.4 ps=38.4
xlrs0 vddp rsel_n0 vddp vddp sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=61 ps=61
xlrs1 vddp rsel_n1 vddp vddp sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=61 ps=61
xlws0a vss wsel0 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=26 as=26 pd=181 ps=181
xlws0b vddp wsel0 vddp vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=26 as=26 pd=181 ps=181
xlws1a vss wsel1 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=26 as=26 pd=181 ps=181
xlws1b vddp wsel1 vddp vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=26 as=26 pd=181 ps=181
xlwenp wenf wen vddp vddp sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.6 as=2.6 pd=19 ps=19
xlwenn wenf wen vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.8 as=1.8 pd=13.2 ps=13.2
xlsaet tailf sae vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=61 ps=61
xlsaep vddp sae vddp vddp sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.2 as=5.2 pd=37 ps=37
xlsaen vss sae vss vss sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.3 as=7.3 pd=51 ps=51
xldkp dckf dclk vddp vddp sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.6 as=2.6 pd=19 ps=19
xldkn dckf dclk vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.8 as=1.8 pd=13.2 ps=13.2
xldkt vss dclk vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.8 as=1.8 pd=13.2 ps=13.2
xldkf vddp dclk vddp vddp sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.8 as=1.8 pd=13.2 ps=13.2

* cell states, each written word starts at the opposite value
.ic v(xs.xr2c1.q)={vdd} v(xs.xr2c1.qb)=0 v(xs.xr5c0.q)=0 v(xs.xr5c0.qb)={vdd}
.ic v(xs.xr0c0.q)=0 v(xs.xr0c0.qb)={vdd} v(xs.xr0c1.q)={vdd} v(xs.xr0c1.qb)=0
.ic v(xs.xr1c0.q)={vdd} v(xs.xr1c0.qb)=0 v(xs.xr1c1.q)=0 v(xs.xr1c1.qb)={vdd}
.ic v(xs.xr2c0.q)=0 v(xs.xr2c0.qb)={vdd} v(xs.xr3c0.q)={vdd} v(xs.xr3c0.qb)=0
.ic v(xs.xr3c1.q)=0 v(xs.xr3c1.qb)={vdd} v(xs.xr4c0.q)=0 v(xs.xr4c0.qb)={vdd}
.ic v(xs.xr4c1.q)={vdd} v(xs.xr4c1.qb)=0 v(xs.xr5c1.q)={vdd} v(xs.xr5c1.qb)=0
.ic v(xs.xr6c0.q)={vdd} v(xs.xr6c0.qb)=0 v(xs.xr6c1.q)=0 v(xs.xr6c1.qb)={vdd}
.ic v(xs.xr7c0.q)=0 v(xs.xr7c0.qb)={vdd} v(xs.xr7c1.q)={vdd} v(xs.xr7c1.qb)=0

.tran 50p 125n 0 100p

.control
save supply tin_level clk dout ce we a0 a1 a2 a3 din
save xs.xr2c1.q xs.xr5c0.q xs.xr2c0.q xs.xr5c1.q
run
meas tran vsup find v(supply) at=1n
meas tran tin find v(tin_level) at=1n
let half = vsup/2

* dout 8 ns after each read edge, stored values before the edge at 122 ns
meas tran dout3 find v(dout) at=70n
meas tran dout4 find v(dout) at=90n
meas tran dout5 find v(dout) at=110n
meas tran q5 find v(xs.xr2c1.q) at=121n
meas tran q10 find v(xs.xr5c0.q) at=121n
meas tran q4 find v(xs.xr2c0.q) at=121n
meas tran q11 find v(xs.xr5c1.q) at=121n
let lo = 0.1*vsup
let hi = 0.9*vsup
let errors = (dout3 lt hi) + (dout4 gt lo) + (dout5 lt hi) + (q5 gt lo) + (q10 lt hi) + (q4 gt lo) + (q11 lt hi)

* pin crossings around the changes after edge 2 (we, din), edge 3 (addresses) and edge 5 (ce)
let after2 = 41.5e-9 + tin*1e-9
let after3 = 61.5e-9 + tin*1e-9
let after5 = 101.5e-9 + tin*1e-9
meas tran clk2 when v(clk)=$&half rise=1 td=41n
meas tran clk3 when v(clk)=$&half rise=1 td=61n
meas tran clk4 when v(clk)=$&half rise=1 td=81n
meas tran clk5 when v(clk)=$&half rise=1 td=101n
meas tran we2 when v(we)=$&half fall=1 td=$&after2
meas tran din2 when v(din)=$&half fall=1 td=$&after2
meas tran a03 when v(a0)=$&half rise=1 td=$&after3
meas tran a13 when v(a1)=$&half fall=1 td=$&after3
meas tran a23 when v(a2)=$&half rise=1 td=$&after3
meas tran a33 when v(a3)=$&half fall=1 td=$&after3
meas tran ce5 when v(ce)=$&half fall=1 td=$&after5
let last2 = max(we2, din2)
let first2 = min(we2, din2)
let last3 = max(max(a03, a13), max(a23, a33))
let first3 = min(min(a03, a13), min(a23, a33))
let setup_pin_ns = 1e9*min(clk3 - last2, clk4 - last3)
let hold_pin_ns = 1e9*min(min(first2 - clk2, first3 - clk3), ce5 - clk5)
print tin errors setup_pin_ns hold_pin_ns
.endc
