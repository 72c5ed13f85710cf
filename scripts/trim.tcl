set here [file dirname [file normalize [info script]]]
source [file join $here tau.tcl]
source [file join $here rate.tcl]
source [file join $here .. model run.tcl]

namespace eval trim {
    variable order {4 0 1 2 3 5 6 7 4}   ;# codes in the search, code 4 first and last
    variable lead 4                      ;# code of the conditioning slot ahead of every run, not read
    variable slot 1.0e-3                 ;# s, one code: power-down, wake-up, one pulse and its decay
    variable hold 20e-6                  ;# s, pd asserted at the start of each slot
    variable change 10e-6                ;# s, code set this long into the power-down
    variable wake 600e-6                 ;# s, from pd release to the input pulse
    variable settle 2e-6                 ;# s, peak searched from this long after a pulse
    variable target 100.0                ;# us
    variable band 4.0                    ;# %, trimmed tau around the target
    variable sweep_from 79.0             ;# us, untrimmed tau swept against the measured ladder
    variable sweep_to 146.0
    variable sweep_steps 670
}

# CORNER AT 27 C
# The kit's res_xhigh_po factor R(T)/R(25 C) is 1 + tc1*(T - 25) + tc2*(T - 25)^2, with tc2 fixed
# and tc1 set by the corner's sheet. tc1 is recovered from the corner's own factor.
proc trim::factor_at {factor temperature target} {
    set tc2 2.7e-6
    set offset [expr {$temperature - 25.0}]
    if {abs($offset) < 1e-9} {
        error "xhigh_tc at 25 C carries no tc1, so it cannot be moved to another temperature"
    }
    set tc1 [expr {($factor - 1.0 - $tc2 * $offset * $offset) / $offset}]
    set offset [expr {$target - 25.0}]
    return [expr {1.0 + $tc1 * $offset + $tc2 * $offset * $offset}]
}

# The corner's header with its temperature and xhigh_tc moved to the given temperature.
proc trim::header_at {source folder temperature} {
    set handle [open $source r]
    set lines [split [read $handle] "\n"]
    close $handle
    set corner {}
    set factor {}
    foreach line $lines {
        if {[regexp {^\.temp\s+(\S+)\s*$} $line -> value]} {
            lappend corner $value
        } elseif {[regexp {^\.param\s+xhigh_tc\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend factor $value
        }
    }
    if {[llength $corner] != 1 || [llength $factor] != 1} {
        error "the corner header needs one .temp line and one xhigh_tc parameter"
    }
    set moved [factor_at [lindex $factor 0] [lindex $corner 0] $temperature]
    set result {}
    foreach line $lines {
        if {[string match ".temp*" $line]} {
            set line ".temp $temperature"
        } elseif {[regexp {^\.param\s+xhigh_tc\s*=} $line]} {
            set line [format ".param xhigh_tc=%.6f" $moved]
        }
        lappend result $line
    }
    set path [file join $folder header_${temperature}C.spice]
    set handle [open $path w]
    puts $handle [join $result "\n"]
    close $handle
    return $path
}

# TIMING
# Every code gets a slot that starts in power-down, so that the synapse's node is pinned to vdda
# while the code changes. An open segment's plate is then left at vdda, where vsyn never lifts it
# above the switch's junction. Each pulse starts from rest, as in the tau bench.
proc trim::pulse_time {index} {
    variable slot
    variable hold
    variable wake
    return [expr {$index * $slot + $hold + $wake}]
}

# PWL points of pd: asserted for hold at the start of every slot, 10 ns edges. Inverted, the
# points give pd's complement.
proc trim::power_down {count high {inverted 0}} {
    variable slot
    variable hold
    set on [expr {$inverted ? 0 : $high}]
    set off [expr {$inverted ? $high : 0}]
    set points [list 0 $on]
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$index * $slot}]
        if {$index > 0} {
            lappend points [format %.9g $start] $off [format %.9g [expr {$start + 10e-9}]] $on
        }
        lappend points [format %.9g [expr {$start + $hold}]] $on [format %.9g [expr {$start + $hold + 10e-9}]] $off
    }
    return $points
}

