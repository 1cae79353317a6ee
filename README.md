# sram16x16

sram16x16 is a 16-word by 16-bit synchronous SRAM macro on SKY130 (sky130A, 1.8 V devices), designed at transistor level. It holds per-column calibration words beside an image sensor's pixel array, where words are read often and rewritten rarely. Its bit cell is a single-ended 7T cell: one NMOS access device on one bitline, and a transmission gate that opens the inverter loop of the written row so that a single-ended write can flip the cell. Each of the cell's seven transistors is its standard device or its low-threshold variant, chosen by a Taguchi L8 experiment, completed by its fold-over, and an integer linear program (section 5). A real-number SystemVerilog model of the memory takes its delays from block simulations at each corner. The datasheet is `doc/datasheet.rst`.

The project needs `signoff`, its sign-off command (section 4). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. The macro is not signed off yet: its last line is `SIGNOFF OPEN`, and the rows still open are listed in `signoff/pending`, which CI prints.

## 1 Design

One word is one row, so there is no column multiplexer and no half-selected cell. A 4-bit address selects the row, and all 16 columns are read or written at once.

```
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
```

An access starts at the rising clock edge with cs high. The control captures we, addr and (in a write) din in clock-gated registers and sets its access flag. The predecoders work from addr_q at once, while the flag turns the precharge off and raises en. The rows are selected by four predecode lines gated by the access enable, a short delay behind en, and four ungated ones, so the gated lines are all low between accesses and no row is enabled while the selection is still changing. In a write the row's loop-cut pair opens the loop no later than its wordline and the write drivers set each bitline to din. In a read the cells storing 0 discharge their bitlines, and a replica bitline, built like a data bitline but discharged by two cells, falls about twice as fast. Its detector fires sae and raises done side by side, each two gates behind it, and the sense stages conduct only from the replica wordline's rise until the latches have taken the read. A write timer of its own ends a write. Either way done drops the gated line and so the wordline and loop-cut lines, fires sae in a read and clears the flag. The precharge and write drivers are released only once the flag is clear and the replica's rwl has fallen, which it does after the replica wordline and the sense enable sen are both low.

## 2 Results

