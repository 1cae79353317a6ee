..
   ============================================================================
   design_notes.rst  design failures met while building sram16x16
   ============================================================================

sram16x16 design notes
======================

Each failure below was met in a simulation of this project. The note gives
what failed, its cause and the fix that was made. Figures are from the
schematic unless a note says otherwise.

1. Bit cell and threshold assignment
------------------------------------

1.1 Write of 1 at ss, -40 C
   The first cell (transistor 1 at 0.42 um, transistor 3 at 0.84 um) did not
   write a 1 at ss, 1.62 V and -40 C. q reached only 0.74 V within the
   wordline pulse while inverter A trips at 0.65 V, so qb fell only to
   1.34 V and the closing loop restored the old value. Widening transistor 3
   alone moved the trip point from 0.65 to 0.61 V, because that device sits
   near its threshold. The access device was widened to 1.26 um so that q
   climbs faster, transistor 3 to 2.52 um, and transistor 4 to 1.26 um so
   that qr rises early.

1.2 Read SNM after the wider access device
   With the 1.26 um access device the read SNM fell to 36 mV (mean minus
   3 sigma), because the access device outweighed the read pull-down.
   Transistors 5 and 6 were widened to 1.68 um.

1.3 Read SNM at ff
   With transistors 5 and 6 at 1.68 um the read SNM at ff was 127 mV, too
   close to the specification's 120 mV. Both were widened to 2.1 um, which
   gives 168.7 mV at ff and costs about 0.05 ns on each write.

1.4 L8 main-effects fit of leakage
   The main-effects fit of the eight L8 runs predicted -30 pA for the chosen
   cell, which simulated at 164.5 pA, so the confirmation missed by far more
   than 10%. A low-threshold pfet leaks 190 to 250 nA, over a thousand times
   the whole cell's leakage, and in the L8 every main effect is aliased with
   two-factor interactions, so interactions of a few hundred pA landed on
   the effects of transistors 6 and 7. A fit of log leakage was worse. The
   L8 was completed by its fold-over (eight more runs with every level
   inverted), which frees the main effects of two-factor interactions, and
   the leakage fit is weighted to relative error. The confirmation error is
   now below 1% on all three responses.

1.5 SNM curve check
   The check in measure/snm.py that rejects a curve that is not monotonic
   sorted the curve first, so it could never fire. It now checks the curve
   in sweep order, with a test.

1.6 Cell netlist in the SNM bench
   The read_snm bench failed in sign-off with an unknown subcircuit sram7t,
   because the cell is not a listed block. The deck now includes
   spice/sram7t.spice.

1.7 Closing write of a 1
   In the cell-alone write at ss, 1.62 V and -40 C, q reached only vdd
   minus the access device's threshold while the wordline was high, and
   rose to 90% of vdd through transistor 7 after the loop closed. At the
   least width that took 0.68 ns and brought the write of a 1 to 1.88 ns.
   Transistor 7 was doubled to 0.84 um, which gives 1.78 ns. The ILP's
   choice and its confirmation did not change.

1.8 Linear fit of the flip time
   With the flip time as a fourth response, its linear fit predicted
   0.893 ns for the chosen cell, which simulated at 0.790 ns, 11.5% off and
   outside the 10% confirmation. The runs span 0.4 to 2.8 ns and the
   factors act as ratios on the time. The flip time is now fitted to its
   logarithm and the ILP holds the fitted logarithm under log(0.9 ns). The
   confirmation is within 0.2%.

1.9 Read current of the resized cell
   The cell was resized for a bitline of at most 22 fF, which it meets at
   about 16 fF with a 0.42/0.6 um access device. It reads 43.6 uA at tt,
   32% over the 33 uA that 1.5 V/ns into 22 fF allows. A 1.6 um access
   length gives 34.7 uA at tt but a flip of 1.31 ns at ss, over the 0.9 ns
   ceiling, and the flip stays under it only up to about 0.7 um. A weaker
   read pull-down costs read SNM, which is 128.8 mV at sf against 120 mV,
   and a low-threshold transistor 3 or 4 leaks 2.7 nA or 198 nA. No size
   was found that meets both, so the bitline still swings fully in a read
   (section 4.10).

1.10 Line loads behind the cell's flavours
   After the DOE chose a low-threshold access device and loop-cut pfet,
   row_load and column_load still carried the old flavours, and
   column_load kept its own copies of the column's sizes (a 10 fF wire
   against 7.92 fF, 1.0 um precharge and write devices against 0.64 um).
   The loads now take every width from the cell's and the column's
   parameters, and a test compares their flavours and the sense block's
   gate sizes with the blocks.

