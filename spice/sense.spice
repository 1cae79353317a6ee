* ============================================================================
* sense.spice  bitline sense stage and output latch
* ============================================================================

* ----------------------------------------------------------------------------
* sense_stage: gated skewed inverter
* ----------------------------------------------------------------------------
* The pull-down runs through a diode-connected nfet, so it conducts only
* once in is two thresholds up. The low-threshold pfet then wins until in is
* within about 0.3 V of the stage's supply, which puts the trip high without
* a long device on the bitline. In the column the supply is vdda, so the
* trip follows the precharge level.
*
* With en low the header cuts every path from the supply and the clamp
* holds out low, so an idle stage draws leakage only whatever its input.
* While enabled the stage is dynamic on a held bitline: out leaves the clamp
* at 0 and drifts up only by the pfet's leakage until in falls past the
* trip. en is high only from the replica wordline's rise until sae has
* latched, which bounds both the drift and the crowbar current.
*
* foot is contacted for xm7's gate, so xm6 and xm7 end there in whole
* 0.29 um diffusions.
.subckt sense_stage in out en vdd vss

* enable
xm1 en_b en vdd vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two small gates
xm2 en_b en vss vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm1
xm3 head en_b vdd vdd sky130_fd_pr__pfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ in series with xm5, out's rise at ss and 85 C
xm4 out en_b vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, idle only

* skewed inverter
xm5 out in head vdd  sky130_fd_pr__pfet_01v8_lvt w=2.10 l=0.35 ad=0.6090 as=0.6090 pd=4.78 ps=4.78 $ sets the trip, least length, raises out before pch_b returns
xm6 out in foot vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least gate on the bitline
xm7 foot foot vss vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second threshold
.ends sense_stage

* ----------------------------------------------------------------------------
* sense_inverter: data inverter behind the stage
* ----------------------------------------------------------------------------
.subckt sense_inverter in out vdd vss
xm1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_inverter

* ----------------------------------------------------------------------------
* sense: stage, sampling latch, dout driver
* ----------------------------------------------------------------------------
* The latch samples bl_n while sae is high and the stage is enabled. A high
* bl_n (read of 0) pulls hold down through xm3 and xm6, and a low bl_n with
* sen high (read of 1) pulls hold_b down through xm4 to xm6. sen must fall
* only once sae has latched. xm4 then closes the read of 1 branch two gates
* ahead of the clamp's fall of bl_n, which closes the other. With sae held
* high the latch follows the stage for as long as sen is high.
*
* Every pull-up of a storage node is cut by the sample that pulls the node
* down (bl_n high in a read of 0, one and sen high in a read of 1), so no
* transition is ratioed. hold_b high is held through xm9 outside the window
* and through xm8 in a read of 0. It floats only in a read of 1, up to sae's
* rise, with the branch that then discharges it on.
*
* dout is driven by xm16 and xm17 alone, so its load never reaches the
* storage nodes. rst_n raises hold_b with its pull-down cut, and dout is 0
* after reset.
*
* Stacked gates share a 0.21 um diffusion, half to each device. tail and p1
* join three devices and n1 is drawn as a jumper between two diffusions, so
* they are contacted and each end is 0.29 um.
.subckt sense bl sae sen rst_n dout vdd vdda vss
xstage bl bl_n sen vdda vss sense_stage

xdata bl_n one vdd vss sense_inverter

* sample branches
* Both branches share the one sae gate, which keeps sae's load from 16
* columns at about 11 fF of gate. sen sits at the top of the read of 1
* branch, so hold_b shares no charge with tail between reads.
xm3 hold bl_n tail vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read of 0, starts hold_b rise
xm4 hold_b sen s1 vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 $ read of 1
xm5 s1 one tail vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
xm6 tail sae vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold_b
xm7 hold_b hold p1 vdd   sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ hold_b rise sets dout fall in a read of 0
xm8 p1 one vdd vdd       sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ on in a read of 0, as xm7
xm9 p1 sen vdd vdd       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on between reads
xm10 hold_b hold n1 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11 n1 rst_n vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in reset
xm12 hold_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold
xm13 hold hold_b p2 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
xm14 p2 bl_n vdd vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 $ off in a read of 0
xm15 hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dout driver
xm16 dout hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm17 dout hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dout fall, register and 10 fF
.ends sense
