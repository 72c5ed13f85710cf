namespace eval cases {
    variable folder [file dirname [file normalize [info script]]]
    variable dense 0
    variable stamp "# Written by tests/cases/make_cases.tcl (make cases). Edit the generator, not this file."
    variable written {}
    variable tolerance 1e-9
    variable fit_tolerance 1e-5
}
source [file join $cases::folder .. .. model fit.tcl]
source [file join $cases::folder .. .. model run.tcl]
source [file join $cases::folder .. .. scripts trim.tcl]

# ARGUMENTS
# A folder given as argument receives the cases instead of this one. With -dense every record keeps
# each row of its grid, to compare the figures of full and thinned records.
foreach argument $argv {
    if {$argument eq "-dense"} {
        set cases::dense 1
    } else {
        set cases::folder [file normalize $argument]
    }
}
file mkdir $cases::folder

# WRITING
proc cases::write {name text} {
    variable folder
    variable stamp
    variable written
    if {$name in $written} {
        error "case $name is written twice"
    }
    lappend written $name
    set handle [open [file join $folder $name] w]
    fconfigure $handle -translation lf -encoding ascii
    puts -nonewline $handle "$stamp\n[string trimright $text \n]\n"
    close $handle
}

proc cases::text {name text} {
    write $name $text
}

# Rows are lists of fields, written as given.
proc cases::record {name names rows} {
    set text "[join $names { }]\n"
    foreach row $rows {
        append text [join $row { }] "\n"
    }
    write $name $text
}

# A row is left out where every column lies within the tolerance, a share of the column's range,
# of the line between the rows kept on either side, because the readers interpolate linearly.
# Kept rows are at most gap apart in time. At 1e-9 rows go only on flat and straight stretches and
# far down the tails of decays, never near the band entries that the settling readers take from
# single samples.
proc cases::thinned {name names rows {gap Inf} {tolerance ""}} {
    variable dense
    if {$tolerance eq ""} {
        set tolerance $cases::tolerance
    }
    if {!$dense} {
        set rows [thin $rows $tolerance $gap]
    }
    record $name $names $rows
}

