#=======================================================================
# model.tcl  Model parameters from block runs, checked on transistors
#=======================================================================
# Integration: trapezoidal at reltol 1e-4, as in session.tcl
# The static parameters come from one deck of separate blocks, each with
# its own ammeter or test source, at the codes that the part trims to.
# The envelope pole and the wake delay belong to the whole signal path,
# so they come from a step and an enable edge of the whole circuit.
source [file join [file dirname [info script]] session.tcl]

namespace eval model {
    variable root $::root
    variable v_input 0.25
    variable i_test  2e-6
    variable powers  {-20 -17 -14 -11 -8 -5}
    # Block runs for the square-law gain: the ends of the range and its
    # middle in dB, so the geometric mean weighs the range as the six
    # sweep powers do
    variable fit_powers {-20 -12.5 -5}
}

#-----------------------------------------------------------------------
# Block deck
#-----------------------------------------------------------------------
proc model::block_deck {} {
    variable root
    variable v_input
    variable i_test
    return [bench::write_deck blocks.sp "* KITED model block runs" [list \
        ".param prf=-8 rfon=0 tap=0 trf=$bench::t_rf ten=0 zcode=0 scode=0 tramp=0 enable=1" \
        ".include \"[file join $root bench fixture.spice]\"" \
        "Xbias  vdd 0 iref en en_n vgb vbc vbz vbb kited_bias" \
        "Xcore  vdd 0 rf rfpa vgb vbc en en_n fold_c kited_core" \
        "Vcore  fold_c fold 0" \
        "Xzdac  vdd 0 vbz z3 z2 z1 z0 en_n fold_z kited_zdac" \
        "Vzdac  fold_z fold 0" \
        "Xload  vdd 0 s3 s2 s1 s0 fold load kited_sdac" \
        "Xsdac  vdd 0 s3 s2 s1 s0 fold_s load_s kited_sdac" \
        "Itest  0 fold_s $i_test" \
        "Xbuf   vdd 0 vbb en_n in_b vout vout kited_buf" \
        "Vin    in_b 0 $v_input"]]
}

proc model::block_run {handle z s power} {
    set extra [expr {$power eq "off" ? {rfon 0} : [list rfon 1 prf $power]}]
    foreach {name value} [list zcode $z scode $s {*}$extra] {
        kited::spice::send $handle "alterparam $name=$value"
    }
    kited::spice::send $handle "reset"
    kited::spice::send $handle "option temp=27"
    kited::spice::send $handle "option method=trap reltol=1e-4"
    kited::spice::send $handle "save i(vcore) i(vzdac) v(load_s) v(vout)"
    set names {core i(vcore) zdac i(vzdac) load v(load_s) out v(vout)}
    if {$power eq "off"} {
        kited::spice::send $handle "tran 10n $bench::t_off 0 10n"
        set to $bench::t_off
        set from [expr {$to - $bench::off_window}]
    } else {
        set to [expr {$bench::t_rf + $bench::rf_length}]
        kited::spice::send $handle "tran 20p $to 0 10n"
        set from [expr {$to - $bench::periods / $bench::carrier}]
    }
    set result {}
    dict for {key expression} $names {
        set name m[incr ::model::serial]
        kited::spice::send $handle "meas tran $name avg $expression from=$from to=$to"
        dict set result $key [kited::spice::value [kited::spice::send $handle "print $name"] $name]
    }
    return $result
}
set model::serial 0

