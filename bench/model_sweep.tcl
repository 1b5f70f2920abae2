#=======================================================================
# model_sweep.tcl  Real-number model sweep in Icarus, against transistors
#=======================================================================
namespace eval model_sweep {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable serial 0
}

#-----------------------------------------------------------------------
# Model run
#-----------------------------------------------------------------------
# The driver enables the model in the fast mode at 27 C, waits out the
# wake and then steps the power at the given tap, reading the output 30
# envelope time constants after each step. The waits are read from the
# instance, so an empty parameter dict runs the model as shipped.
proc model_sweep::levels {params z s powers tap} {
    variable root
    variable serial
    if {$tap ni {0 1}} {
        error "model_sweep: tap must be 0 or 1, got \"$tap\""
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "model_sweep: $tool is not on PATH"
        }
    }
    set name model_sweep[incr serial]
    set driver [file join $::env(SIGNOFF_DIR) $name.sv]
    set out [::open $driver w]
    puts $out "`timescale 1ns/1ps"
    puts $out "module $name;"
    puts $out "    real prf_dbm;"
    puts $out "    real temp_c;"
    puts $out "    real vout;"
    puts $out "    logic tap;"
    puts $out "    logic avg;"
    puts $out "    logic en;"
    puts $out "    logic \[3:0\] zcode;"
    puts $out "    logic \[3:0\] scode;"
    set overrides [lmap {key value} $params {format ".%s(%.9g)" $key $value}]
    puts $out "    kited_model #([join $overrides {, }]) dut ("
    puts $out "        .prf_dbm(prf_dbm), .tap(tap), .avg(avg), .temp_c(temp_c),"
    puts $out "        .en(en), .zcode(zcode), .scode(scode), .vout(vout));"
    puts $out "    initial begin"
    puts $out "        prf_dbm = -200.0; temp_c = 27.0; tap = 1'b$tap; avg = 1'b0;"
    puts $out "        en = 1'b0; zcode = 4'd$z; scode = 4'd$s;"
    puts $out "        #100 en = 1'b1;"
    puts $out "        #((dut.T_WAKE + 30.0 * dut.TAU) * 1.0e9);"
    puts $out "        \$display(\"model_out off %.9e\", vout);"
    foreach power $powers {
        puts $out "        prf_dbm = $power;"
        puts $out "        #(30.0 * dut.TAU * 1.0e9);"
        puts $out "        \$display(\"model_out $power %.9e\", vout);"
    }
    puts $out "        \$finish;"
    puts $out "    end"
    puts $out "endmodule"
    ::close $out

    set image [file join $::env(SIGNOFF_DIR) $name.vvp]
    file delete $image
    exec iverilog -g2012 -s $name -o $image [file join $root model kited.sv] $driver 2>@1
    set text [exec vvp -n $image 2>@1]
    set levels [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]} {
            error "model_sweep: model reported: [string trim $line]"
        }
        if {[regexp {^model_out (\S+) (\S+)$} [string trim $line] -> power value]} {
            dict set levels $power [kited::check::number model_sweep "model output at $power" $value]
        }
    }
    foreach power [list off {*}$powers] {
        if {![dict exists $levels $power]} {
            error "model_sweep: Icarus printed no output for $power:\n$text"
        }
    }
    return $levels
}

#-----------------------------------------------------------------------
# Comparison above zero
#-----------------------------------------------------------------------
# Each side's output above its own zero, as a ratio in dB, model over
# transistors. Returns the deviation at each power and the worst.
proc model_sweep::compare {levels powers above} {
    kited::check::same_length model_sweep powers $powers "transistor levels" $above
    set model_zero [dict get $levels off]
    set deviations {}
    set worst 0.0
    foreach power $powers transistor $above {
        set model_above [expr {[dict get $levels $power] - $model_zero}]
        if {$model_above <= 0 || $transistor <= 0} {
            error "model_sweep: no output above zero at $power dBm (model\
                [format %.4f [expr {1000.0 * $model_above}]] mV, transistors\
                [format %.4f [expr {1000.0 * $transistor}]] mV)"
        }
        set error_db [expr {10.0 * log10($model_above / $transistor)}]
        lappend deviations $error_db
        set worst [expr {max($worst, abs($error_db))}]
    }
    return [dict create deviations $deviations error_db $worst]
}
