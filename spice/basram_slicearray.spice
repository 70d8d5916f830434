* basram slice array
.include basram_colslice.spice

.subckt basram_slicearray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 sae
+ sa_out0 sa_out1 sa_out2 sa_out3 sa_out4 sa_out5 sa_out6 sa_out7
+ sa_out8 sa_out9 sa_out10 sa_out11 sa_out12 sa_out13 sa_out14 sa_out15
+ sa_outb0 sa_outb1 sa_outb2 sa_outb3 sa_outb4 sa_outb5 sa_outb6 sa_outb7
+ sa_outb8 sa_outb9 sa_outb10 sa_outb11 sa_outb12 sa_outb13 sa_outb14 sa_outb15
+ vddp vdda vss

* slices from left to right, bit 0 first
xs0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd0 sae sa_out0 sa_outb0 vddp vdda vss basram_colslice
xs1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd1 sae sa_out1 sa_outb1 vddp vdda vss basram_colslice
xs2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd2 sae sa_out2 sa_outb2 vddp vdda vss basram_colslice
xs3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd3 sae sa_out3 sa_outb3 vddp vdda vss basram_colslice
xs4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd4 sae sa_out4 sa_outb4 vddp vdda vss basram_colslice
xs5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd5 sae sa_out5 sa_outb5 vddp vdda vss basram_colslice
xs6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd6 sae sa_out6 sa_outb6 vddp vdda vss basram_colslice
xs7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd7 sae sa_out7 sa_outb7 vddp vdda vss basram_colslice
xs8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd8 sae sa_out8 sa_outb8 vddp vdda vss basram_colslice
xs9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd9 sae sa_out9 sa_outb9 vddp vdda vss basram_colslice
xs10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd10 sae sa_out10 sa_outb10 vddp vdda vss basram_colslice
xs11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd11 sae sa_out11 sa_outb11 vddp vdda vss basram_colslice
xs12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd12 sae sa_out12 sa_outb12 vddp vdda vss basram_colslice
xs13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd13 sae sa_out13 sa_outb13 vddp vdda vss basram_colslice
xs14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd14 sae sa_out14 sa_outb14 vddp vdda vss basram_colslice
xs15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wen wd15 sae sa_out15 sa_outb15 vddp vdda vss basram_colslice

.ends basram_slicearray
