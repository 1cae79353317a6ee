read_margin: sense trip margins and dout under load, read slice
* ============================================================================
* read_margin.sp  reads of 1 and 0 from row 5, column 0, read slice
* ============================================================================

.include stimulus/read_margin.spice
.include ../build/control/control_write.spice
.include ../spice/row_driver.spice
.include ../spice/row_load.spice
.include ../spice/column_load.spice
.include ../build/layout/column_loads.spice
.include ../spice/precharge_write.spice
.include ../spice/sense.spice

* ----------------------------------------------------------------------------
* data column
* ----------------------------------------------------------------------------
* Row 5's cell on its bitline, with the other 15 cells' access drains and
* the drawn column's bitline wire as the load. Node names follow the
* column's, so the stimulus reaches the cell as it would in the macro.
.subckt read_column wl5 lc5 lcb5 pch_b wen din sae sen rst_n dout vdd vdda vss
x5  bl wl5 lc5 lcb5 q5 qb5 vdda vss sram7t
xunselected bl vdda vss column_load cells=15
cwire bl vss {col_wire_bl}
xpw bl pch_b wen din vdd vdda vss precharge_write
xsa bl sae sen rst_n dout vdd vdda vss sense
.ends read_column

* ----------------------------------------------------------------------------
* read slice
* ----------------------------------------------------------------------------
* The macro's control, row 5's stage behind the wordline enable, the
* replica and column 0. Other rows and columns are their gate loads.
.subckt read_slice clk rst_n cs we din0 dout0 vdd vdda vss

* control and its output buffers
xcontrol clk rst_n cs we din0 done rwl en_c wen_c we_q pch_b_c din_q0 vdd vss control_write
xbuf_en en_c vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_wen wen_c vss vss vdd vdd wen sky130_fd_sc_hd__buf_8
xbuf_pch pch_b_c vss vss vdd vdd pch_b sky130_fd_sc_hd__buf_4

* decoder row 5, its select settled high
xenable en done we_q enm wle vdd vss wordline_enable
xrow5 vdd wle lce wl5 lc5 lcb5 vdd vss row_stage
xother_rows wle lce vdd vss row_gate_load

* replica timer
xreplica wle enm we_q pch_b lce done sae sen rwl vdd vdda vss replica

* column 0 and the other columns' loads
xcol0 wl5 lc5 lcb5 pch_b wen din_q0 sae sen rst_n dout0 vdd vdda vss read_column
xrow_load wl5 lc5 lcb5 vdda vss row_load
xcolumns pch_b wen sae sen vdd vdda vss column_gate_load

* estimated wire of the decoder and control
cw_wle wle vss 10f
cw_lce lce vss 10f
cw_enm enm vss 10f
cwire_done done vss 20f
cwire_en en vss 10f

* row 5's and the column lines' wire in the 16 drawn columns, from the
* column's extraction
cwire_pch_b pch_b vss {16*col_wire_pch_b}
cwire_wen   wen   vss {16*col_wire_wen}
cwire_sae   sae   vss {16*col_wire_sae}
cwire_sen   sen   vss {16*col_wire_sen}
cw_wl5      wl5   vss {16*col_wire_wl}
cw_lc5      lc5   vss {16*col_wire_lc}
cw_lcb5     lcb5  vss {16*col_wire_lcb}
.ends read_slice

* ----------------------------------------------------------------------------
* bench
* ----------------------------------------------------------------------------
* vdda is 20 mV low from reset through the first read of 1, and is back at
* vdd well ahead of the read of 0.
vdd   vdd   0 {vdd}
vdda  vdda  0 pwl(0 {vdd} 2n {vdd} 3n {vdd-0.02} 10n {vdd-0.02} 11n {vdd})
vdrv  vdrv  0 {vdd}

xmem clk rst_n cs we din0 dout0 vdd vdda 0 read_slice

* dout load beyond the flip-flop input and its wire
cheavy dout0 0 50f

* trip points
* Each spare gate has its input on its output, so it sits at its trip
* voltage. In a mismatch run it draws its own sample, which has the spread
* of the gate that it copies.
xtrip trip trip vdda vdda 0 sense_stage
xnext next next vdd 0 sense_inverter

.control
save trip next v(xmem.sae) v(xmem.sen) v(xmem.xcol0.bl) v(xmem.xcol0.xsa.bl_n) v(xmem.wl5) dout0
tran 20p 53.5n
set wr_singlescale
set wr_vecnames
wrdata read_margin.dat trip next v(xmem.sae) v(xmem.sen) v(xmem.xcol0.bl) v(xmem.xcol0.xsa.bl_n) v(xmem.wl5) dout0
.endc
.end
