package require tcltest 2
namespace import ::tcltest::*
set model [file join [file dirname [file normalize [info script]]] .. model]
source [file join $model fit.tcl]
source [file join $model run.tcl]
source [file join $model bench.tcl]

# HELPERS
# Records in the form that the decks write, one line of names and one row a time point.
proc write_record {name names rows} {
    set text "[join $names { }]\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.12e $value}] { }] "\n"
    }
    return [makeFile $text $name]
}

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Synaptic current of the DPI law: pulses at 400 us and every period after, x decaying to its floor.
proc synapse_record {name period end tau gain strength floor rest} {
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
    return [waveform::read [write_record $name {time i(vprobe) i(vprobe_itau)} $rows]]
}

proc synapse_fit {args} {
    fit::synapse [lmap {period waves} $args {
        list $period [waveform::column $waves time] [waveform::column $waves i(vprobe)]
    }]
}

# Membrane of the model, C dV/dt = I/(1 + exp((V - Vg)/U)) - I_leak, with the leak deck's step-off
# and the spiking deck's constant drive.
set membrane_truth {cap 2.2e-12 leak 60e-12 split 0.048 gain_v 0.25 threshold 0.28 refractory 150e-6}

proc leak_record {name drive step end} {
    dict with ::membrane_truth {}
    set rest [expr {$gain_v + $split * log($drive / $leak - 1)}]
    set rows {}
    for {set index 0} {$index <= round($end / 2e-6)} {incr index} {
        set time [expr {$index * 2e-6}]
        set voltage [expr {$time < $step ? $rest : max($rest - $leak / $cap * ($time - $step), 0.0)}]
        lappend rows [list $time $voltage [expr {5e-9 * exp(($voltage - $rest) / 0.037)}] [expr {$time < $step ? -$drive : 0.0}]]
    }
    return [waveform::read [write_record $name {time v(vmem) i(vprobe_mem) i(vprobe_drive)} $rows]]
}

proc spiking_record {name drive end} {
    dict with ::membrane_truth {}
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
    return [waveform::read [write_record $name {time v(spike_out) v(vmem) i(vprobe_drive) i(vprobe_adapt)} $rows]]
}

# Adaptation current of the DPI law, a step of x + ln x at each spike and a decay between them.
proc adaptation_record {name spikes end tau gain strength floor} {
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
    return [waveform::read [write_record $name {time v(spike_out) i(vprobe_adapt)} $rows]]
}

# SYNAPSE
set synapse_low [synapse_record synapse_low.txt 1e-3 4.4e-3 100e-6 60e-12 50.0 1e-8 50e-12]
set synapse_middle [synapse_record synapse_middle.txt 200e-6 3.4e-3 100e-6 60e-12 50.0 1e-8 50e-12]
set synapse_high [synapse_record synapse_high.txt 50e-6 3.4e-3 100e-6 60e-12 50.0 1e-8 50e-12]

test synapse-known {the DPI law's own records give back tau, I_g, the strength and the floor} -body {
    set found [synapse_fit 1e-3 $synapse_low 200e-6 $synapse_middle 50e-6 $synapse_high]
    list [within [dict get $found tau] 100e-6 0.01] [within [dict get $found gain] 60e-12 0.05] \
        [within [dict get $found strength] 50.0 0.03] [within [dict get $found rest] 50e-12 0.001] \
        [expr {abs(log10([dict get $found floor]) + 8) < 0.3}] \
        [within [dict get $found law_charge] [expr {60e-12 * 100e-6 * 50}] 0.01]
} -result {1 1 1 1 1 1}

test synapse-swapped {trains given under each other's periods fail} -body {
    synapse_fit 1e-3 $synapse_low 200e-6 $synapse_high 50e-6 $synapse_middle
} -returnCodes error -match glob -result {*do not follow the DPI law*}

test synapse-falling {charges that fall with the rate fail} -body {
    synapse_fit 1e-3 $synapse_low 50e-6 $synapse_low
} -returnCodes error -match glob -result {*does not grow with the rate*}

test synapse-first-short {a first train too fast for the first pulse's decay fails} -body {
    synapse_fit 50e-6 $synapse_high 1e-3 $synapse_low
} -returnCodes error -match glob -result {*no time to decay*}

test synapse-one-train {one train gives no law} -body {
    synapse_fit 1e-3 $synapse_low
} -returnCodes error -match glob -result {*two or more trains*}

test synapse-no-charge {a train that carries no charge fails} -body {
    set rows {}
    for {set index 0} {$index <= 8800} {incr index} {
        lappend rows [list [expr {$index * 0.5e-6}] 50e-12 0.0]
    }
    set flat [waveform::read [write_record flat.txt {time i(vprobe) i(vprobe_itau)} $rows]]
    synapse_fit 1e-3 $flat 50e-6 $flat
} -returnCodes error -match glob -result {*no peak*}

