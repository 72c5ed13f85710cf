# DRAWING HELPERS
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

file mkdir build/layout
cd build/layout
drc off
snap internal
cellname rename (UNNAMED) dpi_synapse

# TRACKS
# Vertical metal 1 trunks at the left edge, horizontal metal 2 tracks over the devices.
set trunk_vdda 0.5
set trunk_vssa 1.2
set trunk_vsyn 2.1
set trunk_vg 3.0
set trunk_copy 3.7
set trunk_pd 4.4
set ring_left 5.3
set device_left 5.9
set gap 0.8

# Track at the minimum width, for vsyn, where every femtofarad lengthens tau.
proc vsyn_track {y x1 x2 taps} {
    hwire metal2 $y $x1 $x2 0.14
    foreach x $taps {
        via via1 $x $y
    }
}

# INPUT PATH AND PAIR
# One row in the substrate ring: M1 to M4 in series from vssa to tail, then the pair M5 (A)
# and M6 (B), each split in two W=8 halves as D A B B A D. Every unit has its source on the left.
set cy_input 6.24
set x $device_left
set input {}
foreach name {M1 M2 M3 M4} w {4 8 4 4} l {1 2 1 1} {
    lappend input [place $name nfet_01v8 $x [bottom_for nfet $w $cy_input] $w $l]
    set x [expr {$x + $l + 0.58 + $gap}]
}
foreach left [lrange $input 0 end-1] right [lrange $input 1 end] {
    hwire metal1 $cy_input [dict get $left right] [dict get $right left] 0.23
}

set x [expr {$x + 0.4}]
set pair {}
foreach role {D A B B A D} column {0 1 2 3 4 5} {
    set unit [place ${role}pair_$column nfet_01v8 $x [bottom_for nfet 8 $cy_input] 8 2]
    lappend pair [list $role $unit]
    set x [expr {$x + 2.58 + $gap}]
}
set pair_right [expr {$x - $gap}]

set y_vssa [expr {$cy_input - 1.5}]
set y_vdda [expr {$cy_input - 0.5}]
set y_vsyn [expr {$cy_input + 0.5}]
set y_tail [expr {$cy_input + 1.5}]
set y_vg [expr {[dict get [lindex $pair 0 1] top] + 0.5}]
set taps_vssa [list $trunk_vssa $ring_left [dict get [lindex $input 0] left]]
set taps_vdda [list $trunk_vdda]
set taps_vsyn [list $trunk_vsyn]
set taps_tail [list [dict get [lindex $input end] right]]
set taps_vg [list $trunk_vg]
foreach entry $pair {
    lassign $entry role unit
    switch $role {
        A {
            tie_gate $unit right top
            lappend taps_vsyn [dict get $unit right]
            lappend taps_tail [dict get $unit left]
        }
        B {
            lappend taps_vdda [dict get $unit right]
            lappend taps_tail [dict get $unit left]
            gate_up $unit $y_vg
            lappend taps_vg [dict get $unit cx]
        }
        D {
            tie_gate $unit left bottom
            lappend taps_vssa [dict get $unit left] [dict get $unit right]
        }
    }
}
track $y_vssa $trunk_vssa [lindex $taps_vssa end] $taps_vssa
track $y_vdda $trunk_vdda [lindex $taps_vdda end] $taps_vdda
vsyn_track $y_vsyn $trunk_vsyn [lindex $taps_vsyn end] $taps_vsyn
track $y_tail [lindex $taps_tail 0] [lindex $taps_tail end] $taps_tail
track $y_vg $trunk_vg [lindex $taps_vg end] $taps_vg

# input gates, each on its own track to the left edge
set gate_tracks {}
set y [expr {$cy_input + 5.3}]
foreach device $input name {spike_in vb_w pd_b rst_b} {
    gate_up $device $y
    hwire metal2 $y 0 [dict get $device cx]
    dict set gate_tracks $name $y
    set y [expr {$y + 0.8}]
}
via via1 $trunk_pd [dict get $gate_tracks pd_b]

# MIRROR
# Four input units (A, diode on gain_copy) and three output units (B, drain on vg), upright
# W=2 L=8, in the order D A B A B A B A D with the sources at the bottom.
set mirror_bottom [expr {$cy_input + 8.3}]
set x $device_left
set mirror {}
foreach role [split DABABABAD {}] name {Dmirror0 M14A M15A M14B M15B M14C M15C M14D Dmirror1} {
    lappend mirror [list $role [place_upright $name nfet_01v8 $x $mirror_bottom 2 8]]
    set x [expr {$x + 2.88 + $gap}]
}
set mirror_right [expr {$x - $gap}]

