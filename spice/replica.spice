* ============================================================================
* replica.spice  replica bitline timer, write timer, done and sae
* ============================================================================

* ----------------------------------------------------------------------------
* sizes (um)
* ----------------------------------------------------------------------------

.subckt replica wle enm we_q pch_b lce done sae rwl vdd vdda vss

* ----------------------------------------------------------------------------
* replica row
* ----------------------------------------------------------------------------
* The row gate sits on wle like a data row's, with its select tied high.
* Its loop-cut outputs carry a row's load and tell the timer when a data
* row's loop has closed.
xrow vdd wle lce rwl rlc rlcb vdd vss row_stage
xrow_load rwl rlc rlcb vdda vss row_load
cwire_rwl rwl vss 20f    $ estimated wire, as a data row
cwire_rlc rlc vss 20f
cwire_rlcb rlcb vss 20f

* ----------------------------------------------------------------------------
* replica bitline
* ----------------------------------------------------------------------------
* Two cells hold 0 through the closed loop (qb tied high, loop gate on), so
* their current takes the path of a data cell's read of 0. C_rbl must be at
* least 1.4 k C_bl / (1 - 3 sigma_I) = 61 fF for k = 2, C_bl = 16.4 fF at ss
* and 3 sigma_I = 0.25. A 1.8 to 1.0 V ramp of rbl at ss, -40 C gives 63 fF
* with the 4.5 um capacitor (74 fF at 5 um).
xcell0 rbl rwl vss vdda rq0 vdda vdda vss sram7t
xcell1 rbl rwl vss vdda rq1 vdda vdda vss sram7t

xpre rbl pch_b vdda vdda sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ restores rbl within the idle half cycle
xload rbl vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4   $ with devices and wire, C_rbl
cwire_rbl rbl vss 10f    $ estimated wire, as a bitline

* The detector is enabled in reads alone, while the precharge is off, so it
* is idle in retention and needs no read gating behind it.
xe1 pch_n pch_b vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xe2 pch_n pch_b vss vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xe3 sense_en pch_n ep1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xe4 ep1 we_q vdd vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xe5 sense_en pch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xe6 sense_en we_q vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

xdetect rbl fired sense_en vdd vss replica_detector

* ----------------------------------------------------------------------------
* write timer
* ----------------------------------------------------------------------------
* Five inverters after rwl set the time the cell is given to flip qr before
* lce falls. The 0.4 um length of their slow devices sets the time from
* rwl's rise to lce's fall, which must outlast the slowest cell's flip of
* qr. At 0.4 um the loop closes 1.42 to 1.49 ns after wl's 50% rise over 40
* samples at ss (1.62 V, -40 C), at least 0.38 ns after the slowest sample's
* qr crosses mid-rail. Each is long-channel only on the side that switches
* as the timer runs, so the chain resets within a few gate delays once rwl
* falls. The chain is gated by we_q, so it stays quiet in a read.
xt1 timer0 rwl vdd vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  
xt2 timer0 we_q vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  
xt3 timer0 rwl tn1 vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  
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
* still being stopped.
xd1 rlc_n rlc vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd2 rlc_n rlc vss vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* read set, rd_n = ~fired
* The detector's output is weak, so it sees this small inverter alone.
xd3 rd_n fired vdd vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd4 rd_n fired vss vss   sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ stop path

* write set, wr_n = ~(expire & rlcb & rlc_n)
xd5 wr_n expire vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd6 wr_n rlcb vdd vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd7 wr_n rlc_n vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd8 wr_n rlcb wn1 vss   sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xd9 wn1 rlc_n wn2 vss   sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xd10 wn2 expire vss vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* done = ~(rd_n & wr_n & hold_n), hold_n = ~(done & (pch_b | enm_late))
xd11 done rd_n vdd vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ wle nor, flag clear, sae and wire; stop path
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
* sae = fired & ~we_q
* ----------------------------------------------------------------------------
* Taken from rd_n rather than done, two stages sooner. Both fall together
* when the precharge turns the detector off.
xs1 sp1 we_q vdd vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 16 latch clocks and wire
xs2 sae rd_n sp1 vdd     sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs3 sae rd_n vss vss     sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xs4 sae we_q vss vss     sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends replica

* ----------------------------------------------------------------------------
* replica_detector  sense stage of the replica bitline
* ----------------------------------------------------------------------------
* The data columns' stage with four times the pull-up and twice the
* pull-down width, so its trip stays within 30 mV of the stage's at tt and
* ss while its output, which starts the stop path, rises about twice as
* fast. The extra gate on rbl is taken out of the capacitor.
.subckt replica_detector in out en vdd vss
xm1 en_b en vdd vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two gates
xm2 en_b en vss vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 head en_b vdd vdd sky130_fd_pr__pfet_01v8    w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ drops little under xm5's current
xm4 out en_b vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, idle only
xm5 out in head vdd  sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ charges rd_n's gate soon after the trip
xm6 out in foot vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 $ keeps the stage's trip against xm5
xm7 foot foot vss vss sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 $ second threshold
.ends replica_detector
