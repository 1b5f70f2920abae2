#=======================================================================
# wave.test  Average, smoothing, rise and settling checks
#=======================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

#-----------------------------------------------------------------------
# Synthetic waves
#-----------------------------------------------------------------------

set carrier_period [expr {1.0 / 2.44e9}]
set pi [expr {acos(-1.0)}]

# First-order step plus carrier ripple, sampled at 20 ps
proc step_wave {t_end t_step base step tau ripple} {
    set times {}
    set values {}
    set count [expr {int(round($t_end / 20e-12))}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * 20e-12}]
        set value $base
        if {$time > $t_step} {
            set value [expr {$value + $step * (1.0 - exp(-($time - $t_step) / $tau))}]
        }
        set value [expr {$value + $ripple * sin(2.0 * $::pi * 2.44e9 * $time)}]
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# First-order approach to final, starting at t0, sampled every dt
proc exponential {t_end dt t0 final tau} {
    set times {}
    set values {}
    set count [expr {int(round($t_end / $dt))}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $dt}]
        set value 0.0
        if {$time > $t0} {
            set value [expr {$final * (1.0 - exp(-($time - $t0) / $tau))}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

#-----------------------------------------------------------------------
# Average
#-----------------------------------------------------------------------

test average-1.1 {ramp average with interpolated window ends} -body {
    near [kited::wave::average {0 1 2 3 4} {0 1 2 3 4} 0.5 3.25] 1.875 1e-12
} -result ok

test average-1.2 {triangle average over a partial window} -body {
    near [kited::wave::average {0 1 2 3} {0 2 2 0} 0.5 2.5] 1.75 1e-12
} -result ok

test average-1.3 {whole record} -body {
    near [kited::wave::average {0 1 3} {1 3 3} 0 3] [expr {8.0 / 3.0}] 1e-12
} -result ok

test average-2.1 {window given backwards} -body {
    kited::wave::average {0 1 2} {0 1 2} 1.5 0.5
} -returnCodes error -match glob -result {*t_to (0.5) must be later than t_from (1.5)*}

test average-2.2 {window beyond the record} -body {
    kited::wave::average {0 1 2} {0 1 2} 0.5 2.5
} -returnCodes error -match glob -result {*t_to 2.5 lies outside the record*}

test average-2.3 {truncated values} -body {
    kited::wave::average {0 1 2} {0 1} 0 1
} -returnCodes error -match glob -result {*times has 3 points but values has 2*}

test average-2.4 {non-increasing times} -body {
    kited::wave::average {0 1 1 2} {0 1 2 3} 0 2
} -returnCodes error -match glob -result {*times not strictly increasing at element 2*}

test average-2.5 {garbled value} -body {
    kited::wave::average {0 1 2} {0 abc 2} 0 2
} -returnCodes error -match glob -result {*values element 1 is not a number*}

test average-2.6 {empty times} -body {
    kited::wave::average {} {} 0 2
} -returnCodes error -match glob -result {*times is empty*}

test average-2.7 {garbled window end} -body {
    kited::wave::average {0 1 2} {0 1 2} 0 1.2.3
} -returnCodes error -match glob -result {*t_to is not a number*}

#-----------------------------------------------------------------------
# Smoothing
#-----------------------------------------------------------------------

# A trailing window on a unit ramp reads t - period/2 once a whole
# period is in the record and t/2 before that.
test smooth-1.1 {trailing window on a ramp} -body {
    set times {0 1 2 3 4 5 6 7 8}
    set smoothed [kited::wave::smooth $times $times 4]
    set result {}
    foreach time $times value $smoothed {
        set expected [expr {$time < 4 ? $time / 2.0 : $time - 2.0}]
        if {$time == 0} {
            set expected 0.0
        }
        lappend result [near $value $expected 1e-12]
    }
    lsort -unique $result
} -result ok

test smooth-1.2 {one whole period of a sine averages to its offset} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 80} {incr i} {
        lappend times [expr {$i * 0.1}]
        lappend values [expr {0.5 + sin(2.0 * $pi * $i / 20.0)}]
    }
    set smoothed [kited::wave::smooth $times $values 2.0]
    near [lindex $smoothed end] 0.5 0.01
} -result ok

test smooth-2.1 {zero period} -body {
    kited::wave::smooth {0 1 2} {0 1 2} 0
} -returnCodes error -match glob -result {*period must be positive*}

test smooth-2.2 {garbled time nan} -body {
    kited::wave::smooth {0 nan 2} {0 1 2} 1
} -returnCodes error -match glob -result {*times element 1 is not a finite number*}

