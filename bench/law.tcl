#=======================================================================
# law.tcl  Trimmed sweep, -20 to -5 dBm, square-law error
#=======================================================================
# Integration: trapezoidal at reltol 1e-4 (set in session.tcl)
source [file join [file dirname [info script]] session.tcl]

bench::run {
    bench::begin trim_search

    # Untrimmed swing, already read by the first swing trial
    set zero_mid [bench::reading 8 8 off 1.2 27]
    set rf_mid   [bench::reading 8 8 -8 1.2 27]
    bench::figure untrimmed_swing_mv [expr {1000.0 * ($rf_mid - $zero_mid)}]
    kited::trim::check $codes

    # Sweep at the corner
    set zero [bench::reading $z $s off $vdd $temp]
    bench::figure zero_mv [expr {1000.0 * $zero}]
    set powers {-20 -17 -14 -11 -8 -5}
    set levels [list $zero]
    set above {}
    foreach power $powers {
        set out [bench::reading $z $s $power $vdd $temp]
        bench::figure out_[string map {- m} $power]_dbm_mv [expr {1000.0 * $out}]
        lappend levels $out
        lappend above [expr {$out - $zero}]
    }

    # Figures
    set fit [kited::fit::squarelaw $powers $above]
    foreach power $powers deviation [dict get $fit deviations] {
        bench::figure deviation_[string map {- m} $power]_dbm_db $deviation
    }
    bench::figure error_db [dict get $fit error_db]
    bench::figure min_step_mv [expr {1000.0 * [dict get [kited::fit::min_step $levels] step_v]}]
    bench::figure swing_mv [expr {1000.0 * [lindex $above end]}]
}
