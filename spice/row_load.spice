* ============================================================================
* row_load.spice  gates of a row's cells on its lines
* ============================================================================
* Each device stands for transistors 1, 7 and 6 of as many cells as the
* parameter cells says (15 beside one simulated column, 16 with none), so
* its width follows the cell's size parameters. Flavours are the cell's
* current ones, which a test compares with the cell.

.subckt row_load wl lc lcb vdda vss params: cells=15

* access gates
xwl  vss wl vss vss    sky130_fd_pr__nfet_01v8_lvt w={cells*cell_w1} l={cell_l1}
+ ad={0.29*cells*cell_w1} as={0.29*cells*cell_w1} pd={2*(cells*cell_w1+0.29)} ps={2*(cells*cell_w1+0.29)}

* loop-cut pfet gates
xlc  vdda lc vdda vdda sky130_fd_pr__pfet_01v8_lvt w={cells*cell_w7} l={cell_l7}
+ ad={0.29*cells*cell_w7} as={0.29*cells*cell_w7} pd={2*(cells*cell_w7+0.29)} ps={2*(cells*cell_w7+0.29)}

* loop-cut nfet gates
xlcb vss lcb vss vss   sky130_fd_pr__nfet_01v8     w={cells*cell_w6} l={cell_l6}
+ ad={0.29*cells*cell_w6} as={0.29*cells*cell_w6} pd={2*(cells*cell_w6+0.29)} ps={2*(cells*cell_w6+0.29)}

.ends row_load