# The band of slopes from the last kept row narrows with each row passed over, and a row that falls
# outside it ends the segment at the row before.
proc cases::thin {rows tolerance gap} {
    set margins {}
    for {set column 1} {$column < [llength [lindex $rows 0]]} {incr column} {
        set values [lmap row $rows {lindex $row $column}]
        lappend margins [expr {$tolerance * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
    }

    set kept [list [lindex $rows 0]]
    set anchor 0
    set previous [lindex $rows 0]
    set start $previous
    set lows [lrepeat [llength $margins] -Inf]
    set highs [lrepeat [llength $margins] Inf]
    set index 0
    foreach row [lrange $rows 1 end] {
        incr index
        set span [expr {[lindex $row 0] - [lindex $start 0]}]
        set inside [expr {$index == $anchor + 1 || $span <= $gap}]
        if {$inside} {
            foreach value [lrange $row 1 end] base [lrange $start 1 end] low $lows high $highs {
                set slope [expr {($value - $base) / $span}]
                if {$slope < $low || $slope > $high} {
                    set inside 0
                    break
                }
            }
        }
        if {!$inside} {
            set anchor [expr {$index - 1}]
            set start $previous
            lappend kept $start
            set span [expr {[lindex $row 0] - [lindex $start 0]}]
        }
        set next_lows {}
        set next_highs {}
        foreach value [lrange $row 1 end] base [lrange $start 1 end] low $lows high $highs margin $margins {
            set slope [expr {($value - $base) / $span}]
            lappend next_lows [expr {$inside ? max($low, $slope - $margin / $span) : $slope - $margin / $span}]
            lappend next_highs [expr {$inside ? min($high, $slope + $margin / $span) : $slope + $margin / $span}]
        }
        set lows $next_lows
        set highs $next_highs
        set previous $row
    }
    if {$anchor < [llength $rows] - 1} {
        lappend kept [lindex $rows end]
    }
    return $kept
}

# ADAPTATION
# spike_out every 1 us: the first pulse at 200 us, then one after each interval (in us). Pulses
# alternate between 5 and 60 us wide, so falling edges give other intervals.
proc cases::spike_record {name intervals} {
    set starts {200}
    foreach interval $intervals {
        lappend starts [expr {[lindex $starts end] + $interval}]
    }
    set ends {}
    set index 0
    foreach start $starts {
        lappend ends [expr {$start + ($index % 2 ? 60 : 5)}]
        incr index
    }
    set rows {}
    set pulse 0
    for {set step 0} {$step <= [lindex $starts end] + 200} {incr step} {
        while {$pulse < [llength $ends] - 1 && $step > [lindex $ends $pulse]} {
            incr pulse
        }
        set high [expr {$step > [lindex $starts $pulse] && $step <= [lindex $ends $pulse]}]
        lappend rows [list [expr {$step * 1e-6}] [expr {$high ? 1.8 : 0.0}] 0.1]
    }
    thinned $name {time v(spike_out) v(xadapt.vadapt)} $rows
}

cases::spike_record adaptation_weighted.txt {600 620 700 800 850 880 890 900 900 900}
cases::spike_record adaptation_steady.txt {1000 1000 1000 1040 1000 1000 1000 1000 1000 1000}
cases::spike_record adaptation_quiet.txt {3000 3000}
cases::text adaptation_garbled.txt "time v(spike_out)\n0 0\n1e-6 1.8\n2e-6 high\n"
cases::text adaptation_no_spike_out.txt "time v(vmem)\n0 0\n1e-6 0.1\n2e-6 0.2\n"

# CHANNEL
# Columns every 1 us: mask falls at mask_fall, pd rises at pd_rise, 5 us output pulses start at the
# given times, and the supply currents are constant on each side of pd_rise.
proc cases::channel_record {name mask_fall spikes end current {pd_rise 1.0}} {
    set rows {}
    for {set step 0} {$step <= round($end * 1e6)} {incr step} {
        set time [expr {$step * 1e-6}]
        set level 0.0
        foreach start $spikes {
            if {$time > $start && $time <= $start + 5e-6} {
                set level 1.8
            }
        }
        set mask [expr {$time < $mask_fall ? 1.8 : 0.0}]
        set pd [expr {$time < $pd_rise ? 0.0 : 1.8}]
        set flowing [expr {$time < $pd_rise ? $current : 0.1 * $current}]
        set digital [expr {$time < $pd_rise ? 3e-10 : 7e-11}]
        lappend rows [list $time $mask $pd $level $flowing $digital]
    }
    thinned $name {time v(mask) v(pd) v(spike_out) i(vprobe_vdda) i(vprobe_vccd)} $rows
}

cases::channel_record channel_known.txt 1e-3 {0.5e-3 2e-3 4e-3 6e-3 8e-3 10e-3} 12e-3 10e-9
cases::channel_record channel_stuck.txt 1.0 {2e-3} 12e-3 10e-9
cases::channel_record channel_short.txt 1e-3 {2e-3} 6e-3 10e-9
cases::channel_record channel_silent.txt 1e-3 {} 12e-3 10e-9
cases::channel_record quiescent_known.txt 1e-3 {} 6e-3 5e-9
cases::channel_record powerdown_in_pulse.txt 0.5e-3 {2.998e-3} 6.5e-3 20e-9 3e-3
cases::channel_record powerdown_between.txt 0.5e-3 {2.5e-3} 6.5e-3 20e-9 3e-3
cases::channel_record powerdown_awake.txt 0.5e-3 {} 6.5e-3 20e-9

set spikes {0.2e-3}
for {set index 0} {$index < 12} {incr index} {
    lappend spikes [expr {1.1e-3 + $index * 0.5e-3}]
}
cases::channel_record mismatch_ten.txt 1e-3 $spikes 8e-3 5e-9
cases::channel_record mismatch_few.txt 1e-3 {2e-3 3e-3 4e-3} 8e-3 5e-9

# spike_out holds a pulse across pd entry at 3 ms until 3.0003 ms, then sits at the given level with
# a bump of bump volts at 4 ms. pd falls again at release. Samples are 1 us apart, and 0.1 us apart
# around entry.
proc cases::powerdown_record {name level bump {release 1.0}} {
    set times {}
    for {set step 0} {$step <= 6500} {incr step} {
        if {$step == 2990} {
            for {set fine 0} {$fine < 200} {incr fine} {
                lappend times [expr {2.99e-3 + $fine * 1e-7}]
            }
            set step 3010
        }
        lappend times [expr {$step * 1e-6}]
    }
    set rows {}
    foreach time $times {
        set pd [expr {$time >= 3e-3 && $time < $release ? 1.8 : 0.0}]
        if {$time < 2.995e-3} {
            set output 0.0
        } elseif {$time <= 3.0003e-3} {
            set output 1.8
        } elseif {$time >= $release + 0.1e-3} {
            set output 1.8
        } elseif {abs($time - 4e-3) < 0.5e-6} {
            set output $bump
        } else {
            set output $level
        }
        lappend rows [list $time $pd $output 2e-9 1e-11]
    }
    thinned $name {time v(pd) v(spike_out) i(vprobe_vdda) i(vprobe_vccd)} $rows
}

cases::powerdown_record powerdown_clamped.txt 0.02 0.12
cases::powerdown_record powerdown_floating.txt 0.87 0.5
cases::powerdown_record powerdown_released.txt 0.02 0.12 5.5e-3
cases::text powerdown_garbled.txt "time v(pd) v(spike_out) i(vprobe_vdda) i(vprobe_vccd)\n0 0 0 1e-9 0\n1e-6 0 x 1e-9 0\n2e-6 0 0 1e-9 0\n"
cases::text powerdown_no_vccd.txt "time v(pd) v(spike_out) i(vprobe_vdda)\n0 0 0 1e-9\n2e-3 0 0 1e-9\n3e-3 1.8 0 1e-9\n6.5e-3 1.8 0 1e-9\n"
cases::text powerdown_no_output.txt "time v(pd) i(vprobe_vdda) i(vprobe_vccd)\n0 0 1e-9 0\n1.5e-3 0 1e-9 0\n2e-3 1.8 1e-9 0\n5e-3 1.8 1e-9 0\n"

# rst_mem falls at 0.4 ms and mask at 1.6 ms. Internal and output pulses of 5 us start at the
# given times.
proc cases::mask_record {name internal output {mask_fall 1.6e-3}} {
    set rows {}
    for {set step 0} {$step <= 2400} {incr step} {
        set time [expr {$step * 1e-6}]
        set levels {}
        foreach starts [list $output $internal] {
            set level 0.0
            foreach start $starts {
                if {$time > $start && $time <= $start + 5e-6} {
                    set level 1.8
                }
            }
            lappend levels $level
        }
        set rst [expr {$time < 0.4e-3 ? 1.8 : 0.0}]
        set mask [expr {$time < $mask_fall ? 1.8 : 0.0}]
        lappend rows [list $time $rst $mask {*}$levels]
    }
    thinned $name {time v(rst_mem) v(mask) v(spike_out) v(xchannel.spike)} $rows
}

cases::mask_record mask_held.txt {0.2e-3 0.7e-3 1.0e-3 1.4e-3 1.8e-3} {0.3e-3 1.2e-3 1.8e-3 2.2e-3}
cases::mask_record mask_early.txt {} {} 0.3e-3
cases::text mask_no_internal.txt "time v(rst_mem) v(mask) v(spike_out)\n0 1.8 1.8 0\n1e-3 0 1.8 0\n2e-3 0 0 0\n"

# vdda ramps linearly from ramp_start over ramp_length, and I_tau follows it to 50 pA within
# 100 us of the ramp start. Output pulses of 5 us start at the given times.
proc cases::startup_record {name ramp_start ramp_length spikes {end 2e-3}} {
    set rows {}
    for {set step 0} {$step <= round($end * 1e6)} {incr step} {
        set time [expr {$step * 1e-6}]
        set supply [expr {1.8 * min(max(($time - $ramp_start) / $ramp_length, 0.0), 1.0)}]
        set share [expr {min(max(($time - $ramp_start) / 100e-6, 0.0), 1.0)}]
        set level 0.0
        foreach start $spikes {
            if {$time > $start && $time <= $start + 5e-6} {
                set level 1.8
            }
        }
        lappend rows [list $time $supply $level [expr {-50e-12 * $share}]]
    }
    thinned $name {time v(vdda) v(spike_out) i(vprobe_itau)} $rows
}

cases::startup_record startup_ramp.txt 1e-3 100e-6 {0.5e-3 1.05e-3 1.39e-3 1.45e-3}
cases::startup_record startup_slow.txt 1e-3 10e-3 {0.9e-3 6e-3 11.2e-3 11.35e-3} 11.4e-3
cases::startup_record startup_unfinished.txt 1e-3 5e-3 {}
cases::startup_record startup_short.txt 1e-3 100e-6 {} 1.3e-3
cases::text startup_no_supply.txt "time v(spike_out) i(vprobe_itau)\n0 0 0\n1e-3 0 0\n2e-3 0 0\n"

# vdda steps from 1.62 V at 3 ms, bias_ok is low from drop to rise, 5 us pulses at the given times.
proc cases::step_record {name drop rise spikes {high 1.98}} {
    set rows {}
    for {set step 0} {$step <= 5000} {incr step} {
        set time [expr {$step * 1e-6}]
        set supply [expr {$time < 3e-3 ? 1.62 : $high}]
        set level 0.0
        foreach start $spikes {
            if {$time > $start && $time <= $start + 5e-6} {
                set level $supply
            }
        }
        set ready [expr {$time >= $drop && $time < $rise ? 0.0 : $supply}]
        lappend rows [list $time $supply $level $ready]
    }
    thinned $name {time v(vdda) v(spike_out) v(xchannel.bias_ok)} $rows
}

cases::step_record supply_step_known.txt 3.2e-3 3.7e-3 {2.5e-3 2.8e-3 3.1e-3 3.9e-3}
cases::step_record supply_step_early.txt 1.0e-3 1.5e-3 {}
cases::step_record supply_step_flat.txt 1.0 1.0 {} 1.62
cases::text supply_step_no_bias_ok.txt "time v(vdda) v(spike_out)\n0 1.62 0\n0.004 1.98 0\n0.005 1.98 0\n"

# GAIN NODE POWER-UP
# vdda ramps to 1.8 V by 0.2 ms, and the gain node's Vsg relaxes to 0.9 V with time constant tau.
proc cases::power_up_record {name tau {end 60e-3}} {
    set rows {}
    for {set step 0} {$step <= round($end / 20e-6)} {incr step} {
        set time [expr {$step * 20e-6}]
        set supply [expr {$time < 0.1e-3 ? 0.0 : ($time < 0.2e-3 ? 1.8 * ($time - 0.1e-3) / 0.1e-3 : 1.8)}]
        set vsg [expr {$time < 0.2e-3 ? 0.0 : 0.9 * (1 - exp(-($time - 0.2e-3) / $tau))}]
        lappend rows [list $time $supply [expr {$supply - $vsg}]]
    }
    thinned $name {time v(vdda) v(xsyn.vg)} $rows
}

cases::power_up_record gain_fast.txt 5e-3
cases::power_up_record gain_slow.txt 10e-3 120e-3
cases::power_up_record gain_late.txt 20e-3
cases::text gain_flat.txt "time v(vdda) v(xsyn.vg)\n0 0 0\n0.001 0 0\n"
cases::text gain_no_vg.txt "time v(vdda)\n0 0\n0.001 1.8\n"

# MEMBRANE LEAK
# Constant current until the step-off at 4 ms, then the expression in t (seconds after it).
proc cases::leak_record {name stop expression} {
    set rows {}
    for {set step 0} {$step <= 800} {incr step} {
        set time [expr {$stop * $step / 800.0}]
        set t [expr {max(0.0, $time - 4e-3)}]
        lappend rows [list [format %.9e $time] [format %.9e [expr $expression]] 0.3]
    }
    thinned $name {time i(vprobe_mem) v(vmem)} $rows
}

cases::leak_record leak_known.txt 8e-3 {5e-9 * exp(-$t / 1.2e-3)}
cases::leak_record leak_double.txt 12e-3 {5e-9 * exp(-$t / 2.4e-3)}
cases::leak_record leak_kick.txt 8e-3 {5e-9 * (0.9 * exp(-$t / 1.2e-3) + 0.1 * exp(-$t / 20e-6))}
cases::leak_record leak_start.txt 8e-3 {3e-9 * exp(-$t / 1.2e-3)}
cases::leak_record leak_rising.txt 8e-3 {5e-9 * exp($t / 1.2e-3)}
cases::leak_record leak_short.txt 5e-3 {5e-9 * exp(-$t / 1.2e-3)}
cases::leak_record leak_early.txt 3e-3 {5e-9}
cases::leak_record leak_silent.txt 8e-3 {0.0}
cases::text leak_garbled.txt "time i(vprobe_mem) v(vmem)\n0 5e-9 0.3\n1e-3 five 0.3\n2e-3 5e-9 0.3\n"
cases::text leak_no_probe.txt "time v(vmem)\n0 0.3\n1e-3 0.3\n2e-3 0.3\n"

# LINEARITY
cases::text linearity_garbled.txt "time i(vprobe)\n0 1e-9\n1e-3 x\n4e-3 1e-9\n"

# MODEL FITS
# Records in the form that the decks write, one line of names and one row a time point.
proc cases::deck_rows {rows} {
    lmap row $rows {lmap value $row {format %.12e $value}}
}

# The model's fits read averages, interpolated values and straight-line fits, and their tests
# allow 1% to 5%, so these records take the looser tolerance.
proc cases::model_record {name names rows {gap Inf}} {
    variable fit_tolerance
    thinned $name $names [deck_rows $rows] $gap $fit_tolerance
}

# Synaptic current of the DPI law: pulses at 400 us and every period after, x decaying to its floor.
proc cases::synapse_record {name period end tau gain strength floor rest} {
    set rows {}
    set x $floor
    set last 0.0
    set next 400e-6
    for {set step 0} {$step <= round($end / 0.5e-6)} {incr step} {
        set time [expr {$step * 0.5e-6}]
        while {$time > $next} {
            set x [expr {max($x * exp(-($next - $last) / $tau), $floor)}]
            set x [fit::dpi_pulse $x $strength]
            set last $next
            set next [expr {$next + $period}]
        }
        set now [expr {max($x * exp(-($time - $last) / $tau), $floor)}]
        lappend rows [list $time [expr {$rest + $gain * ($now - $floor)}] -0.25e-9]
    }
    model_record $name {time i(vprobe) i(vprobe_itau)} $rows
}

cases::synapse_record model_synapse_1k.txt 1e-3 4.4e-3 100e-6 60e-12 50.0 1e-8 50e-12
cases::synapse_record model_synapse_5k.txt 200e-6 3.4e-3 100e-6 60e-12 50.0 1e-8 50e-12
cases::synapse_record model_synapse_20k.txt 50e-6 3.4e-3 100e-6 60e-12 50.0 1e-8 50e-12

set rows {}
for {set index 0} {$index <= 8800} {incr index} {
    lappend rows [list [expr {$index * 0.5e-6}] 50e-12 0.0]
}
# The fit slices the record before it looks for a peak, so the flat train keeps a row every 100 us.
cases::model_record model_synapse_flat.txt {time i(vprobe) i(vprobe_itau)} $rows 100e-6
cases::record model_synapse_no_probe.txt {time v(vb_g)} [cases::deck_rows {{0 1} {1e-6 1} {2e-6 1}}]

# Membrane of the model, C dV/dt = I/(1 + exp((V - Vg)/U)) - I_leak, with the leak deck's step-off
# and the spiking deck's constant drive. model.test holds the same values.
namespace eval cases {
    variable membrane_truth {cap 2.2e-12 leak 60e-12 split 0.048 gain_v 0.25 threshold 0.28 refractory 150e-6}
}

proc cases::leak_model_record {name drive step end} {
    variable membrane_truth
    dict with membrane_truth {}
    set rest [expr {$gain_v + $split * log($drive / $leak - 1)}]
    set rows {}
    for {set index 0} {$index <= round($end / 2e-6)} {incr index} {
        set time [expr {$index * 2e-6}]
        set voltage [expr {$time < $step ? $rest : max($rest - $leak / $cap * ($time - $step), 0.0)}]
        lappend rows [list $time $voltage [expr {5e-9 * exp(($voltage - $rest) / 0.037)}] [expr {$time < $step ? -$drive : 0.0}]]
    }
    model_record $name {time v(vmem) i(vprobe_mem) i(vprobe_drive)} $rows
}

proc cases::spiking_record {name drive end} {
    variable membrane_truth
    dict with membrane_truth {}
    set rows {}
    set voltage 0.0
    set hold 0.0
    set pulse -1.0
    set time_step 0.05e-6
    set steps_per_row 20
    for {set index 0} {$index <= round($end / $time_step)} {incr index} {
        set time [expr {$index * $time_step}]
        if {$time < $hold} {
            set voltage 0.0
        } else {
            set voltage [expr {max($voltage + $time_step * ($drive / (1.0 + exp(($voltage - $gain_v) / $split)) - $leak) / $cap, 0.0)}]
        }
        if {$voltage >= $threshold} {
            set voltage 0.0
            set hold [expr {$time + $refractory}]
            set pulse $time
        }
        if {$index % $steps_per_row == 0} {
            set output [expr {$time - $pulse < 10e-6 ? 1.8 : 0.0}]
            lappend rows [list $time $output $voltage [expr {-$drive}] 0.0]
        }
    }
    model_record $name {time v(spike_out) v(vmem) i(vprobe_drive) i(vprobe_adapt)} $rows
}

cases::leak_model_record model_leak_low.txt 1e-9 1e-3 5e-3
cases::leak_model_record model_leak_high.txt 2e-9 10e-3 1.2e-3
cases::spiking_record model_spiking_low.txt 1e-9 8e-3
cases::spiking_record model_spiking_high.txt 2e-9 6e-3
cases::spiking_record model_spiking_quiet.txt 0.05e-9 2e-3

# Adaptation current of the DPI law, a step of x + ln x at each spike and a decay between them.
proc cases::adaptation_rows {spikes end tau gain strength floor} {
    set rows {}
    set x $floor
    set last 0.0
    set queue $spikes
    for {set index 0} {$index <= round($end / 2e-6)} {incr index} {
        set time [expr {$index * 2e-6}]
        while {[llength $queue] > 0 && $time >= [lindex $queue 0]} {
            set x [expr {max($x * exp(-([lindex $queue 0] - $last) / $tau), $floor)}]
            set x [fit::dpi_pulse $x $strength]
            set last [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        set now [expr {max($x * exp(-($time - $last) / $tau), $floor)}]
        set output 0.0
        foreach spike $spikes {
            if {$time >= $spike && $time < $spike + 10e-6} {
                set output 1.8
            }
        }
        lappend rows [list $time $output [expr {$gain * $now}]]
    }
    return $rows
}

set spikes {0.6e-3 1.25e-3 2.0e-3 2.85e-3 3.8e-3 4.8e-3 5.85e-3 6.9e-3 7.95e-3 9.0e-3 10.05e-3}
set rows [cases::adaptation_rows $spikes 11e-3 1.7e-3 100e-12 4.0 0.01]
cases::model_record model_adaptation.txt {time v(spike_out) i(vprobe_adapt)} $rows
cases::model_record model_adaptation_short.txt {time v(spike_out) i(vprobe_adapt)} \
    [cases::adaptation_rows [lrange $spikes 0 3] 3.5e-3 1.7e-3 100e-12 4.0 0.01]

# Mask falls at 625 us, then 6 us output pulses every 1.5 ms until 3 ms after the release and
# every 1 ms after it.
proc cases::channel_model_record {name end} {
    set starts {}
    for {set time 1.0e-3} {$time < 3.625e-3} {set time [expr {$time + 1.5e-3}]} {
        lappend starts $time
    }
    for {set time 4.2e-3} {$time < $end} {set time [expr {$time + 1e-3}]} {
        lappend starts $time
    }
    set rows {}
    for {set index 0} {$index <= round($end / 1e-6)} {incr index} {
        set time [expr {$index * 1e-6}]
        set output 0.0
        foreach start $starts {
            if {$time > $start && $time <= $start + 6e-6} {
                set output 1.8
            }
        }
        lappend rows [list $time [expr {$time < 625e-6 ? 1.8 : 0.0}] $output]
    }
    model_record $name {time v(mask) v(spike_out)} $rows
}

cases::channel_model_record model_channel.txt 14.7e-3
cases::channel_model_record model_channel_short.txt 12e-3

# MODEL PARAMETER FILES
set lines [lmap name $run::parameters {format "+%s=1.5e-6" $name}]
cases::text parameters_good.params [join $lines \n]
cases::text parameters_short.params [join [lrange $lines 1 end] \n]
cases::text parameters_garbled.params [join [lreplace $lines 0 0 "+tau_syn=1.0e-4x"] \n]
cases::text parameters_twice.params [join [concat $lines [list [lindex $lines 0]]] \n]
cases::text parameters_late_comment.params [join [linsert $lines 1 "# note"] \n]

# REFERENCE STEP
# Samples every 1 us to end. The p gate is high from 0.2 to 0.6 ms and the n gate low from 1.0
# to 1.4 ms. After each edge vbp follows the response given for it, a lambda of the time since
# the edge in us that returns volts away from 0.75 V.
proc cases::step_response_record {name responses {end 1.6e-3} {edges {0.2e-3 0.6e-3 1.0e-3 1.4e-3}}} {
    set rows {}
    for {set step 0} {$step <= round($end * 1e6)} {incr step} {
        set time [expr {$step * 1e-6}]
        set gate_p [expr {$time >= 0.2e-3 && $time < 0.6e-3 ? 1.8 : 0.0}]
        set gate_n [expr {$time >= 1.0e-3 && $time < 1.4e-3 ? 0.0 : 1.8}]
        set offset 0.0
        foreach edge $edges response $responses {
            if {$time >= $edge - 1e-9} {
                set offset [apply $response [expr {($time - $edge) * 1e6}]]
            }
        }
        lappend rows [list $time $gate_p $gate_n [expr {0.75 + $offset}]]
    }
    thinned $name {time v(switch_p_gate) v(switch_n_gate) v(xchannel.vbp)} $rows
}

proc cases::decay {amplitude tau} {
    return [list x "expr {$amplitude * exp(-double(\$x) / $tau)}"]
}

proc cases::ring {amplitude tau period} {
    return [list x "expr {$amplitude * exp(-double(\$x) / $tau) * cos(6.283185307 * double(\$x) / $period)}"]
}

namespace eval cases {
    step_response_record step_known.txt [list [decay -2e-3 20] [ring 2e-3 30 100] [decay -1.5e-3 20] [decay 1.5e-3 20]]
    step_response_record step_plain.txt [list [decay -2e-3 20] [decay 2e-3 20] [decay -1.5e-3 20] [decay 1.5e-3 20]]
    step_response_record step_ringing.txt [list [ring 2e-3 200 100]] 0.59e-3 {0.2e-3}
    step_response_record step_still.txt [list [decay -2e-3 20]] 0.59e-3 {0.2e-3}
    step_response_record step_flat.txt [list [decay 0 20] [decay 0 20] [decay 0 20] [decay 0 20]]
}
cases::text step_no_vbp.txt "time v(switch_p_gate) v(switch_n_gate)\n0 0 1.8\n1e-6 1.8 1.8\n2e-6 1.8 1.8\n"

# SETTLING
# A power-down column that falls at the release time and a current given by the expression in t
# (seconds after release), zero before release.
proc cases::settle_record {name release stop expression} {
    set rows {}
    set steps 4000
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$stop * $step / double($steps)}]
        if {$time < $release} {
            set pd 1.8
            set value 0.0
        } else {
            set pd 0.0
            set t [expr {$time - $release}]
            set value [expr $expression]
        }
        lappend rows [list $time $pd $value]
    }
    thinned $name {time pd current} $rows
}

cases::settle_record settle_below.txt 1e-3 2.5e-3 {3e-9 * (1 - exp(-$t / 50e-6))}
cases::settle_record settle_above.txt 1e-3 2.5e-3 {3e-9 * (1 + 2 * exp(-$t / 50e-6))}
cases::settle_record settle_slower.txt 1e-3 2.5e-3 {3e-9 * (1 - exp(-$t / 100e-6))}
cases::settle_record settle_negative.txt 1e-3 2.5e-3 {-3e-9 * (1 - exp(-$t / 50e-6))}
cases::settle_record settle_constant.txt 1e-3 2.5e-3 {3e-9}
cases::settle_record settle_ramp.txt 1e-3 2.5e-3 {1e-9 + 2e-6 * $t}
cases::settle_record settle_ringing.txt 1e-3 2.5e-3 {3e-9 * (1 + 0.2 * sin(2 * 3.14159 * $t / 100e-6))}
cases::settle_record settle_zero.txt 1e-3 2.5e-3 {0.0}
cases::text settle_flat.txt "time pd current\n0 1.8 1\n1 1.8 1\n2 1.8 1\n"
cases::text settle_garbled.txt "time pd current\n0 1.8 x\n1 0 1\n2 0 1\n"

# SYNAPTIC TIME CONSTANT
# Rest level, then a step to the peak at 1 ms and an exponential decay with time constant tau.
proc cases::decay_record {name tau peak rest} {
    set rows {}
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {$step * 5e-6}]
        if {$time < 1e-3} {
            set value $rest
        } else {
            set value [expr {$rest + $peak * exp(-($time - 1e-3) / $tau)}]
        }
        lappend rows [list [format %.9e $time] [format %.9e $value]]
    }
    thinned $name {time i(vprobe)} $rows
}

