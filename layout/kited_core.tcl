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

# Stacked vias from metal1 up to metal4
proc stack14 {x y} {
    via via1 $x $y
    pad metal2 $x $y
    via via2 $x $y
    pad metal3 $x $y
    via via3 $x $y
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

# Finger geometry of a generated MOS centred at x0: the contact pitch is
# the gate length plus 0.38 um.
proc diff_x {x0 l nf i} { expr {$x0 + ($i - $nf / 2.0) * ($l + 0.38)} }
proc gate_x {x0 l nf j} { expr {$x0 + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)} }
proc pad_y  {y0 w side} { expr {$side eq "top" ? $y0 + $w / 2.0 + 0.22 : $y0 - $w / 2.0 - 0.22} }

# A row of fingers: diffusion nets in order, gate nets with the pad
# side each gate is contacted on, and the track height of each net.
# Gates named "tie" are dummies whose top pad is joined on metal1 to
# the diffusion beside them.
proc mos_row {x0 y0 w l nets gates side tracks} {
    set nf [llength $gates]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $nets $i]
        if {[dict exists $tracks $net]} {
            via via2 [diff_x $x0 $l $nf $i] [expr {$y0 + [dict get $tracks $net]}]
        }
    }
    for {set j 0} {$j < $nf} {incr j} {
        set net [lindex $gates $j]
        set xg [gate_x $x0 $l $nf $j]
        if {$net eq "tie"} {
            set xd [diff_x $x0 $l $nf [expr {$j == 0 ? 0 : $nf}]]
            set top [expr {$y0 + $w / 2.0}]
            rect metal1 [expr {min($xd, $xg) - 0.15}] [expr {$top - 0.2}] \
                [expr {max($xd, $xg) + 0.15}] [expr {$top + 0.3}]
        } elseif {$net ne ""} {
            via via2 $xg [pad_y $y0 $w $side]
        }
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
# Finger sizes are the schematic's; the rows give its m and ng
device pair_row   sg13_lv_nmos {w 8    l 2    nf 22}      ;# ten units and two dummies; four rows make XMd and XMr
device mirror_row sg13_lv_pmos {w 5.5  l 1.5  nf 6}       ;# diode and copy in ABBA, dummy at each end
device vcas_copy  sg13_lv_pmos {w 2    l 1.5  nf 1}       ;# XPv
device supply_sw  sg13_lv_pmos {w 3    l 0.13 nf 1}       ;# XMsw
device sink_row   sg13_lv_nmos {w 9    l 6    nf 8}       ;# three fingers a side and two dummies; two rows
device casc_end   sg13_lv_nmos {w 10   l 2    nf 3}       ;# two XNcs fingers and a dummy
device casc_mid   sg13_lv_nmos {w 10   l 2    nf 4}       ;# XNck
device vcas_diode sg13_lv_nmos {w 3    l 2    nf 1}       ;# XNv
device foot_sw    sg13_lv_nmos {w 9    l 0.13 nf 1}       ;# XNsw
device couple_cap cap_cmim     {w 22.2 l 22.2 guard 0}    ;# C_c
device shunt_cap  cap_cmim     {w 28.9 l 28.9 guard 0}    ;# C_sh
device vgb_cap    cap_cmim     {w 14.1 l 14.1 guard 0}    ;# C_vgb
device bias_res   rhigh        {w 1    l 2.9  bar 0}      ;# R_b; one contact a head passes CntB.h1

load kited_core
set instance_count 0

#-----------------------------------------------------------------------
# Floorplan
#-----------------------------------------------------------------------
# Devices are centred on x_dev. Nets that join rows run on metal4
# columns right of the devices, and every row reaches them on metal3
# tracks; the gate networks sit left of the devices.
set x_dev 100.0
set col [dict create vss 130 dd 131 dr 132 vsw 133 sk 135 sb 136 kb 137 nsrc 138 vcas 139]
set col_gd 70.0
set col_gr 71.5
set y_pair {8 20 32 44}
set y_mirror 60.0
set y_sink {74.5 87.5}
set y_casc 100.5
set y_top 110.0

proc to_col {net y x1} {
    global col
    track $y $x1 [expr {[dict get $col $net] + 0.25}]
    via via3 [dict get $col $net] $y
}

#=======================================================================
# Detector and replica, common centroid
#=======================================================================
# Four rows of ten two-finger units share their sources. Units alternate
# detector and replica along a row and between rows, so both centroids
# fall on the array centre; a tied finger closes each row.
set pair_tracks {dd 2.0 vss 0.0 dr -2.0}
set r 0
foreach y $y_pair {
    set nets  {vss}
    set gates {tie}
    for {set u 0} {$u < 10} {incr u} {
        set side [expr {($u + $r) % 2 == 0 ? "dd" : "dr"}]
        lappend nets vss $side
        lappend gates $side $side
    }
    lappend nets vss vss
    lappend gates tie
    put pair_row $x_dev $y

    # Drains and sources on the middle tracks
    set ties {}
    foreach net $gates { lappend ties [expr {$net eq "tie" ? "tie" : ""}] }
    mos_row $x_dev $y 8 2 $nets $ties top $pair_tracks
    set x_left  [expr {$x_dev - 26.4}]
    foreach net {dd vss dr} { to_col $net [expr {$y + [dict get $pair_tracks $net]}] $x_left }

    # Detector gates on the top pads, replica gates on the bottom pads
    for {set j 0} {$j < 22} {incr j} {
        set net [lindex $gates $j]
        set xg  [gate_x $x_dev 2 22 $j]
        if {$net eq "dd"} { via via2 $xg [pad_y $y 8 top] }
        if {$net eq "dr"} { via via2 $xg [pad_y $y 8 bottom] }
    }
    set x_right [expr {$x_dev + 26.4}]
    track [pad_y $y 8 top] [expr {$col_gd - 0.25}] $x_right
    via via3 $col_gd [pad_y $y 8 top]
    track [pad_y $y 8 bottom] [expr {$col_gr - 0.25}] $x_right
    via via3 $col_gr [pad_y $y 8 bottom]
    incr r
}
foreach y {2 14 26 38 50} { ptap_strip [expr {$x_dev - 27}] [expr {$x_dev + 27}] $y }
column $col_gd [expr {[pad_y [lindex $y_pair 0] 8 top] - 0.25}] [expr {[pad_y [lindex $y_pair end] 8 top] + 0.25}]
column $col_gr [expr {[pad_y [lindex $y_pair 0] 8 bottom] - 0.25}] [expr {[pad_y [lindex $y_pair end] 8 bottom] + 0.25}]

#=======================================================================
# PMOS mirrors and supply switch
#=======================================================================
# Each mirror is diode, copy, copy, diode around its own output, with a
# shorted dummy at both ends. Detector and replica mirrors sit mirrored
# about the array centre.
set y $y_mirror
set mirror_tracks {dd 2.25 vsw 1.35 vcas 0.45 fold -0.45 sk -1.35 dr -2.25}
set x_det [expr {$x_dev - 7.5}]
set x_rep [expr {$x_dev + 7.5}]
put mirror_row $x_det $y
put mirror_row $x_rep $y
mos_row $x_det $y 5.5 1.5 {dd dd vsw fold vsw dd dd} {dd dd dd dd dd dd} top $mirror_tracks
mos_row $x_rep $y 5.5 1.5 {dr dr vsw sk vsw dr dr} {dr dr dr dr dr dr} bottom $mirror_tracks

# Gate pads merge with the diode's own track
rect metal3 [expr {$x_det - 5.8}] [expr {$y + 2.1}] [expr {$x_det + 5.8}] [expr {$y + 3.115}]
rect metal3 [expr {$x_rep - 5.8}] [expr {$y - 3.115}] [expr {$x_rep + 5.8}] [expr {$y - 2.1}]

# Cascode bias copy, raised so that its drain and source reach the
# vcas and vsw tracks
set x_vc 116.0
set y_vc [expr {$y + 0.9}]
put vcas_copy $x_vc $y_vc
via via2 [diff_x $x_vc 1.5 1 0] [expr {$y + 0.45}]
via via2 [diff_x $x_vc 1.5 1 1] [expr {$y + 1.35}]
rect metal2 [expr {$x_vc - 0.15}] [expr {$y - 2.4}] [expr {$x_vc + 0.15}] [expr {[pad_y $y_vc 2 bottom] + 0.1}]
via via2 $x_vc [expr {$y - 2.25}]

# Tracks out to the columns
to_col dd   [expr {$y + 2.25}] [expr {$x_det - 5.8}]
to_col vsw  [expr {$y + 1.35}] 79.6
to_col vcas [expr {$y + 0.45}] [expr {$x_vc - 1.1}]
track [expr {$y - 0.45}] [expr {$x_det - 5.8}] [expr {$x_det + 5.8}]
to_col sk   [expr {$y - 1.35}] [expr {$x_rep - 5.8}]
to_col dr   [expr {$y - 2.25}] [expr {$x_rep - 5.8}]

# Mirror well, tied to vsw above the row
rect nwell 85 [expr {$y - 3.8}] 119 [expr {$y + 5.2}]
ntap_strip 86 118 [expr {$y + 4.5}]
rect metal1 117.9 [expr {$y + 4.35}] [expr {[dict get $col vsw] + 0.3}] [expr {$y + 4.65}]
stack14 [dict get $col vsw] [expr {$y + 4.5}]

# Supply switch in its own well on vdd. Its source reaches the vsw
# track by a short metal3 jog.
set x_sw 80.0
put supply_sw $x_sw $y
short_gate_pads $x_sw $y 3
set x_sw_d [diff_x $x_sw 0.13 1 0]
set x_sw_s [diff_x $x_sw 0.13 1 1]
via via2 $x_sw_d [expr {$y + 0.45}]
rect metal3 [expr {$x_sw_d - 0.15}] [expr {$y + 0.3}] [expr {$x_sw_d + 0.15}] [expr {$y + 1.5}]
via via2 $x_sw_s [expr {$y - 0.45}]
track [expr {$y - 0.45}] 75.75 [expr {$x_sw_s + 0.15}]
via via2 $x_sw [pad_y $y 3 bottom]
track [pad_y $y 3 bottom] 74.75 [expr {$x_sw + 0.15}]
rect nwell 77.3 [expr {$y - 2.6}] 81.8 [expr {$y + 2.6}]
rect nsubdiff 78.35 [expr {$y - 1.5}] 78.85 [expr {$y + 1.5}]
rect nsubdiffcont 78.45 [expr {$y - 1.3}] 78.75 [expr {$y + 1.3}]
rect metal1 78.45 [expr {$y - 1.4}] 78.75 [expr {$y + 1.4}]
via via1 78.6 [expr {$y - 0.45}]
pad metal2 78.6 [expr {$y - 0.45}]
via via2 78.6 [expr {$y - 0.45}]

#=======================================================================
# NMOS sink, interdigitated, and its cascodes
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
    mos_row $x_dev $y 9 6 $nets $sink_gates top $sink_tracks
    foreach net {sb nsrc kb} { to_col $net [expr {$y + [dict get $sink_tracks $net]}] [expr {$x_dev - 25.7}] }
    to_col sk [pad_y $y 9 top] [expr {$x_dev - 25.7}]
}
foreach y {68 81 94 107.5} { ptap_strip [expr {$x_dev - 27}] [expr {$x_dev + 27}] $y }

