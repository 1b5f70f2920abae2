#=======================================================================
# session.tcl  One ngspice session around the whole KITED circuit
#=======================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require kited

namespace eval bench {
    variable root $::root
    variable handle {}
    variable serial 0
    variable cache
    array set cache {}
    variable load_cache
    array set load_cache {}

    # Carrier and windows
    variable carrier    2.44e9
    variable t_rf       1.5e-6
    variable rf_length  160e-9
    variable periods    20
    variable t_off      2.5e-6
    variable off_window 200e-9

    # Integration method, set again after every reset
    variable method     trap
    variable reltol     1e-4

    # Tap in use: 0 for the line tap, 1 for the PA-output tap, whose
    # powers run 15 dB above the line tap's for the same output
    variable tap        0
    variable tap_offset 0
}

#-----------------------------------------------------------------------
# Corner from the sign-off environment
#-----------------------------------------------------------------------
proc bench::corner {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            error "bench: $name is not set; run this bench through signoff"
        }
    }
    set vdd  [kited::check::positive bench SIGNOFF_VDD $::env(SIGNOFF_VDD)]
    set temp [kited::check::number bench SIGNOFF_TEMP $::env(SIGNOFF_TEMP)]
    return [dict create vdd $vdd temp $temp \
        name [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]]
}

#-----------------------------------------------------------------------
# Session deck
#-----------------------------------------------------------------------
# The trim conditions follow the header, so the last .param vdd is 1.2 V.
# reset returns the temperature and the options to the deck's values, so
# set_conditions sets both again after every reset.
# Deck in the run folder: title, the sign-off header and cells, then
# the bench's own lines
proc bench::write_deck {name title lines} {
    set deck [file join $::env(SIGNOFF_DIR) $name]
    set out [::open $deck w]
    puts $out $title
    puts $out ".include \"$::env(SIGNOFF_HEADER)\""
    puts $out ".include \"$::env(SIGNOFF_NETLIST)\""
    foreach line $lines {
        puts $out $line
    }
    puts $out ".end"
    ::close $out
    return $deck
}

proc bench::open {} {
    variable root
    variable handle
    variable t_rf
    corner
    set deck [write_deck session.sp "* KITED command bench session" [list \
        ".include \"[file join $root spice kited.spice]\"" \
        ".param vdd=1.2" \
        ".param prf=-8 rfon=0 tap=0 trf=$t_rf ten=0 zcode=8 scode=8 tramp=0 enable=1" \
        ".include \"[file join $root bench fixture.spice]\"" \
        "Xdut vdd 0 rf rfpa iref en avg z3 z2 z1 z0 s3 s2 s1 s0 vout kited"]]
    set handle [kited::spice::open $deck]
    send "set num_threads=1"
    return $handle
}

proc bench::send {command} {
    variable handle
    return [kited::spice::send $handle $command]
}

proc bench::close {} {
    variable handle
    if {$handle ne ""} {
        set closing $handle
        set handle {}
        kited::spice::close $closing
    }
}

proc bench::set_conditions {z s vdd temp {extra {}}} {
    variable method
    variable reltol
    variable tap
    foreach {name value} [list zcode $z scode $s vdd $vdd tap $tap {*}$extra] {
        send "alterparam $name=$value"
    }
    send "reset"
    send "option temp=$temp"
    send "option method=$method reltol=$reltol"
}

proc bench::measure {analysis expression} {
    variable serial
    set name m[incr serial]
    send "meas tran $name $analysis $expression"
    return [kited::spice::value [send "print $name"] $name]
}

proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

#-----------------------------------------------------------------------
# Settled readings
#-----------------------------------------------------------------------
# No-RF readings are coarse transients, because an operating point could
# land in the PTAT cell's zero-current state.
proc bench::off_reading {z s vdd temp} {
    variable t_off
    variable off_window
    set_conditions $z $s $vdd $temp {rfon 0 ten 0 enable 1}
    send "save v(vout)"
    send "tran 10n $t_off 0 10n"
    return [measure avg "v(vout) from=[expr {$t_off - $off_window}] to=$t_off"]
}

