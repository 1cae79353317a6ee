* ============================================================================
* decoder.spice  4-to-16 row decoder with wordline and loop-cut drivers
* ============================================================================

.subckt decoder addr_q0 addr_q1 addr_q2 addr_q3 en wen done
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 lc11 lc12 lc13 lc14 lc15
+ lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6 lcb7 lcb8 lcb9 lcb10 lcb11 lcb12 lcb13 lcb14 lcb15
+ vdd vss

* ----------------------------------------------------------------------------
* address buffers, complement then true
* ----------------------------------------------------------------------------
xb0 addr_q0 a0_b vdd vss address_buffer
xb1 addr_q1 a1_b vdd vss address_buffer
xb2 addr_q2 a2_b vdd vss address_buffer
xb3 addr_q3 a3_b vdd vss address_buffer
xt0 a0_b a0_t vdd vss address_buffer
xt1 a1_b a1_t vdd vss address_buffer
xt2 a2_b a2_t vdd vss address_buffer
xt3 a3_b a3_t vdd vss address_buffer

* ----------------------------------------------------------------------------
* predecoders, line high when its pair of bits matches
* ----------------------------------------------------------------------------
xlo0 a1_t a0_t lo0 vdd vss predecode_gate
xlo1 a1_t a0_b lo1 vdd vss predecode_gate
xlo2 a1_b a0_t lo2 vdd vss predecode_gate
xlo3 a1_b a0_b lo3 vdd vss predecode_gate
xhi0 a3_t a2_t hi0 vdd vss predecode_gate
xhi1 a3_t a2_b hi1 vdd vss predecode_gate
xhi2 a3_b a2_t hi2 vdd vss predecode_gate
xhi3 a3_b a2_b hi3 vdd vss predecode_gate

* ----------------------------------------------------------------------------
* row gates
* ----------------------------------------------------------------------------
xg0  lo0 hi0 sel0  vdd vss row_gate
xg1  lo1 hi0 sel1  vdd vss row_gate
xg2  lo2 hi0 sel2  vdd vss row_gate
xg3  lo3 hi0 sel3  vdd vss row_gate
xg4  lo0 hi1 sel4  vdd vss row_gate
xg5  lo1 hi1 sel5  vdd vss row_gate
xg6  lo2 hi1 sel6  vdd vss row_gate
xg7  lo3 hi1 sel7  vdd vss row_gate
xg8  lo0 hi2 sel8  vdd vss row_gate
xg9  lo1 hi2 sel9  vdd vss row_gate
xg10 lo2 hi2 sel10 vdd vss row_gate
xg11 lo3 hi2 sel11 vdd vss row_gate
xg12 lo0 hi3 sel12 vdd vss row_gate
xg13 lo1 hi3 sel13 vdd vss row_gate
xg14 lo2 hi3 sel14 vdd vss row_gate
xg15 lo3 hi3 sel15 vdd vss row_gate

* ----------------------------------------------------------------------------
* enable, held back until the selection settles
* ----------------------------------------------------------------------------
xen_delay en en_eff vdd vss en_delay

* ----------------------------------------------------------------------------
* last stages
* ----------------------------------------------------------------------------
xr0  sel0  en_eff done wen wl0  lc0  lcb0  vdd vss row_stage
xr1  sel1  en_eff done wen wl1  lc1  lcb1  vdd vss row_stage
xr2  sel2  en_eff done wen wl2  lc2  lcb2  vdd vss row_stage
xr3  sel3  en_eff done wen wl3  lc3  lcb3  vdd vss row_stage
xr4  sel4  en_eff done wen wl4  lc4  lcb4  vdd vss row_stage
xr5  sel5  en_eff done wen wl5  lc5  lcb5  vdd vss row_stage
xr6  sel6  en_eff done wen wl6  lc6  lcb6  vdd vss row_stage
xr7  sel7  en_eff done wen wl7  lc7  lcb7  vdd vss row_stage
xr8  sel8  en_eff done wen wl8  lc8  lcb8  vdd vss row_stage
xr9  sel9  en_eff done wen wl9  lc9  lcb9  vdd vss row_stage
xr10 sel10 en_eff done wen wl10 lc10 lcb10 vdd vss row_stage
xr11 sel11 en_eff done wen wl11 lc11 lcb11 vdd vss row_stage
xr12 sel12 en_eff done wen wl12 lc12 lcb12 vdd vss row_stage
xr13 sel13 en_eff done wen wl13 lc13 lcb13 vdd vss row_stage
xr14 sel14 en_eff done wen wl14 lc14 lcb14 vdd vss row_stage
xr15 sel15 en_eff done wen wl15 lc15 lcb15 vdd vss row_stage

