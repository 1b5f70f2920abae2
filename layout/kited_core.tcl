#=======================================================================
# kited_core.tcl  Detector core layout from the kit generators
#=======================================================================
# Run by `make layout`, which writes build/layout/kited_core.gds and
# then adds the rhigh layers. Coordinates are in um.

units microns
snap internal
drc off

#-----------------------------------------------------------------------
# Drawing primitives
#-----------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# One via cut, 0.2 um square, centred on a point
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Landing pad of 0.4 um square, which meets the metal area rules
proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Horizontal metal3 track and vertical metal4 column
proc track {y x1 x2} { rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc column {x y1 y2} { rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }

# Stacked vias
proc stack13 {x y} {
    via via1 $x $y
    pad metal2 $x $y
    via via2 $x $y
}
proc stack14 {x y} {
    stack13 $x $y
    pad metal3 $x $y
    via via3 $x $y
}
proc stack24 {x y} {
    via via2 $x $y
    pad metal3 $x $y
    via via3 $x $y
}

# TopVia1 area; the caller draws its metal5 and TopMetal1
proc top_via {x y} {
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

#-----------------------------------------------------------------------
# Device cells
#-----------------------------------------------------------------------
# Each cell is one generator call, centred on its own origin.
proc device {cell type params} {
    load $cell
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params {doports 0}]
}

# Minimum-length gates have pads too small for the metal2 area rule,
# so each pad is lengthened away from the channel.
proc short_gate_pads {x y w} {
    set h [expr {$w / 2.0}]
    rect metal2 [expr {$x - 0.1}] [expr {$y + $h + 0.07}] [expr {$x + 0.1}] [expr {$y + $h + 0.8}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - $h - 0.8}] [expr {$x + 0.1}] [expr {$y - $h - 0.07}]
}

# Port label on a drawn shape of the top cell
proc port_label {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# Placement in the top cell
proc put {cell x y} {
    global instance_count
    incr instance_count
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

# The generator centres a MOS with gate pads on one side only 0.095 um
# off its diffusion, away from the pads. This puts the diffusion on y.
proc put_one_side {cell x y side} {
    put $cell $x [expr {$side eq "top" ? $y + 0.095 : $y - 0.095}]
}

# Finger geometry of a generated MOS centred at x0: the contact pitch is
# the gate length plus 0.38 um.
proc diff_x {x0 l nf i} { expr {$x0 + ($i - $nf / 2.0) * ($l + 0.38)} }
proc gate_x {x0 l nf j} { expr {$x0 + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)} }
proc pad_y  {y0 w side} { expr {$side eq "top" ? $y0 + $w / 2.0 + 0.22 : $y0 - $w / 2.0 - 0.22} }

# A row of fingers: diffusion nets in order, gate nets with the pad
# side each gate is contacted on, and the track height of each net.
# Gates named "tie" are dummies whose top pad is joined on metal1 to
# the diffusion beside them. A bare row has no metal2 on its
# diffusions, so each of its track contacts starts on metal1.
proc mos_row {x0 y0 w l nets gates side tracks {bare 0}} {
    set nf [llength $gates]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $nets $i]
        if {[dict exists $tracks $net]} {
            set x [diff_x $x0 $l $nf $i]
            set y [expr {$y0 + [dict get $tracks $net]}]
            if {$bare} { stack13 $x $y } else { via via2 $x $y }
        }
    }
    for {set j 0} {$j < $nf} {incr j} {
        set net [lindex $gates $j]
        set xg [gate_x $x0 $l $nf $j]
        if {$net eq "tie"} {
            tie_gate $xg [diff_x $x0 $l $nf [expr {$j == 0 ? 0 : $nf}]] $y0 $w top
        } elseif {$net ne ""} {
            via via2 $xg [pad_y $y0 $w $side]
        }
    }
}