The figures below come from the whole sign-off runs that CI makes (`signoff run signoff/sram16x16.toml` and `signoff run signoff/column.toml`, in `make test`), run by `.ci/run` on clean clones of commits 0a67335, 1af2a8e, 9738aff, ffbd451 and f3289b1, which gave the same figures. Every whole-macro bench simulates the drawn column's extraction (capacitance only) under the schematic decoder, replica and control with their estimated wire; signoff's own table calls these runs schematic, because the other blocks are. The control's sky130_fd_sc_hd cells are simulated from the kit's cell netlists, which carry no junction areas and no wiring inside the cell, so clock to wordline, read access and the model's delays are shorter than the cells' extracted views would give (listed in `signoff/pending`). The slices (write, read margin, decoder, the model bench's block runs) are schematic, with the bitline and line wire of the drawn column taken from its extraction, except the model bench's read slice, which holds the drawn column itself. The cell benches are schematic. The model's figures come from the model, and the logic figures from the model and the control's RTL in Icarus. Rows marked unmet are listed in `signoff/pending` with their figures and attempts. The figures of the threshold experiment are in section 5.

The specification's rows are listed below.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| function_tt, write and read back a pattern | 0 bit errors | 0 | tt | extracted column, schematic periphery | met |
| function, the same at every corner | 0 bit errors | 0 at every corner | tt, ss, ff, sf, fs | extracted column, schematic periphery | met |
| read_access, address to data, each dout loaded by one sky130_fd_sc_hd__dfxtp_1 input and 10 fF | at most 5 ns | 3.71 ns at -40 C, 4.01 ns at 85 C (clock to wordline 1.93 ns at -40 C) | ss, 1.62 V | extracted column, schematic periphery | met |
| read_snm, mean minus 3 sigma of 40 samples | at least 120 mV | 126.7 mV at sf; tt 167.2, ss 197.2, ff 135.4, fs 191.6 | every corner, 1.62 V | schematic cell | met |
| write_time, each of 40 samples | at most 2 ns | 1.745 ns worst, 1.606 ns least | ss, 1.62 V, -40 C | schematic slice with the extracted bitline wire | met |
| standby_leakage, per bit | at most 1 nA | 0.376 nA (all zeros; 0.299 nA all ones) | ff, 1.98 V, 85 C | extracted column, schematic periphery | met |
| read_energy, one read of zeros | at most 2 pJ | 4.63 pJ | tt | extracted column, schematic periphery | unmet |
| model_agreement, model read access against the transistors | at most 10% | 0.60% at ff; tt 0.23%, ss 0.32%, sf 0.32%, fs 0.44% | every corner | model against the whole macro (extracted column, schematic periphery) | met |
| retention (stretch), bits lost after 200 ns at 1.0 V | 0 | 0 | tt | extracted column, schematic periphery | met |
| logic_bench, failures of the self-checking bench | 0 | 0 (4,000 random cycles, seed 1) | one run | model and control RTL, Icarus | met |
| logic_reset, unknown outputs after reset | 0 | 0 (59 output bits after four resets) | one run | model and control RTL, Icarus | met |
| flow_setup_slow, setup slack | at least 0 ns | -0.435 ns | slow Liberty corner, 5% derate | routed control | unmet |
| flow_hold_slow, hold slack, inputs held until 0.5 ns before the next edge | at least 0 ns | 0.480 ns | slow Liberty corner, 5% derate | routed control | met |
| flow_setup_fast, setup slack | at least 0 ns | 0.341 ns | fast Liberty corner, 5% derate | routed control | met |
| flow_hold_fast, hold slack, inputs held until 0.5 ns before the next edge | at least 0 ns | 1.172 ns | fast Liberty corner, 5% derate | routed control | met |
| flow_route, routing violations | 0 | 0 | one run | routed control | met |

The model bench gave the figures below at each corner. Its delays come from the block runs, its access time from the model in Icarus, and the transistors' from the same read on the whole macro.

| Corner | Clock to wordline (ns) | Wordline to sae (ns) | sae to dout, 1 / 0 (ns) | Write timer (ns) | Model access (ns) | Transistor access (ns) | Error |
|---|---|---|---|---|---|---|---|
| tt | 1.208 | 0.271 | 0.469 / 0.636 | 1.292 | 2.615 | 2.621 | 0.23% |
| ss | 1.944 | 0.427 | 0.746 / 0.852 | 2.013 | 3.723 | 3.711 | 0.32% |
| ff | 0.919 | 0.205 | 0.340 / 0.466 | 0.986 | 2.090 | 2.103 | 0.60% |
| sf | 1.704 | 0.385 | 0.640 / 0.608 | 1.857 | 3.230 | 3.240 | 0.32% |
| fs | 1.475 | 0.318 | 0.604 / 0.859 | 1.539 | 3.152 | 3.166 | 0.44% |

The project's own rows are listed below.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| access_order, last wordline fall to precharge on | at least 0 ps | 262 ps at ff, 367 at tt, 432 at fs, 578 at sf, 639 at ss | every corner | extracted column, schematic periphery | met |
| reset_dout, dout bits not 0 after reset | 0 | 0 at every corner | every corner | extracted column, schematic periphery | met |
| decoder_rows_first, decoder_rows_second, bad accesses over all 240 address changes | 0 | 0 in both halves | tt, ss | schematic row side, extracted row wire | met |
| write_sf, incomplete writes of 40 samples | 0 | 0 in every sample | sf, 1.62 V, -40 C | schematic slice, extracted bitline wire | met |
| write_order, wordline fall minus loop-cut close | at least 1 ps | 825 ps least of 40 samples | ss, 1.62 V, -40 C | schematic slice, extracted bitline wire | met |
| read_margin, weakest data bitline past the trip at sae, every sample | at least 1 mV | 307 mV at ss, 303 mV at sf, 270 mV at fs, least of 40 samples | ss, sf, fs | schematic read slice, extracted wire | met |
| read_margin_3sigma, mean minus 3 sigma of the same | at least 1 mV | 272 mV at ss, 261 mV at sf, 244 mV at fs | ss, sf, fs | schematic read slice, extracted wire | met |
| read_one_margin, next gate's trip less the sense output in a read of 1, vdda 20 mV low | at least 1 mV | 671 mV least of 40 samples | fs | schematic read slice, extracted wire | met |
| read_one_margin_3sigma, mean minus 3 sigma of the same | at least 1 mV | 669 mV | fs | schematic read slice, extracted wire | met |
| dout_load, wrong reads with 50 fF more on dout | 0 | 0 in every sample | fs, ss | schematic read slice, extracted wire | met |
| hold_snm, hold SNM at 1.0 V, mean minus 3 sigma of 40 samples | at least 1 mV | 335 mV | tt | schematic cell | met |
| bitline_swing, largest data bitline swing at the wordline's fall | at most 900 mV | 816 mV (150 mV at the replica bitline's trip crossing) | tt | extracted column, schematic periphery | met |
| read_energy_swing, bitlines past the sense trip | at least 16 | 16 | tt | extracted column, schematic periphery | met |
| read_energy_parts, the energy split's total | at most 2000 fJ | 4629 fJ | tt | extracted column, schematic periphery | unmet |
| retention_current, vdd current at the hold's end | at most 1 uA | 0.036 uA | tt | extracted column, schematic periphery | met |
| retention_read, dout bits wrong in two reads after the hold | 0 | 0 | tt | extracted column, schematic periphery | met |
| retention_done, first clock edge after vdda returns with done high | 0 | 0 | tt | extracted column, schematic periphery | met |
| sense_trip, sense stage trip | at least 1.35 V | 1.489 V | tt | schematic | met |
| sense_idle, vdd current of a disabled sense stage | at most 1 nA | 0.242 nA | tt | schematic | met |

