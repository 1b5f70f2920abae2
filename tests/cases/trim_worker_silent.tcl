#=======================================================================
# trim_worker_silent.tcl  Ideal part whose process ends at -14 dBm
#=======================================================================
# A sweep worker that reads -14 dBm ends with status 0 before it prints
# its value.
source [file join [file dirname [info script]] trim_ideal.tcl]
rename reading ideal_reading

proc reading {z s power} {
    if {$power eq "-14"} {
        exit 0
    }
    return [ideal_reading $z $s $power]
}
