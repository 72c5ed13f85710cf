# DRAWING HELPERS
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

file mkdir build/layout
cd build/layout
drc off
snap internal
cellname rename (UNNAMED) dpi_synapse

# SIZES
# Capacitor sides and coupling widths, as in the schematic.
set c1_side 7.35
set segment_sides {4.16 6.01 8.67}
set coupling_widths {0.42 0.80 1.63}
set hold_side 15.7

# TRACKS
# Vertical metal 1 trunks at the left edge, horizontal metal 2 tracks over the devices.
# The vdda trunk runs between vsyn and vg, and pd_b keeps clear of vg, because every kick on
# the gain node lasts about a millisecond and the trim search reads one pulse a millisecond.
set trunk_pd 0.5
set trunk_vsyn 1.2
set trunk_vdda 2.1
set trunk_vg 3.0
set trunk_copy 3.7
set trunk_vssa 4.4
set ring_left 5.3
set device_left 5.9
set gap 0.8

# The output row sets the width of the main block. The trim column stands to its right and
# spans both rings, with its metal 1 spines to the right of its devices.
set output_units [split DCGOMGCGMDOGCGOMGCD {}]
set output_right [expr {$device_left + [llength $output_units] * 3.64 - 0.7}]
set column_spine [expr {$output_right + 0.95}]
set column_left [expr {$column_spine + 0.5}]
set spine_names {vg vsyn trim0_b coupling0 trim1_b coupling1 trim2_b coupling2 clamp trim0_a trim1_a trim2_a tail pd_b}
set spine [dict create]
set x [expr {$column_left + 4.3}]
foreach name $spine_names {
    dict set spine $name $x
    set x [expr {$x + 0.7}]
}
set ring_right [expr {$x + 0.2}]

# Track at the minimum width, for vsyn, where every femtofarad lengthens tau.
proc vsyn_track {y x1 x2 taps} {
    hwire metal2 $y $x1 $x2 0.14
    foreach x $taps {
        via via1 $x $y
    }
}

# Terminal of a column device taken to a spine on a metal 2 stub.
proc stub {x y to} {
    via via1 $x $y
    hwire metal2 $y $x $to
    via via1 $to $y
}

# Gate contact of an upright device on the right, with the via set out from the strips.
proc gate_right {device} {
    set x [expr {[dict get $device gate_right] + 0.1}]
    set y [dict get $device cy]
    rect metal1 [dict get $device gate_right] [expr {$y - 0.115}] [expr {$x + 0.16}] [expr {$y + 0.115}]
    return $x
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
# The vssa and tail tracks run on to the trim column, and the vdda track to the feed of the
# monitor's hold, which sits beyond the pair.
set hold_x [expr {$pair_right + 7.0}]
set feed [expr {$hold_x - 1.2}]
lappend taps_vssa $column_spine
lappend taps_tail [dict get $spine tail]
lappend taps_vdda $feed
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
substrate_ring $ring_left 1.2 $ring_right $substrate_top
ring_tap $ring_left [list $y_vssa $y_mirror_vssa]

# OUTPUT ROW
# M9 (O), MMON (M), M16 and M17 (G) and M11 (C) as W=8 hvt units, so that their 3:3:6:4 ratio
# is held by count, in the order C G O M G C G M D O G C G O M G C. O and M are mirror images of
# each other, and every group's centroid falls on the middle unit.
set well_bottom [expr {$substrate_top + 1.3}]
set cy_output [expr {$well_bottom + 0.6 + 4.5}]
set x $device_left
set output {}
set column 0
foreach role $output_units {
    lappend output [list $role [place ${role}out_$column pfet_01v8_hvt $x [bottom_for pfet 8 $cy_output] 8 2]]
    set x [expr {$x + 2.94 + 0.7}]
    incr column
}

set y_out_vdda [expr {$cy_output - 1.5}]
set y_out_isyn [expr {$cy_output + 1.5}]
set y_out_monitor $cy_output
set y_out_vg [expr {[dict get [lindex $output 0 1] top] + 1.3}]
# The O and M gates are taken down to a vsyn track between the two rings, clear of C5's bottom
# plate over the top of the row, and the vg track runs along the top.
set y_out_vsyn [expr {($substrate_top + $well_bottom) / 2.0}]
set taps_vdda [list $trunk_vdda $ring_left]
set taps_isyn {}
set taps_monitor {}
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
        O - M {
            if {$role eq "O"} {
                lappend taps_isyn [dict get $unit right]
            } else {
                lappend taps_monitor [dict get $unit right]
            }
            vwire metal1 [dict get $unit cx] [dict get $unit bottom] $y_out_vsyn 0.23
            lappend taps_vsyn [dict get $unit cx]
        }
    }
}
lappend taps_vsyn [dict get $spine vsyn]
lappend taps_vg [dict get $spine vg]
track $y_out_vdda $trunk_vdda [lindex $taps_vdda end] $taps_vdda
track $y_out_isyn 0 [lindex $taps_isyn end] $taps_isyn
track $y_out_monitor 0 [lindex $taps_monitor end] $taps_monitor
track $y_out_vg $trunk_vg [lindex $taps_vg end] $taps_vg
vsyn_track $y_out_vsyn $trunk_vsyn [lindex $taps_vsyn end] $taps_vsyn

