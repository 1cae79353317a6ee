# ============================================================================
# control.tcl  Yosys synthesis of the control into sky130_fd_sc_hd
# ============================================================================

yosys -import

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/control
file mkdir $out

# Cells kept out of the mapping
# Power-gated, probe and delay cells have no place in plain logic.
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *dlygate* \
              -dont_use *dlymetal* -dont_use *clkdlybuf*}

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang rtl/control.sv
hierarchy -check -top control

# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------
synth -top control -flatten
{*}[list dfflibmap -liberty $liberty {*}$dont_use]
{*}[list abc -liberty $liberty {*}$dont_use]
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert -noinit
tee -o $out/control.stat stat -liberty $liberty

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
write_json $out/control.json
write_verilog -noattr -noexpr $out/control.v
