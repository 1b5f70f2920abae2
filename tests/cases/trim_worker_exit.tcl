#=======================================================================
# trim_worker_exit.tcl  Ideal part whose process exits at -14 dBm
#=======================================================================
# A sweep worker that reads -14 dBm ends with status 3 and no message.
source [file join [file dirname [info script]] trim_ideal.tcl]
rename reading ideal_reading

proc reading {z s power} {
    if {$power eq "-14"} {
        exit 3
    }
    return [ideal_reading $z $s $power]
}
