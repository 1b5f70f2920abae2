#=======================================================================
# law.tcl  Trimmed sweep, -20 to -5 dBm, square-law error
#=======================================================================
source [file join [file dirname [info script]] session.tcl]

bench::run {
    set corner [bench::corner]
    set vdd    [dict get $corner vdd]
    set temp   [dict get $corner temp]
    bench::open

    # Trim
    set codes [bench::trim]
    set z [dict get $codes z]
    set s [dict get $codes s]

    # Untrimmed swing at -8 dBm
    set zero_mid [bench::reading 8 8 off 1.2 27]
    set rf_mid   [bench::reading 8 8 -8 1.2 27]
    bench::figure untrimmed_swing_mv [expr {1000.0 * ($rf_mid - $zero_mid)}]

    # Sweep at the corner with the codes held
    set zero [bench::reading $z $s off $vdd $temp]
    bench::figure zero_mv [expr {1000.0 * $zero}]
    set powers {-20 -17 -14 -11 -8 -5}
    set above {}
    set previous $zero
    set steps {}
    foreach power $powers {
        set out [bench::reading $z $s $power $vdd $temp]
        puts [format "out_%s_dbm_mv = %.4f" [string map {- m} $power] [expr {1000.0 * $out}]]
        lappend above [expr {$out - $zero}]
        lappend steps [expr {1000.0 * ($out - $previous)}]
        set previous $out
    }
    set fit [kited::fit::squarelaw $powers $above]
    foreach power $powers deviation [dict get $fit deviations] {
        puts [format "deviation_%s_dbm_db = %.4f" [string map {- m} $power] $deviation]
    }
    bench::figure error_db [dict get $fit error_db]
    bench::figure min_step_mv [tcl::mathfunc::min {*}$steps]
    bench::figure swing_mv [expr {1000.0 * [lindex $above end]}]
}
