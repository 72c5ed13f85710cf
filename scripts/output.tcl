set here [file dirname [file normalize [info script]]]
source [file join $here channel.tcl]

namespace eval output {
    variable boltzmann_ev 8.617333e-5
    # Samples this close to an edge of spike_out are left out of the receiver's static current.
    variable guard 1e-6
}

# WINDOW HELPERS
# Times and values over [from, to], with both ends interpolated.
proc output::span {times values from to} {
    if {$to <= $from} {
        error "span needs to > from, got $from to $to"
    }
    set inside_times [list $from]
    set inside [list [waveform::value_at $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend inside_times $time
            lappend inside $value
        }
    }
    lappend inside_times $to
    lappend inside [waveform::value_at $times $values $to]
    return [list $inside_times $inside]
}

proc output::swing {times values from to} {
    set inside [lindex [span $times $values $from $to] 1]
    return [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}]
}

# Median over [from, to] with each sample interval weighted by its length, so that the dense
# time steps of an edge do not outvote the quiet stretches between events.
proc output::median {times values from to} {
    lassign [span $times $values $from $to] inside_times inside
    set pieces {}
    foreach start [lrange $inside_times 0 end-1] end [lrange $inside_times 1 end] \
        low [lrange $inside 0 end-1] high [lrange $inside 1 end] {
        lappend pieces [list [expr {0.5 * ($low + $high)}] [expr {$end - $start}]]
    }
    set pieces [lsort -real -index 0 $pieces]
    set sum 0.0
    foreach piece $pieces {
        lassign $piece level length
        set sum [expr {$sum + $length}]
        if {$sum >= 0.5 * ($to - $from)} {
            return $level
        }
    }
    return [lindex $pieces end 0]
}

proc output::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# EVENTS
# Rises through half the swing, each counted only after the node has fallen below a fifth of it.
# The internal spike node can bounce around half the swing while it falls, so plain crossings
# would count one spike twice.
proc output::clean_events {times values swing} {
    set half [expr {0.5 * $swing}]
    set low [expr {0.2 * $swing}]
    set armed [expr {[lindex $values 0] < $half}]
    set events {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$value < $low} {
            set armed 1
        }
        if {$armed && $previous < $half && $value >= $half} {
            lappend events [expr {$previous_time + ($half - $previous) / ($value - $previous) * ($time - $previous_time)}]
            set armed 0
        }
        set previous_time $time
        set previous $value
    }
    return $events
}

# OUTPUT EDGES
# For each rise of spike_out through half the swing in [from, to): the 10 to 90% rise time, the
# 90 to 10% fall time of the same pulse and the width at half height.
proc output::pulses {times values swing from to} {
    foreach share {0.1 0.5 0.9} {
        set level [expr {$share * $swing}]
        set up($share) [waveform::crossings $times $values $level rise]
        set down($share) [waveform::crossings $times $values $level fall]
    }
    set pulses {}
    foreach rise $up(0.5) {
        if {$rise < $from || $rise >= $to} {
            continue
        }
        set fall [first_after $down(0.5) $rise]
        if {$fall eq ""} {
            error "the pulse that rises at $rise s does not fall before the record ends"
        }
        set rise_low [last_before $up(0.1) $rise]
        set rise_high [first_after $up(0.9) $rise]
        set fall_high [last_before $down(0.9) $fall]
        set fall_low [first_after $down(0.1) $fall]
        foreach {name edge} [list 10% $rise_low 90% $rise_high] {
            if {$edge eq "" || $edge > $fall} {
                error "the pulse that rises at $rise s has no $name crossing on its rising edge"
            }
        }
        foreach {name edge} [list 90% $fall_high 10% $fall_low] {
            if {$edge eq "" || $edge < $rise} {
                error "the pulse that rises at $rise s has no $name crossing on its falling edge"
            }
        }
        lappend pulses [dict create rise $rise fall $fall rise_time [expr {$rise_high - $rise_low}] \
            fall_time [expr {$fall_low - $fall_high}] width [expr {$fall - $rise}]]
    }
    return $pulses
}

proc output::first_after {times limit} {
    foreach time $times {
        if {$time >= $limit} {
            return $time
        }
    }
    return ""
}

proc output::last_before {times limit} {
    set found ""
    foreach time $times {
        if {$time > $limit} {
            break
        }
        set found $time
    }
    return $found
}

proc output::edge_figures {pulses} {
    if {[llength $pulses] == 0} {
        error "no output pulse in the window, so no edge can be measured"
    }
    set rises {}
    set falls {}
    set widths {}
    foreach pulse $pulses {
        lappend rises [dict get $pulse rise_time]
        lappend falls [dict get $pulse fall_time]
        lappend widths [dict get $pulse width]
    }
    return [dict create rise_ns [expr {1e9 * [tcl::mathfunc::max {*}$rises]}] \
        fall_ns [expr {1e9 * [tcl::mathfunc::max {*}$falls]}] \
        pulse_width_us [expr {1e6 * [mean $widths]}]]
}

