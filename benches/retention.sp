retention: all 256 bits held at the hold supply, periphery idle
* ============================================================================
* retention.sp  array on vhold, periphery on vdd, both checkerboards
* ============================================================================

.include ../spice/sram16x16.spice
.include stimulus/retention.spice
.param flip=0

* supplies
* The supplies ramp up from zero and the transient starts from uic, since
* the macro's operating point under the array's .ic is slow to converge.
* vdda holds at vhold to 15 ns and is back at vdd by 16 ns, ahead of the
* idle clock edge at 18 ns. The run stops at 19 ns, after that edge, since
* the later edge at 28 ns adds a third of the CPU time and no figure.
vdd  vdd  0 pwl(0 0 1n {vdd})
vdda vdda 0 pwl(0 0 1n {vhold} 15n {vhold} 16n {vdd})
vdrv vdrv 0 pwl(0 0 1n {vdd})

* macro
xmem clk rst_n cs we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vdda 0 sram16x16
.save i(vdd) v(vdda) v(clk) v(xmem.done)

.control
set wr_singlescale
set wr_vecnames
tran 20p 19n uic
wrdata retention_0.dat all
alterparam flip=1
reset
tran 20p 19n uic
wrdata retention_1.dat all
.endc
.end
