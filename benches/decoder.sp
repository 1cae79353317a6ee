decoder: one wordline for each of 241 writes over all 240 address changes
* ============================================================================
* decoder.sp  row selection over every ordered address change
* ============================================================================

.include stimulus/decoder.spice
.include decoder_slice.spice

.control
save v(xmem.wl0) v(xmem.wl1) v(xmem.wl2) v(xmem.wl3) v(xmem.wl4) v(xmem.wl5) v(xmem.wl6) v(xmem.wl7)
+ v(xmem.wl8) v(xmem.wl9) v(xmem.wl10) v(xmem.wl11) v(xmem.wl12) v(xmem.wl13) v(xmem.wl14) v(xmem.wl15)
+ v(xmem.en) v(xmem.addr_q0) v(xmem.addr_q1) v(xmem.addr_q2) v(xmem.addr_q3)
tran 20p 1697n
set wr_singlescale
set wr_vecnames
wrdata decoder.dat v(xmem.wl0) v(xmem.wl1) v(xmem.wl2) v(xmem.wl3) v(xmem.wl4) v(xmem.wl5) v(xmem.wl6) v(xmem.wl7)
+ v(xmem.wl8) v(xmem.wl9) v(xmem.wl10) v(xmem.wl11) v(xmem.wl12) v(xmem.wl13) v(xmem.wl14) v(xmem.wl15)
+ v(xmem.en) v(xmem.addr_q0) v(xmem.addr_q1) v(xmem.addr_q2) v(xmem.addr_q3)
.endc
.end
