* ============================================================================
* row_driver.spice  row gates, decode gates and gated enable lines
* ============================================================================

* ----------------------------------------------------------------------------
* sizes (um)
* ----------------------------------------------------------------------------
* Enable inputs of a row gate. Four rows share each gated line, which
* switches in every access, so they are small; the pfet ends the wordline.
* row_stage carries these sizes as numbers and row_gate_load as expressions
* (see sram7t.spice).
.param row_w_enable_p=2.5 row_w_enable_n=0.84 row_l_enable=0.15

* Loop-cut enable inputs. lce switches in writes alone, so its pfet is wide
* to close the loop soon after the write timer ends.
.param row_w_cut_p=1.68 row_w_cut_n=0.84 row_l_cut=0.15

* ----------------------------------------------------------------------------
* row_stage  wl = sel & wle, lc = sel & lce, lcb = ~lc
* ----------------------------------------------------------------------------
* wle is the row's gated enable line. Unaddressed rows see it and lce only
* at the small input nands.
.subckt row_stage sel wle lce wl lc lcb vdd vss

* wordline nand, wle nearest the output since it arrives last
xm1 wl_b sel vdd vdd     sky130_fd_pr__pfet_01v8  w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   $ one inverter load, small on wle
xm2 wl_b wle vdd vdd     sky130_fd_pr__pfet_01v8  w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   $ stop path, rises wl_b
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
xm15 lcb lcb_n vdd vdd   sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 16 loop-gate nfets, closes the loop
xm16 lcb lcb_n vss vss   sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ opens the loop

.ends row_stage

* ----------------------------------------------------------------------------
* row_stage_half  row_stage driving half of a data row's load
* ----------------------------------------------------------------------------
* For the replica's row, which carries half of a data row's cells and wire.
* The nand's nfets are 0.64 um rather than half a data row's, because at
* 0.42 um the narrow devices slowed the rise at ss (1.62 V, -40 C) by 17%
* against a data row. At 0.64 um the wordline rises within 3% of a data
* row's from wle's 50% at every corner.
.subckt row_stage_half sel wle lce wl lc lcb vdd vss

* wordline nand
xm1 wl_b sel vdd vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm2 wl_b wle vdd vdd     sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xm3 wl_b wle wn1 vss     sky130_fd_pr__nfet_01v8  w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86
xm4 wn1 sel vss vss      sky130_fd_pr__nfet_01v8  w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86

* wordline driver
xm5 wl wl_b vdd vdd      sky130_fd_pr__pfet_01v8  w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xm6 wl wl_b vss vss      sky130_fd_pr__nfet_01v8  w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* loop-cut nand
xm7 lc_n sel vdd vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm8 lc_n lce vdd vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm9 lc_n lce cn1 vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm10 cn1 sel vss vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* lc driver
xm11 lc lc_n vdd vdd     sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xm12 lc lc_n vss vss     sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* lcb driver, one stage behind lc
xm13 lcb_n lc_n vdd vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xm14 lcb_n lc_n vss vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86
xm15 lcb lcb_n vdd vdd   sky130_fd_pr__pfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xm16 lcb lcb_n vss vss   sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends row_stage_half

* ----------------------------------------------------------------------------
* row_gate_load  enable inputs of the rows beside a single row stage
* ----------------------------------------------------------------------------
* For slices that hold one row stage: three more rows on its gated line and
* 15 on lce. Drain and source sit on the rail, so only the gate and overlap
* charge loads the line.
.subckt row_gate_load wle lce vdd vss
xwle_p vdd wle vdd vdd   sky130_fd_pr__pfet_01v8  w={3*row_w_enable_p} l={row_l_enable}
+ ad={0.29*3*row_w_enable_p} as={0.29*3*row_w_enable_p} pd={2*3*row_w_enable_p+0.58} ps={2*3*row_w_enable_p+0.58}
xwle_n vss wle vss vss   sky130_fd_pr__nfet_01v8  w={3*row_w_enable_n} l={row_l_enable}
+ ad={0.29*3*row_w_enable_n} as={0.29*3*row_w_enable_n} pd={2*3*row_w_enable_n+0.58} ps={2*3*row_w_enable_n+0.58}
xlce_p vdd lce vdd vdd   sky130_fd_pr__pfet_01v8  w={15*row_w_cut_p} l={row_l_cut}
+ ad={0.29*15*row_w_cut_p} as={0.29*15*row_w_cut_p} pd={2*15*row_w_cut_p+0.58} ps={2*15*row_w_cut_p+0.58}
xlce_n vss lce vss vss   sky130_fd_pr__nfet_01v8  w={15*row_w_cut_n} l={row_l_cut}
+ ad={0.29*15*row_w_cut_n} as={0.29*15*row_w_cut_n} pd={2*15*row_w_cut_n+0.58} ps={2*15*row_w_cut_n+0.58}
.ends row_gate_load

* ----------------------------------------------------------------------------
* decode gates
* ----------------------------------------------------------------------------
.subckt address_buffer a y vdd vss
xm1 y a vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ two nands, a buffer and wire
xm2 y a vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
.ends address_buffer

* b drives the nfet next to vss, the slower input on a fall
.subckt predecode_gate a b y vdd vss
xm1 y a vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ four row nors, a line gate and wire
xm2 y b vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm3 y a pn1 vss          sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm4 pn1 b vss vss        sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
.ends predecode_gate

