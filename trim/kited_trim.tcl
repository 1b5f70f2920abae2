#=======================================================================
# kited_trim.tcl  Trim one part and print its sweep
#=======================================================================
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require kited
source [file join $root bench session.tcl]

namespace eval trim_command {
    variable root   $::root
    variable script [file normalize [info script]]
    variable work   [file join $::root build trim]
    variable powers {-20 -17 -14 -11 -8 -5}
    variable search_power -8

    # Reading source and its cache
    variable source  {}
    variable label   {}
    variable tap     line
    variable mode    fast
    variable cache   [dict create]
    variable failure {}
    variable started [clock milliseconds]

    # Sweep workers, none for a sweep read in this process
    variable worker_source {}
    variable worker_job    {}
    variable jobs          1
    variable workers       [dict create]
    variable finished      {}

    # Model run
    variable model_image {}
    variable no_carrier  -120
}

#-----------------------------------------------------------------------
# Options
#-----------------------------------------------------------------------
proc trim_command::usage {} {
    puts "usage: tclsh trim/kited_trim.tcl ?--tap line|pa? ?--mode fast|avg? ?--jobs N?\
        ?--model|--callback FILE? ?--help?"
    puts "  --tap line|pa    tap driven, rf (line, default) or rfpa (pa, 15 dB higher)"
    puts "  --mode fast|avg  mode of the final sweep (fast by default), the search runs fast"
    puts "  --jobs N         sweep levels read side by side (nproc on the circuit; a callback"
    puts "                   sweep runs side by side only when N is given)"
    puts "  --model          trim the real-number model model/kited.sv, run by iverilog"
    puts "  --callback FILE  trim the part read by proc reading in FILE, {z s power} for the"
    puts "                   line tap in the fast mode, {z s power tap mode} for any"
    puts "  --help           print this help and exit"
}

# Value after an option, refused when missing or another option
proc trim_command::option_value {arguments index_name option accepted} {
    upvar 1 $index_name index
    set value [lindex $arguments [incr index]]
    if {$index >= [llength $arguments] || [string match --* $value]} {
        error "option $option needs a value, $accepted"
    }
    return $value
}

proc trim_command::options {arguments} {
    set options [dict create source circuit callback {} tap line mode fast jobs {}]
    set given {}
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument in {--tap --mode --jobs}} {
            if {$argument in $given} {
                error "option $argument given twice"
            }
            lappend given $argument
        }
        switch -exact -- $argument {
            --help {
                dict set options source help
                return $options
            }
            --model {
                if {[dict get $options source] ne "circuit"} {
                    error "--model and --callback cannot be used together"
                }
                dict set options source model
            }
            --callback {
                if {[dict get $options source] ne "circuit"} {
                    error "--model and --callback cannot be used together"
                }
                if {$index + 1 >= $count} {
                    error "option --callback needs a file name"
                }
                set file [lindex $arguments [incr index]]
                if {[string trim $file] eq "" || [string match --* $file]} {
                    error "option --callback needs a file name, got \"$file\""
                }
                dict set options source callback
                dict set options callback $file
            }
            --tap {
                set value [option_value $arguments index --tap "line or pa"]
                if {$value ni {line pa}} {
                    error "option --tap takes line or pa, got \"$value\""
                }
                dict set options tap $value
            }
            --mode {
                set value [option_value $arguments index --mode "fast or avg"]
                if {$value ni {fast avg}} {
                    error "option --mode takes fast or avg, got \"$value\""
                }
                dict set options mode $value
            }
            --jobs {
                set value [option_value $arguments index --jobs \
                    "a whole number of at least 1"]
                if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
                    error "option --jobs takes a whole number of at least 1,\
                        got \"$value\""
                }
                dict set options jobs [scan $value %d]
            }
            default {
                error "unknown option \"$argument\", expected --tap, --mode,\
                    --jobs, --model, --callback FILE or --help"
            }
        }
    }
    return $options
}

proc trim_command::core_count {} {
    if {[catch {exec nproc} text] || ![regexp {^\s*([0-9]+)\s*$} $text -> count]} {
        error "nproc did not give the core count ([string trim $text]),\
            give --jobs N"
    }
    return [expr {max(1, $count)}]
}

#-----------------------------------------------------------------------
# Checked and cached reading
#-----------------------------------------------------------------------
proc trim_command::fail {message} {
    variable failure
    set failure $message
    error $message
}

proc trim_command::where {z s power mode} {
    set where "reading at z=$z s=$s power=$power"
    if {$mode ne "fast"} {
        append where " mode=$mode"
    }
    return $where
}

