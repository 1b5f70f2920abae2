#=======================================================================
# rise.tcl  Output rise after a step from no RF to -5 dBm
#=======================================================================
# Integration: trapezoidal at reltol 1e-4 (set in session.tcl)
source [file join [file dirname [info script]] session.tcl]

bench::run {
    bench::begin

    # Step run
    # Points are stored from 100 ns before the carrier, so the low level
    # is read from the settled no-RF output and not from the start-up.
    set t_step   $bench::t_rf
    set t_end    [expr {$t_step + 250e-9}]
    set t_from   [expr {$t_step - 100e-9}]
    set period   [expr {1.0 / $bench::carrier}]
    lassign [bench::wave rise $z $s $vdd $temp \
        [list rfon 1 prf -5 trf $t_step ten 0 enable 1] 20p $t_end $t_from 1n] \
        times values

    # Settled at the end
    # The high level is the mean of the last 5 periods, so the smoothed
    # output must stay within 2 % of the step of it over the last 50 ns.
    set t_last [lindex $times end]
    set high [kited::wave::average $times $values [expr {$t_last - 5 * $period}] $t_last]
    set low  [kited::wave::average $times $values [lindex $times 0] $t_step]
    set excursion [kited::wave::excursion $times $values $period \
        [expr {$t_last - 50e-9}] $high]
    if {$excursion > 0.02 * abs($high - $low)} {
        error "rise: output not settled at the end of the record, it moves\
            [format %.3f [expr {1000.0 * $excursion}]] mV from the final level\
            over the last 50 ns (step [format %.3f [expr {1000.0 * ($high - $low)}]] mV)"
    }
    bench::figure step_mv [expr {1000.0 * ($high - $low)}]

    bench::figure rise_ns [expr {1e9 * [kited::wave::rise $times $values $period $t_step]}]
}
