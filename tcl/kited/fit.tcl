#=======================================================================
# fit.tcl  Square-law fit in dB
#=======================================================================

namespace eval kited::fit {}

# Outputs are taken above the zero-input level, in volts. The fit holds
# the slope at exactly 1 dB/dB, so only the intercept is free and it is
# the mean of (y - P). Ties for the worst point go to the lower index.
proc kited::fit::squarelaw {powers_dbm outputs_v} {
    set where kited::fit::squarelaw

    # Input checks
    set powers  [kited::check::numbers $where powers_dbm $powers_dbm 2]
    set outputs [kited::check::numbers $where outputs_v  $outputs_v  2]
    kited::check::same_length $where powers_dbm $powers outputs_v $outputs
    set index 0
    foreach output $outputs {
        if {$output <= 0.0} {
            error "$where: outputs_v element $index must be above zero\
                for a log, got $output"
        }
        incr index
    }

    # Intercept
    set residuals {}
    foreach power $powers output $outputs {
        lappend residuals [expr {10.0 * log10($output) - $power}]
    }
    set sum 0.0
    foreach residual $residuals {
        set sum [expr {$sum + $residual}]
    }
    set intercept [expr {$sum / [llength $residuals]}]

    # Deviations and worst point
    set deviations {}
    set worst_index 0
    set worst 0.0
    set index 0
    foreach residual $residuals {
        set deviation [expr {$residual - $intercept}]
        lappend deviations $deviation
        if {abs($deviation) > $worst} {
            set worst [expr {abs($deviation)}]
            set worst_index $index
        }
        incr index
    }

    return [dict create \
        intercept_db $intercept \
        error_db     $worst \
        deviations   $deviations \
        worst_index  $worst_index]
}
