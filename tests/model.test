package require tcltest 2
namespace import ::tcltest::*
set model [file join [file dirname [file normalize [info script]]] .. model]
source [file join $model fit.tcl]
source [file join $model run.tcl]
source [file join $model bench.tcl]
source [file join [file dirname [file normalize [info script]]] case_file.tcl]

# HELPERS
proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc synapse_fit {args} {
    fit::synapse [lmap {period waves} $args {
        list $period [waveform::column $waves time] [waveform::column $waves i(vprobe)]
    }]
}

proc read_case {name} {
    waveform::read [case_file $name]
}

# Membrane of the model, C dV/dt = I/(1 + exp((V - Vg)/U)) - I_leak. make_cases.tcl writes the
# leak and spiking records with the same values.
set membrane_truth {cap 2.2e-12 leak 60e-12 split 0.048 gain_v 0.25 threshold 0.28 refractory 150e-6}

# SYNAPSE
set synapse_low [read_case model_synapse_1k.txt]
set synapse_middle [read_case model_synapse_5k.txt]
set synapse_high [read_case model_synapse_20k.txt]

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
    set flat [read_case model_synapse_flat.txt]
    synapse_fit 1e-3 $flat 50e-6 $flat
} -returnCodes error -match glob -result {*no peak*}

test synapse-missing-column {a record without the probe current fails} -body {
    set waves [read_case model_synapse_no_probe.txt]
    synapse_fit 1e-3 $waves 50e-6 $waves
} -returnCodes error -match glob -result {*no vector i(vprobe)*}

# MEMBRANE
set leak_low [read_case model_leak_low.txt]
set leak_high [read_case model_leak_high.txt]
set spiking_low [read_case model_spiking_low.txt]
set spiking_high [read_case model_spiking_high.txt]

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
    set quiet [read_case model_spiking_quiet.txt]
    fit::membrane $leak_low $leak_high $quiet $spiking_high
} -returnCodes error -match glob -result {*need 5 spikes*}

# ADAPTATION
set adaptation_waves [read_case model_adaptation.txt]

test adaptation-known {the DPI law's own record gives back tau, I_g, the step and the floor} -body {
    set found [fit::adaptation $adaptation_waves]
    list [within [dict get $found tau] 1.7e-3 0.01] [within [dict get $found gain] 100e-12 0.05] \
        [within [dict get $found strength] 4.0 0.02] [within [dict get $found floor] 0.01 0.2]
} -result {1 1 1 1}

test adaptation-few-spikes {four spikes are too few} -body {
    fit::adaptation [read_case model_adaptation_short.txt]
} -returnCodes error -match glob -result {*need six spikes*}

test adaptation-sign {a current of the wrong sign fails} -body {
    set current [waveform::column $adaptation_waves i(vprobe_adapt)]
    fit::adaptation [dict replace $adaptation_waves i(vprobe_adapt) [lmap value $current {expr {-$value}}]]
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

test channel-rate {the transistor rate is taken 4 to 14 ms after the mask falls} -body {
    lassign [bench::channel_rate [read_case model_channel.txt] 1.8 1.8] release rate
    list [format %.1f [expr {$release * 1e6}]] [format %.1f $rate]
} -result {624.5 1000.0}

test channel-short {a channel record that ends inside the window fails} -body {
    bench::channel_rate [read_case model_channel_short.txt] 1.8 1.8
} -returnCodes error -match glob -result {*record ends before*}

test model-rate-short {a model run that ends inside the window fails} -body {
    bench::model_rate [dict create mask_release 625e-6 end 10e-3 events {4.7e-3 5.7e-3 6.7e-3}]
} -returnCodes error -match glob -result {*ends before the rate window*}

# PARAMETER FILE

test parameters-read {every parameter once gives the plusargs in order} -body {
    llength [run::read_parameters [case_file parameters_good.params]]
} -result [llength $run::parameters]

test parameters-missing {a parameter left out fails} -body {
    run::read_parameters [case_file parameters_short.params]
} -returnCodes error -match glob -result {*gives no tau_syn*}

test parameters-garbled {a value that is no number fails} -body {
    run::read_parameters [case_file parameters_garbled.params]
} -returnCodes error -match glob -result {*not +name=number*}

test parameters-twice {a parameter given twice fails} -body {
    run::read_parameters [case_file parameters_twice.params]
} -returnCodes error -match glob -result {*given twice*}

test parameters-late-comment {a comment line after the first parameter fails} -body {
    run::read_parameters [case_file parameters_late_comment.params]
} -returnCodes error -match glob -result {*'# note' is not +name=number*}

test parameters-absent {a missing file fails} -body {
    run::read_parameters [file join [temporaryDirectory] none.params]
} -returnCodes error -match glob -result {*is missing*}

# MODEL
# A sustained train keeps x above its floor, so the mean synaptic current follows the DPI law,
# rest + I_g*tau*strength*rate - I_g.
set model_values {tau_syn 100e-6 syn_gain 60e-12 syn_pulse 50 syn_floor 1e-8 syn_rest 50e-12
    mem_cap 2.2e-12 mem_leak 60e-12 mem_gain_v 0.25 mem_split_v 0.048 mem_threshold_v 0.28 refr_time 150e-6
    tau_adapt 1.7e-3 adapt_gain 100e-12 adapt_pulse 4.0 adapt_floor 0.01 out_width 10e-6 time_step 0.1e-6
    tau_step0 0.75 tau_step1 0.8 tau_step2 0.86 tau_step3 0.93 tau_step4 1.0 tau_step5 1.07 tau_step6 1.14 tau_step7 1.21}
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

# The code scales tau and the pulse strength together, so the sustained mean does not move.
test model-mean-codes {the mean synaptic current is the same at codes 0 and 7} -body {
    set means {}
    foreach code {0 7} {
        set result [run::model $model_image $model_args +tau_trim=$code +rate_hz=5000 +stop_s=6.1e-3 +mean_from_s=2.013e-3 +mean_to_s=6.013e-3]
        lappend means [dict get $result syn_mean]
    }
    set law [expr {50e-12 + 60e-12 * 100e-6 * 50 * 5000 - 60e-12}]
    list [within [lindex $means 0] $law 0.005] [within [lindex $means 1] $law 0.005]
} -result {1 1}

test model-code-range {a code outside 0 to 7 stops the model} -body {
    run::model $model_image $model_args +tau_trim=8 +rate_hz=5000 +stop_s=1e-3
} -returnCodes error -match glob -result {*code from 0 to 7*}

test model-step-four {a ladder whose code 4 is not 1 stops the model} -body {
    run::model $model_image [lmap arg $model_args {string map {+tau_step4=1 +tau_step4=1.02} $arg}] +rate_hz=5000 +stop_s=1e-3
} -returnCodes error -match glob -result {*tau_step4 = 1.02*}

test model-step-order {a ladder that does not grow with the code stops the model} -body {
    run::model $model_image [lmap arg $model_args {string map {+tau_step6=1.14 +tau_step6=1.3} $arg}] +rate_hz=5000 +stop_s=1e-3
} -returnCodes error -match glob -result {*tau_step7 does not exceed tau_step6*}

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
