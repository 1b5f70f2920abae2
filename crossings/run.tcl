#=======================================================================
# run.tcl  Shortest block benches at the crossings
#=======================================================================
# Each bench runs once at every crossing through signoff sim, nominal
# devices only, and the logs and a summary go to build/crossings. The
# exit status is non-zero when a run fails or a binding row is missed.
# With --logs the summary is read again from the last logs.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config  crossings/crossings.toml
set corners {slow ss_wcs_1v32 ss_bcs_1v08 ss_bcs_1v32 ff_bcs_1v08 ff_wcs_1v08 ff_wcs_1v32}
set benches {input stability startup untrimmed wake hold law}
set simulate 1
set arguments $argv
if {[lindex $arguments 0] eq "--logs"} {
    set simulate 0
    set arguments [lrange $arguments 1 end]
}
if {[llength $arguments] > 0} {
    set benches $arguments
}

set out [file join build crossings]
file mkdir $out

#-----------------------------------------------------------------------
# Rows that name their own corners
#-----------------------------------------------------------------------
# signoff sim prints every row of a bench at every corner it is given.
# A row that the configuration holds to named corners (detect_typical
# at tt, buffer_follow at slow) is printed at the crossings, not judged.
set own_corners {}
foreach file {signoff/kited.limits.toml signoff/kited.toml} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    foreach block [regexp -all -inline -indices -line {^\[\[spec\]\]} $text] {
        set from [lindex $block 1]
        set rest [string range $text $from end]
        set next [string first {[[} $rest 1]
        if {$next > 0} {
            set rest [string range $rest 0 $next]
        }
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $rest -> name]} {
            error "crossings: a spec row without a name in $file"
        }
        if {[regexp -line {^corners\s*=} $rest]} {
            lappend own_corners $name
        }
    }
}
if {[llength $own_corners] == 0} {
    error "crossings: no row with named corners found, so the configuration was not read"
}

#-----------------------------------------------------------------------
# Runs
#-----------------------------------------------------------------------
set failed 0
set summary {}
foreach bench $benches {
    set log [file join $out $bench.log]
    set status 0
    if {$simulate} {
        set command [list signoff sim $config $bench --corner [join $corners ,] --samples 0]
        puts "running: [join $command]"
        set status [catch {exec {*}$command >& $log} message]
    } elseif {![file exists $log]} {
        error "crossings: no log $log to read; run without --logs first"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    # Rows and figures as signoff sim printed them. signoff sim exits
    # non-zero when any row is missed, so its status counts only where no
    # row was.
    set missed 0
    set printed {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\S+) (\S+): (.*)$} $line -> name corner figures] && $name eq $bench} {
            lappend summary "$bench $corner: $figures"
            lappend printed $corner
            if {[regexp {exited with|failed} $figures]} {
                set failed 1
            }
        } elseif {[regexp {^row (\S+), (.*)$} $line -> row verdict]} {
            if {[regexp {missed} $verdict]} {
                incr missed
            }
            if {$row in $own_corners} {
                lappend summary "row $row (printed only, held at its own corners): $verdict"
            } else {
                lappend summary "row $row: $verdict"
                if {[regexp {missed|not measured} $verdict] && ![regexp {stretch} $verdict]} {
                    set failed 1
                }
            }
        }
    }
    if {$status && $missed == 0} {
        set failed 1
        lappend summary "$bench: signoff sim failed with no row missed, see $log"
    }
    foreach corner $corners {
        if {$corner ni $printed} {
            set failed 1
            lappend summary "$bench $corner: no figures in $log"
        }
    }
}

#-----------------------------------------------------------------------
# Summary
#-----------------------------------------------------------------------
set channel [open [file join $out summary.txt] w]
puts $channel [join $summary "\n"]
close $channel
puts [join $summary "\n"]
puts [expr {$failed ? "CROSSINGS FAILED" : "CROSSINGS PASSED"}]
exit $failed
