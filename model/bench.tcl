set here [file dirname [file normalize [info script]]]
source [file join $here fit.tcl]
source [file join $here run.tcl]
source [file join $here .. scripts channel.tcl]
source [file join $here .. scripts trim.tcl]

namespace eval bench {
    variable input_rate 5000       ;# Hz
    variable rate_from 4e-3        ;# s after the mask falls, adaptation settled
    variable rate_to 14e-3
    variable stop 14.7e-3          ;# s, both runs
    variable time_step 0.1e-6      ;# s, the model's step
}

proc bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the model bench runs under signoff"
    }
    return $::env($name)
}

# OUTPUT PULSE
# Mean width of spike_out at half its swing.
proc bench::pulse_width {waves} {
    set times [waveform::column $waves time]
    set output [waveform::column $waves v(spike_out)]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$output]}]
    set rises [waveform::crossings $times $output $level rise]
    set falls [waveform::crossings $times $output $level fall]
    set widths {}
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend widths [expr {$fall - $rise}]
                break
            }
        }
    }
    if {[llength $widths] == 0} {
        error "spike_out holds no whole pulse"
    }
    return [expr {[tcl::mathop::+ {*}$widths] / [llength $widths]}]
}

# TRIM LADDER
# tau at every code over tau at code 4, from one pulse for each code in the trim search's slots.
proc bench::ladder {folder map vdd} {
    set codes {4 0 1 2 3 5 6 7}
    set points [trim::register $codes $vdd]
    set complements [trim::register $codes $vdd 1]
    set map [concat $map [list @PD@ [trim::power_down [llength $codes] $vdd] \
        @PDB@ [trim::power_down [llength $codes] $vdd 1] \
        @TRIM0@ [dict get $points 0] @TRIM1@ [dict get $points 1] @TRIM2@ [dict get $points 2] \
        @TRIM0B@ [dict get $complements 0] @TRIM1B@ [dict get $complements 1] @TRIM2B@ [dict get $complements 2] \
        @FIRST@ [trim::pulse_time 0] @PERIOD@ $trim::slot @PULSES@ [llength $codes] \
        @STOP@ [expr {[llength $codes] * $trim::slot}]]]
    run::spice [run::deck ladder $folder $map]
    lassign [trim::decays [file join $folder ladder.txt] [llength $codes]] rest taus
    set steps [dict create]
    foreach code $codes tau $taus {
        dict set steps $code [expr {$tau / [lindex $taus 0]}]
    }
    return [lmap code {0 1 2 3 4 5 6 7} {dict get $steps $code}]
}

# RATES
# Interval rate over the same span after the mask falls, on transistors and in the model.
proc bench::channel_rate {waves vdd vdd_dig} {
    variable rate_from
    variable rate_to
    set release [channel::mask_release $waves $vdd_dig]
    channel::check_window $waves $release $rate_to
    return [list $release [fit::output_rate [channel::events $waves $vdd] $release $rate_from $rate_to]]
}

proc bench::model_rate {result} {
    variable rate_from
    variable rate_to
    set release [dict get $result mask_release]
    if {[dict get $result end] < $release + $rate_to} {
        error "the model run ends before the rate window"
    }
    return [list $release [fit::output_rate [dict get $result events] $release $rate_from $rate_to]]
}