# Dummy gate pad joined on metal1 to the diffusion beside it, with a
# strip down to the middle where only the middle is contacted
proc tie_gate {xg xd y0 w side {middle 0}} {
    set edge [expr {$side eq "top" ? $y0 + $w / 2.0 : $y0 - $w / 2.0}]
    set y1 [expr {$side eq "top" ? $edge - 0.2 : $edge - 0.3}]
    rect metal1 [expr {min($xd, $xg) - 0.15}] $y1 [expr {max($xd, $xg) + 0.15}] [expr {$y1 + 0.5}]
    if {$middle} {
        rect metal1 [expr {$xd - 0.13}] [expr {min($y0, $y1)}] [expr {$xd + 0.13}] [expr {max($y0, $y1 + 0.5)}]
    }
}

# Substrate tie strip on metal1, joined to the vss column
proc ptap_strip {x1 x2 y} {
    global col
    rect psubdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {[dict get $col vss] + 0.3}] [expr {$y + 0.15}]
    stack14 [dict get $col vss] $y
}

# N-well tie strip on metal1
proc ntap_strip {x1 x2 y} {
    rect nsubdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect nsubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
}

#=======================================================================
# Generated devices
#=======================================================================
# Finger sizes are the schematic's; the rows give its m and ng. The
# sink length is set once here, and its rows, taps and tracks follow it.
# Most rows are drawn without metal2 on their diffusions, and the array
# and the output cascode are contacted over the middle of each finger
# only (diffcov), because metal along a whole finger adds its fringe to
# the gate beside it.
set sink_l 3.0
set bare   {viasrc 0 viadrn 0}
set middle {viasrc 0 viadrn 0 diffcov 25}
device pair_top    sg13_lv_nmos [dict merge {w 8   l 1   nf 2 topc 1 botc 0} $middle]  ;# detector unit, gates on top
device pair_bottom sg13_lv_nmos [dict merge {w 8   l 1   nf 2 topc 0 botc 1} $middle]  ;# replica unit, gates below
device pair_end_t  sg13_lv_nmos [dict merge {w 8   l 1   nf 1 topc 1 botc 0} $middle]  ;# tied dummy, right end
device pair_end_b  sg13_lv_nmos [dict merge {w 8   l 1   nf 1 topc 0 botc 1} $middle]  ;# tied dummy, left end
device casc_unit   sg13_lv_nmos [dict merge {w 4   l 0.5 nf 2 topc 0 botc 1} $bare]    ;# half of XMdc or XMrc
device mirror_row  sg13_lv_pmos [dict merge {w 8   l 2.2 nf 6 topc 0 botc 1} $bare]    ;# diode and copy in ABBA, dummy at each end
device vcas_copy   sg13_lv_pmos {w 3    l 2.2  nf 1 topc 0 botc 1}                     ;# XPv
device supply_sw   sg13_lv_pmos {w 3    l 0.13 nf 1}                                   ;# XMsw
device sink_row    sg13_lv_nmos [list w 9 l $sink_l nf 8]                              ;# three fingers a side and two dummies; two rows
device casc_end    sg13_lv_nmos [dict merge {w 10  l 2   nf 3} $bare]                  ;# two XNcs fingers and a dummy
device casc_mid    sg13_lv_nmos [dict merge {w 10  l 2   nf 4 diffcov 40} $bare]       ;# XNck
device vcas_diode  sg13_lv_nmos {w 3    l 2    nf 1}                                   ;# XNv
device foot_sw     sg13_lv_nmos {w 9    l 0.13 nf 1}                                   ;# XNsw
device couple_cap  cap_cmim     {w 14.1 l 14.1 guard 0}                                ;# C_c
device pa_cap      cap_cmim     {w 5.95 l 5.95 guard 0}                                ;# C_pa
device shunt_cap   cap_cmim     {w 14.1 l 14.1 guard 0}                                ;# C_sh
device vgb_cap     cap_cmim     {w 25.8 l 25.8 guard 0}                                ;# C_vgb
device bias_res    rhigh        {w 2    l 1.3  bar 0}                                  ;# R_b

load kited_core
set instance_count 0

#-----------------------------------------------------------------------
# Floorplan
#-----------------------------------------------------------------------
# The gate networks lie side by side at the bottom, mirrored about
# x_dev, under the detector and replica array. The cascodes, mirrors
# and sink are stacked above it, nets that join the upper rows run on
# metal4 columns right of the sink, and C_vgb sits over those columns.
set x_dev 28.5
set col [dict create sk [expr {$x_dev + 27.0}] sb [expr {$x_dev + 28.0}] \
    kb [expr {$x_dev + 29.0}] nsrc [expr {$x_dev + 30.0}] \
    vcas [expr {$x_dev + 31.0}] vss [expr {$x_dev + 32.5}]]
