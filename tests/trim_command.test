#=======================================================================
# trim_command.test  Trim command on callback and model parts
#=======================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set trim_script [file join $test_root trim kited_trim.tcl]
set trim_cases  [file join $test_root tests cases]

# Exit status, standard output and standard error of one command run
proc run_trim {args} {
    set channel [file tempfile error_path]
    close $channel
    set status 0
    set code [catch {exec [info nameofexecutable] $::trim_script {*}$args \
        2> $error_path} output options]
    if {$code != 0} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            file delete $error_path
            error "trim command did not run: $output"
        }
        set status [lindex $errorcode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $error_path r]
    set errors [string trim [read $channel]]
    close $channel
    file delete $error_path
    return [dict create status $status out $output err $errors]
}

proc trim_case {name args} {
    return [run_trim --callback [file join $::trim_cases $name] {*}$args]
}

# Value after a label at the start of a line, or an error
proc printed {text label} {
    if {![regexp -line "^[string map {( \\( ) \\)} $label]\\s+(.*\\S)\\s*$" $text -> value]} {
        error "no \"$label\" line in the printout"
    }
    return $value
}

# Run with TRIM_CASE_LOG set to a fresh file; returns the run and the
# logged events, each {event pid z s power tap mode ms}
proc logged_case {name args} {
    set channel [file tempfile log_path]
    close $channel
    file delete $log_path
    set ::env(TRIM_CASE_LOG) $log_path
    try {
        set run [trim_case $name {*}$args]
    } finally {
        unset ::env(TRIM_CASE_LOG)
    }
    set events {}
    dict set run logged [file exists $log_path]
    if {[file exists $log_path]} {
        set channel [open $log_path r]
        set events [split [string trim [read $channel]] "\n"]
        close $channel
        file delete $log_path
    }
    dict set run events $events
    return $run
}

# Finished readings in one mode, as {power z s tap} in order
proc calls {events mode} {
    set found {}
    foreach event $events {
        lassign $event kind process z s power tap event_mode
        if {$kind eq "end" && $event_mode eq $mode} {
            lappend found [list $power $z $s $tap]
        }
    }
    return $found
}

# Largest number of readings under way at once, from start and end events
proc overlap {events} {
    set marks {}
    foreach event $events {
        lassign $event kind process z s power tap mode ms
        lappend marks [list $ms [expr {$kind eq "start" ? 1 : -1}]]
    }
    set running 0
    set most 0
    foreach mark [lsort -integer -index 0 [lsort -integer -index 1 $marks]] {
        incr running [lindex $mark 1]
        set most [expr {max($most, $running)}]
    }
    return $most
}

# Rows of the trimmed sweep, as {power out above}
proc sweep_rows {out} {
    if {![regsub {^.*\nTrimmed sweep at [^\n]*\n[^\n]*\n} $out {} table]} {
        error "no trimmed sweep in the printout"
    }
    set rows {}
    foreach line [split [string trim $table] "\n"] {
        if {![regexp {^\s*(off|-?\d+)\s+(-?\d+\.\d{3})\s+(-?\d+\.\d{3})\s*$} \
                $line -> power level above]} {
            error "unparsed sweep row \"$line\""
        }
        lappend rows [list $power $level $above]
    }
    return $rows
}

# Rows printed between one title and the next blank line
proc landed {out title} {
    set start [string first "\n$title" $out]
    if {$start < 0} {
        error "no \"$title\" section in the printout"
    }
    set section [lrange [split [string range $out $start+1 end] "\n"] 2 end]
    set rows {}
    foreach line $section {
        if {[string trim $line] eq ""} {
            break
        }
        if {![regexp {^\s+(\d+)\s+(\d+)\s+(off|-?\d+)\s+(fast|avg)\s+(-?\d+\.\d{3})\s+\d+\.\d\s*$} \
                $line -> z s power mode value]} {
            error "unparsed reading row \"$line\""
        }
        lappend rows [list $z $s $power $mode $value]
    }
    return $rows
}

# Status, line count on stderr and the stderr text
proc failure {run} {
    list [dict get $run status] [llength [split [dict get $run err] "\n"]] \
        [dict get $run err]
}

