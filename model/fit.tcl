set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waveform.tcl]
source [file join $here .. scripts rate.tcl]
source [file join $here .. scripts tau.tcl]

namespace eval fit {
    # Synapse deck: the first pulse at 400 us from rest, then trains. Each train's charge is taken
    # over whole periods from a pulse onset, 1 ms after the first pulse and later at 1 kHz.
    variable pulse_time 400e-6
    variable rest_from 300e-6
    variable first_period 1e-3
    variable train_span 2e-3
    variable pulse_width 1.01e-6              ;# s, input pulse at half amplitude

    # Membrane and adaptation decks
    variable leak_step 1e-3                   ;# s, drive stepped off in the leak deck
    variable fall_settle 1e-3                 ;# s, drive tail over before the fall slope is taken
    variable rise_from 0.10                   ;# share of the 1 nA resting voltage
    variable rise_to 0.25
    variable first_interval 2                 ;# intervals before this event are left out
    variable adapt_settle 300e-6              ;# s, refractory ramp over before the decay fit
    variable adapt_margin 20e-6               ;# s, before the next spike
}

# SLICES
proc fit::slice {times values from to} {
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    if {[llength $kept_times] < 3} {
        error "fewer than three points between $from and $to s"
    }
    return [list $kept_times $kept_values]
}

# Least-squares line y = a + b*x, returned as {a b}.
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two or more points, got $count"
    }
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set denominator [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$denominator == 0} {
        error "the points of a line share one x"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $denominator}]
    return [list [expr {($sum_y - $slope * $sum_x) / $count}] $slope]
}

# Charge above a rest level over [from, to].
proc fit::charge {times values from to rest} {
    return [expr {([waveform::average $times $values $from $to] - $rest) * ($to - $from)}]
}

