# ------------------------------------------------------------------------------
# extract.tcl -- flat extraction of the core for lvs and pex
# ------------------------------------------------------------------------------

# Run from build/lvs or build/pex on flat.gds there; PEX=1 in the environment
# keeps the wire capacitance, otherwise the netlist is for the match alone.
set pex [expr {[info exists ::env(PEX)] && $::env(PEX) eq "1"}]

gds read flat.gds
load wr_core
select top cell

extract no all
if {$pex} {
    extract do capacitance
    extract do coupling
}
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
if {$pex} {
    ext2spice cthresh 0
}
ext2spice -o wr_core.spice
quit -noprompt
