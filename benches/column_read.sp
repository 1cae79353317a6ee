column_read: wordline rise to dout fall in a read of 0, one column
* ============================================================================
* column_read.sp  read of 0 from row 5 of the column alone
* ============================================================================

* ----------------------------------------------------------------------------
* column under test
* ----------------------------------------------------------------------------
* Row 5 stores 0 and every other row 1, so only the addressed cell pulls
* on the bitline. sae is high before the wordline rises and sen follows
* pch_b, so the latch follows the sense stage: dout goes to 1 once pch_b
* enables the stage and falls when the stage's output rises. The figure is
* the column's own, with no replica or sae timing in it.
xcol 0 0 0 0 0 wl5 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ pch_b 0 0 sae pch_b rst_n dout vdd vdd 0 column

.ic v(xcol.q5)=0 v(xcol.qb5)={vdd}
.ic v(xcol.q0)={vdd}  v(xcol.qb0)=0  v(xcol.q1)={vdd}  v(xcol.qb1)=0
.ic v(xcol.q2)={vdd}  v(xcol.qb2)=0  v(xcol.q3)={vdd}  v(xcol.qb3)=0
.ic v(xcol.q4)={vdd}  v(xcol.qb4)=0  v(xcol.q6)={vdd}  v(xcol.qb6)=0
.ic v(xcol.q7)={vdd}  v(xcol.qb7)=0  v(xcol.q8)={vdd}  v(xcol.qb8)=0
.ic v(xcol.q9)={vdd}  v(xcol.qb9)=0  v(xcol.q10)={vdd} v(xcol.qb10)=0
.ic v(xcol.q11)={vdd} v(xcol.qb11)=0 v(xcol.q12)={vdd} v(xcol.qb12)=0
.ic v(xcol.q13)={vdd} v(xcol.qb13)=0 v(xcol.q14)={vdd} v(xcol.qb14)=0
.ic v(xcol.q15)={vdd} v(xcol.qb15)=0

* ----------------------------------------------------------------------------
* drivers
* ----------------------------------------------------------------------------
* Kit cells on a supply of their own, fed by 100 ps ramps. The wordline
* driver sees the row's other 15 columns as 15 times this column's gate
* and wire, which a second copy of the line cannot give, so it drives one
* column and the figure is the column's share of the read.
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}

vrst  rst_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
vpch  pch_in 0 pwl(0 0 1.0n 0 1.1n {vdd})
vsae  sae_in 0 pwl(0 0 1.5n 0 1.6n {vdd})
vwl   wl_in  0 pwl(0 0 3.0n 0 3.1n {vdd})

xbuf_rst rst_in 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xbuf_pch pch_in 0 0 vdrv vdrv pch_b sky130_fd_sc_hd__buf_4
xbuf_sae sae_in 0 0 vdrv vdrv sae   sky130_fd_sc_hd__buf_2
xbuf_wl  wl_in  0 0 vdrv vdrv wl5   sky130_fd_sc_hd__buf_4

* ----------------------------------------------------------------------------
* dout load
* ----------------------------------------------------------------------------
* A register's D input and 10 fF of wire, as at the macro's outputs.
xload clk_tie dout 0 0 vdrv vdrv load_q sky130_fd_sc_hd__dfxtp_1
vclk  clk_tie 0 0
cdout dout 0 10f

.control
tran 5p 6n
meas tran t_wl   when v(wl5)={vdd/2}  rise=1
meas tran t_dout when v(dout)={vdd/2} fall=1 from=t_wl
let wl_to_dout_ps = (t_dout - t_wl) * 1e12
print wl_to_dout_ps
.endc
.end
