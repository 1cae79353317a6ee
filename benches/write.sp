write: wordline rise to restored loop, one cell on the macro's own row, timer and control
* ============================================================================
* write.sp  write time of row 5, column 0, through the macro's own periphery
* ============================================================================

.include stimulus/write.spice
.include ../build/control/control_write.spice
.include ../spice/row_driver.spice
.include ../spice/column_load.spice
.include ../build/layout/column_loads.spice
.include ../spice/precharge_write.spice
.include ../spice/sense.spice

* ----------------------------------------------------------------------------
* column 0 with one cell
* ----------------------------------------------------------------------------
* The parts of the column subcircuit, with the 15 idle cells and the drawn
* column's bitline wire as the bitline load, so that the sample runs stay
* short.
.subckt write_column wl lc lcb pch_b wen din sae sen rst_n dout vdd vdda vss
x5     bl wl lc lcb q5 qb5 vdda vss sram7t
xother bl vdda vss column_load
cwire  bl vss {col_wire_bl}
xpw    bl pch_b wen din vdd vdda vss precharge_write
xsa    bl sae sen rst_n dout vdd vdda vss sense
.ends write_column

* ----------------------------------------------------------------------------
* slice of the macro
* ----------------------------------------------------------------------------
* Row 5 of the decoder behind the macro's wordline enable, the replica with
* its write timer, and column 0. The 15 other rows are idle, so their cells
* and the other columns are the shared load subcircuits.
.subckt write_slice clk rst_n cs we din0 dout0 vdd vdda vss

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

* column 0, row 5's cell with the bitline share of the other 15
xcol0 wl5 lc5 lcb5 pch_b wen din_q0 sae sen rst_n dout0 vdd vdda vss write_column

* other columns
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
.ends write_slice

* ----------------------------------------------------------------------------
* bench
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

xmem clk rst_n cs we din0 dout0 vdd vdda 0 write_slice

.save v(xmem.wl5) v(xmem.lc5) v(xmem.lcb5) v(xmem.xcol0.q5) v(xmem.xcol0.qb5) v(xmem.xcol0.x5.qr)

.control
set wr_singlescale
set wr_vecnames
* A 30 ps largest step moved t_write_ns by at most 0.39% and order_ps by at
* most 0.29% in samples 1 to 3 at ss and at sf, and took 26% fewer Newton
* iterations. At 40 ps sample 1 at sf moved 0.93%, so the step stays at 30 ps.
tran 20p 24n 0 30p
wrdata write.dat v(xmem.wl5) v(xmem.lc5) v(xmem.lcb5) v(xmem.xcol0.q5) v(xmem.xcol0.qb5) v(xmem.xcol0.x5.qr)
.endc
.end
