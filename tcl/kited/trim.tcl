#=======================================================================
# trim.tcl  Swing and zero-level trim search
#=======================================================================

namespace eval kited::trim {}

#-----------------------------------------------------------------------
# Cached reading
#-----------------------------------------------------------------------

proc kited::trim::reading {state_name z s power} {
    upvar 1 $state_name state
    set key [list $z $s $power]
    if {[dict exists $state cache $key]} {
        return [dict get $state cache $key]
    }
    set command [list {*}[dict get $state measure] $z $s $power]
    if {[catch {uplevel #0 $command} value]} {
        error "kited::trim::search: measure failed at z=$z s=$s\
            power=$power: $value"
    }
    set value [kited::check::number kited::trim::search \
        "reading at z=$z s=$s power=$power" $value]
    dict set state cache $key $value
    dict incr state [expr {$power eq "off" ? "off_count" : "rf_count"}]
    return $value
}

proc kited::trim::swing {state_name z s} {
    upvar 1 $state_name state
    set power [dict get $state power]
    set rf  [reading state $z $s $power]
    set off [reading state $z $s off]
    return [expr {$rf - $off}]
}

proc kited::trim::zero {state_name z s} {
    upvar 1 $state_name state
    return [reading state $z $s off]
}

#-----------------------------------------------------------------------
# Successive approximation
#-----------------------------------------------------------------------

# Rising quantity only. A bit is kept while the reading stays at or
# below target, so the code ends as the highest one at or below target
# and the nearest code is either it or the one above.
#
# A code whose reading falls as it rises (a reversed DAC) would leave
# the search at 0 with the neighbour check then stepping to 1, off the
# rail. The direction is therefore checked on the code and a neighbour,
# both already read, and a reversed code stays where the search left it
# and is listed under reversed.
proc kited::trim::approximate {state_name kind target} {
    upvar 1 $state_name state
    set code 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[read_code state $kind $trial] <= $target} {
            set code $trial
        }
    }

    # Direction
    set lower [expr {$code < 15 ? $code : 14}]
    set upper [expr {$lower + 1}]
    if {[read_code state $kind $upper] <= [read_code state $kind $lower]} {
        dict lappend state reversed $kind
        return $code
    }

    # Neighbour check
    set best $code
    set best_error [expr {abs([read_code state $kind $code] - $target)}]
    if {$code < 15} {
        set upper [expr {$code + 1}]
        set upper_error [expr {abs([read_code state $kind $upper] - $target)}]
        if {$upper_error < $best_error} {
            set best $upper
        }
    }
    return $best
}

# Search along a line, for a DAC whose reading is linear in its code,
# (offset + code) times a scale. The reading at mid-scale and the offset
# give the first estimate; from the second reading on, the line through
# the two read codes nearest the target gives the next, until the line's
# pick has been read. The nearest reading then wins, and on a tie the
# lower code; Tcl rounds a half step away from zero, so a tie on the line
# reads both codes. The offset is only a starting guess, so a wrong one
# costs readings, not the answer.
# A falling reading between two codes is a reversed DAC, listed as in
# approximate.
proc kited::trim::linear {state_name kind target offset} {
    upvar 1 $state_name state
    set where kited::trim::search
    set read [dict create 8 [read_code state $kind 8]]
    set mid [dict get $read 8]
    if {$mid <= 0.0} {
        error "$where: $kind reading at mid-scale is [format %.6g $mid] V,\
            so no line through zero can be drawn from it"
    }
    set estimate [expr {int(round($target * ($offset + 8.0) / $mid - $offset))}]
    set estimate [expr {min(15, max(0, $estimate))}]
    if {$estimate == 8} {
        set estimate [expr {$mid < $target ? 9 : 7}]
    }
    dict set read $estimate [read_code state $kind $estimate]

    for {set guard 0} {$guard < 16} {incr guard} {
        # The two read codes nearest the target, by reading; sorted by
        # code first, so that on a tie the lower code leads
        set order [lsort -real -index 1 [lmap code [lsort -integer [dict keys $read]] {
            list $code [expr {abs([dict get $read $code] - $target)}]
        }]]
        set best [lindex $order 0 0]
        set other [lindex $order 1 0]
        set slope [expr {([dict get $read $best] - [dict get $read $other]) / double($best - $other)}]
        if {$slope <= 0.0} {
            dict lappend state reversed $kind
            return $best
        }

        # The line's pick from the nearest reading, read if it is new
        set step [expr {int(round(($target - [dict get $read $best]) / $slope))}]
        set pick [expr {min(15, max(0, $best + $step))}]
        if {[dict exists $read $pick]} {
            return $best
        }
        dict set read $pick [read_code state $kind $pick]
    }
    error "$where: $kind line search did not settle in 16 steps"
}

