sense_trip: trip point of the sense stage and its idle current
* ============================================================================
* sense_trip.sp  sense stage trip voltage and idle supply current
* ============================================================================

.include ../spice/sense.spice

* enabled stage, input on its output
vdd   vdd   0 {vdd}
xtrip trip trip vdd vdd 0 sense_stage

* idle stage, input swept over the supply
vidle vidle 0 {vdd}
vin   in    0 0
xidle in idle_out 0 vidle 0 sense_stage
.dc vin 0 {vdd} 0.01

.control
op
let trip_v = v(trip)
print trip_v
run
let drawn = -i(vidle)
meas dc idle_a max drawn
let idle_na = idle_a * 1e9
print idle_na
.endc
.end