#-----------------------------------------------------------------------
# Ideal part
#-----------------------------------------------------------------------

test trim_command-1.1 {ideal part trims to s = 6 and z = 9} -body {
    set run [trim_case trim_ideal.tcl]
    list [dict get $run status] [dict get $run err] \
        [printed [dict get $run out] s] [printed [dict get $run out] z]
} -result {0 {} 6 9}

test trim_command-1.2 {V0 and S8 at the trimmed codes} -body {
    set run [trim_case trim_ideal.tcl]
    list [printed [dict get $run out] V0] [printed [dict get $run out] S8]
} -result {{154.000 mV} {99.000 mV}}

test trim_command-1.3 {callback named first} -body {
    set run [trim_case trim_ideal.tcl]
    set first [lindex [split [dict get $run out] "\n"] 0]
    string match "callback *trim_ideal.tcl" $first
} -result 1

# Swing trials at s = 8, 4, 6 and 7 with their no-carrier levels, then
# zero trials at z = 12, 10 and 9 (z = 8 at s = 6 already read)
test trim_command-1.4 {search readings counted and listed as they land} -body {
    set out [dict get [trim_case trim_ideal.tcl] out]
    set rows [landed $out "Search readings as they land"]
    list [printed $out readings] [llength $rows] \
        [expr {{8 4 -8 fast 198.000} in $rows}] \
        [expr {{9 6 off fast 154.000} in $rows}]
} -result {{11 in the search, 4 with carrier and 7 without} 11 1 1}

test trim_command-1.5 {sweep at the trimmed codes} -body {
    set out [dict get [trim_case trim_ideal.tcl] out]
    set sweep [lindex [split [regsub {^.*Trimmed sweep at } $out {}] "\n"] 0]
    set rows {}
    foreach power {off -20 -17 -14 -11 -8 -5} {
        if {![regexp -line "^\\s*$power\\s+(\\S+)\\s+(\\S+)\\s*$" $out -> level above]} {
            error "no sweep row at $power"
        }
        lappend rows [list $power $level $above]
    }
    list $sweep $rows
} -result {{s = 6, z = 9} {{off 154.000 0.000} {-20 160.246 6.246} {-17 166.463 12.463} {-14 178.868 24.868} {-11 203.618 49.618} {-8 253.000 99.000} {-5 351.531 197.531}}}

test trim_command-1.6 {printout in order} -body {
    set out [dict get [trim_case trim_ideal.tcl] out]
    set places {}
    foreach pattern {{^callback } {^tap } {^mode } {^search } {^sweep } {^Search readings}
            {^s } {^z } {^V0 } {^S8 } {^readings } {^Sweep readings} {^Trimmed sweep}} {
        if {![regexp -line -indices $pattern $out place]} {
            error "no line matching $pattern"
        }
        lappend places [lindex $place 0]
    }
    expr {$places eq [lsort -integer $places]}
} -result 1

#-----------------------------------------------------------------------
# Trim out of range
#-----------------------------------------------------------------------

test trim_command-2.1 {reversed swing code fails after the codes} -body {
    set run [trim_case trim_reversed.tcl]
    set out [dict get $run out]
    list {*}[lrange [failure $run] 0 1] [printed $out s] \
        [string match "kited_trim: *reading falls as the code rises (s)*" [dict get $run err]] \
        [string match "*Trimmed sweep*" $out]
} -result {1 1 0 1 0}

#-----------------------------------------------------------------------
# Faulty callbacks
#-----------------------------------------------------------------------

test trim_command-3.1 {callback that throws} -body {
    failure [trim_case trim_throws.tcl]
} -result {1 1 {kited_trim: reading at z=8 s=8 power=-8 failed: bench offline}}

test trim_command-3.2 {callback that returns text} -body {
    failure [trim_case trim_letters.tcl]
} -result {1 1 {kited_trim: reading at z=8 s=8 power=-8: value is not a number: "abc"}}

test trim_command-3.3 {callback that returns an empty string} -body {
    failure [trim_case trim_empty.tcl]
} -result {1 1 {kited_trim: reading at z=8 s=8 power=-8: value is empty}}

