#=======================================================================
# noise_rank.tcl  Largest device contributors to the output noise
#=======================================================================
# The noise deck calls it with its integrated plot printed to a file,
# its own folder and the number of devices to list. A device's share is
# the power sum of its own noise sources, because ngspice's integrated
# total under the device's name reads high for the OSDI devices (rhigh
# and the PSP MOS).

lassign $argv totals_path netlist_folder count
if {$count eq ""} {
    set count 10
}

#-----------------------------------------------------------------------
# Integrated noise of every source
#-----------------------------------------------------------------------
set values [dict create]
set channel [open $totals_path]
while {[gets $channel line] >= 0} {
    set at [string last " = " $line]
    if {$at < 0} {
        continue
    }
    set name  [string trim [string range $line 0 [expr {$at - 1}]]]
    set value [string trim [string range $line [expr {$at + 3}] end]]
    if {[string match onoise_total_* $name] && [string is double -strict $value]} {
        dict lappend values [string range $name 13 end] $value
    }
}
close $channel

#-----------------------------------------------------------------------
# Sources grouped by device
#-----------------------------------------------------------------------
# A source is named after its device plus _suffix, so its device is the
# longest other name that it starts with. Some sources are listed twice,
# once as zero, so every copy adds its power.
proc device_of {name values} {
    set cut [string length $name]
    while {[set cut [string last _ $name [expr {$cut - 1}]]] > 0} {
        set prefix [string range $name 0 [expr {$cut - 1}]]
        if {[dict exists $values $prefix]} {
            return $prefix
        }
    }
    return ""
}

proc power_of {copies} {
    set sum 0.0
    foreach value $copies {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

set power [dict create]
dict for {name copies} $values {
    set device [device_of $name $values]
    if {$device eq ""} {
        continue
    }
    if {![dict exists $power $device]} {
        dict set power $device 0.0
    }
    dict set power $device [expr {[dict get $power $device] + [power_of $copies]}]
}

# a device with no sources of its own
dict for {name copies} $values {
    if {![dict exists $power $name] && [device_of $name $values] eq ""} {
        dict set power $name [power_of $copies]
    }
}

set total 0.0
foreach value [dict values $power] {
    set total [expr {$total + $value}]
}
if {$total <= 0.0} {
    puts "noise ranking: no device noise in $totals_path"
    exit 1
}

#-----------------------------------------------------------------------
# Instances of every cell in the run's netlists
#-----------------------------------------------------------------------
# The deck and its cells are read from their folder; an element with a
# model of the kit (sg13_lv_nmos, rhigh) is reported as it is placed,
# with its cell's own net names.
set instances [dict create]
foreach path [glob -nocomplain -directory $netlist_folder *.sp *.spice] {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cell ""
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        regsub {(\s[$;]|^\*).*$} $line {} line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        switch -glob -- $first {
            .subckt { set cell [lindex $words 1] }
            .ends   { set cell "" }
            x* {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend nodes $word
                }
                dict set instances $cell $first [list [lindex $nodes end] [lrange $nodes 0 end-1]]
            }
            r* {
                dict set instances $cell $first [list resistor [lrange $words 1 2]]
            }
        }
    }
}

# Path, model, nets and cell of a device named as in the noise plots
proc placement {device instances} {
    set parts [split [regsub {^[a-z]\.} $device {}] .]
    set cell ""
    set path {}
    foreach part $parts {
        lappend path $part
        if {![dict exists $instances $cell $part]} {
            break
        }
        lassign [dict get $instances $cell $part] master nodes
        if {![dict exists $instances $master] || [llength $path] == [llength $parts]} {
            return [list [join $path .] $master $nodes $cell]
        }
        set cell $master
    }
    return [list [regsub {^[a-z]\.} $device {}] "" {} ""]
}

#-----------------------------------------------------------------------
# Ranking
#-----------------------------------------------------------------------
puts "Largest contributors to the output noise (rms, share of the noise power; model, nets and cell)"
set rank 0
foreach {device value} [lsort -real -decreasing -stride 2 -index 1 $power] {
    if {[incr rank] > $count} {
        break
    }
    lassign [placement $device $instances] path model nodes cell
    puts [format "  %2d  %-16s %7.1f uV  %5.1f %%   %-13s %-26s %s" $rank \
        [regsub {^xdut\.} $path {}] [expr {1e6 * sqrt($value)}] \
        [expr {100.0 * $value / $total}] $model [join $nodes] $cell]
}
puts [format "  all devices together %.1f uV" [expr {1e6 * sqrt($total)}]]
