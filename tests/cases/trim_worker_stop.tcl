#=======================================================================
# trim_worker_stop.tcl  Tapped part failing at -14 dBm, slow elsewhere
#=======================================================================
# Every other sweep-only level takes 30 s, so a command that waits for
# the running workers after the failure, or starts the rest, is seen.
source [file join [file dirname [info script]] trim_tapped.tcl]
rename reading tapped_reading

proc reading {z s power tap mode} {
    if {$power eq "-14"} {
        log_event start $z $s $power $tap $mode
        error "bench offline"
    }
    if {$power ne "off" && $power != -8} {
        log_event start $z $s $power $tap $mode
        after 30000
    }
    return [tapped_reading $z $s $power $tap $mode]
}
