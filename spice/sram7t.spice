* ============================================================================
* sram7t.spice  single-ended 7T bit cell
* ============================================================================
* Sizes are global parameters in um, so that the load subcircuits of the
* rows and columns follow them. The device lines carry the same sizes as
* numbers, because an expression on a kit device line makes ngspice's
* expansion of the whole macro grow with the square of its instance count. A
* test holds the numbers equal to the parameters. The threshold flavour of
* each device comes from the Taguchi L8 experiment with its fold-over and
* the ILP (python3 -m doe), written in by doe.cell.set_flavours.

* ----------------------------------------------------------------------------
* sizes
* ----------------------------------------------------------------------------
* access
* Least width and a long channel to hold the read current down. It is still
* 44 uA at tt, over the 33 uA that keeps a 22 fF bitline under 1.5 V/ns,
* because a longer channel slows the flip of a written 1 past its 0.9 ns
* ceiling at ss. At 0.6 um the low-threshold device also passes a higher 1
* onto q than at 0.15 um.
.param cell_w1=0.42 cell_l1=0.6

* inverter A, q to qb
* Weak pull-up, strong pull-down: the trip point must sit well below the
* degraded 1 that the access device passes. A wider pull-down slows the
* flip again through q's own capacitance.
.param cell_w2=0.42 cell_l2=0.35
.param cell_w3=1.5  cell_l3=0.15

* inverter B, qb to qr
* Pull-down at the least width, so that qr rises early in a write of 1.
.param cell_w4=0.84 cell_l4=0.35
.param cell_w5=0.42 cell_l5=0.15

* loop-cut gate, qr to q
* The nfet's length takes part of the read current off the access device
* while q's read level keeps the SNM floor.
.param cell_w6=0.42 cell_l6=0.45
.param cell_w7=0.42 cell_l7=0.35

* ----------------------------------------------------------------------------
* cell
* ----------------------------------------------------------------------------
* Junction areas and perimeters are those that Magic extracts from the
* drawn array. A diffusion shared by two devices is split evenly between
* them, and each bitline contact is shared with the mirrored neighbour.
.subckt sram7t bl wl lc lcb q qb vdda vss

* access
xm1 bl wl q vss     sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.0609 as=0.0882 pd=0.71 ps=0.84

* inverter A, q to qb
xm2 qb q vdda vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.17
xm3 qb q vss vss    sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2145 pd=3.58 ps=1.84

* inverter B, qb to qr
xm4 qr qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.16065 as=0.1218 pd=1.26 ps=1.17
xm5 qr qb vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.2145 pd=0.71 ps=1.84

* loop-cut gate, qr to q
xm6 qr lcb q vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.0609 as=0.0882 pd=0.71 ps=0.84
xm7 qr lc q vdda    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.16065 as=0.1218 pd=1.26 ps=1.42

.ends sram7t