test synapse-missing-column {a record without the probe current fails} -body {
    set waves [waveform::read [write_record bare.txt {time v(vb_g)} {{0 1} {1e-6 1} {2e-6 1}}]]
    synapse_fit 1e-3 $waves 50e-6 $waves
} -returnCodes error -match glob -result {*no vector i(vprobe)*}

# MEMBRANE
set leak_low [leak_record leak_low.txt 1e-9 1e-3 5e-3]
set leak_high [leak_record leak_high.txt 2e-9 10e-3 1.2e-3]
set spiking_low [spiking_record spiking_low.txt 1e-9 8e-3]
set spiking_high [spiking_record spiking_high.txt 2e-9 6e-3]

test membrane-known {the membrane's own records give back its parameters} -body {
    set found [fit::membrane $leak_low $leak_high $spiking_low $spiking_high]
    dict with membrane_truth {}
    list [within [dict get $found cap] $cap 0.02] [within [dict get $found leak] $leak 0.03] \
        [within [dict get $found split] $split 0.03] [expr {abs([dict get $found gain_v] - $gain_v) < 3e-3}] \
        [expr {abs([dict get $found threshold] - $threshold) < 3e-3}] \
        [expr {abs([dict get $found refractory] - $refractory) < 5e-6}] \
        [within [dict get $found tau] [expr {$cap * 0.037 / $leak}] 0.01] \
        [within [dict get $found model_period_high] [dict get $found period_high] 0.01]
} -result {1 1 1 1 1 1 1 1}

test membrane-swapped {spiking records given in the wrong order fail} -body {
    fit::membrane $leak_low $leak_high $spiking_high $spiking_low
} -returnCodes error -match glob -result {*does not shorten*}

test membrane-leak-swapped {leak records given in the wrong order fail} -body {
    fit::membrane $leak_high $leak_low $spiking_low $spiking_high
} -returnCodes error -match glob -result {*fewer than three points*}

test membrane-silent {a spiking record without spikes fails} -body {
    set quiet [spiking_record quiet.txt 0.05e-9 2e-3]
    fit::membrane $leak_low $leak_high $quiet $spiking_high
} -returnCodes error -match glob -result {*need 5 spikes*}

# ADAPTATION
set adaptation_spikes {0.6e-3 1.25e-3 2.0e-3 2.85e-3 3.8e-3 4.8e-3 5.85e-3 6.9e-3 7.95e-3 9.0e-3 10.05e-3}
set adaptation_waves [adaptation_record adaptation.txt $adaptation_spikes 11e-3 1.7e-3 100e-12 4.0 0.01]

test adaptation-known {the DPI law's own record gives back tau, I_g, the step and the floor} -body {
    set found [fit::adaptation $adaptation_waves]
    list [within [dict get $found tau] 1.7e-3 0.01] [within [dict get $found gain] 100e-12 0.05] \
        [within [dict get $found strength] 4.0 0.02] [within [dict get $found floor] 0.01 0.2]
} -result {1 1 1 1}

test adaptation-few-spikes {four spikes are too few} -body {
    fit::adaptation [adaptation_record short.txt {0.6e-3 1.25e-3 2.0e-3 2.85e-3} 3.5e-3 1.7e-3 100e-12 4.0 0.01]
} -returnCodes error -match glob -result {*need six spikes*}

test adaptation-sign {a current of the wrong sign fails} -body {
    set rows {}
    foreach time [waveform::column $adaptation_waves time] output [waveform::column $adaptation_waves v(spike_out)] \
        current [waveform::column $adaptation_waves i(vprobe_adapt)] {
        lappend rows [list $time $output [expr {-$current}]]
    }
    fit::adaptation [waveform::read [write_record inverted.txt {time v(spike_out) i(vprobe_adapt)} $rows]]
} -returnCodes error -match glob -result {*not positive*}

# OUTPUT RATE
test rate-settled {only the events inside the window count, as an interval rate} -body {
    set events {1.0e-3 1.5e-3 2.2e-3 3.1e-3}
    for {set index 0} {$index < 12} {incr index} {
        lappend events [expr {4.5e-3 + $index * 1.25e-3}]
    }
    format %.1f [fit::output_rate $events 0.5e-3 4e-3 14e-3]
} -result {800.0}

test rate-window-end {an event on the window's end does not count} -body {
    format %.1f [fit::output_rate {4.5e-3 5.5e-3 6.5e-3 7.5e-3 14.5e-3} 0.5e-3 4e-3 14e-3]
} -result {1000.0}

test rate-too-few {two events in the window give no rate} -body {
    fit::output_rate {4.5e-3 5.5e-3 15e-3} 0.5e-3 4e-3 14e-3
} -returnCodes error -match glob -result {*at least three*}