#-----------------------------------------------------------------------
# Static parameters
#-----------------------------------------------------------------------
# The core and the zero DAC drive a swing DAC as in the circuit, each
# through its own ammeter, so the core works at its own fold voltage.
# A second swing DAC, fed by a test current, gives the load at s = 0
# and 15, and the buffer's offset comes from a held input.
proc model::fit_blocks {z s} {
    variable fit_powers
    variable v_input
    variable i_test
    set handle [kited::spice::open [block_deck]]
    kited::spice::send $handle "set num_threads=1"
    set low  [block_run $handle 0 0 off]
    set high [block_run $handle 15 15 off]
    set trimmed [block_run $handle $z $s off]
    set detect {}
    foreach power $fit_powers {
        lappend detect [dict get [block_run $handle $z $s $power] core]
    }
    kited::spice::close $handle

    set core_off [dict get $trimmed core]
    set r0 [expr {[dict get $low load] / $i_test}]
    set rstep [expr {([dict get $high load] - [dict get $low load]) / (15.0 * $i_test)}]
    set istep [expr {([dict get $high zdac] - [dict get $low zdac]) / 15.0}]
    set i0 [expr {[dict get $trimmed zdac] - $z * $istep + $core_off}]
    set offset [expr {[dict get $low out] - $v_input}]

    # Square-law gain as the geometric mean of current over power, which
    # weighs every power alike in dB
    set logs {}
    foreach power $fit_powers current $detect {
        set rise [expr {$current - $core_off}]
        if {$rise <= 0} {
            error "model: core current does not rise at $power dBm\
                ([format %.4g [expr {1e6 * $rise}]] uA)"
        }
        lappend logs [expr {log($rise / pow(10.0, $power / 10.0))}]
    }
    set k [expr {exp([tcl::mathop::+ {*}$logs] / [llength $logs])}]

    foreach {name value} [list r_load_0 $r0 r_load_step $rstep i_zero_0 $i0 \
            i_zero_step $istep k_detect $k v_offset $offset] {
        if {![string is double -strict $value] || $value != $value} {
            error "model: block fit gave no number for $name"
        }
    }
    if {$r0 <= 0 || $rstep <= 0 || $istep <= 0 || $k <= 0} {
        error "model: block fit out of sense (R_L0 $r0, R_Lu $rstep, I_Zu $istep, K $k)"
    }
    return [dict create R_LOAD_0 $r0 R_LOAD_STEP $rstep I_ZERO_0 $i0 \
        I_ZERO_STEP $istep K_DETECT $k V_OFFSET $offset]
}

#-----------------------------------------------------------------------
# Model run in Icarus
#-----------------------------------------------------------------------
# The driver enables the model, waits out the wake and then steps the
# power, reading the output 30 time constants after each step.
proc model::run_model {params z s powers} {
    variable root
    set dir $::env(SIGNOFF_DIR)
    set tau_ns  [expr {1e9 * [dict get $params TAU]}]
    set wake_ns [expr {1e9 * [dict get $params T_WAKE]}]
    set driver [file join $dir model_sweep.sv]
    set out [::open $driver w]
    puts $out "`timescale 1ns/1ps"
    puts $out "module model_sweep;"
    puts $out "    real prf_dbm;"
    puts $out "    real vout;"
    puts $out "    logic en;"
    puts $out "    logic \[3:0\] zcode;"
    puts $out "    logic \[3:0\] scode;"
    set overrides [lmap {name value} $params {format ".%s(%.9g)" $name $value}]
    puts $out "    kited_model #([join $overrides {, }]) dut ("
    puts $out "        .prf_dbm(prf_dbm), .en(en), .zcode(zcode), .scode(scode), .vout(vout));"
    puts $out "    initial begin"
    puts $out "        prf_dbm = -200.0; en = 1'b0; zcode = 4'd$z; scode = 4'd$s;"
    puts $out "        #100 en = 1'b1;"
    puts $out "        #[format %.3f [expr {$wake_ns + 30.0 * $tau_ns}]];"
    puts $out "        \$display(\"model_out off %.9e\", vout);"
    foreach power $powers {
        puts $out "        prf_dbm = $power;"
        puts $out "        #[format %.3f [expr {30.0 * $tau_ns}]];"
        puts $out "        \$display(\"model_out $power %.9e\", vout);"
    }
    puts $out "        \$finish;"
    puts $out "    end"
    puts $out "endmodule"
    ::close $out

    set image [file join $dir model_sweep.vvp]
    file delete $image
    exec iverilog -g2012 -o $image [file join $root model kited.sv] $driver 2>@1
    set text [exec vvp -n $image 2>@1]
    set levels [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^model_out (\S+) (\S+)$} [string trim $line] -> power value]} {
            dict set levels $power [kited::check::number model "model output at $power" $value]
        }
    }
    foreach power [list off {*}$powers] {
        if {![dict exists $levels $power]} {
            error "model: Icarus printed no output for $power:\n$text"
        }
    }
    return $levels
}

