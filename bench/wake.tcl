#=======================================================================
# wake.tcl  Output settling after the enable edge, no RF
#=======================================================================
# Integration: trapezoidal at reltol 1e-4 (set in session.tcl)
source [file join [file dirname [info script]] session.tcl]

bench::run {
    bench::begin

    # Settled level from its own run, enabled from the start
    set final [bench::reading $z $s off $vdd $temp]
    bench::figure zero_mv [expr {1000.0 * $final}]

    # Enable step
    set t_enable 200e-9
    set t_end    [expr {$t_enable + 6e-6}]
    lassign [bench::wave wake $z $s $vdd $temp \
        [list rfon 0 ten $t_enable enable 1] 5n $t_end 0 5n] times values

    bench::figure wake_us [expr {1e6 * [kited::wave::settle $times $values $t_enable $final 0.01]}]
}