# Cascodes: diode side, output pair, diode side, with dummies outside
set y $y_casc
set casc_tracks {sk 4.2 sb 3.0 vcas 1.0 nsrc 0.0 fold -1.8 kb -3.0}
set x_ca1 [expr {$x_dev - 10.5}]
set x_ca2 [expr {$x_dev + 10.5}]
put casc_end $x_ca1 $y
put casc_mid $x_dev $y
put casc_end $x_ca2 $y
mos_row $x_ca1 $y 10 2 {sk sk sb sk} {tie vcas vcas} top $casc_tracks
mos_row $x_dev $y 10 2 {kb fold kb fold kb} {vcas vcas vcas vcas} top $casc_tracks
mos_row $x_ca2 $y 10 2 {sk sb sk sk} {vcas vcas tie} top $casc_tracks
foreach net {sk sb kb} { to_col $net [expr {$y + [dict get $casc_tracks $net]}] [expr {$x_ca1 - 3.9}] }
track [expr {$y - 1.8}] [expr {$x_dev - 4.9}] [expr {$x_dev + 4.9}]
to_col vcas [pad_y $y 10 top] [expr {$x_ca1 - 3.9}]

# vcas diode, its source on metal1 to the tie strip above
set x_vd 119.0
put vcas_diode $x_vd $y
via via2 [diff_x $x_vd 2 1 0] [expr {$y + 1.0}]
via via2 $x_vd [pad_y $y 3 top]
rect metal3 [expr {$x_vd - 0.15}] [expr {$y + 0.85}] [expr {$x_vd + 0.15}] [expr {[pad_y $y 3 top] + 0.15}]
to_col vcas [expr {$y + 1.0}] [expr {[diff_x $x_vd 2 1 0] - 0.15}]
set x_vd_s [diff_x $x_vd 2 1 1]
rect metal1 [expr {$x_vd_s - 0.15}] [expr {$y - 0.2}] 121.6 [expr {$y + 0.2}]
rect metal1 121.3 [expr {$y - 0.2}] 121.6 107.6

