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

    # Carrier and windows
    variable carrier    2.44e9
    variable t_rf       1.5e-6
    variable t_rf_end   1.65e-6
    variable t_settle   2.5e-6
    variable periods    20
}

#-----------------------------------------------------------------------
# Corner from the sign-off environment
#-----------------------------------------------------------------------
proc bench::corner {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "bench: $name is not set; run this bench through signoff"
        }
    }
    return [dict create vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP) \
        name [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}] \
        seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]]
}

#-----------------------------------------------------------------------
# Session deck
#-----------------------------------------------------------------------
# The trim conditions follow the header, so the last .param vdd is 1.2 V.
# Temperature is set again after every reset, because reset returns it
# to the deck's .temp.
proc bench::open {} {
    variable root
    variable handle
    variable t_rf
    corner
    set deck [file join $::env(SIGNOFF_DIR) session.sp]
    set out [::open $deck w]
    puts $out "* KITED command bench session"
    puts $out ".include \"$::env(SIGNOFF_HEADER)\""
    puts $out ".include \"$::env(SIGNOFF_NETLIST)\""
    puts $out ".include \"[file join $root spice kited.spice]\""
    puts $out ".param vdd=1.2"
    puts $out ".param prf=-8 rfon=0 trf=$t_rf ten=0 zcode=8 scode=8 tramp=0 enable=1"
    puts $out ".include \"[file join $root bench fixture.spice]\""
    puts $out "Xdut vdd 0 rf iref en z3 z2 z1 z0 s3 s2 s1 s0 vout kited"
    puts $out ".end"
    ::close $out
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
        kited::spice::close $handle
        set handle {}
    }
}

proc bench::set_conditions {z s vdd temp {extra {}}} {
    foreach {name value} [list zcode $z scode $s vdd $vdd {*}$extra] {
        send "alterparam $name=$value"
    }
    send "reset"
    send "option temp=$temp"
}

proc bench::measure {analysis expression} {
    variable serial
    set name m[incr serial]
    set text [send "meas tran $name $analysis $expression"]
    return [kited::spice::value [send "print $name"] $name]
}

#-----------------------------------------------------------------------
# Settled readings
#-----------------------------------------------------------------------
# No-RF readings are coarse transients; an operating point could land in
# the PTAT cell's zero-current state.
proc bench::off_reading {z s vdd temp} {
    variable t_settle
    set_conditions $z $s $vdd $temp {rfon 0 ten 0}
    send "save v(vout)"
    send "tran 10n $t_settle 0 10n"
    return [measure avg "v(vout) from=[expr {$t_settle - 200e-9}] to=$t_settle"]
}

# RF readings run 150 ns of carrier after the bias has settled and read
# the mean output over the last 20 carrier periods.
proc bench::rf_reading {z s power vdd temp} {
    variable t_rf_end
    variable carrier
    variable periods
    set_conditions $z $s $vdd $temp [list rfon 1 prf $power ten 0]
    send "save v(vout)"
    send "tran 20p $t_rf_end 0 1n"
    set from [expr {$t_rf_end - $periods / $carrier}]
    return [measure avg "v(vout) from=$from to=$t_rf_end"]
}

# Readings are cached, so the trim and the bench never repeat a run.
proc bench::reading {z s power vdd temp} {
    variable cache
    set key [list $z $s $power $vdd $temp]
    if {![info exists cache($key)]} {
        if {$power eq "off"} {
            set cache($key) [off_reading $z $s $vdd $temp]
        } else {
            set cache($key) [rf_reading $z $s $power $vdd $temp]
        }
    }
    return $cache($key)
}

#-----------------------------------------------------------------------
# Trim at 1.2 V and 27 C
#-----------------------------------------------------------------------
# A code on a rail fails the bench, since every trimmed figure would then
# belong to a part the trim could not centre.
proc bench::trim {} {
    set result [kited::trim::search [list bench::reading_at 1.2 27]]
    puts "trim_s = [dict get $result s]"
    puts "trim_z = [dict get $result z]"
    puts "trim_swing_mv = [format %.3f [dict get $result swing_mv]]"
    puts "trim_zero_mv = [format %.3f [dict get $result zero_mv]]"
    kited::trim::check $result
    return $result
}

proc bench::reading_at {vdd temp z s power} {
    return [reading $z $s $power $vdd $temp]
}

proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Every figure a command bench prints comes from the schematic netlist
# that the sign-off command supplies.
proc bench::run {body} {
    if {[catch {uplevel 1 $body} message options]} {
        catch bench::close
        puts stderr "bench failed: $message"
        exit 1
    }
    bench::close
    puts "source = schematic"
    exit 0
}
