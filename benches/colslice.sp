basram colslice: word 0 written with 0 and word 1 with 1, both read back, on the extracted slice alone
.include ../spice/basram_colslice.spice

* supplies
vvddp vddp 0 {vdd}
vvdda vdda 0 {vdd}
vvss vss 0 0
vhalf half 0 {vdd/2}
vtenth tenth 0 {vdd/10}

* four 8 ns cycles from 2 ns: write word 0, write word 1, read word 0, read word 1
vpre pre_s 0 pulse(0 {vdd} 2n 0.2n 0.2n 4.65n 8n)
vwl wl_s 0 pulse(0 {vdd} 2.7n 0.2n 0.2n 3.3n 8n)
vwen wen_s 0 pwl(0 0 2.4n 0 2.6n {vdd} 5.9n {vdd} 6.1n 0 10.4n 0 10.6n {vdd} 13.9n {vdd} 14.1n 0)
vws0 ws0_s 0 pwl(0 0 2.4n 0 2.6n {vdd} 5.9n {vdd} 6.1n 0)
vws1 ws1_s 0 pwl(0 0 10.4n 0 10.6n {vdd} 13.9n {vdd} 14.1n 0)
vdin din_s 0 pwl(0 0 9n 0 9.2n {vdd})
vrs0 rs0_s 0 pwl(0 {vdd} 18.4n {vdd} 18.6n 0 20.4n 0 20.6n {vdd})
vrs1 rs1_s 0 pwl(0 {vdd} 26.4n {vdd} 26.6n 0 28.4n 0 28.6n {vdd})
vsae sae_s 0 pwl(0 0 20.6n 0 20.8n {vdd} 22.6n {vdd} 22.8n 0 28.6n 0 28.8n {vdd} 30.6n {vdd} 30.8n 0)
rpre pre_s pre_n 300
rwl wl_s wl0 300
rwen wen_s wen 300
rws0 ws0_s wsel0 300
rws1 ws1_s wsel1 300
rdin din_s din 300
rrs0 rs0_s rsel_n0 300
rrs1 rs1_s rsel_n1 300
rsae sae_s sae 300
rwl1 wl1 vss 300
rwl2 wl2 vss 300
rwl3 wl3 vss 300
rwl4 wl4 vss 300
rwl5 wl5 vss 300
rwl6 wl6 vss 300
rwl7 wl7 vss 300

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen din sae sa_out sa_outb vddp vdda vss basram_colslice

* the dout latch input and its wire on each output
cout sa_out 0 5f
coutb sa_outb 0 5f

* both cells start opposite to the data written into them
.ic v(xdut.xr0c0.q)={vdd} v(xdut.xr0c0.qb)=0 v(xdut.xr0c1.q)=0 v(xdut.xr0c1.qb)={vdd}

.tran 10p 34n

.control
run

* the figure is taken on the low latch node, because at ff the PMOS mux passes enough of the
* bitline swing to flip the output inverter on that side before sae rises
meas tran sae0 when v(sae)=v(half) rise=1
meas tran low0 when v(xdut.xsa.st)=v(tenth) fall=1 td=20n
meas tran sae1 when v(sae)=v(half) rise=2
meas tran low1 when v(xdut.xsa.sc)=v(tenth) fall=1 td=28n
meas tran out0 find v(sa_out) at=22.4n
meas tran outb0 find v(sa_outb) at=22.4n
meas tran out1 find v(sa_out) at=30.4n
meas tran outb1 find v(sa_outb) at=30.4n
let half = mean(v(half))
let errors = (out0 gt half) + (outb0 lt half) + (out1 lt half) + (outb1 gt half)
let read0 = low0 - sae0
let read1 = low1 - sae1
let decide_ps = ((read0 gt read1) * read0 + (read0 le read1) * read1) * 1e12
print decide_ps errors
.endc
.end