# An RF run reads the mean output over the last 20 carrier periods of
# 160 ns of carrier, and the no-RF level over the window just before the
# carrier starts. At -20 dBm (tt, slow, fast), -11 dBm (slow) and -5 dBm
# (slow, fast) the mean at 160 ns stood within 0.2% of the rise from its
# value at 300 ns, after a 4% overshoot near 75 ns, and moved at most
# 0.24% of the rise over its last 25 ns. Both go into the cache, so a
# swing costs one run. Integration is trapezoidal at reltol 1e-4. At
# -8 dBm it read within 0.4 mV of both methods at reltol 1e-5, while gear
# at reltol 1e-4 read 2.3 to 2.8 mV low and took 1.6 times as long. The
# largest step is 10 ns, which only the settled no-RF part of the run
# reaches; at -20 dBm and tt it moved the reading by 0.15% of its rise
# from a 1 ns limit and took 11% less time.
proc bench::rf_reading {z s power vdd temp} {
    variable t_rf
    variable rf_length
    variable carrier
    variable periods
    variable off_window
    variable cache
    variable load_cache
    set_conditions $z $s $vdd $temp [list rfon 1 prf $power trf $t_rf ten 0 enable 1]
    set t_end [expr {$t_rf + $rf_length}]
    send "save v(vout) v(xdut.load)"
    send "tran 20p $t_end 0 10n"
    set rf  [measure avg "v(vout) from=[expr {$t_end - $periods / $carrier}] to=$t_end"]
    set load_cache([key $z $s $power $vdd $temp]) \
        [measure avg "v(xdut.load) from=[expr {$t_end - $periods / $carrier}] to=$t_end"]
    set off [measure avg "v(vout) from=[expr {$t_rf - $off_window}] to=$t_rf"]

    # Settled before the carrier
    set t_middle [expr {$t_rf - $off_window / 2.0}]
    set early [measure avg "v(vout) from=[expr {$t_rf - $off_window}] to=$t_middle"]
    set late  [measure avg "v(vout) from=$t_middle to=$t_rf"]
    if {abs($late - $early) > 1e-4} {
        error "bench: no-RF level still moving before the carrier at z=$z s=$s\
            ([format %.4f [expr {1000.0 * $early}]] mV then\
            [format %.4f [expr {1000.0 * $late}]] mV)"
    }

    # Settled under the carrier
    # A tail slower than the rise time limit would leave the mean short of
    # its final value, so the window is read again 25 ns earlier and the
    # two must agree within 1 % of the rise above the no-RF level.
    set t_prior [expr {$t_end - 25e-9}]
    set prior [measure avg "v(vout) from=[expr {$t_prior - $periods / $carrier}] to=$t_prior"]
    set allowed [expr {max(0.01 * abs($rf - $off), 20e-6)}]
    if {abs($rf - $prior) > $allowed} {
        error "bench: RF reading not settled at z=$z s=$s power=$power vdd=$vdd\
            temp=$temp ([format %.4f [expr {1000.0 * $prior}]] mV 25 ns before\
            the end, [format %.4f [expr {1000.0 * $rf}]] mV at the end,\
            [format %.4f [expr {1000.0 * $off}]] mV with no RF)"
    }

    set key [key $z $s off $vdd $temp]
    if {![info exists cache($key)]} {
        set cache($key) $off
    }
    return $rf
}

proc bench::key {z s power vdd temp} {
    if {$power ne "off"} {
        set power [expr {double($power)}]
    }
    return [list [expr {int($z)}] [expr {int($s)}] $power \
        [expr {double($vdd)}] [expr {double($temp)}]]
}

# Readings are cached, so the trim and the bench never repeat a run.
proc bench::reading {z s power vdd temp} {
    variable cache
    set key [key $z $s $power $vdd $temp]
    if {![info exists cache($key)]} {
        if {$power eq "off"} {
            set cache($key) [off_reading $z $s $vdd $temp]
        } else {
            set cache($key) [rf_reading $z $s $power $vdd $temp]
        }
    }
    return $cache($key)
}

proc bench::reading_at {vdd temp z s power} {
    return [reading $z $s $power $vdd $temp]
}

# Buffer input under the carrier, from the same run as the output
proc bench::load_level {z s power vdd temp} {
    variable load_cache
    reading $z $s $power $vdd $temp
    set key [key $z $s $power $vdd $temp]
    if {![info exists load_cache($key)]} {
        error "bench: no load-node level for z=$z s=$s power=$power"
    }
    return $load_cache($key)
}

# Inner nets with no RF, averaged like an off reading
proc bench::node_levels {z s vdd temp nodes} {
    variable t_off
    variable off_window
    set_conditions $z $s $vdd $temp {rfon 0 ten 0 enable 1}
    send "save [join [lmap node $nodes {string cat v( $node )}]]"
    send "tran 10n $t_off 0 10n"
    set levels {}
    foreach node $nodes {
        lappend levels [measure avg "v($node) from=[expr {$t_off - $off_window}] to=$t_off"]
    }
    return $levels
}

