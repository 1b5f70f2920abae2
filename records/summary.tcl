#=======================================================================
# summary.tcl  doc/records.rst from the logs of the RF records
#=======================================================================

namespace eval summary {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable benches {avg_agree avg_switch pa_overload}

    # Table rows: bench, figure, words, unit, criterion and format.
    # within and max rows are judged by the bench against the limit it
    # prints. Printed rows carry no criterion.
    variable rows {
        avg_agree   agree_mv           "Averaging level less the fast reading, -5 dBm"          mV  within %+.3f
        avg_agree   drift_uv           "Averaging level, change over its last 0.5 us"           uV  within %+.1f
        avg_agree   above_mv           "Fast reading above the zero level"                      mV  printed %.1f
        avg_agree   drop_excursion_mv  "Largest excursion after avg falls"                      mV  printed %+.3f
        avg_switch  precharge_lag_mv   "C_f less the output, 0.5 us after the carrier starts"   mV  printed %+.1f
        avg_switch  precharge_db       "C_f against the output before avg rises"                dB  within %+.4f
        avg_switch  fast_drift_db      "Fast reading, change over 100 ns before avg rises"      dB  within %+.5f
        avg_switch  avg_drift_db       "Averaging level, change over its last 0.5 us"           dB  within %+.5f
        avg_switch  raise_settle_us    "Settling into 0.1 dB of the averaging level after avg rises" us max %.3f
        avg_switch  raise_excursion_mv "Largest excursion after avg rises"                      mV  printed %+.3f
        avg_switch  avg_less_fast_db   "Averaging level against the fast reading"               dB  printed %+.5f
        avg_switch  drop_settle_us     "Settling into 0.1 dB of the fast reading after avg falls" us max    %.3f
        avg_switch  return_db          "Fast reading 1 us after avg falls, against the first"   dB  within %+.5f
        avg_switch  drop_excursion_mv  "Largest excursion after avg falls"                      mV  printed %+.3f
        pa_overload overload_db        "Output at +15 dBm against the +7 dBm reading"           dB  printed %+.2f
        pa_overload recover_db         "Output 1 us after the step to +7 dBm, against its reading" dB within %+.3f
        pa_overload recover_us         "Last exit from 0.2 dB of the +7 dBm reading"            us  printed %.3f
        pa_overload recover_dip_mv     "Lowest output after the step, less the +7 dBm reading"  mV  printed %+.2f
        pa_overload end_db             "Output 2 us after the step, against the +7 dBm reading" dB  printed %+.3f
    }

    # Settling rows whose flag says the wave ended outside the band
    variable settle_flags {
        raise_settle_us raise_settled
        drop_settle_us  drop_settled
        recover_us      recover_settled
    }
}

#-----------------------------------------------------------------------
# Log reading
#-----------------------------------------------------------------------

# Every "name = value" line of a bench log. The value must be a number,
# but for the netlist label, and a name printed twice is refused. The
# wall time of the run comes from its last "run and read back" line.
proc summary::parse {text where} {
    set figures [dict create]
    set seconds {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^\S+: run and read back in (\S+) s$} $line -> value]} {
            if {![string is integer -strict $value]} {
                error "$where: garbled run time line \"$line\""
            }
            set seconds $value
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> name value]} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "$where: $name is printed twice"
        }
        if {$name ne "source" && ![string is double -strict $value]} {
            error "$where: $name is not a number: \"$value\""
        }
        dict set figures $name $value
    }
    if {$seconds eq ""} {
        error "$where: no run time line"
    }
    dict set figures run_seconds $seconds
    return $figures
}

proc summary::need {figures name where} {
    if {![dict exists $figures $name]} {
        error "$where: no $name in the log"
    }
    return [dict get $figures $name]
}

proc summary::flag {figures name where} {
    set value [need $figures $name $where]
    if {$value ne "0" && $value ne "1"} {
        error "$where: $name is $value, 0 or 1 expected"
    }
    return $value
}

#-----------------------------------------------------------------------
# Table
#-----------------------------------------------------------------------