set x_gd [expr {$x_dev - 16.5}]
set x_gr [expr {$x_dev + 16.5}]
set pair_half [expr {11 * 1.38 + 0.15}]
set sink_half [expr {4 * ($sink_l + 0.38) + 0.15}]

# Network offsets from x_dev
set d_shunt  10.25
set d_couple 19.5
set d_pa     23.575
set d_res    6.0
set d_plate  [expr {$d_couple + 6.85}]

# Row heights
set y_vss       0.5
set y_shunt     [expr {1.5 + 8.75}]
set y_couple    [expr {$y_shunt + 8.75 + 4.0 + 7.65}]
set y_pa        [expr {$y_couple - 7.65 - 0.2 - 3.575}]
set y_res       [expr {$y_shunt + 15.75}]
set y_net_top   [expr {$y_couple + 7.65}]
set y_vgb       [expr {$y_net_top + 0.75}]
set y_pair      [list [expr {$y_net_top + 7.5}] [expr {$y_net_top + 19.5}]]
set y_pair_taps [list [expr {[lindex $y_pair 0] - 6}] [expr {[lindex $y_pair 0] + 6}] [expr {[lindex $y_pair 1] + 6}]]
set y_gate_top  [expr {[lindex $y_pair 1] + 4.22 + 0.25}]
set y_casc_pair [expr {[lindex $y_pair_taps end] + 3.1}]
set y_mirror    [expr {$y_casc_pair + 7.5}]
set y_casc      [expr {$y_mirror + 13.05}]
set y_sink      [list [expr {$y_casc + 13.0}] [expr {$y_casc + 26.0}]]
set x_vgb_cap   [expr {$x_dev + 31.0}]
set y_vgb_cap   [expr {$y_gate_top + 1.0 + 13.5}]
set x_right     [expr {$x_vgb_cap + 13.5}]

proc to_col {net y x1} {
    global col
    track $y $x1 [expr {[dict get $col $net] + 0.25}]
    via via3 [dict get $col $net] $y
}

proc span {net y1 y2} {
    global col
    column [dict get $col $net] [expr {$y1 - 0.25}] [expr {$y2 + 0.25}]
}

#=======================================================================
# Gate networks
#=======================================================================
# C_sh inside at the bottom, C_c outside above it and C_pa under C_c,
# with the bottom plates of C_c and C_pa joined on metal5. R_b sits
# inside, above C_sh.
proc network {side} {
    global x_dev d_shunt d_couple d_pa d_res y_shunt y_couple y_pa y_res y_vss
    set sign [expr {$side eq "detector" ? -1 : 1}]
    set x_shunt  [expr {$x_dev + $sign * $d_shunt}]
    set x_couple [expr {$x_dev + $sign * $d_couple}]
    set x_pa     [expr {$x_dev + $sign * $d_pa}]
    set x_res    [expr {$x_dev + $sign * $d_res}]
    set x_gate   [expr {$x_dev + $sign * 16.5}]
    put shunt_cap  $x_shunt  $y_shunt
    put couple_cap $x_couple $y_couple
    put pa_cap     $x_pa     $y_pa
    put bias_res   $x_res    $y_res

    # C_pa to C_c
    rect metal5 [expr {$x_pa - 3.575}] [expr {$y_pa + 3.5}] [expr {$x_pa + 3.575}] [expr {$y_couple - 7.6}]

    # C_sh top plate to C_c bottom plate, through a via below C_c so that
    # the bridge keeps the 1.64 um TopMetal1 space to the C_c top plate
    set x_bridge [expr {$x_dev + $sign * ($d_couple - 4.1)}]
    set y_bridge [expr {$y_couple - 7.65 - 2.2}]
    rect metal6 [expr {$x_bridge - 1.5}] [expr {$y_shunt + 5.0}] [expr {$x_bridge + 1.5}] [expr {$y_bridge + 1.2}]
    top_via $x_bridge $y_bridge
    rect metal5 [expr {$x_bridge - 1.0}] [expr {$y_bridge - 0.8}] [expr {$x_bridge + 1.0}] [expr {$y_couple - 7.6}]

    # C_sh bottom plate to vss
    rect metal5 [expr {$x_shunt - 1.0}] 0.0 [expr {$x_shunt + 1.0}] [expr {$y_shunt - 7.6}]
    via via4 $x_shunt $y_vss
    pad metal4 $x_shunt $y_vss
    via via3 $x_shunt $y_vss

    # R_b to the gate column, under C_c
    set y_head [expr {$y_res + 0.89}]
    stack24 $x_res $y_head
    rect metal4 [expr {min($x_res, $x_gate) - 0.2}] [expr {$y_head - 0.2}] \
        [expr {max($x_res, $x_gate) + 0.2}] [expr {$y_head + 0.2}]
    via via4 $x_gate [expr {$y_couple + 7.35}]

    # R_b to vgb
    set y_head [expr {$y_res - 0.89}]
    via via2 $x_res $y_head
    track $y_head [expr {min($x_res, $x_dev) - 0.15}] [expr {max($x_res, $x_dev) + 0.15}]
}
network detector
network replica
track $y_vss 0.3 [expr {[dict get $col vss] + 0.25}]
via via3 [dict get $col vss] $y_vss

