* ============================================================================
* sram7t.spice  single-ended 7T bit cell
* ============================================================================
* Sizes are global parameters in um, so that the load subcircuits of the rows
* and columns follow them. The threshold flavour of each device comes from
* the Taguchi L8 experiment with its fold-over and the ILP (python3 -m doe),
* written in by doe.cell.set_flavours.

* ----------------------------------------------------------------------------
* sizes
* ----------------------------------------------------------------------------
* access
* Wide so that q climbs near vdd minus Vtn within the write pulse at ss, -40 C.
.param cell_w1=1.26 cell_l1=0.15

* inverter A, q to qb
* Weak pull-up, strong pull-down: the trip point must sit well below the
* degraded 1 that the access device passes.
.param cell_w2=0.42 cell_l2=0.35
.param cell_w3=2.52 cell_l3=0.15

* inverter B, qb to qr
* Strong pull-up so qr rises early in a write of 1; the pull-down carries
* the read current and sets the read SNM against the access device.
.param cell_w4=1.26 cell_l4=0.35
.param cell_w5=2.1  cell_l5=0.15

* loop-cut gate, qr to q
* The nfet is in the read path, so it matches the inverter B pull-down. The
* pfet restores the full 1 on q once the loop closes, which ends the write
* of a 1, so it is twice the least width.
.param cell_w6=2.1  cell_l6=0.15
.param cell_w7=0.84 cell_l7=0.35

* ----------------------------------------------------------------------------
* cell
* ----------------------------------------------------------------------------
* Diffusions are 0.29 um long beside each gate.
.subckt sram7t bl wl lc lcb q qb vdda vss

* access
xm1 bl wl q vss     sky130_fd_pr__nfet_01v8 w={cell_w1} l={cell_l1} ad={cell_w1*0.29} as={cell_w1*0.29} pd={2*cell_w1+0.58} ps={2*cell_w1+0.58}

* inverter A, q to qb
xm2 qb q vdda vdda  sky130_fd_pr__pfet_01v8 w={cell_w2} l={cell_l2} ad={cell_w2*0.29} as={cell_w2*0.29} pd={2*cell_w2+0.58} ps={2*cell_w2+0.58}
xm3 qb q vss vss    sky130_fd_pr__nfet_01v8 w={cell_w3} l={cell_l3} ad={cell_w3*0.29} as={cell_w3*0.29} pd={2*cell_w3+0.58} ps={2*cell_w3+0.58}

* inverter B, qb to qr
xm4 qr qb vdda vdda sky130_fd_pr__pfet_01v8 w={cell_w4} l={cell_l4} ad={cell_w4*0.29} as={cell_w4*0.29} pd={2*cell_w4+0.58} ps={2*cell_w4+0.58}
xm5 qr qb vss vss   sky130_fd_pr__nfet_01v8 w={cell_w5} l={cell_l5} ad={cell_w5*0.29} as={cell_w5*0.29} pd={2*cell_w5+0.58} ps={2*cell_w5+0.58}

* loop-cut gate, qr to q
xm6 qr lcb q vss    sky130_fd_pr__nfet_01v8_lvt w={cell_w6} l={cell_l6} ad={cell_w6*0.29} as={cell_w6*0.29} pd={2*cell_w6+0.58} ps={2*cell_w6+0.58}
xm7 qr lc q vdda    sky130_fd_pr__pfet_01v8 w={cell_w7} l={cell_l7} ad={cell_w7*0.29} as={cell_w7*0.29} pd={2*cell_w7+0.58} ps={2*cell_w7+0.58}

.ends sram7t