* a drives the pfet next to vdd, the slower input on a rise
.subckt row_select a b sel vdd vss
xm1 sp1 a vdd vdd        sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    $ two nand inputs, series pair
xm2 sel b sp1 vdd        sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xm3 sel a vss vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm4 sel b vss vss        sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
.ends row_select

.subckt enable_buffer a y vdd vss
xm1 y a vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ one inverter
xm2 y a vss vss          sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
.ends enable_buffer

* ----------------------------------------------------------------------------
* access_enable  acc_b = ~(enm & (~we_q | lead1)), enm four inverters after en
* ----------------------------------------------------------------------------
* The gated lines must not rise before the old row's select has fallen, so
* enm waits four light inverters behind en while the flops' addr_q, which
* leave on the same edge, run through the buffers, predecoders and row
* selects. In a write acc_b also waits on lead1, two inverters behind enm,
* so lce, which the replica makes from enm in two stages, opens the loop
* before the wordline rises. A read has no loop to open and skips the wait.
.subckt access_enable en we_q enm acc_b vdd vss

* delay behind the address path
xd1 delay0 en vdd vdd    sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd2 delay0 en vss vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd3 delay1 delay0 vdd vdd sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd4 delay1 delay0 vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd5 delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd6 delay2 delay1 vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd7 enm delay2 vdd vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    $ replica's lce nand and hold chain, wire
xd8 enm delay2 vss vss   sky130_fd_pr__nfet_01v8  w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86

* write lead
xlead0 enm lead0 vdd vss enable_buffer
xlead1 lead0 lead1 vdd vss enable_buffer
xwrite we_q we_n vdd vss enable_buffer

* acc_b
xm1 acc_b enm vdd vdd    sky130_fd_pr__pfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    $ line headers and holding nfets
xm2 acc_b we_n ap1 vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm3 ap1 lead1 vdd vdd    sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm4 acc_b enm an1 vss    sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    $ two in series, starts the wordline
xm5 an1 we_n vss vss     sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
xm6 an1 lead1 vss vss    sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1
.ends access_enable

* ----------------------------------------------------------------------------
* enable_lines  line_k = ~acc_b & ~match_k_n & ~done, wle = ~acc_b & ~done
* ----------------------------------------------------------------------------
* The five lines share one header, since at most the addressed line and wle
* charge in an access. Between accesses acc_b holds every line low, and the
* header floats down to a threshold through wle's branch. done reaches every
* line through its own nfet, so the stop path is done, line, row nand and
* wordline driver.
.subckt enable_lines done acc_b match0_n match1_n match2_n match3_n
+ line0 line1 line2 line3 wle vdd vss

* header
xh1 head1 done vdd vdd   sky130_fd_pr__pfet_01v8  w=6     l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ addressed line and wle at once
xh2 head acc_b head1 vdd sky130_fd_pr__pfet_01v8  w=6     l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58

* line 0
xm01 line0 match0_n head vdd sky130_fd_pr__pfet_01v8  w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ four row gates and wire
xm02 line0 match0_n vss vss sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm03 line0 acc_b vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the line between accesses
xm04 line0 done vss vss  sky130_fd_pr__nfet_01v8  w=5     l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ stop path

* line 1
xm11 line1 match1_n head vdd sky130_fd_pr__pfet_01v8  w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ four row gates and wire
xm12 line1 match1_n vss vss sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm13 line1 acc_b vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the line between accesses
xm14 line1 done vss vss  sky130_fd_pr__nfet_01v8  w=5     l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ stop path

* line 2
xm21 line2 match2_n head vdd sky130_fd_pr__pfet_01v8  w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ four row gates and wire
xm22 line2 match2_n vss vss sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm23 line2 acc_b vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the line between accesses
xm24 line2 done vss vss  sky130_fd_pr__nfet_01v8  w=5     l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ stop path

* line 3
xm31 line3 match3_n head vdd sky130_fd_pr__pfet_01v8  w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ four row gates and wire
xm32 line3 match3_n vss vss sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm33 line3 acc_b vss vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the line between accesses
xm34 line3 done vss vss  sky130_fd_pr__nfet_01v8  w=5     l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ stop path

* wle, the replica row's line
xr1 wle vss head vdd     sky130_fd_pr__pfet_01v8  w=1.7   l=0.15 ad=0.493  as=0.493  pd=3.98   ps=3.98   $ one row gate and wire, timed as a data line
xr2 wle acc_b vss vss    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xr3 wle done vss vss     sky130_fd_pr__nfet_01v8  w=2.7   l=0.15 ad=0.783  as=0.783  pd=5.98   ps=5.98   $ stop path
.ends enable_lines

* ----------------------------------------------------------------------------
* wordline_enable  one gated line, its select settled
* ----------------------------------------------------------------------------
* For slices that hold a single row stage: the access enable and the lines'
* driver with line 0 addressed. wle is line 0, and the replica's own branch
* carries an estimate of its load.
.subckt wordline_enable en done we_q enm wle vdd vss
xaccess en we_q enm acc_b vdd vss access_enable
xlines done acc_b vss vdd vdd vdd wle spare1 spare2 spare3 spare_r vdd vss enable_lines
cw_spare_r spare_r vss 13f   $ one row gate and wire
cw_acc acc_b vss 5f          $ estimated wire
.ends wordline_enable
