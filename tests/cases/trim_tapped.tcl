#=======================================================================
# trim_tapped.tcl  Ideal part at either tap, logging every reading
#=======================================================================
# The part of trim_ideal.tcl, read at the line tap or 15 dB weaker at
# the PA-output tap. The averaging mode reads 20 uV higher, well inside
# the 0.5 mV agreement, so a printed level shows which mode made it.
# Every reading appends a start and an end line to the file named by
# TRIM_CASE_LOG. With TRIM_CASE_DELAY_MS set, readings that only the
# sweep makes take that long.
proc reading {z s power tap mode} {
    if {![info exists ::env(TRIM_CASE_LOG)] || $::env(TRIM_CASE_LOG) eq ""} {
        error "TRIM_CASE_LOG is not set"
    }
    if {$tap ni {line pa} || $mode ni {fast avg}} {
        error "unexpected tap \"$tap\" or mode \"$mode\""
    }
    set shift [expr {$tap eq "pa" ? 15 : 0}]
    log_event start $z $s $power $tap $mode

    # Sweep-only levels
    if {[info exists ::env(TRIM_CASE_DELAY_MS)]
            && $power ne "off" && $power != -8 + $shift} {
        after $::env(TRIM_CASE_DELAY_MS)
    }

    set load    [expr {5e3 + 1e3 * $s}]
    set current [expr {5e-6 + 1e-6 * $z}]
    if {$power ne "off"} {
        set current [expr {$current + 9e-6 * pow(10.0, ($power - $shift + 8.0) / 10.0)}]
    }
    set value [expr {$load * $current + ($mode eq "avg" ? 20e-6 : 0.0)}]
    log_event end $z $s $power $tap $mode
    return $value
}

proc log_event {event z s power tap mode} {
    set out [open $::env(TRIM_CASE_LOG) a]
    puts $out [list $event [pid] $z $s $power $tap $mode [clock milliseconds]]
    close $out
}