2. Column and replica
---------------------

2.1 Write timer delay cell at ss
   The first write timer used sky130_fd_sc_hd__dlygate4sd3_1, whose
   0.42/0.5 um high-threshold pfet fails the model's parameter check at ss
   and -40 C, so the replica did not simulate at that corner. The delay is
   now two sky130_fd_sc_hd__buf_1 ahead of the timer flop, which gives 1.02
   to 1.11 ns from rwl to done at ss.

2.2 Replica loads
   The copy of the other 15 rows' en gates on the replica's enable line
   lacked one nfet and had pfets of 2.5 um a row against 3.5 um, and the
   replica wordline carried 15 fF of wire and 0.42 um dummy gates against a
   data row's 20 fF and 1.26 um access gates, so rwl would have led the data
   wordlines. Both loads now copy a data row at the cell's present sizes,
   and rwl trails a data wordline by 26 ps on the rise at tt.

2.3 Replica bitline below its rule
   The replica bitline of 100 fF met the rule C_rbl >= 1.4 k C_bl / 0.75
   for neither the first cell's 29 fF bitline nor the resized cell's 38 fF.
   Its MIM capacitor was enlarged to 7.9 um a side, which gives 156 fF
   against 142 fF at tt.

2.4 Write timer after the resize
   With the timer's inverters 0.68 um long, the loop closed 2.35 ns after
   the wordline's rise at ss and the write took 2.54 to 2.75 ns over 40
   samples, against 2 ns. The resized cell's slowest flip of qr over 40
   samples is 1.04 ns alone and 1.11 ns in the write slice, so the timer
   was shortened to 0.4 um. The write now takes 1.63 to 1.80 ns at ss with
   the loop closing at least 0.38 ns after the slowest flip.

2.5 Stop path
   From the detector's output to the wordline's fall took 268 ps at tt,
   against 250 ps. The detector's output inverter, done's pull-up and the
   wle and wordline pull-downs were widened, which gives 247 ps and costs
   21 ps of clock to wordline. From the replica bitline crossing the trip
   the path is still 450 ps, of which about 200 ps is the detector's own
   response.

2.6 Sense latch energy
   The kit's set flop and output inverter in each column took about 86 fJ
   in a read of 0 that flips them, 1.4 pJ for 16 columns against a
   0.30 pJ share of the read energy, and its clock alone took 18 fJ. A
   latch of the project's own, whose storage node is dout and whose sae
   load is two 0.64 um gates, takes 27 fJ at tt. Its sae to dout is
   0.50 ns at ss, -40 C, against 0.71 ns for the kit flop.

2.7 Operating point of the read benches
   Started from .ic with an operating point, read_energy took 607 s of CPU,
   most of it in the operating point. With the supplies ramped from uic
   and only the measured cycles simulated, it takes 278 to 400 s with the
   same figures (5.532 against 5.533 pJ). The retention bench was cut from
   28.5 to 19 ns, just past the first clock edge after vdda returns, which
   brought it from 590 to 349 s.

2.8 Replica detector response
   The replica's detector, a copy of the data columns' sense stage, took
   0.66 ns at ss, 1.62 V, -40 C (0.21 ns at tt) from the replica bitline
   passing 0.45 V below vdd to its output's 50% rise, and rbl was down to
   0.51 V when it fired (read slice). Its 0.42 um header and 0.84 um
   pull-up charge the next gate slowly from a trip close to the pfet's
   threshold. The detector is now a subcircuit of the replica with four
   times the pull-up and twice the pull-down width, whose trip with its
   input on its output is 1.463 V at tt and 1.285 V at ss, against the data
   stage's 1.453 V and 1.311 V. It fires 0.23 ns sooner at ss. Its gate
   adds about 8 fF to rbl, so the capacitor went from 4.5 to 4.4 um, which
   keeps the replica wordline to rbl at 1.0 V at 0.71 ns at ss.

2.9 sae behind done
   sae came from done through the kit's and2b_4, four stages after the
   detector. It is now a nor of rd_n and we_q, two stages after it, which
   brings sae 0.2 ns sooner at ss. sae and done still fall together when
   the precharge turns the detector off.

2.10 Latch race at the end of a read of 0
   In a read of 0 after a read of 1 the latch must raise dout_b before the
   stage's clamp pulls bl_n low at the precharge, or xm8 and xm9 restore
   dout to 1. Six mismatch samples at fs on the read slice left 4 to 45 ps
   between the two. xm5 was narrowed from 0.64 to 0.42 um and keeper xm12
   shortened from 0.7 to 0.5 um, which gives 23 to 64 ps and 53.2 fJ a
   column in place of 55.3 fJ, with sae to dout at 0.53 ns at ss. The
   sooner sae of 2.9 widens the gap again.

