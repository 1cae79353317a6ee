..
   ============================================================================
   design_review.rst  review findings against the sram16x16 plan
   ============================================================================

sram16x16 design review
=======================

1. Findings
-----------

The plan was reviewed twice before design work, by reading and hand
calculation only. Each finding below held for the plan and was fixed in it.
The last column names the test or signoff row that now covers it, or says
plainly that nothing covers it yet. Severity is serious (the macro fails a row
or its function) or lesser (a gap in coverage or margin).

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - pch_b and wen followed the access flag while wl and lc fell one
       decoder delay later, so a write of 0 was pulled back to 1 through the
       open access device and a read fought the precharge.
     - serious
     - done stops wl and lc at the last driver stage, and pch_b and wen are
       released only when the flag is clear and rwl has fallen.
     - Rows function_tt and function (0x0000 written to address 15), and the
       project row access_order (last wordline fall to precharge turn-on,
       must be positive).
   * - R2
     - Writes ended on the read timer's long path, closing the loop 2.6 to
       3.0 ns after the wordline at ss.
     - serious
     - A write timer of its own in the replica, and a write bench driven by
       the macro's own decoder row, timer and control.
     - Row write_time, 40 samples at ss.
   * - R3
     - Read energy reached 2.45 to 3.5 pJ from late wordline fall, the
       precharge fighting open cells and 22 registers clocked every cycle.
     - serious
     - The stop at the last driver stage, precharge after the wordline, and
       clock-gated address and data registers.
     - Row read_energy, with the bitline swing at the wordline fall printed
       by its bench.
   * - R4
     - k replica cells on one bitline's load fired sae before a data
       bitline reached the sense trip.
     - serious
     - The detector is the sense stage's skewed inverter, widened so that
       its trip stays within 30 mV of the stage's at tt and ss, and C_rbl
       is at least 1.4 k C_bl / (1 - 3 sigma_I).
     - Rows function_tt and function, the project row read_margin (40
       samples at ss on a read slice with the drawn column's bitline
       wire), and the zero_margin_mv figure of the read_access bench on
       the extracted column.
   * - R5
     - The DOE's nominal responses could not see the low-threshold devices'
       spread or the loop devices' share of the read current.
     - serious
     - SNM as mean minus 3 sigma over 20 seeded samples, read current with
       q held at 0 by the closed loop at the weaker temperature end.
     - The DOE's tests and confirming run (make doe), and row read_snm.
   * - R6
     - A tri-state inverter write driver gave bl = NOT din.
     - serious
     - bl = din in a write, and exactly one inversion after the skewed
       inverter.
     - Rows function_tt and function (0x5A5A against 0xA5A5), and the
       project row read_energy_swing (16 bitlines past the trip).
   * - R7
     - dout was unknown after reset because only the control was reset.
     - serious
     - rst_n clears the sense latches.
     - The project row reset_dout on the transistors, and the row
       logic_reset, whose Icarus test counts unknown bits on dout, the
       control's outputs and the model's timing lines after four resets.
   * - R8
     - Clock to en was 0.9 to 1.0 ns at ss and the read path is 1.3 times
       slower at 85 C.
     - serious
     - Predecoders run from addr_q in parallel with the flag, en enables
       only the last stage, and the DOE takes the read current at the
       weaker temperature end.
     - Row read_access at -40 and 85 C, on the extracted column.
   * - R9
     - The standby bench would have written 16 words twice, blowing the CPU
       budget.
     - serious
     - Standby and retention start from .ic and simulate only their idle
       windows.
     - The CI run time recorded in the README.
   * - R10
     - The ILP has no write response.
     - lesser
     - The cell's sizes carry the write, and the DOE's confirming run writes
       a 1 and a 0 at sf and ss, -40 C.
     - make doe, row write_time, and the project row write_sf.
   * - R11
     - In retention the sense stages draw crowbar current from vdd with
       their bitlines at the hold supply.
     - lesser
     - The skewed inverter is sized to bound it, and the retention bench
       prints the vdd current.
     - The project row retention_current, at most 1 uA from vdd at tt.
   * - R12
     - The function bench raises only 4 of the 16 wordlines.
     - lesser
     - A decoder bench over all 240 address changes.
     - The project rows decoder_rows_first and decoder_rows_second, at tt
       and ss.

