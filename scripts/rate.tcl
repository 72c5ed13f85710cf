namespace eval rate {}

# EVENTS
# Rising crossings of half the swing, each one event.
proc rate::events {times values swing} {
    if {$swing <= 0} {
        error "swing must be positive, got $swing"
    }
    return [waveform::crossings $times $values [expr {0.5 * $swing}] rise]
}

proc rate::count_between {events from to} {
    set count 0
    foreach time $events {
        if {$time >= $from && $time < $to} {
            incr count
        }
    }
    return $count
}

# RATES
# Count in a fixed window over its length.
proc rate::window {events from span} {
    if {$span <= 0} {
        error "window length must be positive, got $span"
    }
    return [expr {[count_between $events $from [expr {$from + $span}]] / double($span)}]
}

# Events after from, (N - 1) / (t_N - t_1). A count in a window can hide a
# 20% change of interval at 500 Hz, so model and transistors are compared this way.
proc rate::intervals {events from to} {
    set inside {}
    foreach time $events {
        if {$time >= $from && $time < $to} {
            lappend inside $time
        }
    }
    if {[llength $inside] < 3} {
        error "interval rate needs at least three events between $from and $to, found [llength $inside]"
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# The first count intervals after from, count / (t_(count+1) - t_1).
proc rate::first_intervals {events from count} {
    set inside {}
    foreach time $events {
        if {$time >= $from} {
            lappend inside $time
        }
    }
    if {[llength $inside] < $count + 1} {
        error "need [expr {$count + 1}] events after $from, found [llength $inside]"
    }
    return [expr {$count / ([lindex $inside $count] - [lindex $inside 0])}]
}
