#=======================================================================
# records.test  Measures and log reading of the RF records
#=======================================================================
package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require kited
source [file join $here measure.tcl]
source [file join $here summary.tcl]

proc near {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "got $actual, expected $expected +/- $tolerance"
}

#-----------------------------------------------------------------------
# Synthetic waves
#-----------------------------------------------------------------------

set pi [expr {acos(-1.0)}]
set period [expr {1.0 / 2.44e9}]

# base, a first-order move by step from t_step with tau, and carrier
# ripple, every dt from 0 to t_end
proc wave {t_end dt base step t_step tau ripple} {
    set times {}
    set values {}
    set count [expr {int(round($t_end / $dt))}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $dt}]
        set value $base
        if {$time > $t_step} {
            set value [expr {$value + $step * (1.0 - exp(-($time - $t_step) / $tau))}]
        }
        lappend times $time
        lappend values [expr {$value + $ripple * sin(2.0 * $::pi * 2.44e9 * $time)}]
    }
    return [list $times $values]
}

# A dip to base - dip at t_dip and a rise to base + rise at t_rise,
# each a triangle 2 ns wide, on a flat base sampled every 0.1 ns
proc bumps {base dip t_dip rise t_rise} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set time [expr {$i * 0.1e-9}]
        set value $base
        set value [expr {$value - $dip * max(0.0, 1.0 - abs($time - $t_dip) / 1e-9)}]
        set value [expr {$value + $rise * max(0.0, 1.0 - abs($time - $t_rise) / 1e-9)}]
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

#-----------------------------------------------------------------------
# Levels
#-----------------------------------------------------------------------

test zero_level-1.1 {the mean of the window before the carrier, not after it} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend values [expr {$i <= 200 ? 0.150 : 0.300}]
    }
    list [near [records::zero_level $times $values 100e-9 200e-9] 0.150 1e-9] \
        [near [records::zero_level $times $values 250e-9 350e-9] 0.300 1e-9]
} -result {ok ok}

test zero_level-1.2 {a window outside the wave fails} -body {
    records::zero_level {0 1e-9 2e-9} {0.1 0.1 0.1} 1e-9 5e-9
} -returnCodes error -match glob -result *

test level-1.1 {ripple over whole periods cancels} -body {
    lassign [wave 100e-9 5e-12 0.15 0 1 1 0.02] times values
    near [records::level $times $values 80e-9] 0.15 1e-6
} -result ok

test level-1.2 {the window is 20 periods ending at t_end} -body {
    set times  {0 100e-9}
    set values {0 100e-3}
    # on a ramp of 1 mV/ns the mean lags t_end by half the window
    near [records::level $times $values 90e-9] [expr {90e-3 - 0.5 * 20e6 * $period}] 1e-9
} -result ok

test level-1.3 {a count of 10 halves the lag} -body {
    set times  {0 100e-9}
    set values {0 100e-3}
    near [records::level $times $values 90e-9 10] [expr {90e-3 - 0.5 * 10e6 * $period}] 1e-9
} -result ok

test level-2.1 {window before the record} -body {
    records::level {0 1e-9 2e-9} {0 1 2} 5e-9
} -returnCodes error -match glob -result {*lies outside the record*}

test level-2.2 {garbled value} -body {
    records::level {0 1e-8 2e-8} {0 x 2} 2e-8
} -returnCodes error -match glob -result {*not a number*}

#-----------------------------------------------------------------------
# dB and band
#-----------------------------------------------------------------------

test db-1.1 {twice the output is 3 dB} -body {
    near [records::db 0.2 0.1] 3.0103 1e-4
} -result ok

test db-1.2 {half the output is -3 dB} -body {
    near [records::db 0.05 0.1] -3.0103 1e-4
} -result ok

test db-2.1 {output at or below zero} -body {
    records::db -0.01 0.1
} -returnCodes error -match glob -result {*output -0.01 is not above the zero level*}

test db-2.2 {reference at zero} -body {
    records::db 0.1 0
} -returnCodes error -match glob -result {*reference 0.0 is not above the zero level*}

test db-2.3 {empty figure} -body {
    records::db {} 0.1
} -returnCodes error -match glob -result {*above is empty*}

test band-1.1 {0.1 dB either side of 100 mV above 150 mV} -body {
    lassign [records::band 0.15 0.25 0.1] low high
    list [near $low [expr {0.15 + 0.1 / pow(10, 0.01)}] 1e-12] \
         [near $high [expr {0.15 + 0.1 * pow(10, 0.01)}] 1e-12]
} -result {ok ok}

test band-1.2 {the band is 2.3% of the output above zero} -body {
    lassign [records::band 0.15 0.25 0.1] low high
    list [near [expr {($high - 0.25) / 0.1}] 0.0233 1e-4] \
         [near [expr {(0.25 - $low) / 0.1}] 0.0228 1e-4]
} -result {ok ok}

