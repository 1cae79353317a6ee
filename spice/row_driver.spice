* ============================================================================
* row_driver.spice  last row driver stage and matched enable delay
* ============================================================================

* ----------------------------------------------------------------------------
* row_stage  wl = sel & en & ~done, loop cut in a write
* ----------------------------------------------------------------------------
.subckt row_stage sel en done wen wl lc lcb vdd vss

* done inverter
xm1  done_b done vdd vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ three gates' inputs
xm2  done_b done vss vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ its fall stops the row

* wordline nand, en nearest the output since it arrives last
xm3  wl_b sel vdd vdd     sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one inverter load
xm4  wl_b en vdd vdd      sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5  wl_b done_b vdd vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ stop path
xm6  wl_b en wn1 vss      sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of three
xm7  wn1 sel wn2 vss      sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm8  wn2 done_b vss vss   sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wordline driver
xm9  wl wl_b vdd vdd      sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 16 access gates and wire
xm10 wl wl_b vss vss      sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fast stop

* Both loop-cut gates compute ~(wen & (sel & en & done_b | wl)). The wl term
* holds the loop open until the wordline has fallen, so done can never close
* the loop while the access device still conducts.

* lc gate, light, into the lc driver
xm11 lc_b wen vdd vdd     sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ closed in a read
xm12 cp1 sel vdd vdd      sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 cp1 en vdd vdd       sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm14 cp1 done_b vdd vdd   sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ close path
xm15 lc_b wl cp1 vdd      sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ closes once wl is low
xm16 lc_b wen cn1 vss     sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ stack of four, sized to lead wl
xm17 cn1 en cn2 vss       sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm18 cn2 sel cn3 vss      sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm19 cn3 done_b vss vss   sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm20 cn1 wl vss vss       sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ hold only

* lc driver
xm21 lc lc_b vdd vdd      sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 long pfet gates, ahead of wl
xm22 lc lc_b vss vss      sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ closes the loop

* lcb gate, strong, on the line
xm23 lcb wen vdd vdd      sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ closed in a read
xm24 lp1 sel vdd vdd      sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm25 lp1 en vdd vdd       sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm26 lp1 done_b vdd vdd   sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ close path
xm27 lcb wl lp1 vdd       sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ closes once wl is low
xm28 lcb wen ln1 vss      sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 lvt gates of 2.1 um and wire
xm29 ln1 en ln2 vss       sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm30 ln2 sel ln3 vss      sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm31 ln3 done_b vss vss   sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm32 ln1 wl vss vss       sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ hold only

.ends row_stage

* ----------------------------------------------------------------------------
* decode gates, shared by the decoder and the en_delay copy
* ----------------------------------------------------------------------------
.subckt address_buffer a y vdd vss
xm1 y a vdd vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two nors, a buffer and wire
xm2 y a vss vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends address_buffer

* a drives the pfet next to vdd, the slower input on a rise
.subckt predecode_gate a b y vdd vss
xm1 pn1 a vdd vdd  sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ series pair, four row gates
xm2 y b pn1 vdd    sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 y a vss vss    sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 y b vss vss    sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends predecode_gate

* b drives the nfet next to vss, the slower input on a rise of sel
.subckt row_gate a b sel vdd vss
xm1 sel_b a vdd vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one inverter load
xm2 sel_b b vdd vdd  sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 sel_b a rn1 vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 rn1 b vss vss    sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 sel sel_b vdd vdd  sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three nands of row_stage
xm6 sel sel_b vss vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends row_gate

* ----------------------------------------------------------------------------
* en_delay  en_eff rises after the row selection settles, falls at once
* ----------------------------------------------------------------------------
* The chain copies the decoder's slowest address path gate for gate, with
* the same loads and each stage switching in its slow direction: addr_q
* falling, true line falling, predecode nor rising, row gate rising. The
* polarity inverter and the and gate are margin.
.subckt en_delay en en_eff vdd vss

* polarity inverter
xpolarity en copy_q vdd vss address_buffer

* complement buffer and its line
xcomplement copy_q copy_b vdd vss address_buffer
xload_b0 copy_b vss nc_b0 vdd vss predecode_gate
xload_b1 copy_b vss nc_b1 vdd vss predecode_gate
cwire_b copy_b vss 5f   $ estimated wire

* true buffer and its line
xtrue copy_b copy_t vdd vss address_buffer
xload_t copy_t vss nc_t vdd vss predecode_gate
cwire_t copy_t vss 5f   $ estimated wire

* predecode nor and its line of four row gates
xpredecode copy_t vss copy_p vdd vss predecode_gate
xload_p0 vdd copy_p nc_p0 vdd vss row_gate
xload_p1 vdd copy_p nc_p1 vdd vss row_gate
xload_p2 vdd copy_p nc_p2 vdd vss row_gate
cwire_p copy_p vss 10f   $ estimated wire, 16 rows

* row gate and one row's select load
xrow vdd copy_p en_late vdd vss row_gate
xload_s en_late vss vdd vss nc_wl nc_lc nc_lcb vdd vss row_stage
cwire_s en_late vss 2f   $ estimated wire

* and gate, so that en's fall passes straight through
xm1 en_n en vdd vdd        sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 en_n en_late vdd vdd   sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 en_n en_late an1 vss   sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ output inverter load
xm4 an1 en vss vss         sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* en_eff driver
xm5 en_eff en_n vdd vdd    sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 48 nand inputs and wire
xm6 en_eff en_n vss vss    sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ quick release

.ends en_delay
