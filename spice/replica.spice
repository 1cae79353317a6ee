* ============================================================================
* replica.spice  replica bitline timer, write timer and sae driver
* ============================================================================

.subckt replica en we_q pch_b done sae rwl vdd vdda vss

* ----------------------------------------------------------------------------
* replica wordline
* ----------------------------------------------------------------------------
xdelay en en_eff vdd vss en_delay
xrow   vdd en_eff done vss rwl rlc rlcb vdd vss row_stage

* en_eff here drives one row stage, so the en inputs of the other 15 rows
* are copied as gate loads to give rwl the timing of a data row.
xen_p  vdd en_eff vdd vdd sky130_fd_pr__pfet_01v8 w=37.5 l=0.15 ad=10.9 as=10.9 pd=75.6 ps=75.6 $ 15 rows, xm4 and xm12
xen_n  vss en_eff vss vss sky130_fd_pr__nfet_01v8 w=67.5 l=0.15 ad=19.6 as=19.6 pd=135.6 ps=135.6 $ 15 rows, xm6 and xm15
cwire_en en_eff vss 10f   $ estimated wire, 16 rows

* rwl load: two replica cells, 14 access gates, row wire
xdummy0  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy1  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy2  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy3  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy4  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy5  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy6  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy7  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy8  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy9  vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy10 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy11 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy12 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy13 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire_rwl rwl vss 15f   $ estimated wire, as a row

* ----------------------------------------------------------------------------
* replica bitline
* ----------------------------------------------------------------------------
* Two cells hold 0 through the closed loop (qb tied high, loop gate on), so
* their current takes the same path as a data cell's read of 0. The bitline
* load is C_rbl = 100 fF against 1.4 k C_bl / (1 - 0.25) = 93 fF for
* k = 2 and C_bl = 25 fF.
xcell0 rbl rwl vss vdda rq0 vdda vdda vss sram7t
xcell1 rbl rwl vss vdda rq1 vdda vdda vss sram7t

xpre  rbl pch_b vdda vdda sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four bitlines' load
xload rbl vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3   $ 79 fF, with devices and wire 100 fF
cwire_rbl rbl vss 10f   $ estimated wire, as a bitline

xdetect rbl fired vdd vss sense_stage

* ----------------------------------------------------------------------------
* write timer
* ----------------------------------------------------------------------------
* The flop is cleared by pch_b, not by rwl, so done holds in a write until
* the access flag has cleared and the precharge is back on. Its D is we_q,
* so it stays quiet in a read.
xwdelay rwl vss vss vdd vdd rwl_late sky130_fd_sc_hd__dlygate4sd3_1
xwflop  rwl_late we_q pch_b vss vss vdd vdd written sky130_fd_sc_hd__dfrtp_1

* ----------------------------------------------------------------------------
* done and sae
* ----------------------------------------------------------------------------
xdone fired written we_q vss vss vdd vdd done sky130_fd_sc_hd__mux2_4   $ 17 row stages and the flag
xsae  we_q fired vss vss vdd vdd sae sky130_fd_sc_hd__and2b_4            $ 16 latch clocks and wire

.ends replica