test trim_command-3.4 {garbled reading in the sweep} -body {
    set run [trim_case trim_sweep_fault.tcl]
    list {*}[failure $run] [printed [dict get $run out] z]
} -result {1 1 {kited_trim: reading at z=9 s=6 power=-20: value is not a number: "1.2.3"} 9}

test trim_command-3.5 {missing callback file} -body {
    set run [trim_case trim_missing.tcl]
    list {*}[lrange [failure $run] 0 1] \
        [string match "kited_trim: callback file *trim_missing.tcl is missing*" [dict get $run err]]
} -result {1 1 1}

test trim_command-3.6 {callback file without reading} -body {
    set run [trim_case trim_no_reading.tcl]
    list {*}[lrange [failure $run] 0 1] \
        [string match "kited_trim: callback file *trim_no_reading.tcl defines no proc reading*" \
            [dict get $run err]]
} -result {1 1 1}

#-----------------------------------------------------------------------
# Options
#-----------------------------------------------------------------------

test trim_command-4.1 {unknown option} -body {
    failure [run_trim --colour]
} -result {1 1 {kited_trim: unknown option "--colour", expected --tap, --mode, --jobs, --model, --callback FILE or --help}}

test trim_command-4.2 {--callback without a file} -body {
    failure [run_trim --callback]
} -result {1 1 {kited_trim: option --callback needs a file name}}

test trim_command-4.3 {--callback followed by another option} -body {
    lrange [failure [run_trim --callback --model]] 0 1
} -result {1 1}

test trim_command-4.4 {--model and --callback together} -body {
    failure [run_trim --model --callback [file join $trim_cases trim_ideal.tcl]]
} -result {1 1 {kited_trim: --model and --callback cannot be used together}}

test trim_command-4.5 {--help} -body {
    set run [run_trim --help]
    set lines [split [string trim [dict get $run out]] "\n"]
    list [dict get $run status] [dict get $run err] \
        [string match "usage: *" [lindex $lines 0]] \
        [llength [lsearch -all -regexp $lines \
            {^\s+--(tap line\|pa|mode fast\|avg|jobs N|model|callback FILE|help)\s}]]
} -result {0 {} 1 6}

#-----------------------------------------------------------------------
# Taps and modes on a callback part
#-----------------------------------------------------------------------

set ideal_sweep {{off 154.000 0.000} {-20 160.246 6.246} {-17 166.463 12.463} {-14 178.868 24.868} {-11 203.618 49.618} {-8 253.000 99.000} {-5 351.531 197.531}}

test trim_command-5.1 {defaults named are the line tap in the fast mode} -body {
    set run [logged_case trim_tapped.tcl --tap line --mode fast]
    set events [dict get $run events]
    list [dict get $run status] [dict get $run err] [sweep_rows [dict get $run out]] \
        [lsort -unique [lmap call [calls $events fast] {lindex $call 3}]] \
        [llength [calls $events avg]]
} -result [list 0 {} $ideal_sweep line 0]

# The part reads 15 dB weaker at the PA-output tap, so the same codes
# and levels must come 15 dB higher.
test trim_command-5.2 {PA-output tap searches and sweeps 15 dB higher} -body {
    set run [logged_case trim_tapped.tcl --tap pa]
    set out [dict get $run out]
    set events [dict get $run events]
    set search [lrange [calls $events fast] 0 10]
    set sweep  [lrange [calls $events fast] 11 end]
    list [dict get $run status] [printed $out s] [printed $out z] \
        [lsort -unique [lmap call $search {lindex $call 0}]] \
        [lmap call $sweep {lindex $call 0}] \
        [lsort -unique [lmap call [calls $events fast] {lindex $call 3}]] \
        [sweep_rows $out]
} -result {0 6 9 {7 off} {-5 -2 1 4 7 10} pa {{off 154.000 0.000} {-5 160.246 6.246} {-2 166.463 12.463} {1 178.868 24.868} {4 203.618 49.618} {7 253.000 99.000} {10 351.531 197.531}}}