proc kited::trim::read_code {state_name kind code} {
    upvar 1 $state_name state
    if {$kind eq "s"} {
        return [swing state [dict get $state z] $code]
    }
    return [zero state $code [dict get $state s]]
}

#-----------------------------------------------------------------------
# Trim search
#-----------------------------------------------------------------------

# The swing is trimmed first with z at mid-scale, then z with s held.
# swing_mv is the swing at the final s read at z = 8 (S8) and zero_mv is
# the no-RF level at the final codes (V0). The power read back from the
# absolute output uses both, and S8 taken at z = 8 holds no zero-code
# steps because swing readings subtract a no-RF level at the same codes.
proc kited::trim::search {measure args} {
    set where kited::trim::search
    if {[string trim $measure] eq ""} {
        error "$where: measure command is empty"
    }

    # Options
    set options [dict create -swing_target 0.100 -zero_target 0.150 -power -8 \
        -swing_offset {} -zero_offset {}]
    if {[llength $args] % 2 != 0} {
        error "$where: option [lindex $args end] has no value"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "$where: unknown option \"$name\", expected one of\
                [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    set swing_target [kited::check::positive $where -swing_target \
        [dict get $options -swing_target]]
    set zero_target [kited::check::positive $where -zero_target \
        [dict get $options -zero_target]]
    set power [string trim [dict get $options -power]]
    kited::check::number $where -power $power
    foreach name {-swing_offset -zero_offset} {
        set value [string trim [dict get $options $name]]
        if {$value ne ""} {
            set value [kited::check::number $where $name $value]
            if {$value + 8.0 <= 0.0} {
                error "$where: $name $value puts mid-scale at or below\
                    the line's zero"
            }
        }
        dict set options $name $value
    }
    set offset [dict get $options -swing_offset]
    set zero_offset [dict get $options -zero_offset]

    # Search
    set state [dict create measure $measure power $power cache {} \
        rf_count 0 off_count 0 z 8 s 0 reversed {}]
    if {$offset eq ""} {
        set s [approximate state s $swing_target]
    } else {
        set s [linear state s $swing_target $offset]
    }
    dict set state s $s
    set swing [swing state 8 $s]
    if {$zero_offset eq ""} {
        set z [approximate state z $zero_target]
    } else {
        set z [linear state z $zero_target $zero_offset]
    }
    set zero [zero state $z $s]

    # Rails and reversed codes
    set reversed [dict get $state reversed]
    set out_of_range {}
    foreach {name code} [list s $s z $z] {
        if {$code == 0 || $code == 15 || $name in $reversed} {
            lappend out_of_range $name
        }
    }

    return [dict create \
        s            $s \
        z            $z \
        swing_mv     [expr {1000.0 * $swing}] \
        zero_mv      [expr {1000.0 * $zero}] \
        readings     [dict create rf [dict get $state rf_count] \
                          off [dict get $state off_count]] \
        out_of_range $out_of_range \
        reversed     $reversed]
}

proc kited::trim::check {result} {
    set where kited::trim::check
    if {[catch {dict size $result}] || ![dict exists $result out_of_range]} {
        error "$where: result is not a trim result dict"
    }
    set names [dict get $result out_of_range]
    if {[llength $names] == 0} {
        return
    }
    set rails {}
    foreach name $names {
        if {![dict exists $result $name]} {
            error "$where: result names $name out of range but holds no $name code"
        }
        set code [dict get $result $name]
        if {$code == 0 || $code == 15} {
            lappend rails "$name = $code"
        }
    }
    set parts {}
    if {[llength $rails] > 0} {
        lappend parts "trim code at a rail ([join $rails {, }])"
    }
    if {[dict exists $result reversed] && [llength [dict get $result reversed]] > 0} {
        lappend parts "reading falls as the code rises\
            ([join [dict get $result reversed] {, }])"
    }
    if {[llength $parts] == 0} {
        error "$where: result names [join $names {, }] out of range\
            with no rail and no reversed code"
    }
    set message "$where: [join $parts {; }]"
    error $message
}
