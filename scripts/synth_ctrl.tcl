# ------------------------------------------------------------------------------
# synth_ctrl.tcl -- wr_ctrl synthesis to sg13g2 standard cells
# ------------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist $root/build/rtl/wr_ctrl.v
set spice   $root/build/spice/wr_ctrl.spice

file mkdir [file dirname $netlist] [file dirname $spice]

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

# Output drive
# hv switches the bleed legs, the gate switches of fourteen slices and the
# amplifier's range, about 0.5 pF across the drawn core, above the 0.3 pF that
# sg13g2_inv_1 may drive in the slow Liberty. Its inverter is taken at four
# times the width, which may drive 1.2 pF.
yosys select -set hv_driver w:hv %ci1 t:sg13g2_inv_1 %i
yosys select -assert-count 1 @hv_driver
yosys chtype -set sg13g2_inv_4 @hv_driver

# Checks
yosys check -assert
yosys select -assert-none {t:$*}
yosys select -assert-none {t:sg13g2_tiehi t:sg13g2_tielo}
yosys tee -o $root/build/rtl/wr_ctrl.stat stat -liberty $liberty

yosys write_verilog -noattr $netlist

# ------------------------------------------------------------------------------
# SPICE subcircuit
# ------------------------------------------------------------------------------

# Cell pin order
# write_spice connects by each cell module's port order, so the Liberty cells
# are replaced by blackboxes with the pins of the kit's SPICE subcircuits,
# supplies included.
set cells $root/build/spice/sg13g2_cells.v
set in    [open $kit/spice/sg13g2_stdcell.spice]
set out   [open $cells w]
foreach line [split [read $in] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        set pins [lsearch -all -inline -not $pins *=*]
        puts $out "(* blackbox *) module $name ([join $pins {, }]);"
        puts $out "    inout [join $pins {, }];"
        puts $out "endmodule"
    }
}
close $in
close $out

yosys rename wr_ctrl wr_ctrl_core
yosys read_verilog -lib -overwrite $cells

# Subcircuit pins
# The wrapper puts VDD and VSS first and names every bit as the decks do. A
# supply node at the end of a long card has been lost without a warning in a
# deck whose header defines a parameter named vdd.
yosys read_verilog -sv $root/scripts/wr_ctrl_pins.sv
yosys hierarchy -check -top wr_ctrl
yosys flatten
yosys opt_clean -purge
yosys hierarchy -top wr_ctrl
yosys rename -hide w:* x:* %d
yosys rename -enumerate -pattern n% w:*

# Supply pins of every cell
set instances $root/build/spice/wr_ctrl.cells
yosys tee -q -o $instances select -list {wr_ctrl/t:sg13g2_*}
set in [open $instances]
set names [split [string trim [read $in]] \n]
close $in
yosys cd wr_ctrl
foreach name $names {
    set instance [lindex [split $name /] 1]
    yosys connect -port $instance VDD VDD
    yosys connect -port $instance VSS VSS
}
yosys cd

# Write and check
# A net joined to a port by an assignment comes out as a voltage source, and an
# open pin as an _NC node. Neither may stand in the netlist.
yosys setattr -mod -unset top wr_ctrl
yosys write_spice -neg VSS -pos VDD $spice

set in   [open $spice]
set text [read $in]
close $in
if {[regexp -line {^V\S*\s.*$} $text card] || [regexp -line {^.*_NC\d.*$} $text card]} {
    error "wr_ctrl.spice: $card"
}
if {[llength [regexp -all -inline -line {^X} $text]] != [llength $names]} {
    error "wr_ctrl.spice: [llength $names] cells expected"
}