# Top plate tabs: rf and rfpa to the left edge, the replica's to vss
foreach y [list $y_couple $y_pa] {
    rect metal6 0.0 [expr {$y - 1.25}] [expr {$x_dev - $d_plate + 0.35}] [expr {$y + 1.25}]
    set x_tab [dict get $col vss]
    rect metal6 [expr {$x_dev + $d_plate - 0.35}] [expr {$y - 1.25}] [expr {$x_tab + 1.0}] [expr {$y + 1.25}]
    top_via $x_tab $y
    rect metal5 [expr {$x_tab - 0.7}] [expr {$y - 0.7}] [expr {$x_tab + 0.7}] [expr {$y + 0.7}]
    via via4 $x_tab $y
}

#-----------------------------------------------------------------------
# vgb and C_vgb
#-----------------------------------------------------------------------
# vgb runs over the top of both networks from edge to edge, so each gate
# node sees the same wire, and climbs to C_vgb well clear of the
# replica's gate column.
via via3 $x_dev [expr {$y_res - 0.89}]
column $x_dev [expr {$y_res - 1.14}] [expr {$y_vgb + 0.25}]
via via3 $x_dev $y_vgb
set x_riser [expr {$x_dev + 29.5}]
set y_riser [expr {$y_vgb_cap - 13.5 - 1.25}]
track $y_vgb 0.0 [expr {$x_riser + 0.25}]
via via3 $x_riser $y_vgb
column $x_riser [expr {$y_vgb - 0.25}] [expr {$y_riser + 0.25}]
via via4 $x_riser $y_riser
rect metal5 [expr {$x_riser - 0.6}] [expr {$y_riser - 0.6}] [expr {$x_riser + 0.6}] [expr {$y_riser + 0.6}]
top_via $x_riser $y_riser
rect metal6 [expr {$x_riser - 1.0}] [expr {$y_riser - 0.9}] [expr {$x_riser + 1.0}] [expr {$y_vgb_cap - 12.0}]

put vgb_cap $x_vgb_cap $y_vgb_cap
via via4 [dict get $col vss] [expr {$y_vgb_cap - 13.2}]
rect metal6 [expr {$x_right - 1.0}] [expr {$y_vgb_cap - 1.25}] [expr {$x_right + 1.0}] [expr {$y_vgb_cap + 1.25}]

