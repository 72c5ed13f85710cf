set here [file dirname [file normalize [info script]]]
source [file join $here fit.tcl]
source [file join $here run.tcl]
source [file join $here .. scripts linearity.tcl]

namespace eval records {
    variable rates {500 700 1000 1500 2000 3000 5000 7000 10000 14000 20000}   ;# Hz
    variable mean_settle 2e-3          ;# s after the mask falls
    variable mean_span 10e-3           ;# s, at least, in whole periods
    variable rate_from 5e-3            ;# s after the mask falls
    variable rate_to 25e-3
    variable step_low 2000             ;# Hz
    variable step_high 10000
    variable step_up 30e-3             ;# s after the mask falls
    variable step_down 60e-3
    variable step_end 90e-3
    variable settle_band 0.10
    variable input_start 13e-6         ;# s, first input pulse of the bench
    variable release 625.36e-6         ;# s, mask fall of the model bench, checked on every run
}

proc records::run_model {image plusargs args} {
    variable release
    set result [run::model $image $plusargs {*}$args]
    if {abs([dict get $result mask_release] - $release) > 1e-6} {
        error "the mask fell at [dict get $result mask_release] s, not at $release s"
    }
    return $result
}

proc records::write_table {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle $row
    }
    close $handle
}

# MEAN SYNAPTIC CURRENT
# Mean over whole periods from the first input pulse after the settling time.
proc records::synaptic_mean {image plusargs folder} {
    variable rates
    variable mean_settle
    variable mean_span
    variable input_start
    variable release
    set means {}
    foreach rate $rates {
        set period [expr {1.0 / $rate}]
        set from [expr {$input_start + ceil(($release + $mean_settle - $input_start) / $period) * $period}]
        set to [expr {$from + ceil($mean_span / $period) * $period}]
        set result [run_model $image $plusargs +rate_hz=$rate +stop_s=[expr {$to + 1e-4}] \
            +mean_from_s=$from +mean_to_s=$to]
        lappend means [dict get $result syn_mean]
    }
    set slope [linearity::slope $rates $means]
    set rows {}
    foreach rate $rates mean $means {
        set line [expr {$slope * $rate}]
        lappend rows [format "%6d %9.4f %9.4f %7.2f" $rate [expr {1e9 * $mean}] [expr {1e9 * $line}] \
            [expr {100.0 * ($mean - $line) / $line}]]
    }
    write_table [file join $folder syn_mean.txt] "rate_hz mean_na line_na deviation_pct" $rows
    return [dict create syn_slope_pc [expr {1e12 * $slope}] \
        syn_deviation_pct [linearity::error_pct $rates $means] \
        syn_deviation_1k_20k_pct [linearity::error_pct [lrange $rates 2 end] [lrange $means 2 end]]]
}

# OUTPUT RATE AGAINST INPUT RATE
proc records::transfer {image plusargs folder} {
    variable rates
    variable rate_from
    variable rate_to
    variable release
    set rows {}
    set figures [dict create]
    foreach rate $rates {
        set result [run_model $image $plusargs +rate_hz=$rate +stop_s=[expr {$release + $rate_to + 1e-4}]]
        set inside [rate::count_between [dict get $result events] [expr {$release + $rate_from}] [expr {$release + $rate_to}]]
        set output [expr {$inside >= 3 ? [fit::output_rate [dict get $result events] $release $rate_from $rate_to] : 0.0}]
        lappend rows [format "%6d %9.1f %4d" $rate $output $inside]
        if {$rate in {1000 5000 20000}} {
            dict set figures output_${rate}_hz $output
        }
    }
    write_table [file join $folder rate_transfer.txt] "input_hz output_hz spikes_in_window" $rows
    return $figures
}

# STEP OF INPUT RATE
# Instantaneous rate at each spike, 1/(t_k - t_(k-1)), and the time after each step until it stays
# within the band of the rate that follows.
proc records::step {image plusargs folder} {
    variable step_low
    variable step_high
    variable step_up
    variable step_down
    variable step_end
    variable settle_band
    variable release
    set up [expr {$release + $step_up}]
    set down [expr {$release + $step_down}]
    set result [run_model $image $plusargs +rate_hz=$step_low +step_rate_hz=$step_high \
        +step_up_s=$up +step_down_s=$down +stop_s=[expr {$release + $step_end}]]
    set events [dict get $result events]

    set rows {}
    for {set index 1} {$index < [llength $events]} {incr index} {
        set time [lindex $events $index]
        set interval [expr {$time - [lindex $events [expr {$index - 1}]]}]
        lappend rows [format "%9.3f %9.1f %8.1f" [expr {1e3 * ($time - $up)}] [expr {1e6 * $interval}] [expr {1.0 / $interval}]]
    }
    write_table [file join $folder rate_step.txt] "time_after_step_up_ms interval_us rate_hz" $rows

    set low_rate [fit::output_rate $events $release [expr {$step_up - 10e-3}] $step_up]
    set high_rate [fit::output_rate $events $release [expr {$step_down - 10e-3}] $step_down]
    set end_rate [fit::output_rate $events $release [expr {$step_end - 10e-3}] $step_end]
    set figures [dict create step_low_hz $low_rate step_high_hz $high_rate step_back_hz $end_rate \
        step_up_settle_ms [expr {1e3 * [settling $events $up $down $high_rate $settle_band]}] \
        step_down_settle_ms [expr {1e3 * [settling $events $down [expr {$release + $step_end}] $end_rate $settle_band]}]]

    # Highest instantaneous rate after the step up, against the settled rate
    set peak 0.0
    for {set index 1} {$index < [llength $events]} {incr index} {
        set time [lindex $events $index]
        if {$time > $up && $time < $down} {
            set peak [expr {max($peak, 1.0 / ($time - [lindex $events [expr {$index - 1}]]))}]
        }
    }
    dict set figures step_peak_hz $peak
    return $figures
}

# Time from the step to the last spike at which the rate over up to four intervals before it lies
# outside the band. The step itself counts as the first event, so a silence after it shows.
# Single intervals jitter by a tenth with the phase of the input at 2 kHz.
proc records::settling {events from to settled band} {
    set inside [list $from]
    foreach time $events {
        if {$time > $from && $time < $to} {
            lappend inside $time
        }
    }
    set last $from
    for {set index 1} {$index < [llength $inside]} {incr index} {
        set span [expr {min($index, 4)}]
        set rate [expr {$span / ([lindex $inside $index] - [lindex $inside [expr {$index - $span}]])}]
        if {abs($rate - $settled) > $band * $settled} {
            set last [lindex $inside $index]
        }
    }
    if {$last >= $to - 10e-3} {
        error "the rate has not settled 10 ms before the next step"
    }
    return [expr {$last - $from}]
}

proc records::main {parameters folder} {
    file mkdir $folder
    set plusargs [run::read_parameters $parameters]
    set image [run::compile $folder]
    set figures [dict merge [synaptic_mean $image $plusargs $folder] [transfer $image $plusargs $folder] \
        [step $image $plusargs $folder]]
    set handle [open [file join $folder records.txt] w]
    puts $handle "parameters = [file normalize $parameters]"
    dict for {name value} $figures {
        set line [format "%s = %.6g" $name $value]
        puts $handle $line
        puts $line
    }
    close $handle
}

if {[info exists ::argv0] && [file tail $::argv0] eq "records.tcl"} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh model/records.tcl PARAMETER_FILE FOLDER"
        exit 2
    }
    records::main {*}$::argv
}
