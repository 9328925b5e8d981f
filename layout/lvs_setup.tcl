# ------------------------------------------------------------------------------
# lvs_setup.tcl -- netgen setup: MOS fingers combine at equal size
# ------------------------------------------------------------------------------

# The kit's setup first. It lets parallel MOS devices combine by adding their
# widths, which hides a finger drawn at another width than the schematic's.
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

# Parallel MOS devices combine only at equal finger width and length, and the
# number combined is compared.
foreach device {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} {
    foreach circuit {-circuit1 -circuit2} {
        if {[lsearch [cells list -all $circuit] $device] < 0} continue
        property "$circuit $device" parallel {w critical} {l critical} {m add}
    }
}
