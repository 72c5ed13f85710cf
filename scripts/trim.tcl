set here [file dirname [file normalize [info script]]]
source [file join $here tau.tcl]
source [file join $here .. model run.tcl]

namespace eval trim {
    variable order {4 4 0 1 2 3 5 6 7 4} ;# codes in the search: a priming pulse, then code 4 first and last
    variable first 500e-6                ;# s, first input pulse, after the wake-up
    variable period 1000e-6              ;# s, one pulse for each code
    variable lead 250e-6                 ;# s, code change ahead of its pulse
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

# REGISTER
# PWL points for each trim bit: every code is set lead ahead of its pulse, with a 10 ns edge.
proc trim::register {codes vdd_dig} {
    variable first
    variable period
    variable lead
    set points [dict create 0 {} 1 {} 2 {}]
    set previous {}
    set index 0
    foreach code $codes {
        set start [expr {$first + $index * $period - $lead}]
        foreach bit {0 1 2} {
            set level [expr {(($code >> $bit) & 1) * $vdd_dig}]
            if {$previous eq {}} {
                dict lappend points $bit 0 $level
            } else {
                set before [expr {(($previous >> $bit) & 1) * $vdd_dig}]
                dict lappend points $bit [format %.9g $start] $before [format %.9g [expr {$start + 10e-9}]] $level
            }
        }
        set previous $code
        incr index
    }
    return $points
}

# DECAYS
# The local decay constant of the DPI moves with its current and with the charge left in the leak
# stack by the pulse before, so the first pulse only primes the synapse and sets the band of
# current over which every later pulse is fitted: from 80% to 20% of its peak above the rest
# current before it, as in the tau bench. A pulse from rest decays about 2% faster than one that
# follows another. Later pulses start from the tail of the one before and peak higher. Each decay
# is read up to the next code change, whose charge step on the integrating node shows as a spike on
# the monitor. Returns the rest current and tau of every pulse after the first.
proc trim::decays {path count} {
    variable first
    variable period
    variable lead
    variable settle
    set waves [waveform::read $path]
    set times [waveform::column $waves time]
    set current [waveform::column $waves i(vmeter)]
    set rest [waveform::average $times $current [expr {$first - 100e-6}] [expr {$first - 10e-6}]]
    set levels {}
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set onset [expr {$first + $index * $period}]
        set end [expr {$onset + $period - $lead - 1e-6}]
        set slice_times {}
        set slice_values {}
        foreach time $times value $current {
            if {$time >= $onset && $time <= $end} {
                lappend slice_times $time
                lappend slice_values $value
            }
        }
        if {[llength $slice_times] < 10} {
            error "the record holds no decay after the pulse at [expr {$onset * 1e6}] us"
        }
        if {$index == 0} {
            lassign [tau::window $slice_times $slice_values [expr {$onset + $settle}] $rest] from to
            set levels [lmap time [list $from $to] {waveform::value_at $slice_times $slice_values $time}]
        } else {
            lassign [band $slice_times $slice_values [expr {$onset + $settle}] $levels] from to
        }
        if {$index > 0} {
            set above [lmap value $slice_values {expr {$value - $rest}}]
            lappend result [expr {1e6 * [tau::fit $slice_times $above $from $to]}]
        }
    }
    return [list $rest $result]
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

proc trim::run {folder name header codes stop vdd_dig} {
    variable first
    variable period
    set points [register $codes $vdd_dig]
    set map [list @HEADER@ $header @NETLIST@ [environment SIGNOFF_NETLIST] @ROOT@ $run::root \
        @TRIM0@ [dict get $points 0] @TRIM1@ [dict get $points 1] @TRIM2@ [dict get $points 2] \
        @FIRST@ $first @PERIOD@ $period @PULSES@ [llength $codes] @STOP@ $stop @RECORD@ $name]
    run::spice [run::deck trim_search $folder $map -library benches -name $name]
    return [decays [file join $folder $name.txt] [llength $codes]]
}

proc trim::main {} {
    variable order
    variable first
    variable period
    set folder [environment SIGNOFF_DIR]
    set vdd_dig [environment SIGNOFF_VDD_DIG]
    set temperature [environment SIGNOFF_TEMP]
    set corner [environment SIGNOFF_HEADER]

    # SEARCH AT 27 C
    set stop [expr {$first + [llength $order] * $period}]
    lassign [run $folder search [header_at $corner $folder 27] $order $stop $vdd_dig] rest taus
    set table [dict create]
    foreach code [lrange $order 2 end-1] tau [lrange $taus 1 end-1] {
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
    set corner_stop [expr {$first + 2 * $period}]
    lassign [run $folder corner [header_at $corner $folder $temperature] [list 4 $code] $corner_stop $vdd_dig] \
        corner_rest corner_taus

    # FIGURES
    waveform::figure trim_code $code
    waveform::figure trim_error_pct $error
    waveform::figure tau_trimmed_us [lindex $corner_taus 0]
    waveform::figure code4_repeat_pct [expr {100.0 * abs($last_tau - $first_tau) / $first_tau}]
    foreach entry $codes {
        waveform::figure tau_code${entry}_us [dict get $table $entry]
    }
    waveform::figure sweep_worst_pct $worst
    waveform::figure sweep_low_us $low
    waveform::figure sweep_high_us $high
    waveform::figure monitor_rest_pa [expr {1e12 * $rest}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    trim::main
}
