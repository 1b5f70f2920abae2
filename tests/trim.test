#=======================================================================
# trim.test  Trim search against a synthetic detector
#=======================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

#-----------------------------------------------------------------------
# Detector model
#-----------------------------------------------------------------------

# Zero level (i0 + z*iu)*rl, swing k*(r0 + s*ru) at -8 dBm scaled as a
# square law with power. Every call is logged by its (z, s, power) key.
proc detector {model z s power} {
    dict with model {}
    dict incr ::calls [list $z $s $power]
    set zero [expr {($i0 + $z * $iu) * $rl}]
    if {$power eq "off"} {
        return $zero
    }
    return [expr {$zero + $k * ($r0 + $s * $ru) * pow(10.0, ($power + 8.0) / 10.0)}]
}

# Swing in volts as offset + s*slope, zero level as offset + z*slope
proc model {swing_offset swing_slope zero_offset zero_slope} {
    return [dict create \
        k  1.0  r0 $swing_offset  ru $swing_slope \
        rl 1e3  i0 [expr {$zero_offset / 1e3}]  iu [expr {$zero_slope / 1e3}]]
}

proc trim {model args} {
    set ::calls [dict create]
    return [kited::trim::search [list detector $model] {*}$args]
}

# Calls counted by the model, by RF and off, and the worst repeat
proc call_counts {} {
    set rf 0
    set off 0
    set repeat 0
    dict for {key count} $::calls {
        if {[lindex $key 2] eq "off"} {
            incr off $count
        } else {
            incr rf $count
        }
        set repeat [expr {max($repeat, $count)}]
    }
    return [list $rf $off $repeat]
}

proc codes {result} {
    list [dict get $result s] [dict get $result z] [dict get $result out_of_range]
}

#-----------------------------------------------------------------------
# Mid-range answers
#-----------------------------------------------------------------------

test trim-1.1 {codes below target nearest, s = 9 and z = 10} -body {
    codes [trim [model 0.0545 0.005 0.0987 0.005]]
} -result {9 10 {}}

test trim-1.2 {upper neighbour nearest, s = 10 and z = 10} -body {
    codes [trim [model 0.0512 0.005 0.1018 0.005]]
} -result {10 10 {}}

test trim-1.3 {reported swing and zero level in mV} -body {
    set result [trim [model 0.0545 0.005 0.0987 0.005]]
    list [near [dict get $result swing_mv] 99.5 1e-9] \
        [near [dict get $result zero_mv] 148.7 1e-9]
} -result {ok ok}

test trim-1.4 {-power sets the RF level read} -body {
    codes [trim [model 0.5 0.05 0.0987 0.005] -power -18]
} -result {10 10 {}}

test trim-1.5 {other targets} -body {
    codes [trim [model 0.0545 0.005 0.0987 0.005] -swing_target 0.080 -zero_target 0.120]
} -result {5 4 {}}

test trim-1.6 {check passes a mid-range result} -body {
    kited::trim::check [trim [model 0.0545 0.005 0.0987 0.005]]
} -result {}

#-----------------------------------------------------------------------
# Reading count
#-----------------------------------------------------------------------

test trim-2.1 {readings match the calls made, none repeated} -body {
    set result [trim [model 0.0512 0.005 0.1018 0.005]]
    lassign [call_counts] rf off repeat
    list [expr {[dict get $result readings] eq [dict create rf $rf off $off]}] \
        [expr {$rf <= 5}] $repeat
} -result {1 1 1}

test trim-2.2 {at most 5 RF readings on every model} -body {
    set worst 0
    foreach model [list \
            [model 0.0545 0.005 0.0987 0.005] \
            [model 0.0512 0.005 0.1018 0.005] \
            [model 0.02 0.002 0.0987 0.005] \
            [model 0.2 0.01 0.0987 0.005] \
            [model 0.0 0.0125 0.0 0.02]] {
        set result [trim $model]
        lassign [call_counts] rf off repeat
        set worst [expr {max($worst, $rf, [dict get $result readings rf])}]
        if {$repeat > 1} {
            return "repeated reading"
        }
    }
    expr {$worst <= 5}
} -result 1

#-----------------------------------------------------------------------
# Rails
#-----------------------------------------------------------------------

test trim-3.1 {weak detector ends s on 15} -body {
    codes [trim [model 0.02 0.002 0.0987 0.005]]
} -result {15 10 s}

test trim-3.2 {strong detector ends s on 0} -body {
    codes [trim [model 0.2 0.01 0.0987 0.005]]
} -result {0 10 s}

test trim-3.3 {low zero level ends z on 15} -body {
    codes [trim [model 0.0545 0.005 0.01 0.005]]
} -result {9 15 z}

test trim-3.4 {high zero level ends z on 0} -body {
    codes [trim [model 0.0545 0.005 0.2 0.005]]
} -result {9 0 z}

test trim-3.5 {both codes at rails} -body {
    codes [trim [model 0.02 0.002 0.2 0.005]]
} -result {15 0 {s z}}

test trim-3.6 {check raises on an s rail} -body {
    kited::trim::check [trim [model 0.02 0.002 0.0987 0.005]]
} -returnCodes error -match glob -result {*trim code at a rail (s = 15)*}

test trim-3.7 {check raises on a z rail} -body {
    kited::trim::check [trim [model 0.0545 0.005 0.2 0.005]]
} -returnCodes error -match glob -result {*trim code at a rail (z = 0)*}

#-----------------------------------------------------------------------
# Bad input
#-----------------------------------------------------------------------

test trim-4.1 {measure returns a garbled reading} -body {
    kited::trim::search [list apply {{z s power} {return 1.2.3}}]
} -returnCodes error -match glob -result {*reading at z=8 s=8 power=-8 is not a number*}

test trim-4.2 {measure returns nothing} -body {
    kited::trim::search [list apply {{z s power} {return ""}}]
} -returnCodes error -match glob -result {*reading at z=8 s=8 power=-8 is empty*}

test trim-4.3 {measure fails} -body {
    kited::trim::search [list apply {{z s power} {error "bench offline"}}]
} -returnCodes error -match glob -result {*measure failed at z=8 s=8 power=-8: bench offline*}

test trim-4.4 {unknown option} -body {
    trim [model 0.0545 0.005 0.0987 0.005] -target 0.1
} -returnCodes error -match glob -result {*unknown option "-target"*}

test trim-4.5 {option without a value} -body {
    trim [model 0.0545 0.005 0.0987 0.005] -power
} -returnCodes error -match glob -result {*option -power has no value*}

test trim-4.6 {garbled target} -body {
    trim [model 0.0545 0.005 0.0987 0.005] -swing_target abc
} -returnCodes error -match glob -result {*-swing_target is not a number*}

test trim-4.7 {empty measure command} -body {
    kited::trim::search {}
} -returnCodes error -match glob -result {*measure command is empty*}

test trim-4.8 {check on a value that is not a result} -body {
    kited::trim::check {s 3 z}
} -returnCodes error -match glob -result {*not a trim result*}

cleanupTests
