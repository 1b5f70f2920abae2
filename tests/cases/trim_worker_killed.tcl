#=======================================================================
# trim_worker_killed.tcl  Ideal part whose process is killed at -14 dBm
#=======================================================================
source [file join [file dirname [info script]] trim_ideal.tcl]
rename reading ideal_reading

proc reading {z s power} {
    if {$power eq "-14"} {
        exec kill -KILL [pid]
        after 10000
    }
    return [ideal_reading $z $s $power]
}