cases::decay_record tau_known.txt 100e-6 4e-9 0
cases::decay_record tau_offset.txt 60e-6 4e-9 -80e-12
cases::decay_record tau_window.txt 100e-6 1e-9 0
cases::text tau_garbled.txt "time i(vprobe)\n0 1e-12\n1e-3 abc\n2e-3 1e-12\n"

# WAVEFORM READER
# v rises 0 to 10 over 10 s, then falls back to 0 by 20 s, every point kept.
set rows {}
for {set step 0} {$step <= 20} {incr step} {
    set value [expr {$step <= 10 ? $step : 20 - $step}]
    lappend rows [list $step.0 $value.0]
}
cases::record waveform_ramp.txt {time v} $rows
cases::text waveform_garbled.txt "time v\n0 1\n1 nan\n2 3\n"
cases::text waveform_ragged.txt "time v\n0 1\n1\n2 3\n"
cases::text waveform_no_time.txt "v w\n0 1\n1 2\n2 3\n"
cases::text waveform_backwards.txt "time v\n0 1\n2 2\n1 3\n"
cases::text waveform_late_comment.txt "time v\n0 1\n# note\n2 3\n"

# TRIM SEARCH
# Monitor current every 1 us on the trim bench's slots (timing from scripts/trim.tcl): in each slot
# a 3 pA rest, a spike of 20 nA for 1 us where the code changes, then the pulse, a 1 us rise to its
# peak above rest and an exponential decay with its own tau. Internal spikes (1.8 V, 5 us) start at
# the given times.
proc cases::trim_record {name peaks taus {spikes {}}} {
    set rest 3e-12
    set count [llength $peaks]
    set rows {}
    for {set step 0} {$step <= round($count * $trim::slot * 1e6)} {incr step} {
        set time [expr {$step * 1e-6}]
        set value $rest
        set index [expr {min($count - 1, int(floor($time / $trim::slot)))}]
        set onset [trim::pulse_time $index]
        set age [expr {$time - $onset}]
        set peak [lindex $peaks $index]
        if {abs($time - $index * $trim::slot - $trim::change) < 0.6e-6} {
            set value 20e-9
        } elseif {$age > 0 && $age <= 1e-6} {
            set value [expr {$rest + $peak * $age / 1e-6}]
        } elseif {$age > 1e-6} {
            set value [expr {$rest + $peak * exp(-($age - 1e-6) / [lindex $taus $index])}]
        }
        set level 0.0
        foreach start $spikes {
            if {$time > $start && $time <= $start + 5e-6} {
                set level 1.8
            }
        }
        lappend rows [list [format %.9e $time] [format %.9e $value] $level]
    }
    thinned $name {time i(vmeter) v(xchannel.spike)} $rows Inf $cases::fit_tolerance
}