# Trim bits from the left edge to their spines, in a channel under the substrate ring, and
# pd_b from its trunk to the clamp's cut. Through the output row the trim bits crossed the gain
# node's gates, and each code change kicked vg.
set trim_tracks [dict create]
set y 0.4
foreach name {trim0_b trim1_b trim2_b trim0_a trim1_a trim2_a pd_b} {
    dict set trim_tracks $name $y
    hwire metal2 $y [expr {$name eq "pd_b" ? $trunk_pd : 0}] [dict get $spine $name]
    via via1 [dict get $spine $name] $y
    set y [expr {$y - 0.7}]
}
via via1 $trunk_pd [dict get $trim_tracks pd_b]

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
lappend taps_vdda $column_spine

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
# Two rings that share a side, so that a tap row runs between the output row and the pin
# copies and no p-diffusion lies 15 um or more from an n-tap.
set well_middle [expr {$cy_output + 5.25}]
well_ring $ring_left $well_bottom $ring_right $well_middle
well_ring $ring_left $well_middle $ring_right $well_top
ring_tap $ring_left [list $y_out_vdda $y_copy_vdda $cy_upper]

# TRIM COLUMN, SUBSTRATE PART
# Upright nFETs stacked in the substrate ring: each coupling device MCk under its tail switch
# MTk, and the clamp's cut MCP. Each terminal reaches its spine on a stub.
set column_nfets [list \
    MC0 [lindex $coupling_widths 0] 2 3.0 MT0 0.42 1 5.5 MC1 [lindex $coupling_widths 1] 2 10.0 \
    MCP 0.42 1 [dict get $gate_tracks pd_b] MT1 0.42 1 15.0 MC2 [lindex $coupling_widths 2] 2 17.6 \
    MT2 0.42 1 20.0]
set devices [dict create]
foreach {name w l cy} $column_nfets {
    dict set devices $name [place_upright $name nfet_01v8 $column_left [expr {$cy - $l / 2.0 - 0.29}] $w $l]
}
foreach k {0 1 2} {
    set coupling [dict get $devices MC$k]
    set switch [dict get $devices MT$k]
    set to [dict get $spine coupling$k]
    stub [dict get $coupling cx] [dict get $coupling source] $to
    stub [dict get $coupling cx] [dict get $coupling drain] $to
    stub [gate_right $coupling] [dict get $coupling cy] [dict get $spine vsyn]
    stub [dict get $switch cx] [dict get $switch source] $to
    stub [dict get $switch cx] [dict get $switch drain] [dict get $spine tail]
    stub [gate_right $switch] [dict get $switch cy] [dict get $spine trim${k}_a]
}
set cut [dict get $devices MCP]
stub [gate_right $cut] [dict get $cut cy] [dict get $spine pd_b]
via via1 [dict get $cut cx] [dict get $cut source]
hwire metal2 [dict get $cut source] $column_spine [dict get $cut cx]
via via1 $column_spine [dict get $cut source]
stub [dict get $cut cx] [dict get $cut drain] [dict get $spine clamp]

