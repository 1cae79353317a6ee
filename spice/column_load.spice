* ============================================================================
* column_load.spice  bitline and column-line loads for slices
* ============================================================================
* One device stands for as many cells or columns as its parameter says, so
* a slice carries the charge of the array without simulating it. Widths come
* from the cell's size parameters and the column's.

* ----------------------------------------------------------------------------
* column_load  bitline share of unselected cells
* ----------------------------------------------------------------------------
* The access devices of the cells left out, gate on a low wordline and
* source on vss. Their drains and overlap load bl, and their leakage is that
* of cells storing 0, the worst case for a read of 1. The bitline's wire is
* the drawn column's, which each slice takes from its extraction.
.subckt column_load bl vdda vss params: cells=15

* access drains
* Each drain is half of a bitline contact shared by a mirrored pair, as
* drawn: 0.145 um long.
xaccess bl vss vss vss  sky130_fd_pr__nfet_01v8_lvt  w={cells*cell_w1} l={cell_l1}
+ ad={0.145*cells*cell_w1} as={0.145*cells*cell_w1} pd={cells*(cell_w1+0.29)} ps={cells*(cell_w1+0.29)}

.ends column_load

* ----------------------------------------------------------------------------
* column_gate_load  gates of columns on pch_b, wen, sae and sen
* ----------------------------------------------------------------------------
* Drains and sources sit on the rails, so only the gate and overlap charge
* loads each line. Precharge and write-driver widths come from the column's
* parameters. The sense block's gates are fixed sizes, and a test compares
* them with it: on sen the stage's enable inverter and the latch's window
* pfet and nfet, all 0.42 um, and on sae the latch's one 0.42 um nfet.
.subckt column_gate_load pch_b wen sae sen vdd vdda vss params: columns=15

* precharge gates
xprecharge vdda pch_b vdda vdda sky130_fd_pr__pfet_01v8 w={columns*col_w_pre} l={col_l_pre}
+ ad={0.29*columns*col_w_pre} as={0.29*columns*col_w_pre}
+ pd={columns*(2*col_w_pre+0.58)} ps={columns*(2*col_w_pre+0.58)}

* sense enables
xenable_p vdd sen vdd vdd sky130_fd_pr__pfet_01v8  w={columns*2*0.42} l=0.15
+ ad={0.29*columns*2*0.42} as={0.29*columns*2*0.42}
+ pd={columns*(4*0.42+1.16)} ps={columns*(4*0.42+1.16)}
xenable_n vss sen vss vss sky130_fd_pr__nfet_01v8  w={columns*2*0.42} l=0.15
+ ad={0.29*columns*2*0.42} as={0.29*columns*2*0.42}
+ pd={columns*(4*0.42+1.16)} ps={columns*(4*0.42+1.16)}

* write driver enables
xwrite_n vss wen vss vss    sky130_fd_pr__nfet_01v8  w={columns*(col_w_wn+col_w_inv_n)} l={col_l_wn}
+ ad={0.29*columns*(col_w_wn+col_w_inv_n)} as={0.29*columns*(col_w_wn+col_w_inv_n)}
+ pd={columns*(2*(col_w_wn+col_w_inv_n)+1.16)} ps={columns*(2*(col_w_wn+col_w_inv_n)+1.16)}
xwen_p vdd wen vdd vdd      sky130_fd_pr__pfet_01v8  w={columns*col_w_inv_p} l={col_l_inv}
+ ad={0.29*columns*col_w_inv_p} as={0.29*columns*col_w_inv_p}
+ pd={columns*(2*col_w_inv_p+0.58)} ps={columns*(2*col_w_inv_p+0.58)}

* latch sample nfet
xsample vss sae vss vss     sky130_fd_pr__nfet_01v8  w={columns*0.42} l=0.15
+ ad={0.29*columns*0.42} as={0.29*columns*0.42}
+ pd={columns*(2*0.42+0.58)} ps={columns*(2*0.42+0.58)}

.ends column_gate_load
