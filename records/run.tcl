#=======================================================================
# run.tcl  The three RF records side by side through signoff sim
#=======================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config  records/records.toml
set benches {avg_agree avg_switch pa_overload}
set out [file join build records]
file mkdir $out

#-----------------------------------------------------------------------
# Runs
#-----------------------------------------------------------------------
# One ngspice process each, so three run at once. Each pipe is read to
# its end and then closed, which raises when signoff sim exits non-zero.
proc finish {bench channel} {
    global done
    puts -nonewline [set ::log($bench)] [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        puts "$bench: signoff sim failed, see build/records/$bench.log"
        set ::status($bench) 1
    } else {
        set ::status($bench) 0
    }
    close [set ::log($bench)]
    incr done
}

set done 0
set started [clock seconds]
foreach bench $benches {
    set command [list signoff sim $config $bench --corner tt]
    puts "running: [join $command]"
    set log($bench) [open [file join $out $bench.log] w]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $bench $channel]
}
while {$done < [llength $benches]} {
    vwait done
}

#-----------------------------------------------------------------------
# Status
#-----------------------------------------------------------------------
set failed 0
foreach bench $benches {
    if {$status($bench)} {
        set failed 1
    }
}
puts [format "records: %d s" [expr {[clock seconds] - $started}]]
exit $failed