The energy split (bench energy_split, a copy of the top level typed by `synth/energy_netlist.py` with each part on a supply of its own) gave the parts below in the same run, against the budget of each.

| Part | Energy (fJ) | Budget (fJ) |
|---|---|---|
| columns' vdda: 16 bitlines and 16 sense stages | 1193 | 570 |
| columns' vdd: latches, data and enable inverters, dout drivers | 769 | 320 |
| replica, vdd and vdda | 1181 | 300 |
| decoder: address buffers, predecoders, access enable, gated lines | 690 | 250 |
| control and en buffer | 402 | 190 |
| rows: wordline and row stage | 213 | 190 |
| pch_b line and buffer | 181 | 160 |
| wen buffer | 0 | |
| total | 4629 | 1980 |

The drawn column's own configuration gave the results below, with the verdict SIGNOFF PASS.

| Check or row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| drc, kit KLayout deck and Magic's full rules | 0 errors | 0 | | layout | met |
| lvs, against spice/column.spice and its blocks | match | 145 devices and 58 ports match | | layout | met |
| pex, capacitance only | runs | 126.7 fF of wiring, 9.86 fF of it on the bitline | | layout | met |
| column_read, wordline rise to dout fall in a read of 0 | at most 1500 ps | 775 ps at tt, 1125 ps at ss, 579 ps at ff | tt, ss, ff | extracted column | met |
| area | | 352.9 um^2 (5.00 by 70.58 um) | | layout | |

Read access is met on the extracted column with 0.99 ns to spare at ss and 85 C, against 0.12 ns before the read path was rebuilt: the gated predecode lines took 0.3 ns out of clock to wordline, and sae now comes 0.43 ns after the wordline at ss in place of 1.30 ns. The bitline swing at the wordline's fall is 816 mV at tt, against 1648 mV before. The read energy still misses, at 4.63 pJ against 5.24 pJ before, because every part is over its share of the budget (table above, design notes 7): the replica's row, done and sae drivers, the decoder's address path and access enable, the latches and dout drivers, and the bitlines with the stages, which now sit on vdda. The replica's detector does not follow the replica bitline: its output sits above mid-rail whenever it is enabled, so sae is timed by the replica wordline and gate delays (design notes 7.16, listed in `signoff/pending`). The read margins hold over 40 samples at ss, sf and fs with that timing, but they are about 300 mV, not the sense offset's worth that a tracking detector would allow. Standby leakage rose from 0.109 to 0.376 nA a bit at ff, since the 16 idle sense stages and the replica's detector now draw their leakage from vdda. The control's setup slack misses at the slow Liberty corner (ss_100C_1v60) on the paths from the clock to en and addr_q, through the access clock gate (0.42 ns) and the registers' clock to Q on its slow edge (0.90 ns), against the plan's 1.0 ns from the edge (design notes 6.3). The decoder bench at ff, sf and fs (`make decoder-corners`, `doc/decoder_corners.rst`) gave 0 bad cycles on the present decoder. The runs at the crossings between the specification's corners (`doc/crossings.rst`) were made before the column was drawn and have not been rerun on the present circuit.

The last whole CI run, `.ci/run` on a fresh clone of commit f3289b1 with only ../shared beside it (`HOME=$(mktemp -d) CI=true`) and no other simulation on the machine, took 32.5 minutes on this machine's 8 cores and 142.0 minutes of CPU time (user 8253 s, system 266 s, from /usr/bin/time -v), and exited 0. The CPU time is within the 150 minutes that CI aims at, but the 32.5 minutes miss its 30 (listed in `signoff/pending`), though within CI's hard limit of 120 minutes. The machine has 24 GiB, so the Makefile let signoff run five simulations at once (a whole-macro run holds about 2.8 GB), with the column's sign-off beside them, and the macro's rows took 1654 s. The run of commit ffbd451 before it, with the same circuits and benches on the same machine, took 39.4 minutes and 168.3 CPU minutes (rows 1983 s), and the run of commit 9738aff 24.9 minutes and 105.2 CPU minutes (rows 1209 s), so the CPU time of one run of the same simulations varies by more than half; the cause was not looked into. The sign-off figures of all three runs, and of the CI runs of commits 0a67335 and 1af2a8e, are the same. The macro's sign-off ended in SIGNOFF OPEN, with read_energy, read_energy_parts and flow_setup_slow as its only failing items, all listed in `signoff/pending`, its lock compared with the specification's, and its three planted faults caught (210 s). The column's ended in SIGNOFF PASS, with its planted fault caught. On a machine of two cores these 142 CPU minutes would take at least 71 minutes, within CI's hard limit of 120; that estimate was not run. The commit after f3289b1 changes only this paragraph, the run list above, the datasheet's pending table and `signoff/pending`'s row for the CI time.

