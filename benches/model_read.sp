model_read: wordline to sae and sae to dout, read slice with the drawn column
* ============================================================================
* model_read.sp  read path of the model, row 5 of drawn column 0
* ============================================================================

.include stimulus/model_read.spice
.include ../build/control/control_write.spice
.include ../spice/row_driver.spice
.include ../spice/row_load.spice
.include ../spice/column_load.spice
.include ../spice/precharge_write.spice
.include ../build/layout/column_loads.spice

* ----------------------------------------------------------------------------
* read slice
* ----------------------------------------------------------------------------
* The macro's control, row 5's stage behind the wordline enable, the replica
* and column 0 as drawn. The other rows and columns are their gate loads.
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

* column 0 with its idle rows held closed
xcol0 vss vss vss vss vss wl5 vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss lc5 vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd lcb5 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ pch_b wen din_q0 sae sen rst_n dout0 vdd vdda vss column

* other columns
xrow_load wl5 lc5 lcb5 vdda vss row_load
xcolumns pch_b wen sae sen vdd vdda vss column_gate_load

* estimated wire of the decoder and control
cw_wle wle vss 10f
cw_lce lce vss 10f
cw_enm enm vss 10f
cwire_done done vss 20f
cwire_en en vss 10f

* The drawn column carries its own share of the row and column lines, so
* the wire of the other 15 columns is added.
cwire_pch_b pch_b vss {15*col_wire_pch_b}
cwire_wen   wen   vss {15*col_wire_wen}
cwire_sae   sae   vss {15*col_wire_sae}
cwire_sen   sen   vss {15*col_wire_sen}
cw_wl5      wl5   vss {15*col_wire_wl}
cw_lc5      lc5   vss {15*col_wire_lc}
cw_lcb5     lcb5  vss {15*col_wire_lcb}
.ends read_slice

* ----------------------------------------------------------------------------
* bench
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

xmem clk rst_n cs we din0 dout0 vdd vdda 0 read_slice

.control
save clk v(xmem.wl5) v(xmem.sae) dout0
tran 20p 32n
set wr_singlescale
set wr_vecnames
wrdata model_read.dat clk v(xmem.wl5) v(xmem.sae) dout0
.endc
.end