2.11 pch_b buffer
   The column energy bench, which puts each column block and control
   buffer on a supply of its own, gives 297 fJ a read at tt for the pch_b
   line with the kit's buf_8. buf_4 saves 61 fJ of the whole read energy
   and moves pch_b's edges by 6 and 14 ps at tt, with no change in the
   write time at ss, so pch_b is driven by buf_4.

3. Decoder and row drivers
--------------------------

3.1 Loop closed before the wordline fell
   In the first row stage the lcb gate sat one gate after done_b and the
   wordline two, so at tt lcb's 50% rise came 9 ps after the wordline's 50%
   fall and lcb reached 0.36 V 132 ps before the wordline did. Each
   loop-cut gate now holds the loop open while the wordline is high.

3.2 Loop cut too close behind the wordline
   The first lc driver led the wordline by only 19 ps at tt. A 4 um stack
   and an 8 um lc pfet give 75 ps at tt and 114 ps at ss. After the cell
   was resized, the lcb line was about five times heavier, and its gate
   stack and closing pfets were widened to 8 um.

3.3 Race between the predecoders
   On a scratch bench of the decoder with 16-column row loads and wen high,
   a write of address 10 after address 5 with the lower address bits 300 ps
   late at tt raised wl9 to 1238 mV and lc9 to 1812 mV with en fed straight
   to the last stage, so word 9's loop opened and would have been
   overwritten. With en_delay the worst unselected wordline stayed at
   1.6 mV at tt and 1.1 mV at ss with 500 ps of skew.

3.4 Decoder bench run time
   A forced 50 ps step made the first cut's 241-access decoder bench take
   about 100 minutes, and a 500 ps largest step 38 to 39 minutes. A step
   that coarse moves edges by far more than 1%, so the second cut's bench
   runs the row side alone with one-device line loads at a 20 ps step. It
   took 28.5 CPU minutes at tt at a 7.5 ns period. A 50 ps step halved
   that but moved the wordline delays by 1.4 and 1.8% and the largest
   glitch by 26%. The period was cut to 7.0 ns, which still leaves 0.56 ns
   for the en flop's reset recovery at ss, and devices whose terminals
   have not moved are bypassed, which moved no figure by more than 0.13%.
   The bench now takes about 23 CPU minutes a corner, over the plan's
   8 minutes for one run. Device evaluation is 80% of it, about 1,400
   Newton iterations an access on some 920 transistors, so no step or
   period that keeps the 1% rule brings it to the budget.

3.5 Wordline enable in a read
   The three inverters between enm and the wle nor, which let lce open the
   loop ahead of the wordline in a write, cost 0.25 ns of clock to
   wordline in a read at ss, where no loop is opened. lead2 is now
   ~(enm & (~we_q | lead1)), so a read waits one gate and a write two
   inverters more. With the wle nor's pull-ups at 6 um and the wordline
   pull-up at 5 um, clock to wordline at ss, -40 C fell from 2.46 to
   2.22 ns (whole macro). In a write at ss the loop now opens 180 ps ahead
   of the wordline's rise, against 340 ps before. A wider wle input on the
   row gate (2.5 um in place of 1.5 um) took 24 ps off the stop path but
   delayed the wordline's rise as much, so it moved the read slice's swing
   by 16 mV and was not kept.

3.6 Decoder bench in halves
   No largest step above 20 ps keeps the decoder bench's figures within
   1%. Over its first 20 accesses 30 ps moved the timing figures by 0.52%
   but the largest glitch by 8%. The address circuit is therefore run as
   two benches of 121 accesses each, both from reset, the second starting
   at the first's last address, so that together they hold all 240
   changes. At tt and ss the first half gives exactly the whole bench's
   figures and the second's shared changes agree within 0.02 ps. CPU time
   is the same, and the two halves run side by side in about 12 minutes.

4. Whole macro
--------------

4.1 Row driver missing from the block lists
   The first whole-macro run failed because the decoder's schematic list
   lacked spice/row_driver.spice, which holds address_buffer, row_stage and
   en_delay. The decoder and replica now list it.

4.2 Simulation time and memory
   Each instance of a SKY130 transistor carries its own copy of the
   model's 48 bins, so the whole macro (about 4300 devices) takes about
   4.3 GB and 4.7 minutes to set up in ngspice. The first function run at tt
   took 25 minutes with the default sparse solver. With KLU the same run
   took 14.3 minutes, so every simulation of the configuration uses KLU.

