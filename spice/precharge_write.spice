* ============================================================================
* precharge_write.spice  bitline precharge and write driver
* ============================================================================

* ----------------------------------------------------------------------------
* sizes (um)
* ----------------------------------------------------------------------------
* precharge: restores a 22 fF bitline from 0 V within 0.5 ns at ss
.param col_w_pre=0.64   col_l_pre=0.15

* write driver stacks: bitline to 0 or held at vdd before the wordline rises
.param col_w_wn=0.64    col_l_wn=0.15
.param col_w_wp=0.84    col_l_wp=0.15

* data and enable inverters
.param col_w_inv_p=0.42 col_w_inv_n=0.42 col_l_inv=0.15

* ----------------------------------------------------------------------------
* precharge and write driver
* ----------------------------------------------------------------------------
* Diffusions are 0.29 um long at a contact. Between stacked gates they are
* 0.21 um long, the least poly spacing, and each device takes half of that
* node, as Magic's extraction does.
* Sizes are numbers here and parameters above, for the column's loads (see
* sram7t.spice).
.subckt precharge_write bl pch_b wen din vdd vdda vss

* precharge
xm1 bl pch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* data and enable inverters
xm2 din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 wen_b wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 wen_b wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Both stacks are gated by din_b, so bl follows din. The enable devices sit
* next to bl to keep the data node's charge off the bitline.
xm6 bl wen pd1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.0672 pd=1.86 ps=0.85
xm7 pd1 din_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.0672 as=0.1856 pd=0.85 ps=1.86
xm8 bl wen_b pu1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.0882 pd=2.26 ps=1.05
xm9 pu1 din_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.0882 as=0.2436 pd=1.05 ps=2.26

.ends precharge_write
