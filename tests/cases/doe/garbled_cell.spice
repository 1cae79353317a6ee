* garbled cell: transistor 5 is missing and transistor 3 has an unknown device

.subckt sram7t bl wl lc lcb q qb vdda vss
xm1 bl wl q vss     sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm2 qb q vdda vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 qb q vss vss    sky130_fd_pr__nfet_03v3_nvt w=2.52 l=0.5 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xm4 qr qb vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm6 qr lcb q vss    sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm7 qr lc q vdda    sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sram7t
