#=======================================================================
# netlist.tcl  Device list of SPICE cells against the permitted set
#=======================================================================

namespace eval kited::netlist {
    # Kit devices and their terminal counts
    variable permitted [dict create \
        sg13_lv_nmos 4 \
        sg13_lv_pmos 4 \
        rhigh        3 \
        cap_cmim     2]

    # A resistor this large, from a net that touches no device to
    # ground, is the extractor's DC tie for a floating piece of metal
    variable tie_ohm 1e12
}

#-----------------------------------------------------------------------
# Values
#-----------------------------------------------------------------------

proc kited::netlist::value {where text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
            $text -> number suffix]} {
        error "$where: \"$text\" is not a value"
    }
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scale [string tolower $suffix]]
    }
    return [expr {double($number) * $factor}]
}

#-----------------------------------------------------------------------
# Logical lines
#-----------------------------------------------------------------------

# Comment lines and inline comments ($ or ;) are dropped, and
# continuation lines are joined to the line they continue. Each entry
# holds the number of the line that starts it and its text.
proc kited::netlist::lines {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "netlist: $path is missing or unreadable"
    }
    set text [read $channel]
    close $channel

    set result {}
    set number 0
    foreach raw [split $text "\n"] {
        incr number
        set line [string trim [regsub {\s*[$;].*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "netlist: $path:$number: continuation with no line before it"
            }
            set last [lindex $result end]
            lset result end 1 "[lindex $last 1] [string trim [string range $line 1 end]]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

#-----------------------------------------------------------------------
# Elements
#-----------------------------------------------------------------------

# Every element of every cell in the files, as dicts of file, line,
# cell, name, kind (instance, capacitor, resistor or other), nodes,
# model and value. A line that cannot be read raises.
proc kited::netlist::elements {paths} {
    set result {}
    foreach path $paths {
        set cell {}
        foreach entry [lines $path] {
            lassign $entry number line
            set where "netlist: $path:$number"
            if {[catch {split [regsub -all {\s+} $line " "] " "} fields]} {
                error "$where: unreadable line"
            }
            set head [string tolower [lindex $fields 0]]

            # Cells
            if {[string index $head 0] eq "."} {
                switch -- $head {
                    .subckt {
                        if {[llength $fields] < 2 || $cell ne ""} {
                            error "$where: misplaced .subckt"
                        }
                        set cell [lindex $fields 1]
                    }
                    .ends {
                        if {$cell eq ""} {
                            error "$where: .ends outside a cell"
                        }
                        set cell {}
                    }
                    .param - .end {}
                    default {
                        error "$where: unexpected control line \"$head\""
                    }
                }
                continue
            }
            if {$cell eq ""} {
                error "$where: element outside a cell"
            }

            # Positional fields end at the first name=value
            set positional {}
            foreach field $fields {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend positional $field
            }
            set element [dict create file $path line $number cell $cell \
                name [lindex $fields 0] nodes {} model {} value {}]
            switch -- [string index $head 0] {
                x {
                    if {[llength $positional] < 3} {
                        error "$where: instance with too few fields"
                    }
                    dict set element kind instance
                    dict set element nodes [lrange $positional 1 end-1]
                    dict set element model [lindex $positional end]
                }
                c - r {
                    if {[llength $positional] != 4} {
                        error "$where: two-terminal element needs two nodes and a value"
                    }
                    dict set element kind [expr {[string index $head 0] eq "c" ? "capacitor" : "resistor"}]
                    dict set element nodes [lrange $positional 1 2]
                    dict set element value [value $where [lindex $positional 3]]
                }
                default {
                    if {![regexp {^[a-z][a-z0-9_.]*$} $head]} {
                        error "$where: unreadable element name \"[lindex $fields 0]\""
                    }
                    dict set element kind other
                    dict set element model "element [string toupper [string index $head 0]]"
                }
            }
            lappend result $element
        }
        if {$cell ne ""} {
            error "netlist: $path: cell $cell has no .ends"
        }
    }
    return $result
}

#-----------------------------------------------------------------------
# Devices outside the permitted set
#-----------------------------------------------------------------------

# Returns one entry "cell instance model" for every element that is
# not a permitted kit device, a cell of the same files, a plain
# capacitor or an extractor's tie. A permitted device with the wrong
# number of terminals raises, since its model name was misread.
proc kited::netlist::foreign {paths} {
    variable permitted
    variable tie_ohm
    set elements [elements $paths]

    set cells {}
    set device_nets [dict create]
    foreach element $elements {
        dict set cells [dict get $element cell] 1
        if {[dict get $element kind] eq "instance"} {
            foreach node [dict get $element nodes] {
                dict set device_nets [dict get $element cell] $node 1
            }
        }
    }

    set result {}
    foreach element $elements {
        set cell [dict get $element cell]
        set name [dict get $element name]
        set model [dict get $element model]
        switch -- [dict get $element kind] {
            instance {
                if {[dict exists $permitted $model]} {
                    set count [llength [dict get $element nodes]]
                    if {$count != [dict get $permitted $model]} {
                        error "netlist: [dict get $element file]:[dict get $element line]:\
                            $model with $count terminals"
                    }
                    continue
                }
                if {[dict exists $cells $model]} {
                    continue
                }
            }
            capacitor {
                continue
            }
            resistor {
                lassign [dict get $element nodes] node_a node_b
                set floating {}
                if {$node_b eq "0"} {
                    set floating $node_a
                } elseif {$node_a eq "0"} {
                    set floating $node_b
                }
                if {$floating ne "" && [dict get $element value] >= $tie_ohm
                        && ![dict exists $device_nets $cell $floating]} {
                    continue
                }
                set model "resistor [format %g [dict get $element value]] ohm"
            }
        }
        lappend result [list $cell $name $model]
    }
    return $result
}