proc trim_command::reading {z s power {mode fast}} {
    variable source
    variable cache
    set key [list $z $s $power $mode]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set where [where $z $s $power $mode]
    if {[catch {uplevel #0 [list {*}$source $z $s $power $mode]} value]} {
        fail "$where failed: $value"
    }
    if {[catch {kited::check::number $where value $value} number]} {
        fail $number
    }
    record $z $s $power $mode $number
    return $number
}

proc trim_command::search_reading {z s power} {
    return [reading $z $s $power fast]
}

# Cached, and printed as it lands
proc trim_command::record {z s power mode number} {
    variable cache
    variable started
    dict set cache [list $z $s $power $mode] $number
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "%4d %4d %7s  %-4s %11s %9.1f" $z $s $power $mode \
        [millivolts $number] $seconds]
    flush stdout
}

proc trim_command::reading_header {title} {
    puts ""
    puts $title
    puts [format "%4s %4s %7s  %-4s %11s %9s" z s power mode "out (mV)" "time (s)"]
    flush stdout
}

#-----------------------------------------------------------------------
# Transistor circuit at tt, 1.2 V, 27 C
#-----------------------------------------------------------------------
proc trim_command::circuit_setup {} {
    variable root
    variable work
    variable source
    variable label
    variable worker_source
    variable worker_job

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
    set spiceinit [file join $work .spiceinit]
    set out [open $spiceinit w]
    puts $out "* KITED trim start-up"
    puts $out "set num_threads=1"
    puts $out "set ng_nomodcheck"
    puts $out "set numdgt=10"
    foreach module $modules {
        puts $out "osdi '$module'"
    }
    close $out

    # Session
    session_environment $header $netlist $work
    cd $work
    bench::open

    set source trim_command::circuit_reading
    set label  "transistor circuit, extracted kited_core and schematic cells, tt, 1.2 V, 27 C"
    set worker_source circuit
    set worker_job [dict create header $header netlist $netlist spiceinit $spiceinit]
}

proc trim_command::session_environment {header netlist folder} {
    set ::env(SIGNOFF_HEADER)  $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR)     $folder
    set ::env(SIGNOFF_VDD)     1.2
    set ::env(SIGNOFF_TEMP)    27
    set ::env(SIGNOFF_CORNER)  tt
}

proc trim_command::circuit_reading {z s power mode} {
    return [bench::mode_reading $mode $z $s $power 1.2 27]
}