# Foot switch, its source on metal1 to the tie strip below
set x_fs 80.0
put foot_sw $x_fs $y
short_gate_pads $x_fs $y 9
set x_fs_d [diff_x $x_fs 0.13 1 0]
set x_fs_s [diff_x $x_fs 0.13 1 1]
to_col nsrc $y [expr {$x_fs_d - 0.15}]
via via2 $x_fs_d $y
via via2 $x_fs [pad_y $y 9 bottom]
track [pad_y $y 9 bottom] 76.75 [expr {$x_fs + 0.15}]
rect metal1 [expr {$x_fs_s - 0.13}] [expr {$y - 0.2}] 81.0 [expr {$y + 0.2}]
rect metal1 80.7 93.9 81.0 [expr {$y + 0.2}]

#=======================================================================
# Columns
#=======================================================================
proc span {net y1 y2} {
    global col
    column [dict get $col $net] [expr {$y1 - 0.25}] [expr {$y2 + 0.25}]
}
span vss  0 107.5
span dd   [expr {[lindex $y_pair 0] + 2.0}] [expr {$y_mirror + 2.25}]
span dr   [expr {[lindex $y_pair 0] - 2.0}] [expr {$y_mirror - 2.25}]
span vsw  [expr {$y_mirror + 1.35}] [expr {$y_mirror + 4.5}]

