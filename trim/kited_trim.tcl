#=======================================================================
# kited_trim.tcl  Trim one part and print its sweep
#=======================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require kited

namespace eval trim_command {
    variable root   $::root
    variable work   [file join $::root build trim]
    variable powers {-20 -17 -14 -11 -8 -5}

    # Reading source, its cache and the log of readings made
    variable source  {}
    variable label   {}
    variable cache   [dict create]
    variable log     {}
    variable failure {}

    # Model run
    variable model_image {}
    variable no_carrier  -120
}

#-----------------------------------------------------------------------
# Options
#-----------------------------------------------------------------------
proc trim_command::usage {} {
    puts "usage: tclsh trim/kited_trim.tcl ?--model? ?--callback FILE? ?--help?"
    puts "  --model          trim the real-number model model/kited.sv, run by iverilog"
    puts "  --callback FILE  trim the part read by proc reading {z s power} in FILE"
    puts "  --help           print this help and exit"
}

proc trim_command::options {arguments} {
    set options [dict create mode circuit callback {}]
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index} {
        set argument [lindex $arguments $index]
        switch -exact -- $argument {
            --help {
                dict set options mode help
                return $options
            }
            --model {
                if {[dict get $options mode] ne "circuit"} {
                    error "--model and --callback cannot be used together"
                }
                dict set options mode model
            }
            --callback {
                if {[dict get $options mode] ne "circuit"} {
                    error "--model and --callback cannot be used together"
                }
                if {$index + 1 >= $count} {
                    error "option --callback needs a file name"
                }
                set file [lindex $arguments [incr index]]
                if {[string trim $file] eq "" || [string match --* $file]} {
                    error "option --callback needs a file name, got \"$file\""
                }
                dict set options mode callback
                dict set options callback $file
            }
            default {
                error "unknown option \"$argument\", expected --model,\
                    --callback FILE or --help"
            }
        }
    }
    return $options
}

#-----------------------------------------------------------------------
# Checked and cached reading
#-----------------------------------------------------------------------
proc trim_command::fail {message} {
    variable failure
    set failure $message
    error $message
}