set mirror_unit [lindex $mirror 0 1]
set y_mirror_vssa [dict get $mirror_unit source]
set y_mirror_gate [dict get $mirror_unit cy]
set y_copy [expr {[dict get $mirror_unit drain] + 0.6}]
set y_mirror_vg [expr {$y_copy + 0.7}]
set taps_vssa [list $trunk_vssa $ring_left]
set taps_gate [list $trunk_copy]
set taps_copy [list $trunk_copy]
set taps_vg [list $trunk_vg]
foreach entry $mirror {
    lassign $entry role unit
    set x [dict get $unit cx]
    lappend taps_vssa $x
    switch $role {
        A {
            lappend taps_gate [dict get $unit gate_right]
            vwire metal1 $x [dict get $unit drain] $y_copy 0.23
            lappend taps_copy $x
        }
        B {
            lappend taps_gate [dict get $unit gate_right]
            vwire metal1 $x [dict get $unit drain] $y_mirror_vg 0.23
            lappend taps_vg $x
        }
        D {
            short_upright $unit [expr {$unit eq [lindex $mirror 0 1] ? "left" : "right"}]
        }
    }
}
track $y_mirror_vssa $trunk_vssa [lindex $taps_vssa end] $taps_vssa
track $y_mirror_gate $trunk_copy [lindex $taps_gate end] $taps_gate
track $y_copy $trunk_copy [lindex $taps_copy end] $taps_copy
track $y_mirror_vg $trunk_vg [lindex $taps_vg end] $taps_vg

set substrate_top [expr {$y_mirror_vg + 0.8}]
set substrate_right [expr {max($pair_right, $mirror_right) + 0.6}]
substrate_ring $ring_left 1.2 $substrate_right $substrate_top
ring_tap $ring_left [list $y_vssa $y_mirror_vssa]

# OUTPUT ROW
# M9 (O), M16 and M17 (G) and M11 (C) as W=8 hvt units, so that their 3:6:4 ratio is held by
# count, in the order C G O G C G O G C G O G C, whose centroids all fall on the middle unit.
set well_bottom [expr {$substrate_top + 1.3}]
set cy_output [expr {$well_bottom + 0.6 + 4.5}]
set x $device_left
set output {}
foreach role [split DCGOGCGOGCGOGCD {}] column [lsearch -all [split DCGOGCGOGCGOGCD {}] *] {
    lappend output [list $role [place ${role}out_$column pfet_01v8_hvt $x [bottom_for pfet 8 $cy_output] 8 2]]
    set x [expr {$x + 2.94 + 0.7}]
}
set output_right [expr {$x - 0.7}]

set y_out_vdda [expr {$cy_output - 1.5}]
set y_out_isyn [expr {$cy_output + 1.5}]
set y_out_vg [expr {[dict get [lindex $output 0 1] top] + 0.5}]
# The O gates are taken down to a vsyn track between the two rings, clear of C5's bottom plate
# over the top of the row, and the vg track runs along the top.
set y_out_vsyn [expr {($substrate_top + $well_bottom) / 2.0}]
set taps_vdda [list $trunk_vdda $ring_left]
set taps_isyn {}
set taps_vg [list $trunk_vg]
set taps_vsyn [list $trunk_vsyn]
foreach entry $output {
    lassign $entry role unit
    if {$role eq "D"} {
        tie_gate $unit left bottom
        lappend taps_vdda [dict get $unit left] [dict get $unit right]
        continue
    }
    lappend taps_vdda [dict get $unit left]
    switch $role {
        G {
            tie_gate $unit right bottom
            gate_up $unit $y_out_vg
            lappend taps_vg [dict get $unit cx]
        }
        C {
            lappend taps_isyn [dict get $unit right]
            gate_up $unit $y_out_vg
            lappend taps_vg [dict get $unit cx]
        }
        O {
            lappend taps_isyn [dict get $unit right]
            vwire metal1 [dict get $unit cx] [dict get $unit bottom] $y_out_vsyn 0.23
            lappend taps_vsyn [dict get $unit cx]
        }
    }
}
track $y_out_vdda $trunk_vdda [lindex $taps_vdda end] $taps_vdda
track $y_out_isyn 0 [lindex $taps_isyn end] $taps_isyn
track $y_out_vg $trunk_vg [lindex $taps_vg end] $taps_vg
vsyn_track $y_out_vsyn $trunk_vsyn [lindex $taps_vsyn end] $taps_vsyn