#=======================================================================
# Detector and replica, common centroid
#=======================================================================
# Two rows of ten two-finger units share their sources. Units alternate
# detector and replica along a row and between rows, so both centroids
# fall on the array centre, and a tied finger closes each row. Detector
# units have their gate pads on top and replica units below, so each
# gate track runs over its own pads only.
set pair_tracks {dn 0.6 vss 0.0 rn -0.6}
set r 0
foreach y $y_pair {
    set nets {vss vss}
    for {set u 0} {$u < 10} {incr u} {
        set x_unit [diff_x $x_dev 1 22 [expr {2 * $u + 2}]]
        if {($u + $r) % 2 == 0} {
            put_one_side pair_top $x_unit $y top
            lappend nets dn vss
            foreach j {1 2} { via via2 [gate_x $x_dev 1 22 [expr {2 * $u + $j}]] [pad_y $y 8 top] }
        } else {
            put_one_side pair_bottom $x_unit $y bottom
            lappend nets rn vss
            foreach j {1 2} { via via2 [gate_x $x_dev 1 22 [expr {2 * $u + $j}]] [pad_y $y 8 bottom] }
        }
    }
    lappend nets vss
    put_one_side pair_end_b [gate_x $x_dev 1 22 0] $y bottom
    put_one_side pair_end_t [gate_x $x_dev 1 22 21] $y top
    tie_gate [gate_x $x_dev 1 22 0] [diff_x $x_dev 1 22 0] $y 8 bottom 1
    tie_gate [gate_x $x_dev 1 22 21] [diff_x $x_dev 1 22 22] $y 8 top 1
    mos_row $x_dev $y 8 1 $nets [lrepeat 22 ""] top $pair_tracks 1
    foreach net {dn vss rn} {
        track [expr {$y + [dict get $pair_tracks $net]}] [expr {$x_dev - $pair_half}] [expr {$x_dev + $pair_half}]
    }
    track [pad_y $y 8 top] [expr {$x_gd - 0.25}] [expr {$x_dev + $pair_half}]
    via via3 $x_gd [pad_y $y 8 top]
    track [pad_y $y 8 bottom] [expr {$x_dev - $pair_half}] [expr {$x_gr + 0.25}]
    via via3 $x_gr [pad_y $y 8 bottom]
    incr r
}
foreach y $y_pair_taps { ptap_strip [expr {$x_dev - $pair_half - 0.6}] [expr {$x_dev + $pair_half + 0.6}] $y }

# Gate columns. The replica's runs on past its last track to the
# detector's height, so both gate nodes carry the same wire.
column $x_gd [expr {$y_res + 0.69}] $y_gate_top
column $x_gr [expr {$y_res + 0.69}] $y_gate_top

# Sources down to the taps, drains up to the cascodes
column $x_dev [expr {[lindex $y_pair_taps 0] - 0.25}] [expr {[lindex $y_pair_taps end] + 0.25}]
foreach y $y_pair_taps { stack14 $x_dev $y }
foreach y $y_pair { via via3 $x_dev $y }
set x_dn [expr {$x_dev - 2.76}]
set x_rn [expr {$x_dev + 2.76}]
foreach y $y_pair {
    via via3 $x_dn [expr {$y + 0.6}]
    via via3 $x_rn [expr {$y - 0.6}]
}

#=======================================================================
# Detector and replica cascodes
#=======================================================================
# Detector units at both ends and replica units inside, each with its
# drain on the inner diffusion to keep dd and dr small
set y $y_casc_pair
set casc_tracks {dd 1.35 dr 0.45 dn -0.45 rn -1.35}
foreach {dx drain} {-4.5 dd -1.5 dr 1.5 dr 4.5 dd} {
    set x [expr {$x_dev + $dx}]
    set source [expr {$drain eq "dd" ? "dn" : "rn"}]
    put_one_side casc_unit $x $y bottom
    stack13 [diff_x $x 0.5 2 1] [expr {$y + [dict get $casc_tracks $drain]}]
    foreach i {0 2} { stack13 [diff_x $x 0.5 2 $i] [expr {$y + [dict get $casc_tracks $source]}] }
    foreach j {0 1} { via via2 [gate_x $x 0.5 2 $j] [pad_y $y 4 bottom] }

    # Both short gate pads on one metal2 bar for the area rule
    rect metal2 [expr {[gate_x $x 0.5 2 0] - 0.14}] [expr {[pad_y $y 4 bottom] - 0.145}] \
        [expr {[gate_x $x 0.5 2 1] + 0.14}] [expr {[pad_y $y 4 bottom] + 0.145}]
}
track [expr {$y + 1.35}] [expr {$x_dev - 4.65}] [expr {$x_dev + 4.65}]
track [expr {$y + 0.45}] [expr {$x_dev - 1.65}] [expr {$x_dev + 3.15}]
track [expr {$y - 0.45}] [expr {$x_dev - 5.53}] [expr {$x_dev + 5.53}]
track [expr {$y - 1.35}] [expr {$x_dev - 2.53}] [expr {$x_dev + 2.96}]
column $x_dn [expr {[lindex $y_pair 0] + 0.35}] [expr {$y - 0.2}]
via via3 $x_dn [expr {$y - 0.45}]
column $x_rn [expr {[lindex $y_pair 0] - 0.85}] [expr {$y - 1.1}]
via via3 $x_rn [expr {$y - 1.35}]