proc trim_command::reading {z s power} {
    variable source
    variable cache
    variable log
    set key [list $z $s $power]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set where "reading at z=$z s=$s power=$power"
    if {[catch {uplevel #0 [list {*}$source $z $s $power]} value]} {
        fail "$where failed: $value"
    }
    if {[catch {kited::check::number $where value $value} number]} {
        fail $number
    }
    dict set cache $key $number
    lappend log [list $z $s $power $number]
    return $number
}

#-----------------------------------------------------------------------
# Transistor circuit at tt, 1.2 V, 27 C
#-----------------------------------------------------------------------
proc trim_command::circuit_setup {} {
    variable root
    variable work
    variable source
    variable label

    # Netlists and kit
    set core [file join $root build layout kited_core.spice]
    if {![file readable $core]} {
        error "extracted core $core is missing, run `make extracted` first"
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""
        ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdk ihp-sg13g2 libs.tech ngspice models]
    set osdi   [file join $pdk ihp-sg13g2 libs.tech ngspice osdi]
    foreach library {cornerMOSlv cornerMOShv cornerRES cornerCAP cornerHBT cornerDIO sg13g2_bondpad} {
        if {![file readable [file join $models $library.lib]]} {
            error "PDK model library [file join $models $library.lib] is missing,\
                check PDK_ROOT"
        }
    }
    set modules [lsort [glob -nocomplain -directory $osdi *.osdi]]
    if {[llength $modules] == 0} {
        error "no OSDI models in $osdi, check PDK_ROOT"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $work

    # Header
    set header [file join $work header.spice]
    set out [open $header w]
    puts $out "* KITED trim header, tt, 1.2 V, 27 C"
    foreach {library section} {
        cornerMOSlv mos_tt
        cornerMOShv mos_tt
        cornerRES   res_typ
        cornerCAP   cap_typ
        cornerHBT   hbt_typ
        cornerDIO   dio_tt
    } {
        puts $out ".lib [file join $models $library.lib] $section"
    }
    puts $out ".include [file join $models sg13g2_bondpad.lib]"
    puts $out ".option seed=1 method=gear reltol=1e-4"
    puts $out ".temp 27"
    puts $out ".param vdd=1.2"
    close $out

    # Cells
    set netlist [file join $work cells.spice]
    set out [open $netlist w]
    puts $out "* KITED trim cells, extracted core and schematic cells"
    puts $out ".include \"$core\""
    foreach cell {kited_bias kited_zdac kited_sdac kited_avg kited_buf} {
        puts $out ".include \"[file join $root spice $cell.spice]\""
    }
    close $out

    # ngspice start-up file, read from its working directory
    set out [open [file join $work .spiceinit] w]
    puts $out "* KITED trim start-up"
    puts $out "set num_threads=1"
    puts $out "set ng_nomodcheck"
    puts $out "set numdgt=10"
    foreach module $modules {
        puts $out "osdi '$module'"
    }
    close $out

    # Session
    set ::env(SIGNOFF_HEADER)  $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR)     $work
    set ::env(SIGNOFF_VDD)     1.2
    set ::env(SIGNOFF_TEMP)    27
    set ::env(SIGNOFF_CORNER)  tt
    uplevel #0 [list source [file join $root bench session.tcl]]
    cd $work
    bench::open

    set source [list bench::reading_at 1.2 27]
    set label  "transistor circuit, extracted kited_core and schematic cells, tt, 1.2 V, 27 C"
}

proc trim_command::circuit_close {} {
    if {[namespace exists ::bench]} {
        bench::close
    }
}

#-----------------------------------------------------------------------
# Real-number model
#-----------------------------------------------------------------------
proc trim_command::model_setup {} {
    variable root
    variable work
    variable source
    variable label
    variable model_image

    set model [file join $root model kited.sv]
    if {![file readable $model]} {
        error "model $model is missing"
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    set build [file join $work model]
    file mkdir $build

    # Driver
    # The settling time is taken from the model instance, so the driver
    # follows any change of its default T_WAKE or TAU.
    set driver [file join $build kited_trim_driver.sv]
    set out [open $driver w]
    puts $out [string trim {
//=======================================================================
// kited_trim_driver.sv  One settled reading of kited_model
//=======================================================================
`timescale 1ns / 1ps
module kited_trim_driver;
    real        prf_dbm;
    logic       en;
    logic [3:0] zcode;
    logic [3:0] scode;
    real        vout;

    integer     z;
    integer     s;
    real        power;

    kited_model dut (
        .prf_dbm (prf_dbm),
        .en      (en),
        .zcode   (zcode),
        .scode   (scode),
        .vout    (vout)
    );

    initial begin
        en      = 1'b0;
        prf_dbm = -120.0;
        zcode   = 4'd8;
        scode   = 4'd8;
        if (!$value$plusargs("z=%d", z) || !$value$plusargs("s=%d", s)
                || !$value$plusargs("power=%f", power)) begin
            $display("driver: +z, +s and +power are needed");
            $finish;
        end
        zcode   = z[3:0];
        scode   = s[3:0];
        prf_dbm = power;
        #10;
        en = 1'b1;
        #((dut.T_WAKE + 20.0 * dut.TAU) * 1.0e9);
        $display("vout = %.12e", vout);
        $finish;
    end
endmodule
    }]
    close $out

    # Compile once
    set model_image [file join $build kited_model.vvp]
    file delete $model_image
    if {[catch {exec iverilog -g2012 -s kited_trim_driver -o $model_image \
            $driver $model 2>@1} message]} {
        error "iverilog failed on $model: [string trim $message]"
    }

    set source trim_command::model_reading
    set label  "real-number model model/kited.sv, iverilog"
}

proc trim_command::model_reading {z s power} {
    variable model_image
    variable no_carrier
    set level [expr {$power eq "off" ? $no_carrier : $power}]
    if {[catch {exec vvp -n $model_image +z=$z +s=$s +power=$level 2>@1} text]} {
        error "vvp failed: [string trim $text]"
    }
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]} {
            error "model reported: [string trim $line]"
        }
        if {[regexp {^\s*vout\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "vvp printed [llength $values] vout lines, expected 1: [string trim $text]"
    }
    return [lindex $values 0]
}

#-----------------------------------------------------------------------
# Callback file
#-----------------------------------------------------------------------
proc trim_command::callback_setup {file} {
    variable source
    variable label

    if {![file isfile $file] || ![file readable $file]} {
        error "callback file $file is missing or unreadable"
    }
    if {[catch {uplevel #0 [list source $file]} message]} {
        error "callback file $file failed to load: $message"
    }
    if {[info procs ::reading] eq ""} {
        error "callback file $file defines no proc reading {z s power}"
    }
    if {[llength [info args ::reading]] != 3} {
        error "proc reading in $file takes arguments\
            \"[info args ::reading]\", expected \"z s power\""
    }
    set source ::reading
    set label  "file $file"
}

#-----------------------------------------------------------------------
# Printout
#-----------------------------------------------------------------------
proc trim_command::millivolts {value} {
    return [format %.3f [expr {1000.0 * $value}]]
}

proc trim_command::print_search {result} {
    variable label
    variable log
    puts [format "%-10s %s" callback $label]
    puts [format "%-10s %d" s [dict get $result s]]
    puts [format "%-10s %d" z [dict get $result z]]
    puts [format "%-10s %.3f mV" V0 [dict get $result zero_mv]]
    puts [format "%-10s %.3f mV" S8 [dict get $result swing_mv]]

    # Search readings
    set rf  [dict get $result readings rf]
    set off [dict get $result readings off]
    puts ""
    puts "Search readings: [llength $log] ($rf with carrier, $off without)"
    puts [format "%4s %4s %7s %12s" z s power "out (mV)"]
    foreach entry $log {
        lassign $entry z s power value
        puts [format "%4d %4d %7s %12s" $z $s $power [millivolts $value]]
    }
}

proc trim_command::print_sweep {z s} {
    variable powers
    set zero [reading $z $s off]
    set rows [list [list off $zero]]
    foreach power $powers {
        lappend rows [list $power [reading $z $s $power]]
    }
    puts ""
    puts "Trimmed sweep at s = $s, z = $z"
    puts [format "%11s %12s %18s" "power (dBm)" "out (mV)" "above zero (mV)"]
    foreach row $rows {
        lassign $row power value
        puts [format "%11s %12s %18s" $power [millivolts $value] \
            [millivolts [expr {$value - $zero}]]]
    }
}

#-----------------------------------------------------------------------
# Trim
#-----------------------------------------------------------------------
proc trim_command::run {arguments} {
    set options [options $arguments]
    switch -exact -- [dict get $options mode] {
        help     { usage; return }
        circuit  { circuit_setup }
        model    { model_setup }
        callback { callback_setup [dict get $options callback] }
    }

    set result [kited::trim::search trim_command::reading]
    print_search $result
    flush stdout
    if {[catch {kited::trim::check $result} message]} {
        regsub {^kited::trim::check: } $message {} message
        error "trim ended out of range: $message"
    }

    print_sweep [dict get $result z] [dict get $result s]
}

# Any failure becomes one line on stderr. A reading that fails inside
# the search is reported as the reading found it, not as the search
# wrapped it.
if {[catch {trim_command::run $argv} message]} {
    if {$trim_command::failure ne ""} {
        set message $trim_command::failure
    }
    catch trim_command::circuit_close
    flush stdout
    puts stderr "kited_trim: [regsub -all {\s*\n\s*} [string trim $message] { }]"
    exit 1
}
if {[catch trim_command::circuit_close message]} {
    puts stderr "kited_trim: [regsub -all {\s*\n\s*} [string trim $message] { }]"
    exit 1
}
exit 0
