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

# Dyadic values, so the swing at s = 8 and s = 9 lies exactly 3.9 mV
# either side of 125 mV
proc dyadic {z s power} {
    set zero [expr {0.125 + $z * 0.0078125}]
    if {$power eq "off"} {
        return $zero
    }
    return [expr {$zero + 0.05859375 + $s * 0.0078125}]
}

test trim-1.7 {exact tie between code and neighbour keeps the lower code} -body {
    set result [kited::trim::search dyadic -swing_target 0.125]
    list [dict get $result s] [dict get $result z]
} -result {8 3}

test trim-1.8 {neighbour nearer by 0.2 uV wins} -body {
    set result [kited::trim::search dyadic -swing_target 0.1250001]
    dict get $result s
} -result 9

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

#-----------------------------------------------------------------------
# Coupled detector
#-----------------------------------------------------------------------

# The load R_L(s) sets both the swing and the zero level, which is
# I_z(z) R_L(s). Each code moves its quantity by a fixed fraction of the
# mid-range value per step, and a reversed swing code makes R_L fall as
# s rises. Readings may carry uniform noise from a seeded generator.
proc coupled {args} {
    set model [dict create \
        rl 10e3  rl_step 0.0433  reversed 0 \
        iz 14e-6 iz_step 0.04 \
        irf 9e-6 noise 0.0 seed 1]
    foreach {name value} $args {
        if {![dict exists $model $name]} {
            error "coupled: unknown model key $name"
        }
        dict set model $name $value
    }
    set ::noise_state [dict get $model seed]
    return $model
}

proc load_of {model s} {
    dict with model {}
    set offset [expr {$reversed ? 7.5 - $s : $s - 7.5}]
    return [expr {$rl * (1.0 + $rl_step * $offset)}]
}

proc zero_of {model z s} {
    dict with model {}
    return [expr {$iz * (1.0 + $iz_step * ($z - 7.5)) * [load_of $model $s]}]
}

proc swing_of {model s power} {
    dict with model {}
    return [expr {$irf * [load_of $model $s] * pow(10.0, ($power + 8.0) / 10.0)}]
}

# Park-Miller generator, so the noise does not depend on Tcl's rand
proc uniform {} {
    set ::noise_state [expr {($::noise_state * 16807) % 2147483647}]
    return [expr {2.0 * $::noise_state / 2147483647.0 - 1.0}]
}

proc coupled_detector {model z s power} {
    dict incr ::calls [list $z $s $power]
    set value [zero_of $model $z $s]
    if {$power ne "off"} {
        set value [expr {$value + [swing_of $model $s $power]}]
    }
    return [expr {$value + [dict get $model noise] * [uniform]}]
}

proc coupled_trim {model args} {
    set ::calls [dict create]
    return [kited::trim::search [list coupled_detector $model] {*}$args]
}

# Noiseless nearest codes by exhaustive search, the swing at z = 8 and
# the zero level at the chosen s
proc nearest {model} {
    set best_s 0
    for {set s 1} {$s <= 15} {incr s} {
        if {abs([swing_of $model $s -8] - 0.1) < abs([swing_of $model $best_s -8] - 0.1)} {
            set best_s $s
        }
    }
    set best_z 0
    for {set z 1} {$z <= 15} {incr z} {
        if {abs([zero_of $model $z $best_s] - 0.15) < abs([zero_of $model $best_z $best_s] - 0.15)} {
            set best_z $z
        }
    }
    return [list $best_s $best_z]
}

#-----------------------------------------------------------------------
# Zero level moving with both codes
#-----------------------------------------------------------------------

# Swing 90 mV at mid-range gives s = 10 (R_L 1.108 of mid). The zero
# code must be found at that load, z = 7. A search that held R_L at
# s = 8 would pick z = 9.
test trim-5.1 {mid-range codes with the zero level set by both codes} -body {
    codes [coupled_trim [coupled]]
} -result {10 7 {}}

test trim-5.2 {exhaustive search agrees} -body {
    nearest [coupled]
} -result {10 7}

test trim-5.3 {S8 at the final s and z = 8, V0 at the final codes} -body {
    set model [coupled]
    set result [coupled_trim $model]
    list [near [dict get $result swing_mv] [expr {1000.0 * [swing_of $model 10 -8]}] 1e-9] \
        [near [dict get $result zero_mv] [expr {1000.0 * [zero_of $model 7 10]}] 1e-9]
} -result {ok ok}

# The power read back at -8 dBm and 27 C from the stored values is exact,
# because S8 holds no zero-code step.
test trim-5.4 {hold reads 0 dB at the trim conditions} -body {
    set model [coupled]
    set result [coupled_trim $model]
    set s [dict get $result s]
    set z [dict get $result z]
    set vout [coupled_detector $model $z $s -8]
    near [kited::fit::hold $vout [expr {[dict get $result zero_mv] / 1000.0}] \
        [expr {[dict get $result swing_mv] / 1000.0}]] 0.0 1e-9
} -result ok

