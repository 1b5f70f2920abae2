#=======================================================================
# helpers.tcl  Shared set-up for kited test files
#=======================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set test_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch -exact $auto_path [file join $test_root tcl]] < 0} {
    lappend auto_path [file join $test_root tcl]
}
package require kited

# Returns ok, or the reading and the allowed band
proc near {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "got $actual, expected $expected +/- $tolerance"
}

proc near_relative {actual expected fraction} {
    return [near $actual $expected [expr {abs($expected) * $fraction}]]
}
