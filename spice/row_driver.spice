* ============================================================================
* row_driver.spice  row gates, decode gates and matched enable delay
* ============================================================================

* ----------------------------------------------------------------------------
* sizes (um)
* ----------------------------------------------------------------------------
* Enable inputs of a row gate. 17 of them sit on wle, which switches every
* access, so they are small; the pfet ends the wordline. row_stage carries
* these sizes as numbers and row_gate_load as expressions (see sram7t.spice).
.param row_w_enable_p=1.5 row_w_enable_n=0.84 row_l_enable=0.15

* Loop-cut enable inputs. lce switches in writes alone, so its pfet is wide
* to close the loop soon after the write timer ends.
.param row_w_cut_p=1.68 row_w_cut_n=0.84 row_l_cut=0.15

* ----------------------------------------------------------------------------
* row_stage  wl = sel & wle, lc = sel & lce, lcb = ~lc
* ----------------------------------------------------------------------------
* Unaddressed rows see wle and lce only at the small input nands, so the
* enable lines carry two gates a row.
.subckt row_stage sel wle lce wl lc lcb vdd vss

* wordline nand, wle nearest the output since it arrives last
xm1 wl_b sel vdd vdd     sky130_fd_pr__pfet_01v8  w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   $ one inverter load, small on wle
xm2 wl_b wle vdd vdd     sky130_fd_pr__pfet_01v8  w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   $ stop path, rises wl_b
xm3 wl_b wle wn1 vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm4 wn1 sel vss vss      sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1   

* wordline driver
xm5 wl wl_b vdd vdd      sky130_fd_pr__pfet_01v8  w=5     l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 16 access gates and 20 fF of wire
xm6 wl wl_b vss vss      sky130_fd_pr__nfet_01v8  w=5     l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ stop path

* loop-cut nand
xm7 lc_n sel vdd vdd     sky130_fd_pr__pfet_01v8  w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   $ two inverter loads, small on lce
xm8 lc_n lce vdd vdd     sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ closes the loop
xm9 lc_n lce cn1 vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm10 cn1 sel vss vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  

* lc driver
xm11 lc lc_n vdd vdd     sky130_fd_pr__pfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 16 pfet gates of the loop gate
xm12 lc lc_n vss vss     sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ closes the loop

* lcb driver, one stage behind lc
xm13 lcb_n lc_n vdd vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ one inverter load
xm14 lcb_n lc_n vss vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    $ closes the loop
xm15 lcb lcb_n vdd vdd   sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 16 lvt nfet gates, closes the loop
xm16 lcb lcb_n vss vss   sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ opens the loop

.ends row_stage

* ----------------------------------------------------------------------------
* row_gate_load  enable inputs of 15 unaddressed rows
* ----------------------------------------------------------------------------
* For slices that hold a single row stage. Drain and source sit on the rail,
* so only the gate and overlap charge loads the line.
.subckt row_gate_load wle lce vdd vss
xwle_p vdd wle vdd vdd   sky130_fd_pr__pfet_01v8  w={15*row_w_enable_p} l={row_l_enable}
+ ad={0.29*15*row_w_enable_p} as={0.29*15*row_w_enable_p} pd={2*15*row_w_enable_p+0.58} ps={2*15*row_w_enable_p+0.58}
xwle_n vss wle vss vss   sky130_fd_pr__nfet_01v8  w={15*row_w_enable_n} l={row_l_enable}
+ ad={0.29*15*row_w_enable_n} as={0.29*15*row_w_enable_n} pd={2*15*row_w_enable_n+0.58} ps={2*15*row_w_enable_n+0.58}
xlce_p vdd lce vdd vdd   sky130_fd_pr__pfet_01v8  w={15*row_w_cut_p} l={row_l_cut}
+ ad={0.29*15*row_w_cut_p} as={0.29*15*row_w_cut_p} pd={2*15*row_w_cut_p+0.58} ps={2*15*row_w_cut_p+0.58}
xlce_n vss lce vss vss   sky130_fd_pr__nfet_01v8  w={15*row_w_cut_n} l={row_l_cut}
+ ad={0.29*15*row_w_cut_n} as={0.29*15*row_w_cut_n} pd={2*15*row_w_cut_n+0.58} ps={2*15*row_w_cut_n+0.58}
.ends row_gate_load