#-----------------------------------------------------------------------
# Rise time
#-----------------------------------------------------------------------

test rise-1.1 {2 ns first-order step under ripple as large as the step} -body {
    lassign [step_wave 25e-9 2e-9 0.15 0.1 2e-9 0.1] times values
    near_relative [kited::wave::rise $times $values $carrier_period 2e-9] \
        [expr {2e-9 * log(9.0)}] 0.02
} -result ok

test rise-1.2 {5 ns first-order step under ripple} -body {
    lassign [step_wave 60e-9 3e-9 0.15 0.05 5e-9 0.05] times values
    near_relative [kited::wave::rise $times $values $carrier_period 3e-9] \
        [expr {5e-9 * log(9.0)}] 0.02
} -result ok

test rise-1.3 {step time taken from the first tenth of the record} -body {
    lassign [step_wave 30e-9 5e-9 0.15 0.1 2e-9 0.1] times values
    near_relative [kited::wave::rise $times $values $carrier_period] \
        [expr {2e-9 * log(9.0)}] 0.02
} -result ok

test rise-1.4 {clean step without ripple} -body {
    lassign [step_wave 25e-9 2e-9 0.15 0.1 2e-9 0.0] times values
    near_relative [kited::wave::rise $times $values $carrier_period 2e-9] \
        [expr {2e-9 * log(9.0)}] 0.005
} -result ok

test rise-2.1 {falling step} -body {
    lassign [step_wave 25e-9 2e-9 0.25 -0.1 2e-9 0.1] times values
    kited::wave::rise $times $values $carrier_period 2e-9
} -returnCodes error -match glob -result {*step is downward*}

test rise-2.2 {step below the floor} -body {
    lassign [step_wave 25e-9 2e-9 0.15 1e-8 2e-9 0.0] times values
    kited::wave::rise $times $values $carrier_period 2e-9
} -returnCodes error -match glob -result {*below the floor*}

test rise-2.3 {flat wave has no step} -body {
    lassign [step_wave 25e-9 2e-9 0.15 0.0 2e-9 0.1] times values
    kited::wave::rise $times $values $carrier_period 2e-9
} -returnCodes error -match glob -result {*step*}

test rise-2.4 {step already high at the given step time} -body {
    lassign [step_wave 25e-9 2e-9 0.15 0.1 2e-9 0.0] times values
    kited::wave::rise $times $values $carrier_period 8e-9
} -returnCodes error -match glob -result {*already at or above the 10 % level*}

test rise-2.5 {record ends too soon after the step} -body {
    lassign [step_wave 25e-9 2e-9 0.15 0.1 2e-9 0.1] times values
    kited::wave::rise $times $values $carrier_period 24e-9
} -returnCodes error -match glob -result {*less than 5 carrier periods*}

test rise-2.6 {no whole period before the step} -body {
    lassign [step_wave 25e-9 2e-9 0.15 0.1 2e-9 0.1] times values
    kited::wave::rise $times $values $carrier_period 0.2e-9
} -returnCodes error -match glob -result {*less than one carrier period*}

test rise-2.7 {truncated values} -body {
    lassign [step_wave 25e-9 2e-9 0.15 0.1 2e-9 0.1] times values
    kited::wave::rise $times [lrange $values 0 end-1] $carrier_period 2e-9
} -returnCodes error -match glob -result {*times has 1251 points but values has 1250*}

test rise-2.8 {garbled step time} -body {
    kited::wave::rise {0 1 2 3} {0 0 1 1} 0.5 abc
} -returnCodes error -match glob -result {*t_step is not a number*}