The review of the first cut and of the plan's changes for the second cut
added the findings below. They were found by reading the first cut's
netlists and by running its own benches at single corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Read energy 11.8 pJ at tt. en and done reached gates in all 16 rows
       and a copy of 15 rows in the replica, and a cell of 216 uA at ss
       discharged a 38 fF bitline fully before done.
     - serious
     - One wordline-enable line (wle) where en's matched delay and done
       meet, past 16 two-input row gates and the replica's row gate. The
       cell resized for the read current the access budget needs, with a
       bitline of at most 22 fF.
     - read_energy at tt, and the project row bitline_swing (at most
       1200 mV at tt).
   * - S2
     - The write of 1 took 2.4 ns nominal and 3.8 ns in the worst sample at
       ss, because q reaches only vdd minus the access device's threshold
       and the loop closed after the wordline fell.
     - serious
     - A fourth DOE response (the cell's flip time) under a 0.9 ns ceiling
       in the ILP, and a loop closed by lce while the wordline is still
       high.
     - write_time (40 samples at ss), the project rows write_sf and
       write_order, and the DOE's confirming run.
   * - S3
     - A CI run took 89 minutes and one corner timed out, because eight
       whole-macro runs of 3.4 GB each swapped.
     - serious
     - signoff runs as many at once as fit in the free memory, benches set
       their largest step, mismatch samples run on slices.
     - The CI time and CPU time recorded in the README for the final
       commit.
   * - S4
     - In retention the sense stages drew 65.8 uA from vdd with their
       bitlines at the hold supply.
     - lesser
     - The sense stage conducts only while enabled by the precharge's
       release, so an idle stage has no path from vdd.
     - The project rows retention_current (at most 1 uA at tt) and
       sense_idle (at most 1 nA from vdd into a disabled stage, input
       swept from 0 to vdd, at tt).
   * - S5
     - Loads copied by hand drifted from the cell (transistor 7 taken as
       0.42 um against 0.84 um, two write-enable loads that disagreed).
     - lesser
     - row_load and column_load, one device a line, widths computed from
       the cell's and the column's size parameters.
     - The decoder, write and read-slice benches and the replica, which
       include them, and a test that the loads carry the cell's threshold
       flavours.
   * - S6
     - Clock to wordline took 1.3 ns at tt against a 1.0 ns plan.
     - lesser
     - The lighter wle line of S1.
     - The clock-to-wordline delay printed by the read_access bench beside
       read_access, with the row lines' wire from the drawn column's
       extraction.
   * - S7
     - The L8 alone cannot confirm its leakage fit.
     - lesser
     - None to the method. The fold-over sets the cell and the L8 alone's
       choice is reported with its failed confirmation.
     - The DOE report in the README, which gives the L8 alone's choice
       and its failed confirmation beside the fold-over's.
   * - S8
     - The read margin rule and the swing limit could not both hold, so
       the bitline would end near 1.3 V of swing.
     - serious
     - The sense trip within 0.45 V of vdd at tt, a stop path of at most
       0.25 ns, and at most 1.5 V/ns of discharge at tt.
     - bitline_swing and read_energy, with the swing at the detector's trip
       printed beside them, and the project row sense_trip (at least
       1.35 V at tt).
   * - S9
     - The loop-cut lines fell on the wordline's own edge and lagged it by
       0.4 ns, so nothing closed the loop before the wordline fell.
     - serious
     - A loop-cut enable line (lce) from the write timer, and done raised
       only after the loop has closed.
     - The project row write_order, write_time and write_sf.
   * - S10
     - A write response taken to q within 10% of a 1 measures the bench's
       loop timing, not the cell.
     - serious
     - The response runs from the wordline's 50% rise to qr at mid-rail,
       with the loop held open.
     - The DOE test that a change of factor 1 moves the response, and the
       confirming run.
   * - S11
     - The replica's detector drew about 4 uA in retention and raised done,
       which then held the access flag clear at the next edge.
     - lesser
     - The detector is idle like the sense stages, and done is held low by
       the precharge.
     - retention_current with the replica included, and the project row
       retention_done (done high at a clock edge after vdda returns).
   * - S12
     - Loads of 256 cell instances and 40 whole-macro margin runs would
       break the CPU budget.
     - lesser
     - One device a line, the decoder bench at a shorter period and in two
       halves that run side by side, the read margin on a read slice, and
       sizes as numbers on kit device lines.
     - The CI time recorded in the README.
   * - S13
     - The replica fits its energy budget only for k of 2 or less.
     - lesser
     - k is 2.
     - read_energy at tt.
   * - S14
     - The write of 1 was thought worst at sf, while the first cut's cell
       was worse at ss.
     - lesser
     - The DOE's flip response is the worse of sf and ss.
     - The DOE's flip response and the rows write_time and write_sf.
   * - S15
     - If en left another clock than addr_q, wle could pulse the previous
       row in a write.
     - lesser
     - The flag and addr_q keep one gated clock in the control.
     - The project rows decoder_rows_first and decoder_rows_second, whose
       halves of the address circuit hold all 240 address changes.

The first design review's second pass added the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - A write that changes both predecoders (address 5, then address 10)
       while en rises can select a third row briefly, whose loop is cut
       and whose wordline pulses with the bitlines driven.
     - serious
     - The last stage saw en through a delay on its rise alone, built as
       a copy of the path from addr_q to the row select. The rows are now
       selected by predecode lines gated by the access enable, a short
       delay behind en, which are all low between accesses.
     - The project rows decoder_rows_first and decoder_rows_second, all
       240 address changes with the control's own en, at tt and ss, and
       make decoder-corners (doc/decoder_corners.rst) at ff, sf and fs.
   * - R14
     - A write of 1 has its least margin at sf, -40 C, where no mismatch
       run looked.
     - serious
     - The write bench's 40 samples also run at sf.
     - The project row write_sf, 40 samples at sf.

The review of the second cut, by its read slice with the drawn column's
wire and its energy read with every block on its own supply, added the
findings below (T), and the review of the plan's lean-read changes, by
reading and hand calculation, added those after them (U).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - sae came 0.63 ns (tt) to 1.07 ns (ss) after a nominal data bitline
       had passed the sense trip, so every bitline swung 1.5 V before the
       latch sampled, read_margin was 1155 mV at ss, and wordline to sae
       took 1.30 of the 4.88 ns access at ss.
     - serious
     - A replica bitline built like a data bitline that falls k times
       faster, a detector that switches where it still falls fast, and
       done and sae each at most two gates behind it, set against the
       weakest data bitline at ss, sf and fs.
     - The project rows read_margin and read_margin_3sigma at ss, sf and
       fs (40 samples each), bitline_swing (at most 900 mV at tt), and the
       rows read_access and read_energy. The detector built does not follow
       the replica bitline (design notes 7.16): sae is timed by the replica
       wordline and gate delays, which the margin rows hold at their
       corners, and the tracking is open in signoff/pending.
   * - T2
     - At fs the sense stage's trip lay 81 mV below vdd, and with its input
       held at vdd the enabled stage's output settled at 0.84 V, about the
       next inverter's trip. No row looked at a read of 1 under mismatch.
     - serious
     - The stage conducts only from the replica wordline's rise until sae
       has latched, with its header on vdda.
     - The project rows read_one_margin and read_one_margin_3sigma, 40
       samples at fs with vdda 20 mV below vdd.
   * - T3
     - dout was the latch's storage node. At fs, 30 fF more on dout turned
       a read of 0 after a read of 1 into a 1.
     - serious
     - dout is driven by a stage of its own.
     - The project row dout_load, 40 samples at fs and ss with 50 fF more
       on dout beside one flop input.
   * - T4
     - The periphery alone drew 2.96 pJ of the 5.24 pJ read energy, more
       than the specification's 2 pJ.
     - serious
     - Each part has a budget in energy and capacitance, and the energy of
       each part is measured with every block on its own supply.
     - Rows read_energy and bitline_swing, and the energy_split bench,
       which prints each part's energy at tt.
   * - T5
     - The retention bench started at 1.0 V from .ic, held for 14 ns and
       read nothing back, so it could not lose a bit.
     - serious
     - The bench ramps vdda from vdd to 1.0 V and back at 0.1 V/ns, holds
       it for at least 200 ns, checks all 256 cells and reads two words
       back; a cell bench gives the hold SNM.
     - Rows retention (stretch), retention_current (at the hold's end),
       retention_read and retention_done, and the project row hold_snm
       (mean minus 3 sigma of 40 samples at tt).
   * - T6
     - The README's threshold tables were from an earlier run.
     - lesser
     - doc/doe_tables.py writes them from a run's build/doe/doe.rst and
       names that run.
     - tests/test_doe_tables.py; the README names the run.
   * - T7
     - pch_b, the bitline and the sense output and dout tracks carried
       more wire than their jobs need.
     - lesser
     - These lines on tracks with little under them, and the latch placed
       so that the stage's output lands on its input.
     - The column's extraction (build/layout/column_loads.spice), which
       feeds every bench, and rows read_energy and read_access.
   * - T8
     - The slices summed every coupling as a load to ground, so each row's
       loop-cut pair was about 8 fF light in the write slice.
     - lesser
     - A coupling between two lines that switch in opposite directions
       counts twice.
     - tests/test_extracted_loads.py and the write rows.
   * - T9
     - The detector's matching is not drawn.
     - lesser
     - None yet. The replica column is the first block to draw once the
       specification is built.
     - Nothing yet.
   * - T10
     - An idle sense stage draws 4.45 nA at fs, 71 nA for 16 stages in
       standby.
     - lesser
     - Leakage, not a path, so it stays a note in the datasheet.
     - The project row sense_idle at tt.
   * - U1
     - No sae time met both the read margin and a 0.7 V swing at tt.
     - serious
     - The swing budget is 0.9 V with a bitline of at most 14.5 fF.
     - Rows bitline_swing and read_margin at sf.
   * - U2
     - Three parts of the read energy were budgeted under their floors.
     - serious
     - Each part's budget is set from its floor, 1,980 fJ in all.
     - Row read_energy and the energy_split bench.
   * - U3
     - A detector enabled on pch_b could drift at fs and raise done as the
       wordline rose.
     - serious
     - The sense stages and the detector conduct only from the replica
       wordline's rise until sae has latched.
     - Row read_margin at fs, whose read slice holds the replica.
   * - U4
     - "Above 0 mV in every sample" of 40 certifies about 2.2 sigma.
     - serious
     - The margin rows also hold the mean minus 3 sigma above 0 mV.
     - The project rows read_margin_3sigma and read_one_margin_3sigma.
   * - U5
     - A read of 1 at fs needed vdda within about 20 mV of vdd.
     - serious
     - The sense stages' and the detector's headers sit on vdda.
     - The project row read_one_margin, run with vdda 20 mV below vdd.
