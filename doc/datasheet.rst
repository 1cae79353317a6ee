..
   ============================================================================
   datasheet.rst  datasheet of the sram16x16 macro
   ============================================================================

sram16x16 datasheet
===================

1. Description
--------------

sram16x16 is a synchronous static RAM of 16 words by 16 bits for SKY130
(sky130A, 1.8 V devices), designed at transistor level. It holds per-column
calibration words beside an image sensor's pixel array, where words are read
often and rewritten rarely. One word is one row, so the 4-bit address selects
a row and all 16 columns are read or written together. There is no column
multiplexer and no half-selected cell.

The bit cell is the single-ended seven-transistor cell of Thakral et al., "A
Combined DOE-ILP Based Power and Read Stability Optimization in Nano-CMOS
SRAM", Section 3.1, with its numbering. Transistor 1 is the access nfet from
the bitline to q, transistors 2 and 3 form inverter A (q to qb), 4 and 5
inverter B (qb to qr), and 6 and 7 the transmission gate from qr back to q,
driven by the row's loop-cut pair lcb and lc. A write opens that gate so that
the bitline alone sets q. A stored 0 is q low, which discharges the bitline in
a read. Each transistor is a standard or a low-threshold device, chosen as
described in section 5.

The macro is built from the blocks shown below. The control is synthesised
from SystemVerilog into sky130_fd_sc_hd cells, and every other block is a
hand-written SPICE subcircuit.

::

    clk rst_n cs we addr[3:0] din[15:0]
      |                   |        |
   +--v-------------------v--------v--+   done, rwl
   | control  (SystemVerilog,         |<------------------------------+
   |           sky130_fd_sc_hd cells) |                               |
   +--+--------+-----------+----------+                               |
      | addr_q | en, wen   | din_q, wen, pch_b, rst_n     en, we_q, pch_b
   +--v--------v-----+ wl  +----------------------+   +---------------+--+
   | decoder         |---->| column x16           |   | replica timer    |
   | predecode, row  | lc  | 16 cells, precharge, |   | replica cells,   |
   | gates, wl and   |---->| write driver, sense  |   | write timer,     |
   | loop-cut drivers| lcb |                      |sae| detector -> done |
   |        done --->|---->|                      |<--| sae              |
   +-----------------+     +----------+-----------+   +------------------+
                                      | dout[15:0]

The blocks and the view of each that the figures of this datasheet simulate
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Contents
     - View in simulation
   * - column
     - 16 cells, the bitline precharge and write driver, the sense stage and
       its latch
     - drawn, simulated from its capacitance-only extraction
   * - decoder
     - predecoders, four predecode lines gated by the access enable, 16 row
       gates with their wordline and loop-cut drivers
     - schematic with estimated wire
   * - replica
     - half-size replica row, replica bitline of two cells storing 0 built
       like a data bitline, detector, sense enable, write timer, done and
       sae drivers
     - schematic with estimated wire
   * - control
     - clock-gated address, write-enable and data registers, access flag,
       precharge and write-driver release
     - schematic of the synthesised cells

The control's cells are simulated from the kit's sky130_fd_sc_hd netlists,
which carry no junction areas and no wiring inside the cell, so clock to
wordline, read access and the model's delays are shorter than the cells'
extracted views would give.

2. Pins
-------

The pins are listed below. Every testbench drives the inputs through
sky130_fd_sc_hd__buf_2 drivers on a supply of their own.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - clock, an access starts at its rising edge. cs, we, addr and din must
       be set up 0.5 ns before it and held until 0.5 ns before the next
       rising edge (section 3.2).
   * - rst_n
     - input
     - asynchronous reset of the control registers and the output latches,
       active low
   * - cs
     - input
     - chip select, active high
   * - we
     - input
     - write enable, 1 writes and 0 reads
   * - addr[3:0]
     - input
     - word address
   * - din[15:0]
     - input
     - write data
   * - dout[15:0]
     - output
     - read data, held until the next read, driven from the column's sense
       latch by a stage of its own. The read access of section 4.2 holds
       with one sky130_fd_sc_hd__dfxtp_1 input and 10 fF on each bit. Reads
       are still right with one dfxtp_1 input and 60 fF (dout_load row), but
       with 60 fF the read access at ss, 1.62 V and -40 C misses the
       specification's 5 ns.
   * - vdd
     - supply
     - periphery, 1.62 to 1.98 V
   * - vdda
     - supply
     - array, bitline precharge and replica column. Equal to vdd in
       operation, down to 1.0 V in retention.
   * - vss
     - ground
     -

