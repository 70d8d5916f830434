basram ctrl: clock to sae in a read, on the control block alone
.include ../spice/basram_ctrl.spice

* supplies
vvddp vddp 0 {vdd}
vvss vss 0 0

* clock rising at 2 ns and 22 ns with 100 ps edges through 200 ohm, as in the access bench, a read
* of word 0 at both edges
vclk clk_s 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 20n)
rclk clk_s clk 200
vce ce 0 {vdd}
vwe we 0 0
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
vready ready 0 {vdd}

xdut clk ce we a0 a1 a2 a3 ready ra1 ra2 ra3 wl_en pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen sae dclk vddp vss basram_ctrl

* gates of the 16 slices, the 16 iobits and the rowdec, each kind summed into one device
xlpre vddp pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.9 as=20.9 pd=144.6 ps=144.6
xlrs0 vddp rsel_n0 vddp vddp sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6
xlrs1 vddp rsel_n1 vddp vddp sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6
xlws0 vss wsel0 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 ad=55.7 as=55.7 pd=384.6 ps=384.6
xlws1 vss wsel1 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 ad=55.7 as=55.7 pd=384.6 ps=384.6
xlwenp vddp wen vddp vddp sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.78 as=2.78 pd=19.8 ps=19.8
xlwenn vss wen vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14
xlsaet vss sae vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6
xlsaep vddp sae vddp vddp sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 ad=5.57 as=5.57 pd=39 ps=39
xlsaen vss sae vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3
xldkp vddp dclk vddp vddp sky130_fd_pr__pfet_01v8 w=16.32 l=0.15 ad=4.73 as=4.73 pd=33.2 ps=33.2
xldkn vss dclk vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
xlra1p vddp ra1 vddp vddp sky130_fd_pr__pfet_01v8 w=2.68 l=0.15 ad=0.78 as=0.78 pd=5.9 ps=5.9
xlra1n vss ra1 vss vss sky130_fd_pr__nfet_01v8 w=3.86 l=0.15 ad=1.12 as=1.12 pd=8.3 ps=8.3
xlra2p vddp ra2 vddp vddp sky130_fd_pr__pfet_01v8 w=2.68 l=0.15 ad=0.78 as=0.78 pd=5.9 ps=5.9
xlra2n vss ra2 vss vss sky130_fd_pr__nfet_01v8 w=3.86 l=0.15 ad=1.12 as=1.12 pd=8.3 ps=8.3
xlra3p vddp ra3 vddp vddp sky130_fd_pr__pfet_01v8 w=2.68 l=0.15 ad=0.78 as=0.78 pd=5.9 ps=5.9
xlra3n vss ra3 vss vss sky130_fd_pr__nfet_01v8 w=3.86 l=0.15 ad=1.12 as=1.12 pd=8.3 ps=8.3
xlwlp vddp wl_en vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlwln vss wl_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire of benches/access.sp with one more slice's share
cpre pre_n 0 98f
crs0 rsel_n0 0 32f
crs1 rsel_n1 0 37f
cws0 wsel0 0 43f
cws1 wsel1 0 44f
cwen wen 0 37f
csae sae 0 32f
cdclk dclk 0 21f
cra1 ra1 0 10f
cra2 ra2 0 10f
cra3 ra3 0 10f
cwlen wl_en 0 5f

.tran 10p 44n

.control
save clk sae wl_en pre_n vddp
run
meas tran supply find v(vddp) at=1n
let half = supply/2

* the second edge is measured, so every register and latch starts from a completed access
* a failed measure keeps its last value, so each one starts from -1 and is checked
let tclk = -1
let tsae = -1
let twl = -1
let tpre_on = -1
let tpre_off = -1
let twl_off = -1
meas tran tclk when v(clk)=$&half rise=2
meas tran tsae when v(sae)=$&half rise=1 td=21n
meas tran twl when v(wl_en)=$&half rise=1 td=21n
if twl gt 0
  meas tran twl_off when v(wl_en)=$&half fall=1 td=$&twl
end
meas tran tpre_on when v(pre_n)=$&half fall=1 td=21n
if tpre_on gt 0
  meas tran tpre_off when v(pre_n)=$&half rise=1 td=$&tpre_on
end
if (tclk lt 0) or (tsae lt tclk) or (twl lt tclk) or (twl_off lt twl) or (tpre_on lt twl) or (tpre_off lt tpre_on)
  echo "Error: clk, sae, wl_en or the precharge pulse did not cross half supply after the edge at 22 ns"
else
  let clk_sae_ps = 1e12*(tsae - tclk)
  let clk_wl_en_ps = 1e12*(twl - tclk)
  let wl_en_pulse_ps = 1e12*(twl_off - twl)
  let pre_pulse_ps = 1e12*(tpre_off - tpre_on)
  print clk_sae_ps clk_wl_en_ps wl_en_pulse_ps pre_pulse_ps
end
.endc
.end
