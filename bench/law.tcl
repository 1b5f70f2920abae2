#=======================================================================
# law.tcl  Trimmed sweep, -20 to -5 dBm, square-law error
#=======================================================================
# Integration: trapezoidal at reltol 1e-4 (set in session.tcl)
# With --zero-offset N the sweep runs N zero-code steps from the
# trimmed code, which moves the zero level and the sink's drain. With
# --tap pa the part is trimmed and swept at the PA-output tap, 15 dB
# higher in power.
source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] model_sweep.tcl]

bench::run {
    set offset 0
    set tap line
    if {$argc % 2 != 0} {
        error "law: usage: tclsh bench/law.tcl ?--zero-offset N? ?--tap line|pa?"
    }
    foreach {option value} $argv {
        switch -- $option {
            --zero-offset { set offset $value }
            --tap         { set tap $value }
            default {
                error "law: usage: tclsh bench/law.tcl ?--zero-offset N? ?--tap line|pa?"
            }
        }
    }
    if {![string is integer -strict $offset]} {
        error "law: --zero-offset needs an integer, got \"$offset\""
    }
    bench::use_tap $tap
    set shift $bench::tap_offset

    bench::begin trim_search

    # Untrimmed swing, already read by the first swing trial
    set zero_mid [bench::reading 8 8 off 1.2 27]
    set rf_mid   [bench::reading 8 8 [expr {-8 + $shift}] 1.2 27]
    bench::figure untrimmed_swing_mv [expr {1000.0 * ($rf_mid - $zero_mid)}]
    kited::trim::check $codes

    # Forced zero code
    set z [expr {$z + $offset}]
    if {$z < 0 || $z > 15} {
        error "law: zero code $z is off the DAC"
    }
    bench::figure zero_code $z

    # Sweep at the corner
    set zero [bench::reading $z $s off $vdd $temp]
    bench::figure zero_mv [expr {1000.0 * $zero}]
    set powers [lmap power {-20 -17 -14 -11 -8 -5} {expr {$power + $shift}}]
    set levels [list $zero]
    set above {}
    foreach power $powers {
        set out [bench::reading $z $s $power $vdd $temp]
        bench::figure out_[string map {- m} $power]_dbm_mv [expr {1000.0 * $out}]
        lappend levels $out
        lappend above [expr {$out - $zero}]
    }

    # Buffer and sink headroom
    lassign [bench::node_levels $z $s $vdd $temp {vout xdut.load xdut.fold xdut.xcore.kb}] \
        out_off load_off fold_off sink_off
    set load_top [bench::load_level $z $s [lindex $powers end] $vdd $temp]
    bench::figure follow_zero_mv [expr {1000.0 * ($out_off - $load_off)}]
    bench::figure follow_mv [expr {1000.0 * ([lindex $levels end] - $load_top)}]

    # Buffer compression
    # Incremental gain near the top of the range over that near the zero
    # level. The follower's absolute gain is below one, so only the ratio
    # shows lost headroom.
    set load_14 [bench::load_level $z $s [lindex $powers 2] $vdd $temp]
    set load_8  [bench::load_level $z $s [lindex $powers 4] $vdd $temp]
    set out_14  [bench::reading $z $s [lindex $powers 2] $vdd $temp]
    set out_8   [bench::reading $z $s [lindex $powers 4] $vdd $temp]
    set buffer [kited::fit::compression \
        [list $out_off $load_off] [list $out_14 $load_14] \
        [list $out_8 $load_8] [list [lindex $levels end] $load_top]]
    bench::figure gain_low [dict get $buffer gain_low]
    bench::figure gain_high [dict get $buffer gain_high]
    bench::figure compression [dict get $buffer compression]
    bench::figure lift_mv [expr {1000.0 * ($fold_off - $load_off)}]
    bench::figure cascode_vds_mv [expr {1000.0 * ($fold_off - $sink_off)}]

    # Figures
    set fit [kited::fit::squarelaw $powers $above]
    foreach power $powers deviation [dict get $fit deviations] {
        bench::figure deviation_[string map {- m} $power]_dbm_db $deviation
    }
    bench::figure error_db [dict get $fit error_db]
    bench::figure min_step_mv [expr {1000.0 * [dict get [kited::fit::min_step $levels] step_v]}]
    bench::figure swing_mv [expr {1000.0 * [lindex $above end]}]

    # Power read back with the stored V0 and S8, as the loop reads it.
    # The row holds -14 to -5 dBm; -20 and -17 dBm are printed where the
    # output stands above the stored zero, and lost_levels counts those
    # that do not. With the zero read at the corner, as a loop that
    # samples it before each burst, the whole range is read.
    if {$offset == 0} {
        set s8 [expr {[dict get $codes swing_mv] / 1000.0}]
        set v0 [expr {[dict get $codes zero_mv] / 1000.0}]
        set reference [expr {-8 + $shift}]
        bench::figure hold_db [kited::fit::hold [lindex $levels 5] $v0 $s8]
        set lost 0
        foreach power [lrange $powers 0 1] out [lrange $levels 1 2] {
            if {$out > $v0} {
                set read [kited::fit::readback [list $power] [list $out] $v0 $s8 $reference]
                bench::figure readback_[string map {- m} $power]_dbm_db [dict get $read worst_db]
            } else {
                incr lost
            }
        }
        bench::figure lost_levels $lost
        set stored [kited::fit::readback [lrange $powers 2 end] [lrange $levels 3 end] \
            $v0 $s8 $reference]
        foreach power [lrange $powers 2 end] error [dict get $stored errors] {
            bench::figure readback_[string map {- m} $power]_dbm_db $error
        }
        bench::figure readback_db [dict get $stored worst_db]
        set local [kited::fit::readback $powers [lrange $levels 1 end] $zero $s8 $reference]
        foreach power $powers error [dict get $local errors] {
            bench::figure readback_zero_[string map {- m} $power]_dbm_db $error
        }
        bench::figure readback_zero_db [dict get $local worst_db]
        bench::figure zero_drift_mv [expr {1000.0 * ($zero - $v0)}]
    }

    # Model as shipped at this part's codes, PA-output tap, fast mode,
    # 27 C, against the sweep above; the model's parameters are fitted
    # at tt
    if {$tap eq "pa" && $offset == 0 && [dict get [bench::corner] name] eq "tt"} {
        set model [model_sweep::levels {} $z $s $powers 1]
        set comparison [model_sweep::compare $model $powers $above]
        foreach power $powers error_db [dict get $comparison deviations] {
            bench::figure model_deviation_[string map {- m} $power]_dbm_db $error_db
        }
        bench::figure model_error_db [dict get $comparison error_db]
    }
}
