#=======================================================================
# pa_overload.tcl  Recovery from +15 dBm at the PA-output tap
#=======================================================================
# Integration: trapezoidal at reltol 1e-4 (set in session.tcl)
source [file join [file dirname [info script]] record.tcl]

bench::run {
    set corner [bench::corner]
    set vdd    [dict get $corner vdd]
    set temp   [dict get $corner temp]
    bench::use_tap pa
    bench::open
    set z $records::z
    set s $records::s
    set period [expr {1.0 / $bench::carrier}]
    set limit_db 0.2

    # Settled +7 dBm reading
    # The session's own 160 ns reading, which checks its settling. It runs
    # first, because the step's parameters stay set after the long run.
    set reference [bench::reading $z $s 7 $vdd $temp]
    set reference_zero [bench::reading $z $s off $vdd $temp]
    set reference_above [expr {$reference - $reference_zero}]

    # Run
    # +15 dBm from t_rf for 2 us, then +7 dBm for 2 us
    set t_rf   $bench::t_rf
    set t_from [expr {$t_rf - $bench::off_window}]
    set t_drop [expr {$t_rf + 2e-6}]
    set t_end  [expr {$t_drop + 2e-6}]
    bench::set_conditions $z $s $vdd $temp [list rfon 1 prf 15 trf $t_rf \
        ten 0 enable 1 prf2 7 tp2 $t_drop]
    set waves [records::run overload $t_from $t_end \
        {vout xdut.load xdut.vgb vpa} {vout xdut.load}]
    lassign [dict get $waves vout] times values

    # The file holds 10 digits, so the last window ends on its last point
    set t_end [lindex $times end]

    # Source levels
    # The open-circuit peak over 20 periods either side of the step must
    # lie within 3% of each power's. The 20 ps grid reads up to 1.2% low.
    set window [expr {20 * $period}]
    foreach {power from} [list 15 [expr {$t_drop - $window}] 7 [expr {$t_drop + 10e-9}]] {
        set peak [bench::measure max "v(vpa) from=$from to=[expr {$from + $window}]"]
        set want [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $power / 10.0))}]
        if {abs($peak / $want - 1.0) > 0.03} {
            error "pa_overload: the PA source peaks at $peak V at $power dBm, $want V expected"
        }
    }

    # Levels
    set zero [records::zero_level $times $values $t_from $t_rf]
    lassign [records::slice $times $values [expr {$t_drop - 200e-9}] $t_end] part_t part_v
    set overload  [records::level $part_t $part_v $t_drop]
    set recovered [records::level $part_t $part_v [expr {$t_drop + 1e-6}]]
    set final     [records::level $part_t $part_v $t_end]

    records::figure z $z
    records::figure s $s
    records::figure zero_mv [expr {1e3 * $zero}]
    records::figure reference_zero_mv [expr {1e3 * $reference_zero}]
    records::figure reference_above_mv [expr {1e3 * $reference_above}]
    records::figure overload_above_mv [expr {1e3 * ($overload - $zero)}]
    records::figure overload_db [records::db [expr {$overload - $zero}] $reference_above]
    records::figure end_db [records::db [expr {$final - $zero}] $reference_above]

    set recovery [records::db [expr {$recovered - $zero}] $reference_above]
    records::judge recover_db $recovery $limit_db [expr {abs($recovery) <= $limit_db}]

    # Recovery
    # Last exit of the one-period mean from 0.2 dB of the +7 dBm reading,
    # and its lowest point against that reading after the step
    set smoothed [kited::wave::smooth $part_t $part_v $period]
    set target [expr {$zero + $reference_above}]
    lassign [records::band $zero $target $limit_db] low high
    set settled [records::settle $part_t $smoothed $t_drop $low $high]
    records::figure recover_settled [dict get $settled inside]
    records::figure recover_us [expr {1e6 * [dict get $settled time]}]
    lassign [records::lowest $part_t $smoothed $t_drop $t_end] lowest at
    records::figure recover_dip_mv [expr {1e3 * ($lowest - $target)}]
    records::figure recover_dip_ns [expr {1e9 * ($at - $t_drop)}]

    # Inner nets
    lassign [dict get $waves xdut.load] load_t load_v
    lassign [records::slice $load_t $load_v $t_rf $t_drop] part_t part_v
    records::figure load_peak_mv [expr {1e3 * [tcl::mathfunc::max {*}$part_v]}]
    set vgb_before [bench::measure avg "v(xdut.vgb) from=$t_from to=$t_rf"]
    set vgb_over   [bench::measure avg "v(xdut.vgb) from=[expr {$t_drop - $window}] to=$t_drop"]
    records::figure vgb_shift_mv [expr {1e3 * ($vgb_over - $vgb_before)}]

    records::verdict pa_overload
}
