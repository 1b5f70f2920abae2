#=======================================================================
# trim_command.test  Trim command on callback parts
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
test trim_command-1.4 {search readings counted and listed} -body {
    set out [dict get [trim_case trim_ideal.tcl] out]
    set rows [regexp -all -line {^\s+\d+\s+\d+\s+(off|-?\d+)\s+-?\d+\.\d{3}\s*$} $out]
    list [printed $out "Search readings:"] $rows \
        [regexp -line {^\s+8\s+4\s+-8\s+198\.000\s*$} $out] \
        [regexp -line {^\s+9\s+6\s+off\s+154\.000\s*$} $out]
} -result {{11 (4 with carrier, 7 without)} 11 1 1}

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
    foreach pattern {{^callback } {^s } {^z } {^V0 } {^S8 } {^Search readings} {^Trimmed sweep}} {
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
} -result {1 1 {kited_trim: unknown option "--colour", expected --model, --callback FILE or --help}}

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
    list [dict get $run status] [dict get $run err] [llength $lines] \
        [string match "usage: *" [lindex $lines 0]] \
        [llength [lsearch -all -regexp $lines {^\s+--(model|callback FILE|help)\s}]]
} -result {0 {} 4 1 3}

cleanupTests