test band-2.1 {level at the zero level} -body {
    records::band 0.15 0.15 0.1
} -returnCodes error -match glob -result {*not above the zero level*}

test band-2.2 {negative width} -body {
    records::band 0.15 0.25 -0.1
} -returnCodes error -match glob -result {*limit_db must be positive*}

#-----------------------------------------------------------------------
# Settling
#-----------------------------------------------------------------------

test settle-1.1 {rise into 2% takes ln 50 time constants} -body {
    lassign [wave 10e-6 1e-9 0 1 1e-6 1e-6 0] times values
    set result [records::settle $times $values 1e-6 0.98 1.02]
    list [dict get $result inside] [near [dict get $result time] [expr {1e-6 * log(50)}] 2e-9]
} -result {1 ok}

test settle-1.2 {fall from above into the same band} -body {
    lassign [wave 10e-6 1e-9 2 -1 1e-6 0.5e-6 0] times values
    set result [records::settle $times $values 1e-6 0.98 1.02]
    list [dict get $result inside] [near [dict get $result time] [expr {0.5e-6 * log(50)}] 2e-9]
} -result {1 ok}

test settle-1.3 {time counts from t_start} -body {
    lassign [wave 10e-6 1e-9 0 1 1e-6 1e-6 0] times values
    set result [records::settle $times $values 2e-6 0.98 1.02]
    near [dict get $result time] [expr {1e-6 * log(50) - 1e-6}] 2e-9
} -result ok

test settle-1.4 {inside from the start} -body {
    records::settle {0 1 2 3} {1 1.01 0.99 1} 0 0.98 1.02
} -result {time 0.0 inside 1}

test settle-1.5 {a late glitch sets the time} -body {
    records::settle {0 1 2 3 4 5} {1 1 1 1.5 1 1} 0 0.98 1.02
} -result {time 3.96 inside 1}

test settle-1.6 {stuck outside the band to the end} -body {
    records::settle {0 1 2 3} {0.5 0.6 0.6 0.6} 1 0.98 1.02
} -result {time 2.0 inside 0}

test settle-1.7 {leaves the band on the last sample} -body {
    records::settle {0 1 2 3} {1 1 1 0.9} 0 0.98 1.02
} -result {time 3.0 inside 0}

test settle-2.1 {empty band} -body {
    records::settle {0 1 2} {1 1 1} 0 1.02 0.98
} -returnCodes error -match glob -result {*band 1.02 to 0.98 is empty*}

test settle-2.2 {start beyond the record} -body {
    records::settle {0 1 2} {1 1 1} 3 0.98 1.02
} -returnCodes error -match glob -result {*t_start 3.0 lies outside the record*}

test settle-2.3 {truncated values} -body {
    records::settle {0 1 2} {1 1} 0 0.98 1.02
} -returnCodes error -match glob -result {*times has 3 points but values has 2*}

#-----------------------------------------------------------------------
# Excursion
#-----------------------------------------------------------------------

test extreme-1.1 {a dip larger than a later rise} -body {
    lassign [bumps 0.2 3e-3 20e-9 2e-3 60e-9] times values
    lassign [records::extreme $times $values 0 100e-9 0.2] deviation at
    list [near $deviation -3e-3 1e-12] [near $at 20e-9 1e-15]
} -result {ok ok}

test extreme-1.2 {a rise larger than an earlier dip} -body {
    lassign [bumps 0.2 2e-3 20e-9 3e-3 60e-9] times values
    lassign [records::extreme $times $values 0 100e-9 0.2] deviation at
    list [near $deviation 3e-3 1e-12] [near $at 60e-9 1e-15]
} -result {ok ok}

test extreme-1.3 {a rise larger than a later dip} -body {
    lassign [bumps 0.2 2e-3 60e-9 3e-3 20e-9] times values
    lassign [records::extreme $times $values 0 100e-9 0.2] deviation at
    list [near $deviation 3e-3 1e-12] [near $at 20e-9 1e-15]
} -result {ok ok}

test extreme-1.4 {the window ends at t_to} -body {
    lassign [bumps 0.2 2e-3 20e-9 3e-3 60e-9] times values
    lassign [records::extreme $times $values 0 40e-9 0.2] deviation at
    near $deviation -2e-3 1e-12
} -result ok

test extreme-1.5 {deviation from the level, not from zero} -body {
    lassign [bumps 0.2 2e-3 20e-9 0 60e-9] times values
    lassign [records::extreme $times $values 0 100e-9 0.199] deviation at
    near $deviation 1e-3 1e-12
} -result ok