# PIN COPIES AND POWER-DOWN PULL-UP
# M10 next to the ring with its drain on the left, to keep vsyn short, then M12 and M13 with
# a dummy at each end, sources on the left.
set cy_copy [expr {$cy_output + 12.5}]
set m10 [place M10 pfet_01v8 $device_left [bottom_for pfet 0.42 $cy_copy] 0.42 5]
set x [expr {$device_left + 5.94 + 1.0}]
set copies {}
foreach role {D M M D} name {Dcopy0 M12 M13 Dcopy1} {
    lappend copies [list $role [place $name pfet_01v8 $x [bottom_for pfet 12 $cy_copy] 12 3.2]]
    set x [expr {$x + 4.14 + $gap}]
}

set y_copy_vdda [expr {$cy_copy - 2.0}]
set y_copy_gain [expr {$cy_copy + 2.0}]
set y_copy_vbg [dict get [lindex $copies 0 1] top]
set y_copy_pd [expr {$cy_copy + 1.0}]
set taps_vdda [list $trunk_vdda $ring_left [dict get $m10 right]]
set taps_gain [list $trunk_copy]
set taps_vbg {}
foreach entry $copies {
    lassign $entry role unit
    lappend taps_vdda [dict get $unit left]
    if {$role eq "D"} {
        tie_gate $unit left bottom
        lappend taps_vdda [dict get $unit right]
    } else {
        lappend taps_gain [dict get $unit right]
        lappend taps_vbg [dict get $unit cx]
    }
}

# M10's source drops to the vdda track in metal 2, clear of its own gate contact.
via via1 [dict get $m10 right] $cy_copy
vwire metal2 [dict get $m10 right] $y_copy_vdda $cy_copy
gate_up $m10 $y_copy_pd
track $y_copy_vdda $trunk_vdda [lindex $taps_vdda end] $taps_vdda
track $y_copy_gain $trunk_copy [lindex $taps_gain end] $taps_gain
track $y_copy_vbg 0 [lindex $taps_vbg end] $taps_vbg
vsyn_track $cy_copy $trunk_vsyn [dict get $m10 left] [list $trunk_vsyn [dict get $m10 left]]
track $y_copy_pd $trunk_pd [dict get $m10 cx] [list $trunk_pd]

# LEAK AND MONITOR
# The stack M7A over M7L, and its copy M8A over M8L beside it. The upper devices have their
# sources on the left; the middle nodes are joined on the right.
set cy_lower [expr {$cy_copy + 9.45}]
set cy_upper [expr {$cy_lower + 4.0}]
set column_x [list $device_left [expr {$device_left + 20.94 + 1.6}]]
set leak {}
foreach x $column_x upper {M7A M8A} lower {M7L M8L} {
    set low [place $lower pfet_01v8 $x [bottom_for pfet 2.3 $cy_lower] 2.3 20]
    set high [place $upper pfet_01v8 $x [bottom_for pfet 2.3 $cy_upper] 2.3 20]
    lappend leak [list $low $high]
    set join [expr {[dict get $low right] + 0.65}]
    strap $low right $join
    strap $high right $join
    vwire metal1 $join $cy_lower $cy_upper
    set middle [dict get $low cx]
    rect metal1 [expr {$middle - 0.3}] [expr {[dict get $low top] - 0.115}] [expr {$middle + 0.3}] [expr {[dict get $high bottom] + 0.115}]
}
lassign [lindex $leak 0] m7l m7a
lassign [lindex $leak 1] m8l m8a
set y_vbp [expr {($cy_lower + $cy_upper) / 2.0}]
set y_itau [expr {$cy_lower + 0.5}]
set y_leak_vsyn [expr {$cy_lower - 0.5}]
track $y_itau 0 [dict get $m8l left] [list [dict get $m8l left]]
track $y_vbp 0 [dict get $m8l cx] [list [dict get $m7l cx] [dict get $m8l cx]]
track $cy_upper $trunk_vdda [dict get $m8a left] [list $trunk_vdda $ring_left [dict get $m7a left] [dict get $m8a left]]

set well_top [expr {$cy_upper + 1.65 + 0.6}]
set well_right [expr {$output_right + 0.6}]
# Two rings that share a side, so that a tap row runs between the output row and the pin
# copies and no p-diffusion lies 15 um or more from an n-tap.
set well_middle [expr {$cy_output + 5.25}]
well_ring $ring_left $well_bottom $well_right $well_middle
well_ring $ring_left $well_middle $well_right $well_top
ring_tap $ring_left [list $y_out_vdda $y_copy_vdda $cy_upper]