# TRIM COLUMN, WELL PART
# Upright pFETs in the upper well ring: the clamp MCL, the pull-ups MUk and the segment
# switches MSk, whose drains run left on the segment tracks, and in a second column the pFET
# halves MTPk of the tail switches, at heights between the first column's stubs. Sources on
# vdda go to the spine on the left. MCL's strips are close, so they reach their stubs through
# short jogs.
set column_pfets [list \
    MCL 0.42 0.5 1.9 0 MU0 0.42 1 4.2 0 MU1 0.42 1 6.6 0 MS2 1 1 9.2 0 MS1 1 1 11.6 0 \
    MS0 1 1 14.0 0 MU2 0.42 1 16.4 0 MTP0 0.42 1 10.4 2.2 MTP1 0.42 1 12.8 2.2 MTP2 0.42 1 15.2 2.2]
foreach {name w l height offset} $column_pfets {
    set cy [expr {$well_middle + $height}]
    dict set devices $name [place_upright $name pfet_01v8 [expr {$column_left + $offset}] [expr {$cy - $l / 2.0 - 0.47}] $w $l]
}
set clamp [dict get $devices MCL]
dict with clamp {
    vwire metal1 $cx $source [expr {$cy - 0.9}] 0.23
    vwire metal1 $cx $drain [expr {$cy + 0.9}] 0.23
    stub $cx [expr {$cy - 0.9}] [dict get $spine vsyn]
    stub $cx [expr {$cy + 0.9}] [dict get $spine clamp]
}
stub [gate_right $clamp] [dict get $clamp cy] [dict get $spine vg]
set segment_tracks [dict create]
foreach k {0 1 2} {
    set pull [dict get $devices MU$k]
    set switch [dict get $devices MS$k]
    foreach device [list $pull $switch] {
        via via1 [dict get $device cx] [dict get $device source]
        hwire metal2 [dict get $device source] $column_spine [dict get $device cx]
        via via1 $column_spine [dict get $device source]
    }
    stub [dict get $pull cx] [dict get $pull drain] [dict get $spine coupling$k]
    stub [gate_right $pull] [dict get $pull cy] [dict get $spine trim${k}_a]
    stub [gate_right $switch] [dict get $switch cy] [dict get $spine trim${k}_b]
    via via1 [dict get $switch cx] [dict get $switch drain]
    dict set segment_tracks $k [dict get $switch drain]
    set pass [dict get $devices MTP$k]
    stub [dict get $pass cx] [dict get $pass source] [dict get $spine tail]
    stub [dict get $pass cx] [dict get $pass drain] [dict get $spine coupling$k]
    stub [gate_right $pass] [dict get $pass cy] [dict get $spine trim${k}_b]
}

# SPINES
# Each spine runs between the lowest and highest of its taps.
set spine_taps [dict create \
    vsyn [list [dict get $devices MC0 cy] [expr {$well_top + 0.5}]] \
    coupling0 [list [dict get $devices MC0 source] [dict get $devices MU0 drain] [dict get $devices MTP0 drain]] \
    coupling1 [list [dict get $devices MC1 source] [dict get $devices MU1 drain] [dict get $devices MTP1 drain]] \
    coupling2 [list [dict get $devices MC2 source] [dict get $devices MU2 drain] [dict get $devices MTP2 drain]] \
    clamp [list [dict get $cut drain] [expr {[dict get $clamp cy] + 0.9}]] \
    trim0_a [list [dict get $trim_tracks trim0_a] [dict get $devices MU0 cy]] \
    trim1_a [list [dict get $trim_tracks trim1_a] [dict get $devices MU1 cy]] \
    trim2_a [list [dict get $trim_tracks trim2_a] [dict get $devices MU2 cy]] \
    trim0_b [list [dict get $trim_tracks trim0_b] [dict get $devices MS0 cy] [dict get $devices MTP0 cy]] \
    trim1_b [list [dict get $trim_tracks trim1_b] [dict get $devices MS1 cy] [dict get $devices MTP1 cy]] \
    trim2_b [list [dict get $trim_tracks trim2_b] [dict get $devices MS2 cy] [dict get $devices MTP2 cy]] \
    vg [list $y_out_vg [dict get $clamp cy]] \
    tail [list [dict get $devices MT0 drain] [dict get $devices MTP2 source]] \
    pd_b [list [dict get $trim_tracks pd_b] [dict get $cut cy]]]
