#=======================================================================
# measure.tcl  Levels, bands and settling of the RF records
#=======================================================================
package require kited

namespace eval records {
    variable carrier 2.44e9
    variable periods 20
}

#-----------------------------------------------------------------------
# Levels
#-----------------------------------------------------------------------

# Mean over whole carrier periods ending at t_end, as a reading takes it
proc records::level {times values t_end {count {}}} {
    variable carrier
    variable periods
    if {$count eq ""} {
        set count $periods
    }
    set count [kited::check::positive records::level count $count]
    set t_end [kited::check::number records::level t_end $t_end]
    return [kited::wave::average $times $values \
        [expr {$t_end - $count / $carrier}] $t_end]
}

# Output above zero against a reference above zero, in dB of power
proc records::db {above reference} {
    set where records::db
    set above     [kited::check::number $where above $above]
    set reference [kited::check::number $where reference $reference]
    if {$reference <= 0.0} {
        error "$where: reference $reference is not above the zero level"
    }
    if {$above <= 0.0} {
        error "$where: output $above is not above the zero level"
    }
    return [expr {10.0 * log10($above / $reference)}]
}

# Output levels that lie limit_db of power either side of level, both
# taken above zero
proc records::band {zero level limit_db} {
    set where records::band
    set zero     [kited::check::number $where zero $zero]
    set level    [kited::check::number $where level $level]
    set limit_db [kited::check::positive $where limit_db $limit_db]
    set above [expr {$level - $zero}]
    if {$above <= 0.0} {
        error "$where: level $level is not above the zero level $zero"
    }
    return [list [expr {$zero + $above * pow(10.0, -$limit_db / 10.0)}] \
                 [expr {$zero + $above * pow(10.0, $limit_db / 10.0)}]]
}

#-----------------------------------------------------------------------
# Settling into a band
#-----------------------------------------------------------------------

# Time from t_start to the last exit from the band low..high, read by
# linear interpolation onto the band edge, and whether the wave ends
# inside. A wave that ends outside gives the time to its last sample, so
# the caller can print how long it was watched.
proc records::settle {times values t_start low high} {
    set where records::settle
    lassign [kited::wave::checked $where $times $values] times values
    set t_start [kited::check::number $where t_start $t_start]
    set low     [kited::check::number $where low $low]
    set high    [kited::check::number $where high $high]
    if {$high <= $low} {
        error "$where: band $low to $high is empty"
    }
    kited::wave::within $where t_start $t_start $times
    return [kited::wave::band_exit $times $values $t_start $low $high]
}

#-----------------------------------------------------------------------
# Excursion
#-----------------------------------------------------------------------

# Signed deviation from level of largest size between t_from and t_to,
# and its time. The earliest sample wins a tie.
proc records::extreme {times values t_from t_to level} {
    set where records::extreme
    lassign [kited::wave::checked $where $times $values] times values
    set t_from [kited::check::number $where t_from $t_from]
    set t_to   [kited::check::number $where t_to $t_to]
    set level  [kited::check::number $where level $level]
    if {$t_to <= $t_from} {
        error "$where: t_to ($t_to) must be later than t_from ($t_from)"
    }
    kited::wave::within $where t_from $t_from $times
    kited::wave::within $where t_to $t_to $times

    set deviation [expr {[kited::wave::value_at $times $values $t_from] - $level}]
    set at $t_from
    foreach time $times value $values {
        if {$time < $t_from} {
            continue
        }
        if {$time > $t_to} {
            break
        }
        if {abs($value - $level) > abs($deviation)} {
            set deviation [expr {$value - $level}]
            set at $time
        }
    }
    return [list $deviation $at]
}

# Lowest sample between t_from and t_to, and its time. The earliest
# sample wins a tie.
proc records::lowest {times values t_from t_to} {
    set where records::lowest
    lassign [kited::wave::checked $where $times $values] times values
    set t_from [kited::check::number $where t_from $t_from]
    set t_to   [kited::check::number $where t_to $t_to]
    if {$t_to <= $t_from} {
        error "$where: t_to ($t_to) must be later than t_from ($t_from)"
    }
    kited::wave::within $where t_from $t_from $times
    kited::wave::within $where t_to $t_to $times

    set lowest [kited::wave::value_at $times $values $t_from]
    set at $t_from
    foreach time $times value $values {
        if {$time < $t_from} {
            continue
        }
        if {$time > $t_to} {
            break
        }
        if {$value < $lowest} {
            set lowest $value
            set at $time
        }
    }
    return [list $lowest $at]
}

#-----------------------------------------------------------------------
# Part of a record
#-----------------------------------------------------------------------

# Samples from the last one at or before t_from to the first one at or
# after t_to, so the part covers both times. The record was checked as
# it was read, so only its shape is checked here, because a full check
# of a long record takes seconds. Every measure checks its part again.
proc records::slice {times values t_from t_to} {
    set where records::slice
    if {[catch {llength $times} count] || [catch {llength $values} other]} {
        error "$where: times or values is not a well-formed list"
    }
    if {$count < 2} {
        error "$where: times has $count points, at least 2 needed"
    }
    kited::check::same_length $where times $times values $values
    set t_from [kited::check::number $where t_from $t_from]
    set t_to   [kited::check::number $where t_to $t_to]
    if {$t_to <= $t_from} {
        error "$where: t_to ($t_to) must be later than t_from ($t_from)"
    }
    kited::wave::within $where t_from $t_from $times
    kited::wave::within $where t_to $t_to $times

    set first [kited::wave::segment $times $t_from]
    set last  [kited::wave::segment $times $t_to]
    if {[lindex $times $last] < $t_to} {
        incr last
    }
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

#-----------------------------------------------------------------------
# Zero level
#-----------------------------------------------------------------------

# Mean output over the window before the carrier starts
proc records::zero_level {times values t_from t_rf} {
    lassign [slice $times $values $t_from $t_rf] part_t part_v
    return [kited::wave::average $part_t $part_v $t_from $t_rf]
}
