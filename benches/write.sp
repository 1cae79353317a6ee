write: wordline rise to restored loop, one column on the macro's own row, timer and control
* ============================================================================
* write.sp  write time of row 5, column 0, through the macro's own periphery
* ============================================================================

.include stimulus/write.spice

* ----------------------------------------------------------------------------
* slice of the macro: control, buffers, decoder, replica, column 0, and the
* gate loads of the other 15 columns on every row and shared line
* ----------------------------------------------------------------------------
.subckt write_slice clk rst_n cs we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 vdd vdda vss

xcontrol clk rst_n cs we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ done rwl en_c wen_c we_q pch_b_c
+ addr_q0 addr_q1 addr_q2 addr_q3
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ vdd vss control

xbuf_en en_c vss vss vdd vdd en sky130_fd_sc_hd__buf_4
xbuf_wen wen_c vss vss vdd vdd wen sky130_fd_sc_hd__buf_8
xbuf_pch pch_b_c vss vss vdd vdd pch_b sky130_fd_sc_hd__buf_8

xdecoder addr_q0 addr_q1 addr_q2 addr_q3 en wen done
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 lc11 lc12 lc13 lc14 lc15
+ lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6 lcb7 lcb8 lcb9 lcb10 lcb11 lcb12 lcb13 lcb14 lcb15
+ vdd vss decoder

xreplica en we_q pch_b done sae rwl vdd vdda vss replica

xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 lc11 lc12 lc13 lc14 lc15
+ lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6 lcb7 lcb8 lcb9 lcb10 lcb11 lcb12 lcb13 lcb14 lcb15
+ pch_b wen din_q0 sae rst_n dout0 vdd vdda vss column

* other 15 columns: one device of 15 gates' width on each line
xrow0 wl0 lc0 lcb0 vdda vss row_load
xrow1 wl1 lc1 lcb1 vdda vss row_load
xrow2 wl2 lc2 lcb2 vdda vss row_load
xrow3 wl3 lc3 lcb3 vdda vss row_load
xrow4 wl4 lc4 lcb4 vdda vss row_load
xrow5 wl5 lc5 lcb5 vdda vss row_load
xrow6 wl6 lc6 lcb6 vdda vss row_load
xrow7 wl7 lc7 lcb7 vdda vss row_load
xrow8 wl8 lc8 lcb8 vdda vss row_load
xrow9 wl9 lc9 lcb9 vdda vss row_load
xrow10 wl10 lc10 lcb10 vdda vss row_load
xrow11 wl11 lc11 lcb11 vdda vss row_load
xrow12 wl12 lc12 lcb12 vdda vss row_load
xrow13 wl13 lc13 lcb13 vdda vss row_load
xrow14 wl14 lc14 lcb14 vdda vss row_load
xrow15 wl15 lc15 lcb15 vdda vss row_load
xshared pch_b wen sae vdd vdda vss shared_load

* estimated wire across the columns, as in the top level
cwire_pch_b pch_b vss 20f
cwire_wen wen vss 20f
cwire_sae sae vss 20f
cwire_done done vss 10f
cwire_en en vss 10f
.ends write_slice

* 15 cells' transistors 1, 7 and 6 on wl, lc and lcb
.subckt row_load wl lc lcb vdda vss
xwl vss wl vss vss      sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=5.48 as=5.48 pd=38.4 ps=38.4       $ 15 x 1.26
xlc vdda lc vdda vdda   sky130_fd_pr__pfet_01v8 w=12.6 l=0.35 ad=3.65 as=3.65 pd=25.8 ps=25.8       $ 15 x 0.84
xlcb vss lcb vss vss    sky130_fd_pr__nfet_01v8_lvt w=31.5 l=0.15 ad=9.14 as=9.14 pd=63.6 ps=63.6   $ 15 x 2.1
.ends row_load

* 15 columns' precharge, write-driver and sense-clock gates
.subckt shared_load pch_b wen sae vdd vdda vss
xpch vdda pch_b vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.6 ps=30.6
xwen vss wen vss vss      sky130_fd_pr__nfet_01v8 w=21.3 l=0.15 ad=6.18 as=6.18 pd=43.2 ps=43.2   $ 15 x (1.0 + 0.42)
xwen_p vdd wen vdd vdd    sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.8 ps=25.8   $ 15 x 0.84
xsae vss sae vss vss      sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.6 ps=30.6
.ends shared_load

* supplies
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

xmem clk rst_n cs we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 vdd vdda 0 write_slice

.save v(xmem.wl5) v(xmem.lc5) v(xmem.lcb5) v(xmem.xcol0.q5) v(xmem.xcol0.qb5)

.control
set wr_singlescale
set wr_vecnames
tran 20p 30n
wrdata write.dat all
.endc
.end