## 3 Blocks and ports

The ports are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| clk | input | clock, an access starts at its rising edge. cs, we, addr and din must be set up 0.5 ns before it and held until 0.5 ns before the next rising edge (datasheet section 3.2) |
| rst_n | input | asynchronous reset of the control registers and output latches, active low |
| cs | input | chip select, active high |
| we | input | write enable, 1 writes and 0 reads |
| addr[3:0] | input | word address |
| din[15:0] | input | write data |
| dout[15:0] | output | read data, held until the next read, driven by a stage of its own. The read access holds with one sky130_fd_sc_hd__dfxtp_1 input and 10 fF on each bit. With 60 fF it misses the specification's 5 ns at ss, 1.62 V and -40 C |
| vdd | supply | periphery, 1.62 to 1.98 V |
| vdda | supply | array, bitline precharge and replica column; equal to vdd in operation, down to 1.0 V in retention |
| vss | ground | |

Every block is one hand-written SPICE subcircuit in `spice/`, except the control, which is `rtl/control.sv` synthesised by Yosys into sky130_fd_sc_hd cells. `spice/sram16x16.spice` is generated by `synth/top_netlist.py`. The blocks are listed below.

| Block | File | Contents |
|---|---|---|
| sram7t | spice/sram7t.spice | bit cell |
| precharge_write | spice/precharge_write.spice | precharge pfet on vdda and write driver, bl = din |
| sense | spice/sense.spice | sense stage on vdda, enabled by sen from the replica wordline's rise until the read is latched; latch sampled by sae and cleared by rst_n; dout driver of its own |
| column | spice/column.spice, layout/column.py | 16 cells, precharge_write, sense; drawn, and simulated from its extraction |
| decoder | spice/decoder.spice, spice/row_driver.spice | address buffers, predecoders, four predecode lines gated by the access enable and stopped by done, row gates, wordline and loop-cut drivers |
| replica | spice/replica.spice | replica row on its copy of a gated line (wle), replica bitline of two cells built like a data bitline, ratioed detector on vdda, sense enable sen, write timer driving lce, done and sae |
| row_load, column_load | spice/row_load.spice, spice/column_load.spice | one-device loads of a row's lines, of a bitline's cells and of the column lines, for the slices and the replica |
| control | rtl/control.sv | clock-gated registers, access flag, precharge and write-driver release |
| model | model/sram16x16.sv | real-number model of the memory around rtl/control.sv |

### 3.1 Drawn column

One column, 16 cells with the precharge and write driver and the sense stage below them, is drawn under ordinary logic rules by one klayout.db script, `layout/column.py`, which `make layout` runs to write build/layout/column.gds. It is 5.00 um wide and 70.58 um tall (352.9 um^2), so sixteen columns abut at a 5.00 um pitch without mirroring. The picture below (`doc/column_layout.png`, made from the GDS by `doc/column_layout.py`) shows the whole column on the left and its lowest two pairs of cells with the periphery enlarged on the right.

![drawn column](doc/column_layout.png)

The cell is 5.00 um by 2.835 um, with its nfets in one column of diffusion and its pfets in an nwell strip that runs the height of the array. Cells are mirrored in pairs about their bitline edge, so the two cells of a pair share one bitline contact and one row of substrate and well taps, and the eight pairs are the same drawing stepped at 5.94 um. The cell's vss contact lies inside it, between transistors 5 and 3 of its nfet chain, so pairs meet at their qb ends 0.27 um apart and share no vss contact. wl, lc and lcb run across the column on metal 1, and bl, vss and vdda run down it on metal 2, the bitline at 0.14 um with pads at its vias and each cell's vss strap ended short of it. Below the array are the write driver, turned so that its pfets face the array, then the precharge in the sense stage's vdda well beside the stage, and the latch and dout driver in two pairs of rows. pch_b touches only the precharge gate on a short line in the stage's gate channel. pch_b, wen, sae, sen, rst_n, vdd, vdda and vss cross the column on metal 1, rst_n runs between the latch's two storage nodes, and din and dout leave its bottom edge on metal 2. Every device is drawn at its schematic width and length, and the schematic's device lines carry the drawn junction areas and perimeters. Three columns of the earlier drawing placed side by side at the 5.00 um pitch were found clean in both DRC decks in one run outside CI (`signoff run --only drc` on a scratch configuration of the three); that check has not been rerun on the present drawing.

### 3.2 Model

