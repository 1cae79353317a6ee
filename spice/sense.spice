* ============================================================================
* sense.spice  single-ended bitline sense stage and output latch
* ============================================================================

* ----------------------------------------------------------------------------
* sense_stage: skewed inverter, trip high
* ----------------------------------------------------------------------------
* A low-threshold pfet against a long nfet stack puts the trip well under
* the precharge level: 1.25 V at tt, 0.99 V at ss and -40 C, 1.14 V at ss
* and 85 C, 1.49 V at ff. The replica's detector is an instance of this
* stage, so both trip alike.
*
* In retention the input sits at 1.0 V while the stage stays on vdd. The
* long nfets bound the crowbar current there to 3.9 uA at tt and 4.6 uA at
* ff, per stage.
.subckt sense_stage in out vdd vss
xm1 out in vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold raises the trip
xm2 out in n1 vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.06 pd=1.42 ps=0.3  $ weak stack, bounds crowbar
xm3 n1 in vss vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.06 as=0.122 pd=0.3 ps=1.42
.ends sense_stage

* ----------------------------------------------------------------------------
* sense: stage, latch on the rising edge of sae, output driver
* ----------------------------------------------------------------------------
* The flop is set by rst_n and the driver inverts, so dout is 0 after reset
* and a discharged bitline reads 0.
.subckt sense bl sae rst_n dout vdd vss
xstage bl bl_n vdd vss sense_stage
xlatch sae bl_n rst_n vss vss vdd vdd dout_b sky130_fd_sc_hd__dfstp_1
xdrive dout_b vss vss vdd vdd dout sky130_fd_sc_hd__inv_2
.ends sense