test rise-2.9 {missing period} -body {
    kited::wave::rise {0 1 2 3} {0 0 1 1}
} -returnCodes error -match glob -result {wrong # args*}

#-----------------------------------------------------------------------
# Settling
#-----------------------------------------------------------------------

test settle-1.1 {first-order approach settles to 1 % in tau ln 100} -body {
    lassign [exponential 15e-9 5e-12 1e-9 1.0 1e-9] times values
    near_relative [kited::wave::settle $times $values 1e-9 1.0 0.01] \
        [expr {1e-9 * log(100.0)}] 0.002
} -result ok

test settle-1.2 {negative final value} -body {
    lassign [exponential 15e-9 5e-12 1e-9 -0.2 1e-9] times values
    near_relative [kited::wave::settle $times $values 1e-9 -0.2 0.01] \
        [expr {1e-9 * log(100.0)}] 0.002
} -result ok

test settle-1.3 {0.1 % band takes tau ln 1000} -body {
    lassign [exponential 15e-9 5e-12 1e-9 0.15 1e-9] times values
    near_relative [kited::wave::settle $times $values 1e-9 0.15 0.001] \
        [expr {1e-9 * log(1000.0)}] 0.002
} -result ok

test settle-1.4 {last exit above the band counts, not the first entry} -body {
    kited::wave::settle {0 1 2 3 4 5 6 7} {0 1.05 0.995 1.02 1.0 1.0 1.0 1.0} 0 1.0 0.01
} -result 3.5

test settle-1.5 {last exit below the band uses the lower edge} -body {
    near [kited::wave::settle {0 1 2 3 4 5} {0 0.98 1.0 0.985 1.0 1.0} 0 1.0 0.01] \
        [expr {10.0 / 3.0}] 1e-12
} -result ok

test settle-1.6 {time counts from t_start} -body {
    kited::wave::settle {0 1 2 3 4 5 6 7} {0 1.05 0.995 1.02 1.0 1.0 1.0 1.0} 1.0 1.0 0.01
} -result 2.5

test settle-1.7 {inside the band from t_start on} -body {
    kited::wave::settle {0 1 2 3} {0 1.0 1.0 1.0} 1.0 1.0 0.01
} -result 0.0

test settle-2.1 {wave ends outside the band} -body {
    lassign [exponential 3e-9 5e-12 1e-9 1.0 1e-9] times values
    kited::wave::settle $times $values 1e-9 1.0 0.01
} -returnCodes error -match glob -result {*ends outside the band*}

test settle-2.2 {wave never enters the band} -body {
    kited::wave::settle {0 1 2 3} {0.5 0.5 0.5 0.5} 0 1.0 0.01
} -returnCodes error -match glob -result {*ends outside the band*}

test settle-2.3 {zero final} -body {
    kited::wave::settle {0 1 2 3} {0 0 0 0} 0 0 0.01
} -returnCodes error -match glob -result {*final must be non-zero*}

test settle-2.4 {negative tolerance} -body {
    kited::wave::settle {0 1 2 3} {0 1 1 1} 0 1 -0.01
} -returnCodes error -match glob -result {*tolerance must be positive*}

test settle-2.5 {t_start outside the record} -body {
    kited::wave::settle {0 1 2 3} {0 1 1 1} 4 1 0.01
} -returnCodes error -match glob -result {*t_start 4.0 lies outside the record*}

test settle-2.6 {garbled final} -body {
    kited::wave::settle {0 1 2 3} {0 1 1 1} 0 1.2.3 0.01
} -returnCodes error -match glob -result {*final is not a number*}

test settle-2.7 {truncated times} -body {
    kited::wave::settle {0 1 2} {0 1 1 1} 0 1 0.01
} -returnCodes error -match glob -result {*times has 3 points but values has 4*}

#-----------------------------------------------------------------------
# Rise time on uneven grids and slow edges
#-----------------------------------------------------------------------

# Step plus ripple on a grid whose spacing cycles through 7 to 31 ps,
# as an adaptive time step gives
proc uneven_step {t_end t_step base step tau ripple} {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time <= $t_end} {
        set value $base
        if {$time > $t_step} {
            set value [expr {$value + $step * (1.0 - exp(-($time - $t_step) / $tau))}]
        }
        set value [expr {$value + $ripple * sin(2.0 * $::pi * 2.44e9 * $time)}]
        lappend times $time
        lappend values $value
        set time [expr {$time + (7 + 8 * ($index % 4)) * 1e-12}]
        incr index
    }
    return [list $times $values]
}

test rise-3.1 {uneven grid, 10 ns first-order step under ripple} -body {
    lassign [uneven_step 120e-9 10e-9 0.15 0.14 10e-9 0.05] times values
    near_relative [kited::wave::rise $times $values $carrier_period 10e-9] \
        [expr {10e-9 * log(9.0)}] 0.02
} -result ok

test rise-3.2 {20 ns step reads 44 ns, not half or double} -body {
    lassign [step_wave 250e-9 10e-9 0.15 0.14 20e-9 0.03] times values
    set rise [kited::wave::rise $times $values $carrier_period 10e-9]
    list [near_relative $rise [expr {20e-9 * log(9.0)}] 0.02] \
        [expr {$rise > 30e-9 && $rise < 60e-9}]
} -result {ok 1}

