#=======================================================================
# trim_worker_throws.tcl  Ideal part that raises at -14 dBm
#=======================================================================
# The search never reads -14 dBm, so the fault is met in the sweep.
source [file join [file dirname [info script]] trim_ideal.tcl]
rename reading ideal_reading

proc reading {z s power} {
    if {$power eq "-14"} {
        error "bench offline"
    }
    return [ideal_reading $z $s $power]
}