#-----------------------------------------------------------------------
# Waveform runs
#-----------------------------------------------------------------------
# The run writes v(vout) at every accepted time point from t_from on,
# and the wave is read back from that file.
proc bench::wave {name z s vdd temp extra step t_end t_from max_step} {
    set_conditions $z $s $vdd $temp $extra
    send "save v(vout)"
    send "tran $step $t_end $t_from $max_step"
    set path [file join $::env(SIGNOFF_DIR) $name.dat]
    file delete $path
    send "wrdata $path v(vout)"
    return [kited::wave::read_table $path]
}

#-----------------------------------------------------------------------
# Trim at 1.2 V and 27 C
#-----------------------------------------------------------------------
# Selects the PA-output tap, where the trim and every reading run 15 dB
# above the line tap's powers
proc bench::use_tap {name} {
    variable tap
    variable tap_offset
    switch -- $name {
        line    { set tap 0; set tap_offset 0 }
        pa      { set tap 1; set tap_offset 15 }
        default { error "bench: unknown tap \"$name\", expected line or pa" }
    }
}

# The swing DAC's load is R_0 + s R_u, so the swing is a line whose zero
# lies R_0/R_u = 12.8 codes below s = 0 (model fit at tt: 30.9 and
# 2.41 kohm, the temperature segment in R_0), and the line search needs
# two RF readings where approximation took four. The zero level is
# R_L (I_0 + z I_u) plus the buffer's offset, a line whose zero lies
# about 1.3 codes below z = 0 (model fit at tt: I_0 0.385 uA, I_u
# 0.297 uA, offset 2.6 mV).
proc bench::trim_search {} {
    variable tap_offset
    set result [kited::trim::search [list bench::reading_at 1.2 27] \
        -power [expr {-8 + $tap_offset}] -swing_offset 12.8 -zero_offset 1.3]
    puts "trim_s = [dict get $result s]"
    puts "trim_z = [dict get $result z]"
    puts "trim_swing_mv = [format %.3f [dict get $result swing_mv]]"
    puts "trim_zero_mv = [format %.3f [dict get $result zero_mv]]"
    puts "trim_rf_readings = [dict get $result readings rf]"
    return $result
}

# A code on a rail fails the bench, since every trimmed figure would then
# belong to a part the trim could not centre.
proc bench::trim {} {
    set result [trim_search]
    kited::trim::check $result
    return $result
}

# Opens the session at the corner and trims the part, leaving vdd, temp,
# codes, z and s in the caller. law passes trim_search, so that it prints
# the untrimmed swing before the rail check.
proc bench::begin {{search trim}} {
    upvar 1 vdd vdd temp temp codes codes z z s s
    set corner [corner]
    set vdd    [dict get $corner vdd]
    set temp   [dict get $corner temp]
    open
    set codes [$search]
    set z [dict get $codes z]
    set s [dict get $codes s]
}

#-----------------------------------------------------------------------
# Bench wrapper
#-----------------------------------------------------------------------
# Every figure a command bench prints comes from the netlists that the
# sign-off command supplies, and the last line names them.
proc bench::source_label {} {
    set channel [::open $::env(SIGNOFF_NETLIST) r]
    set text [read $channel]
    ::close $channel
    if {[string first "kited_core, extracted" $text] >= 0} {
        return "extracted kited_core, other cells schematic"
    }
    return "schematic of every cell"
}

proc bench::run {body} {
    if {[catch {uplevel 1 $body} message]} {
        catch bench::close
        puts stderr "bench failed: $message"
        exit 1
    }
    if {[catch bench::close message]} {
        puts stderr "bench failed: $message"
        exit 1
    }
    if {[catch bench::source_label label]} {
        puts stderr "bench failed: $label"
        exit 1
    }
    puts "source = $label"
    exit 0
}