3. Operation
------------

3.1 Read and write cycles
~~~~~~~~~~~~~~~~~~~~~~~~~

An access starts at the rising edge of clk with cs high. The control captures
we and addr, and din in a write, in clock-gated registers, and sets its access
flag. A clock edge with cs low clocks no register and starts no access. The
predecoders work from the captured address at once, while the flag raises en
and pch_b, which turns the bitline precharge off. A short delay behind en
gives the access enable, which raises one of four gated predecode lines. Each
row gate combines a gated line with an ungated one, and the gated lines are
low between accesses, so no row is enabled while the selection is still
changing.

In a write the row's loop-cut pair opens the cell's loop no later than its
wordline rises, and the 16 write drivers set each bitline to din. A write
timer in the replica block first closes the loop while the wordline is still
high and the bitline still held, and then raises done, which drops the
wordline.

In a read every cell of the row that stores 0 discharges its bitline. The
replica wordline rises with the addressed one and raises the sense enable
sen, which turns on the 16 sense stages and the replica's detector, all on
vdda. The detector raises done and sae together, each two gates behind it.
done drops the gated predecode line and so the wordline, and clears the
access flag. While sae is high each column's latch takes its sense stage's
output, and sen falls a fixed delay after sae, once the latches have taken
the read. dout is driven from the latch by a stage of its own and holds until
the next read. The detector's output sits above mid-rail whenever it is
enabled, so sae follows the replica wordline by gate delays rather than the
replica bitline (design notes 7.16).

The access ends in a fixed order. The wordline falls first, and the precharge
and write drivers are released only once the flag is clear and the replica's
rwl has fallen, which waits for both the replica wordline and the sense
enable sen, so no bitline is restored under a sense stage that is still
answering. The model lets rwl follow the wordline alone, so its precharge
returns earlier than the transistors'; no row of the model depends on it.
The precharge then restores the bitlines, and done falls well before the
next clock edge.

3.2 Timing diagram
~~~~~~~~~~~~~~~~~~

The order of the edges in a write and in a read of address A is shown below.
It is drawn to order, not to scale. sae does not pulse in a write, and lc
does not pulse in a read.

::

               write, we = 1                            read, we = 0
   addr, din ==X== A, D ==X===========================  ==X== A ====X=============================
   clk       ____/-------------------\_________          ____/-------------------\_________
   pch_b     ______/-----------\_______________          ______/--------\__________________
   lc[A]     _________/----\___________________          __________________________________
   wl[A]     __________/-----\_________________          __________/---\___________________
   done      _______________/----\_____________          _____________/----\_______________
   sae       __________________________________          _____________/----\_______________
   dout      ==================================          ==============X== word at A ======

Every testbench runs at a 10 ns clock period with clk high for 5 ns. cs, we,
addr and din must be set up 0.5 ns before a rising edge of clk and held until
0.5 ns before the next rising edge. This is a requirement on the user. Every
testbench drives the inputs so, and the OpenROAD flow times the control on the
same assumption (section 4.2). No shorter setup or hold time is characterised.
The input registers are clocked by gated clocks that rise well after clk, so
inputs that change a few tenths of a nanosecond after the edge, as those of a
flip-flop on the same clock would, write wrong data.

The figure below shows the same two accesses from the whole-macro function
bench at tt, a write of 0xA5A5 to address 5 and its read-back, from the
CI run of commit 0a67335 (extracted column, schematic periphery).

.. figure:: timing.png

   Write and read of row 5, function bench, tt, 1.80 V, 27 C. Traces are
   normalised to vdd and stacked.

The whole function bench, four writes (0x5A5A, 0xA5A5, 0xFFFF and 0x0000 to
addresses 0, 5, 10 and 15) and their read-back, is shown below from the same
run.

.. figure:: function.png

   Function bench at tt, CI run of commit 0a67335.

3.3 Reset
~~~~~~~~~

rst_n low clears the control's registers, the access flag and every sense
latch, so dout reads 0 with no unknown bit once reset is released. The array
is not reset and keeps its contents. The reset_dout row (section 4.3) checks
dout after reset on the transistors at every corner, and the logic_reset row
(section 4.2) counts the unknown bits on the model's and the control's
outputs after reset in Icarus. The model, like the transistors, reads a word
that was never written as unknown.

