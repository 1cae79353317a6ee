* ============================================================================
* precharge_write.spice  bitline precharge and write driver
* ============================================================================

.subckt precharge_write bl pch_b wen din vdd vdda vss

* precharge
xm1 bl pch_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 25 fF restore, 0.3 ns at ss

* data and enable inverters
xm2 din_b din vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two gates, fast enough
xm3 din_b din vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm4 wen_b wen vdd vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet gate
xm5 wen_b wen vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Both stacks are gated by din_b, so bl follows din. The enable device sits
* next to bl to keep the data node's charge off the bitline.
xm6 bl wen pd1 vss      sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.0   $ writes 0 through the access nfet
xm7 pd1 din_b vss vss   sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.0 ps=2.58
xm8 bl wen_b pu1 vdd    sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.0   $ holds bl up for a 1
xm9 pu1 din_b vdd vdd   sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.0 ps=2.58

.ends precharge_write
