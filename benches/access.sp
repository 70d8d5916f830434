basram access: one column slice with rowdec, ctrl and one iobit, clock to dout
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

* inputs change 0.5 ns after each rising edge
* edge 1 writes 0 to word 5, edge 2 writes 1 to word 10, edges 3 to 5 read 10, 5, 10
vce ce_s 0 pwl(0 0 2.5n 0 2.7n {vdd} 102.5n {vdd} 102.7n 0)
vwe we_s 0 pwl(0 0 2.5n 0 2.7n {vdd} 42.5n {vdd} 42.7n 0)
va0 a0_s 0 pwl(0 0 2.5n 0 2.7n {vdd} 22.5n {vdd} 22.7n 0 62.5n 0 62.7n {vdd} 82.5n {vdd} 82.7n 0)
va1 a1_s 0 pwl(0 0 22.5n 0 22.7n {vdd} 62.5n {vdd} 62.7n 0 82.5n 0 82.7n {vdd})
va2 a2_s 0 pwl(0 0 2.5n 0 2.7n {vdd} 22.5n {vdd} 22.7n 0 62.5n 0 62.7n {vdd} 82.5n {vdd} 82.7n 0)
va3 a3_s 0 pwl(0 0 22.5n 0 22.7n {vdd} 62.5n {vdd} 62.7n 0 82.5n 0 82.7n {vdd})
vdin din_s 0 pwl(0 {vdd} 2.5n {vdd} 2.7n 0 22.5n 0 22.7n {vdd} 42.5n {vdd} 42.7n 0 62.5n 0 62.7n {vdd} 82.5n {vdd} 82.7n 0)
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

.tran 50p 120n 0 100p

.control
save clk supply vdd vddp vsupply#branch dout sae wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
save xs.bl0 xs.blb0 xs.bl1 xs.blb1 xs.xsa.st xs.xsa.sc xs.xr2c1.q xs.xr5c0.q xs.xr2c0.q xs.xr5c1.q
save xctrl.acc xctrl.acc_n xctrl.we_q xctrl.we_n xctrl.a0_q xctrl.a0_n xctrl.wr0 xctrl.wr1 ra1 ra2 ra3
run
meas tran vsup find v(supply) at=1n
let half = vsup/2

* read of word 10 (1) at the edge at 62 ns, word 5 (0) at 82 ns, word 10 again at 102 ns
meas tran tcq0 trig v(clk) val=$&half td=81n rise=1 targ v(dout) val=$&half td=81n fall=1
meas tran tcq1 trig v(clk) val=$&half td=101n rise=1 targ v(dout) val=$&half td=101n rise=1
meas tran twl0 trig v(clk) val=$&half td=81n rise=1 targ v(wl2) val=$&half td=81n rise=1
meas tran twl1 trig v(clk) val=$&half td=101n rise=1 targ v(wl5) val=$&half td=101n rise=1
meas tran tsae0 trig v(clk) val=$&half td=81n rise=1 targ v(sae) val=$&half td=81n rise=1
meas tran tsae1 trig v(clk) val=$&half td=101n rise=1 targ v(sae) val=$&half td=101n rise=1

* bitlines and latch nodes as sae rises
meas tran bl_r3 find v(xs.bl0) when v(sae)=$&half td=61n rise=1
meas tran blb_r3 find v(xs.blb0) when v(sae)=$&half td=61n rise=1
meas tran bl_w5 find v(xs.bl1) when v(sae)=$&half td=81n rise=1
meas tran blb_w5 find v(xs.blb1) when v(sae)=$&half td=81n rise=1
meas tran bl_w10 find v(xs.bl0) when v(sae)=$&half td=101n rise=1
meas tran blb_w10 find v(xs.blb0) when v(sae)=$&half td=101n rise=1
meas tran st3 find v(xs.xsa.st) when v(sae)=$&half td=61n rise=1
meas tran sc3 find v(xs.xsa.sc) when v(sae)=$&half td=61n rise=1
meas tran st4 find v(xs.xsa.st) when v(sae)=$&half td=81n rise=1
meas tran sc4 find v(xs.xsa.sc) when v(sae)=$&half td=81n rise=1
meas tran st5 find v(xs.xsa.st) when v(sae)=$&half td=101n rise=1
meas tran sc5 find v(xs.xsa.sc) when v(sae)=$&half td=101n rise=1

* wordline pulse of every access, sae pulse of every read
meas tran wlp1 trig v(wl2) val=$&half td=21n rise=1 targ v(wl2) val=$&half td=21n fall=1
meas tran wlp2 trig v(wl5) val=$&half td=41n rise=1 targ v(wl5) val=$&half td=41n fall=1
meas tran wlp3 trig v(wl5) val=$&half td=61n rise=1 targ v(wl5) val=$&half td=61n fall=1
meas tran wlp4 trig v(wl2) val=$&half td=81n rise=1 targ v(wl2) val=$&half td=81n fall=1
meas tran wlp5 trig v(wl5) val=$&half td=101n rise=1 targ v(wl5) val=$&half td=101n fall=1
meas tran saep3 trig v(sae) val=$&half td=61n rise=1 targ v(sae) val=$&half td=61n fall=1
meas tran saep4 trig v(sae) val=$&half td=81n rise=1 targ v(sae) val=$&half td=81n fall=1
meas tran saep5 trig v(sae) val=$&half td=101n rise=1 targ v(sae) val=$&half td=101n fall=1