proc bench::main {} {
    variable input_rate
    variable stop
    variable time_step
    set folder [environment SIGNOFF_DIR]
    set vdd [environment SIGNOFF_VDD]
    set vdd_dig [environment SIGNOFF_VDD_DIG]
    set map [list @HEADER@ [environment SIGNOFF_HEADER] @NETLIST@ [environment SIGNOFF_NETLIST] @ROOT@ $run::root]

    # BLOCK DECKS
    foreach template {synapse leak spiking} {
        run::spice [run::deck $template $folder $map]
    }
    set read [list apply {{folder name} {waveform::read [file join $folder $name.txt]}} $folder]

    set trains {}
    foreach rate {1000 5000 20000} {
        set waves [{*}$read synapse_$rate]
        lappend trains [list [expr {1.0 / $rate}] [waveform::column $waves time] [waveform::column $waves i(vprobe)]]
    }
    set synapse [fit::synapse $trains]
    set first [{*}$read synapse_1000]
    set itau [expr {abs([waveform::average [waveform::column $first time] [waveform::column $first i(vprobe_itau)] \
        $fit::rest_from $fit::pulse_time])}]

    set spiking_low [{*}$read spiking_low]
    set membrane [fit::membrane [{*}$read leak_low] [{*}$read leak_high] $spiking_low [{*}$read spiking_high]]
    set adaptation [fit::adaptation [{*}$read spiking_adapt]]
    set steps [ladder $folder $map $vdd]

    # PARAMETER FILE
    set values [dict create \
        tau_syn [dict get $synapse tau] syn_gain [dict get $synapse gain] syn_pulse [dict get $synapse strength] \
        syn_floor [dict get $synapse floor] syn_rest [dict get $synapse rest] \
        mem_cap [dict get $membrane cap] mem_leak [dict get $membrane leak] mem_gain_v [dict get $membrane gain_v] \
        mem_split_v [dict get $membrane split] mem_threshold_v [dict get $membrane threshold] \
        refr_time [dict get $membrane refractory] \
        tau_adapt [dict get $adaptation tau] adapt_gain [dict get $adaptation gain] \
        adapt_pulse [dict get $adaptation strength] adapt_floor [dict get $adaptation floor] \
        out_width [pulse_width $spiking_low] time_step $time_step]
    foreach step $steps code {0 1 2 3 4 5 6 7} {
        dict set values tau_step$code $step
    }
    set parameters [file join $folder model.params]
    run::write_parameters $parameters $values

    # WHOLE CHANNEL ON TRANSISTORS
    run::spice [run::deck channel $folder [concat $map [list @RIG@ [run::rig $folder] @STOP@ $stop]]]
    lassign [channel_rate [{*}$read channel] $vdd $vdd_dig] release channel_rate

    # MODEL
    set result [run::model [run::compile $folder] [run::read_parameters $parameters] +rate_hz=$input_rate +stop_s=$stop]
    lassign [model_rate $result] model_release model_rate

    # FIGURES
    # Fitted parameters as printed: figure name, source, key and scale to the printed unit
    set figures [dict create \
        rate_error_pct [expr {100.0 * abs($model_rate - $channel_rate) / $channel_rate}] \
        channel_rate_hz $channel_rate model_rate_hz $model_rate \
        channel_release_us [expr {1e6 * $release}] model_release_us [expr {1e6 * $model_release}] \
        syn_floor_log10 [expr {log10([dict get $synapse floor])}] \
        syn_charge_5k_pc [expr {1e12 * [lindex [dict get $synapse charges] 1]}] \
        itau_na [expr {1e9 * $itau}] \
        adapt_floor_log10 [expr {log10([dict get $adaptation floor])}] \
        tau_step_code0 [lindex $steps 0] tau_step_code7 [lindex $steps 7]]
    set fits [dict create synapse $synapse membrane $membrane adaptation $adaptation]
    foreach {name source key scale} {
        syn_tau_us synapse tau 1e6
        syn_rest_pa synapse rest 1e12
        syn_gain_pa synapse gain 1e12
        syn_pulse synapse strength 1.0
        syn_charge_pc synapse law_charge 1e12
        syn_first_charge_pc synapse single_charge 1e12
        syn_weight_gain_na synapse gain_current 1e9
        mem_tau_us membrane tau 1e6
        mem_cap_pf membrane cap 1e12
        mem_leak_pa membrane leak 1e12
        mem_gain_mv membrane gain_v 1e3
        mem_split_mv membrane split 1e3
        mem_threshold_mv membrane threshold 1e3
        mem_charge_pc membrane charge 1e12
        refr_us membrane refractory 1e6
        mem_interval_1na_us membrane period_low 1e6
        mem_interval_2na_us membrane period_high 1e6
        model_interval_2na_us membrane model_period_high 1e6
        adapt_tau_us adaptation tau 1e6
        adapt_gain_pa adaptation gain 1e12
        adapt_pulse adaptation strength 1.0
        adapt_spread_pct adaptation spread 100.0
        adapt_step_na adaptation step 1e9
    } {
        dict set figures $name [expr {$scale * [dict get $fits $source $key]}]
    }
    dict for {name value} $figures {
        waveform::figure $name $value
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "bench.tcl"} {
    bench::main
}
