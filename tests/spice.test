#=======================================================================
# spice.test  ngspice pipe-mode driver checks
#=======================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set divider [file join $test_root tests cases divider.cir]

proc with_divider {script} {
    set handle [kited::spice::open $::divider]
    set code [catch {uplevel 1 [list apply [list {handle} $script] $handle]} result options]
    catch {kited::spice::close $handle}
    return -options $options $result
}

#-----------------------------------------------------------------------
# Simulation
#-----------------------------------------------------------------------

test spice-1.1 {1k over 3k divider from 1 V reads 0.75 V} -body {
    with_divider {
        kited::spice::send $handle "tran 1n 10n"
        set text [kited::spice::send $handle "meas tran tap find v(n) at=5n"]
        near [kited::spice::value $text tap] 0.75 1e-6
    }
} -result ok

test spice-1.2 {print of a vector element} -body {
    with_divider {
        kited::spice::send $handle "op"
        near [kited::spice::value [kited::spice::send $handle "print v(in)"] v(in)] 1.0 1e-9
    }
} -result ok

test spice-1.3 {handle closes cleanly} -body {
    set handle [kited::spice::open $divider]
    kited::spice::close $handle
} -result {}

test spice-1.4 {environment is set for ngspice only} -body {
    unset -nocomplain ::env(KITED_PROBE)
    set handle [kited::spice::open $divider {KITED_PROBE 42}]
    set text [kited::spice::send $handle "echo \$KITED_PROBE"]
    kited::spice::close $handle
    list [string trim $text] [info exists ::env(KITED_PROBE)]
} -result {42 0}

#-----------------------------------------------------------------------
# Failures
#-----------------------------------------------------------------------

test spice-2.1 {garbled command raises} -body {
    with_divider {
        kited::spice::send $handle "trna 1n 10n"
    }
} -returnCodes error -match glob -result {*no such command*}

test spice-2.2 {unknown vector raises} -body {
    with_divider {
        kited::spice::send $handle "tran 1n 10n"
        kited::spice::send $handle "meas tran tap find v(nosuch) at=5n"
    }
} -returnCodes error -match glob -result {*no such vector*}

test spice-2.3 {measure outside the run raises} -body {
    with_divider {
        kited::spice::send $handle "tran 1n 10n"
        kited::spice::send $handle "meas tran tap find v(n) at=50n"
    }
} -returnCodes error -match glob -result {*out of interval*}

test spice-2.4 {ngspice exit before the marker raises} -body {
    with_divider {
        kited::spice::send $handle "quit"
    }
} -returnCodes error -match glob -result {*ngspice exited before KITED_DONE_*}

test spice-2.5 {missing deck} -body {
    kited::spice::open [file join $test_root tests cases no_such_deck.cir]
} -returnCodes error -match glob -result {*missing or unreadable*}

test spice-2.6 {send on a closed handle} -body {
    set handle [kited::spice::open $divider]
    kited::spice::close $handle
    kited::spice::send $handle "op"
} -returnCodes error -match glob -result {*not an open ngspice handle*}

#-----------------------------------------------------------------------
# Value parsing
#-----------------------------------------------------------------------

test spice-3.1 {compact value line} -body {
    kited::spice::value "x = 1.234e-03" x
} -result 0.001234

test spice-3.2 {padded value line among others} -body {
    kited::spice::value "Circuit: test\nname                =  1.2e-03\nother = 5" name
} -result 0.0012

test spice-3.3 {name absent} -body {
    kited::spice::value "other = 5" tap
} -returnCodes error -match glob -result {*no "tap = value" line*}

test spice-3.4 {garbled number} -body {
    kited::spice::value "tap = 1.2.3" tap
} -returnCodes error -match glob -result {*tap is not a number*}

test spice-3.5 {not a number} -body {
    kited::spice::value "tap = nan" tap
} -returnCodes error -match glob -result {*tap is not a finite number*}

test spice-3.6 {empty text} -body {
    kited::spice::value "" tap
} -returnCodes error -match glob -result {*no "tap = value" line*}

test spice-3.7 {prefix of a longer name is not taken} -body {
    kited::spice::value "tap_high = 2.0" tap
} -returnCodes error -match glob -result {*no "tap = value" line*}

cleanupTests
