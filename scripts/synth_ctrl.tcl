# ------------------------------------------------------------------------------
# synth_ctrl.tcl -- wr_ctrl synthesis to sg13g2 standard cells
# ------------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist $root/build/rtl/wr_ctrl.v

file mkdir [file dirname $netlist]

# Read and elaborate
# The Verilog front end is used because read_slang flattens by default, and
# the output inverters must stay apart from the decode until mapping is done.
yosys read_liberty -lib $liberty
yosys read_verilog -sv $root/rtl/wr_ctrl.sv
yosys hierarchy -check -top wr_ctrl

# Map each module on its own
yosys synth -top wr_ctrl
yosys abc -liberty $liberty
yosys opt_clean -purge

# Flatten after mapping
yosys flatten
yosys opt_clean -purge
yosys rename -enumerate

# Checks
yosys check -assert
yosys select -assert-none {t:$*}
yosys select -assert-none {t:sg13g2_tiehi t:sg13g2_tielo}
yosys tee -o $root/build/rtl/wr_ctrl.stat stat -liberty $liberty

yosys write_verilog -noattr $netlist
