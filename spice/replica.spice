* ============================================================================
* replica.spice  replica bitline timer, write timer, done, sae and sen
* ============================================================================

.subckt replica wle enm we_q pch_b lce done sae sen rwl vdd vdda vss

* ----------------------------------------------------------------------------
* replica row
* ----------------------------------------------------------------------------
* The row gate sits on wle like a data row's, with its select tied high.
* The stage and its load are half a data row's, eight cells on each line
* with the two bitline cells and half the drawn row's wire. Its loop-cut
* outputs tell the timer when a data row's loop has closed.
xrow vdd wle lce row_wl rlc rlcb vdd vss row_stage_half
xrow_load row_wl rlc rlcb vdda vss row_load cells=6
xcut_load vss rlc rlcb vdda vss row_load cells=2    $ bitline cells' share on rlc and rlcb
cwire_rwl row_wl vss 10.9f
cwire_rlc rlc vss 10.9f
cwire_rlcb rlcb vss 10.9f

* ----------------------------------------------------------------------------
* replica bitline
* ----------------------------------------------------------------------------
* Two cells hold 0 through the closed loop (qb tied high, loop gate on), so
* their current takes the path of a data cell's read of 0. The rest of the
* line is a data bitline's: the drains of the cells that never turn on, a
* column's precharge device and the drawn column's wire, so rbl follows the
* data bitline over corners and extraction and falls about 1.8 times as
* fast at tt.
xcell0 rbl row_wl vss vdda rq0 vdda vdda vss sram7t
xcell1 rbl row_wl vss vdda rq1 vdda vdda vss sram7t
xunselected rbl vdda vss column_load cells=14

xpre rbl pch_b vdda vdda sky130_fd_pr__pfet_01v8  w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   $ a column's precharge
cwire_rbl rbl vss 9.86f    $ drawn column's bitline wire, col_wire_bl of its extraction

xdetect rbl fired sense_n vdda vss replica_detector

* ----------------------------------------------------------------------------
* sense enable
* ----------------------------------------------------------------------------
* sen = (row_wl | sae) & ~we_q & ~sampled. The data stages and the detector
* are enabled from the replica wordline's rise and turned off a fixed delay
* after sae's rise, once the latches have taken the read. sae keeps them on
* after row_wl has fallen. In a write, in standby and in retention sense_n is
* high, so every stage and the detector are cut off from vdda.

* sampled delay
* At fs the latch of a read of 0 settles 0.59 ns after sae, behind the
* data stage's slow rise, and sen falls 0.76 ns after sae (read slice,
* nominal). The slow devices are 0.45 um long to keep that gap.
xk1 sampling sae vdd vdd sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xk2 sampling sae vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.45 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xk3 sampled sampling vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xk4 sampled sampling vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ready = ~(we_q | sampled), settled before row_wl rises
xr1 ready we_q rp1 vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xr2 rp1 sampled vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xr3 ready we_q vss vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xr4 ready sampled vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* sense_n = ~((row_wl | sae) & ready)
xn1 sense_n ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xn2 sense_n row_wl np1 vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn3 np1 sae vdd vdd      sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xn4 sense_n row_wl nn1 vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ starts the read
xn5 sense_n sae nn1 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds only
xn6 nn1 ready vss vss    sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ starts the read

xn7 sen sense_n vdd vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 16 stage enables and wire
xn8 sen sense_n vss vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58

* ----------------------------------------------------------------------------
* precharge hold
* ----------------------------------------------------------------------------
* rwl tells the control when the precharge may return. It stays high while
* sen is, so the bitlines are not restored under a sense stage that is still
* answering: at ss, 85 C the stage's output takes about 0.8 ns after sae to
* set the latch with the bitline held near 1.0 V.
xq1 rwl_n row_wl qp1 vdd sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xq2 qp1 sen vdd vdd      sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xq3 rwl_n row_wl vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xq4 rwl_n sen vss vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xq5 rwl rwl_n vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ control's input and wire
xq6 rwl rwl_n vss vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* write timer
* ----------------------------------------------------------------------------
* Five inverters after row_wl set the time the cell is given to flip qr before
* lce falls. The 0.4 um length of their slow devices sets the time from
* row_wl's rise to lce's fall, which must outlast the slowest cell's flip of
* qr. At 0.4 um the loop closes 1.42 to 1.49 ns after wl's 50% rise over 40
* samples at ss (1.62 V, -40 C), at least 0.38 ns after the slowest sample's
* qr crosses mid-rail. Each is long-channel only on the side that switches
* as the timer runs, so the chain resets within a few gate delays once row_wl
* falls. The chain is gated by we_q, so it stays quiet in a read.
xt1 timer0 row_wl vdd vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  
xt2 timer0 we_q vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  
xt3 timer0 row_wl tn1 vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  
xt4 tn1 we_q vss vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  
xt5 timer1 timer0 vdd vdd sky130_fd_pr__pfet_01v8  w=0.42  l=0.4 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt6 timer1 timer0 vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt7 timer2 timer1 vdd vdd sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xt8 timer2 timer1 vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.4 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt9 timer3 timer2 vdd vdd sky130_fd_pr__pfet_01v8  w=0.42  l=0.4 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt10 timer3 timer2 vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt11 timer4 timer3 vdd vdd sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xt12 timer4 timer3 vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.4 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt13 timer5 timer4 vdd vdd sky130_fd_pr__pfet_01v8  w=0.42  l=0.4 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt14 timer5 timer4 vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt15 expire_b timer5 vdd vdd sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ sharp edge into the lce nand
xt16 expire_b timer5 vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  
xt17 expire expire_b vdd vdd sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  
xt18 expire expire_b vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  