dict for {name heights} $spine_taps {
    vwire metal1 [dict get $spine $name] [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]
}
set vdda_low [dict get $devices MU0 source]
vwire metal1 $column_spine $vdda_low [dict get $devices MU2 source]
vwire metal1 $column_spine [dict get $devices MC0 cy] [dict get $cut source]

# CAPACITORS
# One row along the top of the well: C1 (vsyn) on the left near the vsyn trunk, because every
# femtofarad on vsyn lengthens tau, then C5 (vg), which reaches down over the output row. Both
# have their bottom plates on vdda and cover the leak stacks and the pin copies. The segments
# S2, S1 and S0 follow over the empty right part of the well, because an open segment's bottom
# plate floats and follows vsyn, and over the leak stacks it kicked vbp at every pulse.
set cap_top [expr {$well_top - 0.5}]
set cap_gap 2.0
set c5_gap 4.0
set c1_x 6.0
set c5_x [expr {$c1_x + $c1_side + 1.86 + $c5_gap}]
box ${c1_x}um [expr {$cap_top - $c1_side - 0.4}]um ${c1_x}um [expr {$cap_top - $c1_side - 0.4}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w $c1_side l $c1_side wmax $c1_side lmax $c1_side
box ${c5_x}um [expr {$cap_top - 26.4}]um ${c5_x}um [expr {$cap_top - 26.4}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C5 w 26 l 26 wmax 26 lmax 26
set x [expr {$c5_x + 26 + 1.86 + $cap_gap}]
set segment_x [dict create]
foreach k {2 1 0} {
    set side [lindex $segment_sides $k]
    dict set segment_x $k $x
    box ${x}um [expr {$cap_top - $side - 0.4}]um ${x}um [expr {$cap_top - $side - 0.4}]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 S$k w $side l $side wmax $side lmax $side
    set x [expr {$x + $side + 1.86 + $cap_gap}]
}

# The bottom plates of C1 and C5 are joined in metal 3 and reach the vdda trunk through a tab
# on the left.
set bridge [expr {$cap_top - 3.0}]
rect metal3 [expr {$c1_x + $c1_side + 1.8}] [expr {$bridge - 1.0}] [expr {$c5_x + 0.1}] [expr {$bridge + 1.0}]
set tab [expr {$cy_copy + 7.6}]
rect metal3 0.2 [expr {$tab - 0.4}] [expr {$c1_x + 0.1}] [expr {$tab + 0.4}]
via via2 $trunk_vdda $tab
via via1 $trunk_vdda $tab

# Each segment's bottom plate drops in metal 3 from its right end, or short of the trim column,
# to its own track, which runs right to the drain of its switch.
foreach k {0 1 2} {
    set side [lindex $segment_sides $k]
    set y [dict get $segment_tracks $k]
    set x [expr {min([dict get $segment_x $k] + $side + 1.0, $column_spine - 1.0)}]
    rect metal3 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$cap_top - $side - 0.3}]
    via via2 $x $y
    hwire metal2 $y $x [dict get $devices MS$k cx]
}

# C5's top plate leaves in metal 4 over the top edge to a metal 3 island 1.6 um out from its
# plate, so as to keep 1.2 um from the bottom plate and 1.34 um from the capacitor layer.
set island_vg [expr {$cap_top + 1.6}]
set centre [expr {$c5_x + 1.2}]
rect metal4 [expr {$c5_x + 0.8}] [expr {$cap_top - 0.6}] [expr {$c5_x + 1.6}] [expr {$island_vg + 0.3}]
rect metal3 [expr {$c5_x + 0.8}] [expr {$island_vg - 0.3}] [expr {$c5_x + 1.6}] [expr {$island_vg + 0.3}]
via via3 $centre $island_vg
via via2 $centre $island_vg
track $island_vg $trunk_vg $centre [list $trunk_vg $centre]

