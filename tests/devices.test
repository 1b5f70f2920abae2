#=======================================================================
# devices.test  Every cell holds only the specification's devices
#=======================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc case {name} {
    return [file join $::test_root tests cases $name]
}

#-----------------------------------------------------------------------
# The product
#-----------------------------------------------------------------------

# The extracted core comes from `make extracted`, which the test
# target runs first; without it the check fails.
set cell_files [lsort [glob -nocomplain -directory [file join $test_root spice] *.spice]]
set extracted [file join $test_root build layout kited_core.spice]

test devices-1.1 {every cell file and the extracted core are read} -body {
    list [lmap path $cell_files {file tail $path}] [file isfile $extracted]
} -result {{kited.spice kited_avg.spice kited_bias.spice kited_buf.spice kited_core.spice kited_sdac.spice kited_zdac.spice} 1}

test devices-1.2 {no cell holds a device outside sg13_lv MOS, rhigh and cap_cmim} -body {
    kited::netlist::foreign $cell_files
} -result {}

test devices-1.3 {the extracted core holds no device outside the list} -body {
    kited::netlist::foreign [list $extracted]
} -result {}

test devices-1.4 {the cells hold MOS, resistors and capacitors of the kit} -body {
    set models {}
    foreach element [kited::netlist::elements $cell_files] {
        if {[dict get $element kind] eq "instance" && ![string match kited* [dict get $element model]]} {
            dict set models [dict get $element model] 1
        }
    }
    lsort [dict keys $models]
} -result {cap_cmim rhigh sg13_lv_nmos sg13_lv_pmos}

#-----------------------------------------------------------------------
# Known netlists
#-----------------------------------------------------------------------

test devices-2.1 {an rppd instance is named with its cell} -body {
    kited::netlist::foreign [list [case devices_rppd.spice]]
} -result {{cell XR1 rppd}}

test devices-2.2 {a model on a continuation line is read} -body {
    kited::netlist::foreign [list [case devices_continuation.spice]]
} -result {{cell XR1 rppd}}

test devices-2.3 {ideal sources, an amplifier, a plain resistor and a bipolar are named} -body {
    kited::netlist::foreign [list [case devices_ideal.spice]]
} -result {{cell Vb {element V}} {cell Eamp {element E}} {cell Rl {resistor 10000 ohm}} {cell XQ1 npn13G2} {cell Bsrc {element B}}}

test devices-2.4 {a tie on a floating net passes, one on a device net does not} -body {
    kited::netlist::foreign [list [case devices_tie.spice]]
} -result {{cell Rfloat1 {resistor 1e+15 ohm}}}

test devices-2.5 {a cell of the same files is hierarchy, an undefined one is not} -body {
    kited::netlist::foreign [list [case devices_hierarchy.spice]]
} -result {{top Xtwo stranger}}

#-----------------------------------------------------------------------
# Input that must fail
#-----------------------------------------------------------------------

test devices-3.1 {missing file} -body {
    kited::netlist::foreign [list [case no_such_netlist.spice]]
} -returnCodes error -match glob -result {*no_such_netlist.spice is missing or unreadable}

test devices-3.2 {wire load with no value} -body {
    kited::netlist::foreign [list [case devices_garbled.spice]]
} -returnCodes error -match glob -result {*devices_garbled.spice:4: two-terminal element needs two nodes and a value}

test devices-3.3 {permitted model with three terminals} -body {
    kited::netlist::foreign [list [case devices_terminals.spice]]
} -returnCodes error -match glob -result {*devices_terminals.spice:3: sg13_lv_nmos with 3 terminals}

test devices-3.4 {cell with no end} -body {
    kited::netlist::foreign [list [case devices_unended.spice]]
} -returnCodes error -match glob -result {*cell cell has no .ends}

test devices-3.5 {model card inside a cell} -body {
    kited::netlist::foreign [list [case devices_model.spice]]
} -returnCodes error -match glob -result {*devices_model.spice:3: unexpected control line ".model"}

test devices-3.6 {unreadable value} -body {
    kited::netlist::value test 5fF
} -returnCodes error -result {test: "5fF" is not a value}

test devices-3.7 {values with SI suffixes} -body {
    list [near_relative [kited::netlist::value t 5f] 5e-15 1e-12] \
        [near_relative [kited::netlist::value t 1.5Meg] 1.5e6 1e-12] \
        [near_relative [kited::netlist::value t 12k] 1.2e4 1e-12] \
        [near_relative [kited::netlist::value t 1e15] 1e15 1e-12]
} -result {ok ok ok ok}

cleanupTests
