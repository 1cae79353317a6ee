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

* bitline wire estimate: cell pitch, tail to the periphery, capacitance a um
.param col_cell_pitch=2.72 col_bl_tail=6.0 col_bl_cap_um=0.16e-15

* ----------------------------------------------------------------------------
* precharge and write driver
* ----------------------------------------------------------------------------
* Diffusions are 0.29 um long at a contact and 0.15 um between stacked gates.
.subckt precharge_write bl pch_b wen din vdd vdda vss

* precharge
xm1 bl pch_b vdda vdda sky130_fd_pr__pfet_01v8 w={col_w_pre} l={col_l_pre}
+ ad={0.29*col_w_pre} as={0.29*col_w_pre} pd={2*col_w_pre+0.58} ps={2*col_w_pre+0.58}

* data and enable inverters
xm2 din_b din vdd vdd sky130_fd_pr__pfet_01v8 w={col_w_inv_p} l={col_l_inv}
+ ad={0.29*col_w_inv_p} as={0.29*col_w_inv_p} pd={2*col_w_inv_p+0.58} ps={2*col_w_inv_p+0.58}
xm3 din_b din vss vss sky130_fd_pr__nfet_01v8 w={col_w_inv_n} l={col_l_inv}
+ ad={0.29*col_w_inv_n} as={0.29*col_w_inv_n} pd={2*col_w_inv_n+0.58} ps={2*col_w_inv_n+0.58}
xm4 wen_b wen vdd vdd sky130_fd_pr__pfet_01v8 w={col_w_inv_p} l={col_l_inv}
+ ad={0.29*col_w_inv_p} as={0.29*col_w_inv_p} pd={2*col_w_inv_p+0.58} ps={2*col_w_inv_p+0.58}
xm5 wen_b wen vss vss sky130_fd_pr__nfet_01v8 w={col_w_inv_n} l={col_l_inv}
+ ad={0.29*col_w_inv_n} as={0.29*col_w_inv_n} pd={2*col_w_inv_n+0.58} ps={2*col_w_inv_n+0.58}

* Both stacks are gated by din_b, so bl follows din. The enable devices sit
* next to bl to keep the data node's charge off the bitline.
xm6 bl wen pd1 vss sky130_fd_pr__nfet_01v8 w={col_w_wn} l={col_l_wn}
+ ad={0.29*col_w_wn} as={0.15*col_w_wn} pd={2*col_w_wn+0.58} ps=0.3
xm7 pd1 din_b vss vss sky130_fd_pr__nfet_01v8 w={col_w_wn} l={col_l_wn}
+ ad={0.15*col_w_wn} as={0.29*col_w_wn} pd=0.3 ps={2*col_w_wn+0.58}
xm8 bl wen_b pu1 vdd sky130_fd_pr__pfet_01v8 w={col_w_wp} l={col_l_wp}
+ ad={0.29*col_w_wp} as={0.15*col_w_wp} pd={2*col_w_wp+0.58} ps=0.3
xm9 pu1 din_b vdd vdd sky130_fd_pr__pfet_01v8 w={col_w_wp} l={col_l_wp}
+ ad={0.15*col_w_wp} as={0.29*col_w_wp} pd=0.3 ps={2*col_w_wp+0.58}

.ends precharge_write
