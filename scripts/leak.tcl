set here [file dirname [file normalize [info script]]]
source [file join $here waveform.tcl]
source [file join $here tau.tcl]

namespace eval leak {
    variable step_time 4e-3   ;# input step-off in the deck
    variable settle 20e-6
}

# DECAY
# The leak is a current sink, so the comparator's current falls towards zero and the
# 80% and 20% levels are taken against zero, not against the end of the record.
proc leak::decay {times current} {
    variable step_time
    variable settle
    if {$step_time + $settle >= [lindex $times end]} {
        error "the record ends before the input is stepped off"
    }
    set start [waveform::value_at $times $current $step_time]
    if {$start <= 0} {
        error "no output current ($start A) when the input is stepped off"
    }
    lassign [tau::window $times $current $step_time 0.0] from to
    return [list $start [tau::fit $times $current $from $to]]
}

# MAIN
proc leak::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set waves [waveform::read [file join $::env(SIGNOFF_DIR) leak.txt]]
    set times [waveform::column $waves time]
    lassign [decay $times [waveform::column $waves i(vprobe_mem)]] start tau
    waveform::figure start_na [expr {1e9 * $start}]
    waveform::figure tau_us [expr {1e6 * $tau}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    leak::main
}
