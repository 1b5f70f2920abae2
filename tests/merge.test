#=======================================================================
# merge.test  Folding of parallel fingers in an extracted netlist
#=======================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set merge_script [file join $test_root layout merge_parallel.py]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
# The output goes to a temporary file, never into the work tree
close [file tempfile merge_out fingers_merged.spice]

proc merge {name} {
    exec $::python $::merge_script [file join $::test_root tests cases $name] $::merge_out
    set channel [open $::merge_out r]
    set text [read $channel]
    close $channel
    return $text
}

proc instance {text name} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

# Value of key=value on a line, in SI units
proc param {line key} {
    if {![regexp "\\m$key=(\\S+)" $line -> text]} {
        return "no $key"
    }
    return [string map {p e-12 u e-06} $text]
}

#-----------------------------------------------------------------------
# Folding
#-----------------------------------------------------------------------

test merge-1.1 {three fingers fold into one instance with m = 3} -body {
    set line [instance [merge fingers.spice] X0]
    list [lrange $line 1 5] [param $line m] [param $line w] [param $line l]
} -result {{a g vss vss sg13_lv_nmos} 3 2e-06 1e-06}

test merge-1.2 {junctions are the mean per finger, the swapped finger counted on its own sides} -body {
    set line [instance [merge fingers.spice] X0]
    list [near [param $line ad] 2e-12 1e-16] [near [param $line pd] 6e-6 1e-10] \
        [near [param $line as] 2e-12 1e-16] [near [param $line ps] 8e-6 1e-10]
} -result {ok ok ok ok}

test merge-1.3 {folded fingers leave no instance behind} -body {
    set text [merge fingers.spice]
    list [instance $text X1] [instance $text X2]
} -result {{} {}}

test merge-1.4 {a lone device keeps m = 1 and its own areas} -body {
    set line [instance [merge fingers.spice] X3]
    list [lrange $line 1 5] [param $line m] [near [param $line ad] 1e-12 1e-16]
} -result {{b a vdd vdd sg13_lv_pmos} 1 ok}

test merge-1.5 {wiring capacitors pass through unchanged} -body {
    set text [merge fingers.spice]
    list [instance $text Cw0] [instance $text Cw1]
} -result {{Cw0 a vss 1.5f} {Cw1 a b 0.25f}}

#-----------------------------------------------------------------------
# Bad input
#-----------------------------------------------------------------------

test merge-2.1 {a garbled junction area stops the merge} -body {
    catch {merge fingers_garbled.spice} message
    string match "*cannot read the value '4q'*" $message
} -result 1

test merge-2.2 {a missing netlist stops the merge} -body {
    catch {exec $python $merge_script [file join $test_root tests cases none.spice] $merge_out}
} -result 1

test merge-2.3 {a file with no subcircuit stops the merge} -body {
    catch {exec $python $merge_script [file join $test_root tests cases divider.cir] $merge_out} message
    string match "*no subcircuit*" $message
} -result 1

file delete $merge_out
cleanupTests
