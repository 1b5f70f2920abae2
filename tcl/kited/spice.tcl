#=======================================================================
# spice.tcl  ngspice pipe-mode driver
#=======================================================================

namespace eval kited::spice {
    # Limits on one reply, lines and idle milliseconds
    variable max_lines 200000
    variable idle_ms   600000

    variable serial
    variable wake
    array set serial {}
    array set wake {}

    # Case-insensitive patterns that mark a failed command
    variable error_patterns {
        {^\s*error}
        {error:}
        {due to error}
        {no such vector}
        {no such command}
        {no such file}
        {is not available}
        {unknown parameter}
        {simulation\(s\) aborted}
        {timestep too small}
    }
}

#-----------------------------------------------------------------------
# Reply reader
#-----------------------------------------------------------------------

# The channel is read without blocking so that a hung simulator raises
# after idle_ms instead of stalling the caller. The prompt and the echo
# of each command are dropped, so a command that names an error string
# cannot trip the scan.
proc kited::spice::reply {handle marker commands} {
    variable max_lines
    variable idle_ms
    variable wake
    variable error_patterns

    set lines {}
    set count 0
    while {1} {
        if {[catch {gets $handle line} length]} {
            error "kited::spice: read from ngspice failed: $length"
        }
        if {$length >= 0} {
            set line [string trimright $line "\r"]
            if {[string trim $line] eq $marker} {
                break
            }
            if {[incr count] > $max_lines} {
                error "kited::spice: no $marker within $max_lines lines"
            }
            regsub {^ngspice \d+ -> } $line {} bare
            if {[lsearch -exact $commands [string trim $bare]] >= 0} {
                continue
            }
            lappend lines $bare
            continue
        }
        if {[eof $handle]} {
            error "kited::spice: ngspice exited before $marker\
                [join [lrange $lines end-10 end] "\n"]"
        }

        # Wait for input
        set wake($handle) ""
        fileevent $handle readable [list set [namespace current]::wake($handle) ready]
        set timer [after $idle_ms [list set [namespace current]::wake($handle) idle]]
        vwait [namespace current]::wake($handle)
        after cancel $timer
        fileevent $handle readable {}
        if {$wake($handle) eq "idle"} {
            error "kited::spice: no output from ngspice for $idle_ms ms\
                while waiting for $marker"
        }
    }
    unset -nocomplain wake($handle)

    # Error scan
    set text [join $lines "\n"]
    foreach line $lines {
        foreach pattern $error_patterns {
            if {[regexp -nocase -- $pattern $line]} {
                error "kited::spice: ngspice reported an error: [string trim $line]"
            }
        }
    }
    return $text
}

proc kited::spice::marker {handle} {
    variable serial
    return "KITED_DONE_[incr serial($handle)]"
}

#-----------------------------------------------------------------------
# Open, send, close
#-----------------------------------------------------------------------

# env is a dict of environment variables set for the ngspice process only
proc kited::spice::open {deck {env {}}} {
    set where kited::spice::open
    if {[string trim $deck] eq ""} {
        error "$where: deck name is empty"
    }
    if {![file readable $deck]} {
        error "$where: deck $deck is missing or unreadable"
    }
    if {[catch {dict size $env}] || [llength $env] % 2 != 0} {
        error "$where: env must be a dict of variable names and values"
    }
    if {[auto_execok ngspice] eq ""} {
        error "$where: ngspice is not on PATH"
    }

    # Child environment
    set saved {}
    dict for {name value} $env {
        if {[info exists ::env($name)]} {
            dict set saved $name [list 1 $::env($name)]
        } else {
            dict set saved $name [list 0 {}]
        }
        set ::env($name) $value
    }
    set failed [catch {::open [list |ngspice -p $deck 2>@1] r+} handle]
    dict for {name entry} $saved {
        lassign $entry existed value
        if {$existed} {
            set ::env($name) $value
        } else {
            unset ::env($name)
        }
    }
    if {$failed} {
        error "$where: cannot start ngspice: $handle"
    }
    fconfigure $handle -buffering line -blocking 0 -translation auto

    # Wait for the deck to load
    variable serial
    set serial($handle) 0
    if {[catch {send $handle ""} message]} {
        catch {::close $handle}
        unset -nocomplain serial($handle)
        error "$where: deck $deck did not load: $message"
    }
    return $handle
}

proc kited::spice::send {handle command} {
    variable serial
    set where kited::spice::send
    if {![info exists serial($handle)]} {
        error "$where: $handle is not an open ngspice handle"
    }
    if {[string first "\n" $command] >= 0} {
        error "$where: command must be a single line"
    }
    set marker [marker $handle]
    set commands [list "echo $marker"]
    if {[string trim $command] ne ""} {
        lappend commands [string trim $command]
    }
    if {[catch {
        if {[string trim $command] ne ""} {
            puts $handle $command
        }
        puts $handle "echo $marker"
        flush $handle
    } message]} {
        error "$where: cannot write to ngspice: $message"
    }
    return [reply $handle $marker $commands]
}

# ngspice prints "name = 1.234e-03" with any run of spaces around "="
proc kited::spice::value {text name} {
    set where kited::spice::value
    if {[string trim $name] eq ""} {
        error "$where: vector name is empty"
    }
    set pattern "^\\s*[regsub -all {[][\\.^$*+?(){}|]} $name {\\&}]\\s*=\\s*(\\S+)"
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase -- $pattern $line -> number]} {
            set found $number
        }
    }
    if {$found eq ""} {
        error "$where: no \"$name = value\" line in ngspice output"
    }
    if {[catch {kited::check::number $where $name $found} number]} {
        error $number
    }
    return $number
}

proc kited::spice::close {handle} {
    variable serial
    if {![info exists serial($handle)]} {
        error "kited::spice::close: $handle is not an open ngspice handle"
    }
    unset serial($handle)

    # Drain to end of file before closing, because closing the read side
    # first kills ngspice with a broken pipe and close reports that.
    catch {
        puts $handle quit
        flush $handle
    }
    fconfigure $handle -blocking 1
    catch {read $handle}
    if {[catch {::close $handle} message]} {
        error "kited::spice::close: ngspice ended badly: $message"
    }
}
