* ============================================================================
* column.spice  16 cells on one bitline, precharge, write and sense
* ============================================================================

* The bitline's and the lines' wire comes from the drawn column's extraction,
* so the schematic carries none.
.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 lc11 lc12 lc13 lc14 lc15
+ lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6 lcb7 lcb8 lcb9 lcb10 lcb11 lcb12 lcb13 lcb14 lcb15
+ pch_b wen din sae sen rst_n dout vdd vdda vss

* cells
x0  bl wl0  lc0  lcb0  q0  qb0  vdda vss sram7t
x1  bl wl1  lc1  lcb1  q1  qb1  vdda vss sram7t
x2  bl wl2  lc2  lcb2  q2  qb2  vdda vss sram7t
x3  bl wl3  lc3  lcb3  q3  qb3  vdda vss sram7t
x4  bl wl4  lc4  lcb4  q4  qb4  vdda vss sram7t
x5  bl wl5  lc5  lcb5  q5  qb5  vdda vss sram7t
x6  bl wl6  lc6  lcb6  q6  qb6  vdda vss sram7t
x7  bl wl7  lc7  lcb7  q7  qb7  vdda vss sram7t
x8  bl wl8  lc8  lcb8  q8  qb8  vdda vss sram7t
x9  bl wl9  lc9  lcb9  q9  qb9  vdda vss sram7t
x10 bl wl10 lc10 lcb10 q10 qb10 vdda vss sram7t
x11 bl wl11 lc11 lcb11 q11 qb11 vdda vss sram7t
x12 bl wl12 lc12 lcb12 q12 qb12 vdda vss sram7t
x13 bl wl13 lc13 lcb13 q13 qb13 vdda vss sram7t
x14 bl wl14 lc14 lcb14 q14 qb14 vdda vss sram7t
x15 bl wl15 lc15 lcb15 q15 qb15 vdda vss sram7t

* periphery
xpw   bl pch_b wen din vdd vdda vss precharge_write
xsa   bl sae sen rst_n dout vdd vdda vss sense

.ends column
