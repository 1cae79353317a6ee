function: write four words and read them back, whole macro
* ============================================================================
* function.sp  whole-macro write and read at one corner
* ============================================================================

.include ../spice/sram16x16.spice
.include stimulus/function.spice

* supplies
* The supplies ramp up from zero and the transient starts from uic, because
* the macro's operating point at sf and -40 C fell back to true gmin
* stepping and took most of a 27-minute run. Reset is held until 3 ns, so
* every register and sense latch starts where the bench expects.
vdd  vdd  0 pwl(0 0 1n {vdd})
vdda vdda 0 pwl(0 0 1n {vdd})
vdrv vdrv 0 pwl(0 0 1n {vdd})

* macro
xmem clk rst_n cs we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vdda 0 sram16x16

.control
save clk v(xmem.pch_b) v(xmem.done) v(xmem.sae)
+ v(xmem.wl0) v(xmem.wl1) v(xmem.wl2) v(xmem.wl3) v(xmem.wl4) v(xmem.wl5) v(xmem.wl6) v(xmem.wl7)
+ v(xmem.wl8) v(xmem.wl9) v(xmem.wl10) v(xmem.wl11) v(xmem.wl12) v(xmem.wl13) v(xmem.wl14) v(xmem.wl15)
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
* A 40 ps largest step moved wl_to_precharge_ps at tt from 262.0 to 255.3 ps,
* more than 1%, so the step stays at 20 ps.
tran 20p 90n uic
set wr_singlescale
set wr_vecnames
wrdata function.dat clk v(xmem.pch_b) v(xmem.done) v(xmem.sae)
+ v(xmem.wl0) v(xmem.wl1) v(xmem.wl2) v(xmem.wl3) v(xmem.wl4) v(xmem.wl5) v(xmem.wl6) v(xmem.wl7)
+ v(xmem.wl8) v(xmem.wl9) v(xmem.wl10) v(xmem.wl11) v(xmem.wl12) v(xmem.wl13) v(xmem.wl14) v(xmem.wl15)
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
.endc
.end