`model/sram16x16.sv` is a real-number SystemVerilog model of the macro. It instantiates `rtl/control.sv` unchanged and models the decoder, the array, the replica timing and the sense path with the seven delays below, which it reads at time 0 from the parameter file named by `+params=PATH` (one `name value` pair a line, in ns). It stops on a missing, unknown, repeated or unreadable delay. Every word starts unknown, as the transistors' array does, so a word never written reads X. rst_n clears dout at once. A precharge or write-driver release while the accessed row's wordline is still high, or a write whose wordline falls before done rose, leaves that word unknown.

| Delay | From | To |
|---|---|---|
| t_clk_wl | clock rise | addressed wordline's 50% rise |
| t_wl_sae | wordline rise | sae and done rise, in a read |
| t_sae_dout_rise | sae rise | dout 50% rise, a bit reading 1 after 0 |
| t_sae_dout_fall | sae rise | dout 50% fall, a bit reading 0 after 1 |
| t_wl_done_write | wordline rise | done rise, in a write (write timer) |
| t_done_wl | done rise, or en fall | wordline and replica wordline fall |
| t_pch_done | pch_b fall (precharge on) | done fall |

The model bench (`python3 -m measure.model`, bench model) writes the parameter file at each corner from two block runs through signoff's header and netlist: the row side (`benches/model_rows.sp`, the decoder slice with the control's cells, a read of row 5 and a write of row 10) for t_clk_wl, t_done_wl, t_pch_done and t_wl_done_write, and a read slice with the drawn column (`benches/model_read.sp`, the control's cells, row 5's stage, the replica and the extracted column 0, a read of 1, a write of 0 and a read of 0) for t_wl_sae and the two sae-to-dout delays. It then runs the model in Icarus on the read_access bench's sequence (`model/read_access_tb.sv`), runs that bench's deck on the whole macro, and prints the model's access time, the transistors' and their difference as a percentage of the transistors'.

## 4 Use

The tools that the project needs are ngspice, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`), GNU make, Python 3 with the packages of `requirements.txt`, a Python with KLayout's klayout module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`) to draw the column, the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off command, which runs the kit's KLayout DRC deck, Magic and netgen on the drawn column. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off, for each of `signoff/column.toml` and `signoff/sram16x16.toml`.

The macro's main job, a whole-macro write of four words and their read-back at the typical corner on transistors, is run by the command below. It prints what was written and read.

    make function

The project's tests are run by the command below, which CI (`.ci/run`) also runs. It synthesises the control, regenerates the generated netlists, draws the column and extracts it for the slices' wire loads, reruns the threshold experiment and checks the committed cell against it, runs pytest, runs `signoff run` whole on `signoff/column.toml` and `signoff/sram16x16.toml` side by side, and prints `signoff/pending`.

    make test

`make doe-full` runs the full 2^7 factorial of the cell responses, which checks the experiment's choice against the true optimum.

`make layout` draws the column alone, and `make layout-picture` redraws `doc/column_layout.png` from it. Three more targets run outside CI. `make doe-spread` simulates 40 mismatch samples of the committed cell alone at ss and sf and gives the slowest flip, from which the write timer is set. `make decoder-corners` runs the decoder bench at ff, sf and fs and writes `doc/decoder_corners.rst`. `make -j5 crossings` runs each block's shortest bench at the crossings between the specification's corners, whose results are kept in `doc/crossings.rst`.

`make model` runs the model bench at tt, `make logic` the logic bench and reset test, and `make flow` the control through the OpenROAD flow into build/flow. `make datasheet-plots` reruns the runs behind the datasheet's plots, outside CI, and redraws them with `doc/plots.py`, which can also draw them from a CI run's folder. `make readme-tables RUN="CI run of commit ..."` writes the threshold tables of section 5 from build/doe/doe.rst and names the run.

## 5 Threshold assignment

The seven transistors are the factors of a Taguchi L8(2^7) array. Level 0 is nfet_01v8 or pfet_01v8 and level 1 is nfet_01v8_lvt or pfet_01v8_lvt at the same size. Each run gives four responses from ngspice on the schematic cell alone. Leakage is the mean current into vdda of both stored values at ff, 1.98 V and 85 C, with the bitline held at vdda through a precharge pfet. Read SNM is mean minus 3 sigma over 20 seeded mismatch samples at tt, 1.62 V and 27 C. Read current is taken at ss and 1.62 V, the weaker of -40 and 85 C, with q storing 0 through the closed loop. The flip time is the time for a write of 1 to flip the cell alone, from the wordline's 50% rise to qr crossing mid-rail with the wordline held high and the loop held open, at 1.62 V and -40 C, the worse of sf and ss.

The L8 is completed by its fold-over, runs 9 to 16 with every level inverted, which frees the main effects from two-factor interactions. The fits are least squares over the 16 runs, with leakage weighted to relative error. The flip time spans 0.4 to 2.8 ns over the runs and its factors multiply, so it is fitted to its logarithm: each effect is a factor on the intercept. The figures below come from `make doe` (`python3 -m doe`, schematic cell at the committed sizes, with the drawn junctions), which writes them to build/doe/doe.rst; CI reruns it on every landing.

