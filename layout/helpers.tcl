# DRAWING HELPERS
# Coordinates are in um from the lower left corner of the cell.
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Wires are centred on their track.
proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Contact centred on the point, with metal pads that meet the enclosure rules on every side.
proc via {type x y} {
    set cut [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $type]
    set pads [dict get {mcon {metal1 0.29} via1 {metal1 0.32 metal2 0.32} \
        via2 {metal2 0.37 metal3 0.37} via3 {metal3 0.38 metal4 0.38}} $type]
    foreach {layer size} $pads {
        set half [expr {$size / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$cut / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Port label on a 0.3 um square of existing metal, centred on the point.
proc pin {name layer x y index} {
    box [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    label $name c $layer
    port make $index
}

# DEVICES
# Margins of the generator's drawing from the device's corner to its channel, along L and
# along W, and from the channel's edge to the gate strip's centre.
proc margins {device} {
    if {[string match pfet* $device]} {
        return {0.47 0.5 0.32}
    }
    return {0.29 0.44 0.275}
}

# One kit transistor with no guard ring, its lower left corner at (x, y). The result gives
# the centres of its metal strips: source or drain at left and right, gate at top and bottom.
# The margins and offsets are those of the generator's drawing, which the DRC run confirms.
# The hvt pFET is drawn with the same margins as the standard one.
proc place {name device x y w l} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${device} $name w $w l $l nf 1 guard 0
    lassign [margins $device] margin_x margin_y gate_offset
    set cx [expr {$x + $l / 2.0 + $margin_x}]
    set cy [expr {$y + $w / 2.0 + $margin_y}]
    set strip [expr {$l / 2.0 + 0.145}]
    set gate [expr {$w / 2.0 + $gate_offset}]
    return [dict create cx $cx cy $cy w $w l $l \
        left [expr {$cx - $strip}] right [expr {$cx + $strip}] \
        top [expr {$cy + $gate}] bottom [expr {$cy - $gate}]]
}

# Lower left corner that puts the device's centre at height cy.
proc bottom_for {device w cy} {
    return [expr {$cy - $w / 2.0 - [lindex [margins $device] 1]}]
}

# The same device turned a quarter turn, for a long-channel unit in a narrow row. The result
# gives the heights of its source and drain strips, below and above, and the x of its gate
# strips at left and right.
proc place_upright {name device x y w l} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${device} $name w $w l $l nf 1 guard 0
    rotate 90
    lassign [margins $device] margin_l margin_w gate_offset
    set cx [expr {$x + $w / 2.0 + $margin_w}]
    set cy [expr {$y + $l / 2.0 + $margin_l}]
    set strip [expr {$l / 2.0 + 0.145}]
    set gate [expr {$w / 2.0 + $gate_offset}]
    return [dict create cx $cx cy $cy w $w l $l \
        source [expr {$cy - $strip}] drain [expr {$cy + $strip}] \
        gate_left [expr {$cx - $gate}] gate_right [expr {$cx + $gate}]]
}

# Upright unit with its gate and drain joined to its source, through the gate strip on one side.
proc short_upright {device side} {
    dict with device {
        set x [set gate_$side]
        set inner [expr {$side eq "left" ? $cx - $w / 2.0 + 0.1 : $cx + $w / 2.0 - 0.1}]
    }
    vwire metal1 $x $source $drain 0.23
    foreach y [list $source $drain] {
        rect metal1 [expr {min($x - 0.115, $inner)}] [expr {$y - 0.115}] [expr {max($x + 0.115, $inner)}] [expr {$y + 0.115}]
    }
}

# Gate strip joined in metal 1 to the source or drain strip on one side.
proc tie_gate {device side end} {
    dict with device {
        set x [set $side]
        set y [set $end]
        set gate_end [expr {$side eq "left" ? $cx - $l / 2.0 + 0.02 : $cx + $l / 2.0 - 0.02}]
    }
    rect metal1 [expr {min($x - 0.115, $gate_end)}] [expr {$y - 0.115}] [expr {max($x + 0.115, $gate_end)}] [expr {$y + 0.115}]
    vwire metal1 $x $cy $y 0.23
}

# Strip of one device joined to a vertical metal 1 wire at x.
proc strap {device side x} {
    set strip [dict get $device $side]
    set y [dict get $device cy]
    hwire metal1 $y $strip $x 0.23
}

# Tap rings drawn by the kit's own guard-ring routine on the box as centre line.
proc substrate_ring {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::subconn_guard_draw
}

proc well_ring {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::nwell_draw
}

# Metal 1 over one side of a ring, with a contact to the ring at each listed height.
proc ring_tap {x heights} {
    vwire metal1 $x [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]
    foreach y $heights {
        via mcon $x $y
    }
}

# Joins a list of points on one metal 2 track, with a via 1 at each.
proc track {y x1 x2 taps} {
    hwire metal2 $y $x1 $x2
    foreach x $taps {
        via via1 $x $y
    }
}

# Gate contact taken up in metal 1 to a track above it.
proc gate_up {device y} {
    set x [dict get $device cx]
    vwire metal1 $x [dict get $device top] $y 0.23
    via via1 $x $y
}

# Two devices in series, first above second: the right strips joined at x = joint, the gates
# joined between them and run on a metal 2 track to the left edge. Returns the track's height.
proc join_stack {first second joint} {
    strap $first right $joint
    strap $second right $joint
    vwire metal1 $joint [dict get $first cy] [dict get $second cy]
    set track [expr {([dict get $first cy] + [dict get $second cy]) / 2.0}]
    set middle [dict get $first cx]
    rect metal1 [expr {$middle - 0.3}] [expr {[dict get $first top] - 0.115}] [expr {$middle + 0.3}] [expr {[dict get $second bottom] + 0.115}]
    hwire metal2 $track 0 $middle
    via via1 $middle $track
    return $track
}

# Port labels in the order given, each as name, layer, x and y.
proc label_ports {ports} {
    set index 1
    foreach {name layer x y} $ports {
        pin $name $layer $x $y $index
        incr index
    }
}

# The top cell, the kit's device subcells beside it, and a GDS copy.
proc save_cell {name} {
    select top cell
    writeall force
    gds write $name.gds
    quit -noprompt
}
