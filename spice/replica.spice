* ============================================================================
* replica.spice  replica bitline timer, write timer and sae driver
* ============================================================================

.subckt replica en we_q pch_b done sae rwl vdd vdda vss

* ----------------------------------------------------------------------------
* replica wordline
* ----------------------------------------------------------------------------
xdelay en en_eff vdd vss en_delay
xrow   vdd en_eff done vss rwl rlc rlcb vdd vss row_stage

* en_eff here drives one row stage, so the en gates of the other 15 rows
* (xm4, xm13, xm25 and xm6, xm17, xm29 of each row_stage) are copied as
* gate loads to give rwl the timing of a data row. They must follow any
* change to those widths.
xen_p  vdd en_eff vdd vdd sky130_fd_pr__pfet_01v8 w=52.5 l=0.15 ad=15.2 as=15.2 pd=105.6 ps=105.6   $ 15 rows of 3.5 um
xen_n  vss en_eff vss vss sky130_fd_pr__nfet_01v8 w=202.5 l=0.15 ad=58.7 as=58.7 pd=405.6 ps=405.6 $ 15 rows of 13.5 um
cwire_en en_eff vss 10f   $ estimated wire, 16 rows

* rwl load: two replica cells, 14 access gates as wide as the cell's, row wire
xdummy0  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummy1  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummy2  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummy3  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummy4  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummy5  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummy6  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummy7  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummy8  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummy9  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummy10 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummy11 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummy12 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdummy13 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cwire_rwl rwl vss 20f   $ estimated wire, as a data row

* ----------------------------------------------------------------------------
* replica bitline
* ----------------------------------------------------------------------------
* Two cells hold 0 through the closed loop (qb tied high, loop gate on), so
* their current takes the same path as a data cell's read of 0. C_rbl is
* 156 fF at tt against 1.4 k C_bl / (1 - 0.25) = 142 fF for k = 2 and
* C_bl = 38 fF, both taken as a constant-current discharge from 1.6 to 1.2 V.
xcell0 rbl rwl vss vdda rq0 vdda vdda vss sram7t
xcell1 rbl rwl vss vdda rq1 vdda vdda vss sram7t

xpre  rbl pch_b vdda vdda sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four bitlines' load
xload rbl vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9   $ 124 fF, with devices and wire about 155 fF
cwire_rbl rbl vss 10f   $ estimated wire, as a bitline

xdetect rbl fired vdd vss sense_stage

* ----------------------------------------------------------------------------
* write timer
* ----------------------------------------------------------------------------
* The flop is cleared by pch_b, not by rwl, so done holds in a write until
* the access flag has cleared and the precharge is back on. Its D is we_q,
* so it stays quiet in a read. Two buf_1 bring done to 1.0 to 1.2 ns
* after rwl at ss. dlygate4sd3_1 is not used because its 0.5 um hvt pfet
* fails BSIM4's parameter check at ss and -40 C.
xwdelay0 rwl vss vss vdd vdd rwl_d0 sky130_fd_sc_hd__buf_1
xwdelay1 rwl_d0 vss vss vdd vdd rwl_late sky130_fd_sc_hd__buf_1
xwflop  rwl_late we_q pch_b vss vss vdd vdd written sky130_fd_sc_hd__dfrtp_1

* ----------------------------------------------------------------------------
* done and sae
* ----------------------------------------------------------------------------
xdone fired written we_q vss vss vdd vdd done sky130_fd_sc_hd__mux2_4   $ 17 row stages and the flag
xsae  we_q fired vss vss vdd vdd sae sky130_fd_sc_hd__and2b_4            $ 16 latch clocks and wire

.ends replica