4.3 Memory of a whole sign-off run
   Sign-off starts eight simulations at once. The first whole run started
   the five function corners and both read_access temperatures together,
   and memory was exhausted within a minute, before any of them had left
   set-up. Most of each run's 4.3 GB is model bins that are written once
   and never read again, so .ci/run adds a swap file that brings memory
   and swap to 48 GB.

4.4 Read energy
   The first whole-macro energy read at tt drew 11.8 pJ against the
   specification's 2 pJ, 9.4 pJ of it from vdd. Two causes were found in
   the supply currents. The resized cell discharges its 38 fF bitline in
   about 0.2 ns, long before done can stop the wordline, so every bitline
   swings the full 1.8 V (2.0 pJ from vdda with the replica bitline). The
   en lines carry about 17 um of gate a row, since en enters the loop-cut
   gates as well as the wordline gate, and the replica carries a copy of
   the other 15 rows' load, so each access charges two lines of about
   0.4 to 0.6 pF beside the decoder and control. The row is still open.

4.5 Write time at ss
   The whole-slice write bench at ss, nominal cell, gave 2.43 ns against
   the specification's 2 ns. The wordline is high for 1.53 ns, the loop
   closes 0.42 ns after the wordline falls because each loop-cut gate
   holds the loop open while the wordline is high, and q then takes
   0.47 ns to reach 90% of vdd through transistor 7. Doubling transistor 7
   was the first attempt. The row is still open.

4.6 Whole-macro run time at -40 C
   With eight simulations sharing the machine, the whole-macro function run
   took about 20 minutes at tt, ff and fs and about 35 minutes at ss, but had
   not finished after 75 minutes at sf, 1.62 V and -40 C, so that corner of
   the function bench has no figure yet. The read access runs at ss took up
   to about 40 minutes. Alone, the sf run took 27.5 minutes against 6.6 at
   tt with the same time points, most of it in its initial operating point,
   which failed dynamic gmin stepping and fell back to true gmin stepping.

4.7 Function bench from ramped supplies
   The function bench now starts from uic with every supply ramped from 0
   over 1 ns, while reset is held low until 3 ns, so no operating point is
   solved. The sf run then took 5.5 minutes alone (326 s of CPU) with no
   bit errors. At tt the last wordline fall to precharge turn-on stayed at
   251 ps, as with the operating point, so the start moves no figure.

4.8 Swap file
   With -j set from the free memory at 4 GiB a run, the swap file of 4.3 is
   no longer needed and .ci/run no longer adds one. A whole-macro run holds
   about 3.4 GB.

4.9 Netlist expansion of the whole macro
   With the second cut's decoder and replica merged, the function bench
   took 12 minutes at tt and at sf on a shared machine, against 5.5 minutes
   alone earlier. ngspice's own counts (rusage) put 262 s in subcircuit
   and parameter expansion and 120 s in parsing, before the first time
   point. The expansion time grew with the square of the instance count
   (256 bit cells alone took 64 s and 512 took 254 s), and the kit's
   per-instance model bins were taken for its cause, so the kit flop in
   each sense latch gave way to a latch of the project's own. The cause
   was found later in the project's own netlists (4.13). A 40 ps largest
   step halved the
   transient's time but moved the access order by 2.5%, so the function
   bench keeps 20 ps.

4.10 Read energy of the second cut
   With the wle line, the resized cell and the sense latch of 2.6, the
   energy read took 4.48 pJ at tt against the specification's 2 pJ (CI run
   of commit 0afd03b), down from 11.8 pJ. Slices with each block on its own
   supply put 0.76 pJ in the wle line and the addressed row stage, 0.66 pJ
   in the replica, its detector, timer and sae driver, 0.34 pJ in the en,
   wen and pch_b buffers with the columns' gates, and 0.90 pJ in the 16
   sense stages and latches, each several times its share of the plan's
   1.86 pJ. Every bitline still swings fully (1.80 V at tt), see 1.9. The
   row is still open.

4.11 Read access after the resize
   The first cut met read access at 4.19 ns with a cell that read 216 uA
   at ss. The resized cell reads 23 uA there, and read access at ss became
   5.41 ns at -40 C and 5.28 ns at 85 C, against 5 ns. Clock to wordline
   takes 2.46 ns of it, against 1.3 ns in the plan. The replica bitline,
   sized for a 22 fF bitline, was cut to the rule's 63 fF for the resized
   cell's 16.4 fF (a 4.5 um capacitor in place of 5 um), which gives
   5.26 ns at -40 C and 5.12 ns at 85 C (CI run of commit a59b6e8); a
   3.5 um capacitor gave 5.00 ns at -40 C but would break the rule. The
   row stayed open until the changes of 4.12.

