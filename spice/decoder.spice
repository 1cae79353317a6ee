* ============================================================================
* decoder.spice  4-to-16 row decoder, gated enable lines and row drivers
* ============================================================================

.subckt decoder addr_q0 addr_q1 addr_q2 addr_q3 en done we_q lce enm wle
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
* predecoders, line low when its pair of bits matches
* ----------------------------------------------------------------------------
xlo0 a1_b a0_b lo0_n vdd vss predecode_gate
xlo1 a1_b a0_t lo1_n vdd vss predecode_gate
xlo2 a1_t a0_b lo2_n vdd vss predecode_gate
xlo3 a1_t a0_t lo3_n vdd vss predecode_gate
xhi0 a3_b a2_b hi0_n vdd vss predecode_gate
xhi1 a3_b a2_t hi1_n vdd vss predecode_gate
xhi2 a3_t a2_b hi2_n vdd vss predecode_gate
xhi3 a3_t a2_t hi3_n vdd vss predecode_gate

* ----------------------------------------------------------------------------
* row selects
* ----------------------------------------------------------------------------
xs0  lo0_n hi0_n sel0 vdd vss row_select
xs1  lo1_n hi0_n sel1 vdd vss row_select
xs2  lo2_n hi0_n sel2 vdd vss row_select
xs3  lo3_n hi0_n sel3 vdd vss row_select
xs4  lo0_n hi1_n sel4 vdd vss row_select
xs5  lo1_n hi1_n sel5 vdd vss row_select
xs6  lo2_n hi1_n sel6 vdd vss row_select
xs7  lo3_n hi1_n sel7 vdd vss row_select
xs8  lo0_n hi2_n sel8 vdd vss row_select
xs9  lo1_n hi2_n sel9 vdd vss row_select
xs10 lo2_n hi2_n sel10 vdd vss row_select
xs11 lo3_n hi2_n sel11 vdd vss row_select
xs12 lo0_n hi3_n sel12 vdd vss row_select
xs13 lo1_n hi3_n sel13 vdd vss row_select
xs14 lo2_n hi3_n sel14 vdd vss row_select
xs15 lo3_n hi3_n sel15 vdd vss row_select

* ----------------------------------------------------------------------------
* gated enable lines
* ----------------------------------------------------------------------------
* Each of the low pair's lines carries four rows and rises only in an access
* to one of them. wle runs to the replica's row alone.
xaccess en we_q enm acc_b vdd vss access_enable
xlines done acc_b lo0_n lo1_n lo2_n lo3_n line0 line1 line2 line3 wle vdd vss enable_lines

* ----------------------------------------------------------------------------
* rows
* ----------------------------------------------------------------------------
xr0  sel0  line0 lce wl0 lc0 lcb0 vdd vss row_stage
xr1  sel1  line1 lce wl1 lc1 lcb1 vdd vss row_stage
xr2  sel2  line2 lce wl2 lc2 lcb2 vdd vss row_stage
xr3  sel3  line3 lce wl3 lc3 lcb3 vdd vss row_stage
xr4  sel4  line0 lce wl4 lc4 lcb4 vdd vss row_stage
xr5  sel5  line1 lce wl5 lc5 lcb5 vdd vss row_stage
xr6  sel6  line2 lce wl6 lc6 lcb6 vdd vss row_stage
xr7  sel7  line3 lce wl7 lc7 lcb7 vdd vss row_stage
xr8  sel8  line0 lce wl8 lc8 lcb8 vdd vss row_stage
xr9  sel9  line1 lce wl9 lc9 lcb9 vdd vss row_stage
xr10 sel10 line2 lce wl10 lc10 lcb10 vdd vss row_stage
xr11 sel11 line3 lce wl11 lc11 lcb11 vdd vss row_stage
xr12 sel12 line0 lce wl12 lc12 lcb12 vdd vss row_stage
xr13 sel13 line1 lce wl13 lc13 lcb13 vdd vss row_stage
xr14 sel14 line2 lce wl14 lc14 lcb14 vdd vss row_stage
xr15 sel15 line3 lce wl15 lc15 lcb15 vdd vss row_stage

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

* predecode and enable lines run the height of 16 rows
cw_lo0 lo0_n vss 10f
cw_lo1 lo1_n vss 10f
cw_lo2 lo2_n vss 10f
cw_lo3 lo3_n vss 10f
cw_hi0 hi0_n vss 10f
cw_hi1 hi1_n vss 10f
cw_hi2 hi2_n vss 10f
cw_hi3 hi3_n vss 10f
cw_line0 line0 vss 10f
cw_line1 line1 vss 10f
cw_line2 line2 vss 10f
cw_line3 line3 vss 10f
cw_wle wle vss 10f
cw_acc acc_b vss 5f    $ across the five line gates
cw_lce lce vss 10f
cw_done done vss 10f
cw_enm enm vss 10f   $ to the replica

* row select, local to each row
cw_s0 sel0 vss 2f
cw_s1 sel1 vss 2f
cw_s2 sel2 vss 2f
cw_s3 sel3 vss 2f
cw_s4 sel4 vss 2f
cw_s5 sel5 vss 2f
cw_s6 sel6 vss 2f
cw_s7 sel7 vss 2f
cw_s8 sel8 vss 2f
cw_s9 sel9 vss 2f
cw_s10 sel10 vss 2f
cw_s11 sel11 vss 2f
cw_s12 sel12 vss 2f
cw_s13 sel13 vss 2f
cw_s14 sel14 vss 2f
cw_s15 sel15 vss 2f

* The row lines' wire across the array is in the drawn columns' extraction.

.ends decoder
