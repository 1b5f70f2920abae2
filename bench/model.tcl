#=======================================================================
# model.tcl  Model parameters from block runs, checked on transistors
#=======================================================================
# Integration: trapezoidal at reltol 1e-4, as in session.tcl
# The static parameters come from one deck of separate blocks, each with
# its own ammeter or test source, at the codes that the part trims to.
# The poles and the wake delay belong to the whole signal path, so they
# come from steps and an enable edge of the whole circuit.
source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] model_sweep.tcl]

namespace eval model {
    variable root $::root
    variable v_input 0.25
    variable i_test  2e-6
    variable powers  {-20 -17 -14 -11 -8 -5}
    # Block runs for the square-law gain: the ends of the range and its
    # middle in dB, so the geometric mean weighs the range as the six
    # sweep powers do
    variable fit_powers {-20 -12.5 -5}
    variable middle_power -12.5
    # Die temperatures either side of the 27 C trim
    variable cold_c 0.0
    variable hot_c  85.0
    # Zero-code step of the pole runs, as in the averaging bench
    variable step_codes {4 12}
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
        "Xbias  vdd 0 iref en en_n vgb vbc vbz vbb vbt kited_bias" \
        "Xcore  vdd 0 rf rfpa vgb vbc en en_n fold_c kited_core" \
        "Vcore  fold_c fold 0" \
        "Xzdac  vdd 0 vbz z3 z2 z1 z0 en_n fold_z kited_zdac" \
        "Vzdac  fold_z fold 0" \
        "Xload  vdd 0 s3 s2 s1 s0 fold load vbt kited_sdac" \
        "Xsdac  vdd 0 s3 s2 s1 s0 fold_s load_s vbt kited_sdac" \
        "Itest  0 fold_s $i_test" \
        "Xbuf   vdd 0 vbb en_n in_b vout vout kited_buf" \
        "Vin    in_b 0 $v_input"]]
}