cases::trim_record trim_known.txt {1e-9 1.2e-9 1.3e-9 1.25e-9 1.4e-9} {95e-6 98e-6 100e-6 90e-6 110e-6}
cases::trim_record trim_no_pulse.txt {1e-9 1.2e-9 0 1.25e-9 1.4e-9} {95e-6 98e-6 100e-6 90e-6 110e-6}
cases::trim_record trim_spiking.txt {1e-9 1.2e-9 1.3e-9 1.25e-9 1.4e-9} {95e-6 98e-6 100e-6 90e-6 110e-6} {2.3e-3 3.1e-3}
cases::text trim_garbled.txt "time i(vmeter) v(xchannel.spike)\n0 3e-12 0\n1e-3 zero 0\n5e-3 3e-12 0\n"
cases::text trim_no_spike.txt "time i(vmeter)\n0 3e-12\n1e-3 3e-12\n5e-3 3e-12\n"

# A corner header as signoff writes it, at 0 C with the ss sheet's xhigh_tc.
set header ".param MC_MM_SWITCH=0\n.include models.spice\n.option seed=1\n.temp 0\n.param vdd=1.62\n.param xhigh_tc=1.0672\n"
cases::text trim_header_cold.spice $header
cases::text trim_header_no_temp.spice [string map {".temp 0\n" ""} $header]
cases::text trim_header_two_temps.spice "$header.temp 70\n"

