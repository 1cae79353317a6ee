* ============================================================================
* sram7t.spice  single-ended 7T bit cell
* ============================================================================
* Sizes are hand-set. The threshold flavour of each device comes from the
* Taguchi L8 experiment with its fold-over and the ILP (python3 -m doe),
* written in by doe.cell.set_flavours.

.subckt sram7t bl wl lc lcb q qb vdda vss

* access
* Wide so that q climbs near vdd minus Vtn within the write pulse at ss, -40 C.
xm1 bl wl q vss     sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* inverter A, q to qb
* Weak pull-up, strong pull-down: the trip point must sit well below the
* degraded 1 that the access device passes.
xm2 qb q vdda vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 qb q vss vss    sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* inverter B, qb to qr
* Strong pull-up so qr rises early in a write of 1; the pull-down carries
* the read current and sets the read SNM against the access device.
xm4 qr qb vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm5 qr qb vss vss   sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* loop-cut gate, qr to q
* The nfet is in the read path, so it matches the inverter B pull-down. The
* pfet restores the full 1 on q once the loop closes, which ends the write
* of a 1, so it is twice the least width.
xm6 qr lcb q vss    sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm7 qr lc q vdda    sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends sram7t
