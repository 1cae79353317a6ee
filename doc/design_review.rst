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
     - The detector is a copy of the sense stage's skewed inverter, and
       C_rbl is at least 1.4 k C_bl / (1 - 3 sigma_I).
     - Rows function_tt and function, and the zero_margin_mv figure of the
       read_access bench. The 40-sample margin run at ss is not built yet.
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
     - The project row reset_dout. The Icarus reset test is not built yet.
   * - R8
     - Clock to en was 0.9 to 1.0 ns at ss and the read path is 1.3 times
       slower at 85 C.
     - serious
     - Predecoders run from addr_q in parallel with the flag, en enables
       only the last stage, and the DOE takes the read current at the
       weaker temperature end.
     - Row read_access at -40 and 85 C.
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
     - The vdd_current_ua figure of the retention bench (printed, no limit).
   * - R12
     - The function bench raises only 4 of the 16 wordlines.
     - lesser
     - A decoder bench over all 240 address changes.
     - The project row decoder_rows, at tt and ss.

The second review added the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A write that changes both predecoders (address 5, then address 10)
       while en rises can select a third row briefly, whose loop is cut
       and whose wordline pulses with the bitlines driven.
     - serious
     - The last stage sees en through a delay on its rise alone, built as
       a copy of the path from addr_q to the row select.
     - The project row decoder_rows, 241 writes over all 240 address
       changes with the control's own en, at tt and ss. The other corners
       are not run yet, because each run takes about 40 minutes.
   * - S2
     - A write of 1 has its least margin at sf, -40 C, where no mismatch
       run looked.
     - serious
     - The write bench's 40 samples also run at sf.
     - The project row write_sf, 40 samples at sf.