test trim_command-5.3 {PA-output tap named in the printout} -body {
    set out [dict get [logged_case trim_tapped.tcl --tap pa] out]
    list [string match "pa, rfpa driven and rf tied to vss*" [printed $out tap]] \
        [string match "fast mode at 7 dBm, *" [printed $out search]] \
        [string match "no RF and -5 to 10 dBm, *" [printed $out sweep]]
} -result {1 1 1}

# The averaging mode reads 20 uV above the fast mode on this part
test trim_command-5.4 {averaging mode asked of the sweep only} -body {
    set run [logged_case trim_tapped.tcl --mode avg]
    set out [dict get $run out]
    set events [dict get $run events]
    list [dict get $run status] [printed $out s] [printed $out z] \
        [llength [calls $events fast]] \
        [calls $events avg] \
        [lsort -unique [lmap row [landed $out "Search readings as they land"] {lindex $row 3}]] \
        [lsort -unique [lmap row [landed $out "Sweep readings as they land"] {lindex $row 3}]] \
        [sweep_rows $out]
} -result {0 6 9 11 {{off 9 6 line} {-20 9 6 line} {-17 9 6 line} {-14 9 6 line} {-11 9 6 line} {-8 9 6 line} {-5 9 6 line}} fast avg {{off 154.020 0.000} {-20 160.266 6.246} {-17 166.483 12.463} {-14 178.888 24.868} {-11 203.638 49.618} {-8 253.020 99.000} {-5 351.551 197.531}}}

test trim_command-5.5 {averaging mode says why the search runs fast} -body {
    set out [dict get [logged_case trim_tapped.tcl --mode avg] out]
    list [printed $out mode] \
        [string match "fast mode at -8 dBm, because the averaging mode settles to the same zero level*" \
            [printed $out search]]
} -result {averaging 1}

test trim_command-5.6 {PA-output tap in the averaging mode} -body {
    set run [logged_case trim_tapped.tcl --tap pa --mode avg]
    set events [dict get $run events]
    list [dict get $run status] [llength [calls $events fast]] \
        [lmap call [calls $events avg] {lindex $call 0}] \
        [lsort -unique [lmap event $events {lindex $event 5}]] \
        [lindex [sweep_rows [dict get $run out]] end]
} -result {0 11 {off -5 -2 1 4 7 10} pa {10 351.551 197.531}}

test trim_command-5.7 {three-argument reading refused at the PA-output tap} -body {
    set run [trim_case trim_ideal.tcl --tap pa]
    list {*}[lrange [failure $run] 0 1] [dict get $run out] \
        [string match "kited_trim: proc reading in *trim_ideal.tcl takes \"z s power\", which\
            serves the line tap in the fast mode only; --tap pa --mode fast needs\
            \"z s power tap mode\"" [dict get $run err]]
} -result {1 1 {} 1}

test trim_command-5.8 {three-argument reading refused in the averaging mode} -body {
    set run [trim_case trim_ideal.tcl --mode avg]
    list {*}[lrange [failure $run] 0 1] [dict get $run out] \
        [string match "*--tap line --mode avg needs \"z s power tap mode\"" [dict get $run err]]
} -result {1 1 {} 1}

test trim_command-5.9 {four-argument reading refused} -body {
    set run [trim_case trim_four_arguments.tcl]
    list {*}[lrange [failure $run] 0 1] \
        [string match "*takes arguments \"z s power mode\", expected \"z s power\" or\
            \"z s power tap mode\"" [dict get $run err]]
} -result {1 1 1}

test trim_command-5.10 {readings printed as they land} -body {
    set ::env(TRIM_CASE_DELAY_MS) 400
    set channel [file tempfile log_path]
    close $channel
    set ::env(TRIM_CASE_LOG) $log_path
    try {
        set start [clock milliseconds]
        set pipe [open |[list [info nameofexecutable] $trim_script --callback \
            [file join $trim_cases trim_tapped.tcl] 2>@1] r]
        set arrivals {}
        while {[gets $pipe line] >= 0} {
            lappend arrivals [list [expr {[clock milliseconds] - $start}] $line]
        }
        close $pipe
    } finally {
        unset ::env(TRIM_CASE_DELAY_MS) ::env(TRIM_CASE_LOG)
        file delete $log_path
    }
    set end [lindex $arrivals end 0]
    set first_search [lsearch -inline -regexp -index 1 $arrivals {^\s+8\s+8\s+-8\s+fast\s}]
    set first_sweep [lsearch -inline -regexp -index 1 $arrivals {^\s+9\s+6\s+-20\s+fast\s}]
    # Five sweep-only levels of 400 ms follow the search
    list [expr {$end - [lindex $first_search 0] >= 1600}] \
        [expr {$end - [lindex $first_sweep 0] >= 1200}]
} -result {1 1}