# The output node rises straight from the copy through the cascode row,
# which keeps its wiring off the shared channel
set x_fold 96.5
foreach y [list [expr {$y_mirror - 0.45}] [expr {$y_casc - 1.8}]] { via via3 $x_fold $y }
column $x_fold [expr {$y_mirror - 0.7}] $y_top
span sk   [expr {$y_mirror - 1.35}] [expr {$y_casc + 4.2}]
span sb   [expr {[lindex $y_sink 0] + 3.0}] [expr {$y_casc + 3.0}]
span kb   [expr {[lindex $y_sink 0] - 3.0}] [expr {$y_casc - 3.0}]
span nsrc [lindex $y_sink 0] $y_casc
span vcas [expr {$y_mirror + 0.45}] [pad_y $y_casc 10 top]

#=======================================================================
# Gate networks
#=======================================================================
# Detector and replica networks are the same drawing: C_sh below, C_c
# above, R_b in the gap between them. The replica's C_c top plate goes
# to vss and the detector's is the rf port.
set y_shunt 17.0
set y_couple [expr {$y_shunt + 32.75}]
set y_gap [expr {$y_shunt + 18.05}]
set y_head_top [expr {$y_gap + 1.69}]
set y_head_bottom [expr {$y_gap - 1.69}]
set y_vss 0.5

proc network {xc} {
    global y_shunt y_couple y_gap y_head_top
    put shunt_cap $xc $y_shunt
    put couple_cap $xc $y_couple
    put bias_res [expr {$xc + 8}] $y_gap

    # C_sh top plate to C_c bottom plate through one top via
    rect metal6 [expr {$xc - 1.5}] [expr {$y_shunt + 13.5}] [expr {$xc + 1.5}] [expr {$y_shunt + 19.0}]
    rect via5   [expr {$xc - 0.5}] [expr {$y_shunt + 17.3}] [expr {$xc + 0.5}] [expr {$y_shunt + 18.3}]
    rect metal5 [expr {$xc - 1.0}] [expr {$y_shunt + 17.0}] [expr {$xc + 1.0}] [expr {$y_shunt + 21.55}]

    # Gate node down to metal3 and on to the resistor's top head
    via via4 $xc $y_head_top
    pad metal4 $xc $y_head_top
    via via3 $xc $y_head_top
    via via2 [expr {$xc + 8}] $y_head_top
    track $y_head_top [expr {$xc - 0.2}] [expr {$xc + 8.15}]

    # C_sh bottom plate down to the vss track
    rect metal5 [expr {$xc + 10}] 0.0 [expr {$xc + 12}] [expr {$y_shunt - 14.55}]
    via via4 [expr {$xc + 11}] 0.5
    pad metal4 [expr {$xc + 11}] 0.5
    via via3 [expr {$xc + 11}] 0.5

    # Tab on the C_c top plate
    rect metal6 [expr {$xc - 14.0}] [expr {$y_couple - 1.25}] [expr {$xc - 10.5}] [expr {$y_couple + 1.25}]
}
set x_rep_net 17.0
set x_det_net 51.0
network $x_rep_net
network $x_det_net
track $y_vss 2.3 [expr {[dict get $col vss] + 0.25}]
via via3 [dict get $col vss] $y_vss