test trim-5.5 {check passes both codes in mid-range} -body {
    kited::trim::check [coupled_trim [coupled]]
} -result {}

test trim-5.6 {codes spread over the process} -body {
    set result {}
    foreach {irf iz} {7e-6 12e-6  8e-6 16e-6  11e-6 14e-6  10e-6 11e-6} {
        set model [coupled irf $irf iz $iz]
        set found [coupled_trim $model]
        lappend result [expr {[list [dict get $found s] [dict get $found z]] eq [nearest $model]}]
    }
    set result
} -result {1 1 1 1}

test trim-5.7 {at most 5 RF readings, none repeated} -body {
    set worst 0
    set repeat 0
    foreach args {{} {irf 7e-6} {irf 14e-6} {irf 3e-6} {reversed 1} {reversed 1 irf 7e-6}} {
        set result [coupled_trim [coupled {*}$args]]
        lassign [call_counts] rf off count
        set worst [expr {max($worst, $rf)}]
        set repeat [expr {max($repeat, $count)}]
    }
    list [expr {$worst <= 5}] $repeat
} -result {1 1}

#-----------------------------------------------------------------------
# Coupled detector at the rails
#-----------------------------------------------------------------------

test trim-6.1 {weak swing ends s on 15} -body {
    codes [coupled_trim [coupled irf 5e-6]]
} -result {15 3 s}

test trim-6.2 {strong swing ends s on 0} -body {
    codes [coupled_trim [coupled irf 20e-6]]
} -result {0 15 {s z}}

test trim-6.3 {low zero current ends z on 15} -body {
    codes [coupled_trim [coupled iz 9e-6]]
} -result {10 15 z}

test trim-6.4 {high zero current ends z on 0} -body {
    codes [coupled_trim [coupled iz 20e-6]]
} -result {10 0 z}

test trim-6.5 {check fails at the s rail} -body {
    kited::trim::check [coupled_trim [coupled irf 5e-6]]
} -returnCodes error -match glob -result {*trim code at a rail (s = 15)*}

test trim-6.6 {check fails at the z rail} -body {
    kited::trim::check [coupled_trim [coupled iz 20e-6]]
} -returnCodes error -match glob -result {*trim code at a rail (z = 0)*}

#-----------------------------------------------------------------------
# Reversed swing code
#-----------------------------------------------------------------------

# With R_L falling as s rises, a swing above target at s = 8 leaves the
# search at 0, where the neighbour check alone would step to 1 (141 mV
# against 146 mV at s = 0).
test trim-7.1 {reversed code, swing above target at mid-scale, ends on 0} -body {
    set result [coupled_trim [coupled reversed 1 irf 11e-6]]
    list [dict get $result s] [dict get $result reversed] \
        [expr {"s" in [dict get $result out_of_range]}]
} -result {0 s 1}

test trim-7.2 {reversed code, swing below target at mid-scale, ends on 15} -body {
    set result [coupled_trim [coupled reversed 1 irf 7e-6]]
    list [dict get $result s] [dict get $result reversed] \
        [expr {"s" in [dict get $result out_of_range]}]
} -result {15 s 1}

