* ============================================================================
* decoder_slice.spice  row side of the macro and its supplies
* ============================================================================

.include ../build/control/control_rows.spice
.include ../spice/column_load.spice
.include ../build/layout/column_loads.spice
.include ../spice/precharge_write.spice

* ----------------------------------------------------------------------------
* row side of the macro
* ----------------------------------------------------------------------------
* The control's cells that drive the rows, the decoder, the replica, and the
* gates of all 16 columns on every row line and on pch_b, wen and sae.
.subckt decoder_slice clk rst_n cs we addr0 addr1 addr2 addr3 vdd vdda vss

* control and its output buffers
xcontrol clk rst_n cs we addr0 addr1 addr2 addr3 done rwl en_c wen_c we_q pch_b_c
+ addr_q0 addr_q1 addr_q2 addr_q3 vdd vss control_rows
xbuf_en en_c vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_wen wen_c vss vss vdd vdd wen sky130_fd_sc_hd__buf_8
xbuf_pch pch_b_c vss vss vdd vdd pch_b sky130_fd_sc_hd__buf_4

xdecoder addr_q0 addr_q1 addr_q2 addr_q3 en done we_q lce enm wle
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 lc11 lc12 lc13 lc14 lc15
+ lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6 lcb7 lcb8 lcb9 lcb10 lcb11 lcb12 lcb13 lcb14 lcb15
+ vdd vss decoder

xreplica wle enm we_q pch_b lce done sae sen rwl vdd vdda vss replica

* cells of 16 columns on each row
xrow0  wl0  lc0  lcb0  vdda vss row_load cells=16
xrow1  wl1  lc1  lcb1  vdda vss row_load cells=16
xrow2  wl2  lc2  lcb2  vdda vss row_load cells=16
xrow3  wl3  lc3  lcb3  vdda vss row_load cells=16
xrow4  wl4  lc4  lcb4  vdda vss row_load cells=16
xrow5  wl5  lc5  lcb5  vdda vss row_load cells=16
xrow6  wl6  lc6  lcb6  vdda vss row_load cells=16
xrow7  wl7  lc7  lcb7  vdda vss row_load cells=16
xrow8  wl8  lc8  lcb8  vdda vss row_load cells=16
xrow9  wl9  lc9  lcb9  vdda vss row_load cells=16
xrow10 wl10 lc10 lcb10 vdda vss row_load cells=16
xrow11 wl11 lc11 lcb11 vdda vss row_load cells=16
xrow12 wl12 lc12 lcb12 vdda vss row_load cells=16
xrow13 wl13 lc13 lcb13 vdda vss row_load cells=16
xrow14 wl14 lc14 lcb14 vdda vss row_load cells=16
xrow15 wl15 lc15 lcb15 vdda vss row_load cells=16
xcolumns pch_b wen sae sen vdd vdda vss column_gate_load columns=16

* wire of the 16 drawn columns, from the column's extraction
cwire_pch_b pch_b vss {16*col_wire_pch_b}
cwire_wen   wen   vss {16*col_wire_wen}
cwire_sae   sae   vss {16*col_wire_sae}
cwire_sen   sen   vss {16*col_wire_sen}
cw_wl0   wl0    vss {16*col_wire_wl}
cw_lc0   lc0    vss {16*col_wire_lc}
cw_lcb0  lcb0   vss {16*col_wire_lcb}
cw_wl1   wl1    vss {16*col_wire_wl}
cw_lc1   lc1    vss {16*col_wire_lc}
cw_lcb1  lcb1   vss {16*col_wire_lcb}
cw_wl2   wl2    vss {16*col_wire_wl}
cw_lc2   lc2    vss {16*col_wire_lc}
cw_lcb2  lcb2   vss {16*col_wire_lcb}
cw_wl3   wl3    vss {16*col_wire_wl}
cw_lc3   lc3    vss {16*col_wire_lc}
cw_lcb3  lcb3   vss {16*col_wire_lcb}
cw_wl4   wl4    vss {16*col_wire_wl}
cw_lc4   lc4    vss {16*col_wire_lc}
cw_lcb4  lcb4   vss {16*col_wire_lcb}
cw_wl5   wl5    vss {16*col_wire_wl}
cw_lc5   lc5    vss {16*col_wire_lc}
cw_lcb5  lcb5   vss {16*col_wire_lcb}
cw_wl6   wl6    vss {16*col_wire_wl}
cw_lc6   lc6    vss {16*col_wire_lc}
cw_lcb6  lcb6   vss {16*col_wire_lcb}
cw_wl7   wl7    vss {16*col_wire_wl}
cw_lc7   lc7    vss {16*col_wire_lc}
cw_lcb7  lcb7   vss {16*col_wire_lcb}
cw_wl8   wl8    vss {16*col_wire_wl}
cw_lc8   lc8    vss {16*col_wire_lc}
cw_lcb8  lcb8   vss {16*col_wire_lcb}
cw_wl9   wl9    vss {16*col_wire_wl}
cw_lc9   lc9    vss {16*col_wire_lc}
cw_lcb9  lcb9   vss {16*col_wire_lcb}
cw_wl10  wl10   vss {16*col_wire_wl}
cw_lc10  lc10   vss {16*col_wire_lc}
cw_lcb10 lcb10  vss {16*col_wire_lcb}
cw_wl11  wl11   vss {16*col_wire_wl}
cw_lc11  lc11   vss {16*col_wire_lc}
cw_lcb11 lcb11  vss {16*col_wire_lcb}
cw_wl12  wl12   vss {16*col_wire_wl}
cw_lc12  lc12   vss {16*col_wire_lc}
cw_lcb12 lcb12  vss {16*col_wire_lcb}
cw_wl13  wl13   vss {16*col_wire_wl}
cw_lc13  lc13   vss {16*col_wire_lc}
cw_lcb13 lcb13  vss {16*col_wire_lcb}
cw_wl14  wl14   vss {16*col_wire_wl}
cw_lc14  lc14   vss {16*col_wire_lc}
cw_lcb14 lcb14  vss {16*col_wire_lcb}
cw_wl15  wl15   vss {16*col_wire_wl}
cw_lc15  lc15   vss {16*col_wire_lc}
cw_lcb15 lcb15  vss {16*col_wire_lcb}

* estimated wire, as in the top level
cwire_done done vss 10f
cwire_en en vss 10f
.ends decoder_slice

* ----------------------------------------------------------------------------
* bench
* ----------------------------------------------------------------------------
* Devices whose terminals have not moved are bypassed. Over the first 20
* accesses at ss with a 20 ps step this moved no figure by more than 0.13%
* and cut the CPU time from 137 s to 123 s.
.option bypass=1

vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

xmem clk rst_n cs we addr0 addr1 addr2 addr3 vdd vdda 0 decoder_slice
