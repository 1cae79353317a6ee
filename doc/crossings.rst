..
   ============================================================================
   crossings.rst  block benches between the specification's corners
   ============================================================================

sram16x16 at the crossings
==========================

1. Corners
----------

The specification's corners pair the slow transistors with the cold end and
the fast transistors with the hot end and the highest supply. Each block's
shortest bench was also run once, nominal and without mismatch, at the
crossings that the specification's ranges allow, which are listed below.
They are defined in signoff/crossings.toml and run by ``make -j8 crossings``
(``signoff sim signoff/crossings.toml BENCH --corner CORNER`` for each bench
and corner, logs in build/crossings/). These runs are outside CI. The
figures below come from the run on commit e6eca8c.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_clow
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
   * - ff_hot_chigh
     - ff
     - 1.98
     - 85
     - high
   * - ss_hot_clow
     - ss
     - 1.62
     - 85
     - low

2. Results
----------

Each bench ran once per corner, nominal, on the schematic. The figures below
are copied from the runs' logs.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_clow
     - ff_hot_low
     - ff_hot_chigh
     - ss_hot_clow
   * - Bit cell, read SNM of the nominal cell (mV)
     - 248.0
     - 184.6
     - 155.3
     - 216.3
   * - Sense stage trip (V)
     - 1.311
     - 1.359
     - 1.528
     - 1.366
   * - Sense stage idle current from vdd (nA)
     - 0.006
     - 2.448
     - 3.247
     - 0.053
   * - Write slice, write time (ns)
     - 1.66
     - 1.13
     - 0.83
     - 1.63
   * - Write slice, failed writes
     - 0
     - 0
     - 0
     - 0
   * - Write slice, wordline fall minus loop close (ps)
     - 743
     - 507
     - 377
     - 678
   * - Read slice, weakest bitline past the trip at sae (mV)
     - 1195
     - 973
     - 1106
     - 1045
   * - Decoder, bad accesses of 241
     - 0
     - 0
     - 0
     - 0
   * - Decoder, en to wordline (ps)
     - 1570
     - 1028
     - 759
     - 1452
   * - Whole macro, bit errors
     - 0
     - 0
     - 0
     - 0
   * - Whole macro, dout bits not 0 after reset
     - 0
     - 0
     - 0
     - 0
   * - Whole macro, last wordline fall to precharge on (ps)
     - 514
     - 272
     - 199
     - 481

No block failed or missed at the crossings. Every write completed, every
bit of the whole macro was written and read back, and the read slice's
weakest bitline was far past the sense trip when sae rose. Three figures
come closest to a limit of the specification or the plan, and none of them
is judged at these corners by a row.

* The read SNM of the nominal cell at ff_hot_chigh is 155.3 mV, at 1.98 V.
  The specification gives read SNM at 1.62 V, mean minus 3 sigma, where
  ff gives 137.1 mV in CI.
* The sense stage's trip at ff_hot_chigh sits 0.452 V below vdd, against
  the 0.45 V that the plan sets at tt.
* A disabled sense stage draws 2.4 to 3.2 nA from vdd at the hot corners.
  This is the off header's leakage, not a conducting path.