# REGISTER
# PWL points for each trim bit: every code is set inside the power-down of its slot, with a 10 ns
# edge. An inverted register gives each bit's complement, as the segment switches' gates take it.
proc trim::register {codes high {inverted 0}} {
    variable slot
    variable change
    set points [dict create 0 {} 1 {} 2 {}]
    set previous {}
    set index 0
    foreach code $codes {
        set start [expr {$index * $slot + $change}]
        foreach bit {0 1 2} {
            set level [expr {((($code >> $bit) & 1) ^ $inverted) * $high}]
            if {$previous eq {}} {
                dict lappend points $bit 0 $level
            } else {
                set before [expr {((($previous >> $bit) & 1) ^ $inverted) * $high}]
                dict lappend points $bit [format %.9g $start] $before [format %.9g [expr {$start + 10e-9}]] $level
            }
        }
        set previous $code
        incr index
    }
    return $points
}

# DECAYS
# tau of each slot's pulse, fitted from 80% to 20% of its peak above the rest current in the 50 us
# before it, as in the tau bench. The decay is read to the end of the slot. Returns the largest rest
# current and tau of every pulse.
proc trim::decays {path count} {
    variable slot
    variable settle
    set waves [waveform::read $path]
    set times [waveform::column $waves time]
    set current [waveform::column $waves i(vmeter)]
    set rests {}
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set onset [pulse_time $index]
        set end [expr {($index + 1) * $slot - 1e-6}]
        if {$end > [lindex $times end]} {
            error "the record holds no decay after the pulse at [expr {$onset * 1e6}] us"
        }
        set rest [waveform::average $times $current [expr {$onset - 55e-6}] [expr {$onset - 5e-6}]]
        set slice_times {}
        set slice_values {}
        foreach time $times value $current {
            if {$time >= $onset && $time <= $end} {
                lappend slice_times $time
                lappend slice_values $value
            }
        }
        lassign [tau::window $slice_times $slice_values [expr {$onset + $settle}] $rest] from to
        set above [lmap value $slice_values {expr {$value - $rest}}]
        lappend result [expr {1e6 * [tau::fit $slice_times $above $from $to]}]
        lappend rests $rest
    }
    return [list [tcl::mathfunc::max {*}$rests] $result]
}

# Internal spikes in a record of the channel, which must be none while decays are read.
proc trim::spikes {path vdd} {
    set waves [waveform::read $path]
    return [llength [rate::events [waveform::column $waves time] [waveform::column $waves v(xchannel.spike)] $vdd]]
}

# Times after the peak at which values fall through the upper and then the lower level.
proc trim::band {times values start levels} {
    lassign $levels upper lower
    set peak {}
    foreach time $times value $values {
        if {$time >= $start && ($peak eq {} || $value > [lindex $peak 1])} {
            set peak [list $time $value]
        }
    }
    if {$peak eq {} || [lindex $peak 1] <= $upper} {
        error "the pulse after $start s peaks under the fitting band"
    }
    set window {}
    foreach level $levels {
        set found {}
        foreach time [waveform::crossings $times $values $level fall] {
            if {$time > [lindex $peak 0]} {
                set found $time
                break
            }
        }
        if {$found eq {}} {
            error "the decay after $start s never falls to $level"
        }
        lappend window $found
    }
    return $window
}

# SEARCH
# The code whose tau lies nearest the target, and its distance as a share of the target.
proc trim::best {codes taus} {
    variable target
    set best {}
    foreach code $codes tau $taus {
        set error [expr {100.0 * abs($tau - $target) / $target}]
        if {$best eq {} || $error < [lindex $best 1]} {
            set best [list $code $error $tau]
        }
    }
    return $best
}

# Worst distance from the target over a sweep of the untrimmed tau, each value trimmed by the best
# code of the ladder (tau of each code over tau at code 4), and the span within the band around
# the target that holds the target's own untrimmed value.
proc trim::sweep {ladder} {
    variable target
    variable band
    variable sweep_from
    variable sweep_to
    variable sweep_steps
    set worst 0.0
    set within {}
    for {set step 0} {$step <= $sweep_steps} {incr step} {
        set untrimmed [expr {$sweep_from + ($sweep_to - $sweep_from) * $step / double($sweep_steps)}]
        set nearest {}
        foreach ratio $ladder {
            set error [expr {100.0 * abs($untrimmed * $ratio - $target) / $target}]
            if {$nearest eq {} || $error < $nearest} {
                set nearest $error
            }
        }
        set worst [expr {max($worst, $nearest)}]
        lappend within [list $untrimmed [expr {$nearest <= $band}]]
    }
    return [list $worst {*}[span $within]]
}