* ----------------------------------------------------------------------------
* loop-cut enable
* ----------------------------------------------------------------------------
* lce = enm & we_q & ~expire & ~done. hold_n stands for ~done through the
* whole access.
xl1 lce_b enm vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  
xl2 lce_b we_q vdd vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  
xl3 lce_b expire_b vdd vdd sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ ends the write
xl4 lce_b hold_n vdd vdd sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  
xl5 lce_b enm ln1 vss    sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ enm arrives last
xl6 ln1 we_q ln2 vss     sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   
xl7 ln2 expire_b ln3 vss sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   
xl8 ln3 hold_n vss vss   sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   
xl9 lce lce_b vdd vdd    sky130_fd_pr__pfet_01v8  w=6     l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 17 loop-cut nands and wire, ahead of wle
xl10 lce lce_b vss vss   sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ ends the write

* ----------------------------------------------------------------------------
* done
* ----------------------------------------------------------------------------
* done is set by the detector in a read, and in a write once the timer has
* run out and the replica's loop-cut pair has closed. It holds until the
* precharge is back on and enm has fallen, so it cannot fall while a row is
* still being stopped. In a read the detector is turned off well before
* then, and hold_n alone keeps done high.
xd1 rlc_n rlc vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd2 rlc_n rlc vss vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* read set, rd_n = ~fired
* rd_n drives done's and sae's pull-ups, and the detector sees its inverter
* alone.
xd3 rd_n fired vdd vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd4 rd_n fired vss vss   sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ stop path

* write set, wr_n = ~(expire & rlcb & rlc_n)
xd5 wr_n expire vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd6 wr_n rlcb vdd vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd7 wr_n rlc_n vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd8 wr_n rlcb wn1 vss   sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xd9 wn1 rlc_n wn2 vss   sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xd10 wn2 expire vss vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* done = ~(rd_n & wr_n & hold_n), hold_n = ~(done & (pch_b | enm_late))
xd11 done rd_n vdd vdd   sky130_fd_pr__pfet_01v8  w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ line stop nfets, flag clear and wire; stop path
xd12 done wr_n vdd vdd   sky130_fd_pr__pfet_01v8  w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xd13 done hold_n vdd vdd sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xd14 done rd_n dn1 vss   sky130_fd_pr__nfet_01v8  w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xd15 dn1 wr_n dn2 vss    sky130_fd_pr__nfet_01v8  w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xd16 dn2 hold_n vss vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xd17 hold_n done vdd vdd sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd18 hold_n pch_b hp1 vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd19 hp1 enm_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd20 hold_n done hn1 vss sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd21 hn1 pch_b vss vss   sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd22 hn1 enm_late vss vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* enm_late trails enm by four inverters, one more pair than the lead chain
* in front of the wle nor. Holding done until it falls keeps wle from
* rising again while enm is still on its way down.
xh1 late0 enm vdd vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xh2 late0 enm vss vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xh3 late1 late0 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xh4 late1 late0 vss vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xh5 late2 late1 vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xh6 late2 late1 vss vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xh7 enm_late late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xh8 enm_late late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* sae = fired | (done & ~we_q)
* ----------------------------------------------------------------------------
* rd_n raises sae through one pfet, two gates behind the detector. hold_sae
* keeps sae high once the detector has been turned off, until done falls
* with the precharge. In a write the detector is idle and hold_sae stays
* high, so sae stays low.
xb1 we_n we_q vdd vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xb2 we_n we_q vss vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xb3 hold_sae done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xb4 hold_sae we_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xb5 hold_sae done bn1 vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xb6 bn1 we_n vss vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

xs1 sae rd_n vdd vdd     sky130_fd_pr__pfet_01v8  w=5     l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 35 fF of latch clocks and wire
xs2 sae hold_sae vdd vdd sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ hold only
xs3 sae rd_n sn1 vss     sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xs4 sn1 hold_sae vss vss sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends replica

* ----------------------------------------------------------------------------
* replica_detector  ratioed stage on the replica bitline
* ----------------------------------------------------------------------------
* The pull-down conducts only while in is two thresholds up (diode foot,
* as in the data stage), and a fixed pull-up takes out high once it lets
* go. out crosses mid-rail with rbl at 1.28 V at tt (0.75 V at sf, 1.49 V
* at ff), where rbl falls fastest. An inverter with a low-threshold
* pull-up answered only with rbl near 0.7 V at tt, since its pfet barely
* conducts 0.5 V below vdda. The pull-up draws current only from the
* enable until rbl crosses the trip. The header is on vdda, so the trip
* follows the precharge level, and en_b cuts it off whenever no read is
* being sensed. Note that xm3 cannot pull out below its foot, so with rbl
* still at vdda an enabled stage settles near 1.5 V at tt (1.45 V at sf).
* out therefore rises a fixed time after en_b falls even without cell
* current, and rbl's fall only sharpens the edge.
.subckt replica_detector in out en_b vdda vss
xm1 head en_b vdda vdda sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ switch, drops little
xm2 out vss head vdda  sky130_fd_pr__pfet_01v8   w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ load, sets the trip with xm3
xm3 out in foot vss    sky130_fd_pr__nfet_01v8   w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ pull-down against xm2
xm5 foot foot vss vss  sky130_fd_pr__nfet_01v8   w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ second threshold
xm4 out en_b vss vss   sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, idle only
.ends replica_detector