# TRIM MEAN
cases::record trim_mean_code0.txt {time i(vprobe)} {{0 1.0e-9} {1.4e-3 1.5e-9} {3.4e-3 1.5e-9}}
cases::record trim_mean_code4.txt {time i(vprobe)} {{0 1.0e-9} {1.4e-3 1.6e-9} {3.4e-3 1.6e-9}}
cases::record trim_mean_code7.txt {time i(vprobe)} {{0 1.0e-9} {1.4e-3 1.68e-9} {3.4e-3 1.68e-9}}

# OUTPUT STAGE
# A channel record at vdd = 1.8 V with the mask falling at 100 us. Options:
#   pulses    output pulses as {start width}, width at half height
#   rise fall linear ramps of spike_out over the whole swing
#   internal  starts of the internal spike, each high for 15 us with 100 ns ramps
#   bounce    a 100 mV bump just under half height on the fall of each internal spike
#   lines     per column {base {time step ...}}, a step held until the next one
#   receiver  {low_a high_a rise_c fall_c}, static current in each state and charge per edge
# Samples are 2 us apart, 1 ns apart around every edge.
proc cases::output_record {name args} {
    set options [dict merge {pulses {} rise 25e-9 fall 25e-9 internal {} bounce 0 end 1.3e-3 columns {}
        lines {} receiver {1e-9 3e-9 0.1e-12 0.05e-12}} $args]
    dict with options {}
    set swing 1.8
    set mask 100e-6

    set edges {}
    foreach pulse $pulses {
        lassign $pulse start width
        lappend edges [expr {$start + 0.5 * $rise}] [expr {$start + 0.5 * $rise + $width}]
    }
    foreach start $internal {
        lappend edges [expr {$start + 50e-9}] [expr {$start + 15e-6}]
    }
    set times {}
    for {set step 0} {$step * 2e-6 <= $end} {incr step} {
        lappend times [expr {$step * 2e-6}]
    }
    foreach edge [concat $edges $mask] {
        for {set step -200} {$step <= 200} {incr step} {
            if {$edge + $step * 1e-9 <= $end} {
                lappend times [expr {$edge + $step * 1e-9}]
            }
        }
    }
    set times [lsort -real -unique $times]

    set lines_all {v(xchannel.vbp) v(xchannel.vbn) v(xchannel.vbn_s) v(xchannel.xspike.vbp_s) v(xchannel.vbn_m)
        v(xchannel.xadaptation.vbp_a)}
    set names [concat {time v(mask) v(spike_out) v(xchannel.spike) i(vprobe_receiver)} $lines_all]
    if {[llength $columns]} {
        set names $columns
    }
    set rows {}
    lassign $receiver low_current high_current rise_charge fall_charge
    foreach time $times {
        set row(time) $time
        set row(v(mask)) [expr {$time < $mask ? $swing : 0.0}]

        set level 0.0
        set spikes 0.0
        foreach pulse $pulses {
            lassign $pulse start width
            set up [expr {min(max(($time - $start) / $rise, 0.0), 1.0)}]
            set fall_start [expr {$start + 0.5 * $rise + $width - 0.5 * $fall}]
            set down [expr {min(max(($time - $fall_start) / $fall, 0.0), 1.0)}]
            set level [expr {$level + $swing * ($up - $down)}]
            foreach {center charge} [list [expr {$start + 0.5 * $rise}] $rise_charge \
                [expr {$start + 0.5 * $rise + $width}] $fall_charge] {
                set offset [expr {abs($time - $center)}]
                if {$offset < 5e-9} {
                    set spikes [expr {$spikes + $charge / 5e-9 * (1.0 - $offset / 5e-9)}]
                }
            }
        }
        set row(v(spike_out)) $level
        set row(i(vprobe_receiver)) [expr {$low_current + ($high_current - $low_current) * $level / $swing + $spikes}]

        set inner 0.0
        foreach start $internal {
            set up [expr {min(max(($time - $start) / 100e-9, 0.0), 1.0)}]
            set down [expr {min(max(($time - $start - 15e-6 + 50e-9) / 100e-9, 0.0), 1.0)}]
            set inner [expr {$inner + $swing * ($up - $down)}]
            if {$bounce && abs($time - $start - 15e-6 - 3e-9) < 1.5e-9} {
                set inner [expr {$inner + 0.1}]
            }
        }
        set row(v(xchannel.spike)) $inner

        foreach column $lines_all {
            set value 0.4
            if {[dict exists $lines $column]} {
                lassign [dict get $lines $column] value steps
                foreach {from step} $steps {
                    if {$time >= $from} {
                        set value $step
                    }
                }
            }
            set row($column) $value
        }
        set fields {}
        foreach column $names {
            lappend fields $row($column)
        }
        lappend rows $fields
    }
    thinned $name $names $rows
}