#-----------------------------------------------------------------------
# Real-number model at both taps and in both modes
#-----------------------------------------------------------------------

# Sweep levels of a model run, checked for a rising output
proc model_sweep {run} {
    if {[dict get $run status] != 0} {
        error "model run failed: [dict get $run err]"
    }
    return [sweep_rows [dict get $run out]]
}

proc rising {rows} {
    set previous {}
    foreach row $rows {
        set level [lindex $row 1]
        if {$previous ne "" && $level <= $previous} {
            return 0
        }
        set previous $level
    }
    return 1
}

# One code step of the swing DAC is about 6% of the swing, so the trimmed
# swing must lie within 6% of its 100 mV target.
test trim_command-6.1 {model at the line tap in the fast mode} -body {
    set run [run_trim --model]
    set rows [model_sweep $run]
    set out [dict get $run out]
    list [lmap row $rows {lindex $row 0}] [rising $rows] \
        [near [lindex [printed $out S8] 0] 100.0 6.0] \
        [expr {[printed $out s] in {1 2 3 4 5 6 7 8 9 10 11 12 13 14}}] \
        [expr {[printed $out z] in {1 2 3 4 5 6 7 8 9 10 11 12 13 14}}]
} -result {{off -20 -17 -14 -11 -8 -5} 1 ok 1 1}

test trim_command-6.2 {model at the PA-output tap} -body {
    set run [run_trim --model --tap pa]
    set rows [model_sweep $run]
    set out [dict get $run out]
    list [lmap row $rows {lindex $row 0}] [rising $rows] \
        [near [lindex [printed $out S8] 0] 100.0 6.0] \
        [near [lindex $rows 5 2] 100.0 6.0]
} -result {{off -5 -2 1 4 7 10} 1 ok ok}

# The settled output is the same in both modes, within the 0.5 mV of
# the zero agreement
test trim_command-6.3 {model in the averaging mode matches the fast sweep} -body {
    set fast [model_sweep [run_trim --model]]
    set run [run_trim --model --mode avg]
    set average [model_sweep $run]
    set out [dict get $run out]
    list [lmap row $average {lindex $row 0}] \
        [lsort -unique [lmap row [landed $out "Search readings as they land"] {lindex $row 3}]] \
        [lsort -unique [lmap row [landed $out "Sweep readings as they land"] {lindex $row 3}]] \
        [lsort -unique [lmap one $fast other $average {near [lindex $one 1] [lindex $other 1] 0.5}]]
} -result {{off -20 -17 -14 -11 -8 -5} fast avg ok}

test trim_command-6.4 {model at the PA-output tap in the averaging mode} -body {
    set fast [model_sweep [run_trim --model --tap pa]]
    set average [model_sweep [run_trim --model --tap pa --mode avg]]
    list [lmap row $average {lindex $row 0}] \
        [lsort -unique [lmap one $fast other $average {near [lindex $one 1] [lindex $other 1] 0.5}]]
} -result {{off -5 -2 1 4 7 10} ok}

#-----------------------------------------------------------------------
# Tap, mode and job count options
#-----------------------------------------------------------------------

test trim_command-7.1 {unknown tap} -body {
    failure [run_trim --tap rfpa]
} -result {1 1 {kited_trim: option --tap takes line or pa, got "rfpa"}}

test trim_command-7.2 {--tap without a value} -body {
    failure [run_trim --tap]
} -result {1 1 {kited_trim: option --tap needs a value, line or pa}}