# BISECTION
# Root of a command's result in [low, high], where it changes sign.
proc fit::root {command low high what} {
    set at_low [{*}$command $low]
    set at_high [{*}$command $high]
    if {$at_low * $at_high > 0} {
        error "no $what between $low and $high"
    }
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set middle [expr {0.5 * ($low + $high)}]
        set at_middle [{*}$command $middle]
        if {$at_middle * $at_low > 0} {
            set low $middle
            set at_low $at_middle
        } else {
            set high $middle
        }
        if {abs($high - $low) <= 1e-12 * max(abs($low), abs($high), 1e-30)} {
            break
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# DPI PULSE
# x + ln x grows by the strength during a pulse, x = I/I_g, as in the model.
proc fit::dpi_pulse {x strength} {
    set target [expr {$x + log($x) + $strength}]
    set y [expr {$target > 1 ? $target : exp($target)}]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set step [expr {($y + log($y) - $target) / (1.0 + 1.0 / $y)}]
        set y [expr {$y - $step > 0 ? $y - $step : 0.5 * $y}]
        if {abs($step) < 1e-12 * $y} {
            return $y
        }
    }
    error "the DPI pulse did not converge from x = $x"
}

# x with x + ln x = target
proc fit::dpi_start {target} {
    return [expr {exp([root [list apply {{target value} {expr {exp($value) + $value - $target}}} $target] \
        -745.0 [expr {max($target, 1.0)}] "start of the DPI step"])}]
}

# SYNAPSE
# Over a train, x + ln x loses T/tau between pulses and gains the strength in each, so the charge
# per pulse is I_g*tau*strength - I_g*T. A line through the trains' charges against T gives I_g and
# the strength, and the first pulse, which starts with the integrating node at vdda, gives the
# floor of x. Each train is {period times current}, and the first holds the first pulse.
proc fit::train_charge {period times current rest} {
    variable pulse_time
    variable first_period
    variable train_span
    set from [expr {$pulse_time + $first_period + ($period >= $first_period ? $period : 0.0)}]
    set to [expr {$from + $period * round($train_span / $period)}]
    return [expr {[charge $times $current [expr {$from - 1e-6}] [expr {$to - 1e-6}] $rest] * $period / ($to - $from)}]
}

proc fit::synapse {trains} {
    variable pulse_time
    variable rest_from
    variable first_period
    variable pulse_width
    if {[llength $trains] < 2} {
        error "the synaptic law needs two or more trains, got [llength $trains]"
    }

    lassign [lindex $trains 0] period times current
    if {$period < $first_period} {
        error "the first train's period, $period s, leaves the first pulse no time to decay"
    }
    set rest [waveform::average $times $current $rest_from $pulse_time]
    lassign [slice $times $current 0 [expr {$pulse_time + $first_period - 1e-6}]] first_times first_current
    lassign [tau::window $first_times $first_current [expr {$pulse_time + $tau::settle}] $rest] from to
    set above [lmap value $first_current {expr {$value - $rest}}]
    set tau [tau::fit $first_times $above $from $to]
    set single [charge $times $current [expr {$pulse_time - 1e-6}] [expr {$pulse_time + $first_period - 1e-6}] $rest]

    set periods {}
    set charges {}
    foreach train $trains {
        lassign $train period times current
        set value [train_charge $period $times $current $rest]
        if {$value <= 0} {
            error "a train at [expr {1.0 / $period}] Hz carries no charge"
        }
        lappend periods $period
        lappend charges $value
    }
    if {$single <= 0} {
        error "the first pulse carries no charge"
    }
    lassign [line $periods $charges] law slope
    set gain [expr {-$slope}]
    if {$gain <= 0} {
        error "the charge per pulse does not grow with the rate ([join [lmap value $charges {format %.4g [expr {$value * 1e12}]}] {, }] pC)"
    }
    foreach period $periods value $charges {
        if {abs($value - ($law - $gain * $period)) > 0.05 * $law} {
            error "the trains do not follow the DPI law: [format %.4g [expr {$value * 1e12}]] pC at [expr {1.0 / $period}] Hz, [format %.4g [expr {($law - $gain * $period) * 1e12}]] pC on the line"
        }
    }
    set strength [expr {$law / ($gain * $tau)}]

    # Charge of the first pulse for a floor exp(log_floor), x then decaying to the floor.
    set first_charge [list apply {{gain tau strength log_floor} {
        set floor [expr {exp($log_floor)}]
        set peak [fit::dpi_pulse $floor $strength]
        expr {$gain * $tau * ($peak - $floor - $floor * log($peak / $floor))}
    }} $gain $tau $strength]
    set log_floor [root [list apply {{first_charge single value} {
        expr {[{*}$first_charge $value] - $single}
    }} $first_charge $single] -700.0 0.0 "floor that gives the first pulse's charge"]

    return [dict create tau $tau rest $rest gain $gain strength $strength floor [expr {exp($log_floor)}] \
        law_charge $law single_charge $single charges $charges gain_current [expr {$law / $pulse_width}]]
}

# MEMBRANE
# C dV/dt = I*f(V) - I_leak, f(V) = 1/(1 + exp((V - V_gain)/U)). The resting voltages at two drives
# give U and V_gain, the fall after the drive steps off gives I_leak/C, and the rise after a
# reset gives C. The rise also gives the refractory time, and the spiking interval the threshold.
proc fit::charging_time {cap leak gain_v split threshold drive} {
    set steps 400
    set height [expr {double($threshold) / $steps}]
    set total 0.0
    for {set index 0} {$index < $steps} {incr index} {
        set voltage [expr {($index + 0.5) * $height}]
        set net [expr {$drive / (1.0 + exp(($voltage - $gain_v) / $split)) - $leak}]
        if {$net <= 0} {
            return Inf
        }
        set total [expr {$total + $cap * $height / $net}]
    }
    return $total
}

# Mean interval from the given event on, and the mean drive over the same span.
proc fit::steady_interval {events times drive} {
    variable first_interval
    if {[llength $events] < $first_interval + 3} {
        error "need [expr {$first_interval + 3}] spikes for a steady interval, found [llength $events]"
    }
    set from [lindex $events $first_interval]
    set to [lindex $events end]
    set interval [expr {($to - $from) / ([llength $events] - 1 - $first_interval)}]
    return [list $interval [expr {abs([waveform::average $times $drive $from $to])}]]
}

proc fit::membrane {leak_low leak_high low high} {
    variable leak_step
    variable fall_settle
    variable rise_from
    variable rise_to
    variable first_interval

    # Resting voltages and drives, fall slope and comparator time constant
    set times [waveform::column $leak_low time]
    set voltage [waveform::column $leak_low v(vmem)]
    set drive_low [expr {abs([waveform::value_at $times [waveform::column $leak_low i(vprobe_drive)] [expr {$leak_step - 20e-6}]])}]
    set rest_low [waveform::value_at $times $voltage [expr {$leak_step - 20e-6}]]
    lassign [slice $times $voltage [expr {$leak_step + $fall_settle}] [lindex $times end]] fall_times fall_voltage
    set fall [expr {-[lindex [line $fall_times $fall_voltage] 1]}]
    if {$fall <= 0} {
        error "the membrane does not fall after the drive steps off"
    }
    set comparator [waveform::column $leak_low i(vprobe_mem)]
    lassign [tau::window $times $comparator $leak_step 0.0] from to
    set tau [tau::fit $times $comparator $from $to]

    set times_high [waveform::column $leak_high time]
    set drive_high [expr {abs([waveform::value_at $times_high [waveform::column $leak_high i(vprobe_drive)] [expr {$leak_step - 20e-6}]])}]
    set rest_high [waveform::value_at $times_high [waveform::column $leak_high v(vmem)] [expr {$leak_step - 20e-6}]]
    if {$drive_high <= $drive_low || $rest_high <= $rest_low} {
        error "the resting voltage does not grow with the drive ($rest_low V at $drive_low A, $rest_high V at $drive_high A)"
    }

    # Spiking intervals and the rise after the third spike
    set intervals {}
    set records {}
    foreach waves [list $low $high] {
        set spike_times [waveform::column $waves time]
        set events [rate::events $spike_times [waveform::column $waves v(spike_out)] [expr {max(1.0, [tcl::mathfunc::max {*}[waveform::column $waves v(spike_out)]])}]]
        lappend intervals [steady_interval $events $spike_times [waveform::column $waves i(vprobe_drive)]]
        lappend records [list $spike_times $events]
    }
    lassign $intervals interval_low interval_high
    lassign $interval_low period_low spike_drive_low
    lassign $interval_high period_high spike_drive_high
    if {$period_high >= $period_low} {
        error "the interval does not shorten with the drive ([expr {$period_low * 1e6}] us, [expr {$period_high * 1e6}] us)"
    }
    lassign [lindex $records 0] spike_times events
    set spike_voltage [waveform::column $low v(vmem)]
    set start [lindex $events $first_interval]
    set crossings {}
    foreach share [list $rise_from $rise_to] {
        set found ""
        foreach time [waveform::crossings $spike_times $spike_voltage [expr {$share * $rest_low}] rise] {
            if {$time > $start} {
                set found $time
                break
            }
        }
        if {$found eq ""} {
            error "the membrane never rises through [expr {$share * $rest_low}] V after a spike"
        }
        lappend crossings $found
    }
    set rise [expr {($rise_to - $rise_from) * $rest_low / ([lindex $crossings 1] - [lindex $crossings 0])}]
    set middle [expr {0.5 * ($rise_from + $rise_to) * $rest_low}]

    # C, I_leak, U and V_gain depend on each other only through the split at the rise, so a few
    # passes settle them.
    set cap [expr {$spike_drive_low / ($rise + $fall)}]
    for {set pass 0} {$pass < 50} {incr pass} {
        set leak [expr {$cap * $fall}]
        if {$drive_low <= 2 * $leak} {
            error "the leak ([expr {$leak * 1e12}] pA) is not small against the drive"
        }
        set split [expr {($rest_high - $rest_low) / log(($drive_high / $leak - 1) / ($drive_low / $leak - 1))}]
        set gain_v [expr {$rest_low - $split * log($drive_low / $leak - 1)}]
        set share [expr {1.0 / (1.0 + exp(($middle - $gain_v) / $split))}]
        set next [expr {$spike_drive_low * $share / ($rise + $fall)}]
        if {abs($next - $cap) < 1e-9 * $cap} {
            break
        }
        set cap $next
    }
    if {$pass == 50} {
        error "the membrane's capacitance and leak do not settle"
    }

    # The refractory time ends where the model, started from 0 V, would meet the first rise
    # crossing. The threshold then gives the interval at the lower drive, and the interval at the
    # higher drive is left as a check, because a pair of thresholds and refractory times fitted
    # to both intervals fires early under the synapse's pulses.
    set refractory [expr {[lindex $crossings 0] - $start \
        - [charging_time $cap $leak $gain_v $split [expr {$rise_from * $rest_low}] $spike_drive_low]}]
    if {$refractory <= 0} {
        error "the membrane rises at once after a spike, so no refractory time"
    }
    set ceiling [expr {$gain_v + $split * log($spike_drive_low / $leak - 1) - 1e-6}]
    set threshold [root [list apply {{cap leak gain_v split drive target voltage} {
        expr {[fit::charging_time $cap $leak $gain_v $split $voltage $drive] - $target}
    }} $cap $leak $gain_v $split $spike_drive_low [expr {$period_low - $refractory}]] \
        [expr {$rise_from * $rest_low}] $ceiling "threshold that gives the interval at the lower drive"]

    return [dict create cap $cap leak $leak split $split gain_v $gain_v threshold $threshold \
        refractory $refractory tau $tau fall $fall rise $rise \
        charge [expr {$spike_drive_low * ($period_low - $refractory)}] \
        period_low $period_low period_high $period_high drive_low $spike_drive_low drive_high $spike_drive_high \
        model_period_high [expr {$refractory + [charging_time $cap $leak $gain_v $split $threshold $spike_drive_high]}]]
}

# ADAPTATION
# Between spikes the adaptation current decays as exp(-t/tau). Each interval's decay, taken
# back to its spike and forward to the next, gives the current just after and just before each
# spike, and the DPI law (x + ln x grows by a fixed step, x = I/I_g) must hold for every pair.
proc fit::adaptation {waves} {
    variable adapt_settle
    variable adapt_margin
    set times [waveform::column $waves time]
    set current [waveform::column $waves i(vprobe_adapt)]
    set output [waveform::column $waves v(spike_out)]
    set events [rate::events $times $output [expr {max(1.0, [tcl::mathfunc::max {*}$output])}]]
    if {[llength $events] < 6} {
        error "need six spikes for the adaptation fit, found [llength $events]"
    }

    set fits {}
    for {set index 0} {$index < [llength $events] - 1} {incr index} {
        set from [expr {[lindex $events $index] + $adapt_settle}]
        set to [expr {[lindex $events [expr {$index + 1}]] - $adapt_margin}]
        if {$to - $from < 100e-6} {
            error "interval [expr {$index + 1}] is too short for the adaptation decay"
        }
        lassign [slice $times $current $from $to] window_times window_current
        foreach value $window_current {
            if {$value <= 0} {
                error "the adaptation current is not positive between spikes [expr {$index + 1}] and [expr {$index + 2}]"
            }
        }
        lassign [line $window_times [lmap value $window_current {expr {log($value)}}]] intercept slope
        if {$slope >= 0} {
            error "the adaptation current does not decay after spike [expr {$index + 1}]"
        }
        lappend fits [list $intercept $slope]
    }
    set tau [expr {-3.0 / ([lindex $fits end 1] + [lindex $fits end-1 1] + [lindex $fits end-2 1])}]

    set after {}
    set before {}
    foreach fit $fits time [lrange $events 0 end-1] next [lrange $events 1 end] {
        lassign $fit intercept slope
        lappend after [expr {exp($intercept + $slope * $time)}]
        lappend before [expr {exp($intercept + $slope * $next)}]
    }
    set pairs {}
    foreach start [lrange $before 0 end-1] end [lrange $after 1 end] {
        lappend pairs [list $start $end]
    }

    # I_g that makes the step of x + ln x most uniform, first on a grid of ln I_g, then by bisection
    set best {}
    for {set step 0} {$step <= 1200} {incr step} {
        set log_gain [expr {log(1e-13) + $step * 0.01}]
        set spread [lindex [step_spread $pairs $log_gain] 0]
        if {$best eq {} || $spread < [lindex $best 0]} {
            set best [list $spread $log_gain]
        }
    }
    set low [expr {[lindex $best 1] - 0.01}]
    set high [expr {[lindex $best 1] + 0.01}]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set left [expr {$low + ($high - $low) / 3.0}]
        set right [expr {$high - ($high - $low) / 3.0}]
        if {[lindex [step_spread $pairs $left] 0] < [lindex [step_spread $pairs $right] 0]} {
            set high $right
        } else {
            set low $left
        }
    }
    set log_gain [expr {0.5 * ($low + $high)}]
    if {$log_gain <= log(1e-13) + 0.02 || $log_gain >= log(1e-13) + 11.98} {
        error "the adaptation gain current runs to the end of its range"
    }
    lassign [step_spread $pairs $log_gain] spread strength
    set gain [expr {exp($log_gain)}]

    # Floor of x from the first spike
    set first [expr {[lindex $after 0] / $gain}]
    set floor [dpi_start [expr {$first + log($first) - $strength}]]

    return [dict create tau $tau gain $gain strength $strength floor $floor spread $spread \
        spikes [llength $events] step [expr {[lindex $after end] - [lindex $before end-1]}]]
}

# Relative spread of the step of x + ln x over the pairs, and its mean.
proc fit::step_spread {pairs log_gain} {
    set gain [expr {exp($log_gain)}]
    set steps {}
    foreach pair $pairs {
        lassign $pair start end
        set x0 [expr {$start / $gain}]
        set x1 [expr {$end / $gain}]
        lappend steps [expr {$x1 + log($x1) - $x0 - log($x0)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$steps] / double([llength $steps])}]
    if {$mean <= 0} {
        return [list Inf $mean]
    }
    set sum 0.0
    foreach step $steps {
        set sum [expr {$sum + ($step - $mean) ** 2}]
    }
    return [list [expr {sqrt($sum / [llength $steps]) / $mean}] $mean]
}

# OUTPUT RATE
# Interval rate over [release + from, release + to), as the transistor and model runs share it.
proc fit::output_rate {events release from to} {
    return [rate::intervals $events [expr {$release + $from}] [expr {$release + $to}]]
}