# vbc out to the left edge
set y_vbc [pad_y $y 4 bottom]
track $y_vbc 0.0 [expr {$x_dev + 5.53}]

#=======================================================================
# PMOS mirrors and supply switch
#=======================================================================
# Each mirror is diode, copy, copy, diode around its own output, with a
# shorted dummy at both ends. Both are contacted below, towards the
# cascode drains, and their sources rise on metal1 to the well tie,
# which carries vsw.
set y $y_mirror
set mirror_tracks {dd -3.5 dr -3.5 fold 1.35 sk 1.35}
set x_det [expr {$x_dev - 8.5}]
set x_rep [expr {$x_dev + 8.5}]
put_one_side mirror_row $x_det $y bottom
put_one_side mirror_row $x_rep $y bottom
mos_row $x_det $y 8 2.2 {dd dd vsw fold vsw dd dd} {dd dd dd dd dd dd} bottom $mirror_tracks 1
mos_row $x_rep $y 8 2.2 {dr dr vsw sk vsw dr dr} {dr dr dr dr dr dr} bottom $mirror_tracks 1
foreach x [list $x_det $x_rep] {
    foreach i {2 4} {
        set xd [diff_x $x 2.2 6 $i]
        rect metal1 [expr {$xd - 0.15}] [expr {$y + 3.75}] [expr {$xd + 0.15}] [expr {$y + 5.35}]
    }
}

# Gate pads merge with the diode's own plate
set x_vc [expr {$x_dev + 19.0}]
rect metal3 [expr {$x_det - 7.9}] [expr {$y - 4.365}] [expr {$x_det + 7.9}] [expr {$y - 3.35}]
rect metal3 [expr {$x_rep - 7.9}] [expr {$y - 4.365}] [expr {$x_rep + 7.9}] [expr {$y - 3.35}]
track [expr {$y - 3.5}] [expr {$x_rep + 7.9}] [expr {$x_vc + 0.15}]

# Cascode drains up to the plates
foreach {x y1} [list [expr {$x_dev - 3.0}] [expr {$y_casc_pair + 1.35}] [expr {$x_dev + 3.0}] [expr {$y_casc_pair + 0.45}]] {
    via via3 $x $y1
    via via3 $x [expr {$y - 3.85}]
    column $x [expr {$y1 - 0.25}] [expr {$y - 3.6}]
}

# Cascode bias copy, raised so that its drain reaches the vcas track
set y_vc [expr {$y + 0.9}]
put_one_side vcas_copy $x_vc $y_vc bottom
via via2 [diff_x $x_vc 2.2 1 0] [expr {$y + 0.45}]
set xd [diff_x $x_vc 2.2 1 1]
rect metal1 [expr {$xd - 0.15}] [expr {$y_vc + 0.8}] [expr {$xd + 0.15}] [expr {$y + 5.35}]
rect metal2 [expr {$x_vc - 0.15}] [expr {$y - 3.65}] [expr {$x_vc + 0.15}] [expr {[pad_y $y_vc 3 bottom] + 0.1}]
via via2 $x_vc [expr {$y - 3.5}]
to_col vcas [expr {$y + 0.45}] [expr {[diff_x $x_vc 2.2 1 0] - 0.15}]
to_col sk   [expr {$y + 1.35}] [expr {$x_rep - 0.15}]

# Mirror well, tied to vsw above the row
rect nwell [expr {$x_det - 8.6}] [expr {$y - 4.4}] [expr {$x_vc + 2.15}] [expr {$y + 5.95}]
ntap_strip [expr {$x_det - 8.1}] [expr {$x_vc + 1.65}] [expr {$y + 5.25}]