# Detector gate out to its column
track $y_head_top [expr {$x_det_net + 8}] [expr {$col_gd + 0.25}]
via via3 $col_gd $y_head_top

# Replica gate rises to its own track before it passes the detector
set y_gr 37.6
track $y_head_top [expr {$x_rep_net + 8}] [expr {$x_rep_net + 9.65}]
rect metal3 [expr {$x_rep_net + 9.35}] [expr {$y_head_top - 0.15}] [expr {$x_rep_net + 9.65}] [expr {$y_gr + 0.15}]
track $y_gr [expr {$x_rep_net + 9.35}] [expr {$col_gr + 0.25}]
via via3 $col_gr $y_gr

# vgb joins both resistors' bottom heads and C_vgb
foreach xc [list $x_rep_net $x_det_net] { via via2 [expr {$xc + 8}] $y_head_bottom }
track $y_head_bottom 0.8 [expr {$x_det_net + 8.15}]
via via3 1.0 $y_head_bottom
set y_vgb_cap 72.0
put vgb_cap 10.0 $y_vgb_cap
rect metal6 0.0 [expr {$y_vgb_cap - 1.25}] 3.5 [expr {$y_vgb_cap + 1.25}]
rect via5   0.5 [expr {$y_vgb_cap - 0.5}] 1.5 [expr {$y_vgb_cap + 0.5}]
rect metal5 0.0 [expr {$y_vgb_cap - 1.0}] 2.0 [expr {$y_vgb_cap + 1.0}]
via via4 1.0 [expr {$y_vgb_cap - 0.5}]
column 1.0 [expr {$y_head_bottom - 0.25}] [expr {$y_vgb_cap - 0.25}]

# Replica C_c top plate and C_vgb bottom plate to vss
rect via5   [expr {$x_rep_net - 13.5}] [expr {$y_couple - 0.5}] [expr {$x_rep_net - 12.5}] [expr {$y_couple + 0.5}]
rect metal5 2.3 [expr {$y_couple - 1.0}] [expr {$x_rep_net - 12.0}] [expr {$y_couple + 1.0}]
via via4 2.5 $y_couple
rect metal5 9.0 [expr {$y_vgb_cap - 9.5}] 11.0 [expr {$y_vgb_cap - 7.15}]
via via4 10.0 [expr {$y_vgb_cap - 9.0}]
column 2.5 0.25 [expr {$y_vgb_cap - 8.75}]
rect metal4 2.3 [expr {$y_vgb_cap - 9.2}] 10.2 [expr {$y_vgb_cap - 8.8}]
via via3 2.5 $y_vss

#-----------------------------------------------------------------------
# Risers of the logic and supply pins
#-----------------------------------------------------------------------
foreach {x y} [list 76.0 [expr {$y_mirror - 0.45}] 75.0 [pad_y $y_mirror 3 bottom] 77.0 [pad_y $y_casc 9 bottom]] {
    via via3 $x $y
    column $x [expr {$y - 0.25}] $y_top
}

#=======================================================================
# Ports
#=======================================================================
port_label vdd  metal4 76.0 [expr {$y_top - 0.2}]
port_label en_n metal4 75.0 [expr {$y_top - 0.2}]
port_label en   metal4 77.0 [expr {$y_top - 0.2}]
port_label vss  metal4 [dict get $col vss] 0
port_label fold metal4 $x_fold [expr {$y_top - 0.2}]
port_label rf   metal6 [expr {$x_det_net - 12.25}] $y_couple
port_label vgb  metal4 1.0 [expr {$y_vgb_cap - 2.0}]

#=======================================================================
# Output
#=======================================================================
select top cell
puts "kited_core: $instance_count device instances, bounding box [box values] um"
gds write kited_core.gds
quit -noprompt