test rise-3.3 {delayed start counts in neither edge} -body {
    lassign [step_wave 60e-9 3e-9 0.15 0.05 5e-9 0.05] times values
    set early [kited::wave::rise $times $values $carrier_period 3e-9]
    lassign [step_wave 60e-9 3e-9 0.15 0.05 5e-9 0.05] times values
    set shifted {}
    foreach value $values time $times {
        lappend shifted [expr {$time < 3e-9 ? [lindex $values 0] : $value}]
    }
    near [kited::wave::rise $times $shifted $carrier_period 3e-9] $early 1e-12
} -result ok

# Before the carrier there is no ripple. A one-period window that
# straddles the carrier start holds part of a ripple period, which moves
# the 10 % crossing by a fraction of a period.
test rise-3.6 {ripple starting with the step reads within one period} -body {
    lassign [step_wave 60e-9 3e-9 0.15 0.05 5e-9 0.05] times values
    set onset {}
    foreach value $values time $times {
        lappend onset [expr {$time < 3e-9 ? [lindex $values 0] : $value}]
    }
    near [kited::wave::rise $times $onset $carrier_period 3e-9] \
        [expr {5e-9 * log(9.0)}] $carrier_period
} -result ok

test rise-3.7 {ripple a tenth of the step, starting with it} -body {
    lassign [step_wave 250e-9 10e-9 0.15 0.15 25e-9 0.015] times values
    set onset {}
    foreach value $values time $times {
        lappend onset [expr {$time < 10e-9 ? [lindex $values 0] : $value}]
    }
    near [kited::wave::rise $times $onset $carrier_period 10e-9] \
        [expr {25e-9 * log(9.0)}] $carrier_period
} -result ok

# A ramp from 0 to 1 over 10 ns reads 8 ns, and a linear fall read as
# a rise must fail in either order of the edge levels.
test rise-3.4 {linear ramp, 10 to 90 % is 80 % of the ramp} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$i * 10e-12}]
        lappend times $time
        lappend values [expr {min(1.0, max(0.0, ($time - 5e-9) / 10e-9))}]
    }
    near_relative [kited::wave::rise $times $values $carrier_period 5e-9] 8e-9 0.05
} -result ok

test rise-3.5 {linear fall} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$i * 10e-12}]
        lappend times $time
        lappend values [expr {1.0 - min(1.0, max(0.0, ($time - 5e-9) / 10e-9))}]
    }
    kited::wave::rise $times $values $carrier_period 5e-9
} -returnCodes error -match glob -result {*step is downward*}

#-----------------------------------------------------------------------
# Settling of the zero-input level after enable
#-----------------------------------------------------------------------

# Wake from a parked output at 0 V: first-order rise to 150 mV with a
# 0.2 us time constant, enabled at 0.2 us, read to 1 %.
test settle-3.1 {wake to 1 % of 150 mV in tau ln 100} -body {
    lassign [exponential 6.2e-6 5e-9 0.2e-6 0.15 0.2e-6] times values
    near_relative [kited::wave::settle $times $values 0.2e-6 0.15 0.01] \
        [expr {0.2e-6 * log(100.0)}] 0.005
} -result ok

test settle-3.2 {overshoot decays through the upper edge} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set time [expr {$i * 10e-9}]
        lappend times $time
        set value 0.0
        if {$time > 1e-6} {
            set value [expr {0.15 * (1.0 + 0.5 * exp(-($time - 1e-6) / 1e-6))}]
        }
        lappend values $value
    }
    near_relative [kited::wave::settle $times $values 1e-6 0.15 0.01] \
        [expr {1e-6 * log(50.0)}] 0.005
} -result ok

test settle-3.3 {undershoot decays through the lower edge} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set time [expr {$i * 10e-9}]
        lappend times $time
        set value 0.3
        if {$time > 1e-6} {
            set value [expr {0.15 * (1.0 - 0.5 * exp(-($time - 1e-6) / 1e-6))}]
        }
        lappend values $value
    }
    near_relative [kited::wave::settle $times $values 1e-6 0.15 0.01] \
        [expr {1e-6 * log(50.0)}] 0.005
} -result ok

test settle-3.4 {settled level taken from the wrong run ends outside} -body {
    lassign [exponential 6.2e-6 5e-9 0.2e-6 0.15 0.2e-6] times values
    kited::wave::settle $times $values 0.2e-6 0.16 0.01
} -returnCodes error -match glob -result {*ends outside the band*}

#-----------------------------------------------------------------------
# Waveform file
#-----------------------------------------------------------------------

proc table_file {name text} {
    return [makeFile $text $name [temporaryDirectory]]
}

test table-1.1 {two columns as wrdata writes them} -body {
    set path [table_file good.dat \
        " 0.000000e+00  1.500000e-01 \n 1.000000e-09  1.510000e-01 \n 3.000000e-09  1.530000e-01 "]
    kited::wave::read_table $path
} -result {{0.0 1e-9 3e-9} {0.15 0.151 0.153}}

test table-1.2 {repeated time keeps the later value} -body {
    set path [table_file repeat.dat "0 0.1\n1e-9 0.2\n1e-9 0.25\n2e-9 0.3\n"]
    kited::wave::read_table $path
} -result {{0.0 1e-9 2e-9} {0.1 0.25 0.3}}

test table-2.1 {missing file} -body {
    kited::wave::read_table [file join [temporaryDirectory] no_such.dat]
} -returnCodes error -match glob -result {*no_such.dat is missing or unreadable*}

test table-2.2 {empty file} -body {
    kited::wave::read_table [table_file empty.dat ""]
} -returnCodes error -match glob -result {*holds 0 points, at least 3 needed*}

test table-2.3 {header line} -body {
    kited::wave::read_table [table_file header.dat "time v(vout)\n0 0.1\n1e-9 0.2\n2e-9 0.3\n"]
} -returnCodes error -match glob -result {*time on line 1 is not a number*}

test table-2.4 {three columns} -body {
    kited::wave::read_table [table_file wide.dat "0 0.1 0\n1e-9 0.2 1e-9\n2e-9 0.3 2e-9\n"]
} -returnCodes error -match glob -result {*line 1 does not hold two columns*}

test table-2.5 {truncated last line} -body {
    kited::wave::read_table [table_file cut.dat "0 0.1\n1e-9 0.2\n2e-9 0.3\n3e-9\n"]
} -returnCodes error -match glob -result {*line 4 does not hold two columns*}

test table-2.6 {garbled value} -body {
    kited::wave::read_table [table_file nan.dat "0 0.1\n1e-9 nan\n2e-9 0.3\n"]
} -returnCodes error -match glob -result {*value on line 2 is not a finite number*}

test table-2.7 {times running backwards} -body {
    kited::wave::read_table [table_file back.dat "0 0.1\n2e-9 0.2\n1e-9 0.3\n"]
} -returnCodes error -match glob -result {*not strictly increasing at element 2*}

test table-2.8 {unbalanced brace} -body {
    kited::wave::read_table [table_file brace.dat "0 0.1\n1e-9 \{0.2\n2e-9 0.3\n"]
} -returnCodes error -match glob -result {*line 2 does not hold two columns*}

test table-2.9 {empty name} -body {
    kited::wave::read_table ""
} -returnCodes error -match glob -result {*file name is empty*}

#-----------------------------------------------------------------------
# Excursion from the final level
#-----------------------------------------------------------------------

test excursion-1.1 {slow tail under ripple, read on the smoothed wave} -body {
    lassign [step_wave 400e-9 10e-9 0.15 0.2 100e-9 0.05] times values
    set high [expr {0.15 + 0.2 * (1.0 - exp(-390e-9 / 100e-9))}]
    set expected [expr {0.2 * (exp(-340e-9 / 100e-9) - exp(-390e-9 / 100e-9))}]
    near_relative [kited::wave::excursion $times $values $carrier_period 350e-9 $high] \
        $expected 0.05
} -result ok

test excursion-1.2 {undershoot counts as much as overshoot} -body {
    set up   [kited::wave::excursion {0 1 2 3 4} {1.0 1.0 1.02 1.0 1.0} 0.5 1 1.0]
    set down [kited::wave::excursion {0 1 2 3 4} {1.0 1.0 0.98 1.0 1.0} 0.5 1 1.0]
    list [near $up $down 1e-12] [expr {$up > 0.005}]
} -result {ok 1}

test excursion-1.3 {flat wave has none} -body {
    kited::wave::excursion {0 1 2 3 4} {0.5 0.5 0.5 0.5 0.5} 1 2 0.5
} -result 0.0

test excursion-2.1 {t_from outside the record} -body {
    kited::wave::excursion {0 1 2 3} {0 1 1 1} 1 5 1
} -returnCodes error -match glob -result {*t_from 5.0 lies outside the record*}

test excursion-2.2 {garbled level} -body {
    kited::wave::excursion {0 1 2 3} {0 1 1 1} 1 1 high
} -returnCodes error -match glob -result {*level is not a number*}

test excursion-2.3 {truncated values} -body {
    kited::wave::excursion {0 1 2 3} {0 1 1} 1 1 1
} -returnCodes error -match glob -result {*times has 4 points but values has 3*}

cleanupTests