proc trim_command::circuit_close {} {
    bench::close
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
    # follows any change of its default T_WAKE, TAU or TAU_AVG.
    set driver [file join $build kited_trim_driver.sv]
    set out [open $driver w]
    puts $out [string trim {
//=======================================================================
// kited_trim_driver.sv  One settled reading of kited_model
//=======================================================================
`timescale 1ns / 1ps
module kited_trim_driver;
    real        prf_dbm;
    logic       tap;
    logic       avg;
    real        temp_c;
    logic       en;
    logic [3:0] zcode;
    logic [3:0] scode;
    real        vout;

    integer     z;
    integer     s;
    integer     tap_pa;
    integer     averaging;
    real        power;

    kited_model dut (
        .prf_dbm (prf_dbm),
        .tap     (tap),
        .avg     (avg),
        .temp_c  (temp_c),
        .en      (en),
        .zcode   (zcode),
        .scode   (scode),
        .vout    (vout)
    );

    initial begin
        en      = 1'b0;
        prf_dbm = -120.0;
        tap     = 1'b0;
        avg     = 1'b0;
        temp_c  = 27.0;
        zcode   = 4'd8;
        scode   = 4'd8;
        if (!$value$plusargs("z=%d", z) || !$value$plusargs("s=%d", s)
                || !$value$plusargs("power=%f", power)
                || !$value$plusargs("tap=%d", tap_pa)
                || !$value$plusargs("avg=%d", averaging)) begin
            $display("driver: +z, +s, +power, +tap and +avg are needed");
            $finish;
        end
        zcode   = z[3:0];
        scode   = s[3:0];
        tap     = tap_pa[0];
        avg     = averaging[0];
        prf_dbm = power;
        #10;
        en = 1'b1;
        #((dut.T_WAKE + 20.0 * (avg ? dut.TAU_AVG : dut.TAU)) * 1.0e9);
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

proc trim_command::model_reading {z s power mode} {
    variable model_image
    variable no_carrier
    variable tap
    set level [expr {$power eq "off" ? $no_carrier : $power}]
    set tap_pa [expr {$tap eq "pa" ? 1 : 0}]
    set averaging [expr {$mode eq "avg" ? 1 : 0}]
    if {[catch {exec vvp -n $model_image +z=$z +s=$s +power=$level \
            +tap=$tap_pa +avg=$averaging 2>@1} text]} {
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
    variable tap
    variable mode

    if {![file isfile $file] || ![file readable $file]} {
        error "callback file $file is missing or unreadable"
    }
    if {[catch {uplevel #0 [list source $file]} message]} {
        error "callback file $file failed to load: $message"
    }
    if {[info procs ::reading] eq ""} {
        error "callback file $file defines no proc reading {z s power}"
    }
    set arguments [info args ::reading]
    switch -- [llength $arguments] {
        3 {
            if {$tap ne "line" || $mode ne "fast"} {
                error "proc reading in $file takes \"$arguments\", which serves\
                    the line tap in the fast mode only; --tap $tap --mode $mode\
                    needs \"z s power tap mode\""
            }
        }
        5 {}
        default {
            error "proc reading in $file takes arguments \"$arguments\",\
                expected \"z s power\" or \"z s power tap mode\""
        }
    }
    set source trim_command::callback_reading
    set label  "file $file"
}

proc trim_command::callback_reading {z s power mode} {
    variable tap
    if {[llength [info args ::reading]] == 3} {
        return [uplevel #0 [list ::reading $z $s $power]]
    }
    return [uplevel #0 [list ::reading $z $s $power $tap $mode]]
}

#-----------------------------------------------------------------------
# Sweep workers
#-----------------------------------------------------------------------
# One child process a sweep level, each in its own folder. The child is
# this script started with --worker and a job dict, and it prints one
# line, kited_trim_value = V, or fails.
proc trim_command::level_name {level} {
    if {$level eq "off"} {
        return off
    }
    return [expr {$level < 0 ? "m[expr {-$level}]" : "p$level"}]
}

proc trim_command::relative {path} {
    variable root
    set prefix "$root/"
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc trim_command::start_worker {z s level} {
    variable work
    variable script
    variable worker_source
    variable worker_job
    variable workers
    variable tap
    variable mode

    set folder [file join $work [expr {$worker_source eq "circuit" ? "sweep" : "callback"}] \
        [level_name $level]]
    file delete -force $folder
    file mkdir $folder
    set job [dict merge $worker_job [dict create source $worker_source \
        folder $folder z $z s $s power $level tap $tap mode $mode]]
    set out [open [file join $folder job.txt] w]
    puts $out $job
    close $out

    if {[catch {open |[list [info nameofexecutable] $script --worker $job 2>@1] r} channel]} {
        error "cannot start the sweep worker in [relative $folder]: $channel"
    }
    fconfigure $channel -blocking 0 -translation auto
    dict set workers $channel [dict create z $z s $s level $level folder $folder \
        text {} ngspice {}]
    fileevent $channel readable [list trim_command::worker_output $channel]
}

proc trim_command::worker_output {channel} {
    variable workers
    variable finished
    set broken [catch {read $channel} data]
    if {$broken} {
        set data "\nkited_trim worker: read from the worker failed: $data\n"
    }
    set text "[dict get $workers $channel text]$data"
    dict set workers $channel text $text
    if {[regexp -line {^kited_trim_ngspice_pid = ([0-9]+)\s*$} $text -> process]} {
        dict set workers $channel ngspice $process
    }
    if {$broken || [eof $channel]} {
        fileevent $channel readable {}
        lappend finished $channel
    }
}

# Ends one worker and returns its value, or raises with the cause
proc trim_command::end_worker {channel} {
    variable workers
    set entry [dict get $workers $channel]
    dict unset workers $channel
    dict with entry {}

    fconfigure $channel -blocking 1
    set ending {}
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set ending "exited with status [lindex $code 2]" }
            CHILDKILLED { set ending "was killed by [lindex $code 2]" }
            default     { set ending "ended badly: $message" }
        }
    }
    set out [open [file join $folder worker.log] w]
    puts -nonewline $out $text
    close $out

    set name "sweep worker for z=$z s=$s power=$level ([relative $folder])"
    set values [regexp -all -line -inline {^kited_trim_value = (.*)$} $text]
    set complaint {}
    foreach line [split $text "\n"] {
        if {[regsub {^kited_trim worker: } $line {} bare]} {
            set complaint [string trim $bare]
        }
    }
    if {$ending ne ""} {
        if {$complaint ne ""} {
            error "$name $ending: $complaint"
        }
        error "$name $ending and gave no cause"
    }
    if {[llength $values] == 0} {
        error "$name ended without a value"
    }
    if {[llength $values] > 2} {
        error "$name printed [expr {[llength $values] / 2}] values, expected 1"
    }
    return [lindex $values 1]
}

# Stops the running workers after a failure. Each worker's ngspice is
# killed ahead of it, because a worker killed first would leave its
# ngspice running to the end of the transient.
proc trim_command::stop_workers {} {
    variable workers
    dict for {channel entry} $workers {
        set processes [pid $channel]
        if {[dict get $entry ngspice] ne ""} {
            set processes [linsert $processes 0 [dict get $entry ngspice]]
        }
        foreach process $processes {
            catch {exec kill $process}
        }
    }
}

proc trim_command::sweep_parallel {z s levels} {
    variable jobs
    variable workers
    variable finished
    variable mode
    set queue $levels
    set failed {}
    while {([llength $queue] > 0 && $failed eq "") || [dict size $workers] > 0} {
        while {$failed eq "" && [llength $queue] > 0 && [dict size $workers] < $jobs} {
            set queue [lassign $queue level]
            if {[catch {start_worker $z $s $level} message]} {
                set failed $message
                stop_workers
            }
        }
        if {[dict size $workers] == 0} {
            break
        }
        if {[llength $finished] == 0} {
            vwait trim_command::finished
        }
        set ended $finished
        set finished {}
        foreach channel $ended {
            set level [dict get $workers $channel level]
            if {[catch {end_worker $channel} value]} {
                if {$failed eq ""} {
                    set failed $value
                    stop_workers
                }
                continue
            }
            if {$failed ne ""} {
                continue
            }
            set where [where $z $s $level $mode]
            if {[catch {kited::check::number $where value $value} number]} {
                set failed $number
                stop_workers
                continue
            }
            record $z $s $level $mode $number
        }
    }
    if {$failed ne ""} {
        error $failed
    }
}

# Entry of a worker process
proc trim_command::worker {job} {
    variable tap
    variable mode
    if {[catch {dict size $job}]} {
        error "worker job is not a dict: $job"
    }
    foreach name {source folder z s power tap mode} {
        if {![dict exists $job $name]} {
            error "worker job has no $name"
        }
    }
    set tap    [dict get $job tap]
    set mode   [dict get $job mode]
    set folder [dict get $job folder]
    set z      [dict get $job z]
    set s      [dict get $job s]
    set power  [dict get $job power]
    set where  [where $z $s $power $mode]
    file mkdir $folder
    cd $folder

    switch -- [dict get $job source] {
        circuit {
            foreach name {header netlist spiceinit} {
                if {![dict exists $job $name] || ![file readable [dict get $job $name]]} {
                    error "worker job has no readable $name"
                }
            }
            file copy -force [dict get $job spiceinit] [file join $folder .spiceinit]
            session_environment [dict get $job header] [dict get $job netlist] $folder
            bench::use_tap $tap
            bench::open
            puts "kited_trim_ngspice_pid = [pid $bench::handle]"
            flush stdout
            if {[catch {circuit_reading $z $s $power $mode} value]} {
                error "$where failed: $value"
            }
            bench::close
        }
        callback {
            if {![dict exists $job callback]} {
                error "worker job has no callback"
            }
            callback_setup [dict get $job callback]
            if {[catch {callback_reading $z $s $power $mode} value]} {
                error "$where failed: $value"
            }
        }
        default {
            error "worker job has an unknown source \"[dict get $job source]\""
        }
    }
    puts "kited_trim_value = [kited::check::number $where value $value]"
}

#-----------------------------------------------------------------------
# Printout
#-----------------------------------------------------------------------
proc trim_command::millivolts {value} {
    return [format %.3f [expr {1000.0 * $value}]]
}

proc trim_command::print_setup {} {
    variable label
    variable tap
    variable mode
    variable jobs
    variable powers
    variable search_power
    variable worker_source
    set offset $bench::tap_offset
    puts [format "%-10s %s" callback $label]
    if {$tap eq "line"} {
        puts [format "%-10s %s" tap "line, rf driven and rfpa tied to vss"]
    } else {
        puts [format "%-10s %s" tap "pa, rfpa driven and rf tied to vss, 15 dB above the line tap"]
    }
    puts [format "%-10s %s" mode [expr {$mode eq "avg" ? "averaging" : "fast"}]]
    puts [format "%-10s %s" search "fast mode at [expr {$search_power + $offset}] dBm,\
        because the averaging mode settles to the same zero level (avg_zero_agreement, within 0.5 mV)"]
    set range "no RF and [expr {[lindex $powers 0] + $offset}] to\
        [expr {[lindex $powers end] + $offset}] dBm"
    if {$worker_source eq ""} {
        puts [format "%-10s %s" sweep "$range, one level at a time"]
    } else {
        puts [format "%-10s %s" sweep "$range, up to $jobs levels side by side"]
    }
    flush stdout
}

proc trim_command::print_search {result} {
    set rf  [dict get $result readings rf]
    set off [dict get $result readings off]
    puts ""
    puts [format "%-10s %d" s [dict get $result s]]
    puts [format "%-10s %d" z [dict get $result z]]
    puts [format "%-10s %.3f mV" V0 [dict get $result zero_mv]]
    puts [format "%-10s %.3f mV" S8 [dict get $result swing_mv]]
    puts [format "%-10s %s" readings "[expr {$rf + $off}] in the search,\
        $rf with carrier and $off without"]
    flush stdout
}

proc trim_command::trimmed_sweep {z s} {
    variable powers
    variable mode
    variable cache
    variable worker_source
    set levels [list off {*}[lmap power $powers {expr {$power + $bench::tap_offset}}]]
    set missing [lmap level $levels {
        if {[dict exists $cache [list $z $s $level $mode]]} continue
        set level
    }]
    reading_header "Sweep readings as they land, [llength $missing] new of [llength $levels]"
    if {$worker_source eq ""} {
        foreach level $missing {
            reading $z $s $level $mode
        }
    } else {
        sweep_parallel $z $s $missing
    }

    set zero [dict get $cache [list $z $s off $mode]]
    puts ""
    puts "Trimmed sweep at s = $s, z = $z"
    puts [format "%11s %12s %18s" "power (dBm)" "out (mV)" "above zero (mV)"]
    foreach level $levels {
        set value [dict get $cache [list $z $s $level $mode]]
        puts [format "%11s %12s %18s" $level [millivolts $value] \
            [millivolts [expr {$value - $zero}]]]
    }
}

#-----------------------------------------------------------------------
# Trim
#-----------------------------------------------------------------------
proc trim_command::run {arguments} {
    variable tap
    variable mode
    variable jobs
    variable search_power
    variable worker_source
    variable worker_job

    set options [options $arguments]
    if {[dict get $options source] eq "help"} {
        usage
        return
    }
    set tap  [dict get $options tap]
    set mode [dict get $options mode]
    bench::use_tap $tap
    set jobs [dict get $options jobs]
    if {$jobs eq "" && [dict get $options source] eq "circuit"} {
        set jobs [core_count]
    }

    switch -exact -- [dict get $options source] {
        circuit  { circuit_setup }
        model    { model_setup }
        callback {
            set file [file normalize [dict get $options callback]]
            callback_setup $file
            if {$jobs ne ""} {
                set worker_source callback
                set worker_job [dict create callback $file]
            }
        }
    }
    print_setup

    reading_header "Search readings as they land"
    set result [kited::trim::search trim_command::search_reading \
        -power [expr {$search_power + $bench::tap_offset}]]
    print_search $result
    if {[catch {kited::trim::check $result} message]} {
        regsub {^kited::trim::check: } $message {} message
        error "trim ended out of range: $message"
    }

    # The search's session is closed before the workers start, so no
    # more than the job count of ngspice processes run at once
    if {[dict get $options source] eq "circuit"} {
        circuit_close
    }
    trimmed_sweep [dict get $result z] [dict get $result s]
}

#-----------------------------------------------------------------------
# Entry
#-----------------------------------------------------------------------
# Any failure becomes one line on stderr. A reading that fails inside
# the search is reported as the reading found it, not as the search
# wrapped it.
if {[lindex $argv 0] eq "--worker"} {
    if {[llength $argv] != 2 || [catch {trim_command::worker [lindex $argv 1]} message]} {
        if {[llength $argv] != 2} {
            set message "--worker takes one job dict"
        }
        catch bench::close
        flush stdout
        puts stderr "kited_trim worker: [regsub -all {\s*\n\s*} [string trim $message] { }]"
        exit 1
    }
    exit 0
}
if {[catch {trim_command::run $argv} message]} {
    if {$trim_command::failure ne ""} {
        set message $trim_command::failure
    }
    catch bench::close
    catch trim_command::stop_workers
    flush stdout
    puts stderr "kited_trim: [regsub -all {\s*\n\s*} [string trim $message] { }]"
    exit 1
}
if {[catch bench::close message]} {
    puts stderr "kited_trim: [regsub -all {\s*\n\s*} [string trim $message] { }]"
    exit 1
}
exit 0
