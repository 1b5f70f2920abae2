#=======================================================================
# avg_agree.tcl  Averaging against fast mode at -5 dBm, line tap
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

    # Run
    # The averaging mode holds from the start, through 9 us of carrier
    # (9 time constants), and avg falls at t_drop.
    set t_rf   $bench::t_rf
    set t_from [expr {$t_rf - $bench::off_window}]
    set t_drop [expr {$t_rf + 9e-6}]
    set t_end  [expr {$t_drop + 300e-9}]
    bench::set_conditions $z $s $vdd $temp [list rfon 1 prf -5 trf $t_rf \
        ten 0 enable 1 avgmode 1 avgmode2 0 tavg $t_drop]
    # The load node is written beside the output for reading the switch
    # by eye. Only the output is measured.
    set waves [records::run agree $t_from $t_end {vout xdut.load avg} {vout xdut.load}]
    records::pin_edge avg $t_drop $vdd 0 $vdd
    lassign [dict get $waves vout] times values

    # The file holds 10 digits, so the last window ends on its last point
    set t_end [lindex $times end]

    # Levels
    set zero [records::zero_level $times $values $t_from $t_rf]
    lassign [records::slice $times $values [expr {$t_drop - 600e-9}] $t_end] part_t part_v
    set averaged [records::level $part_t $part_v $t_drop]
    set prior    [records::level $part_t $part_v [expr {$t_drop - 500e-9}]]
    set fast     [records::level $part_t $part_v [expr {$t_drop + 160e-9}]]
    set fast_end [records::level $part_t $part_v $t_end]

    records::figure z $z
    records::figure s $s
    records::figure zero_mv [expr {1e3 * $zero}]
    records::figure avg_mv [expr {1e3 * $averaged}]
    records::figure fast_mv [expr {1e3 * $fast}]
    records::figure above_mv [expr {1e3 * ($fast - $zero)}]
    records::figure fast_300_mv [expr {1e3 * $fast_end}]

    # Averaging level settled
    # Two windows 0.5 us apart must agree within a tenth of the limit
    records::judge drift_uv [expr {1e6 * ($averaged - $prior)}] 50 \
        [expr {abs($averaged - $prior) <= 50e-6}]

    records::judge agree_mv [expr {1e3 * ($averaged - $fast)}] 0.5 \
        [expr {abs($averaged - $fast) <= 0.5e-3}]

    # Switch transient
    set smoothed [kited::wave::smooth $part_t $part_v $period]
    lassign [records::extreme $part_t $smoothed $t_drop $t_end $averaged] deviation at
    records::figure drop_excursion_mv [expr {1e3 * $deviation}]
    records::figure drop_excursion_ns [expr {1e9 * ($at - $t_drop)}]

    records::verdict avg_agree
}
