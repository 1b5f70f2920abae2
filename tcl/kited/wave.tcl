#=======================================================================
# wave.tcl  Waveform files, averages, rise time and settling
#=======================================================================

namespace eval kited::wave {
    # Smallest step, in volts, that rise will time
    variable step_floor 1e-6
}

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

proc kited::wave::checked {where times values {min_count 2}} {
    set times  [kited::check::numbers $where times  $times  $min_count]
    set values [kited::check::numbers $where values $values $min_count]
    kited::check::same_length $where times $times values $values
    kited::check::increasing $where times $times
    return [list $times $values]
}

proc kited::wave::within {where name time times} {
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$time < $first || $time > $last} {
        error "$where: $name $time lies outside the record ($first to $last)"
    }
}

# Index k of the segment holding time, so t(k) <= time <= t(k+1)
proc kited::wave::segment {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc kited::wave::value_at {times values time} {
    set k [segment $times $time]
    set t0 [lindex $times $k]
    set t1 [lindex $times [expr {$k + 1}]]
    set v0 [lindex $values $k]
    set v1 [lindex $values [expr {$k + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Running trapezoid integral from the first sample
proc kited::wave::cumulative {times values} {
    set sums [list 0.0]
    set sum 0.0
    set previous_time  [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($time - $previous_time)
                              * ($value + $previous_value)}]
        lappend sums $sum
        set previous_time  $time
        set previous_value $value
    }
    return $sums
}

# Integral from the first sample to time, inside segment k
proc kited::wave::integral_to {times values sums k time} {
    set t0 [lindex $times $k]
    set v0 [lindex $values $k]
    if {$time == $t0} {
        return [lindex $sums $k]
    }
    set t1 [lindex $times [expr {$k + 1}]]
    set v1 [lindex $values [expr {$k + 1}]]
    set v [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    return [expr {[lindex $sums $k] + 0.5 * ($time - $t0) * ($v0 + $v)}]
}

proc kited::wave::mean_between {times values sums t_from t_to} {
    set from [integral_to $times $values $sums [segment $times $t_from] $t_from]
    set to   [integral_to $times $values $sums [segment $times $t_to]   $t_to]
    return [expr {($to - $from) / ($t_to - $t_from)}]
}

#-----------------------------------------------------------------------
# Time average
#-----------------------------------------------------------------------

proc kited::wave::average {times values t_from t_to} {
    set where kited::wave::average
    lassign [checked $where $times $values] times values
    set t_from [kited::check::number $where t_from $t_from]
    set t_to   [kited::check::number $where t_to   $t_to]
    if {$t_to <= $t_from} {
        error "$where: t_to ($t_to) must be later than t_from ($t_from)"
    }
    within $where t_from $t_from $times
    within $where t_to   $t_to   $times

    set sums [cumulative $times $values]
    return [mean_between $times $values $sums $t_from $t_to]
}

#-----------------------------------------------------------------------
# One-period moving average
#-----------------------------------------------------------------------

# The window trails each sample by one period. Samples within the first
# period average over the part of the window that lies in the record,
# and the first sample keeps its own value.
proc kited::wave::smooth {times values period} {
    set where kited::wave::smooth
    lassign [checked $where $times $values] times values
    set period [kited::check::positive $where period $period]

    set sums [cumulative $times $values]
    set first [lindex $times 0]
    set result [list [lindex $values 0]]
    set k 0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set time [lindex $times $i]
        set start [expr {$time - $period}]
        if {$start <= $first} {
            lappend result [expr {[lindex $sums $i] / ($time - $first)}]
            continue
        }
        while {[lindex $times [expr {$k + 1}]] <= $start} {
            incr k
        }
        set before [integral_to $times $values $sums $k $start]
        lappend result [expr {([lindex $sums $i] - $before) / $period}]
    }
    return $result
}

#-----------------------------------------------------------------------
# 10 to 90 % rise time
#-----------------------------------------------------------------------

# Levels are plain time averages over whole carrier periods, so the
# ripple cancels. The low level uses every whole period that fits before
# t_step (or before the end of the first 10 % of the record), the high
# level uses the last 5 periods, which must lie after t_step. Crossings
# are read on the smoothed wave, no earlier than one period into the
# record, because the first period of it still carries ripple.
proc kited::wave::rise {times values period {t_step {}}} {
    variable step_floor
    set where kited::wave::rise
    lassign [checked $where $times $values 3] times values
    set period [kited::check::positive $where period $period]
    set first [lindex $times 0]
    set last  [lindex $times end]

    # Step time
    if {$t_step eq ""} {
        set t_step [expr {$first + 0.1 * ($last - $first)}]
    } else {
        set t_step [kited::check::number $where t_step $t_step]
        within $where t_step $t_step $times
    }

    # Levels
    set sums [cumulative $times $values]
    set low_periods [expr {int(floor(($t_step - $first) / $period))}]
    if {$low_periods < 1} {
        error "$where: less than one carrier period ($period) before\
            the step at $t_step"
    }
    set low [mean_between $times $values $sums \
        [expr {$t_step - $low_periods * $period}] $t_step]
    set high_from [expr {$last - 5.0 * $period}]
    if {$high_from < $t_step} {
        error "$where: record ends less than 5 carrier periods after\
            the step at $t_step"
    }
    set high [mean_between $times $values $sums $high_from $last]
    set step [expr {$high - $low}]
    if {$step < 0.0} {
        error "$where: step is downward (low $low, high $high)"
    }
    if {$step < $step_floor} {
        error "$where: step $step is below the floor of $step_floor"
    }

    # Crossings on the smoothed wave
    set smoothed [smooth $times $values $period]
    set search_from [expr {max($t_step, $first + $period)}]
    set start [segment $times $search_from]
    if {[lindex $times $start] < $search_from} {
        incr start
    }
    set crossings {}
    foreach fraction {0.1 0.9} {
        set level [expr {$low + $fraction * $step}]
        if {[lindex $smoothed $start] >= $level} {
            error "$where: wave already at or above the [expr {round(100 * $fraction)}] %\
                level at [lindex $times $start]"
        }
        set found 0
        for {set i [expr {$start + 1}]} {$i < [llength $times]} {incr i} {
            if {[lindex $smoothed $i] >= $level} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "$where: wave never crosses the [expr {round(100 * $fraction)}] %\
                level ($level)"
        }
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set v0 [lindex $smoothed [expr {$i - 1}]]
        set v1 [lindex $smoothed $i]
        lappend crossings [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        set start [expr {$i - 1}]
    }
    return [expr {[lindex $crossings 1] - [lindex $crossings 0]}]
}

#-----------------------------------------------------------------------
# Settling time
#-----------------------------------------------------------------------

# The result runs from t_start to the last exit from the band, read by
# linear interpolation onto the band edge. A wave that is inside the
# band at every sample from t_start on settles in zero time.
proc kited::wave::settle {times values t_start final tolerance} {
    set where kited::wave::settle
    lassign [checked $where $times $values] times values
    set t_start   [kited::check::number $where t_start $t_start]
    set final     [kited::check::number $where final $final]
    set tolerance [kited::check::positive $where tolerance $tolerance]
    within $where t_start $t_start $times
    if {$final == 0.0} {
        error "$where: final must be non-zero for a relative band"
    }
    if {$tolerance >= 1.0} {
        error "$where: tolerance $tolerance is relative and must be below 1"
    }

    # Band
    set half [expr {abs($final) * $tolerance}]
    set band_low  [expr {$final - $half}]
    set band_high [expr {$final + $half}]

    set exit [band_exit $times $values $t_start $band_low $band_high]
    if {![dict get $exit inside]} {
        error "$where: wave ends outside the band $band_low to $band_high\
            (last value [lindex $values end])"
    }
    return [dict get $exit time]
}

# Time from t_start to the last exit from the band low..high of a checked
# wave, read by linear interpolation onto the band edge, and whether the
# wave ends inside. A wave that ends outside gives the time to its last
# sample.
proc kited::wave::band_exit {times values t_start low high} {
    set start [segment $times $t_start]
    if {[lindex $times $start] < $t_start} {
        incr start
    }
    set count [llength $times]
    set last_out -1
    for {set i $start} {$i < $count} {incr i} {
        set value [lindex $values $i]
        if {$value < $low || $value > $high} {
            set last_out $i
        }
    }
    if {$last_out < 0} {
        return [dict create time 0.0 inside 1]
    }
    if {$last_out == $count - 1} {
        return [dict create time [expr {[lindex $times end] - $t_start}] inside 0]
    }

    # Exit time
    set t0 [lindex $times $last_out]
    set t1 [lindex $times [expr {$last_out + 1}]]
    set v0 [lindex $values $last_out]
    set v1 [lindex $values [expr {$last_out + 1}]]
    set edge [expr {$v0 > $high ? $high : $low}]
    set exit [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    return [dict create time [expr {max(0.0, $exit - $t_start)}] inside 1]
}

#-----------------------------------------------------------------------
# Waveform file
#-----------------------------------------------------------------------

# Reads the two columns (time, value) that ngspice's wrdata writes for
# one vector. A repeated time point, which ngspice writes at some
# breakpoints, keeps its later value. Every other line must hold exactly
# two numbers, so a truncated or mixed file fails rather than yield a
# shorter wave.
proc kited::wave::read_table {path {min_count 3}} {
    set where kited::wave::read_table
    if {[string trim $path] eq ""} {
        error "$where: file name is empty"
    }
    if {![file readable $path]} {
        error "$where: $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set times {}
    set values {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$where: $path line $number does not hold two columns:\
                \"[string range $line 0 79]\""
        }
        lassign $line time value
        set time  [kited::check::number $where "time on line $number"  $time]
        set value [kited::check::number $where "value on line $number" $value]
        if {[llength $times] > 0 && $time == [lindex $times end]} {
            lset values end $value
            continue
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < $min_count} {
        error "$where: $path holds [llength $times] points, at least\
            $min_count needed"
    }
    kited::check::increasing $where "times in $path" $times
    return [list $times $values]
}

#-----------------------------------------------------------------------
# Largest excursion of the smoothed wave from a level
#-----------------------------------------------------------------------

# Read on the one-period moving average from t_from to the end of the
# record, so carrier ripple does not count.
proc kited::wave::excursion {times values period t_from level} {
    set where kited::wave::excursion
    lassign [checked $where $times $values] times values
    set period [kited::check::positive $where period $period]
    set t_from [kited::check::number $where t_from $t_from]
    set level  [kited::check::number $where level $level]
    within $where t_from $t_from $times

    set smoothed [smooth $times $values $period]
    set largest [expr {abs([value_at $times $smoothed $t_from] - $level)}]
    foreach time $times value $smoothed {
        if {$time >= $t_from} {
            set largest [expr {max($largest, abs($value - $level))}]
        }
    }
    return $largest
}