cases::output_record output_quiet.txt
cases::output_record output_swing.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} lines { v(xchannel.vbp) {0.99 {50e-6 0.995 90e-6 0.99 400e-6 0.9904 402e-6 0.99}} v(xchannel.vbn) {0.36 {500e-6 0.3593 504e-6 0.36}}}
cases::output_record output_swing_vbp.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} lines { v(xchannel.vbp) {0.99 {400e-6 0.9912 402e-6 0.99}} v(xchannel.vbn) {0.36 {500e-6 0.3603 504e-6 0.36}}}
cases::output_record output_edges.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} rise 25e-9 fall 62.5e-9
cases::output_record output_late.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6} rise 25e-9
cases::output_record output_widths.txt pulses {{300e-6 10e-6} {700e-6 14e-6}} internal {299.7e-6 699.7e-6}
cases::output_record output_stuck.txt pulses {{300e-6 12e-6} {1.05e-3 0.5e-3}} internal {299.7e-6 1.0497e-3}
cases::output_record output_energy.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} receiver {1e-9 3e-9 0.1e-12 0.05e-12}
cases::output_record output_narrow.txt pulses {{300e-6 1.5e-6}} internal {299.7e-6}
cases::output_record output_delay.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.6625e-6 699.6625e-6}
cases::output_record output_missing.txt pulses {{300e-6 12e-6}} internal {299.7e-6 699.7e-6}
cases::output_record output_bounce.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} bounce 1
cases::output_record output_settle.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} lines { v(xchannel.vbn_s) {0.42026 {101e-6 0.42}} v(xchannel.xspike.vbp_s) {0.99 {}}}
cases::output_record output_settle_p.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} lines { v(xchannel.vbn_s) {0.42026 {101e-6 0.42 400e-6 0.45 420e-6 0.42}} v(xchannel.xspike.vbp_s) {0.98948 {101e-6 0.99}}}
cases::output_record output_bare.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} columns {time v(mask) v(spike_out) v(xchannel.spike) v(xchannel.vbp) v(xchannel.vbn) v(xchannel.vbn_s) v(xchannel.xspike.vbp_s) v(xchannel.vbn_m) v(xchannel.xadaptation.vbp_a)}
cases::output_record output_settle_m.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} lines { v(xchannel.vbn_s) {0.40026 {101e-6 0.4}} v(xchannel.vbn_m) {0.40052 {101e-6 0.4}}}
cases::output_record output_settle_a.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} lines { v(xchannel.vbn_m) {0.40052 {101e-6 0.4}} v(xchannel.xadaptation.vbp_a) {0.99065 {101e-6 0.99}}}
# vbn_m dips at each internal spike and steps back; the steps sit off the 2 us grid.
cases::output_record output_recovery.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} lines { v(xchannel.vbn_m) {0.4 {301e-6 0.39 351e-6 0.4 701e-6 0.39 781e-6 0.4}}}
cases::output_record output_recovery_first.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} lines { v(xchannel.vbn_m) {0.4 {301e-6 0.39 381e-6 0.4 701e-6 0.39 751e-6 0.4}}}
cases::output_record output_recovery_late.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} lines { v(xchannel.vbn_m) {0.4 {301e-6 0.39 741e-6 0.4}}}
cases::output_record output_no_vbn_m.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6} columns {time v(mask) v(spike_out) v(xchannel.spike) i(vprobe_receiver) v(xchannel.vbp) v(xchannel.vbn) v(xchannel.vbn_s) v(xchannel.xspike.vbp_s) v(xchannel.xadaptation.vbp_a)}
cases::text output_garbled.txt "time v(mask) v(spike_out)\n0 1.8 0\n1e-6 1.8 x\n2e-6 0 0\n"