proc trim::span {within} {
    variable target
    set low {}
    set high {}
    foreach entry $within {
        lassign $entry untrimmed inside
        if {!$inside} {
            if {$untrimmed < $target} {
                set low {}
            } elseif {$high eq {}} {
                set high $previous
            }
        } elseif {$low eq {}} {
            set low $untrimmed
        }
        set previous $untrimmed
    }
    if {$high eq {}} {
        set high $previous
    }
    if {$low eq {}} {
        error "the ladder brings no untrimmed tau below the target within the band"
    }
    return [list $low $high]
}

# MAIN
proc trim::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the trim bench runs under signoff"
    }
    return $::env($name)
}

# Every run starts with one conditioning slot whose pulse is not read. The gain node's large
# capacitor moves by about 0.7 mV with the pulses of the first slots, and without that slot the
# first pulse alone saw the node off its level and read code 4 0.14% off the last at tt.
proc trim::run {folder name header codes vdd vdd_dig} {
    variable slot
    variable hold
    variable wake
    variable lead
    set codes [linsert $codes 0 $lead]
    set points [register $codes $vdd_dig]
    set map [list @HEADER@ $header @NETLIST@ [environment SIGNOFF_NETLIST] @ROOT@ $run::root \
        @PD@ [power_down [llength $codes] $vdd_dig] \
        @TRIM0@ [dict get $points 0] @TRIM1@ [dict get $points 1] @TRIM2@ [dict get $points 2] \
        @FIRST@ [pulse_time 0] @PERIOD@ $slot @PULSES@ [llength $codes] \
        @STOP@ [expr {[llength $codes] * $slot}] @RECORD@ $name]
    run::spice [run::deck trim_search $folder $map -library benches -name $name]
    set record [file join $folder $name.txt]
    lassign [decays $record [llength $codes]] rest taus
    return [list $rest [lrange $taus 1 end] [spikes $record $vdd]]
}

proc trim::main {} {
    variable order
    set folder [environment SIGNOFF_DIR]
    set vdd [environment SIGNOFF_VDD]
    set vdd_dig [environment SIGNOFF_VDD_DIG]
    set temperature [environment SIGNOFF_TEMP]
    set corner [environment SIGNOFF_HEADER]

    # SEARCH AT 27 C
    lassign [run $folder search [header_at $corner $folder 27] $order $vdd $vdd_dig] rest taus spikes
    set table [dict create]
    foreach code [lrange $order 1 end-1] tau [lrange $taus 1 end-1] {
        dict set table $code $tau
    }
    set first_tau [lindex $taus 0]
    set last_tau [lindex $taus end]
    dict set table 4 $first_tau
    set codes [lsort -integer [dict keys $table]]
    if {$codes ne {0 1 2 3 4 5 6 7}} {
        error "the search measured codes $codes"
    }
    lassign [best $codes [lmap entry $codes {dict get $table $entry}]] code error
    set ladder [lmap entry $codes {expr {[dict get $table $entry] / $first_tau}}]
    lassign [sweep $ladder] worst low high

    # TAU AT THE CORNER'S TEMPERATURE WITH THAT CODE
    # A corner at 27 C has read it already in the search.
    if {$temperature == 27} {
        set trimmed [dict get $table $code]
    } else {
        lassign [run $folder corner [header_at $corner $folder $temperature] [list $code] $vdd $vdd_dig] \
            corner_rest corner_taus corner_spikes
        set trimmed [lindex $corner_taus 0]
        incr spikes $corner_spikes
    }

    # FIGURES
    waveform::figure trim_code $code
    waveform::figure trim_error_pct $error
    waveform::figure tau_trimmed_us $trimmed
    waveform::figure code4_repeat_pct [expr {100.0 * abs($last_tau - $first_tau) / $first_tau}]
    foreach entry $codes {
        waveform::figure tau_code${entry}_us [dict get $table $entry]
    }
    waveform::figure sweep_worst_pct $worst
    waveform::figure sweep_low_us $low
    waveform::figure sweep_high_us $high
    waveform::figure monitor_rest_pa [expr {1e12 * $rest}]
    waveform::figure internal_spikes $spikes
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    trim::main
}
