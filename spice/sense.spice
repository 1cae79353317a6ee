* ============================================================================
* sense.spice  bitline sense stage, latch and output driver
* ============================================================================

* ----------------------------------------------------------------------------
* sense_stage: gated skewed inverter
* ----------------------------------------------------------------------------
* The pull-down runs through a diode-connected nfet, so it conducts only
* once in is two thresholds up. The low-threshold pfet then wins until in is
* within about 0.4 V of vdd, which puts the trip high without a long device
* on the bitline.
*
* With en low the header cuts every path from vdd and the clamp holds out
* low, so an idle stage on a bitline at the hold supply draws leakage only.
* While enabled the stage is dynamic on a held bitline: out leaves the clamp
* at 0 and stays there until in falls past the trip.
.subckt sense_stage in out en vdd vss

* enable
xm1 en_b en vdd vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two small gates
xm2 en_b en vss vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 head en_b vdd vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries microamperes, drops millivolts
xm4 out en_b vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, idle only

* skewed inverter
xm5 out in head vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the trip, least length
xm6 out in foot vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3  $ least gate on the bitline
xm7 foot foot vss vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42  $ second threshold
.ends sense_stage

* ----------------------------------------------------------------------------
* sense: stage, latch on the rising edge of sae, output driver
* ----------------------------------------------------------------------------
* The flop is set by rst_n and the driver inverts, so dout is 0 after reset
* and a discharged bitline reads 0.
.subckt sense bl sae en rst_n dout vdd vss
xstage bl bl_n en vdd vss sense_stage
xlatch sae bl_n rst_n vss vss vdd vdd dout_b sky130_fd_sc_hd__dfstp_1
xdrive dout_b vss vss vdd vdd dout sky130_fd_sc_hd__inv_2
.ends sense
