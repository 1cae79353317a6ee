model_rows: clock to wordline, stop, restore and write timer, row side
* ============================================================================
* model_rows.sp  row-side delays of the model, decoder slice
* ============================================================================

.include stimulus/model_rows.spice
.include decoder_slice.spice

.control
save clk v(xmem.wl5) v(xmem.wl10) v(xmem.done) v(xmem.pch_b)
tran 20p 24n
set wr_singlescale
set wr_vecnames
wrdata model_rows.dat clk v(xmem.wl5) v(xmem.wl10) v(xmem.done) v(xmem.pch_b)
.endc
.end
