column_energy: read of 0 after a read of 1 on one column, each block on its own supply
* ============================================================================
* column_energy.sp  read energy of one column, block by block
* ============================================================================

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
* Row 5 stores 1 and row 10 stores 0, with the other 14 cells' access drains
* and the drawn column's bitline wire as the load. The sense block, the write driver, the
* precharge and the cells each draw from a supply of their own.
.subckt energy_column wl5 lc5 lcb5 wl10 lc10 lcb10 pch_b wen din sae rst_n dout
+ vdd_sense vdd_write vdda_precharge vdda_cells vss
x5  bl wl5 lc5 lcb5 q5 qb5 vdda_cells vss sram7t
x10 bl wl10 lc10 lcb10 q10 qb10 vdda_cells vss sram7t
xunselected bl vdda_cells vss column_load cells=14
cwire bl vss {col_wire_bl}
xpw bl pch_b wen din vdd_write vdda_precharge vss precharge_write
xsa bl sae pch_b rst_n dout vdd_sense vss sense
.ends energy_column

* ----------------------------------------------------------------------------
* read slice
* ----------------------------------------------------------------------------
* The macro's control and output buffers, rows 5 and 10 behind the wordline
* enable, the replica and one column, with the other rows and columns as
* their gate loads. Each control buffer has a supply of its own, so its
* figure holds the line it drives.
.subckt energy_slice clk rst_n cs we sel5 sel10 dout0
+ vdd_control vdd_en vdd_wen vdd_pch_b vdd_rows vdd_replica vdda_replica
+ vdd_sense vdd_write vdda_precharge vdda_cells vss

* control and its output buffers
xcontrol clk rst_n cs we vss done rwl en_c wen_c we_q pch_b_c din_q0 vdd_control vss control_write
xbuf_en en_c vss vss vdd_en vdd_en en sky130_fd_sc_hd__buf_2
xbuf_wen wen_c vss vss vdd_wen vdd_wen wen sky130_fd_sc_hd__buf_8
xbuf_pch pch_b_c vss vss vdd_pch_b vdd_pch_b pch_b sky130_fd_sc_hd__buf_4

* rows 5 and 10
xenable en done we_q enm wle vdd_rows vss wordline_enable
xrow5 sel5 wle lce wl5 lc5 lcb5 vdd_rows vss row_stage
xrow10 sel10 wle lce wl10 lc10 lcb10 vdd_rows vss row_stage
xother_rows wle lce vdd_rows vss row_gate_load
xrow_load5 wl5 lc5 lcb5 vdda_cells vss row_load
xrow_load10 wl10 lc10 lcb10 vdda_cells vss row_load

* replica timer, with the sae driver
xreplica wle enm we_q pch_b lce done sae rwl vdd_replica vdda_replica vss replica

* column 0 and the other columns' gates
xcol0 wl5 lc5 lcb5 wl10 lc10 lcb10 pch_b wen din_q0 sae rst_n dout0
+ vdd_sense vdd_write vdda_precharge vdda_cells vss energy_column
xcolumns pch_b wen sae vdd_control vdda_cells vss column_gate_load

* estimated wire of the decoder and control
cw_wle wle vss 10f
cw_lce lce vss 10f
cw_enm enm vss 10f
cwire_done done vss 20f
cwire_en en vss 10f

* rows 5 and 10 and the column lines in the 16 drawn columns, from the
* column's extraction
cwire_pch_b pch_b vss {16*col_wire_pch_b}
cwire_wen   wen   vss {16*col_wire_wen}
cwire_sae   sae   vss {16*col_wire_sae}
cw_wl5      wl5   vss {16*col_wire_wl}
cw_lc5      lc5   vss {16*col_wire_lc}
cw_lcb5     lcb5  vss {16*col_wire_lcb}
cw_wl10     wl10  vss {16*col_wire_wl}
cw_lc10     lc10  vss {16*col_wire_lc}
cw_lcb10    lcb10 vss {16*col_wire_lcb}
.ends energy_slice

* ----------------------------------------------------------------------------
* bench
* ----------------------------------------------------------------------------
vdd_control    vdd_control    0 {vdd}
vdd_en         vdd_en         0 {vdd}
vdd_wen        vdd_wen        0 {vdd}
vdd_pch_b      vdd_pch_b      0 {vdd}
vdd_rows       vdd_rows       0 {vdd}
vdd_replica    vdd_replica    0 {vdd}
vdda_replica   vdda_replica   0 {vdd}
vdd_sense      vdd_sense      0 {vdd}
vdd_write      vdd_write      0 {vdd}
vdda_precharge vdda_precharge 0 {vdd}
vdda_cells     vdda_cells     0 {vdd}
vdrv           vdrv           0 {vdd}

xmem clk rst_n cs we sel5 sel10 dout0
+ vdd_control vdd_en vdd_wen vdd_pch_b vdd_rows vdd_replica vdda_replica
+ vdd_sense vdd_write vdda_precharge vdda_cells 0 energy_slice

* input drivers on their own supply
* Reads at the edges of 4 and 14 ns, row 5 then row 10. The row selects
* stand for the predecoder and change 0.2 ns after each edge.
vsrc_clk src_clk 0 pwl(0 0 4n 0 4.1n {vdd} 9n {vdd} 9.1n 0 14n 0 14.1n {vdd} 19n {vdd} 19.1n 0)
xdrv_clk src_clk 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
vsrc_rst_n src_rst_n 0 pwl(0 0 1.5n 0 1.6n {vdd})
xdrv_rst_n src_rst_n 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
vsrc_cs src_cs 0 pwl(0 0 3.5n 0 3.6n {vdd})
xdrv_cs src_cs 0 0 vdrv vdrv cs sky130_fd_sc_hd__buf_2
vsrc_we src_we 0 0
xdrv_we src_we 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
vsrc_sel5 src_sel5 0 pwl(0 0 4.2n 0 4.3n {vdd} 14.2n {vdd} 14.3n 0)
xdrv_sel5 src_sel5 0 0 vdrv vdrv sel5 sky130_fd_sc_hd__buf_2
vsrc_sel10 src_sel10 0 pwl(0 0 14.2n 0 14.3n {vdd})
xdrv_sel10 src_sel10 0 0 vdrv vdrv sel10 sky130_fd_sc_hd__buf_2

* dout load: one flip-flop input and estimated wire
xload0 0 dout0 0 0 vdrv vdrv nc_q0 sky130_fd_sc_hd__dfxtp_1
cload0 dout0 0 10f

* array state at the start
.ic v(xmem.xcol0.q5)={vdd} v(xmem.xcol0.x5.qr)={vdd} v(xmem.xcol0.qb5)=0
.ic v(xmem.xcol0.q10)=0 v(xmem.xcol0.x10.qr)=0 v(xmem.xcol0.qb10)={vdd}

.control
save i(vdd_control) i(vdd_en) i(vdd_wen) i(vdd_pch_b) i(vdd_rows) i(vdd_replica) i(vdda_replica)
+ i(vdd_sense) i(vdd_write) i(vdda_precharge) i(vdda_cells) dout0
tran 20p 24n
set wr_singlescale
set wr_vecnames
wrdata column_energy.dat i(vdd_control) i(vdd_en) i(vdd_wen) i(vdd_pch_b) i(vdd_rows) i(vdd_replica) i(vdda_replica)
+ i(vdd_sense) i(vdd_write) i(vdda_precharge) i(vdda_cells) dout0
.endc
.end