# CAPACITORS
# C1 (vsyn) and C5 (vg) over the devices, with their tops under the top of the well ring.
# C1 is on the left, near the vsyn trunk, because every femtofarad on vsyn lengthens tau.
# Their bottom plates are joined in metal 3 and reach the vdda trunk through a tab on the left.
set cap_top [expr {$well_top - 0.5}]
set c1_width 15.32
set c1_length 15.32
set c1_x 6.0
set c5_x [expr {$c1_x + $c1_width + 4.86}]
box ${c5_x}um [expr {$cap_top - 26.4}]um ${c5_x}um [expr {$cap_top - 26.4}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C5 w 26 l 26 wmax 26 lmax 26
box ${c1_x}um [expr {$cap_top - $c1_length - 0.4}]um ${c1_x}um [expr {$cap_top - $c1_length - 0.4}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w $c1_width l $c1_length wmax $c1_width lmax $c1_length

set bridge [expr {$cap_top - 8.0}]
rect metal3 [expr {$c1_x + $c1_width + 1.8}] [expr {$bridge - 1.0}] [expr {$c5_x + 0.1}] [expr {$bridge + 1.0}]
set tab [expr {$cy_copy + 7.6}]
rect metal3 0.2 [expr {$tab - 0.4}] [expr {$c1_x + 0.1}] [expr {$tab + 0.4}]
via via2 $trunk_vdda $tab
via via1 $trunk_vdda $tab

# Each top plate leaves in metal 4 to a metal 3 island 1.6 um out from its plate, so as to
# keep 1.2 um from the bottom plate and 1.34 um from the capacitor layer. C5's goes over the
# top edge.
set island_vg [expr {$cap_top + 1.6}]
set centre [expr {$c5_x + 1.2}]
rect metal4 [expr {$c5_x + 0.8}] [expr {$cap_top - 0.6}] [expr {$c5_x + 1.6}] [expr {$island_vg + 0.3}]
rect metal3 [expr {$c5_x + 0.8}] [expr {$island_vg - 0.3}] [expr {$c5_x + 1.6}] [expr {$island_vg + 0.3}]
via via3 $centre $island_vg
via via2 $centre $island_vg
track $island_vg $trunk_vg $centre [list $trunk_vg $centre]

# C1's top plate leaves over the left edge twice, onto the vsyn tracks of M10 and of the leak
# stack, and joins them. The vsyn trunk then ends at M10, which C1 must reach down past.
if {$cap_top - $c1_length > $cy_copy} {
    error "C1 is too short to reach the M10 track"
}
set island_vsyn [expr {$c1_x - 1.6}]
foreach y [list $cy_copy $y_leak_vsyn] {
    rect metal4 [expr {$island_vsyn - 0.4}] [expr {$y - 0.4}] [expr {$c1_x + 1.2}] [expr {$y + 0.4}]
    rect metal3 [expr {$island_vsyn - 0.4}] [expr {$y - 0.3}] [expr {$island_vsyn + 0.4}] [expr {$y + 0.3}]
    via via3 $island_vsyn $y
    via via2 $island_vsyn $y
}
vsyn_track $y_leak_vsyn $island_vsyn [dict get $m7l left] [list [dict get $m7l left]]

# TRUNKS
vwire metal1 $trunk_vdda $y_vdda $cy_upper
vwire metal1 $trunk_vssa $y_vssa $y_mirror_vssa
vwire metal1 $trunk_vsyn $y_vsyn $cy_copy 0.14
vwire metal1 $trunk_vg $y_vg $island_vg
vwire metal1 $trunk_copy $y_mirror_gate $y_copy_gain
vwire metal1 $trunk_pd [dict get $gate_tracks pd_b] $y_copy_pd

# PORTS
# In the order of the schematic's subcircuit.
set ports [list \
    vdda metal1 $trunk_vdda $y_vdda \
    vssa metal1 $trunk_vssa $y_vssa \
    spike_in metal2 0.15 [dict get $gate_tracks spike_in] \
    vb_w metal2 0.15 [dict get $gate_tracks vb_w] \
    vb_g metal2 0.15 $y_copy_vbg \
    vbp metal2 0.15 $y_vbp \
    pd_b metal2 0.15 [dict get $gate_tracks pd_b] \
    rst_b metal2 0.15 [dict get $gate_tracks rst_b] \
    isyn metal2 0.15 $y_out_isyn \
    itau_mon metal2 0.15 $y_itau]
label_ports $ports

# SAVE
save_cell dpi_synapse
