#=======================================================================
# fit.test  Square-law fit checks
#=======================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

#-----------------------------------------------------------------------
# Synthetic square law
#-----------------------------------------------------------------------

# Outputs in volts for an intercept and per-point dB deviations
proc square_law {powers intercept deviations} {
    set outputs {}
    foreach power $powers deviation $deviations {
        lappend outputs [expr {pow(10.0, ($power + $intercept + $deviation) / 10.0)}]
    }
    return $outputs
}

proc fit_summary {powers intercept deviations} {
    set fit [kited::fit::squarelaw $powers [square_law $powers $intercept $deviations]]
    set index [dict get $fit worst_index]
    return [list \
        [near [dict get $fit intercept_db] $intercept 1e-9] \
        [near [dict get $fit error_db] 0.3 1e-6] \
        $index \
        [near [lindex [dict get $fit deviations] $index] \
            [lindex $deviations $index] 1e-6]]
}

set powers4 {-30 -20 -10 0}
set powers3 {-25 -15 -5}

#-----------------------------------------------------------------------
# Known answers
#-----------------------------------------------------------------------

test fit-1.1 {exact square law gives its intercept and no error} -body {
    set fit [kited::fit::squarelaw $powers4 [square_law $powers4 -20.0 {0 0 0 0}]]
    list [near [dict get $fit intercept_db] -20.0 1e-9] \
        [near [dict get $fit error_db] 0.0 1e-9]
} -result {ok ok}

test fit-1.2 {a voltage law is far from unit slope} -body {
    set outputs {}
    foreach power $powers4 {
        lappend outputs [expr {pow(10.0, ($power - 20.0) / 20.0)}]
    }
    set fit [kited::fit::squarelaw $powers4 $outputs]
    list [near [dict get $fit error_db] 7.5 1e-9] [dict get $fit worst_index]
} -result {ok 0}

test fit-1.3 {positive 0.3 dB bump at the first point} -body {
    fit_summary $powers4 -20.0 {0.3 -0.1 -0.1 -0.1}
} -result {ok ok 0 ok}

test fit-1.4 {negative 0.3 dB bump at the last point} -body {
    fit_summary $powers4 -20.0 {0.1 0.1 0.1 -0.3}
} -result {ok ok 3 ok}

test fit-1.5 {positive bump at the last point} -body {
    fit_summary $powers4 -35.0 {-0.1 -0.1 -0.1 0.3}
} -result {ok ok 3 ok}

test fit-1.6 {larger negative deviation wins over a positive one} -body {
    fit_summary $powers3 -20.0 {0.25 -0.3 0.05}
} -result {ok ok 1 ok}

test fit-1.7 {larger positive deviation wins over a negative one} -body {
    fit_summary $powers3 -20.0 {-0.25 0.3 -0.05}
} -result {ok ok 1 ok}

test fit-1.8 {larger negative deviation first} -body {
    fit_summary $powers3 -20.0 {-0.3 0.25 0.05}
} -result {ok ok 0 ok}

test fit-1.9 {larger negative deviation last} -body {
    fit_summary $powers3 -20.0 {0.05 0.25 -0.3}
} -result {ok ok 2 ok}

test fit-1.10 {two points are enough} -body {
    set fit [kited::fit::squarelaw {-10 0} [square_law {-10 0} -20.0 {0.2 -0.2}]]
    list [near [dict get $fit intercept_db] -20.0 1e-9] \
        [near [dict get $fit error_db] 0.2 1e-9] \
        [llength [dict get $fit deviations]]
} -result {ok ok 2}

#-----------------------------------------------------------------------
# Bad input
#-----------------------------------------------------------------------