# RECEIVER ENERGY
# Charge drawn through the receiver's supply probe from from to past the fall of the last pulse,
# less its static current, times vdd_dig, over the pulses. The static current is taken apart in
# each state of spike_out, as the mean over the stretches more than guard from any of its edges,
# and charged for the time spike_out spends in that state.
proc output::receiver_energy {times current output swing vdd_dig pulses from} {
    variable guard
    if {[llength $pulses] == 0} {
        error "no output pulse in the window, so no energy per event can be given"
    }
    set to [expr {[dict get [lindex $pulses end] fall] + $guard}]
    if {$to > [lindex $times end]} {
        error "the record ends less than [expr {$guard * 1e6}] us after the last pulse falls"
    }
    set half [expr {0.5 * $swing}]
    set edges [lsort -real [concat [waveform::crossings $times $output $half rise] \
        [waveform::crossings $times $output $half fall]]]

    array set charge {low 0.0 high 0.0}
    array set quiet {low 0.0 high 0.0}
    array set spent {low 0.0 high 0.0}
    set total 0.0
    lassign [span $times $current $from $to] inside_times inside_current
    set inside_output [lindex [span $times $output $from $to] 1]
    foreach start [lrange $inside_times 0 end-1] end [lrange $inside_times 1 end] \
        first [lrange $inside_current 0 end-1] second [lrange $inside_current 1 end] \
        before [lrange $inside_output 0 end-1] after [lrange $inside_output 1 end] {
        set piece [expr {0.5 * ($first + $second) * ($end - $start)}]
        set total [expr {$total + $piece}]
        set state [expr {$before + $after > 2 * $half ? "high" : "low"}]
        set spent($state) [expr {$spent($state) + $end - $start}]
        if {[distance $edges [expr {0.5 * ($start + $end)}]] > $guard} {
            set charge($state) [expr {$charge($state) + $piece}]
            set quiet($state) [expr {$quiet($state) + $end - $start}]
        }
    }
    set static 0.0
    foreach state {low high} {
        if {$quiet($state) <= 0} {
            error "spike_out is never $state for longer than [expr {2e6 * $guard}] us, so its static current is unknown"
        }
        set static [expr {$static + $charge($state) / $quiet($state) * $spent($state)}]
    }
    return [dict create receiver_pj [expr {1e12 * $vdd_dig * ($total - $static) / [llength $pulses]}] \
        receiver_static_low_na [expr {1e9 * $charge(low) / $quiet(low)}] \
        receiver_static_high_na [expr {1e9 * $charge(high) / $quiet(high)}]]
}

proc output::distance {edges time} {
    set nearest Inf
    foreach edge $edges {
        set nearest [expr {min($nearest, abs($edge - $time))}]
    }
    return $nearest
}

# DELAY AND MISSING EVENTS
# Each internal spike in [from, to) is paired with the output events before the next internal
# spike. A spike with none is missing, and output events beyond the first, or before the first
# internal spike, are extra.
proc output::pairing {internal output from to} {
    set spikes {}
    set bounds {}
    foreach time $internal next [concat [lrange $internal 1 end] Inf] {
        if {$time >= $from && $time < $to} {
            lappend spikes $time
            lappend bounds $next
        }
    }
    set missing 0
    set extra 0
    set delays {}
    foreach spike $spikes bound $bounds {
        set found [rate::count_between $output $spike $bound]
        if {$found == 0} {
            incr missing
            continue
        }
        incr extra [expr {$found - 1}]
        lappend delays [expr {[first_after $output $spike] - $spike}]
    }
    set first [expr {[llength $spikes] ? [lindex $spikes 0] : $to}]
    incr extra [rate::count_between $output $from $first]
    set figures [dict create event_mismatch [expr {$missing + $extra}] missing_events $missing extra_events $extra]
    if {[llength $delays]} {
        dict set figures spike_delay_us [expr {1e6 * [tcl::mathfunc::max {*}$delays]}]
    }
    return $figures
}

# LOCAL LINE SETTLING
# The distance of each line at the fall of the mask from its final value, the time-weighted median
# over the window, as the share by which it moves the current of a device on the line. The share
# is taken at a slope factor of 1, which bounds it from above.
proc output::settle_share {times values release window temp} {
    variable boltzmann_ev
    set final [median $times $values $release [expr {$release + $window}]]
    set thermal [expr {$boltzmann_ev * ($temp + 273.15)}]
    set offset [expr {abs([waveform::value_at $times $values $release] - $final)}]
    return [expr {exp($offset / $thermal) - 1.0}]
}

