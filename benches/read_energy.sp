read_energy: one read of all zeros after a read of all ones, whole macro
* ============================================================================
* read_energy.sp  energy from vdd and vdda over the read of zeros
* ============================================================================

.include ../spice/sram16x16.spice
.include stimulus/read_energy.spice
.include ../spice/sense.spice

* supplies
* The supplies ramp up from zero and the transient starts from uic, since
* the macro's operating point under the array's .ic took most of the run.
* Reset is held until the supplies are up, so every register and sense
* latch starts where the bench expects.
vdd   vdd   0 pwl(0 0 1n {vdd})
vdda  vdda  0 pwl(0 0 1n {vdd})
vdrv  vdrv  0 pwl(0 0 1n {vdd})
vtrip vtrip 0 {vdd}

* macro
xmem clk rst_n cs we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vdda 0 sram16x16

* trip point of the sense stage, on a supply of its own
xtrip trip trip vtrip vtrip 0 sense_stage

* The array starts from .ic and the first read of ones sets every latch
* to 1, so the measured read of zeros switches all 16 of them.
.control
save i(vdd) i(vdda) trip v(xmem.wl10) v(xmem.xreplica.rbl)
save v(xmem.xcol0.bl) v(xmem.xcol1.bl) v(xmem.xcol2.bl) v(xmem.xcol3.bl) v(xmem.xcol4.bl) v(xmem.xcol5.bl) v(xmem.xcol6.bl) v(xmem.xcol7.bl)
+ v(xmem.xcol8.bl) v(xmem.xcol9.bl) v(xmem.xcol10.bl) v(xmem.xcol11.bl) v(xmem.xcol12.bl) v(xmem.xcol13.bl) v(xmem.xcol14.bl) v(xmem.xcol15.bl)
tran 20p 24n uic
set wr_singlescale
set wr_vecnames
wrdata read_energy.dat i(vdd) i(vdda) trip v(xmem.wl10) v(xmem.xreplica.rbl) v(xmem.xcol0.bl) v(xmem.xcol1.bl) v(xmem.xcol2.bl) v(xmem.xcol3.bl)
+ v(xmem.xcol4.bl) v(xmem.xcol5.bl) v(xmem.xcol6.bl) v(xmem.xcol7.bl) v(xmem.xcol8.bl) v(xmem.xcol9.bl) v(xmem.xcol10.bl) v(xmem.xcol11.bl)
+ v(xmem.xcol12.bl) v(xmem.xcol13.bl) v(xmem.xcol14.bl) v(xmem.xcol15.bl)
.endc
.end