* ----------------------------------------------------------------------------
* estimated wire
* ----------------------------------------------------------------------------
* address lines, short runs into the predecoders
cw_a0b a0_b vss 5f
cw_a1b a1_b vss 5f
cw_a2b a2_b vss 5f
cw_a3b a3_b vss 5f
cw_a0t a0_t vss 5f
cw_a1t a1_t vss 5f
cw_a2t a2_t vss 5f
cw_a3t a3_t vss 5f

* predecode lines, en_eff and done run the height of 16 rows
cw_lo0 lo0 vss 10f
cw_lo1 lo1 vss 10f
cw_lo2 lo2 vss 10f
cw_lo3 lo3 vss 10f
cw_hi0 hi0 vss 10f
cw_hi1 hi1 vss 10f
cw_hi2 hi2 vss 10f
cw_hi3 hi3 vss 10f
cw_en en_eff vss 10f
cw_done done vss 10f

* row select, local to each row
cw_s0  sel0  vss 2f
cw_s1  sel1  vss 2f
cw_s2  sel2  vss 2f
cw_s3  sel3  vss 2f
cw_s4  sel4  vss 2f
cw_s5  sel5  vss 2f
cw_s6  sel6  vss 2f
cw_s7  sel7  vss 2f
cw_s8  sel8  vss 2f
cw_s9  sel9  vss 2f
cw_s10 sel10 vss 2f
cw_s11 sel11 vss 2f
cw_s12 sel12 vss 2f
cw_s13 sel13 vss 2f
cw_s14 sel14 vss 2f
cw_s15 sel15 vss 2f

* row lines across 16 columns, about 80 um each
cw_wl0  wl0  vss 20f
cw_wl1  wl1  vss 20f
cw_wl2  wl2  vss 20f
cw_wl3  wl3  vss 20f
cw_wl4  wl4  vss 20f
cw_wl5  wl5  vss 20f
cw_wl6  wl6  vss 20f
cw_wl7  wl7  vss 20f
cw_wl8  wl8  vss 20f
cw_wl9  wl9  vss 20f
cw_wl10 wl10 vss 20f
cw_wl11 wl11 vss 20f
cw_wl12 wl12 vss 20f
cw_wl13 wl13 vss 20f
cw_wl14 wl14 vss 20f
cw_wl15 wl15 vss 20f
cw_lc0  lc0  vss 20f
cw_lc1  lc1  vss 20f
cw_lc2  lc2  vss 20f
cw_lc3  lc3  vss 20f
cw_lc4  lc4  vss 20f
cw_lc5  lc5  vss 20f
cw_lc6  lc6  vss 20f
cw_lc7  lc7  vss 20f
cw_lc8  lc8  vss 20f
cw_lc9  lc9  vss 20f
cw_lc10 lc10 vss 20f
cw_lc11 lc11 vss 20f
cw_lc12 lc12 vss 20f
cw_lc13 lc13 vss 20f
cw_lc14 lc14 vss 20f
cw_lc15 lc15 vss 20f
cw_lcb0  lcb0  vss 20f
cw_lcb1  lcb1  vss 20f
cw_lcb2  lcb2  vss 20f
cw_lcb3  lcb3  vss 20f
cw_lcb4  lcb4  vss 20f
cw_lcb5  lcb5  vss 20f
cw_lcb6  lcb6  vss 20f
cw_lcb7  lcb7  vss 20f
cw_lcb8  lcb8  vss 20f
cw_lcb9  lcb9  vss 20f
cw_lcb10 lcb10 vss 20f
cw_lcb11 lcb11 vss 20f
cw_lcb12 lcb12 vss 20f
cw_lcb13 lcb13 vss 20f
cw_lcb14 lcb14 vss 20f
cw_lcb15 lcb15 vss 20f

.ends decoder
