set here [file dirname [file normalize [info script]]]
source [file join $here waveform.tcl]

namespace eval step {
    variable band 0.05
    variable final_share 0.1
    variable guard_share 0.02
    variable smallest_kick 0.5e-3
}

# EDGES
# Both edges of every switch gate, in time order.
proc step::edges {waves gates level} {
    set times [waveform::column $waves time]
    set found {}
    foreach gate $gates {
        set values [waveform::column $waves $gate]
        foreach direction {rise fall} {
            lappend found {*}[waveform::crossings $times $values $level $direction]
        }
    }
    if {[llength $found] == 0} {
        error "no switch gate among $gates crosses $level V"
    }
    return [lsort -real $found]
}

# RESPONSE
# One response from an edge to the next. The final value is the mean over the last tenth. After the
# largest deviation (the kick), the overshoot is the largest deviation of the other sign as a share
# of the kick, and a swing is a move from beyond the band on one side to beyond it on the other.
# The window stops short of the next edge, because the next gate starts to kick the node before it
# crosses half of its swing.
proc step::response {times values from next} {
    variable band
    variable final_share
    variable guard_share
    variable smallest_kick
    set to [expr {$next - $guard_share * ($next - $from)}]
    set final [waveform::average $times $values [expr {$to - $final_share * ($to - $from)}] $to]

    set kick 0.0
    set kick_time $from
    foreach time $times value $values {
        if {$time > $from && $time < $to && abs($value - $final) > abs($kick)} {
            set kick [expr {$value - $final}]
            set kick_time $time
        }
    }
    if {abs($kick) < $smallest_kick} {
        error "the step at [expr {$from * 1e6}] us moved the node by less than [expr {$smallest_kick * 1e3}] mV"
    }

    set sign [expr {$kick > 0 ? 1.0 : -1.0}]
    set limit [expr {$band * abs($kick)}]
    set overshoot 0.0
    set side 1
    set swings 0
    foreach time $times value $values {
        if {$time <= $kick_time || $time >= $to} {
            continue
        }
        set deviation [expr {$sign * ($value - $final)}]
        set overshoot [expr {max($overshoot, -$deviation)}]
        if {$side * $deviation < -$limit} {
            set side [expr {-$side}]
            incr swings
        }
    }
    return [list [expr {abs($kick)}] [expr {100.0 * $overshoot / abs($kick)}] $swings]
}

# FIGURES
# The smallest kick and the worst overshoot and swing count over every edge.
proc step::figures {path node gates level} {
    set waves [waveform::read $path]
    set times [waveform::column $waves time]
    set values [waveform::column $waves $node]
    set edges [edges $waves $gates $level]
    lappend edges [lindex $times end]

    set kicks {}
    set overshoots {}
    set swings {}
    foreach from [lrange $edges 0 end-1] to [lrange $edges 1 end] {
        lassign [response $times $values $from $to] kick overshoot count
        lappend kicks $kick
        lappend overshoots $overshoot
        lappend swings $count
    }
    return [dict create edges [llength $kicks] kick_mv [expr {1e3 * [tcl::mathfunc::min {*}$kicks]}] \
        overshoot_pct [tcl::mathfunc::max {*}$overshoots] swings [tcl::mathfunc::max {*}$swings]]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "reference_step.tcl"} {
    set figures [step::figures [file join $env(SIGNOFF_DIR) reference_step.txt] v(xchannel.vbp) \
        {v(switch_p_gate) v(switch_n_gate)} [expr {0.5 * $env(SIGNOFF_VDD)}]]
    dict for {name value} $figures {
        waveform::figure $name $value
    }
}
