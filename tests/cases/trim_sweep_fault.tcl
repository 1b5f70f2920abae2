#=======================================================================
# trim_sweep_fault.tcl  Ideal part that fails at -20 dBm
#=======================================================================
# The search never reads -20 dBm, so the fault is met in the sweep.
source [file join [file dirname [info script]] trim_ideal.tcl]
rename reading ideal_reading

proc reading {z s power} {
    if {$power eq "-20"} {
        return 1.2.3
    }
    return [ideal_reading $z $s $power]
}