* sense nodes at the edge of each read, restored by the precharge pulse of the access before
meas tran st_edge3 find v(xs.xsa.st) at=62n
meas tran sc_edge3 find v(xs.xsa.sc) at=62n
meas tran st_edge4 find v(xs.xsa.st) at=82n
meas tran sc_edge4 find v(xs.xsa.sc) at=82n
meas tran st_edge5 find v(xs.xsa.st) at=102n
meas tran sc_edge5 find v(xs.xsa.sc) at=102n

* dout late in each read cycle, stored values at the end
meas tran dout3 find v(dout) at=80n
meas tran dout4 find v(dout) at=100n
meas tran dout5 find v(dout) at=119n
meas tran q5 find v(xs.xr2c1.q) at=119n
meas tran q10 find v(xs.xr5c0.q) at=119n
meas tran q4 find v(xs.xr2c0.q) at=119n
meas tran q11 find v(xs.xr5c1.q) at=119n

* rows that are never addressed
meas tran wlx0 max v(wl0) from=1n to=120n
meas tran wlx1 max v(wl1) from=1n to=120n
meas tran wlx3 max v(wl3) from=1n to=120n
meas tran wlx4 max v(wl4) from=1n to=120n
meas tran wlx6 max v(wl6) from=1n to=120n
meas tran wlx7 max v(wl7) from=1n to=120n

* supply
meas tran vddp_low min v(vddp) from=1n to=120n
meas tran isupply min i(vsupply) from=1n to=120n

* register outputs and the write column decode settled ahead of wl_en, at every access edge
* a failed measure keeps its last value, so each one starts from -1 and is checked
let reg_margin = 1
let edges = 0
foreach edge 21n 41n 61n 81n 101n
  let tclk = -1
  let tfall = -1
  let twlen = -1
  meas tran tclk when v(clk)=$&half rise=1 td=$edge
  meas tran tfall when v(clk)=$&half fall=1 td=$edge
  meas tran twlen when v(wl_en)=$&half rise=1 td=$edge
  if (tclk lt 0) or (tfall lt 0) or (twlen lt 0) or (twlen gt tfall)
    echo "Error: no wl_en pulse after the edge at $edge"
  else
    let tlast = -1
    foreach node xctrl.acc xctrl.acc_n xctrl.we_q xctrl.we_n xctrl.a0_q xctrl.a0_n xctrl.wr0 xctrl.wr1 ra1 ra2 ra3
      meas tran level_edge find v($node) at=$&tclk
      meas tran level_fall find v($node) at=$&tfall
      if (level_edge - half)*(level_fall - half) lt 0
        let tcross = -1
        meas tran tcross when v($node)=$&half cross=1 td=$&tclk
        if tcross lt 0
          echo "Error: $node did not cross half supply after the edge at $edge"
        end
        if tcross gt tlast
          let tlast = tcross
        end
      end
    end
    if tlast gt 0
      let edges = edges + 1
      if twlen - tlast lt reg_margin
        let reg_margin = twlen - tlast
      end
    end
  end
end
if edges ne 5
  echo "Error: registers moved at only $&edges of the 5 access edges"
end

let tcq_ns = 1e9*max(tcq0, tcq1)
let tcq0_ns = 1e9*tcq0
let tcq1_ns = 1e9*tcq1
let twl_ns = 1e9*max(twl0, twl1)
let tsae_ns = 1e9*max(tsae0, tsae1)
let reg_margin_ns = 1e9*reg_margin
let wl_pulse_ns = 1e9*max(max(max(wlp1, wlp2), max(wlp3, wlp4)), wlp5)
let sae_pulse_ns = 1e9*min(min(saep3, saep4), saep5)
let sense_min_mv = 1e3*min(min(min(st_edge3, sc_edge3), min(st_edge4, sc_edge4)), min(st_edge5, sc_edge5))
let split_mv = 1e3*min(min(bl_r3 - blb_r3, blb_w5 - bl_w5), bl_w10 - blb_w10)
let latch_split_mv = 1e3*min(min(st3 - sc3, sc4 - st4), st5 - sc5)
let wl_glitch_mv = 1e3*max(max(max(wlx0, wlx1), max(wlx3, wlx4)), max(wlx6, wlx7))
let vddp_droop_mv = 1e3*(vsup - vddp_low)
let supply_peak_ma = -1e3*isupply
let lo = 0.1*vsup
let hi = 0.9*vsup
* words 4 and 11 share rows with the written words and are only half-selected
let read_errors = (dout3 lt hi) + (dout4 gt lo) + (dout5 lt hi) + (q5 gt lo) + (q10 lt hi) + (q4 gt lo) + (q11 lt hi)
print tcq_ns tcq0_ns tcq1_ns twl_ns tsae_ns wl_pulse_ns sae_pulse_ns sense_min_mv reg_margin_ns split_mv latch_split_mv wl_glitch_mv vddp_droop_mv supply_peak_ma read_errors
.endc
