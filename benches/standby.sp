standby: array leakage with the periphery idle, whole macro
* ============================================================================
* standby.sp  vdda current over 256 bits, all zeros then all ones
* ============================================================================

.include ../spice/sram16x16.spice
.include stimulus/standby.spice
.param pattern=0

* supplies
* The supplies ramp up from zero and the transient starts from uic, since
* the macro's operating point under the array's .ic took 7.5 minutes a
* pattern at ff. Reset is held until the supplies are up.
vdd  vdd  0 pwl(0 0 1n {vdd})
vdda vdda 0 pwl(0 0 1n {vdd})
vdrv vdrv 0 pwl(0 0 1n {vdd})

* macro
xmem clk rst_n cs we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vdda 0 sram16x16

* The array state comes from .ic and only the idle window is simulated.
* Nodes held by leakage alone take about a microsecond to settle from the
* ramp (after 50 ns the current was 6% and 17% low), so the current is read
* over the last 0.5 us of 3 us. At ff the averages over 1.0 to 1.2 us and
* 2.0 to 2.2 us equal the figure within 0.05%, and the figure equals the
* transient from the operating point within 0.03% (0.10936 against 0.10937
* and 0.033047 against 0.033058 nA a bit), with a 20 ns largest step.
.control
save i(vdda) i(vdd)
tran 20p 3u 0 20n uic
meas tran vdda_zeros_a avg i(vdda) from=2.5u to=3u
let leak_per_bit_na = -vdda_zeros_a / 256 * 1e9
print leak_per_bit_na
alterparam pattern=1
reset
tran 20p 3u 0 20n uic
meas tran vdda_ones_a avg i(vdda) from=2.5u to=3u
let leak_per_bit_na = -vdda_ones_a / 256 * 1e9
print leak_per_bit_na
.endc
.end
