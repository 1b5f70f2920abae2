#=======================================================================
# avg_switch.tcl  Mode switches under a -8 dBm carrier, line tap
#=======================================================================
# Integration: trapezoidal at reltol 1e-4 (set in session.tcl)
source [file join [file dirname [info script]] record.tcl]

bench::run {
    set corner [bench::corner]
    set vdd    [dict get $corner vdd]
    set temp   [dict get $corner temp]
    bench::open
    set z $records::z
    set s $records::s
    set period [expr {1.0 / $bench::carrier}]
    set limit_db 0.1

    # Run
    # The fast mode holds 5 us of carrier, avg rises at t_up, holds for
    # 7 us and falls at t_down, and the fast mode is watched for 1.5 us
    # after. C_f follows the output through R_f in the fast mode with a
    # time constant near 0.8 us at tt, and 5 us leaves it about 0.2 mV
    # (0.01 dB) short of the output, so the raise starts from a settled
    # filter.
    set t_rf   $bench::t_rf
    set t_from [expr {$t_rf - $bench::off_window}]
    set t_up   [expr {$t_rf + 5e-6}]
    set t_down [expr {$t_up + 7e-6}]
    set t_end  [expr {$t_down + 1.5e-6}]
    bench::set_conditions $z $s $vdd $temp [list rfon 1 prf -8 trf $t_rf \
        ten 0 enable 1 avgmode 0 avgmode2 1 tavg $t_up]
    records::avg_pulse $t_up $t_down $vdd
    # The load node is written beside the output for reading the switch
    # by eye. Only the output is measured.
    set waves [records::run switch $t_from $t_end {vout xdut.load xdut.xavg.flt avg} \
        {vout xdut.load}]
    records::pin_edge avg $t_up 0 $vdd $vdd
    records::pin_edge avg $t_down $vdd 0 $vdd
    lassign [dict get $waves vout] times values

    # The file holds 10 digits, so the last window ends on its last point
    set t_end [lindex $times end]

    # Levels
    set zero [records::zero_level $times $values $t_from $t_rf]
    lassign [records::slice $times $values [expr {$t_up - 200e-9}] $t_up] part_t part_v
    set fast       [records::level $part_t $part_v $t_up]
    set fast_prior [records::level $part_t $part_v [expr {$t_up - 100e-9}]]
    lassign [records::slice $times $values [expr {$t_down - 600e-9}] $t_down] part_t part_v
    set averaged [records::level $part_t $part_v $t_down]
    set prior    [records::level $part_t $part_v [expr {$t_down - 500e-9}]]
    lassign [records::slice $times $values [expr {$t_down + 900e-9}] $t_end] part_t part_v
    set back     [records::level $part_t $part_v [expr {$t_down + 1e-6}]]
    set back_end [records::level $part_t $part_v $t_end]

    records::figure z $z
    records::figure s $s
    records::figure zero_mv [expr {1e3 * $zero}]
    records::figure fast_mv [expr {1e3 * $fast}]
    records::figure above_mv [expr {1e3 * ($fast - $zero)}]
    records::figure avg_mv [expr {1e3 * $averaged}]
    records::figure avg_less_fast_db [records::db [expr {$averaged - $zero}] \
        [expr {$fast - $zero}]]
    records::figure back_end_db [records::db [expr {$back_end - $zero}] \
        [expr {$fast - $zero}]]

    # Precharge
    # C_f against the output 0.5 us into the carrier, and before the raise,
    # where it must lie within a tenth of the 0.1 dB band
    set window [expr {20 * $period}]
    set lags {}
    foreach at [list [expr {$t_rf + 500e-9}] $t_up] {
        set range "from=[expr {$at - $window}] to=$at"
        lappend lags [bench::measure avg "v(xdut.xavg.flt) $range"] \
            [bench::measure avg "v(vout) $range"]
    }
    lassign $lags early_flt early_out flt out
    records::figure precharge_lag_mv [expr {1e3 * ($early_flt - $early_out)}]
    set lag [records::db [expr {$flt - $zero}] [expr {$out - $zero}]]
    records::judge precharge_db $lag 0.01 [expr {abs($lag) <= 0.01}]

    # Both modes settled before their switch
    # Windows 100 ns apart in the fast mode and 0.5 us apart in the
    # averaging mode must agree within a tenth of the 0.1 dB band.
    set moved [records::db [expr {$fast - $zero}] [expr {$fast_prior - $zero}]]
    records::judge fast_drift_db $moved 0.01 [expr {abs($moved) <= 0.01}]
    set moved [records::db [expr {$averaged - $zero}] [expr {$prior - $zero}]]
    records::judge avg_drift_db $moved 0.01 [expr {abs($moved) <= 0.01}]

    # Raise
    # Settled on the one-period mean into 0.1 dB of the averaging level
    lassign [records::slice $times $values [expr {$t_up - 2 * $period}] $t_down] part_t part_v
    set smoothed [kited::wave::smooth $part_t $part_v $period]
    lassign [records::band $zero $averaged $limit_db] low high
    set settled [records::settle $part_t $smoothed $t_up $low $high]
    set settle_us [expr {1e6 * [dict get $settled time]}]
    records::figure raise_settled [dict get $settled inside]
    records::judge raise_settle_us $settle_us 5 \
        [expr {[dict get $settled inside] && $settle_us <= 5.0}]
    lassign [records::extreme $part_t $smoothed $t_up $t_down $fast] deviation at
    records::figure raise_excursion_mv [expr {1e3 * $deviation}]
    records::figure raise_excursion_ns [expr {1e9 * ($at - $t_up)}]

    # Drop
    # Back into 0.1 dB of the fast reading before the raise
    lassign [records::slice $times $values [expr {$t_down - 2 * $period}] $t_end] part_t part_v
    set smoothed [kited::wave::smooth $part_t $part_v $period]
    lassign [records::band $zero $fast $limit_db] low high
    set settled [records::settle $part_t $smoothed $t_down $low $high]
    set settle_us [expr {1e6 * [dict get $settled time]}]
    records::figure drop_settled [dict get $settled inside]
    records::judge drop_settle_us $settle_us 1 \
        [expr {[dict get $settled inside] && $settle_us <= 1.0}]
    set returned [records::db [expr {$back - $zero}] [expr {$fast - $zero}]]
    records::judge return_db $returned $limit_db [expr {abs($returned) <= $limit_db}]
    lassign [records::extreme $part_t $smoothed $t_down $t_end $averaged] deviation at
    records::figure drop_excursion_mv [expr {1e3 * $deviation}]
    records::figure drop_excursion_ns [expr {1e9 * ($at - $t_down)}]

    records::verdict avg_switch
}
