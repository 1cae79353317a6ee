* ============================================================================
* sram7t.spice  single-ended 7T bit cell
* ============================================================================
* Provisional: every device at its standard flavour until the DOE has run.

.subckt sram7t bl wl lc lcb q qb vdda vss

* access
xm1 bl wl q vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* inverter A, q to qb
xm2 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm3 qb q vss vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* inverter B, qb to qr
xm4 qr qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm5 qr qb vss vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* loop-cut gate, qr to q
xm6 qr lcb q vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm7 qr lc q vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends sram7t
