source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval settle {
    variable band 0.05
    variable final_share 0.1
    # An input edge couples about 15 pA into the monitor for 10 ns through the drawn cell's
    # wiring, so the current is read as an ammeter would, averaged over the last 10 us.
    variable span 10e-6
}

# RELEASE TIME
proc settle::release_time {waves release} {
    if {[string is double -strict $release]} {
        return [expr {double($release)}]
    }
    set times [waveform::column $waves time]
    set control [waveform::column $waves $release]
    set low [tcl::mathfunc::min {*}$control]
    set high [tcl::mathfunc::max {*}$control]
    if {$high - $low <= 0} {
        error "$release never changes, so it marks no release"
    }
    set falls [waveform::crossings $times $control [expr {0.5 * ($low + $high)}] fall]
    if {[llength $falls] == 0} {
        error "$release never falls, so it marks no release"
    }
    return [lindex $falls 0]
}

# AVERAGING
# The trailing mean over span, on a grid of span/10 from the first time plus span.
proc settle::smooth {times values span} {
    if {$span <= 0} {
        error "the averaging span must be positive"
    }
    set start [expr {[lindex $times 0] + $span}]
    set end [lindex $times end]
    if {$start >= $end} {
        error "the record is shorter than the averaging span"
    }
    set step [expr {$span / 10.0}]
    set grid {}
    set means {}
    set count [expr {int(($end - $start) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {min($start + $index * $step, $end)}]
        lappend grid $time
        lappend means [waveform::average $times $values [expr {$time - $span}] $time]
    }
    return [list $grid $means]
}

# SETTLING
# Returns the settling time after release and the final value. The final value is the mean of the
# last tenth of the record after release. The signal must stay inside the band over that tenth, and
# its mean over the tenth before may differ from the final value by at most half the band, so a
# slow drift is not taken for a settled signal.
proc settle::measure {times values release} {
    variable band
    variable final_share
    set end [lindex $times end]
    if {$release < [lindex $times 0] || $release >= $end} {
        error "release at $release s lies outside the record [lindex $times 0] to $end s"
    }
    set window [expr {$end - $final_share * ($end - $release)}]
    set final [waveform::average $times $values $window $end]
    if {$final == 0.0} {
        error "final value is zero, so no band can be set"
    }
    set limit [expr {$band * abs($final)}]
    set before [waveform::average $times $values [expr {2 * $window - $end}] $window]
    if {abs($before - $final) > 0.5 * $limit} {
        error "the signal still drifts over the last fifth of the record, so it has not settled"
    }

    set last ""
    for {set index 0} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] >= $release && abs([lindex $values $index] - $final) > $limit} {
            set last $index
        }
    }
    if {$last eq ""} {
        return [list 0.0 $final]
    }
    if {[lindex $times $last] >= $window} {
        error "the signal leaves the band inside the final window, so it has not settled"
    }

    # band entry, interpolated between the last point outside and the next
    set t0 [lindex $times $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set v0 [lindex $values $last]
    set v1 [lindex $values [expr {$last + 1}]]
    set edge [expr {$v0 > $final ? $final + $limit : $final - $limit}]
    set entry [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    return [list [expr {$entry - $release}] $final]
}

# MAIN
proc settle::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] > 4} {
        error "usage: settle.tcl FILE CURRENT RELEASE ?PREFIX? (RELEASE is a time in s, or a column whose first fall marks it; FILE is read from SIGNOFF_DIR when set)"
    }
    lassign $arguments path current release prefix
    if {$prefix ne ""} {
        append prefix _
    }
    if {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    set waves [waveform::read $path]
    set times [waveform::column $waves time]
    variable span
    lassign [smooth $times [waveform::column $waves $current] $span] grid means
    lassign [measure $grid $means [release_time $waves $release]] settling final
    waveform::figure ${prefix}settle_us [expr {$settling * 1e6}]
    waveform::figure ${prefix}final_na [expr {$final * 1e9}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {settle::main $argv} message]} {
        puts stderr "settle: $message"
        exit 1
    }
}