The ILP (scipy.optimize.milp) minimises the fitted leakage under a read SNM of at least 160 mV, a read current of at least 10.76 uA (the current that swings a 22 fF bitline by 0.55 V in 1.5 ns, raised by three sigma of its mismatch, 0.75) and a fitted flip time of at most 0.9 ns, the write budget's first step. It chose 1000001: the access device and the loop-cut pfet are low-threshold. The low-threshold access device passes a higher level to q in a write of 1 and cuts the flip time by the factor of M1 in the table of main effects, while it adds only a few picoamperes of fitted leakage at its length of 0.6 um. The loop-cut pfet conducts in hold, so its flavour costs no leakage.

The L8 alone chose the same cell, but its leakage fit misses the 10% confirmation, because each main effect of the L8 is aliased with two-factor interactions and a low-threshold pfet in an inverter leaks over a thousand times the whole cell. It does not set the cell. `make doe-full` runs the full 2^7 factorial, which checks the choice against the true optimum.

<!-- doe tables -->

The tables below are written by doc/doe_tables.py from build/doe/doe.rst of the CI run of commit 0a67335.

The runs are listed below. M1 is the access nfet, M2 and M3 inverter A, M4 and M5 inverter B, and M6 and M7 the loop-cut nfet and pfet.

| Run | M1..M7 | Leakage (pA) | Read SNM (mV) | Read current (uA) | Flip time (ns) |
|---|---|---|---|---|---|
| 1 | 0000000 | 62.17 | 211.8 | 21.21 | 1.93 |
| 2 | 0001111 | 1.985e+05 | 262.5 | 22.55 | 1.308 |
| 3 | 0110011 | 1.869e+05 | 216.4 | 22.18 | 1.427 |
| 4 | 0111100 | 3.853e+05 | 231.3 | 21.56 | 0.9449 |
| 5 | 1010101 | 1275 | 126.4 | 23.68 | 0.4986 |
| 6 | 1011010 | 1.997e+05 | 126.3 | 24.37 | 0.3808 |
| 7 | 1100110 | 1.857e+05 | 271 | 24.78 | 0.8379 |
| 8 | 1101001 | 3.841e+05 | 215.7 | 23.3 | 0.602 |
| 9 | 1111111 | 3.853e+05 | 192.5 | 24.78 | 0.3999 |
| 10 | 1110000 | 1.869e+05 | 144.4 | 23.3 | 0.5405 |
| 11 | 1001100 | 1.985e+05 | 189.8 | 23.68 | 0.5606 |
| 12 | 1000011 | 68.99 | 179.1 | 24.38 | 0.7645 |
| 13 | 0101010 | 3.84e+05 | 262.2 | 22.18 | 1.964 |
| 14 | 0100101 | 1.857e+05 | 298.6 | 21.56 | 2.825 |
| 15 | 0011001 | 1.997e+05 | 151.2 | 21.21 | 0.7438 |
| 16 | 0010110 | 1268 | 194.7 | 22.55 | 1.068 |

The main effects below give each response as the intercept plus the change of each factor at level 1, and the flip time as the intercept times each factor at level 1.

| Response | Intercept | M1 | M2 | M3 | M4 | M5 | M6 | M7 |
|---|---|---|---|---|---|---|---|---|
| Leakage (pA) | 62.17 | 6.989 | 1.856e+05 | 1184 | 1.984e+05 | 22.52 | 0.008356 | -0.1714 |
| Read SNM (mV) | 211.2 | -47.95 | 48.78 | -63.44 | -1.367 | 32.46 | 16.93 | 1.378 |
| Read current (uA) | 21.17 | 2.159 | 3.54e-05 | -0.001782 | -0.0005729 | 0.3779 | 1.035 | 0.0009444 |
| Flip time (ns) | 1.964 | x0.3949 | x1.223 | x0.5891 | x0.7102 | x0.9891 | x1.012 | x0.9967 |

The confirming simulation of the chosen cell is below, beside the L8 alone.

| Response | Predicted | Simulated | Error | L8 alone: predicted | L8 alone: simulated | L8 alone: error |
|---|---|---|---|---|---|---|
| Leakage (pA) | 68.98 | 68.98 | -0.0% | 27.95 | 68.98 | +146.8% |
| Read SNM (mV) | 164.6 | 177.2 | +7.6% | 161.3 | 177.2 | +9.8% |
| Read current (uA) | 23.33 | 23.3 | -0.1% | 23.32 | 23.3 | -0.1% |
| Flip time (ns) | 0.773 | 0.7704 | -0.3% | 0.783 | 0.7704 | -1.6% |

