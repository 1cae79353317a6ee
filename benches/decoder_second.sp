decoder_second: one wordline for each of the last 121 writes of the address circuit
* ============================================================================
* decoder_second.sp  row selection over the last 120 address changes
* ============================================================================
* The two halves of the address circuit run side by side. Each starts from
* reset, and the second repeats the last address of the first, so together
* they hold all 240 address changes.

.include stimulus/decoder_second.spice
.include decoder_slice.spice

.control
save v(xmem.wl0) v(xmem.wl1) v(xmem.wl2) v(xmem.wl3) v(xmem.wl4) v(xmem.wl5) v(xmem.wl6) v(xmem.wl7)
+ v(xmem.wl8) v(xmem.wl9) v(xmem.wl10) v(xmem.wl11) v(xmem.wl12) v(xmem.wl13) v(xmem.wl14) v(xmem.wl15)
+ v(xmem.en) v(xmem.addr_q0) v(xmem.addr_q1) v(xmem.addr_q2) v(xmem.addr_q3)
tran 20p 857n
set wr_singlescale
set wr_vecnames
wrdata decoder.dat v(xmem.wl0) v(xmem.wl1) v(xmem.wl2) v(xmem.wl3) v(xmem.wl4) v(xmem.wl5) v(xmem.wl6) v(xmem.wl7)
+ v(xmem.wl8) v(xmem.wl9) v(xmem.wl10) v(xmem.wl11) v(xmem.wl12) v(xmem.wl13) v(xmem.wl14) v(xmem.wl15)
+ v(xmem.en) v(xmem.addr_q0) v(xmem.addr_q1) v(xmem.addr_q2) v(xmem.addr_q3)
.endc
.end
