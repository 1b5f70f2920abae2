#=======================================================================
# model_sweep.test  Model against transistors, deviation in dB
#=======================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $test_root bench model_sweep.tcl]

#-----------------------------------------------------------------------
# Known levels
#-----------------------------------------------------------------------

# Model levels: zero at 150 mV, and the given outputs above it
proc model_levels {powers above} {
    set levels [dict create off 0.150]
    foreach power $powers value $above {
        dict set levels $power [expr {0.150 + $value}]
    }
    return $levels
}

set powers {-5 -2 1 4 7 10}
set truth  {0.006 0.012 0.024 0.048 0.096 0.192}

test model_sweep-1.1 {equal outputs deviate by nothing} -body {
    set result [model_sweep::compare [model_levels $powers $truth] $powers $truth]
    near [dict get $result error_db] 0.0 1e-9
} -result ok

test model_sweep-1.2 {a model twice the transistors reads +3.01 dB everywhere} -body {
    set doubled [lmap value $truth {expr {2.0 * $value}}]
    set result [model_sweep::compare [model_levels $powers $doubled] $powers $truth]
    list [near [dict get $result error_db] 3.0103 1e-3] \
        [near [lindex [dict get $result deviations] 0] 3.0103 1e-3]
} -result {ok ok}

test model_sweep-1.3 {a model at half the transistors reads -3.01 dB, worst as a magnitude} -body {
    set halved [lmap value $truth {expr {0.5 * $value}}]
    set result [model_sweep::compare [model_levels $powers $halved] $powers $truth]
    list [near [dict get $result error_db] 3.0103 1e-3] \
        [near [lindex [dict get $result deviations] end] -3.0103 1e-3]
} -result {ok ok}

test model_sweep-1.4 {each side is taken above its own zero} -body {
    set levels [model_levels $powers $truth]
    dict set levels off 0.140
    foreach power $powers {
        dict set levels $power [expr {[dict get $levels $power] - 0.010}]
    }
    near [dict get [model_sweep::compare $levels $powers $truth] error_db] 0.0 1e-9
} -result ok

#-----------------------------------------------------------------------
# Worst pick in both orders
#-----------------------------------------------------------------------

test model_sweep-2.1 {the worst is the largest magnitude, low power high} -body {
    set model [lreplace $truth 0 0 [expr {0.006 * 1.25}]]
    set model [lreplace $model end end [expr {0.192 * 0.9}]]
    set result [model_sweep::compare [model_levels $powers $model] $powers $truth]
    near [dict get $result error_db] [expr {10.0 * log10(1.25)}] 1e-6
} -result ok

test model_sweep-2.2 {the worst is the largest magnitude, high power low} -body {
    set model [lreplace $truth 0 0 [expr {0.006 * 1.1}]]
    set model [lreplace $model end end [expr {0.192 * 0.75}]]
    set result [model_sweep::compare [model_levels $powers $model] $powers $truth]
    near [dict get $result error_db] [expr {-10.0 * log10(0.75)}] 1e-6
} -result ok

test model_sweep-2.3 {deviations keep their signs and order} -body {
    set model [lreplace $truth 1 1 [expr {0.012 * 1.1}]]
    set model [lreplace $model 4 4 [expr {0.096 * 0.9}]]
    set deviations [dict get [model_sweep::compare [model_levels $powers $model] $powers $truth] deviations]
    list [expr {[lindex $deviations 1] > 0}] [expr {[lindex $deviations 4] < 0}] \
        [near [lindex $deviations 2] 0.0 1e-9]
} -result {1 1 ok}

#-----------------------------------------------------------------------
# Missing and garbled input
#-----------------------------------------------------------------------

test model_sweep-3.1 {a power the model did not print fails} -body {
    set levels [model_levels $powers $truth]
    dict unset levels 7
    model_sweep::compare $levels $powers $truth
} -returnCodes error -match glob -result *

test model_sweep-3.2 {a missing model zero fails} -body {
    set levels [model_levels $powers $truth]
    dict unset levels off
    model_sweep::compare $levels $powers $truth
} -returnCodes error -match glob -result *

test model_sweep-3.3 {unequal lists fail} -body {
    model_sweep::compare [model_levels $powers $truth] $powers [lrange $truth 0 end-1]
} -returnCodes error -match glob -result {*has 6 points but*}

test model_sweep-3.4 {an output at or below zero fails} -body {
    model_sweep::compare [model_levels $powers $truth] $powers [lreplace $truth 2 2 0.0]
} -returnCodes error -match glob -result {*no output above zero at 1 dBm*}

test model_sweep-3.5 {a model output below its zero fails} -body {
    model_sweep::compare [model_levels $powers [lreplace $truth 3 3 -0.001]] $powers $truth
} -returnCodes error -match glob -result {*no output above zero at 4 dBm*}

test model_sweep-3.6 {a garbled transistor level fails} -body {
    model_sweep::compare [model_levels $powers $truth] $powers [lreplace $truth 0 0 0.0x6]
} -returnCodes error -match glob -result *

test model_sweep-3.7 {a tap other than 0 or 1 fails before any run} -body {
    model_sweep::levels {} 9 7 {-5 10} 2
} -returnCodes error -result {model_sweep: tap must be 0 or 1, got "2"}

cleanupTests
