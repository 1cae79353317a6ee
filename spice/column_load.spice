* ============================================================================
* column_load.spice  bitline and column-line loads for slices
* ============================================================================
* One device stands for as many cells or columns as its parameter says, so
* a slice carries the charge of the array without simulating it. Widths come
* from the cell's size parameters and the column parameters below.

* ----------------------------------------------------------------------------
* column sizes (um)
* ----------------------------------------------------------------------------
* These copy the devices of the precharge, write driver and sense stage
* whose gates sit on pch_b, wen and sae, and the column's bitline wire.
.param col_w_precharge=1.0  col_l_precharge=0.15
.param col_w_write_n=1.0    col_l_write=0.15
.param col_w_wen_p=0.84     col_w_wen_n=0.42
.param col_w_enable_p=0.42  col_w_enable_n=0.42
.param col_w_clock_p=0.64   col_w_clock_n=0.42
.param col_bitline_wire=10f

* ----------------------------------------------------------------------------
* column_load  bitline share of unselected cells
* ----------------------------------------------------------------------------
* The access devices of the cells left out, gate on a low wordline and
* source on vss. Their drains and overlap load bl, and their leakage is that
* of cells storing 0, the worst case for a read of 1. The wire is the whole
* bitline's, so a slice holds it here and not in its own cells.
.subckt column_load bl vdda vss params: cells=15

* access drains
xaccess bl vss vss vss  sky130_fd_pr__nfet_01v8_lvt  w={cells*cell_w1} l={cell_l1}
+ ad={0.29*cells*cell_w1} as={0.29*cells*cell_w1} pd={cells*(2*cell_w1+0.58)} ps={cells*(2*cell_w1+0.58)}

* wire
cwire bl vss {col_bitline_wire}

.ends column_load

* ----------------------------------------------------------------------------
* column_gate_load  gates of columns on pch_b, wen and sae
* ----------------------------------------------------------------------------
* Drains and sources sit on the rails, so only the gate and overlap charge
* loads each line.
.subckt column_gate_load pch_b wen sae vdd vdda vss params: columns=15

* precharge gates
xprecharge vdda pch_b vdda vdda sky130_fd_pr__pfet_01v8 w={columns*col_w_precharge} l={col_l_precharge}
+ ad={0.29*columns*col_w_precharge} as={0.29*columns*col_w_precharge}
+ pd={columns*(2*col_w_precharge+0.58)} ps={columns*(2*col_w_precharge+0.58)}

* sense enable inverters
xenable_p vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8  w={columns*col_w_enable_p} l=0.15
+ ad={0.29*columns*col_w_enable_p} as={0.29*columns*col_w_enable_p}
+ pd={columns*(2*col_w_enable_p+0.58)} ps={columns*(2*col_w_enable_p+0.58)}
xenable_n vss pch_b vss vss sky130_fd_pr__nfet_01v8  w={columns*col_w_enable_n} l=0.15
+ ad={0.29*columns*col_w_enable_n} as={0.29*columns*col_w_enable_n}
+ pd={columns*(2*col_w_enable_n+0.58)} ps={columns*(2*col_w_enable_n+0.58)}

* write driver enables
xwrite_n vss wen vss vss    sky130_fd_pr__nfet_01v8  w={columns*col_w_write_n} l={col_l_write}
+ ad={0.29*columns*col_w_write_n} as={0.29*columns*col_w_write_n}
+ pd={columns*(2*col_w_write_n+0.58)} ps={columns*(2*col_w_write_n+0.58)}
xwen_p vdd wen vdd vdd      sky130_fd_pr__pfet_01v8  w={columns*col_w_wen_p} l=0.15
+ ad={0.29*columns*col_w_wen_p} as={0.29*columns*col_w_wen_p}
+ pd={columns*(2*col_w_wen_p+0.58)} ps={columns*(2*col_w_wen_p+0.58)}
xwen_n vss wen vss vss      sky130_fd_pr__nfet_01v8  w={columns*col_w_wen_n} l=0.15
+ ad={0.29*columns*col_w_wen_n} as={0.29*columns*col_w_wen_n}
+ pd={columns*(2*col_w_wen_n+0.58)} ps={columns*(2*col_w_wen_n+0.58)}

* sense latch clocks, the flop's first inverter
xclock_p vdd sae vdd vdd    sky130_fd_pr__pfet_01v8_hvt w={columns*col_w_clock_p} l=0.15
+ ad={0.29*columns*col_w_clock_p} as={0.29*columns*col_w_clock_p}
+ pd={columns*(2*col_w_clock_p+0.58)} ps={columns*(2*col_w_clock_p+0.58)}
xclock_n vss sae vss vss    sky130_fd_pr__nfet_01v8  w={columns*col_w_clock_n} l=0.15
+ ad={0.29*columns*col_w_clock_n} as={0.29*columns*col_w_clock_n}
+ pd={columns*(2*col_w_clock_n+0.58)} ps={columns*(2*col_w_clock_n+0.58)}

.ends column_gate_load
