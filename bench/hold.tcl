#=======================================================================
# hold.tcl  Power read at -8 and -14 dBm from the 27 C trim
#=======================================================================
# Integration: trapezoidal at reltol 1e-4 (set in session.tcl)
# With --tap pa the part is trimmed and read at the PA-output tap, at
# +7 and +1 dBm.
source [file join [file dirname [info script]] session.tcl]

bench::run {
    if {$argc == 2 && [lindex $argv 0] eq "--tap"} {
        bench::use_tap [lindex $argv 1]
    } elseif {$argc != 0} {
        error "hold: usage: tclsh bench/hold.tcl ?--tap line|pa?"
    }
    set power [expr {-8 + $bench::tap_offset}]
    bench::begin

    # Stored S8 and V0
    set s8 [expr {[dict get $codes swing_mv] / 1000.0}]
    set v0 [expr {[dict get $codes zero_mv] / 1000.0}]

    # Corner readings with the codes held, at the trim power and 6 dB
    # below it
    set vout [bench::reading $z $s $power $vdd $temp]
    set vout_14 [bench::reading $z $s [expr {$power - 6}] $vdd $temp]
    set zero [bench::reading $z $s off $vdd $temp]
    bench::figure vout_mv [expr {1000.0 * $vout}]

    # Power read back with the stored V0 and S8
    set read [kited::fit::readback [list [expr {$power - 6}]] [list $vout_14] $v0 $s8 $power]
    bench::figure hold_db [kited::fit::hold $vout $v0 $s8]
    bench::figure hold_14_db [dict get $read worst_db]
    bench::figure zero_mv [expr {1000.0 * $zero}]

    # The two parts of the hold: the swing with the zero read at the
    # corner, and the zero's drift from its stored level
    bench::figure swing_loss_db [kited::fit::hold $vout $zero $s8]
    bench::figure zero_drift_mv [expr {1000.0 * ($zero - $v0)}]
}