The confirming run also writes the chosen cell at 1.62 V and -40 C through the budget's wordline pulse, with the times from the 50% wordline rise to q and qb within 10% of their new levels.

| Corner | Write of 1 (ns) | Write of 0 (ns) |
|---|---|---|
| sf | 1.460 | 0.585 |
| ss | 1.480 | 0.590 |

<!-- end doe tables -->

Over 40 mismatch samples of the committed cell alone (`make doe-spread`, seed 1, run on commit 9ee9ec3 outside CI), the slowest flip of a write of 1 is 1.007 ns at ss (mean 0.767 ns, sigma 0.081 ns) and 0.401 ns at sf, and the slowest write of 0 flips in 0.511 ns at ss. The write timer is set to outlast the slowest of these by the budget's 0.3 ns.

## 6 Verification

All locked rows of the specification are in `signoff/sram16x16.limits.toml`, an unchanged copy of the specification's limits, which `signoff/sram16x16.toml` includes. The configuration is of kind models and lists the leaf blocks column, decoder, replica and control below the generated top level. The column is listed with its layout, so every bench that instances it simulates its extraction (capacitance only, by Magic through signoff), while the decoder and replica are simulated from their schematics with estimated wire, and the control from the kit's cell netlists (section 2). The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high), ff (1.98 V, 85 C, low), sf (1.62 V, -40 C) and fs (1.62 V, 85 C). Each bench is a plain ngspice deck in `benches/`, fed through sky130_fd_sc_hd__buf_2 drivers on a supply of their own with the stimulus that `benches/stimulus.py` generates, with every dout loaded by a sky130_fd_sc_hd__dfxtp_1 input and 10 fF (60 fF in the read slice's dout_load check). The figures are read by the scripts in `measure/`, which have their own tests in `tests/`.

The benches of the model, the logic and the flow are command benches, included from `signoff/blocks.toml`, `signoff/logic.toml` and `signoff/flow.toml`. The model bench runs at every corner and is described in section 3.2. The logic bench (`tests/logic/run.py`) compiles the model around `rtl/control.sv` in Icarus with the kit's functional cell models, on the delays of `tests/cases/logic.params`, once and with no corner. Its self-checking testbench (`tests/logic/bench.sv`) makes directed and 4,000 seeded random reads, writes and idle cycles against a scoreboard that expects X for a word never written or lost to a reset in the middle of its write, with back-to-back accesses every 10 ns, cycles with cs low and resets before a wordline rises and in the middle of a write and of a read, and prints its failures. Its reset test (`tests/logic/reset_test.sv`) counts the unknown bits on dout, the control's outputs and the model's done, rwl, sae and wordlines for three cycles after each of four resets. The flow bench (`flow/run.py`) runs `rtl/control.sv` through the stock OpenROAD flow on sky130hd (`flow/config.mk`) with CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95), the project's own constraints (`flow/control.sdc`: a 10 ns clock, inputs 0.5 ns ahead of the edge, en and addr_q due 1.0 ns after it and the other outputs by the wordline's rise at 2.0 ns, a 5% derate on cells and wires) and no port buffers, then times the routed design with one Liberty corner loaded at a time on the flow's nominal extraction, and prints the worst setup and hold slack at each corner and the routing violations.

The configuration adds the rows below to the specification's.

| Row | Figure | Limit | Corners | Covers |
|---|---|---|---|---|
| access_order | function.wl_to_precharge_ps | at least 0 ps | all | the last wordline falls before the precharge turns on |
| reset_dout | function.reset_errors | 0 | all | dout reads 0 after reset |
| decoder_rows_first, decoder_rows_second | decoder_first.bad_cycles, decoder_second.bad_cycles | 0 | tt, ss | exactly the addressed wordline rises in every write over all 240 address changes, with the control's own en; the address circuit runs in two halves side by side, the second from reset at the first's last address |
| write_sf | write.failures | 0 | sf, 40 samples | every write of 1 and of 0 completes at sf, 1.62 V and -40 C |
| write_order | write.order_ps | at least 1 ps | ss, 40 samples | the loop closes before the wordline falls |
| read_margin, read_margin_3sigma | read_margin.margin_mv | at least 1 mV in every sample, and as mean minus 3 sigma | ss, sf, fs, 40 samples | the weakest data bitline is past the sense trip when sae rises, on a read slice |
| read_one_margin, read_one_margin_3sigma | read_margin.one_margin_mv | at least 1 mV in every sample, and as mean minus 3 sigma | fs, 40 samples | in a read of 1 with vdda 20 mV below vdd, the sense output stays below the next gate's trip (a spare copy of that gate with its input on its output) while sen is high |
| dout_load | read_margin.failures | 0 | fs, ss, 40 samples | reads of 1 after reset, 0 after 1 and 1 after 0 are right with 50 fF more on dout beside one flop input and 10 fF |
| hold_snm | hold_snm.snm_mv | at least 1 mV as mean minus 3 sigma | tt, 40 samples | the cell holds at the 1.0 V hold supply (`benches/hold_snm.sp`, wordline low, loop closed) |
| bitline_swing | read_energy.swing_mv | at most 900 mV | tt | the data bitlines stop short of a full swing |
| read_energy_parts | energy_split.total_fj | at most 2000 fJ | tt | the read of zeros summed over the parts of the energy split, which prints each part beside it |
| read_energy_swing | read_energy.bitlines_tripped | at least 16 | tt | every bitline of the energy read passes the sense trip |
| retention_current | retention.vdd_current_ua | at most 1 uA | tt | the periphery and replica draw no crowbar current at the end of the 200 ns hold on the 1.0 V supply |
| retention_read | retention.read_errors | 0 | tt | two words read back through the macro after vdda returns |
| retention_done | retention.done_high | 0 | tt | done is low at the first clock edge after vdda returns |
| sense_trip | sense_trip.trip_v | at least 1.35 V | tt | the sense trip sits within 0.45 V of vdd |
| sense_idle | sense_trip.idle_na | at most 1 nA | tt | a disabled sense stage has no path from vdd |

The retention bench ramps vdda from vdd to 1.0 V at 0.1 V/ns from 3 ns, holds it there to 213 ns, ramps it back, checks all 256 cells and then reads rows 5 and 10 (`benches/retention.sp`, with a 100 ps largest step, design notes 7.12). The read-margin bench makes a read of 1 after reset, a write of 0, the read of 0, a write of 1 and a read of 1 with vdda 20 mV low, and the energy split reruns the energy read on a copy of the top level whose parts each have a supply of their own (`synth/energy_netlist.py`, `measure/energy_split.py`).

The write and read-margin benches are slices: one schematic cell of column 0 with the bitline share of the other 15 cells (column_load) and the drawn column's bitline wire, the row's wordline and loop-cut loads (row_load) and the other columns' gates (column_gate_load), driven by the control's own cells, the decoder's row stage, the replica and the write timer. Every load is one device a line with its width computed from the cell's and the column's size parameters. The wire of the bitline and of the row and column lines in the slices and the decoder bench is the drawn column's, 16 times over for a line that crosses every column, summed from its extraction by `measure/extracted_loads.py` into build/layout/column_loads.spice. The cell, the precharge and write driver and the row stage carry the same sizes as numbers on their device lines, because a parameter expression on a kit device line makes ngspice's expansion of the whole macro grow with the square of its instance count (design notes 4.13); a test holds the numbers equal to the parameters.

The drawn column has a configuration of its own, `signoff/column.toml`, of kind analog at tt and the two extremes of the macro's corners, ss (1.62 V, -40 C) and ff (1.98 V, 85 C). It holds the column to zero errors in the kit's KLayout deck and in Magic's full rules, an LVS match against `spice/column.spice` and its blocks, and a capacitance-only extraction, and it has one row of its own, column_read. Its bench, `benches/column_read.sp`, drives the extracted column alone through sky130_fd_sc_hd buffers from 100 ps ramps, with row 5 storing 0 and the other rows 1, and holds sae high so that the latch follows the sense stage. The figure is the time from the wordline's 50% rise to dout's 50% fall, at most 1500 ps, the plan's budget for the wordline to the sense trip.

Four planted faults are patches that signoff applies to a copy of the project before it reruns the row that each must fail, as listed below.

| Fault | Slip | Must fail | Run that shows it |
|---|---|---|---|
| tests/faults/write_driver_inverted.patch | the write driver's data stacks gated by din instead of its complement, so a write drives every bitline to the complement of din | write_sf | caught in the CI run of commit 0a67335 |
| tests/faults/wordline_driver_weak.patch | the data rows' wordline driver pull-up drawn at a quarter of its width, so every data wordline rises late while the replica's half-size row does not | read_access | caught in the CI run of commit 0a67335; on the read_access bench at ss, -40 C it moved clock to wordline from 1.93 to 2.12 ns and every bit of the read of zeros failed (`signoff sim` on a patched copy outside CI) |
| tests/faults/bitline_via_missing.patch | the via from the cell's bitline contact to the bl rail left out of `layout/column.py`, so no access device reaches the bitline | the column's lvs | caught in the CI run of commit 0a67335 |
| tests/faults/precharge_on_flag.patch | the precharge released on the access flag alone, without the replica wordline | logic_bench | caught in the CI run of commit 0a67335 (3946 failures in a run outside it before this read path) |

The review of the plan, with the test or run that covers each finding, is in `doc/design_review.rst`. The design failures met while building are in `doc/design_notes.rst`. What is not met or not built yet is listed in `signoff/pending`.