test fit-2.1 {missing argument} -body {
    kited::fit::squarelaw {-10 0}
} -returnCodes error -match glob -result {wrong # args*}

test fit-2.2 {empty powers} -body {
    kited::fit::squarelaw {} {0.01 0.1}
} -returnCodes error -match glob -result {*powers_dbm is empty*}

test fit-2.3 {empty outputs} -body {
    kited::fit::squarelaw {-10 0} {}
} -returnCodes error -match glob -result {*outputs_v is empty*}

test fit-2.4 {single point} -body {
    kited::fit::squarelaw {-10} {0.01}
} -returnCodes error -match glob -result {*at least 2*}

test fit-2.5 {truncated outputs} -body {
    kited::fit::squarelaw {-30 -20 -10} {0.001 0.01}
} -returnCodes error -match glob -result {*powers_dbm has 3 points but outputs_v has 2*}

test fit-2.6 {garbled power 1.2.3} -body {
    kited::fit::squarelaw {-20 1.2.3} {0.001 0.01}
} -returnCodes error -match glob -result {*powers_dbm element 1 is not a number*}

test fit-2.7 {garbled output nan} -body {
    kited::fit::squarelaw {-20 -10} {nan 0.01}
} -returnCodes error -match glob -result {*outputs_v element 0 is not a finite number*}

test fit-2.8 {garbled output abc} -body {
    kited::fit::squarelaw {-20 -10} {0.001 abc}
} -returnCodes error -match glob -result {*outputs_v element 1 is not a number*}

test fit-2.9 {zero output has no log} -body {
    kited::fit::squarelaw {-20 -10} {0.001 0}
} -returnCodes error -match glob -result {*outputs_v element 1 must be above zero*}

test fit-2.10 {negative output has no log} -body {
    kited::fit::squarelaw {-20 -10} {-0.001 0.01}
} -returnCodes error -match glob -result {*outputs_v element 0 must be above zero*}

test fit-2.11 {infinite output} -body {
    kited::fit::squarelaw {-20 -10} {0.001 Inf}
} -returnCodes error -match glob -result {*outputs_v element 1 is not a finite number*}

#-----------------------------------------------------------------------
# Smallest step
#-----------------------------------------------------------------------

test step-1.1 {smallest rise first} -body {
    set result [kited::fit::min_step {0.150 0.152 0.160 0.175 0.200}]
    list [near [dict get $result step_v] 0.002 1e-12] [dict get $result index]
} -result {ok 0}

test step-1.2 {smallest rise last} -body {
    set result [kited::fit::min_step {0.150 0.160 0.175 0.200 0.2015}]
    list [near [dict get $result step_v] 0.0015 1e-12] [dict get $result index]
} -result {ok 3}

test step-1.3 {a fall is negative and wins} -body {
    set result [kited::fit::min_step {0.150 0.160 0.155 0.175}]
    list [near [dict get $result step_v] -0.005 1e-12] [dict get $result index]
} -result {ok 1}

test step-1.4 {exact ties go to the lower index} -body {
    dict get [kited::fit::min_step {0.125 0.25 0.375 0.5}] index
} -result 0

test step-1.5 {order matters, reversed sweep falls} -body {
    near [dict get [kited::fit::min_step {0.200 0.175 0.160 0.150}] step_v] -0.025 1e-12
} -result ok

test step-2.1 {single level} -body {
    kited::fit::min_step {0.15}
} -returnCodes error -match glob -result {*at least 2*}

test step-2.2 {garbled level} -body {
    kited::fit::min_step {0.15 0.1x6}
} -returnCodes error -match glob -result {*outputs_v element 1 is not a number*}

test step-2.3 {empty levels} -body {
    kited::fit::min_step {}
} -returnCodes error -match glob -result {*outputs_v is empty*}

#-----------------------------------------------------------------------
# Power read back from the stored trim values
#-----------------------------------------------------------------------

test hold-1.1 {output at V0 + S8 reads the reference power} -body {
    near [kited::fit::hold 0.250 0.150 0.100] 0.0 1e-12
} -result ok

test hold-1.2 {twice the swing reads +3.01 dB, not 6.02 or -3.01} -body {
    near [kited::fit::hold 0.350 0.150 0.100] [expr {10.0 * log10(2.0)}] 1e-9
} -result ok

test hold-1.3 {half the swing reads -3.01 dB} -body {
    near [kited::fit::hold 0.200 0.150 0.100] [expr {-10.0 * log10(2.0)}] 1e-9
} -result ok

# A part whose zero falls 20 mV and whose gain falls 1.5 dB: the stored
# values give 150 mV + 100 mV at 27 C, the corner gives 130 mV + 70.8 mV.
test hold-1.4 {zero drift counts against the hold} -body {
    set vout [expr {0.130 + 0.100 * pow(10.0, -0.15)}]
    near [kited::fit::hold $vout 0.150 0.100] -2.9 0.05
} -result ok

test hold-1.5 {zero rise reads high} -body {
    near [kited::fit::hold 0.260 0.160 0.090] [expr {10.0 * log10(0.100 / 0.090)}] 1e-9
} -result ok

test hold-2.1 {output at the stored zero has no power} -body {
    kited::fit::hold 0.150 0.150 0.100
} -returnCodes error -match glob -result {*not above the stored zero level*}

test hold-2.2 {output below the stored zero} -body {
    kited::fit::hold 0.140 0.150 0.100
} -returnCodes error -match glob -result {*not above the stored zero level*}

test hold-2.3 {zero stored swing} -body {
    kited::fit::hold 0.250 0.150 0
} -returnCodes error -match glob -result {*s8_v must be positive*}

test hold-2.4 {negative stored swing} -body {
    kited::fit::hold 0.250 0.150 -0.1
} -returnCodes error -match glob -result {*s8_v must be positive*}

test hold-2.5 {garbled output} -body {
    kited::fit::hold 0.25V 0.150 0.100
} -returnCodes error -match glob -result {*vout_v is not a number*}

test hold-2.6 {missing zero level} -body {
    kited::fit::hold 0.250 {} 0.100
} -returnCodes error -match glob -result {*v0_v is empty*}

test hold-2.7 {missing argument} -body {
    kited::fit::hold 0.250 0.150
} -returnCodes error -match glob -result {wrong # args*}

#-----------------------------------------------------------------------
# Read-back error over the range
#-----------------------------------------------------------------------

# Outputs of a square-law part with zero v0 and swing s8 at -8 dBm,
# whose zero has drifted by dv and whose swing has moved by ds_db
proc part_outputs {powers v0 s8 dv ds_db} {
    lmap power $powers {
        expr {$v0 + $dv + $s8 * pow(10.0, ($power + 8.0 + $ds_db) / 10.0)}
    }
}

test readback-1.1 {a part that has not moved reads 0 dB at every level} -body {
    set powers {-20 -14 -8 -5}
    set fit [kited::fit::readback $powers [part_outputs $powers 0.15 0.1 0 0] 0.15 0.1 -8]
    list [near [dict get $fit worst_db] 0.0 1e-9] \
        {*}[lmap e [dict get $fit errors] {near $e 0.0 1e-9}]
} -result {ok ok ok ok ok}

test readback-1.2 {a swing 3.01 dB low reads -3.01 dB everywhere, not +3.01 or -6.02} -body {
    set powers {-14 -8 -5}
    set fit [kited::fit::readback $powers [part_outputs $powers 0.15 0.1 0 -3.0103] 0.15 0.1 -8]
    lmap e [dict get $fit errors] {near $e -3.0103 1e-3}
} -result {ok ok ok}

# A zero drift of +2 mV reads most at the bottom: 6.31 mV above zero at
# -20 dBm reads 10 log10(8.31/6.31) = +1.196 dB, 199.5 mV at -5 dBm
# +0.0433 dB.
test readback-1.3 {zero drift weighs most at the lowest level} -body {
    set powers {-20 -5}
    set fit [kited::fit::readback $powers [part_outputs $powers 0.15 0.1 0.002 0] 0.15 0.1 -8]
    list [near [lindex [dict get $fit errors] 0] 1.196 1e-3] \
        [near [lindex [dict get $fit errors] 1] 0.0433 1e-3] \
        [near [dict get $fit worst_db] 1.196 1e-3] [dict get $fit worst_power]
} -result {ok ok ok -20}

test readback-1.4 {the reference power moves every reading by its change} -body {
    set powers {-14 -8}
    set outputs [part_outputs $powers 0.15 0.1 0 0]
    set fit [kited::fit::readback [lmap p $powers {expr {$p + 15}}] $outputs 0.15 0.1 7]
    lmap e [dict get $fit errors] {near $e 0.0 1e-9}
} -result {ok ok}

# Worst pick of largest size with its sign, in both orders
test readback-2.1 {negative worst is picked over a smaller positive, listed first} -body {
    set fit [kited::fit::readback {-14 -8} \
        [list [expr {0.15 + 0.1 * pow(10.0, (-6 - 1.5) / 10.0)}] \
              [expr {0.15 + 0.1 * pow(10.0, 0.5 / 10.0)}]] 0.15 0.1 -8]
    list [near [dict get $fit worst_db] -1.5 1e-9] [dict get $fit worst_power]
} -result {ok -14}

test readback-2.2 {negative worst is picked over a smaller positive, listed last} -body {
    set fit [kited::fit::readback {-8 -14} \
        [list [expr {0.15 + 0.1 * pow(10.0, 0.5 / 10.0)}] \
              [expr {0.15 + 0.1 * pow(10.0, (-6 - 1.5) / 10.0)}]] 0.15 0.1 -8]
    list [near [dict get $fit worst_db] -1.5 1e-9] [dict get $fit worst_power]
} -result {ok -14}

test readback-2.3 {positive worst is picked over a smaller negative, both orders} -body {
    set a [expr {0.15 + 0.1 * pow(10.0, (-6 + 1.2) / 10.0)}]
    set b [expr {0.15 + 0.1 * pow(10.0, -0.4 / 10.0)}]
    set one [kited::fit::readback {-14 -8} [list $a $b] 0.15 0.1 -8]
    set two [kited::fit::readback {-8 -14} [list $b $a] 0.15 0.1 -8]
    list [near [dict get $one worst_db] 1.2 1e-9] [near [dict get $two worst_db] 1.2 1e-9]
} -result {ok ok}

test readback-3.1 {output below the stored zero fails at its level} -body {
    kited::fit::readback {-20 -8} {0.149 0.25} 0.15 0.1 -8
} -returnCodes error -match glob -result {*at -20 dBm*not above the stored zero level*}

test readback-3.2 {more outputs than powers} -body {
    kited::fit::readback {-14 -8} {0.17 0.25 0.3} 0.15 0.1 -8
} -returnCodes error -match glob -result {*powers_dbm has 2 points but outputs_v has 3*}

test readback-3.3 {garbled output} -body {
    kited::fit::readback {-14 -8} {0.17 0.25mV} 0.15 0.1 -8
} -returnCodes error -match glob -result {*outputs_v element 1 is not a number*}

test readback-3.4 {empty powers} -body {
    kited::fit::readback {} {} 0.15 0.1 -8
} -returnCodes error -match glob -result {*powers_dbm is empty*}

test readback-3.5 {missing reference power} -body {
    kited::fit::readback {-14 -8} {0.17 0.25} 0.15 0.1 {}
} -returnCodes error -match glob -result {*reference_dbm is empty*}

test readback-3.6 {zero stored swing} -body {
    kited::fit::readback {-14 -8} {0.17 0.25} 0.15 0 -8
} -returnCodes error -match glob -result {*s8_v must be positive*}

#-----------------------------------------------------------------------
# Buffer compression
#-----------------------------------------------------------------------

# A follower with gain 0.97 near zero and a given gain above 0.25 V, and
# offset 5 mV; levels are {output input} at 0.15, 0.175, 0.25, 0.35 V.
proc follower {gain_top} {
    set levels {}
    foreach input {0.150 0.175 0.250 0.350} {
        if {$input <= 0.25} {
            set output [expr {0.005 + 0.97 * $input}]
        } else {
            set output [expr {0.005 + 0.97 * 0.25 + $gain_top * ($input - 0.25)}]
        }
        lappend levels [list $output $input]
    }
    return $levels
}

test compression-1.1 {linear follower has no compression} -body {
    set result [kited::fit::compression {*}[follower 0.97]]
    list [near [dict get $result compression] 1.0 1e-9] \
        [near [dict get $result gain_low] 0.97 1e-9]
} -result {ok ok}

test compression-1.2 {gain falling to 0.95 at the top reads 0.95/0.97} -body {
    set result [kited::fit::compression {*}[follower 0.95]]
    near [dict get $result compression] [expr {0.95 / 0.97}] 1e-9
} -result ok

test compression-1.3 {half gain at the top reads half, not double} -body {
    set result [kited::fit::compression {*}[follower 0.485]]
    near [dict get $result compression] 0.5 1e-9
} -result ok

test compression-1.4 {expansion at the top reads above one} -body {
    set result [kited::fit::compression {*}[follower 1.0]]
    near [dict get $result compression] [expr {1.0 / 0.97}] 1e-9
} -result ok

test compression-2.1 {swapped middle and top levels are refused} -body {
    lassign [follower 0.95] zero low middle top
    kited::fit::compression $zero $low $top $middle
} -returnCodes error -match glob -result {*input does not rise from middle to top*}

test compression-2.2 {swapped zero and low levels are refused} -body {
    lassign [follower 0.95] zero low middle top
    kited::fit::compression $low $zero $middle $top
} -returnCodes error -match glob -result {*input does not rise from zero to low*}

test compression-2.3 {output falling at the bottom is refused} -body {
    kited::fit::compression {0.20 0.15} {0.19 0.175} {0.25 0.25} {0.35 0.35}
} -returnCodes error -match glob -result {*output does not rise from zero to low*}

test compression-2.4 {garbled reading} -body {
    kited::fit::compression {0.15 0.15} {0.17 abc} {0.25 0.25} {0.35 0.35}
} -returnCodes error -match glob -result {*low element 1 is not a number*}

test compression-2.5 {missing input of a level} -body {
    kited::fit::compression {0.15 0.15} {0.17} {0.25 0.25} {0.35 0.35}
} -returnCodes error -match glob -result {*low has 1 points, at least 2 needed*}

test compression-2.6 {extra value in a level} -body {
    kited::fit::compression {0.15 0.15 0.2} {0.17 0.175} {0.25 0.25} {0.35 0.35}
} -returnCodes error -match glob -result {*zero needs an output and an input*}

test compression-2.7 {missing level} -body {
    kited::fit::compression {0.15 0.15} {0.17 0.175} {0.25 0.25}
} -returnCodes error -match glob -result {wrong # args*}

cleanupTests
