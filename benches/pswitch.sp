basram pswitch: vdda in retention under the leakage of the whole array
.include ../spice/basram_pswitch.spice
.include ../spice/basram_bitcell.spice

* retention, both headers off and the clamp alone feeding vdda
vsupply vdd 0 {vdd}
rperiph_on periph_on 0 1k
rarray_on array_on 0 1k
xdut periph_on array_on vdd vddp vdda 0 basram_pswitch
rperiphery vddp 0 10meg

* one row of 32 cells, wordline and bitlines low as the collapsed periphery leaves them
* only the low node of each cell is pinned, so vdda at time zero is the clamp's level under the load
.subckt array_row vdda vss
xc0 0 0 0 vdda vss basram_bitcell
xc1 0 0 0 vdda vss basram_bitcell
xc2 0 0 0 vdda vss basram_bitcell
xc3 0 0 0 vdda vss basram_bitcell
xc4 0 0 0 vdda vss basram_bitcell
xc5 0 0 0 vdda vss basram_bitcell
xc6 0 0 0 vdda vss basram_bitcell
xc7 0 0 0 vdda vss basram_bitcell
xc8 0 0 0 vdda vss basram_bitcell
xc9 0 0 0 vdda vss basram_bitcell
xc10 0 0 0 vdda vss basram_bitcell
xc11 0 0 0 vdda vss basram_bitcell
xc12 0 0 0 vdda vss basram_bitcell
xc13 0 0 0 vdda vss basram_bitcell
xc14 0 0 0 vdda vss basram_bitcell
xc15 0 0 0 vdda vss basram_bitcell
xc16 0 0 0 vdda vss basram_bitcell
xc17 0 0 0 vdda vss basram_bitcell
xc18 0 0 0 vdda vss basram_bitcell
xc19 0 0 0 vdda vss basram_bitcell
xc20 0 0 0 vdda vss basram_bitcell
xc21 0 0 0 vdda vss basram_bitcell
xc22 0 0 0 vdda vss basram_bitcell
xc23 0 0 0 vdda vss basram_bitcell
xc24 0 0 0 vdda vss basram_bitcell
xc25 0 0 0 vdda vss basram_bitcell
xc26 0 0 0 vdda vss basram_bitcell
xc27 0 0 0 vdda vss basram_bitcell
xc28 0 0 0 vdda vss basram_bitcell
xc29 0 0 0 vdda vss basram_bitcell
xc30 0 0 0 vdda vss basram_bitcell
xc31 0 0 0 vdda vss basram_bitcell
.ic v(xc0.q)=0
.ic v(xc1.qb)=0
.ic v(xc2.q)=0
.ic v(xc3.qb)=0
.ic v(xc4.q)=0
.ic v(xc5.qb)=0
.ic v(xc6.q)=0
.ic v(xc7.qb)=0
.ic v(xc8.q)=0
.ic v(xc9.qb)=0
.ic v(xc10.q)=0
.ic v(xc11.qb)=0
.ic v(xc12.q)=0
.ic v(xc13.qb)=0
.ic v(xc14.q)=0
.ic v(xc15.qb)=0
.ic v(xc16.q)=0
.ic v(xc17.qb)=0
.ic v(xc18.q)=0
.ic v(xc19.qb)=0
.ic v(xc20.q)=0
.ic v(xc21.qb)=0
.ic v(xc22.q)=0
.ic v(xc23.qb)=0
.ic v(xc24.q)=0
.ic v(xc25.qb)=0
.ic v(xc26.q)=0
.ic v(xc27.qb)=0
.ic v(xc28.q)=0
.ic v(xc29.qb)=0
.ic v(xc30.q)=0
.ic v(xc31.qb)=0
.ends array_row

* the 8 rows of the array
xrow0 vdda 0 array_row
xrow1 vdda 0 array_row
xrow2 vdda 0 array_row
xrow3 vdda 0 array_row
xrow4 vdda 0 array_row
xrow5 vdda 0 array_row
xrow6 vdda 0 array_row
xrow7 vdda 0 array_row

.tran 0.1n 20n

.control
run

* the rail must hold still once the pinned nodes are released
let start = v(vdda)[0]
let end = v(vdda)[length(v(vdda)) - 1]
let drift_mv = abs(end - start) * 1000
let low_v = v(xrow7.xc31.qb)[length(v(vdda)) - 1]
if drift_mv lt 1 and low_v lt 0.05
  let vdda_ret_mv = end * 1000
  print vdda_ret_mv drift_mv
else
  echo error: vdda drifted or a cell lost its state
end
.endc
.end