test trim_command-7.3 {--tap followed by another option} -body {
    failure [run_trim --tap --mode avg]
} -result {1 1 {kited_trim: option --tap needs a value, line or pa}}

test trim_command-7.4 {unknown mode} -body {
    failure [run_trim --mode slow]
} -result {1 1 {kited_trim: option --mode takes fast or avg, got "slow"}}

test trim_command-7.5 {--mode without a value} -body {
    failure [run_trim --model --mode]
} -result {1 1 {kited_trim: option --mode needs a value, fast or avg}}

test trim_command-7.6 {bad job counts} -body {
    lmap value {0 -2 abc 1.5 0x3 {} { 3}} {
        lrange [failure [run_trim --jobs $value]] 0 2
    }
} -result {{1 1 {kited_trim: option --jobs takes a whole number of at least 1, got "0"}} {1 1 {kited_trim: option --jobs takes a whole number of at least 1, got "-2"}} {1 1 {kited_trim: option --jobs takes a whole number of at least 1, got "abc"}} {1 1 {kited_trim: option --jobs takes a whole number of at least 1, got "1.5"}} {1 1 {kited_trim: option --jobs takes a whole number of at least 1, got "0x3"}} {1 1 {kited_trim: option --jobs takes a whole number of at least 1, got ""}} {1 1 {kited_trim: option --jobs takes a whole number of at least 1, got " 3"}}}

test trim_command-7.7 {--jobs without a value} -body {
    failure [run_trim --tap pa --jobs]
} -result {1 1 {kited_trim: option --jobs needs a value, a whole number of at least 1}}

test trim_command-7.8 {option given twice} -body {
    failure [run_trim --tap line --tap pa]
} -result {1 1 {kited_trim: option --tap given twice}}

# The callback logs every reading, so a bad option must leave no log
test trim_command-7.9 {bad options stop before any reading} -body {
    lmap options {{--tap pa2} {--mode} {--jobs 0} {--mode avg --tap}} {
        set run [logged_case trim_tapped.tcl {*}$options]
        list [dict get $run status] [dict get $run out] [dict get $run logged]
    }
} -result {{1 {} 0} {1 {} 0} {1 {} 0} {1 {} 0}}

test trim_command-7.10 {bad option on the circuit stops before the session} -body {
    set start [clock milliseconds]
    set run [run_trim --tap pa --mode fst]
    list {*}[failure $run] [dict get $run out] \
        [expr {[clock milliseconds] - $start < 5000}]
} -result {1 1 {kited_trim: option --mode takes fast or avg, got "fst"} {} 1}

#-----------------------------------------------------------------------
# Sweep workers
#-----------------------------------------------------------------------

test trim_command-8.1 {parallel sweep prints the sequential result} -body {
    set sequential [trim_case trim_ideal.tcl]
    set parallel [trim_case trim_ideal.tcl --jobs 3]
    set out [dict get $parallel out]
    list [dict get $parallel status] [dict get $parallel err] \
        [expr {[sweep_rows $out] eq [sweep_rows [dict get $sequential out]]}] \
        [llength [landed $out "Sweep readings as they land"]] \
        [string match "no RF and -20 to -5 dBm, up to 3 levels side by side" [printed $out sweep]]
} -result {0 {} 1 6 1}