# LINE RECOVERY
# vbn_m dips at each reset of the membrane and bumps up when the membrane is let go after the
# refractory time, as the leak's channel charge comes back. For each internal spike in the window,
# the time from the spike until the line first climbs from its lowest point back into 1% of the
# current it sets (slope factor 1, as above) around its median over the window, the crossing
# interpolated. A line still below the band at the next spike counts the whole interval.
proc output::recovery {times values events release window temp} {
    variable boltzmann_ev
    set end [expr {$release + $window}]
    set final [median $times $values $release $end]
    set floor [expr {$final - $boltzmann_ev * ($temp + 273.15) * log(1.01)}]
    set spikes {}
    foreach event $events {
        if {$event >= $release && $event < $end} {
            lappend spikes $event
        }
    }
    if {[llength $spikes] == 0} {
        error "no internal spike in the window, so no line recovery can be measured"
    }

    set longest 0.0
    foreach spike $spikes next [concat [lrange $spikes 1 end] $end] {
        set lowest ""
        for {set index 0} {$index < [llength $times]} {incr index} {
            set time [lindex $times $index]
            if {$time < $spike} {
                continue
            }
            if {$time >= $next} {
                break
            }
            if {$lowest eq "" || [lindex $values $index] < [lindex $values $lowest]} {
                set lowest $index
            }
        }
        if {$lowest eq "" || [lindex $values $lowest] >= $floor} {
            continue
        }
        set back $next
        for {set index [expr {$lowest + 1}]} {$index < [llength $times]} {incr index} {
            set time [lindex $times $index]
            if {$time >= $next} {
                break
            }
            set value [lindex $values $index]
            if {$value >= $floor} {
                set previous_time [lindex $times [expr {$index - 1}]]
                set previous [lindex $values [expr {$index - 1}]]
                set back [expr {$previous_time + ($floor - $previous) / ($value - $previous) * ($time - $previous_time)}]
                break
            }
        }
        set longest [expr {max($longest, $back - $spike)}]
    }
    return $longest
}

# CHANNEL BENCH
proc output::figures {path vdd vdd_dig temp window} {
    set waves [waveform::read $path]
    set times [waveform::column $waves time]
    set release [channel::mask_release $waves $vdd_dig]
    channel::check_window $waves $release $window
    set end [expr {$release + $window}]

    set figures [dict create]
    foreach {name column} {vbp v(xchannel.vbp) vbn v(xchannel.vbn) vbn_s v(xchannel.vbn_s) vbp_s v(xchannel.xspike.vbp_s)
        vbn_m v(xchannel.vbn_m) vbp_a v(xchannel.xadaptation.vbp_a)} {
        dict set figures ${name}_swing_mv [expr {1e3 * [swing $times [waveform::column $waves $column] $release $end]}]
    }
    dict set figures line_swing_mv [expr {max([dict get $figures vbp_swing_mv], [dict get $figures vbn_swing_mv])}]

    set output [waveform::column $waves v(spike_out)]
    set pulses [pulses $times $output $vdd $release $end]
    set figures [dict merge $figures [edge_figures $pulses]]
    set figures [dict merge $figures [receiver_energy $times [waveform::column $waves i(vprobe_receiver)] \
        $output $vdd $vdd_dig $pulses $release]]

    set internal [clean_events $times [waveform::column $waves v(xchannel.spike)] $vdd]
    set figures [dict merge $figures [pairing $internal [rate::events $times $output $vdd] $release $end]]
    if {![dict exists $figures spike_delay_us]} {
        error "no internal spike in the window was followed by an output event, so no delay can be given"
    }

    set shares {}
    foreach column {v(xchannel.vbn_s) v(xchannel.xspike.vbp_s) v(xchannel.vbn_m) v(xchannel.xadaptation.vbp_a)} {
        lappend shares [settle_share $times [waveform::column $waves $column] $release $window $temp]
    }
    dict set figures local_settle_pct [expr {100 * [tcl::mathfunc::max {*}$shares]}]
    dict set figures vbn_m_recovery_us [expr {1e6 * [recovery $times [waveform::column $waves v(xchannel.vbn_m)] \
        $internal $release $window $temp]}]
    return $figures
}

if {[info exists ::argv0] && [file tail $::argv0] eq "output.tcl"} {
    lassign $::argv bench
    if {$bench ne "channel"} {
        error "no bench '$bench' for output.tcl"
    }
    channel::print [output::figures [file join $env(SIGNOFF_DIR) channel.txt] $env(SIGNOFF_VDD) \
        $env(SIGNOFF_VDD_DIG) $env(SIGNOFF_TEMP) 10e-3]
}