# One table row a figure: words, criterion, result and status. A judged
# row's status is the bench's flag, and the record's met line must agree
# with its rows.
proc summary::table {logs} {
    variable rows
    variable benches
    variable settle_flags
    set table {}
    set missed {}
    foreach bench $benches {
        if {![dict exists $logs $bench]} {
            error "summary: no log of $bench"
        }
    }
    foreach {bench name words unit kind form} $rows {
        set figures [dict get $logs $bench]
        set where "$bench log"
        set value [need $figures $name $where]
        set result [format $form $value]
        if {[dict exists $settle_flags $name]} {
            if {![flag $figures [dict get $settle_flags $name] $where]} {
                set result "not settled in [format %.2f $value]"
            }
        }
        switch -- $kind {
            printed {
                set criterion ""
                set status "printed"
            }
            within - max {
                set limit [need $figures ${name}_limit $where]
                set criterion [expr {$kind eq "within" ? "within [number $limit]" : "[number $limit] max"}]
                set status [expr {[flag $figures ${name}_met $where] ? "met" : "missed"}]
                if {$status eq "missed"} {
                    lappend missed "$bench $name"
                }
            }
            default {
                error "summary: row $name has an unknown kind $kind"
            }
        }
        lappend table [list [label $bench] "$words ($unit)" $criterion $result $status]
    }

    # Record verdicts
    foreach bench $benches {
        set figures [dict get $logs $bench]
        set met [flag $figures met "$bench log"]
        set rows_missed [llength [lsearch -all -glob $missed "$bench *"]]
        if {$met != ($rows_missed == 0)} {
            error "$bench log: met = $met disagrees with $rows_missed missed rows"
        }
    }
    return [list $table $missed]
}

proc summary::number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

proc summary::label {bench} {
    return [dict get {
        avg_agree   "1 Agreement"
        avg_switch  "2 Switching"
        pa_overload "3 Overload"
    } $bench]
}

#-----------------------------------------------------------------------
# Document
#-----------------------------------------------------------------------

proc summary::list_table {widths header lines} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: [join $widths]\n\n"
    foreach line [concat [list $header] $lines] {
        set first 1
        foreach cell $line {
            append text [expr {$first ? "   * - " : "     - "}] $cell "\n"
            set first 0
        }
    }
    return $text
}

