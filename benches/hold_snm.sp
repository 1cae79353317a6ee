Hold SNM of the bit cell at the hold supply
* ============================================================================
* benches/hold_snm.sp  butterfly of one bit cell in retention
* ============================================================================

.include ../spice/sram7t.spice

* Retention bias: array supply and bitline at vhold, wordline low, loop
* closed by lc low and lcb at the periphery's vdd
vsupply vdd  0 {vdd}
vhold   hold 0 {vhold}
xcell hold 0 0 vdd q qb hold 0 sram7t

* Forcing paths, as in the read SNM bench
rq  q  force_q  1
rqb qb force_qb 1e12
vq  force_q  0 0
vqb force_qb 0 0

.csparam top={vhold}
.csparam step={vhold/400}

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