* ----------------------------------------------------------------------------
* decode gates
* ----------------------------------------------------------------------------
.subckt address_buffer a y vdd vss
xm1 y a vdd vdd          sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    $ two nands, a buffer and wire
xm2 y a vss vss          sky130_fd_pr__nfet_01v8  w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86  
.ends address_buffer

* b drives the nfet next to vss, the slower input on a fall
.subckt predecode_gate a b y vdd vss
xm1 y a vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ four row nors and wire
xm2 y b vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  
xm3 y a pn1 vss          sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1   
xm4 pn1 b vss vss        sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1   
.ends predecode_gate

* a drives the pfet next to vdd, the slower input on a rise
.subckt row_select a b sel vdd vss
xm1 sp1 a vdd vdd        sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ two nand inputs, series pair
xm2 sel b sp1 vdd        sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94  
xm3 sel a vss vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  
xm4 sel b vss vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  
.ends row_select

.subckt enable_buffer a y vdd vss
xm1 y a vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ one inverter
xm2 y a vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  
.ends enable_buffer

* ----------------------------------------------------------------------------
* en_delay  enm rises after every row select has settled
* ----------------------------------------------------------------------------
* The chain copies the slowest address path gate for gate, with the same
* loads and each stage in its slow direction: complement falling, true
* rising, predecode nand falling on its lower input, row nor rising on its
* upper input.
.subckt en_delay en enm vdd vss

* complement buffer and its line
xcomplement en copy_b vdd vss address_buffer
xload_b0 copy_b vdd nc_b0 vdd vss predecode_gate
xload_b1 copy_b vdd nc_b1 vdd vss predecode_gate
cwire_b copy_b vss 5f   $ estimated wire

* true buffer and its line
xtrue copy_b copy_t vdd vss address_buffer
xload_t vdd copy_t nc_t vdd vss predecode_gate
cwire_t copy_t vss 5f   $ estimated wire

* predecode nand and its line of four row nors
xpredecode vdd copy_t copy_p vdd vss predecode_gate
xload_p0 vss copy_p nc_p0 vdd vss row_select
xload_p1 vss copy_p nc_p1 vdd vss row_select
xload_p2 vss copy_p nc_p2 vdd vss row_select
cwire_p copy_p vss 10f   $ estimated wire, 16 rows

* row nor and one row's select load
* Its second input ends enm a few gates after en falls, so the access ends
* without waiting on the matched chain. The rise still waits on copy_p.
xfall en en_b vdd vss enable_buffer
xrow copy_p en_b enm vdd vss row_select
xload_s enm vss vss nc_wl nc_lc nc_lcb vdd vss row_stage
cwire_s enm vss 2f   $ estimated wire

.ends en_delay

* ----------------------------------------------------------------------------
* wordline_enable  wle = enm & ~done, one stage behind enm in a read
* ----------------------------------------------------------------------------
* In a write, lead2 also waits on lead1, two inverters behind enm, so lce,
* which the replica makes from enm in two stages, opens the loop before the
* wordline rises. A read has no loop to open and skips the wait.
.subckt wordline_enable en done we_q enm wle vdd vss
xdelay en enm vdd vss en_delay
xlead0 enm lead0 vdd vss enable_buffer
xlead1 lead0 lead1 vdd vss enable_buffer
xwrite we_q we_n vdd vss enable_buffer

* lead2 = ~(enm & (we_n | lead1))
xm1 lead2 enm vdd vdd    sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    $ wle nor inputs
xm2 lead2 we_n lp1 vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm3 lp1 lead1 vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm4 lead2 enm ln1 vss    sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    $ two in series, starts the wordline
xm5 ln1 we_n vss vss     sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xm6 ln1 lead1 vss vss    sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* wle nor
xm7 wp1 done vdd vdd     sky130_fd_pr__pfet_01v8  w=6     l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 17 row gates and wire
xm8 wle lead2 wp1 vdd    sky130_fd_pr__pfet_01v8  w=6     l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58
xm9 wle lead2 vss vss    sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xm10 wle done vss vss    sky130_fd_pr__nfet_01v8  w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stop path
.ends wordline_enable
