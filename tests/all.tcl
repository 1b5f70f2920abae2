#=======================================================================
# all.tcl  Runs every kited test file
#=======================================================================

package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]

#-----------------------------------------------------------------------
# Listed misses
#-----------------------------------------------------------------------

# Runner state lives in its own namespace, because test bodies run at
# global level and may set any global name.
namespace eval ::runner {
    variable misses  [dict create]
    variable outcome [dict create]
}
set miss_file [file join $here known_misses.txt]
if {[file exists $miss_file]} {
    set channel [open $miss_file r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set ::runner::misses $name $reason
    }
    close $channel
}

#-----------------------------------------------------------------------
# Per-test outcome
#-----------------------------------------------------------------------

# tcltest counts results per file only, so test is wrapped to record
# each name. A skipped test is counted as failed, because a check that
# did not run has not passed.
rename ::tcltest::test ::tcltest::test_unwrapped
proc ::tcltest::test {name args} {
    set failed  $::tcltest::numTests(Failed)
    set skipped $::tcltest::numTests(Skipped)
    set code [catch {uplevel 1 [list ::tcltest::test_unwrapped $name {*}$args]} \
        result options]
    if {$code != 0} {
        dict set ::runner::outcome $name failed
        return -options $options $result
    }
    if {$::tcltest::numTests(Failed) > $failed} {
        dict set ::runner::outcome $name failed
    } elseif {$::tcltest::numTests(Skipped) > $skipped} {
        dict set ::runner::outcome $name failed
        puts "==== $name SKIPPED, counted as failed"
    } else {
        dict set ::runner::outcome $name passed
    }
    return $result
}

#-----------------------------------------------------------------------
# Test files
#-----------------------------------------------------------------------

::tcltest::configure -testdir $here -verbose {body error}
# The RF records keep their measurement tests beside them
set test_files [lsort [glob -nocomplain -directory $here *.test]]
lappend test_files {*}[lsort [glob -nocomplain -directory [file join $root records] *.test]]
foreach file $test_files {
    puts "---- [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "==== [file tail $file] did not complete: $message"
        dict set ::runner::outcome [file tail $file] failed
    }
}
if {[dict size $::runner::outcome] == 0} {
    puts "==== no tests ran"
    dict set ::runner::outcome all.tcl failed
}

#-----------------------------------------------------------------------
# Summary
#-----------------------------------------------------------------------

set passed 0
set failed 0
set unlisted 0
dict for {name result} $::runner::outcome {
    if {$result eq "passed"} {
        incr passed
        if {[dict exists $::runner::misses $name]} {
            puts "listed miss now passes: $name"
        }
        continue
    }
    incr failed
    if {[dict exists $::runner::misses $name]} {
        puts "listed miss: $name ([dict get $::runner::misses $name])"
    } else {
        puts "FAILED: $name"
        incr unlisted
    }
}
dict for {name reason} $::runner::misses {
    if {![dict exists $::runner::outcome $name]} {
        puts "FAILED: listed miss $name did not run"
        incr failed
        incr unlisted
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0 ? 1 : 0}]