# A channel record: mask falls at 625 us, then 6 us output pulses every 1.5 ms until 3 ms after the
# release and every 1 ms after it.
proc channel_record {name end} {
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
    return [waveform::read [write_record $name {time v(mask) v(spike_out)} $rows]]
}

test channel-rate {the transistor rate is taken 4 to 14 ms after the mask falls} -body {
    lassign [bench::channel_rate [channel_record channel.txt 14.7e-3] 1.8 1.8] release rate
    list [format %.1f [expr {$release * 1e6}]] [format %.1f $rate]
} -result {624.5 1000.0}

test channel-short {a channel record that ends inside the window fails} -body {
    bench::channel_rate [channel_record short_channel.txt 12e-3] 1.8 1.8
} -returnCodes error -match glob -result {*record ends before*}

test model-rate-short {a model run that ends inside the window fails} -body {
    bench::model_rate [dict create mask_release 625e-6 end 10e-3 events {4.7e-3 5.7e-3 6.7e-3}]
} -returnCodes error -match glob -result {*ends before the rate window*}

# PARAMETER FILE
proc parameter_file {name lines} {
    makeFile [join $lines "\n"] $name
}
set good_lines [lmap name $run::parameters {format "+%s=1.5e-6" $name}]

test parameters-read {every parameter once gives the plusargs in order} -body {
    llength [run::read_parameters [parameter_file good.params $good_lines]]
} -result [llength $run::parameters]

test parameters-missing {a parameter left out fails} -body {
    run::read_parameters [parameter_file short.params [lrange $good_lines 1 end]]
} -returnCodes error -match glob -result {*gives no tau_syn*}

test parameters-garbled {a value that is no number fails} -body {
    run::read_parameters [parameter_file garbled.params [lreplace $good_lines 0 0 "+tau_syn=1.0e-4x"]]
} -returnCodes error -match glob -result {*not +name=number*}

test parameters-twice {a parameter given twice fails} -body {
    run::read_parameters [parameter_file twice.params [concat $good_lines [list [lindex $good_lines 0]]]]
} -returnCodes error -match glob -result {*given twice*}

test parameters-absent {a missing file fails} -body {
    run::read_parameters [file join [temporaryDirectory] none.params]
} -returnCodes error -match glob -result {*is missing*}

# MODEL
# A sustained train keeps x above its floor, so the mean synaptic current follows the DPI law,
# rest + I_g*tau*strength*rate - I_g.
set model_values {tau_syn 100e-6 syn_gain 60e-12 syn_pulse 50 syn_floor 1e-8 syn_rest 50e-12
    mem_cap 2.2e-12 mem_leak 60e-12 mem_gain_v 0.25 mem_split_v 0.048 mem_threshold_v 0.28 refr_time 150e-6
    tau_adapt 1.7e-3 adapt_gain 100e-12 adapt_pulse 4.0 adapt_floor 0.01 out_width 10e-6 time_step 0.1e-6}
set model_folder [file join [temporaryDirectory] model]
file mkdir $model_folder
run::write_parameters [file join $model_folder model.params] $model_values
set model_image [run::compile $model_folder]
set model_args [run::read_parameters [file join $model_folder model.params]]

test model-mean-law {the model's mean synaptic current at 5 kHz follows the DPI law} -body {
    set result [run::model $model_image $model_args +rate_hz=5000 +stop_s=6.1e-3 +mean_from_s=2.013e-3 +mean_to_s=6.013e-3]
    set law [expr {50e-12 + 60e-12 * 100e-6 * 50 * 5000 - 60e-12}]
    within [dict get $result syn_mean] $law 0.005
} -result 1

test model-release {the model's mask falls with the sequencer, 16 cycles after the synchronised release} -body {
    set result [run::model $model_image $model_args +rate_hz=5000 +stop_s=1e-3]
    format %.1f [expr {1e6 * [dict get $result mask_release]}]
} -result 625.4

test model-rate-grows {the output rate grows with the input rate} -body {
    set rates {}
    foreach input {2000 10000} {
        set result [run::model $model_image $model_args +rate_hz=$input +stop_s=14.7e-3]
        lappend rates [fit::output_rate [dict get $result events] [dict get $result mask_release] 4e-3 14e-3]
    }
    expr {[lindex $rates 1] > 1.5 * [lindex $rates 0]}
} -result 1

test model-missing-parameter {the model stops when a parameter is missing} -body {
    run::model $model_image [lrange $model_args 1 end] +rate_hz=5000 +stop_s=1e-3
} -returnCodes error -match glob -result {*tau_syn is missing*}

test model-bad-parameter {the model stops on a parameter that is no positive number} -body {
    run::model $model_image [lreplace $model_args 0 0 +tau_syn=abc] +rate_hz=5000 +stop_s=1e-3
} -returnCodes error -match glob -result {*Invalid real value*}

file delete -force $model_folder
cleanupTests