test trim-7.3 {check fails on a reversed code ending on 0} -body {
    kited::trim::check [coupled_trim [coupled reversed 1 irf 11e-6]]
} -returnCodes error -match glob -result {*trim code at a rail (s = 0*reading falls as the code rises (s)*}

test trim-7.4 {check fails on a reversed code ending on 15} -body {
    kited::trim::check [coupled_trim [coupled reversed 1 irf 7e-6]]
} -returnCodes error -match glob -result {*trim code at a rail (s = 15*reading falls as the code rises (s)*}

test trim-7.5 {reversed zero code} -body {
    set result [trim [model 0.0545 0.005 0.2 -0.005]]
    list [dict get $result z] [dict get $result reversed]
} -result {0 z}

#-----------------------------------------------------------------------
# Noisy readings
#-----------------------------------------------------------------------

# Uniform noise of 1 mV on every reading against steps of about 4 mV
# (swing) and 6 mV (zero level). Twenty fixed seeds.
test trim-8.1 {1 mV noise lands within one code of the noiseless answer} -body {
    set noisy_misses {}
    foreach args {{} {irf 7.5e-6} {irf 10.5e-6 iz 15e-6} {iz 12.5e-6}} {
        lassign [nearest [coupled {*}$args]] s_clean z_clean
        for {set seed 1} {$seed <= 20} {incr seed} {
            set result [coupled_trim [coupled {*}$args noise 1e-3 seed [expr {$seed * 7919}]]]
            if {abs([dict get $result s] - $s_clean) > 1
                    || abs([dict get $result z] - $z_clean) > 1
                    || [llength [dict get $result reversed]] > 0} {
                lappend noisy_misses [list $args $seed [codes $result]]
            }
        }
    }
    set noisy_misses
} -result {}

test trim-8.2 {noisy search is repeatable for a fixed seed} -body {
    set first  [codes [coupled_trim [coupled noise 1e-3 seed 4242]]]
    set second [codes [coupled_trim [coupled noise 1e-3 seed 4242]]]
    expr {$first eq $second}
} -result 1

#-----------------------------------------------------------------------
# Callback faults
#-----------------------------------------------------------------------

proc faulty {fault_at reply z s power} {
    incr ::fault_count
    if {$::fault_count == $fault_at} {
        if {$reply eq "error"} {
            error "simulator stopped"
        }
        return $reply
    }
    return [coupled_detector [coupled] $z $s $power]
}

proc faulty_trim {fault_at reply} {
    set ::fault_count 0
    set ::calls [dict create]
    kited::trim::search [list faulty $fault_at $reply]
}

test trim-9.1 {callback errors on a later reading} -body {
    faulty_trim 3 error
} -returnCodes error -match glob -result {*measure failed at z=* s=* power=*: simulator stopped*}

test trim-9.2 {callback returns two numbers} -body {
    faulty_trim 2 {0.1 0.2}
} -returnCodes error -match glob -result {*reading at z=8 s=8 power=off is not a number*}

test trim-9.3 {callback returns a value with a unit} -body {
    faulty_trim 4 150mV
} -returnCodes error -match glob -result {*reading at z=* is not a number: "150mV"*}

test trim-9.4 {callback returns nan} -body {
    faulty_trim 5 nan
} -returnCodes error -match glob -result {*reading at z=* is not a finite number*}

test trim-9.5 {callback returns Inf} -body {
    faulty_trim 1 Inf
} -returnCodes error -match glob -result {*reading at z=8 s=8 power=-8 is not a finite number*}

test trim-9.6 {callback returns an error message as its value} -body {
    faulty_trim 6 {Error: no such vector}
} -returnCodes error -match glob -result {*is not a number*}

test trim-9.7 {callback returns hex} -body {
    faulty_trim 1 0x10
} -returnCodes error -match glob -result {*reading at z=8 s=8 power=-8 is not a number*}

test trim-9.8 {measure command names no procedure} -body {
    kited::trim::search no_such_measure
} -returnCodes error -match glob -result {*measure failed at z=8 s=8 power=-8: invalid command name "no_such_measure"*}

#-----------------------------------------------------------------------
# Line search of the swing code (-swing_offset)
#-----------------------------------------------------------------------

# The coupled model's load is rl (1 + rl_step (s - 7.5)), a line whose
# zero lies 1/rl_step - 7.5 = 15.59 codes below code 0.
set ::coupled_offset [expr {1.0 / 0.0433 - 7.5}]

test trim-10.1 {line search finds the exhaustive nearest over the process spread} -body {
    set result {}
    foreach {irf iz} {7e-6 12e-6  8e-6 16e-6  9e-6 14e-6  11e-6 14e-6  10e-6 11e-6} {
        set model [coupled irf $irf iz $iz]
        set found [coupled_trim $model -swing_offset $::coupled_offset]
        lappend result [expr {[list [dict get $found s] [dict get $found z]] eq [nearest $model]}]
    }
    set result
} -result {1 1 1 1 1}

test trim-10.2 {a wrong offset costs readings, not the answer, either side} -body {
    set result {}
    foreach offset {0 5 40 200} {
        foreach irf {7e-6 9e-6 11e-6} {
            set model [coupled irf $irf]
            set found [coupled_trim $model -swing_offset $offset]
            lappend result [expr {[list [dict get $found s] [dict get $found z]] eq [nearest $model]}]
        }
    }
    lsort -unique $result
} -result 1

test trim-10.3 {two RF readings with the right offset, three at most, none repeated} -body {
    set counts {}
    set repeat 0
    foreach irf {7e-6 8e-6 9e-6 10e-6 11e-6} {
        set result [coupled_trim [coupled irf $irf] -swing_offset $::coupled_offset]
        lassign [call_counts] rf off count
        lappend counts $rf
        set repeat [expr {max($repeat, $count)}]
        if {[dict get $result readings rf] != $rf} {
            return "readings $rf counted, [dict get $result readings rf] reported"
        }
    }
    set sorted [lsort -integer $counts]
    list [expr {[lindex $sorted end] <= 3}] [lindex $sorted 0] $repeat
} -result {1 2 1}

# dyadic's swing is 0.05859375 + s 0.0078125, a line whose zero lies 7.5
# codes below code 0; 0.125 lies half-way between s = 8 and s = 9.
test trim-10.4 {exact tie keeps the lower code} -body {
    dict get [kited::trim::search dyadic -swing_target 0.125 -swing_offset 7.5] s
} -result 8

test trim-10.5 {neighbour nearer by 0.2 uV wins} -body {
    dict get [kited::trim::search dyadic -swing_target 0.1250001 -swing_offset 7.5] s
} -result 9

test trim-10.6 {tie reached from above keeps the lower code} -body {
    dict get [kited::trim::search dyadic -swing_target 0.125 -swing_offset 40] s
} -result 8

test trim-10.7 {weak detector ends on 15 and fails the check} -body {
    set result [coupled_trim [coupled irf 3e-6] -swing_offset $::coupled_offset]
    list [dict get $result s] [dict get $result out_of_range] \
        [catch {kited::trim::check $result}]
} -result {15 s 1}

test trim-10.8 {strong detector ends on 0 and fails the check} -body {
    set result [coupled_trim [coupled irf 30e-6] -swing_offset $::coupled_offset]
    list [dict get $result s] [expr {"s" in [dict get $result out_of_range]}] \
        [catch {kited::trim::check $result}]
} -result {0 1 1}

test trim-10.9 {reversed swing code is listed and fails the check} -body {
    set result [coupled_trim [coupled reversed 1 irf 9e-6] -swing_offset $::coupled_offset]
    list [dict get $result reversed] [catch {kited::trim::check $result}]
} -result {s 1}

test trim-10.10 {garbled offset} -body {
    coupled_trim [coupled] -swing_offset 12x
} -returnCodes error -match glob -result {*-swing_offset is not a number*}

test trim-10.11 {offset that puts mid-scale at the line's zero} -body {
    coupled_trim [coupled] -swing_offset -8
} -returnCodes error -match glob -result {*-swing_offset -8.0 puts mid-scale at or below*}

test trim-10.12 {no swing at mid-scale} -body {
    coupled_trim [coupled irf 0.0] -swing_offset $::coupled_offset
} -returnCodes error -match glob -result {*s reading at mid-scale is 0 V*}

test trim-10.13 {1 mV noise lands within one code of the noiseless answer} -body {
    set result {}
    foreach seed {3 17 101 5003} {
        set model [coupled noise 0.001 seed $seed]
        set found [coupled_trim $model -swing_offset $::coupled_offset]
        lassign [nearest $model] s z
        lappend result [expr {abs([dict get $found s] - $s) <= 1}]
    }
    lsort -unique $result
} -result 1

# The coupled model's zero level is iz (1 + iz_step (z - 7.5)) R_L, a line
# whose zero lies 1/iz_step - 7.5 = 17.5 codes below code 0.
test trim-10.14 {line search of both codes finds the exhaustive nearest} -body {
    set result {}
    foreach {irf iz} {7e-6 12e-6  8e-6 16e-6  9e-6 14e-6  11e-6 14e-6  10e-6 11e-6} {
        set model [coupled irf $irf iz $iz]
        set found [coupled_trim $model -swing_offset $::coupled_offset -zero_offset 17.5]
        lappend result [expr {[list [dict get $found s] [dict get $found z]] eq [nearest $model]}]
    }
    set result
} -result {1 1 1 1 1}

test trim-10.15 {zero line search with a wrong offset, either side} -body {
    set result {}
    foreach offset {0 3 60} {
        foreach iz {11e-6 14e-6 16e-6} {
            set model [coupled iz $iz]
            set found [coupled_trim $model -swing_offset $::coupled_offset -zero_offset $offset]
            lappend result [expr {[list [dict get $found s] [dict get $found z]] eq [nearest $model]}]
        }
    }
    lsort -unique $result
} -result 1

test trim-10.16 {no-RF readings of the zero line search, none repeated} -body {
    set result [coupled_trim [coupled] -swing_offset $::coupled_offset -zero_offset 17.5]
    lassign [call_counts] rf off repeat
    list [expr {$off <= 4}] $repeat [dict get $result readings off]
} -result {1 1 3}

test trim-10.17 {low zero level ends z on 15 and fails the check} -body {
    set result [coupled_trim [coupled iz 4e-6] -swing_offset $::coupled_offset -zero_offset 17.5]
    list [dict get $result z] [catch {kited::trim::check $result}]
} -result {15 1}

test trim-10.18 {garbled zero offset} -body {
    coupled_trim [coupled] -zero_offset 1.4.2
} -returnCodes error -match glob -result {*-zero_offset is not a number*}

cleanupTests
