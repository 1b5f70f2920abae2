#=======================================================================
# pkgIndex.tcl  Package index for kited
#=======================================================================

package ifneeded kited 0.1 [list apply {{dir} {
    foreach file {check.tcl fit.tcl wave.tcl trim.tcl spice.tcl netlist.tcl} {
        source [file join $dir $file]
    }
    package provide kited 0.1
}} $dir]
