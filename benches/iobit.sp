basram iobit: a 1, a 0 and a 1 read from the sense amplifier outputs, and din written to wd, on the block alone
.include ../spice/basram_iobit.spice

* supplies
vvddp vddp 0 {vdd}
vvdd vdd 0 {vdd}
vvss vss 0 0
viso iso_n 0 {vdd}
vhalf half 0 {vdd/2}

* reads at 2, 6 and 10 ns, the outputs low while the sense nodes are precharged and one of them
* rising 100 ps after sae, as the slice's output inverters drive them
vsae sae_s 0 pulse(0 {vdd} 2n 0.1n 0.1n 1.8n 4n)
vsa sa_out 0 pwl(0 0 2.1n 0 2.2n {vdd} 4n {vdd} 4.1n 0 10.1n 0 10.2n {vdd} 12n {vdd} 12.1n 0)
vsab sa_outb 0 pwl(0 0 6.1n 0 6.2n {vdd} 8n {vdd} 8.1n 0)
rsae sae_s sae 300

* din held 2 ns on each side of the dclk edges at 3, 7 and 11 ns: 1, 0, 1
vdclk dclk_s 0 pulse(0 {vdd} 3n 0.1n 0.1n 1.9n 4n)
vdin din_s 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 9n 0 9.1n {vdd})
rdclk dclk_s dclk 300
rdin din_s din 300

xdut dclk din wd sa_out sa_outb sae iso_n dout vddp vdd vss basram_iobit

* the pin load on dout, and the slice's din gates and lane on wd
cdout dout 0 20f
cwd wd 0 5f

.tran 5p 14.5n

.control
save sae dout dclk wd half
run

meas tran sae0 when v(sae)=v(half) rise=2
meas tran out0 when v(dout)=v(half) fall=1 td=6n
meas tran sae1 when v(sae)=v(half) rise=3
meas tran out1 when v(dout)=v(half) rise=1 td=10n
meas tran clk0 when v(dclk)=v(half) rise=2
meas tran wd0 when v(wd)=v(half) fall=1 td=7n
meas tran clk1 when v(dclk)=v(half) rise=3
meas tran wd1 when v(wd)=v(half) rise=1 td=11n
meas tran dout_a find v(dout) at=5.5n
meas tran dout_b find v(dout) at=9.5n
meas tran dout_c find v(dout) at=13.5n
meas tran wd_a find v(wd) at=6.5n
meas tran wd_b find v(wd) at=10.5n
meas tran wd_c find v(wd) at=14.4n
let half = mean(v(half))
let errors = (dout_a lt half) + (dout_b gt half) + (dout_c lt half) + (wd_a lt half) + (wd_b gt half) + (wd_c lt half)
let read0 = out0 - sae0
let read1 = out1 - sae1
let write0 = wd0 - clk0
let write1 = wd1 - clk1
let read_ps = ((read0 gt read1) * read0 + (read0 le read1) * read1) * 1e12
let clk_wd_ps = ((write0 gt write1) * write0 + (write0 le write1) * write1) * 1e12
print read_ps clk_wd_ps errors
.endc
.end