#-----------------------------------------------------------------------
# Averaging-mode readings
#-----------------------------------------------------------------------
# The avg pin is high from the start, so the operating point already
# holds the filter at the zero level. Raised during a run instead, it
# kicks the output 5.7 mV up, which then decays on the filter's 1 us
# (extracted core, tt, z = 9, s = 7). Under the carrier the output rises
# on that time constant, so the carrier runs 7 us against the fast
# reading's 160 ns.
proc bench::avg_rf_reading {z s power vdd temp} {
    variable carrier
    variable periods
    variable off_window
    variable t_rf
    set t_end [expr {$t_rf + 7.0e-6}]
    set window [expr {$periods / $carrier}]

    # The run prints nothing for far longer than the usual idle limit
    set idle $kited::spice::idle_ms
    set kited::spice::idle_ms [expr {max($idle, 4 * 3600 * 1000)}]
    set failed [catch {
        set_conditions $z $s $vdd $temp [list rfon 1 prf $power trf $t_rf ten 0 \
            enable 1 avgmode 1 avgmode2 -1 tavg 1]
        send "save v(vout)"
        send "tran 20p $t_end 0 10n"
    } message options]
    set kited::spice::idle_ms $idle
    if {$failed} {
        catch fast_mode_defaults
        return -options $options $message
    }
    fast_mode_defaults
    set rf  [measure avg "v(vout) from=[expr {$t_end - $window}] to=$t_end"]
    set off [measure avg "v(vout) from=[expr {$t_rf - $off_window}] to=$t_rf"]

    # Settled before the carrier
    set t_middle [expr {$t_rf - $off_window / 2.0}]
    set early [measure avg "v(vout) from=[expr {$t_rf - $off_window}] to=$t_middle"]
    set late  [measure avg "v(vout) from=$t_middle to=$t_rf"]
    if {abs($late - $early) > 20e-6} {
        error "bench: averaging-mode no-RF level still moving before the carrier\
            at z=$z s=$s ([format %.4f [expr {1000.0 * $early}]] mV then\
            [format %.4f [expr {1000.0 * $late}]] mV)"
    }

    # Settled under the carrier
    # The 25 ns test of the fast readings passes a 1 us tail from about
    # one time constant on, so the window is also read 1 us earlier.
    set allowed [expr {max(0.01 * abs($rf - $off), 20e-6)}]
    foreach lead {25e-9 1e-6} {
        set t_prior [expr {$t_end - $lead}]
        set prior [measure avg "v(vout) from=[expr {$t_prior - $window}] to=$t_prior"]
        if {abs($rf - $prior) > $allowed} {
            error "bench: averaging-mode RF reading not settled at z=$z s=$s\
                power=$power vdd=$vdd temp=$temp ([format %.4f [expr {1000.0 * $prior}]] mV\
                [format %g [expr {1e9 * $lead}]] ns before the end,\
                [format %.4f [expr {1000.0 * $rf}]] mV at the end,\
                [format %.4f [expr {1000.0 * $off}]] mV with no RF)"
        }
    }
    return $rf
}

# Same start with no carrier. The level must hold within 20 uV between
# the two halves of its window, as in the averaging bench.
proc bench::avg_off_reading {z s vdd temp} {
    variable t_off
    variable off_window
    set failed [catch {
        set_conditions $z $s $vdd $temp {rfon 0 ten 0 enable 1 avgmode 1 avgmode2 -1 tavg 1}
        send "save v(vout)"
        send "tran 10n $t_off 0 10n"
    } message options]
    if {$failed} {
        catch fast_mode_defaults
        return -options $options $message
    }
    fast_mode_defaults
    set t_start  [expr {$t_off - $off_window}]
    set t_middle [expr {$t_off - $off_window / 2.0}]
    set early [measure avg "v(vout) from=$t_start to=$t_middle"]
    set late  [measure avg "v(vout) from=$t_middle to=$t_off"]
    if {abs($late - $early) > 20e-6} {
        error "bench: averaging-mode no-RF level still moving at z=$z s=$s\
            ([format %.4f [expr {1000.0 * $early}]] mV then\
            [format %.4f [expr {1000.0 * $late}]] mV)"
    }
    return [measure avg "v(vout) from=$t_start to=$t_off"]
}

# alterparam values outlive the run, so the fixture's fast-mode values
# are put back for the readings that follow in the same session.
proc bench::fast_mode_defaults {} {
    foreach {name value} {avgmode 0 avgmode2 -1 tavg 1} {
        send "alterparam $name=$value"
    }
}

# Settled reading in the fast or the averaging mode, cached like reading
proc bench::mode_reading {mode z s power vdd temp} {
    variable avg_cache
    switch -- $mode {
        fast {
            return [reading $z $s $power $vdd $temp]
        }
        avg {
            set key [key $z $s $power $vdd $temp]
            if {![info exists avg_cache($key)]} {
                if {$power eq "off"} {
                    set avg_cache($key) [avg_off_reading $z $s $vdd $temp]
                } else {
                    set avg_cache($key) [avg_rf_reading $z $s $power $vdd $temp]
                }
            }
            return $avg_cache($key)
        }
        default {
            error "bench: unknown mode \"$mode\", expected fast or avg"
        }
    }
}