4.12 Read access after the read path changes
   With the detector of 2.8, sae of 2.9 and the wordline enable of 3.5,
   read access at ss, 1.62 V is 4.60 ns at -40 C and 4.42 ns at 85 C
   (signoff sim read_access, schematic), against 5.26 and 5.12 ns, and
   the row is met. The bitline swing at tt fell from 1773 to 1686 mV and
   the read energy from 4.45 to 4.44 pJ (signoff sim read_energy), both
   still open. The replica reaches the detector's trip when the data
   bitline has swung 771 mV, and the detector and the five stages of the
   stop path take about 0.5 ns more at 2.5 V/ns, so the 1.2 V swing needs
   either the plan's 1.5 V/ns cell or a stop of under 0.2 ns from the
   trip.

4.13 Expressions on kit device lines
   The slow expansion of 4.9 comes from the project's netlists, not the
   kit. Any {} expression on a line that calls a kit transistor, even
   w={0.42}, makes ngspice's expansion grow with the square of the number
   of such lines, while numbers alone do not: 256 cells with expression
   sizes took 73 s to set up and the same cells with numbers under 2 s.
   The macro had about 1,950 such lines in the cell, the precharge and
   write driver, the row stage's enable inputs and the write timer. With
   numbers there, and the parameters kept for the load subcircuits, the
   function bench at tt takes 13 s to set up in place of 189 s, 320 s of
   CPU in place of 607 s, and 2.80 GB in place of 3.21 GB, with the same
   figures. A test holds the numbers equal to their parameters. Mismatch
   samples now draw differently, so sampled figures moved once.

4.14 Standby bench run time
   With the drawn column's extraction, the standby bench at ff took
   15 minutes in CI, nearly all of it in two operating points of the whole
   macro under the array's .ic (dynamic gmin stepping), against a budget of
   8 minutes for the longest run. Started from uic with ramped supplies
   instead, the current read after 50 ns was 6% (zeros) and 17% (ones)
   low, because nodes held by leakage alone settle over about a
   microsecond. The bench now runs 3 us from uic with a 20 ns largest
   step and reads the last 0.5 us. It gives 0.10936 and 0.033047 nA a bit
   against 0.10937 and 0.033058 from the operating point, in 54 s
   (signoff sim standby --corner ff).

5. Drawn column
---------------

5.1 Stacked gates at the poly spacing
   The schematic gave each stacked pair of gates 0.15 um of uncontacted
   diffusion between them, but poly spacing is 0.21 um, so the drawn inner
   diffusions of the write driver's and the latch's stacks are 0.21 um
   long. Their device lines now carry the drawn areas and perimeters, and
   the loads test compares only width and length for the drawn blocks.

5.2 Wire counted twice
   With the extracted column under every whole-macro bench, the decoder's
   20 fF on each row line and the top level's 20 fF on pch_b, wen and sae
   would have been counted a second time. They were removed, and the
   slices take 16 times each line's capacitance in one extracted column
   (measure/extracted_loads.py). The extraction gives 10.9 fF of wire on
   the bitline against the 7.9 fF estimated from a 2.72 um cell pitch,
   4.8 fF a column on pch_b (77 fF across the macro against 20 fF), and
   1.36 fF a column on a wordline (21.7 fF across the row against 20 fF).

5.3 Array state on the extraction
   Every whole-macro run stopped with an .ic syntax error once the column
   was extracted. The stimulus named each cell's qr as x5.qr, which the
   flat extraction calls x5_qr, and signoff renames a deck's own probes
   for the extraction but not those of an included file. The generator
   now writes the extraction's name in the whole-macro stimuli and the
   schematic's in the slices, whose column is the bench's own. The
   whole-macro benches therefore no longer run with --schematic.

5.4 Spare sense stage
   read_access and read_energy place a spare sense_stage to find the trip
   voltage. It came with the column's schematic files, which the
   extraction replaces, so both benches failed on an unknown subcircuit.
   They now include spice/sense.spice themselves.

