package require tcltest 2
namespace import ::tcltest::*
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts gain_power_up.tcl]

# HELPERS
# vdda ramps to 1.8 V by 0.2 ms; the gain node's Vsg relaxes to 0.9 V with time constant tau.
proc power_up_record {name tau {end 60e-3}} {
    set text "time v(vdda) v(xsyn.vg)\n"
    for {set step 0} {$step <= round($end / 20e-6)} {incr step} {
        set time [expr {$step * 20e-6}]
        set supply [expr {$time < 0.1e-3 ? 0.0 : ($time < 0.2e-3 ? 1.8 * ($time - 0.1e-3) / 0.1e-3 : 1.8)}]
        set vsg [expr {$time < 0.2e-3 ? 0.0 : 0.9 * (1 - exp(-($time - 0.2e-3) / $tau))}]
        append text "$time $supply [expr {$supply - $vsg}]\n"
    }
    return [makeFile $text $name]
}

proc settle_of {path} {
    set waves [waveform::read $path]
    gain_power_up::settle [waveform::column $waves time] [waveform::column $waves v(vdda)] \
        [waveform::column $waves v(xsyn.vg)] 27
}

# SETTLING
# 0.9 V * exp(-t/tau) falls under the 1.80 mV band at tau * ln(0.9 / 1.80e-3) = 6.2 tau.
test gain-known {settling of a 5 ms exponential} -body {
    lassign [settle_of [power_up_record fast.txt 5e-3]] settle final band
    list [format %.1f [expr {$settle * 1e3}]] [format %.3f $final] [format %.2f [expr {$band * 1e3}]]
} -result {31.0 0.900 1.80}

test gain-twice {twice the time constant doubles the settling} -body {
    lassign [settle_of [power_up_record slow.txt 10e-3 120e-3]] settle
    format %.0f [expr {$settle * 1e3}]
} -result 62

test gain-unsettled {a node still moving at the end fails} -body {
    settle_of [power_up_record late.txt 20e-3]
} -returnCodes error -match glob -result {*still moving*}

test gain-no-ramp {a supply that never ramps fails} -body {
    set path [makeFile "time v(vdda) v(xsyn.vg)\n0 0 0\n0.001 0 0\n" flat.txt]
    settle_of $path
} -returnCodes error -match glob -result {*never completes*}

test gain-missing {a record without the gain node fails} -body {
    set path [makeFile "time v(vdda)\n0 0\n0.001 1.8\n" novg.txt]
    settle_of $path
} -returnCodes error -match glob -result {*no vector v(xsyn.vg)*}

cleanupTests
