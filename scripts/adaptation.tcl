set here [file dirname [file normalize [info script]]]
source [file join $here waveform.tcl]
source [file join $here rate.tcl]

namespace eval adaptation {}

# INTERVALS
# The first count interspike intervals, starting at the first event of the record.
proc adaptation::intervals {events count} {
    if {[llength $events] < $count + 1} {
        error "need [expr {$count + 1}] output events for $count intervals, found [llength $events]"
    }
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend result [expr {[lindex $events $index] - [lindex $events [expr {$index - 1}]]}]
    }
    return $result
}

proc adaptation::growth {intervals} {
    return [expr {[lindex $intervals end] / [lindex $intervals 0]}]
}

# Largest deviation of any interval from the mean, in percent of the mean.
proc adaptation::spread_pct {intervals} {
    set mean [expr {[tcl::mathop::+ {*}$intervals] / double([llength $intervals])}]
    set worst 0.0
    foreach interval $intervals {
        set worst [expr {max($worst, abs($interval - $mean))}]
    }
    return [expr {100.0 * $worst / $mean}]
}

proc adaptation::events {path vdd} {
    set waves [waveform::read $path]
    return [rate::events [waveform::column $waves time] [waveform::column $waves v(spike_out)] $vdd]
}

# BENCH
# The weighted record gives the growth, the steady rate over its last three intervals and
# the end intervals; the record with the weight at zero gives the spread.
proc adaptation::figures {on_path off_path vdd} {
    set weighted [intervals [events $on_path $vdd] 10]
    set unweighted [intervals [events $off_path $vdd] 10]
    set last_three [expr {[tcl::mathop::+ {*}[lrange $weighted end-2 end]] / 3.0}]
    return [dict create interval_growth [growth $weighted] \
        interval_spread_pct [spread_pct $unweighted] \
        first_interval_us [expr {[lindex $weighted 0] * 1e6}] \
        tenth_interval_us [expr {[lindex $weighted end] * 1e6}] \
        steady_rate_hz [expr {1.0 / $last_three}] \
        unweighted_rate_hz [expr {[llength $unweighted] / [tcl::mathop::+ {*}$unweighted]}]]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "adaptation.tcl"} {
    set on [file join $env(SIGNOFF_DIR) adaptation_on.txt]
    set off [file join $env(SIGNOFF_DIR) adaptation_off.txt]
    dict for {name value} [adaptation::figures $on $off $env(SIGNOFF_VDD)] {
        waveform::figure $name $value
    }
}
