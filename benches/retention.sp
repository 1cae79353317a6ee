retention: all 256 bits held through the hold supply, then read back
* ============================================================================
* retention.sp  vdda down to vhold and back, periphery idle on vdd
* ============================================================================

.include ../spice/sram16x16.spice
.include stimulus/retention.spice

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
* vdda leaves vdd at 3 ns and returns at 0.1 V/ns, with the hold from the
* end of its fall to 213 ns, at least 200 ns at every corner supply. The
* clock's first edge is at 226 ns, after vdda is back from 1.98 V.
.param ramp = {(vdd - vhold) * 10n}
vdd   vdd   0 pwl(0 0 1n {vdd})
vdda  vdda  0 pwl(0 0 1n {vdd} 3n {vdd} {3n + ramp} {vhold} 213n {vhold} {213n + ramp} {vdd})
vdrv  vdrv  0 pwl(0 0 1n {vdd})

* ----------------------------------------------------------------------------
* macro
* ----------------------------------------------------------------------------
xmem clk rst_n cs we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vdda 0 sram16x16
.save i(vdd) v(vdda) v(clk) v(xmem.done)
.save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15

* The idle hold needs no 20 ps step, so the largest step is 100 ps; design
* notes give the 20 ps run that this was checked against.
.control
set wr_singlescale
set wr_vecnames
tran 20p 245.5n 0 100p uic
wrdata retention.dat all
.endc
.end
