#=======================================================================
# trim_reversed.tcl  Part whose swing falls as s rises
#=======================================================================
proc reading {z s power} {
    set load    [expr {20e3 - 1e3 * $s}]
    set current [expr {5e-6 + 1e-6 * $z}]
    if {$power ne "off"} {
        set current [expr {$current + 9e-6 * pow(10.0, ($power + 8.0) / 10.0)}]
    }
    return [expr {$load * $current}]
}
