#=======================================================================
# record.tcl  Long carrier runs and verdicts of the RF records
#=======================================================================
set records_dir [file dirname [file normalize [info script]]]
source [file join $records_dir .. bench session.tcl]
source [file join $records_dir measure.tcl]

namespace eval records {
    # Codes of the typical part, trimmed at both taps in the sign-off run
    # of this circuit
    variable z 9
    variable s 6

    # Segment of one resume, short enough that ngspice answers within the
    # driver's idle limit
    variable segment 0.5e-6

    variable verdicts {}
}

#-----------------------------------------------------------------------
# Figures and verdicts
#-----------------------------------------------------------------------

proc records::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# A judged figure prints its limit and a met flag beside it
proc records::judge {name value limit met} {
    variable verdicts
    figure $name $value
    figure ${name}_limit $limit
    puts "${name}_met = [expr {$met ? 1 : 0}]"
    lappend verdicts $name [expr {$met ? 1 : 0}]
}

proc records::verdict {record} {
    variable verdicts
    if {[llength $verdicts] == 0} {
        error "$record: no figure was judged"
    }
    set met 1
    set missed {}
    foreach {name flag} $verdicts {
        if {!$flag} {
            set met 0
            lappend missed $name
        }
    }
    puts "met = $met"
    if {$met} {
        puts "$record: met"
    } else {
        puts "$record: missed on [join $missed {, }]"
    }
}

#-----------------------------------------------------------------------
# Pin waves
#-----------------------------------------------------------------------

# The fixture's avg source holds one edge, which the caller puts at t_up.
# A second edge, down at t_down with the same edge time, is written into
# it after the reset and read back.
proc records::avg_pulse {t_up t_down vdd} {
    bench::send "let records_pwl = @vavg\[pwl\]"
    set now [numbers [bench::send "echo \$&records_pwl"]]
    if {[llength $now] != 6} {
        error "records: the avg source holds [llength $now] values, 6 expected: $now"
    }
    set edge [expr {[lindex $now 4] - [lindex $now 2]}]
    if {$edge <= 0.0 || $edge > 10e-9} {
        error "records: the avg source's edge of $edge s is not the fixture's"
    }
    set points [list 0 0 $t_up 0 [expr {$t_up + $edge}] $vdd \
        $t_down $vdd [expr {$t_down + $edge}] 0]
    bench::send "alter @vavg\[pwl\] = \[ [join $points] \]"
    bench::send "let records_pwl = @vavg\[pwl\]"
    set back [numbers [bench::send "echo \$&records_pwl"]]
    if {[llength $back] != [llength $points]} {
        error "records: the avg source reads back [llength $back] values after\
            the change, [llength $points] expected"
    }
    foreach want $points got $back {
        if {abs($want - $got) > 1e-15 + 1e-9 * abs($want)} {
            error "records: the avg source reads back $back, $points expected"
        }
    }
}

proc records::numbers {text} {
    set values {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string is double -strict $word]} {
            lappend values $word
        }
    }
    return $values
}

#-----------------------------------------------------------------------
# Carrier run
#-----------------------------------------------------------------------

# One transient from 0 to t_end, run in segments. The saved vectors stay
# in ngspice for measure, and those written go to their own files and
# are read back. The step is the session's, 20 ps under the carrier and
# at most 10 ns. Points are kept from 50 ns before t_from, because the
# first one kept can lie up to a step after the start of keeping.
proc records::run {name t_from t_end saved written} {
    variable segment
    bench::send "save [join [lmap vector $saved {string cat v( $vector )}]]"

    set started [clock seconds]
    set t_keep [expr {max(0.0, $t_from - 50e-9)}]
    set stop [expr {$t_from + $segment}]
    bench::send "stop when time > $stop"
    bench::send "tran 20p $t_end $t_keep 10n"
    set left [expr {int(ceil(($t_end - $t_from) / $segment)) + 2}]
    while {1} {
        if {[incr left -1] < 0} {
            error "records: $name did not reach $t_end s in its segments"
        }
        set reached [last_time]
        puts [format "%s: %.2f us simulated after %d s" $name \
            [expr {$reached * 1e6}] [expr {[clock seconds] - $started}]]
        bench::send "delete all"
        if {$reached >= $t_end * (1.0 - 1e-9)} {
            break
        }
        set stop [expr {$stop + $segment}]
        if {$stop < $t_end} {
            bench::send "stop when time > $stop"
        }
        bench::send "resume"
    }

    set waves [dict create]
    foreach vector $written {
        set path [file join $::env(SIGNOFF_DIR) $name.[string map {. _} $vector].dat]
        file delete $path
        bench::send "wrdata $path v($vector)"
        set wave [kited::wave::read_table $path]
        set last [lindex $wave 0 end]
        if {abs($last - $t_end) > 1e-12} {
            error "records: $path ends at $last s, not at $t_end s"
        }
        dict set waves $vector $wave
    }
    puts [format "%s: run and read back in %d s" $name [expr {[clock seconds] - $started}]]
    return $waves
}

# Pin level at one time, which must lie within 5% of the supply of want
proc records::pin_at {node time want vdd} {
    set got [bench::measure find "v($node) at=$time"]
    if {abs($got - $want) > 0.05 * $vdd} {
        error "records: $node reads $got V at $time s, $want V expected"
    }
}

# Time of the last point of the run so far
proc records::last_time {} {
    set text [bench::send "print time\[length(time)-1\]"]
    if {![regexp {=\s*(\S+)} $text -> value]} {
        error "records: no time point in \"[string trim $text]\""
    }
    return [kited::check::number records "last time point" $value]
}

#-----------------------------------------------------------------------
# Pin edges
#-----------------------------------------------------------------------

# The pin's level 10 ns either side of an edge at time
proc records::pin_edge {name time before after vdd} {
    pin_at $name [expr {$time - 10e-9}] $before $vdd
    pin_at $name [expr {$time + 10e-9}] $after $vdd
}
