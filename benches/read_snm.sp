read SNM of the bit cell
* ============================================================================
* benches/read_snm.sp  butterfly of one bit cell under read bias
* ============================================================================

.include ../spice/sram7t.spice

* Read bias: wordline, bitline and array supply at vdd, loop closed
vsupply vdd 0 {vdd}
xcell vdd vdd 0 vdd q qb vdd 0 sram7t

* Forcing paths
* Each resistor is switched between 1 ohm and 1e12 ohm, so that both curves
* come from the same instance and its own mismatch draw.
rq  q  force_q  1
rqb qb force_qb 1e12
vq  force_q  0 0
vqb force_qb 0 0

.csparam top={vdd}
.csparam step={vdd/400}

.control
set wr_singlescale
set wr_vecnames
save v(q) v(qb)

* curve A, q forced
dc vq 0 $&top $&step
wrdata curve_a.txt v(q) v(qb)

* curve B, qb forced
alter rq 1e12
alter rqb 1
dc vqb 0 $&top $&step
wrdata curve_b.txt v(q) v(qb)
.endc

.end