test trim_command-8.2 {every worker in its own folder with its log} -body {
    trim_case trim_ideal.tcl --jobs 2
    set folder [file join $test_root build trim callback]
    lmap level {m20 m17 m14 m11 m8 m5} {
        set channel [open [file join $folder $level worker.log] r]
        set text [read $channel]
        close $channel
        list [file exists [file join $folder $level job.txt]] \
            [regexp {^kited_trim_value = 0\.\d+\n$} $text]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

# Five sweep-only levels of 400 ms each; the search runs in the command
# itself and every sweep level in a process of its own
test trim_command-8.3 {workers run side by side up to the job count} -body {
    set ::env(TRIM_CASE_DELAY_MS) 400
    try {
        set three [logged_case trim_tapped.tcl --jobs 3]
        set one   [logged_case trim_tapped.tcl --jobs 1]
    } finally {
        unset ::env(TRIM_CASE_DELAY_MS)
    }
    set events [dict get $three events]
    set search_processes [lsort -unique [lmap event [lrange $events 0 21] {lindex $event 1}]]
    set sweep_processes [lsort -unique [lmap event [lrange $events 22 end] {lindex $event 1}]]
    list [dict get $three status] [dict get $one status] \
        [llength $search_processes] [llength $sweep_processes] \
        [expr {$search_processes in $sweep_processes}] \
        [overlap [lrange $events 22 end]] [overlap [lrange [dict get $one events] 22 end]]
} -result {0 0 1 6 0 3 1}

test trim_command-8.4 {worker whose reading raises fails the command} -body {
    set run [trim_case trim_worker_throws.tcl --jobs 3]
    list {*}[failure $run] [string match "*Trimmed sweep*" [dict get $run out]]
} -result {1 1 {kited_trim: sweep worker for z=9 s=6 power=-14 (build/trim/callback/m14) exited with status 1: reading at z=9 s=6 power=-14 failed: bench offline} 0}

test trim_command-8.5 {worker that exits without a cause fails the command} -body {
    set run [trim_case trim_worker_exit.tcl --jobs 3]
    list {*}[failure $run] [string match "*Trimmed sweep*" [dict get $run out]]
} -result {1 1 {kited_trim: sweep worker for z=9 s=6 power=-14 (build/trim/callback/m14) exited with status 3 and gave no cause} 0}

test trim_command-8.6 {worker that ends without a value fails the command} -body {
    set run [trim_case trim_worker_silent.tcl --jobs 3]
    list {*}[failure $run] [string match "*Trimmed sweep*" [dict get $run out]]
} -result {1 1 {kited_trim: sweep worker for z=9 s=6 power=-14 (build/trim/callback/m14) ended without a value} 0}

test trim_command-8.7 {killed worker fails the command} -body {
    set run [trim_case trim_worker_killed.tcl --jobs 2]
    list {*}[failure $run] [string match "*Trimmed sweep*" [dict get $run out]]
} -result {1 1 {kited_trim: sweep worker for z=9 s=6 power=-14 (build/trim/callback/m14) was killed by SIGKILL and gave no cause} 0}

test trim_command-8.8 {garbled value in a worker fails the command} -body {
    set run [trim_case trim_sweep_fault.tcl --jobs 2]
    list {*}[lrange [failure $run] 0 1] \
        [string match {*power=-20*value is not a number: "1.2.3"} [dict get $run err]]
} -result {1 1 1}

# -20 and -17 dBm take 30 s each and -14 dBm fails at once, so the
# command must stop both and start none of the rest. The two may be
# stopped before their reading begins, so only -14 dBm must have begun.
test trim_command-8.9 {failure stops the running workers} -body {
    set start [clock milliseconds]
    set run [logged_case trim_worker_stop.tcl --jobs 3]
    set elapsed [expr {[clock milliseconds] - $start}]
    set events [dict get $run events]
    set command [lindex $events 0 1]
    set started [lsort -unique [lmap event $events {
        if {[lindex $event 0] ne "start" || [lindex $event 1] == $command} continue
        lindex $event 4
    }]]
    list [dict get $run status] [expr {$elapsed < 15000}] [expr {-14 in $started}] \
        [lmap level $started {expr {$level in {-14 -17 -20} ? [continue] : $level}}] \
        [string match "*power=-14*bench offline" [dict get $run err]]
} -result {1 1 1 {} 1}

test trim_command-8.10 {circuit worker with a missing header fails before ngspice} -body {
    set folder [file join [temporaryDirectory] trim_worker_job]
    set job [dict create source circuit folder $folder z 9 s 6 power -8 \
        tap line mode fast header [file join $folder missing.spice] \
        netlist [file join $folder missing.spice] spiceinit [file join $folder missing]]
    set code [catch {exec [info nameofexecutable] $trim_script --worker $job 2>@1} text options]
    file delete -force $folder
    list $code [lindex [dict get $options -errorcode] 2] \
        [regsub {\n?child process exited abnormally$} $text {}]
} -result {1 1 {kited_trim worker: worker job has no readable header}}

cleanupTests
