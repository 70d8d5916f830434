* basram iobit array
.include basram_iobit.spice

.subckt basram_iobitarray sae dclk iso_n
+ din0 din1 din2 din3 din4 din5 din6 din7
+ din8 din9 din10 din11 din12 din13 din14 din15
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7
+ wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ sa_out0 sa_out1 sa_out2 sa_out3 sa_out4 sa_out5 sa_out6 sa_out7
+ sa_out8 sa_out9 sa_out10 sa_out11 sa_out12 sa_out13 sa_out14 sa_out15
+ sa_outb0 sa_outb1 sa_outb2 sa_outb3 sa_outb4 sa_outb5 sa_outb6 sa_outb7
+ sa_outb8 sa_outb9 sa_outb10 sa_outb11 sa_outb12 sa_outb13 sa_outb14 sa_outb15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddp vdd vss

* iobits from left to right, bit 0 first
xb0 dclk din0 wd0 sa_out0 sa_outb0 sae iso_n dout0 vddp vdd vss basram_iobit
xb1 dclk din1 wd1 sa_out1 sa_outb1 sae iso_n dout1 vddp vdd vss basram_iobit
xb2 dclk din2 wd2 sa_out2 sa_outb2 sae iso_n dout2 vddp vdd vss basram_iobit
xb3 dclk din3 wd3 sa_out3 sa_outb3 sae iso_n dout3 vddp vdd vss basram_iobit
xb4 dclk din4 wd4 sa_out4 sa_outb4 sae iso_n dout4 vddp vdd vss basram_iobit
xb5 dclk din5 wd5 sa_out5 sa_outb5 sae iso_n dout5 vddp vdd vss basram_iobit
xb6 dclk din6 wd6 sa_out6 sa_outb6 sae iso_n dout6 vddp vdd vss basram_iobit
xb7 dclk din7 wd7 sa_out7 sa_outb7 sae iso_n dout7 vddp vdd vss basram_iobit
xb8 dclk din8 wd8 sa_out8 sa_outb8 sae iso_n dout8 vddp vdd vss basram_iobit
xb9 dclk din9 wd9 sa_out9 sa_outb9 sae iso_n dout9 vddp vdd vss basram_iobit
xb10 dclk din10 wd10 sa_out10 sa_outb10 sae iso_n dout10 vddp vdd vss basram_iobit
xb11 dclk din11 wd11 sa_out11 sa_outb11 sae iso_n dout11 vddp vdd vss basram_iobit
xb12 dclk din12 wd12 sa_out12 sa_outb12 sae iso_n dout12 vddp vdd vss basram_iobit
xb13 dclk din13 wd13 sa_out13 sa_outb13 sae iso_n dout13 vddp vdd vss basram_iobit
xb14 dclk din14 wd14 sa_out14 sa_outb14 sae iso_n dout14 vddp vdd vss basram_iobit
xb15 dclk din15 wd15 sa_out15 sa_outb15 sae iso_n dout15 vddp vdd vss basram_iobit

.ends basram_iobitarray