#-----------------------------------------------------------------------
# Bench
#-----------------------------------------------------------------------
bench::run {
    # Trimmed part, its block runs and its transistor sweep
    bench::begin
    set params [model::fit_blocks $z $s]
    set zero [bench::reading $z $s off $vdd $temp]
    set transistor {}
    foreach power $model::powers {
        lappend transistor [expr {[bench::reading $z $s $power $vdd $temp] - $zero}]
    }

    # Envelope pole from the 10 to 90% rise of a step to -5 dBm
    set t_end [expr {$bench::t_rf + 400e-9}]
    lassign [bench::wave model_step $z $s $vdd $temp \
        [list rfon 1 prf -5 trf $bench::t_rf ten 0 enable 1] 20p $t_end \
        [expr {$bench::t_rf - 100e-9}] 1n] times values
    set rise [kited::wave::rise $times $values [expr {1.0 / $bench::carrier}] $bench::t_rf]
    set tau [expr {$rise / log(9.0)}]
    dict set params TAU $tau

    # Wake delay: the model reaches 1% of its zero level T_WAKE plus
    # ln(100) time constants after the enable edge
    set t_enable 200e-9
    lassign [bench::wave model_wake $z $s $vdd $temp \
        [list rfon 0 ten $t_enable enable 1] 5n [expr {$t_enable + 6e-6}] 0 5n] times values
    set wake [kited::wave::settle $times $values $t_enable $zero 0.01]
    set t_wake [expr {$wake - log(100.0) * $tau}]
    if {$t_wake <= 0} {
        error "model: wake of [format %.3f [expr {1e6 * $wake}]] us is shorter than\
            the pole's own settling"
    }
    dict set params T_WAKE $t_wake

    # Model at the same codes
    set levels [model::run_model $params $z $s $model::powers]
    set model_zero [dict get $levels off]
    set worst 0.0
    foreach power $model::powers above $transistor {
        set model_above [expr {[dict get $levels $power] - $model_zero}]
        if {$model_above <= 0 || $above <= 0} {
            error "model: no output above zero at $power dBm (model\
                [format %.4f [expr {1000.0 * $model_above}]] mV, transistors\
                [format %.4f [expr {1000.0 * $above}]] mV)"
        }
        set error_db [expr {10.0 * log10($model_above / $above)}]
        bench::figure deviation_[string map {- m} $power]_dbm_db $error_db
        set worst [expr {max($worst, abs($error_db))}]
    }

    # Figures
    bench::figure r_load_0_kohm    [expr {1e-3 * [dict get $params R_LOAD_0]}]
    bench::figure r_load_step_kohm [expr {1e-3 * [dict get $params R_LOAD_STEP]}]
    bench::figure i_zero_0_ua      [expr {1e6 * [dict get $params I_ZERO_0]}]
    bench::figure i_zero_step_ua   [expr {1e6 * [dict get $params I_ZERO_STEP]}]
    bench::figure k_detect_ua_mw   [expr {1e6 * [dict get $params K_DETECT]}]
    bench::figure v_offset_mv      [expr {1e3 * [dict get $params V_OFFSET]}]
    bench::figure tau_ns           [expr {1e9 * $tau}]
    bench::figure t_wake_us        [expr {1e6 * $t_wake}]
    bench::figure model_zero_mv    [expr {1000.0 * $model_zero}]
    bench::figure zero_mv          [expr {1000.0 * $zero}]
    bench::figure error_db $worst
}