# The segments' top plates join on a metal 4 bar above them, clear of the bottom plates'
# contact strips on the right of each capacitor, and the bar drops onto the column's vsyn
# spine. A bar back to C1 over C5 coupled vsyn to vg.
set bar [expr {$cap_top + 1.0}]
set drop [dict get $spine vsyn]
hwire metal4 $bar [expr {[dict get $segment_x 2] + 1.2}] $drop 0.6
foreach x [dict values $segment_x] {
    rect metal4 [expr {$x + 0.8}] [expr {$cap_top - 0.6}] [expr {$x + 1.6}] [expr {$bar + 0.3}]
}
rect metal3 [expr {$drop - 0.4}] [expr {$bar - 0.3}] [expr {$drop + 0.4}] [expr {$bar + 0.3}]
via via3 $drop $bar
via via2 $drop $bar
via via1 $drop $bar

# C1's top plate leaves over the left edge onto the leak stack's vsyn track, which the vsyn
# trunk reaches past M10.
if {$cap_top - $c1_side > $y_leak_vsyn - 0.4} {
    error "C1 is too short to reach the leak stack's track"
}
set island_vsyn [expr {$c1_x - 1.6}]
rect metal4 [expr {$island_vsyn - 0.4}] [expr {$y_leak_vsyn - 0.4}] [expr {$c1_x + 1.2}] [expr {$y_leak_vsyn + 0.4}]
rect metal3 [expr {$island_vsyn - 0.4}] [expr {$y_leak_vsyn - 0.3}] [expr {$island_vsyn + 0.4}] [expr {$y_leak_vsyn + 0.3}]
via via3 $island_vsyn $y_leak_vsyn
via via2 $island_vsyn $y_leak_vsyn
vsyn_track $y_leak_vsyn $trunk_vsyn [dict get $m7l left] [list $trunk_vsyn [dict get $m7l left]]

# MONITOR HOLD
# CMON sits over the empty part of the substrate ring. Its top plate rises in metal 4 to the
# isyn_mon track, and its bottom plate takes vdda from the input row's track.
set hold_y 3.0
box ${hold_x}um ${hold_y}um ${hold_x}um ${hold_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CMON w $hold_side l $hold_side wmax $hold_side lmax $hold_side
set riser [expr {$hold_x + 7.0}]
rect metal4 [expr {$riser - 0.4}] [expr {$hold_y + $hold_side - 0.4}] [expr {$riser + 0.4}] [expr {$y_out_monitor + 0.4}]
rect metal3 [expr {$riser - 0.4}] [expr {$y_out_monitor - 0.3}] [expr {$riser + 0.4}] [expr {$y_out_monitor + 0.3}]
via via3 $riser $y_out_monitor
via via2 $riser $y_out_monitor
rect metal3 [expr {$feed - 0.4}] [expr {$y_vdda - 0.3}] [expr {$hold_x + 0.1}] [expr {$y_vdda + 0.3}]
via via2 $feed $y_vdda

# TRUNKS
vwire metal1 $trunk_vdda $y_vdda $cy_upper
vwire metal1 $trunk_vssa $y_vssa $y_mirror_vssa
vwire metal1 $trunk_vsyn $y_vsyn $y_leak_vsyn 0.14
vwire metal1 $trunk_vg $y_vg $island_vg
vwire metal1 $trunk_copy $y_mirror_gate $y_copy_gain
vwire metal1 $trunk_pd [dict get $trim_tracks pd_b] $y_copy_pd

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
    itau_mon metal2 0.15 $y_itau \
    trim0_b metal2 0.15 [dict get $trim_tracks trim0_b] \
    trim1_b metal2 0.15 [dict get $trim_tracks trim1_b] \
    trim2_b metal2 0.15 [dict get $trim_tracks trim2_b] \
    isyn_mon metal2 0.15 $y_out_monitor \
    trim0_a metal2 0.15 [dict get $trim_tracks trim0_a] \
    trim1_a metal2 0.15 [dict get $trim_tracks trim1_a] \
    trim2_a metal2 0.15 [dict get $trim_tracks trim2_a]]
label_ports $ports

# SAVE
save_cell dpi_synapse
