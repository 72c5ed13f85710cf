set here [file dirname [file normalize [info script]]]
source [file join $here waveform.tcl]

namespace eval gain_power_up {
    variable kappa 0.7   ;# hvt pFET slope factor, for the 5% band
}

# SETTLING
# The gain current follows exp(kappa*Vsg/U_T), so 5% of it is a band of U_T*ln(1.05)/kappa on
# the gain node's Vsg. The final Vsg is the mean of the last 10% of the record.
proc gain_power_up::settle {times supply gain temp_c} {
    variable kappa
    set full [lindex $supply end]
    set ends [waveform::crossings $times $supply [expr {0.999 * $full}] rise]
    if {[llength $ends] == 0} {
        error "vdda never completes its ramp"
    }
    set ramp_end [lindex $ends 0]
    set end [lindex $times end]
    set vsg [lmap top $supply node $gain {expr {$top - $node}}]
    set final [waveform::average $times $vsg [expr {$end - 0.1 * ($end - $ramp_end)}] $end]
    set band [expr {8.617e-5 * ($temp_c + 273.15) * log(1.05) / $kappa}]

    set last ""
    foreach time $times value $vsg {
        if {$time >= $ramp_end && abs($value - $final) > $band} {
            set last $time
        }
    }
    if {$last eq ""} {
        return [list 0.0 $final $band]
    }
    if {$last > $end - 0.2 * ($end - $ramp_end)} {
        error "the gain node is still moving in the last 20% of the record"
    }
    return [list [expr {$last - $ramp_end}] $final $band]
}

# MAIN
proc gain_power_up::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set waves [waveform::read [file join $::env(SIGNOFF_DIR) gain_power_up.txt]]
    lassign [settle [waveform::column $waves time] [waveform::column $waves v(vdda)] \
        [waveform::column $waves v(xsyn.vg)] $::env(SIGNOFF_TEMP)] settle final band
    waveform::figure settle_ms [expr {1e3 * $settle}]
    waveform::figure vsg_v $final
    waveform::figure band_mv [expr {1e3 * $band}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    gain_power_up::main
}