test extreme-2.1 {window given backwards} -body {
    records::extreme {0 1 2} {0 1 2} 2 1 0
} -returnCodes error -match glob -result {*t_to (1.0) must be later than t_from (2.0)*}

test extreme-2.2 {garbled time} -body {
    records::extreme {0 1 y} {0 1 2} 0 1 0
} -returnCodes error -match glob -result {*not a number*}

test lowest-1.1 {a dip below the base} -body {
    lassign [bumps 0.2 3e-3 20e-9 5e-3 60e-9] times values
    lassign [records::lowest $times $values 0 100e-9] value at
    list [near $value 0.197 1e-12] [near $at 20e-9 1e-15]
} -result {ok ok}

test lowest-1.2 {a fall that ends inside the window} -body {
    lassign [wave 10e-6 1e-9 1 -0.5 1e-6 1e-6 0] times values
    lassign [records::lowest $times $values 0.5e-6 3e-6] value at
    list [near $value [expr {1 - 0.5 * (1 - exp(-2))}] 1e-9] [near $at 3e-6 1e-15]
} -result {ok ok}

test lowest-1.3 {a dip before t_from does not count} -body {
    lassign [bumps 0.2 2e-3 20e-9 0 60e-9] times values
    lassign [records::lowest $times $values 30e-9 100e-9] value at
    near $value 0.2 1e-12
} -result ok

test lowest-2.1 {window given backwards} -body {
    records::lowest {0 1 2} {0 1 2} 2 1
} -returnCodes error -match glob -result {*t_to (1.0) must be later than t_from (2.0)*}

test lowest-2.2 {garbled value} -body {
    records::lowest {0 1 2} {0 - 2} 0 2
} -returnCodes error -match glob -result {*not a number*}

test slice-1.1 {the part covers both times} -body {
    records::slice {0 1 2 3 4 5} {10 11 12 13 14 15} 1.5 3.5
} -result {{1 2 3 4} {11 12 13 14}}

test slice-1.2 {times on samples} -body {
    records::slice {0 1 2 3 4 5} {10 11 12 13 14 15} 1 3
} -result {{1 2 3} {11 12 13}}

test slice-2.1 {lists of two lengths} -body {
    records::slice {0 1 2 3} {10 11 12} 1 2
} -returnCodes error -match glob -result {*times has 4 points but values has 3*}

test slice-2.2 {part beyond the record} -body {
    records::slice {0 1 2 3} {10 11 12 13} 1 5
} -returnCodes error -match glob -result {*t_to 5.0 lies outside the record*}

#-----------------------------------------------------------------------
# Log reading
#-----------------------------------------------------------------------

# A log of each record with every figure the table needs, all met
proc log_text {bench {extra {}}} {
    set lines {}
    switch -- $bench {
        avg_agree {
            set figures {z 9 s 6 zero_mv 145.3 above_mv 200.1 drop_excursion_mv -0.2
                drift_uv 12 drift_uv_limit 50 drift_uv_met 1
                agree_mv 0.02 agree_mv_limit 0.5 agree_mv_met 1 met 1}
        }
        avg_switch {
            set figures {z 9 s 6 zero_mv 145.3 above_mv 97.7 avg_less_fast_db 0.001
                raise_excursion_mv 0.5 drop_excursion_mv -0.4
                precharge_lag_mv -45 precharge_db 0.001 precharge_db_limit 0.01 precharge_db_met 1
                fast_drift_db 0.001 fast_drift_db_limit 0.01 fast_drift_db_met 1
                avg_drift_db 0.002 avg_drift_db_limit 0.01 avg_drift_db_met 1
                raise_settled 1 raise_settle_us 0.3 raise_settle_us_limit 5 raise_settle_us_met 1
                drop_settled 1 drop_settle_us 0.05 drop_settle_us_limit 1 drop_settle_us_met 1
                return_db 0.01 return_db_limit 0.1 return_db_met 1 met 1}
        }
        pa_overload {
            set figures {z 9 s 6 zero_mv 145.3 reference_zero_mv 145.3
                reference_above_mv 97.7 overload_db 7.5 end_db 0.01
                recover_settled 1 recover_us 0.4 recover_dip_mv -12.1
                load_peak_mv 600 vgb_shift_mv 1.5
                recover_db 0.05 recover_db_limit 0.2 recover_db_met 1 met 1}
        }
    }
    set figures [dict merge $figures $extra]
    foreach {name value} $figures {
        lappend lines "$name = $value"
    }
    lappend lines "$bench: run and read back in 2400 s"
    lappend lines "source = extracted kited_core, other cells schematic"
    return [join $lines "\n"]
}

proc logs {{bench {}} {extra {}}} {
    set logs [dict create]
    foreach name {avg_agree avg_switch pa_overload} {
        set more [expr {$name eq $bench ? $extra : {}}]
        dict set logs $name [summary::parse [log_text $name $more] "$name log"]
    }
    return $logs
}

