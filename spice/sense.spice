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
* sense: stage, latch sampled by sae, output driver
* ----------------------------------------------------------------------------
* The latch is a ratioed pair written by two nfet stacks, so sae drives two
* small gates and nothing toggles inside the column between reads. The read
* of 1 stack also passes through en, which closes it when the precharge turns
* on, ahead of the stage's clamp pulling bl_n back to 0 one inverter later.
* The read of 0 stack needs no such gate, because bl_n only falls after the
* sample. rst_n pulls held_b high, so dout is 0 after reset.
.subckt sense bl sae en rst_n dout vdd vss
xstage bl bl_n en vdd vss sense_stage

* data inverter
xm1 one bl_n vdd vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least load on bl_n
xm2 one bl_n vss vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read of 0 stack
xm3 held bl_n zero vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.096  pd=1.86 ps=0.3  $ beats xm8, sets the read of 0 delay at ss
xm4 zero sae vss vss    sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096  as=0.1856 pd=0.3  ps=1.86

* read of 1 stack
xm5 held_b one s1 vss   sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.096  pd=1.86 ps=0.3  $ beats xm10 within the sample at fs
xm6 s1 sae s2 vss       sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096  as=0.096  pd=0.3  ps=0.3
xm7 s2 en vss vss       sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096  as=0.1856 pd=0.3  ps=1.86

* latch pair
xm8 held held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to xm3 and xm4
xm9 held held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 held_b held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, loses to xm5 to xm7
xm11 held_b held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, loses to xm12

* read pull-ups
* The weak xm8 and xm10 alone are too slow to finish a flip before the
* sample ends. Each stack below helps only in the read that raises its node
* (one low in a read of 0, bl_n low in a read of 1), so neither fights the
* write stacks.
xm15 held_b held u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126  pd=2.26 ps=0.3  $ sets the read of 0 delay
xm16 u1 one vdd vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126  as=0.2436 pd=0.3  ps=2.26
xm17 held held_b u2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063  pd=1.42 ps=0.3  $ completes a read of 1 after en falls
xm18 u2 bl_n vdd vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063  as=0.1218 pd=0.3  ps=1.42

* reset
xm12 held_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ beats xm11 at fs, 85 C

* output driver
xm13 dout held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dfxtp input and 10 fF
xm14 dout held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense
