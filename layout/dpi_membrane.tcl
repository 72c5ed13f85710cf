# DRAWING HELPERS
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

file mkdir build/layout
cd build/layout
drc off
snap internal
cellname rename (UNNAMED) dpi_membrane

# TRACKS
# Vertical metal 1 trunks at the left edge, horizontal metal 2 tracks over the devices.
set trunk_vgain 0.5
set trunk_vmem 1.2
set trunk_vssa 1.9
set ring_left 2.8
set device_left 3.4

# LEAK, GAIN DIODE AND SWITCHES
# Rows of the leak stack from the bottom: dummy, Mleak1, Mleak2, dummy. Dummies are
# shorted to vssa, so LVS drops them.
set gd [place Mgd nfet_01v8 $device_left 1.2 4 4]
set leak_x 8.98
set leak {}
foreach row {0 1 2 3} name {Dleak0 Mleak1 Mleak2 Dleak1} {
    lappend leak [place $name nfet_01v8 $leak_x [expr {1.2 + 2.0 * $row}] 0.5 17.5]
}
set switch_x 28.46
set rst [place Mrst nfet_01v8 $switch_x 1.2 0.5 2]
set bias [place Mbias nfet_01v8 $switch_x 3.2 0.5 2]
set pd [place Mpd nfet_01v8 $switch_x 5.2 0.5 2]
set refr [place Mrefr nfet_01v8 $switch_x 7.0 1 1]
substrate_ring $ring_left 0.6 31.64 9.48

# Mgd: gate and drain on vgain at its left strip
tie_gate $gd left top
hwire metal2 2.89 $trunk_vgain [dict get $gd left]
via via1 $trunk_vgain 2.89
via via1 [dict get $gd left] 2.89

# dummies, vssa tracks and the ring
foreach row {0 3} end {bottom top} {
    set dummy [lindex $leak $row]
    tie_gate $dummy left $end
    set y [dict get $dummy cy]
    hwire metal2 $y $trunk_vssa [dict get $dummy right]
    via via1 $trunk_vssa $y
    via via1 [dict get $dummy left] $y
    via via1 [dict get $dummy right] $y
}
via via1 [dict get $gd right] [dict get [lindex $leak 0] cy]
set leak1 [lindex $leak 1]
set leak2 [lindex $leak 2]
hwire metal2 [dict get $leak2 cy] $trunk_vssa [dict get $leak2 left]
via via1 $trunk_vssa [dict get $leak2 cy]
via via1 [dict get $leak2 left] [dict get $leak2 cy]
set vssa_tracks [lmap device [lreplace $leak 1 1] {dict get $device cy}]
ring_tap $ring_left $vssa_tracks
foreach y $vssa_tracks {
    via via1 $ring_left $y
}

# Mleak1 drain on the vmem track, which runs on to the switches
set vmem_switches 28.1
hwire metal2 [dict get $leak1 cy] $trunk_vmem $vmem_switches
via via1 $trunk_vmem [dict get $leak1 cy]
via via1 [dict get $leak1 left] [dict get $leak1 cy]

# leak_mid at the right end, vbn gates to the left edge
set vbn_track [join_stack $leak1 $leak2 27.55]

# switches: drains to vmem, sources to the ring on the right, gates to the right edge
set ring_right 31.64
set right_edge 32.86
vwire metal1 $vmem_switches [dict get $rst cy] [dict get $refr cy]
via via1 $vmem_switches [dict get $leak1 cy]
set switch_sources {}
foreach switch [list $rst $bias $pd $refr] {
    strap $switch left $vmem_switches
    strap $switch right $ring_right
    lappend switch_sources [dict get $switch cy]
}
ring_tap $ring_right $switch_sources

set gate_tracks {}
foreach switch [list $rst $bias $pd $refr] name {rst_a bias_ok_n pd_a refr} {
    set x [expr {[dict get $switch cx] + [dict get $switch l] / 2.0 - 0.5}]
    set y [dict get $switch top]
    via via1 $x $y
    hwire metal2 $y $x $right_edge
    dict set gate_tracks $name $y
}

# GAIN BIAS STACK
# Rows from the bottom: dummy, Mgb1, Mgb2, dummy, in a well on vdda. Mgb1 has its source
# on the left and Mgb2 its drain, so gain_mid joins them on the right.
set gb {}
foreach row {0 1 2 3} name {Dgb0 Mgb1 Mgb2 Dgb1} {
    lappend gb [place $name pfet_01v8 $device_left [expr {11.2 + 2.4 * $row}] 1 17]
}
well_ring $ring_left 10.6 21.94 21.0
set gb1 [lindex $gb 1]
set gb2 [lindex $gb 2]

# vdda: dummies, Mgb1 source and the ring
foreach row {0 3} end {bottom top} {
    set dummy [lindex $gb $row]
    tie_gate $dummy left $end
    set y [dict get $dummy cy]
    hwire metal2 $y $ring_left [dict get $dummy right]
    via via1 [dict get $dummy left] $y
    via via1 [dict get $dummy right] $y
}
hwire metal2 [dict get $gb1 cy] 0 [dict get $gb1 left]
via via1 [dict get $gb1 left] [dict get $gb1 cy]
set vdda_tracks [lmap device [lreplace $gb 2 2] {dict get $device cy}]
ring_tap $ring_left $vdda_tracks
foreach y $vdda_tracks {
    via via1 $ring_left $y
}

# vgain from the Mgb2 drain
hwire metal2 [dict get $gb2 cy] $trunk_vgain [dict get $gb2 left]
via via1 $trunk_vgain [dict get $gb2 cy]
via via1 [dict get $gb2 left] [dict get $gb2 cy]

# gain_mid at the right end, vbp gates to the left edge
set vbp_track [join_stack $gb1 $gb2 21.45]

# DIFFERENTIAL PAIR
# Min (A) and Mgain (B) split into two W=4 halves each, cross-coupled in two rows with a
# dummy at each end, in a well on isyn. Every half has its source (isyn) on the left.
set pattern {{D A B D} {D B A D}}
set pair_tracks {}
set pair_vssa {}
set pair_vgain {}
foreach row {0 1} {
    set units {}
    foreach column {0 1 2 3} {
        set role [lindex $pattern $row $column]
        lappend units [list $role [place ${role}pair_${row}_${column} pfet_01v8 \
            [expr {$device_left + 6.2 * $column}] [expr {23.6 + 5.6 * $row}] 4 5]]
    }
    set unit [lindex $units 0 1]
    set cy [dict get $unit cy]
    set isyn [expr {$cy + 1.0}]
    set vssa [expr {$cy - 1.0}]
    set vgain [dict get $unit top]
    set vmem [dict get $unit bottom]
    set right [dict get [lindex $units end 1] right]
    hwire metal2 $isyn 0 $right
    hwire metal2 $vssa $trunk_vssa $right
    hwire metal2 $vgain $trunk_vgain $right
    hwire metal2 $vmem $trunk_vmem $right
    via via1 $trunk_vssa $vssa
    via via1 $trunk_vgain $vgain
    via via1 $trunk_vmem $vmem
    via via1 $ring_left $isyn
    lappend pair_tracks $isyn
    lappend pair_vssa $vssa
    lappend pair_vgain $vgain

    foreach entry $units {
        lassign $entry role unit
        via via1 [dict get $unit left] $isyn
        switch $role {
            A {
                tie_gate $unit right bottom
                via via1 [dict get $unit cx] $vmem
            }
            B {
                via via1 [dict get $unit right] $vssa
                via via1 [dict get $unit cx] $vgain
            }
            D {
                tie_gate $unit left bottom
                via via1 [dict get $unit right] $isyn
            }
        }
    }
}
well_ring $ring_left 23.0 28.54 34.8
ring_tap $ring_left $pair_tracks

# CAPACITOR
# 1.9 pF MIM over the devices: vmem on the top plate, vssa on the bottom plate.
set cap_x 0
set cap_y 2.0
box ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cmem w 31 l 31 wmax 31 lmax 31

# The bottom plate is reached through a metal 3 tab below it, clear of the capacitor layer.
set plate_bottom $cap_y
rect metal3 1.45 1.0 2.35 [expr {$plate_bottom + 0.1}]
via via2 $trunk_vssa 1.4
via via1 $trunk_vssa 1.4
vwire metal1 $trunk_vssa 1.4 [lindex $pair_vssa end]

# The top plate leaves over the top edge in metal 4 to a metal 3 island, which must keep
# 1.2 um from the bottom plate and 1.34 um from the capacitor layer.
set plate_top [expr {$cap_y + 31.4}]
set island [expr {$plate_top + 1.6}]
rect metal4 0.8 [expr {$plate_top - 0.6}] 1.6 [expr {$island + 0.3}]
rect metal3 0.8 [expr {$island - 0.3}] 1.6 [expr {$island + 0.3}]
via via3 1.2 $island
via via2 1.2 $island
via via1 $trunk_vmem $island
vwire metal1 $trunk_vmem [dict get $leak1 cy] $island

# vgain trunk
vwire metal1 $trunk_vgain 2.89 [lindex $pair_vgain end]

# PORTS
# In the order of the schematic's subcircuit.
set edge [expr {$right_edge - 0.15}]
set ports [list \
    vdda metal2 0.15 [dict get $gb1 cy] \
    vssa metal1 $trunk_vssa 1.4 \
    vbp metal2 0.15 $vbp_track \
    vbn metal2 0.15 $vbn_track \
    isyn metal2 0.15 [lindex $pair_tracks 0] \
    vmem metal1 $trunk_vmem $island \
    rst_a metal2 $edge [dict get $gate_tracks rst_a] \
    pd_a metal2 $edge [dict get $gate_tracks pd_a] \
    bias_ok_n metal2 $edge [dict get $gate_tracks bias_ok_n] \
    refr metal2 $edge [dict get $gate_tracks refr]]
label_ports $ports

# SAVE
save_cell dpi_membrane