test parse-1.1 {figures, netlist and run time} -body {
    set figures [summary::parse "x: 1.5 us simulated after 3 s\nagree_mv = -0.012\nsource = extracted kited_core, other cells schematic\nagree: run and read back in 61 s" log]
    list [dict get $figures agree_mv] [dict get $figures source] [dict get $figures run_seconds]
} -result {-0.012 {extracted kited_core, other cells schematic} 61}

test parse-2.1 {figure that is not a number} -body {
    summary::parse "agree_mv = 1.2.3\nx: run and read back in 5 s" log
} -returnCodes error -match glob -result {*agree_mv is not a number*}

test parse-2.2 {figure printed twice} -body {
    summary::parse "agree_mv = 1\nagree_mv = 2\nx: run and read back in 5 s" log
} -returnCodes error -match glob -result {*agree_mv is printed twice*}

test parse-2.3 {no run time} -body {
    summary::parse "agree_mv = 1" log
} -returnCodes error -match glob -result {*no run time line*}

test parse-2.4 {empty figure} -body {
    summary::parse "agree_mv = \nx: run and read back in 5 s" log
} -returnCodes error -match glob -result {*agree_mv is not a number*}

test table-1.1 {all met} -body {
    lassign [summary::table [logs]] table missed
    list [llength $table] $missed [lsort -unique [lmap row $table {lindex $row 4}]]
} -result {19 {} {met printed}}

test table-1.2 {a missed row is kept and named} -body {
    lassign [summary::table [logs avg_agree {agree_mv 0.7 agree_mv_met 0 met 0}]] table missed
    set row [lsearch -inline -index 1 $table {Averaging level less*}]
    list $missed [lrange $row 2 4]
} -result {{{avg_agree agree_mv}} {{within 0.5} +0.700 missed}}

test table-1.3 {settling that never ends is said so} -body {
    lassign [summary::table [logs avg_switch {raise_settled 0 raise_settle_us 7.0 raise_settle_us_met 0 met 0}]] table missed
    set row [lsearch -inline -index 1 $table {Settling into 0.1 dB of the averaging level after*}]
    list $missed [lrange $row 2 4]
} -result {{{avg_switch raise_settle_us}} {{5 max} {not settled in 7.00} missed}}

test table-2.1 {missing figure} -body {
    set logs [logs]
    dict unset logs pa_overload recover_db
    summary::table $logs
} -returnCodes error -match glob -result {*pa_overload log: no recover_db in the log*}

test table-2.2 {missing limit} -body {
    set logs [logs]
    dict unset logs avg_agree agree_mv_limit
    summary::table $logs
} -returnCodes error -match glob -result {*no agree_mv_limit*}

test table-2.3 {met line against a missed row} -body {
    summary::table [logs avg_agree {agree_mv_met 0}]
} -returnCodes error -match glob -result {*met = 1 disagrees with 1 missed rows*}

test table-2.4 {garbled flag} -body {
    summary::table [logs avg_switch {return_db_met 2}]
} -returnCodes error -match glob -result {*return_db_met is 2, 0 or 1 expected*}

test table-2.5 {missing record} -body {
    set logs [logs]
    dict unset logs avg_switch
    summary::table $logs
} -returnCodes error -match glob -result {*no log of avg_switch*}

test document-1.1 {first line and netlist} -body {
    lassign [summary::document [logs]] text missed
    set lines [split $text "\n"]
    list [string match {.. Generated by make records*Do not edit by hand.} [lindex $lines 0]] \
        [string match "*netlists are the extracted kited_core and the other cells' schematics*" \
            [string map {"\n" " "} $text]] \
        $missed
} -result {1 1 {}}

test document-2.1 {schematic netlist} -body {
    set logs [logs]
    foreach bench {avg_agree avg_switch pa_overload} {
        dict set logs $bench source "schematic of every cell"
    }
    summary::document $logs
} -returnCodes error -match glob -result {*not on the extracted core*}

test document-2.2 {codes that differ between records} -body {
    summary::document [logs pa_overload {s 7}]
} -returnCodes error -match glob -result {*pa_overload used s = 7*}

#-----------------------------------------------------------------------
# Summary
#-----------------------------------------------------------------------
# Run alone (make records) the file prints its own count and exit code;
# sourced by tests/all.tcl it leaves both to that runner.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    cleanupTests
    return
}
set failed $::tcltest::numTests(Failed)
set total  $::tcltest::numTests(Total)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "[expr {$total - $failed - $skipped}] passed, [expr {$failed + $skipped}] failed"
exit [expr {$failed + $skipped > 0 ? 1 : 0}]