# reset returns the temperature to the deck's, so it is set after it.
proc model::block_run {handle z s power {temp 27} {tap 0}} {
    set extra [expr {$power eq "off" ? {rfon 0} : [list rfon 1 prf $power]}]
    foreach {name value} [list zcode $z scode $s tap $tap {*}$extra] {
        kited::spice::send $handle "alterparam $name=$value"
    }
    kited::spice::send $handle "reset"
    kited::spice::send $handle "option temp=$temp"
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

# Zero level of the blocks at one temperature: the load at the trimmed
# swing code carries the zero DAC and the core's no-RF current, and the
# buffer adds its offset
proc model::zero_level {off} {
    variable i_test
    variable v_input
    set load [expr {[dict get $off load] / $i_test}]
    return [expr {$load * ([dict get $off zdac] + [dict get $off core])
                  + [dict get $off out] - $v_input}]
}

proc model::detected {where on off} {
    set rise [expr {[dict get $on core] - [dict get $off core]}]
    if {$rise <= 0} {
        error "model: core current does not rise $where\
            ([format %.4g [expr {1e6 * $rise}]] uA)"
    }
    return $rise
}

#-----------------------------------------------------------------------
# Static parameters
#-----------------------------------------------------------------------
# The core and the zero DAC drive a swing DAC as in the circuit, each
# through its own ammeter, so the core works at its own fold voltage.
# A second swing DAC, fed by a test current, gives the load at s = 0
# and 15, and the buffer's offset comes from a held input.
proc model::fit_blocks {z s} {
    variable fit_powers
    variable middle_power
    variable v_input
    variable i_test
    variable cold_c
    variable hot_c
    set handle [kited::spice::open [block_deck]]
    kited::spice::send $handle "set num_threads=1"
    set low  [block_run $handle 0 0 off]
    set high [block_run $handle 15 15 off]
    set trimmed [block_run $handle $z $s off]
    set detect [dict create]
    foreach power $fit_powers {
        dict set detect $power [block_run $handle $z $s $power]
    }
    set pa_power [expr {$middle_power + 15}]
    set pa [block_run $handle $z $s $pa_power 27 1]
    set blocks [dict create]
    foreach temp [list $cold_c $hot_c] {
        dict set blocks $temp off [block_run $handle $z $s off $temp]
        dict set blocks $temp on  [block_run $handle $z $s $middle_power $temp]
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
    dict for {power run} $detect {
        set rise [detected "at $power dBm" $run $trimmed]
        lappend logs [expr {log($rise / pow(10.0, $power / 10.0))}]
    }
    set k [expr {exp([tcl::mathop::+ {*}$logs] / [llength $logs])}]
    set k_middle [expr {[detected "at $middle_power dBm" [dict get $detect $middle_power] $trimmed]
                        / pow(10.0, $middle_power / 10.0)}]
    set k_spread [expr {10.0 / log(10.0)
                        * ([tcl::mathfunc::max {*}$logs] - [tcl::mathfunc::min {*}$logs])}]

    # PA-output tap
    # One run, 15 dB above the middle power. The divider of the PA-output
    # tap gives the detector the same gate swing there as the line tap at
    # the middle power, so the law's bend is common to both taps, and the
    # middle reading is carried to the range's mean by the line tap's own
    # ratio of mean to middle.
    set k_pa [expr {[detected "at $pa_power dBm at the PA-output tap" $pa $trimmed]
                    / pow(10.0, $pa_power / 10.0) * $k / $k_middle}]

    # Temperature terms
    # The swing term is the ratio of load times detected current to its
    # 27 C value, read at the middle power only. The detected current
    # departs from a square law by k_spread_db across the range at 27 C,
    # through the exponential law's next term, which grows as the inverse
    # square of the thermal voltage. From 27 C that term changes by a
    # factor of 1.21 at 0 C and 0.70 at 85 C, so the ratio holds across
    # the range within a third of k_spread_db. Block runs of this deck at
    # -20 and -5 dBm (tt, z = 9, s = 6) read it within 0.04 dB of the
    # middle power's at both temperatures. The zero term is the blocks'
    # zero level less its 27 C value.
    set swing_27 [expr {[dict get $trimmed load] / $i_test
                        * [detected "at $middle_power dBm" [dict get $detect $middle_power] $trimmed]}]
    set zero_27 [zero_level $trimmed]
    set terms [dict create]
    foreach temp [list $cold_c $hot_c] {
        set off [dict get $blocks $temp off]
        set swing [expr {[dict get $off load] / $i_test
                         * [detected "at $middle_power dBm and $temp C" [dict get $blocks $temp on] $off]}]
        dict set terms $temp swing_db [expr {10.0 * log10($swing / $swing_27)}]
        dict set terms $temp zero [expr {[zero_level $off] - $zero_27}]
    }
    set swing_cold [expr {[dict get $terms $cold_c swing_db] / ($cold_c - 27.0)}]
    set swing_hot  [expr {[dict get $terms $hot_c swing_db] / ($hot_c - 27.0)}]
    set zero_cold  [expr {[dict get $terms $cold_c zero] / ($cold_c - 27.0)}]
    set zero_hot   [expr {[dict get $terms $hot_c zero] / ($hot_c - 27.0)}]

    foreach {name value} [list r_load_0 $r0 r_load_step $rstep i_zero_0 $i0 \
            i_zero_step $istep k_detect $k k_detect_pa $k_pa v_offset $offset \
            swing_tc_cold $swing_cold swing_tc_hot $swing_hot \
            zero_tc_cold $zero_cold zero_tc_hot $zero_hot] {
        if {![string is double -strict $value] || $value != $value} {
            error "model: block fit gave no number for $name"
        }
    }
    if {$r0 <= 0 || $rstep <= 0 || $istep <= 0 || $k <= 0 || $k_pa <= 0} {
        error "model: block fit out of sense (R_L0 $r0, R_Lu $rstep, I_Zu $istep,\
            K $k, K_PA $k_pa)"
    }
    return [dict create \
        params [dict create R_LOAD_0 $r0 R_LOAD_STEP $rstep I_ZERO_0 $i0 \
            I_ZERO_STEP $istep K_DETECT $k K_DETECT_PA $k_pa V_OFFSET $offset \
            SWING_TC_COLD $swing_cold SWING_TC_HOT $swing_hot \
            ZERO_TC_COLD $zero_cold ZERO_TC_HOT $zero_hot] \
        k_spread_db $k_spread terms $terms]
}

#-----------------------------------------------------------------------
# Averaging filter poles
#-----------------------------------------------------------------------
# No-RF zero-code steps of the whole circuit at the trimmed swing code.
# The envelope pole, under a fiftieth of the filter's, delays both
# crossings alike, so the 10 to 90% rise over ln 9 is the filter's pole
# (within 10 ppm for a two-pole step at these values).
proc model::node_wave {name node z s vdd temp extra t_end t_from} {
    bench::set_conditions $z $s $vdd $temp $extra
    bench::send "save v($node)"
    bench::send "tran 10n $t_end $t_from 10n"
    set path [file join $::env(SIGNOFF_DIR) $name.dat]
    file delete $path
    bench::send "wrdata $path v($node)"
    return [kited::wave::read_table $path]
}

# Points from t_from on
proc model::from_time {times values t_from} {
    set k [lsearch -sorted -real -bisect $times $t_from]
    set k [expr {max(0, $k)}]
    return [list [lrange $times $k end] [lrange $values $k end]]
}

proc model::filter_poles {s vdd temp} {
    variable step_codes
    lassign $step_codes z_from z_to
    set smoothing 10e-9
    set window 200e-9

    # Precharge: in the fast mode the filter node follows the output
    # through R_f after a step at 6 us
    set t_step 6e-6
    lassign [node_wave model_precharge xdut.xavg.flt $z_from $s $vdd $temp \
        [list rfon 0 ten 0 enable 1 avgmode 0 zcode2 $z_to tz $t_step] \
        [expr {$t_step + 10e-6}] [expr {$t_step - $window}]] times values
    set tau_pre [expr {[kited::wave::rise $times $values $smoothing $t_step] / log(9.0)}]

    # Averaging: avg rises at 3 us, where the output starts from the
    # precharged filter, and the step follows 10 us later
    set t_avg 3e-6
    set t_step 13e-6
    lassign [node_wave model_average vout $z_from $s $vdd $temp \
        [list rfon 0 ten 0 enable 1 avgmode 0 avgmode2 1 tavg $t_avg \
            zcode2 $z_to tz $t_step] \
        [expr {$t_step + 10e-6}] [expr {$t_avg - 2.0 * $window}]] times values
    set before [kited::wave::average $times $values [expr {$t_avg - $window}] $t_avg]
    set entered [kited::wave::average $times $values [expr {$t_avg + 20e-9}] [expr {$t_avg + 70e-9}]]
    lassign [from_time $times $values [expr {$t_step - $window}]] times values
    set tau_avg [expr {[kited::wave::rise $times $values $smoothing $t_step] / log(9.0)}]

    # alterparam holds its values through reset, so the fixture's fast
    # mode and held zero code are set back for the runs that follow
    bench::set_conditions $z_from $s $vdd $temp {avgmode 0 avgmode2 -1 tavg 1 zcode2 -1 tz 1}

    return [dict create TAU_PRE $tau_pre TAU_AVG $tau_avg jump [expr {$entered - $before}]]
}

#-----------------------------------------------------------------------
# Bench
#-----------------------------------------------------------------------
bench::run {
    # Trimmed part, its block runs and its transistor sweep
    bench::begin
    set fit [model::fit_blocks $z $s]
    set params [dict get $fit params]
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

    # Averaging filter
    set filter [model::filter_poles $s $vdd $temp]
    dict set params TAU_AVG [dict get $filter TAU_AVG]
    dict set params TAU_PRE [dict get $filter TAU_PRE]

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

    # Model at the same codes, line tap, fast mode, 27 C
    set levels [model_sweep::levels $params $z $s $model::powers 0]
    set comparison [model_sweep::compare $levels $model::powers $transistor]
    foreach power $model::powers error_db [dict get $comparison deviations] {
        bench::figure deviation_[string map {- m} $power]_dbm_db $error_db
    }

    # Figures
    bench::figure r_load_0_kohm     [expr {1e-3 * [dict get $params R_LOAD_0]}]
    bench::figure r_load_step_kohm  [expr {1e-3 * [dict get $params R_LOAD_STEP]}]
    bench::figure i_zero_0_ua       [expr {1e6 * [dict get $params I_ZERO_0]}]
    bench::figure i_zero_step_ua    [expr {1e6 * [dict get $params I_ZERO_STEP]}]
    bench::figure k_detect_ua_mw    [expr {1e6 * [dict get $params K_DETECT]}]
    bench::figure k_detect_pa_ua_mw [expr {1e6 * [dict get $params K_DETECT_PA]}]
    bench::figure k_spread_db       [dict get $fit k_spread_db]
    bench::figure v_offset_mv       [expr {1e3 * [dict get $params V_OFFSET]}]
    bench::figure tau_ns            [expr {1e9 * $tau}]
    bench::figure tau_avg_us        [expr {1e6 * [dict get $params TAU_AVG]}]
    bench::figure tau_pre_us        [expr {1e6 * [dict get $params TAU_PRE]}]
    bench::figure avg_jump_mv       [expr {1e3 * [dict get $filter jump]}]
    bench::figure t_wake_us         [expr {1e6 * $t_wake}]
    dict for {temp term} [dict get $fit terms] {
        set label [expr {$temp < 27 ? "cold" : "hot"}]
        bench::figure swing_${label}_db [dict get $term swing_db]
        bench::figure zero_${label}_mv  [expr {1e3 * [dict get $term zero]}]
    }
    bench::figure swing_tc_cold_db_k [dict get $params SWING_TC_COLD]
    bench::figure swing_tc_hot_db_k  [dict get $params SWING_TC_HOT]
    bench::figure zero_tc_cold_uv_k  [expr {1e6 * [dict get $params ZERO_TC_COLD]}]
    bench::figure zero_tc_hot_uv_k   [expr {1e6 * [dict get $params ZERO_TC_HOT]}]
    bench::figure model_zero_mv      [expr {1000.0 * [dict get $levels off]}]
    bench::figure zero_mv            [expr {1000.0 * $zero}]
    bench::figure error_db [dict get $comparison error_db]
}