3.4 Retention
~~~~~~~~~~~~~

With the periphery idle (cs low, vdd up), vdda can fall to 1.0 V. The
bitlines follow vdda, and the sense stages and the replica's detector, which
sit on vdda, are idle with sen low. done is low at the first clock edge after
vdda has returned. The retention testbench starts with a checkerboard in the
array at the full supply, ramps vdda from vdd to 1.0 V at 0.1 V/ns, holds it
there to 213 ns (at least 200 ns at every corner supply), ramps it back at
0.1 V/ns, checks all 256 cells, and then reads rows 5 and 10 back through the
macro. The vdd current is averaged over the last 20 ns of the hold. The hold
SNM of the cell at 1.0 V is the hold_snm row of section 4.3. The hold of
200 ns is still shorter than the microsecond over which nodes held by
leakage alone settle (design notes 4.14).

4. Electrical characteristics
-----------------------------

4.1 Operating corners
~~~~~~~~~~~~~~~~~~~~~

Every figure of this section is taken at one or more of the corners below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 14 48

   * - Corner
     - Process
     - vdd (V)
     - Temp (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss
     - ss
     - 1.62
     - -40
     - high
   * - ff
     - ff
     - 1.98
     - 85
     - low
   * - sf
     - sf
     - 1.62
     - -40
     - typical
   * - fs
     - fs
     - 1.62
     - 85
     - typical

4.2 Specification
~~~~~~~~~~~~~~~~~

The specification's rows are listed below with their figure at each corner.
The figures come from the CI run of commit 0a67335. A dash marks a corner
at which the row is not specified and was not run. The logic and flow rows
run once, with no process corner, and are listed under tt. The source column
says whether a figure comes from the extracted column under the schematic
periphery (extracted), the schematic alone, the real-number model (against
the extracted macro for model_agreement), the model and the control's RTL in
Icarus, or the routed control logic.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 10 8 8 8 14 8

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - Source
     - Status
   * - function_tt, bit errors writing and reading back four words
     - 0
     - 0
     - -
     - -
     - -
     - -
     - extracted
     - met
   * - function, the same at every corner
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - read_access, address to data (ns) at -40 and 85 C, each dout loaded
       by one sky130_fd_sc_hd__dfxtp_1 input and 10 fF
     - at most 5
     - -
     - 3.71, 4.01
     - -
     - -
     - -
     - extracted
     - met
   * - read_snm, mean minus 3 sigma of 40 samples at 1.62 V (mV)
     - at least 120
     - 167.2
     - 197.2
     - 135.4
     - 126.7
     - 191.6
     - schematic
     - met
   * - write_time, slowest of 40 samples (ns)
     - at most 2
     - -
     - 1.745
     - -
     - -
     - -
     - schematic, extracted bitline wire
     - met
   * - standby_leakage, vdda current a bit, larger of all zeros and all ones (nA)
     - at most 1
     - -
     - -
     - 0.376
     - -
     - -
     - extracted
     - met
   * - read_energy, one read of a word of zeros (pJ)
     - at most 2
     - 4.63
     - -
     - -
     - -
     - -
     - extracted
     - unmet
   * - retention (stretch), bits lost at a 1.0 V hold supply
     - 0
     - 0
     - -
     - -
     - -
     - -
     - extracted
     - met
   * - model_agreement, model read access against the transistors (%)
     - at most 10
     - 0.23
     - 0.32
     - 0.60
     - 0.32
     - 0.44
     - model against extracted
     - met
   * - logic_bench, failures of the self-checking bench
     - 0
     - 0
     - -
     - -
     - -
     - -
     - model and RTL
     - met
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     - -
     - -
     - -
     - -
     - model and RTL
     - met
   * - flow_setup_slow, setup slack at the slow Liberty corner (ns)
     - at least 0
     - -0.435
     - -
     - -
     - -
     - -
     - routed control
     - unmet
   * - flow_hold_slow, hold slack at the slow Liberty corner (ns), inputs
       held until 0.5 ns before the next edge
     - at least 0
     - 0.480
     - -
     - -
     - -
     - -
     - routed control
     - met
   * - flow_setup_fast, setup slack at the fast Liberty corner (ns)
     - at least 0
     - 0.341
     - -
     - -
     - -
     - -
     - routed control
     - met
   * - flow_hold_fast, hold slack at the fast Liberty corner (ns), inputs
       held until 0.5 ns before the next edge
     - at least 0
     - 1.172
     - -
     - -
     - -
     - -
     - routed control
     - met
   * - flow_route, routing violations
     - 0
     - 0
     - -
     - -
     - -
     - -
     - routed control
     - met

4.3 Additional rows
~~~~~~~~~~~~~~~~~~~

The sign-off configuration adds the rows below, which cover the access order,
reset, the decoder, the read and write margins, the read of 1, the dout load
and retention. Their figures come from the CI run of commit 0a67335.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 10 8 8 8 14 8

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - Source
     - Status
   * - access_order, last wordline fall to precharge on (ps)
     - at least 0
     - 367
     - 639
     - 262
     - 578
     - 432
     - extracted
     - met
   * - reset_dout, dout bits not 0 after reset
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - decoder_rows_first, bad accesses over the first 120 address changes
     - 0
     - 0
     - 0
     - -
     - -
     - -
     - schematic, extracted line wire
     - met
   * - decoder_rows_second, bad accesses over the last 120 address changes
     - 0
     - 0
     - 0
     - -
     - -
     - -
     - schematic, extracted line wire
     - met
   * - write_sf, incomplete writes over 40 samples
     - 0
     - -
     - -
     - -
     - 0
     - -
     - schematic, extracted bitline wire
     - met
   * - write_order, wordline fall minus loop close, least of 40 samples (ps)
     - at least 1
     - -
     - 825
     - -
     - -
     - -
     - schematic, extracted bitline wire
     - met
   * - read_margin, weakest data bitline past the sense trip at sae, least of 40 samples (mV)
     - at least 1
     - -
     - 307
     - -
     - 303
     - 270
     - schematic, extracted wire
     - met
   * - read_margin_3sigma, mean minus 3 sigma of the same 40 samples (mV)
     - at least 1
     - -
     - 272
     - -
     - 261
     - 244
     - schematic, extracted wire
     - met
   * - read_one_margin, next gate's trip less the sense output in a read of 1 with vdda 20 mV low, least of 40 samples (mV)
     - at least 1
     - -
     - -
     - -
     - -
     - 671
     - schematic, extracted wire
     - met
   * - read_one_margin_3sigma, mean minus 3 sigma of the same (mV)
     - at least 1
     - -
     - -
     - -
     - -
     - 669
     - schematic, extracted wire
     - met
   * - dout_load, wrong reads with 50 fF more on dout, over 40 samples
     - 0
     - -
     - 0
     - -
     - -
     - 0
     - schematic, extracted wire
     - met
   * - hold_snm, hold SNM at 1.0 V, mean minus 3 sigma of 40 samples (mV)
     - at least 1
     - 335
     - -
     - -
     - -
     - -
     - schematic cell
     - met
   * - bitline_swing, largest data bitline swing at the wordline's fall (mV)
     - at most 900
     - 816
     - -
     - -
     - -
     - -
     - extracted
     - met
   * - read_energy_swing, bitlines past the sense trip in the energy read
     - at least 16
     - 16
     - -
     - -
     - -
     - -
     - extracted
     - met
   * - read_energy_parts, the energy split's total (fJ)
     - at most 2000
     - 4629
     - -
     - -
     - -
     - -
     - extracted
     - unmet
   * - retention_current, vdd current at the end of the 1.0 V hold (uA)
     - at most 1
     - 0.036
     - -
     - -
     - -
     - -
     - extracted
     - met
   * - retention_read, dout bits wrong in two reads after the hold
     - 0
     - 0
     - -
     - -
     - -
     - -
     - extracted
     - met
   * - retention_done, first clock edge after vdda returns with done high
     - 0
     - 0
     - -
     - -
     - -
     - -
     - extracted
     - met
   * - sense_trip, sense stage trip (V)
     - at least 1.35
     - 1.489
     - -
     - -
     - -
     - -
     - schematic
     - met
   * - sense_idle, vdd current of a disabled sense stage (nA)
     - at most 1
     - 0.242
     - -
     - -
     - -
     - -
     - schematic
     - met

4.4 Drawn column
~~~~~~~~~~~~~~~~

The drawn column has a sign-off configuration of its own, whose figures below
come from the CI run of commit 0a67335, in which it ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 40 16 30 14

   * - Check or row
     - Limit
     - Figure
     - Source
   * - drc, errors in the kit's KLayout deck and Magic's full rules
     - 0
     - 0
     - layout
   * - lvs, against the column's schematic
     - match
     - 145 devices and 58 ports match
     - layout
   * - pex, capacitance-only extraction
     - runs
     - 126.7 fF of wiring, 9.86 fF of it on the bitline
     - layout
   * - column_read, wordline rise to dout fall in a read of 0 (ps)
     - at most 1500
     - 775 at tt, 1125 at ss, 579 at ff
     - extracted column alone
   * - area (um^2)
     - -
     - 352.9 (5.00 by 70.58 um)
     - layout

4.5 Read stability
~~~~~~~~~~~~~~~~~~

The read SNM is taken on the schematic cell under read bias (wordline,
bitline and vdda at vdd, loop closed) at 1.62 V, as the side of the largest
square in the smaller lobe of the butterfly. The figure below is the weakest
of the 40 mismatch samples at sf, the worst of the five corners of section
4.1, from a run of ``signoff sim signoff/sram16x16.toml read_snm --corner sf``
on commit 7f4d9bc. The same samples give the 126.7 mV of section 4.2 as mean
minus 3 sigma. At sf and 85 C, which is not one of those corners, the read
SNM falls below 120 mV, because the lobe of a stored 0 narrows as the
temperature rises.

.. figure:: read_snm.png

   Read butterfly of the weakest sample at sf, 1.62 V, -40 C, schematic cell.
   The squares mark the largest square in each lobe.

4.6 Read access against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Read access is the time from the first address edge to the 50% crossing of the
last dout bit that changes, with each dout loaded by one
sky130_fd_sc_hd__dfxtp_1 input and 10 fF. The figures below come from the CI
run of commit 0a67335 (extracted column, schematic periphery, ss, 1.62 V),
which simulates the two ends of the temperature range. Between them the ss
corner is not run on the present circuit.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Temperature (C)
     - Address to dout (ns)
     - Clock to wordline (ns)
   * - -40
     - 3.71
     - 1.93
   * - 85
     - 4.01
     - 1.80

At 85 C the read of zeros is the slower read: the sense stage answers a
bitline held near 1.0 V, and the latch takes its output about 0.8 ns after
sae (design notes 7.17).

.. figure:: read_access.png

   Read access and clock to wordline at ss, 1.62 V, extracted column and
   schematic periphery.

4.7 Write
~~~~~~~~~

The write time runs from the 50% rise of the addressed wordline to the later
of the loop closing and q and qb both lying within 10% of their new levels.
The figure below shows the slowest of the 40 mismatch samples at ss, 1.62 V
and -40 C, from the CI run of commit 0a67335. The write bench is a slice: a schematic cell in
column 0 with the bitline share of the other 15 cells and the drawn column's
extracted bitline wire, driven by the macro's own control, row stage and write
timer. The bench does not record the bitline, so qr, the output of inverter B,
is shown in its place.

.. figure:: write.png

   Write in the slowest sample (sample 7, 1.745 ns), ss, 1.62 V, -40 C.
   The shaded span is the write time.

4.8 Read energy by part
~~~~~~~~~~~~~~~~~~~~~~~

The read energy row (4.63 pJ against 2 pJ) is unmet. Its parts come from the
energy_split bench, which reruns the energy read of zeros on a copy of the
top level typed by synth/energy_netlist.py, with each block, each control
buffer, the decoder's rows and the columns' vdd and vdda on a supply of its
own. The figures below come from the CI run of commit 0a67335 (extracted
column, schematic periphery), whose split adds to the whole read's 4.63 pJ.
The wen buffer draws nothing in a read. The budgets are the plan's, grouped
to the split's parts as listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 46 15 15

   * - Part in the chart
     - Budget parts grouped
     - Measured (fJ)
     - Budget (fJ)
   * - columns' vdda
     - 16 bitlines (380), 16 sense stages (190)
     - 1193
     - 570
   * - columns' vdd
     - latches, data and enable inverters, dout drivers
     - 769
     - 320
   * - pch_b line and buffer
     - pch_b line and its buffer
     - 181
     - 160
   * - rows
     - wordline and its row stage
     - 213
     - 190
   * - decoder
     - address buffers, predecode, access enable, gated lines
     - 690
     - 250
   * - replica
     - replica row, bitline, detector, sen, done and sae
     - 1181
     - 300
   * - control and en buffer
     - control registers, clock gates and en buffer
     - 402
     - 190
   * - total
     -
     - 4629
     - 1980

Every part is over its share. The bitlines swing 816 mV at tt, within their
budget, but the columns' vdda also carries the 16 sense stages, which sit on
vdda and conduct from the replica wordline's rise until sen falls about
0.7 to 1.0 ns after sae. The replica's row, done and sae drivers and sen's
line, the decoder's address path, and the latches' storage nodes each draw
two to four times their budget (design notes 7).

.. figure:: read_energy.png

   Read energy by part at tt, energy split of the CI run of commit 0a67335,
   against the plan's budget.

4.9 Real-number model
~~~~~~~~~~~~~~~~~~~~~

The model (model/sram16x16.sv) runs the control's RTL with seven delays that
the model bench simulates at each corner. The row side (the decoder slice
with the control's cells) gives clock to wordline, the stop from done to the
wordline's fall, the restore from the precharge to done's fall and the write
timer. A read slice with the drawn column gives wordline to sae and sae to
dout for a bit reading 1 and for one reading 0. The model's access time
comes from the model in Icarus on the read_access bench's sequence, and the
transistors' from the same read on the whole macro. The figures below come
from the CI run of commit 0a67335.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 14 12 12 12 16

   * - Corner
     - Clock to wordline (ns)
     - Wordline to sae (ns)
     - sae to dout, 1 and 0 (ns)
     - Write timer (ns)
     - Model access (ns)
     - Transistor access (ns)
     - Error (%)
   * - tt
     - 1.208
     - 0.271
     - 0.469, 0.636
     - 1.292
     - 2.615
     - 2.621
     - 0.23
   * - ss
     - 1.944
     - 0.427
     - 0.746, 0.852
     - 2.013
     - 3.723
     - 3.711
     - 0.32
   * - ff
     - 0.919
     - 0.205
     - 0.340, 0.466
     - 0.986
     - 2.090
     - 2.103
     - 0.60
   * - sf
     - 1.704
     - 0.385
     - 0.640, 0.608
     - 1.857
     - 3.230
     - 3.240
     - 0.32
   * - fs
     - 1.475
     - 0.318
     - 0.604, 0.859
     - 1.539
     - 3.152
     - 3.166
     - 0.44

Read access in the model is the address set-up of 0.5 ns plus clock to
wordline, wordline to sae and the slower of the two sae to dout delays. The
read of 0 sets it at tt, ss, ff and fs, where the sense stage answers after
sae, and the read of 1 at sf.

5. Threshold assignment
-----------------------

Each of the seven transistors is either its standard device (nfet_01v8,
pfet_01v8) or its low-threshold variant at the same size (nfet_01v8_lvt,
pfet_01v8_lvt). The choice follows the DOE-ILP method of Thakral et al.
(section 1). The
seven transistors are the factors of a Taguchi L8(2^7) array, which is
completed by its fold-over (runs 9 to 16, every level inverted) so that the
main effects are free of two-factor interactions. Every run gives four
responses from ngspice on the schematic cell: leakage at ff, 1.98 V and
85 C, read SNM as mean minus 3 sigma of 20 samples at tt and 1.62 V, read
current at ss and 1.62 V at the weaker of -40 and 85 C, and the flip time of
a write of 1 at 1.62 V and -40 C, the worse of sf and ss. Main effects are
fitted to the 16 runs by least squares, and an integer linear program
(scipy.optimize.milp) minimises the fitted leakage under a read SNM of at
least 160 mV, a read current of at least 10.76 uA and a fitted flip time of
at most 0.9 ns.

It chose 1000001 (transistors 1 to 7), so the access nfet and the loop-cut
pfet are low-threshold. The low-threshold access device cuts the flip time
by a factor of 0.39 for about 7 pA of fitted leakage, and the loop-cut pfet
conducts in hold, so its flavour costs no leakage. The main effects are shown
below, and the confirming simulation of the chosen cell is listed after them,
both from a run of ``python3 -m doe`` (as ``make doe``) on commit 7f4d9bc.

.. figure:: doe.png

   Main effects of a low-threshold device on leakage, read SNM and read
   current, L8 with fold-over, schematic cell.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Response
     - Predicted
     - Simulated
     - Error
   * - leakage (pA)
     - 68.98
     - 68.98
     - 0.0%
   * - read SNM (mV)
     - 164.6
     - 177.2
     - +7.6%
   * - read current (uA)
     - 23.33
     - 23.30
     - -0.1%
   * - flip time (ns)
     - 0.773
     - 0.770
     - -0.3%

The L8 alone chose the same cell, but its leakage fit missed the simulated
value by 147%, so it does not set the cell. Written through the budget's
wordline pulse at 1.62 V and -40 C, the chosen cell takes 1.460 ns for a 1
and 0.585 ns for a 0 at sf, and 1.480 ns and 0.590 ns at ss. The full 2^7
factorial (``make doe-full``) can check the choice against the true optimum.
It runs outside CI, and no result of it is recorded here.

6. Drawn column
---------------

One column, 16 cells above the write driver, the precharge and the sense
stage, latch and dout driver, is drawn by a klayout.db script under ordinary
logic rules. It is 5.00 um wide and 70.58 um tall (352.9 um^2), so sixteen
columns abut at a 5.00 um pitch without mirroring. The cell is 5.00 um by 2.835 um. Cells are mirrored
in pairs about their bitline edge, so a pair shares one bitline contact and
one row of substrate and well taps. wl, lc and lcb cross the column on
metal 1, and bl (0.14 um wide, with pads at its vias), vss and vdda run down
it on metal 2. pch_b, wen, sae, sen, rst_n and the supplies cross the
periphery on metal 1. din and dout leave the bottom edge on metal 2.

.. figure:: column_layout.png

   The drawn column (left) and its lowest two pairs of cells with the
   periphery, enlarged (right).

The column is clean in the kit's KLayout DRC deck and in Magic's full rules,
and matches its schematic in LVS (section 4.4). Three columns of the earlier
drawing placed side by side at the 5.00 um pitch were clean in both DRC decks
in one run outside CI; that check has not been rerun on the present drawing.
Every whole-macro figure in this datasheet simulates the column's
capacitance-only extraction, and the slices take their bitline and line wire
from it. The decoder, replica and control are not drawn.

7. Verification summary
-----------------------

7.1 Checks that ran
~~~~~~~~~~~~~~~~~~~

The checks behind this datasheet are listed below. CI runs the first three
through ``make test``, and the others were run outside it. The model, logic
and flow benches are part of the macro sign-off.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Check
     - Contents and result
     - Run
   * - macro sign-off, ``signoff run signoff/sram16x16.toml``
     - rebuilt (25 of 25 generated files equal to their generators), spec
       (33 of 36 items met; read_energy, read_energy_parts and
       flow_setup_slow on the pending list) and faults (3 of 3 caught). The liberty, logic, arcs and reference checks do
       not apply, because the macro ships no Liberty view and is judged by
       its specification table and its model. Verdict SIGNOFF OPEN.
     - CI run of commit 0a67335
   * - column sign-off, ``signoff run signoff/column.toml``
     - DRC, LVS, extraction, the column_read row at tt, ss and ff, and the
       layout fault. Verdict SIGNOFF PASS.
     - CI run of commit 0a67335
   * - unit tests and threshold experiment
     - pytest over the measurement scripts, the model bench's timing, the
       logic runner, the flow's report reading, the plots, the generators
       and the loads, the threshold experiment (``make doe``) and the check
       that the committed cell carries its chosen devices
     - CI run of commit 0a67335
   * - datasheet plots
     - the function and timing plots, read access at ss, the slowest write
       at ss and the energy by part, drawn by doc/plots.py from the CI run's
       folders; the read SNM plot and the threshold experiment's plot, whose
       cell has not changed since
     - CI run of commit 0a67335; ``signoff sim`` and ``python3 -m doe`` on
       commit 7f4d9bc
   * - abutment
     - three columns of the earlier drawing side by side at the 5.00 um
       pitch, clean in both DRC decks
     - one run outside CI, not rerun on the present drawing
   * - decoder corners
     - the decoder bench at ff, sf and fs, 0 bad cycles at each
     - ``make decoder-corners`` outside CI on the present decoder
       (doc/decoder_corners.rst)
   * - crossings
     - each block's shortest bench at the corners between the
       specification's
     - outside CI, on the schematic with estimated wire before the column
       was drawn, not rerun since

7.2 Planted faults
~~~~~~~~~~~~~~~~~~

Four planted faults are built. Each is a patch that the sign-off applies to
a copy of the project before it reruns the row that the fault must fail, as
listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 40 14 22

   * - Fault
     - Effect
     - Must fail
     - Result
   * - write_driver_inverted
     - the write driver's data stacks are gated by din instead of its
       complement, so every write drives the complement of din
     - write_sf
     - caught (CI run of commit 0a67335)
   * - wordline_driver_weak
     - the data rows' wordline driver pull-up is drawn at a quarter of its
       width, so every data wordline rises late while the replica's own
       row is unchanged. On the read_access bench at ss, -40 C it moved
       clock to wordline from 1.93 to 2.12 ns, and the read of zeros failed
       in every bit (signoff sim on a patched copy outside CI).
     - read_access
     - caught (CI run of commit 0a67335)
   * - bitline_via_missing
     - the via from the cell's bitline contact to the bl rail is left out,
       so no access device reaches the bitline
     - the column's LVS
     - caught (CI run of commit 0a67335)
   * - precharge_on_flag
     - the precharge is released on the access flag alone, without the
       replica wordline, so it turns on while the wordline is still high
     - logic_bench
     - caught (CI run of commit 0a67335)

7.3 Pending list
~~~~~~~~~~~~~~~~

The pending list holds the keys below. Two rows of the specification are
measured and unmet after three or more recorded attempts each, read_energy
and flow_setup_slow, and the project's row read_energy_parts misses with
read_energy. The other keys are faults of the design that are not mended,
a budget of the plan that is missed, the control's cell views, checks not
built or not rerun, and the time of a whole CI run.

.. list-table::
   :header-rows: 1
   :widths: 34 44 22

   * - Key
     - Figure
     - State
   * - sram16x16:spec:read_energy
     - 4.63 pJ at tt, against at most 2 pJ
     - unmet
   * - sram16x16:spec:read_energy_parts
     - 4629 fJ at tt, against at most 2000 fJ
     - unmet
   * - sram16x16:spec:flow_setup_slow
     - -0.435 ns at the slow Liberty corner, against at least 0 ns
     - unmet
   * - replica_tracking
     - the detector's output sits above mid-rail whenever it is enabled,
       so sae does not follow the replica bitline
     - not mended
   * - sense_enable_reset
     - the loop through sae, the sense enable and the detector has a second
       state at power-up
     - not mended
   * - bitline_capacitance
     - 15.3 to 16.3 fF a bitline on the drawn column, against the plan's
       14.5 fF
     - unmet
   * - control_cell_views
     - the control's cells are simulated without junction areas or wiring
       inside the cell (section 1)
     - not built
   * - replica_drawn
     - the replica and its detector are not drawn (review finding T9)
     - not built
   * - crossings
     - the crossings between the specification's corners, not rerun on the
       present circuit
     - not run
   * - ci_time
     - 32.5 minutes (142.0 CPU minutes) for a whole CI run of commit
       f3289b1, against an aim of 30 minutes and 150 CPU minutes
     - unmet

Read energy misses because every part draws more than its share of the
budget (section 4.8), while the bitline swing itself now meets its 900 mV.
The control's setup slack misses at the slow Liberty corner (ss_100C_1v60)
on the paths from the clock to en and addr_q, which the plan wants valid
1.0 ns after the edge: the access clock gate takes 0.42 ns and the registers'
clock to Q on its slow edge 0.90 ns there. With the registers on the ungated
clock the miss moved to their inputs instead.

7.4 Limits of the verification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro holds no feedback amplifier and no bias circuit, so no stability or
start-up row applies. The decoder, replica and control are not drawn, and
every figure carries the views of section 1. No setup or hold time of the
inputs is characterised beyond the input timing of section 3.2, and no Liberty
view is made. The flow times the control on its nominal extraction at both
Liberty corners. dout has been simulated with one flip-flop input and 10 fF on
the whole macro, and with 50 fF more on the read slice (dout_load). The read
slices carry the drawn column's bitline and line wire but not the wire inside
its sense block, so the read of zeros at ss, 85 C is covered by read_access on
the whole macro alone. Retention holds the array at 1.0 V for 200 ns, shorter
than the microsecond over which leakage settles. The crossings predate the
drawn column.
