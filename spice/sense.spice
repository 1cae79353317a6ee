* ============================================================================
* sense.spice  bitline sense stage and output latch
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
*
* foot is contacted for xm7's gate, so xm6 and xm7 end there in whole
* 0.29 um diffusions.
.subckt sense_stage in out en vdd vss

* enable
xm1 en_b en vdd vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two small gates
xm2 en_b en vss vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm1
xm3 head en_b vdd vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries microamperes, drops millivolts
xm4 out en_b vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, idle only

* skewed inverter
xm5 out in head vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the trip, least length
xm6 out in foot vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least gate on the bitline
xm7 foot foot vss vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second threshold
.ends sense_stage

* ----------------------------------------------------------------------------
* sense: stage, latch sampled by sae, output
* ----------------------------------------------------------------------------
* dout is the latch's own storage node, so no driver stage toggles. A read
* of 0 pulls dout down through xm3 and xm4 and draws almost nothing from vdd.
* A read of 1 pulls dout_b down through xm5 to xm7, and xm8 and xm9 then
* charge dout. sae drives two small gates. The read of 1 stack also passes
* through en, which closes it when the precharge turns on, one inverter
* ahead of the stage's clamp pulling bl_n back to 0. rst_n pulls dout_b
* high, so dout is 0 after reset.
*
* Stacked gates share a 0.21 um diffusion, half to each device. xm5 is
* narrower than xm6, so s1 is contacted and each takes a whole 0.29 um end.
.subckt sense bl sae en rst_n dout vdd vss
xstage bl bl_n en vdd vss sense_stage

* data inverter
xm1 one bl_n vdd vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least load on bl_n
xm2 one bl_n vss vss     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least load on bl_n

* read of 0 stack
xm3 dout bl_n zero vss   sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0672 pd=1.86 ps=0.85 $ discharges the dout load
xm4 zero sae vss vss     sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1856 pd=0.85 ps=1.86 $ as xm3, small gate on sae

* read of 1 stack
xm5 dout_b one s1 vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least load on one
xm6 s1 sae s2 vss        sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0672 pd=1.86 ps=0.85 $ with xm7, beats xm12 within the sample at ss
xm7 s2 en vss vss        sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1856 pd=0.85 ps=1.86 $ as xm6

* read pull-ups
* Each conducts only in the read that raises its node (bl_n low in a read
* of 1, one low in a read of 0), so neither fights a write stack. xm10 and
* xm11 must raise dout_b before bl_n falls, or xm8 and xm9 restore dout.
xm8 dout dout_b u1 vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.105  pd=2.58 ps=1.21 $ charges the dout load
xm9 u1 bl_n vdd vdd      sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.105  as=0.29   pd=1.21 ps=2.58 $ as xm8
xm10 dout_b dout u2 vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 $ dout_b up ahead of bl_n falling
xm11 u2 one vdd vdd      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 $ least load on one

* keepers
* dout high is held by xm8 and xm9 whenever bl_n is low, and is left
* dynamic only while bl_n is high in an access. A static pfet there would
* fight xm3 and xm4 and add its gate to dout_b. xm12 is only as long as it
* must be to lose to xm5 to xm7, since it also raises dout_b in a read of 0
* and so widens the margin to bl_n's fall.
xm12 dout_b dout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ loses to xm5 to xm7, helps xm10 and xm11
xm13 dout_b dout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to xm15
xm14 dout dout_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds dout low

* reset
xm15 dout_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ beats xm13 and xm8 at every corner
.ends sense
