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

#-----------------------------------------------------------------------
# Smallest rise between adjacent levels
#-----------------------------------------------------------------------

# Outputs in sweep order, lowest power first. A fall gives a negative
# step, which is returned as it is. Ties go to the lower index.
proc kited::fit::min_step {outputs_v} {
    set where kited::fit::min_step
    set outputs [kited::check::numbers $where outputs_v $outputs_v 2]
    set smallest {}
    set smallest_index 0
    set index 0
    foreach lower [lrange $outputs 0 end-1] upper [lrange $outputs 1 end] {
        set step [expr {$upper - $lower}]
        if {$smallest eq "" || $step < $smallest} {
            set smallest $step
            set smallest_index $index
        }
        incr index
    }
    return [dict create step_v $smallest index $smallest_index]
}

#-----------------------------------------------------------------------
# Power read back from the stored trim values
#-----------------------------------------------------------------------

# The loop knows only the 27 C trim, so the power is read from the
# absolute output as P = reference + 10 log10((vout - v0) / s8), with s8
# the swing at the reference power and v0 the no-RF level at the final
# codes. The result is P - reference in dB.
proc kited::fit::hold {vout_v v0_v s8_v} {
    set where kited::fit::hold
    set vout [kited::check::number   $where vout_v $vout_v]
    set v0   [kited::check::number   $where v0_v   $v0_v]
    set s8   [kited::check::positive $where s8_v   $s8_v]
    set above [expr {$vout - $v0}]
    if {$above <= 0.0} {
        error "$where: output $vout V is not above the stored zero level\
            $v0 V, so no power can be read"
    }
    return [expr {10.0 * log10($above / $s8)}]
}

# Read-back error at several powers. Each output is read as
# P = reference + 10 log10((vout - v0) / s8) and the true power is taken
# from it, so a square-law part whose zero and swing have not moved reads
# 0 dB at every level. worst is the error of largest size, with its sign,
# and worst_power the level it was read at; on a tie the first listed
# level wins.
proc kited::fit::readback {powers_dbm outputs_v v0_v s8_v reference_dbm} {
    set where kited::fit::readback
    set powers  [kited::check::numbers $where powers_dbm $powers_dbm]
    set outputs [kited::check::numbers $where outputs_v $outputs_v]
    kited::check::same_length $where powers_dbm $powers outputs_v $outputs
    set reference [kited::check::number $where reference_dbm $reference_dbm]
    set errors {}
    set worst 0.0
    set worst_power {}
    foreach power $powers label $powers_dbm output $outputs {
        if {[catch {hold $output $v0_v $s8_v} read]} {
            error "$where: at $label dBm: $read"
        }
        set error [expr {$reference + $read - $power}]
        lappend errors $error
        if {$worst_power eq "" || abs($error) > abs($worst)} {
            set worst $error
            set worst_power $label
        }
    }
    return [dict create errors $errors worst_db $worst worst_power $worst_power]
}

#-----------------------------------------------------------------------
# Buffer compression
#-----------------------------------------------------------------------

# Levels are pairs {output input} in volts, taken at rising power: no RF,
# a low power, a middle power and the top power. The incremental gain
# from the middle to the top over that from no RF to the low power falls
# below one as the buffer loses headroom. An input that does not rise
# between the two levels of a gain is refused, since the ratio would
# then hold a swapped pair or two readings of one level.
proc kited::fit::compression {zero low middle top} {
    set where kited::fit::compression
    set levels {}
    foreach name {zero low middle top} pair [list $zero $low $middle $top] {
        set values [kited::check::numbers $where $name $pair 2]
        if {[llength $values] != 2} {
            error "$where: $name needs an output and an input, got [llength $values] values"
        }
        dict set levels $name $values
    }
    set gains {}
    foreach {from to} {zero low middle top} {
        lassign [dict get $levels $from] out_from in_from
        lassign [dict get $levels $to]   out_to   in_to
        set step [expr {$in_to - $in_from}]
        if {$step <= 0.0} {
            error "$where: input does not rise from $from to $to\
                ($in_from V then $in_to V)"
        }
        lappend gains [expr {($out_to - $out_from) / $step}]
    }
    lassign $gains gain_low gain_high
    if {$gain_low <= 0.0} {
        error "$where: output does not rise from zero to low (gain $gain_low)"
    }
    return [dict create gain_low $gain_low gain_high $gain_high \
        compression [expr {$gain_high / $gain_low}]]
}
