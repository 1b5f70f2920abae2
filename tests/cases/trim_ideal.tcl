#=======================================================================
# trim_ideal.tcl  Ideal part trimming to s = 6, z = 9
#=======================================================================
# R_L = 5k + s * 1k, zero current 5 uA + z * 1 uA, and 9 uA of detector
# current at -8 dBm following the square law. The swing at -8 dBm is
# then 90, 99 and 108 mV at s = 5, 6 and 7, and the zero level at s = 6
# is 143 and 154 mV at z = 8 and 9.
proc reading {z s power} {
    set load    [expr {5e3 + 1e3 * $s}]
    set current [expr {5e-6 + 1e-6 * $z}]
    if {$power ne "off"} {
        set current [expr {$current + 9e-6 * pow(10.0, ($power + 8.0) / 10.0)}]
    }
    return [expr {$load * $current}]
}