# Supply switch in its own well on vdd, its drain up to the well tie
set x_sw [expr {$x_dev - 22.0}]
put supply_sw $x_sw $y
short_gate_pads $x_sw $y 3
set x_sw_d [diff_x $x_sw 0.13 1 0]
set x_sw_s [diff_x $x_sw 0.13 1 1]
via via2 $x_sw_d [expr {$y + 0.45}]
rect metal3 [expr {$x_sw_d - 0.15}] [expr {$y + 0.3}] [expr {$x_sw_d + 0.15}] [expr {$y + 5.45}]
stack13 $x_sw_d [expr {$y + 5.25}]
rect metal1 [expr {$x_sw_d - 0.2}] [expr {$y + 5.1}] [expr {$x_det - 7.9}] [expr {$y + 5.4}]
via via2 $x_sw_s [expr {$y - 0.45}]
track [expr {$y - 0.45}] 0.0 [expr {$x_sw_s + 0.15}]
via via2 $x_sw [pad_y $y 3 bottom]
track [pad_y $y 3 bottom] 0.0 [expr {$x_sw + 0.15}]
rect nwell [expr {$x_sw - 2.7}] [expr {$y - 2.6}] [expr {$x_sw + 1.8}] [expr {$y + 2.6}]
rect nsubdiff [expr {$x_sw - 1.65}] [expr {$y - 1.5}] [expr {$x_sw - 1.15}] [expr {$y + 1.5}]
rect nsubdiffcont [expr {$x_sw - 1.55}] [expr {$y - 1.3}] [expr {$x_sw - 1.25}] [expr {$y + 1.3}]
rect metal1 [expr {$x_sw - 1.55}] [expr {$y - 1.4}] [expr {$x_sw - 1.25}] [expr {$y + 1.4}]
stack13 [expr {$x_sw - 1.4}] [expr {$y - 0.45}]

#=======================================================================
# NMOS sink cascodes
#=======================================================================
# Diode side, output pair, diode side, with dummies outside, centred
# over the detector copy
set y $y_casc
set end_tracks {sk 4.2 sb 3.0}
set x_ca1 [expr {$x_det - 10.5}]
set x_ca2 [expr {$x_det + 10.5}]
put casc_end $x_ca1 $y
put casc_mid $x_det $y
put casc_end $x_ca2 $y
mos_row $x_ca1 $y 10 2 {sk sk sb sk} {tie vcas vcas} top $end_tracks 1
mos_row $x_det $y 10 2 {kb fold kb fold kb} {vcas vcas vcas vcas} top {fold 0.9 kb -0.9} 1
mos_row $x_ca2 $y 10 2 {sk sb sk sk} {vcas vcas tie} top $end_tracks 1
foreach net {sk sb} { to_col $net [expr {$y + [dict get $end_tracks $net]}] [expr {$x_ca1 - 3.9}] }
to_col kb [expr {$y - 0.9}] [expr {$x_det - 4.9}]
to_col vcas [pad_y $y 10 top] [expr {$x_ca1 - 3.9}]

# The output node rises straight from the copy to the output cascode
# and leaves at the left edge
set y_fold [expr {$y + 0.9}]
via via3 $x_det [expr {$y_mirror + 1.35}]
pad metal3 $x_det [expr {$y_mirror + 1.35}]
column $x_det [expr {$y_mirror + 1.1}] [expr {$y_fold + 0.25}]
via via3 $x_det $y_fold
track $y_fold 0.0 [expr {$x_det + 2.53}]

# Foot switch, its source on metal1 to the tie strip below
set x_fs [expr {$x_dev + 10.0}]
put foot_sw $x_fs $y
short_gate_pads $x_fs $y 9
set x_fs_d [diff_x $x_fs 0.13 1 0]
set x_fs_s [diff_x $x_fs 0.13 1 1]
to_col nsrc $y [expr {$x_fs_d - 0.15}]
via via2 $x_fs_d $y
set y_en [pad_y $y 9 bottom]
via via2 $x_fs $y_en
track $y_en [expr {$x_fs - 0.15}] $x_right
rect metal1 [expr {$x_fs_s - 0.13}] [expr {$y - 0.2}] [expr {$x_fs + 1.0}] [expr {$y + 0.2}]
rect metal1 [expr {$x_fs + 0.7}] [expr {$y - 6.1}] [expr {$x_fs + 1.0}] [expr {$y + 0.2}]

