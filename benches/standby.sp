standby: array leakage with the periphery idle, whole macro
* ============================================================================
* standby.sp  vdda current over 256 bits, all zeros then all ones
* ============================================================================

.include ../spice/sram16x16.spice
.include stimulus/standby.spice
.param pattern=0

* supplies
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

* macro
xmem clk rst_n cs we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vdda 0 sram16x16

* The array state comes from .ic and only the idle window is simulated, so
* the current is read over the last 20 ns of 50 ns, after reset has settled.
* A 0.5 ns step gives the same currents as a 20 ps step within 0.01% at ff
* (0.22458 against 0.22457 nA a bit), in half the CPU time.
.control
save i(vdda) i(vdd)
tran 0.5n 50n
meas tran vdda_zeros_a avg i(vdda) from=30n to=50n
let leak_per_bit_na = -vdda_zeros_a / 256 * 1e9
print leak_per_bit_na
alterparam pattern=1
reset
tran 0.5n 50n
meas tran vdda_ones_a avg i(vdda) from=30n to=50n
let leak_per_bit_na = -vdda_ones_a / 256 * 1e9
print leak_per_bit_na
.endc
.end
