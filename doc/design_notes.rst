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

2. Whole macro
--------------

2.1 Row driver missing from the block lists
   The first whole-macro run failed because the decoder's schematic list
   lacked spice/row_driver.spice, which holds address_buffer, row_stage and
   en_delay. The decoder and replica now list it.

2.2 Simulation time and memory
   Each instance of a SKY130 transistor carries its own copy of the
   model's 48 bins, so the whole macro (about 4300 devices) takes about
   4.3 GB and 4.7 minutes to set up in ngspice. The first function run at tt
   took 25 minutes with the default sparse solver. With KLU the same run
   took 14.3 minutes, so every simulation of the configuration uses KLU.

2.3 Memory of a whole sign-off run
   Sign-off starts eight simulations at once. The first whole run started
   the five function corners and both read_access temperatures together,
   and memory was exhausted within a minute, before any of them had left
   set-up. Most of each run's 4.3 GB is model bins that are written once
   and never read again, so .ci/run adds a swap file that brings memory
   and swap to 48 GB.
