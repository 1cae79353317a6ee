energy_split: the read of zeros of read_energy, each part on its own supply
* ============================================================================
* energy_split.sp  energy of each part over the read of zeros
* ============================================================================
* measure/energy_split.py places sram16x16_split, which synth/energy_netlist.py
* types from the top level, above this deck.

.include stimulus/read_energy.spice

* supplies
* Every part has a source of its own, ramped as in read_energy. Parts fed
* from vdd through 0 V sources stalled at reset on a control output.
vdd_control  vdd_control  0 pwl(0 0 1n {vdd})
vdd_en       vdd_en       0 pwl(0 0 1n {vdd})
vdd_wen      vdd_wen      0 pwl(0 0 1n {vdd})
vdd_pch_b    vdd_pch_b    0 pwl(0 0 1n {vdd})
vdd_decoder  vdd_decoder  0 pwl(0 0 1n {vdd})
vdd_rows     vdd_rows     0 pwl(0 0 1n {vdd})
vdd_replica  vdd_replica  0 pwl(0 0 1n {vdd})
vdda_replica vdda_replica 0 pwl(0 0 1n {vdd})
vdd_columns  vdd_columns  0 pwl(0 0 1n {vdd})
vdda_columns vdda_columns 0 pwl(0 0 1n {vdd})
vdrv         vdrv         0 pwl(0 0 1n {vdd})

* macro
xmem clk rst_n cs we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_control vdd_en vdd_wen vdd_pch_b vdd_decoder vdd_rows vdd_replica vdda_replica vdd_columns vdda_columns
+ 0 sram16x16_split

.control
save i(vdd_control) i(vdd_en) i(vdd_wen) i(vdd_pch_b) i(vdd_decoder) i(vdd_rows) i(vdd_replica) i(vdda_replica)
+ i(vdd_columns) i(vdda_columns) v(xmem.wl10) v(dout0)
tran 20p 24n uic
set wr_singlescale
set wr_vecnames
wrdata energy_split.dat i(vdd_control) i(vdd_en) i(vdd_wen) i(vdd_pch_b) i(vdd_decoder) i(vdd_rows) i(vdd_replica)
+ i(vdda_replica) i(vdd_columns) i(vdda_columns) v(xmem.wl10) v(dout0)
.endc
.end