proc summary::document {logs} {
    variable benches
    lassign [table $logs] table missed

    # One netlist and one code pair for all three
    set source {}
    foreach bench $benches {
        set figures [dict get $logs $bench]
        set label [need $figures source "$bench log"]
        if {$source ne "" && $label ne $source} {
            error "summary: $bench ran on \"$label\", the others on \"$source\""
        }
        set source $label
        foreach code {z s} {
            set value [need $figures $code "$bench log"]
            if {[info exists codes($code)] && $codes($code) != $value} {
                error "summary: $bench used $code = $value, the others $codes($code)"
            }
            set codes($code) $value
        }
    }
    if {$source ne "extracted kited_core, other cells schematic"} {
        error "summary: the records ran on \"$source\", not on the extracted core"
    }

    set agree  [dict get $logs avg_agree]
    set switch [dict get $logs avg_switch]
    set over   [dict get $logs pa_overload]
    set minutes [lmap bench $benches {
        expr {round([dict get $logs $bench run_seconds] / 60.0)}
    }]

    set text ".. Generated by make records from the logs of its last run. Do not edit by hand.\n\n"
    append text "============\n RF records\n============\n\n"
    append text [wrap "In the averaging mode the buffer input is taken from a\
        low-pass of the load node (an NMOS resistor R_f of about 270 kohm,\
        C_f 3 pF, about 1 us with the load resistance), and in the fast mode\
        from the load node through one switch. In the fast mode R_f and C_f\
        follow the buffer output, so a switch to averaging starts from the\
        present level. The\
        records below drive the whole circuit with a 2.44 GHz carrier for\
        microseconds, far longer than a reading of the sign-off benches, and\
        show the agreement of both modes under RF, the switch between them\
        under a carrier and the recovery from an overload at the PA-output\
        tap."]
    append text "\n\n"
    append text [wrap "Every figure comes from one run at tt (1.2 V, 27 C) on the\
        extracted kited_core (capacitance only) with the other cells'\
        schematics. The codes are z = $codes(z) and s = $codes(s), which the\
        typical part trimmed to at both taps in the sign-off run of the same\
        circuit. The carrier is integrated with\
        the trapezoidal method at reltol 1e-4 and a 20 ps step, as in the\
        readings of the sign-off benches."]
    append text "\n\n"

    append text "1 Records\n=========\n\n"
    append text [wrap "Each record is one transient of the whole circuit in one ngspice\
        session, with the carrier from 1.5 us. A reading is the mean output\
        over 20 carrier periods, a transient is read on the mean over one\
        period, so the ripple does not count, and the zero level is the mean\
        over the 200 ns before the carrier. The avg pin and the source are\
        driven through the fixture's resistances with 1 ns edges."]
    append text "\n\n"
    append text [wrap "1. Agreement at -5 dBm, line tap. The averaging mode holds from\
        the start and through 9 us of carrier, then avg falls. The averaging\
        level is read just before the edge and must agree within 50 uV with\
        its reading 0.5 us earlier. The fast reading is taken 160 ns after the\
        edge, and the two must agree within 0.5 mV, the limit of the no-RF\
        agreement row." 3]
    append text "\n\n"
    append text [wrap "2. Switching under -8 dBm, line tap. The fast mode holds 5 us of\
        carrier, so C_f has followed the output, then avg rises and is held\
        for 7 us, then falls, and the output is watched for 1.5 us more.\
        After the rise the output must settle within 5 us into 0.1 dB of power\
        (2.3% of the output above the zero level) of the averaging level at\
        the end of the hold. After the fall it must settle within 1 us into\
        0.1 dB of the fast reading taken before the rise, and the reading\
        1 us after the fall must lie there too. Before each switch the level\
        must hold within 0.01 dB between two readings (100 ns apart in the\
        fast mode, 0.5 us in the averaging mode), and before the rise C_f\
        must lie within 0.01 dB of the output." 3]
    append text "\n\n"
    append text [wrap "3. Overload at the PA-output tap, fast mode, with rf tied to vss.\
        The available power is +15 dBm for 2 us and then +7 dBm for 2 us. The\
        output above the zero level 1 us after the step must lie within\
        0.2 dB of power of the settled +7 dBm reading, which is a separate\
        160 ns reading in the same session." 3]
    append text "\n\n"

    append text "2 Results\n=========\n\n"
    append text [wrap "The table below gives each record's figures from that run. A\
        settling time is the last exit of the one-period mean from its band\
        after the edge, zero where the mean never leaves it, and an excursion\
        is the largest deviation of that mean from the level before the\
        edge."]
    append text "\n\n"
    append text [list_table {16 44 12 14 14} \
        {Record Figure Criterion Result Status} $table]
    append text "\n"
    if {[llength $missed] == 0} {
        append text [wrap "Every judged figure was met."]
    } else {
        set words [lmap row $table {
            expr {[lindex $row 4] eq "missed" ? "[lindex $row 1] in record [lindex [lindex $row 0] 0]" : [continue]}
        }]
        append text [wrap "The figures missed are [join $words {, }]."]
    }
    append text "\n\n"
    append text [wrap "For reference, the fast reading at -5 dBm stood\
        [format %.1f [need $agree above_mv avg_agree]] mV above a zero level of\
        [format %.2f [need $agree zero_mv avg_agree]] mV, the fast reading at\
        -8 dBm [format %.1f [need $switch above_mv avg_switch]] mV above\
        [format %.2f [need $switch zero_mv avg_switch]] mV, and the +7 dBm\
        reading at the PA-output tap\
        [format %.1f [need $over reference_above_mv pa_overload]] mV above\
        [format %.2f [need $over reference_zero_mv pa_overload]] mV. The\
        load node peaked at [format %.0f [need $over load_peak_mv pa_overload]] mV\
        under +15 dBm, and vgb moved by\
        [format %+.2f [need $over vgb_shift_mv pa_overload]] mV."]
    append text "\n\n"

    append text "3 Command\n=========\n\n"
    append text [wrap "``make records`` runs ``make extracted``, the tests of the\
        record measures (``tclsh records/records.test``), then\
        ``tclsh records/run.tcl``, which starts the three runs side by side::"]
    append text "\n\n"
    foreach bench $benches {
        append text "    signoff sim records/records.toml $bench --corner tt\n"
    }
    append text "\n"
    append text [wrap "and finally ``tclsh records/summary.tcl``, which writes this file\
        from their logs. The configuration records/records.toml includes the\
        sign-off configuration and adds the three benches, whose netlists\
        are the extracted kited_core and the other cells' schematics. The\
        runs took [join [lrange $minutes 0 end-1] {, }] and\
        [lindex $minutes end] minutes of one core, in that order."]
    append text "\n"
    return [list $text $missed]
}

# Paragraph wrapped at 76 columns, with a hanging indent
proc summary::wrap {text {indent 0}} {
    set words [regexp -all -inline {\S+} $text]
    set lines {}
    set line ""
    set pad [string repeat " " $indent]
    foreach word $words {
        if {$line eq ""} {
            set line $word
        } elseif {[string length $line] + 1 + [string length $word] > 76 - ([llength $lines] ? $indent : 0)} {
            lappend lines $line
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    set text [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        append text "\n" $pad $line
    }
    return $text
}

#-----------------------------------------------------------------------
# Main
#-----------------------------------------------------------------------

proc summary::main {} {
    variable root
    variable benches
    set logs [dict create]
    foreach bench $benches {
        set path [file join $root build signoff records.sim.$bench spec $bench tt command.log]
        if {![file readable $path]} {
            error "summary: $path is missing; run make records"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        dict set logs $bench [parse $text "$bench log"]
    }
    lassign [document $logs] text missed
    set target [file join $root doc records.rst]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote doc/records.rst"
    if {[llength $missed] > 0} {
        puts "RECORDS MISSED: [join $missed {, }]"
        return 1
    }
    puts "RECORDS MET"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {summary::main} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