# vcas diode, its source on metal1 to the tie strip above
set x_vd [expr {$x_dev + 14.0}]
put vcas_diode $x_vd $y
via via2 [diff_x $x_vd 2 1 0] [expr {$y + 1.0}]
via via2 $x_vd [pad_y $y 3 top]
rect metal3 [expr {$x_vd - 0.15}] [expr {$y + 0.85}] [expr {$x_vd + 0.15}] [expr {[pad_y $y 3 top] + 0.15}]
to_col vcas [expr {$y + 1.0}] [expr {[diff_x $x_vd 2 1 0] - 0.15}]
set x_vd_s [diff_x $x_vd 2 1 1]
rect metal1 [expr {$x_vd_s - 0.15}] [expr {$y - 0.2}] [expr {$x_vd + 2.6}] [expr {$y + 0.2}]
rect metal1 [expr {$x_vd + 2.3}] [expr {$y - 0.2}] [expr {$x_vd + 2.6}] [expr {$y + 6.5}]

#=======================================================================
# NMOS sink, interdigitated
#=======================================================================
# The diode side (sb) and output side (kb) alternate in pairs around
# shared sources, mirrored in the second row.
set sink_tracks {sb 3.0 nsrc 0.0 kb -3.0}
set sink_nets {
    {sb sb nsrc kb nsrc sb nsrc kb kb}
    {kb kb nsrc sb nsrc kb nsrc sb sb}
}
set sink_gates {tie sk sk sk sk sk sk tie}
foreach y $y_sink nets $sink_nets {
    put sink_row $x_dev $y
    mos_row $x_dev $y 9 $sink_l $nets $sink_gates top $sink_tracks
    foreach net {sb nsrc kb} { to_col $net [expr {$y + [dict get $sink_tracks $net]}] [expr {$x_dev - $sink_half}] }
    to_col sk [pad_y $y 9 top] [expr {$x_dev - $sink_half}]
}
ptap_strip [expr {min($x_ca1 - 4.5, $x_dev - $sink_half - 1.3)}] [expr {$x_vd + 2.8}] [expr {$y_casc - 6.1}]
foreach y [list [expr {$y_casc + 6.5}] [expr {[lindex $y_sink 0] + 6.5}] [expr {[lindex $y_sink 1] + 6.5}]] {
    ptap_strip [expr {$x_dev - $sink_half - 1.3}] [expr {$x_dev + $sink_half + 1.3}] $y
}

#=======================================================================
# Columns
#=======================================================================
span vss  0.25 [expr {[lindex $y_sink 1] + 6.5}]
span sk   [expr {$y_mirror + 1.35}] [pad_y [lindex $y_sink 1] 9 top]
span sb   [expr {$y_casc + 3.0}] [expr {[lindex $y_sink 1] + 3.0}]
span kb   [expr {$y_casc - 0.9}] [expr {[lindex $y_sink 1] - 3.0}]
span nsrc $y_casc [lindex $y_sink 1]
span vcas [expr {$y_mirror + 0.45}] [pad_y $y_casc 10 top]

#=======================================================================
# Ports
#=======================================================================
port_label vdd  metal3 0.2 [expr {$y_mirror - 0.45}]
port_label en_n metal3 0.2 [pad_y $y_mirror 3 bottom]
port_label en   metal3 [expr {$x_right - 0.2}] $y_en
port_label vss  metal4 [dict get $col vss] 0.2
port_label fold metal3 0.2 $y_fold
port_label rf   metal6 0.8 $y_couple
port_label rfpa metal6 0.8 $y_pa
port_label vbc  metal3 0.2 $y_vbc
port_label vgb  metal6 [expr {$x_right + 0.5}] $y_vgb_cap

#=======================================================================
# Output
#=======================================================================
select top cell
puts "kited_core: $instance_count device instances, bounding box [box values] um"
gds write kited_core.gds
quit -noprompt