5.5 Read path on the extraction
   The column's own row, wordline rise to dout fall in a read of 0 with sae
   held high, takes 942 ps at tt on the extraction against 685 ps on the
   schematic with its estimated bitline wire (signoff sim column_read,
   with and without --schematic). A probe run at tt split the extracted
   figure into 153 ps from the wordline to the bitline 0.3 V down, 523 ps
   from there to the sense output's 50% rise, and 267 ps on to dout,
   against 67, 261 and 183 ps on the schematic without wire. The bitline's
   wire, the 1.4 fF that the sense output carries on its met2 track down
   to the latch, and dout's track beside din's (0.9 fF between them) take
   the difference. Read access at ss, 1.62 V rose from 4.60 to 4.88 ns at
   -40 C and from 4.44 to 4.70 ns at 85 C, the read energy at tt from
   4.35 to 5.24 pJ, and the bitline swing fell from 1683 to 1648 mV, while
   the slowest of the 40 writes at ss stayed at 1.73 ns (single runs of
   signoff sim at each row's corner). The periphery was drawn to pass DRC
   and LVS first and has not been compacted, so these tracks are longer
   than they need be.

5.6 Planted fault after the drawn junctions
   The macro's sign-off failed on its planted write-driver fault, because
   the patch no longer applied once the write driver's device lines
   carried the drawn junction areas (CI run of commit 013a3d1). The patch
   was typed again against the new lines, with the same two gate changes.

5.7 Column energy bench
   benches/column_energy.sp, which no row uses, still instanced
   wordline_enable without the we_q port it gained in 3.5, so it no
   longer ran. we_q was added while its wire loads were moved to the
   extraction. The bench has not been run since.

5.8 Sense stage on vdda under the write driver
   With the sense stage moved onto vdda it could not stay under the write
   driver's vdd well without 1.27 um of nwell spacing. The write driver was
   flipped so that its pfets face the array, and the precharge moved into
   the stage's vdda well, which also shortened the bitline's run into the
   periphery from 9.3 to 7.2 um and gave the seam's vdda a track of its own.

5.9 Poly pads at adjacent levels
   The precharge's pch_b pad sat 0.14 um diagonally from the stage's foot
   pad (poly.2), and in the latch the hold_b pad sat 0.18 um from the pad
   of the read of 1 branch's gate. The first pad moved 0.125 um, and the
   sen and one levels of the latch were swapped.

5.10 Storage nodes side by side
   hold and hold_b ran in parallel in the latch's second row pair with
   0.89 fF between them, a Miller load since they switch in opposite
   directions. rst_n now runs between them, which leaves 0.51 fF.

5.11 Bitline on metal 3
   Moving the bitline to metal 3 cut its row-line crossings from 2.63 to
   1.93 fF but raised its coupling to vss and the substrate from 2.56 to
   4.31 fF, 9.83 against 9.64 fF in all, so it stays on metal 2 at
   0.14 um with pads at its vias. Narrowing the row lines under it saved
   only 0.12 fF, since the crossings are mostly fringe, and was not kept.

5.12 Read of 0 on the extraction
   With the latch of 7.6 drawn, column_read took 1912 ps at ss against its
   1500 ps limit (617 ps at tt and 946 ps at ss on the schematic). hold_b
   rose through two 0.42 um pfets in series into about 4 fF of wire and
   gates (545 ps), one 0.42 um nfet drove dout (327 ps), and the stage's
   0.42 um header slowed bl_n's rise. Widening hold_b's pull-up to 1.26 um
   and dout's nfet to 0.84 um saved about 290 ps at ss, the header at
   0.84 um 130 ps and the read of 0 sample at 0.84 um 37 ps, and column_read
   is 1270 ps at ss (signoff run signoff/column.toml). Each column draws
   about 10 fJ more in that read at tt. A 0.84 um nfet in the data inverter
   loaded bl_n and made the read 22 ps slower, and was not kept.

6. Model and logic
------------------

6.1 Reset held from time zero
   The model bench's read sequence in Icarus read unknown words at first.
   rst_n was low from time zero, and control.sv clears its registers on the
   falling edge of rst_n, which a signal that starts low never has in
   simulation. The flag, we_q and addr_q stayed unknown until the first
   clock edge, so the first write was lost. Both Icarus benches now assert
   rst_n by a falling edge after time zero. The transistor benches are not
   affected, since their supplies and rst_n ramp from 0 V.

6.2 Parameter names in Icarus
   A case statement on the string read from the model's parameter file
   matched wrongly in Icarus 13, so the model looks each name up in a list
   of the seven delays and stops on a name it does not know.

6.3 Control's setup at the slow Liberty corner
   The routed control missed setup at ss_100C_1v60 by 1.77 ns with the
   flow's own clock tree, which put two buffers each on clk and on the
   access clock. With a tree on the data clock alone it missed by 1.11 ns,
   on every registered output and on the inputs into the clock gates. The
   outputs had all been held to the 1.0 ns that the plan gives en, while
   pch_b, wen, we_q and din_q need only be set by the wordline's rise at
   2.0 ns; with those budgets it missed by 0.61 ns, and with no port
   buffers, since the macro's top level buffers the loaded outputs, by
   0.435 ns (flow bench, run outside CI). The rest is the access clock gate
   (0.42 ns) and the en and addr_q registers' clock to Q on the gate's slow
   edge (0.90 ns). With the access registers on the ungated clock and cs as
   their enable, the worst path moved to the inputs: cs through the enable
   multiplexers missed addr_q's set-up by 0.48 ns, so that change was not
   kept. The plan's window of 0.5 ns input set-up and 1.0 ns clock to en is
   about 0.45 ns short at this corner whichever side the clock favours. It
   is not fixed and is listed in signoff/pending.

7. Lean read
------------

7.1 Replica detector on a fast ramp
   With the replica bitline built like a data bitline (two cells, the
   drains of 14 cells that never turn on, a column's precharge and a copy
   of the drawn bitline's wire), a standard inverter as its detector fired
   only with rbl at 0.6 V, and one with a low-threshold pull-up near 0.7 V
   at tt, since the pfet barely conducts 0.5 V below vdda. A diode foot, a
   feedback pfet, a buffered two-stage detector and a dynamic rd_n changed
   little, and sae came about 410 ps after the wordline at tt with margins
   near 0.5 V. The detector is now a ratioed stage on vdda (a 2 um
   pull-down over a diode foot against a 0.84 um pfet with its gate on
   vss), which switches with rbl at 1.31 V at tt, where rbl still falls
   fast. A 1.26 um pull-up brought sae to 271 ps at tt but failed the dout
   load check in 4 of 40 samples at fs and left the ff margin negative, so
   0.84 um was kept (read slice, signoff sim read_margin, 40 samples).

7.2 Detector gate on the replica bitline
   A detector input of 3 um added about 9 fF to rbl and cost 30 ps at tt,
   and a 0.42/4 um nfet over 100 ps. The detector's pull-down sits on rbl
   at the least width that fires it in time.

7.3 sae behind the write enable
   sae was a nor of rd_n and we_q with we_q in series, which took 220 ps
   from rd_n. It is now a nand of rd_n and a hold term, hold_sae, with a
   single 5 um pfet from rd_n, so it rises two gates behind the detector
   and stays up until done falls.

7.4 Sense enable names
   The sense enable's delay chain first shared node names with the
   enm_late chain (late0, late1), so sen never rose. Its nodes were renamed.

7.5 Sense stage behind sae
   The data stage's output reaches mid-rail 0.27 ns (ss) to 0.44 ns (fs)
   after sae, even with the bitline 300 to 600 mV past its trip, and the
   latch follows the stage while sen is high. A read of 0 after a read of
   1 therefore needs sen high at least 0.5 ns after sae's rise with the
   stage's 0.84 um pfet (0.7 ns with 0.42 um, which was tried and not
   kept). sen falls a fixed delay after sae, two inverters with 0.45 um
   slow devices, about 0.76 ns after sae at fs. The read of 0 is now the
   slower read from sae (896 against 449 ps at ss, read slice).

7.6 Charge sharing in the latch
   The first latch had the data inverter's output at the top of its read
   of 1 branch, so hold_b shared charge with the discharged tail node each
   time it rose after a read, a 0.23 V dip and 76 fJ over 16 columns at
   tt. sen now sits at the top of that branch.

7.7 dout driver
   A 0.84 um pfet in the dout driver cost 27 fJ a read at tt over a
   0.42 um one, which adds 72 ps to a read of 1. The driver is 0.42/0.42 um.

7.8 Stop path through the gated lines
   With the predecode lines gated by the access enable, done's load grew
   by each line's stop nfet and the shared pull-up, and done to the
   wordline's fall went from 218 to 248 ps at ss. Wider stop nfets and a
   2 um wle pfet in the row gate brought it to 210 ps. A 4 um done pfet in
   the shared pull-up saved 3 ps there but cost 115 ps of clock to
   wordline, and was not kept.

7.9 Predecode pull-ups
   With 0.64 um predecode pfets the new select rose only 26 ps before the
   access enable at ss, so they stay at 0.84 um: the old select then falls
   below 0.3 V about 450 ps before the gated line reaches 0.3 V in a write
   at ss.

7.10 Replica row behind a data row
   With the replica's copy of a gated line at 2.0 um the replica row
   lagged a data row by 34 ps at ss, and by 10 ps at 2.3 um. After the
   decoder's sizing pass it is 1.7 um, and the replica wordline rises 2.4%
   to 3.4% behind a data row's at tt, ss, sf and fs, measured from the
   enable line.

7.11 Energy split of the whole macro
   The stimulus names each cell's qr as the drawn column's flat extraction
   does, which is a syntax error for the column's schematic, so the energy
   split renames those probes when its netlist holds the schematic. With a
   ramped source of its own for each part, the split ran without the
   'timestep too small' stall that 0 V sources in series with vdd met.

7.12 Retention bench step
   The retention bench holds vdda at 1.0 V for 200 ns, where a 20 ps
   largest step took 453 s of CPU at tt against 110 s with 100 ps, with
   the same bits lost, read-back and done figures and a vdd current at the
   hold's end of 0.045 against 0.047 uA (schematic column, run once each).

7.13 Stop path at tt
   With sae 290 ps after the wordline's rise at tt, the 166 ps from done to
   the wordline's fall left the bitlines swinging 992 mV at tt on the read
   slice, against 900 mV. The gated lines' stop nfets went from 3 to 5 um,
   the replica's copy from 1.6 to 2.7 um, done's pull-up from 6 to 12 um
   and rd_n's pull-down from 1.5 to 3 um, which gave 137 ps and 877 mV
   (read slice, nominal). Wider stop devices (a 3 um row nand pfet, 7 um
   line nfets, a 7 um wordline nfet) cost rise time or gained nothing.

7.14 Replica row scaled
   A replica row at a quarter of a data row's driver and load (0.42 um
   devices) rose 6.7% late at ss and 4.6% early at ff, from the
   narrow-width threshold shift at 1.62 V and -40 C. A half row with a data
   row's nand rose 15 to 18% early, and one with 0.42 and 0.64 um nand
   nfets 10 to 17% late. row_stage_half (a 2.5 um driver and 0.64 um nand
   nfets on 8 cells' load) rises within 3% of a data row at tt, ss, ff, sf
   and fs, measured from the enable line, and saves about 120 fJ a read.

7.15 Power-up state of the sense enable
   With the detector's pull-up at 1.2 um, one of 40 samples at sf started
   with done, sae and sen near mid-rail and lost its first read. The loop
   from sae through the sense enable and the detector back to sae has a
   second state at power-up, which only the ready term breaks, a few ns
   later. The pull-up stays at 1.0 um, where no sample showed it; a reset
   term in the loop would remove it and is not built.

7.16 Replica detector without tracking
   With rbl held at vdda and the detector enabled, its output sits at
   1.46 V at tt and 1.13 V at ff, above mid-rail at every corner, because
   its diode-footed pull-down cannot beat the always-on pfet. sae is
   therefore timed by the replica wordline, the sense enable and the
   detector's gate delays, not by rbl: cutting rbl's wire by 1.3 fF moved
   sae by 1 ps. The read margins hold at ss, sf and fs over 40 samples
   with that timing. A skewed CMOS detector on rbl (a low-threshold pfet of
   1.68 or 2.52 um at 0.35 um against a 0.84 or 0.42 um footed nfet) tracks
   rbl but fires later, with a nominal read margin of 535 to 576 mV at tt
   and 646 to 682 mV at ss against 263 and 411 mV, and so a larger swing
   (read slice, nominal). It was not kept. The detector's tracking is open
   in signoff/pending.

7.17 Read of 0 at ss, 85 C on the extraction
   On the redrawn column the whole macro lost the read of zeros after a
   read of ones at ss, 1.62 V, 85 C (read_access 9.85 ns, all 16 bits
   late), while -40 C passed. The bitline stops near 0.9 V once the
   wordline falls, and the stage's low-threshold pfet, with about 0.7 V of
   gate drive through its header and against its own footed nfet, raised
   bl_n at about 1.2 V/ns. The precharge returned about 0.8 ns after sae
   and pulled bl_n back before the data inverter switched. With the stage's
   pfet at 1.68 um and its header at 1.26 um the read passed, but the
   latch's hold fell 125 ps after the precharge began; at 2.10 and 1.68 um
   37 ps after, and a faster stop then lost it again with the bitline
   stopping at 1.02 V. The replica's rwl, which releases the precharge, now
   stays high while sen is high, so no bitline is restored under a stage
   that is still answering. read_access at ss is 3.71 ns at -40 C and
   4.01 ns at 85 C on the extraction (CI run of commit 0a67335). The
   stage's trip rose from 1.453 to 1.489 V at tt and its idle current from
   0.019 to 0.242 nA (sense_trip bench).
