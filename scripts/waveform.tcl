namespace eval waveform {
    namespace export read column crossings average value_at figure
}

# READ
# Decks write with 'set wr_singlescale' and 'set wr_vecnames', so a file has one line of
# vector names and one row of numbers per time point. Comment lines (#) may come before the
# names, as in the test inputs of tests/cases.
proc waveform::read {path} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] "\n"]
    close $handle
    set comments 0
    while {[string index [lindex $lines $comments] 0] eq "#"} {
        incr comments
    }
    set lines [lrange $lines $comments end]
    if {[llength $lines] < 3} {
        error "waveform file $path holds fewer than two time points"
    }

    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waveform file $path does not start with a time column (wr_singlescale and wr_vecnames unset?)"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row [expr {$comments + 1}]
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $count} {
            error "waveform file $path: line $row has [llength $line] fields, not $count"
        }
        set index 0
        foreach field $line {
            if {![regexp $number $field]} {
                error "waveform file $path: line $row holds '$field', which is no number"
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }

    set result [dict create]
    foreach name $names values $columns {
        dict set result $name $values
    }
    set times [dict get $result time]
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] < [lindex $times [expr {$index - 1}]]} {
            error "waveform file $path: time runs backwards at line [expr {$comments + $index + 2}]"
        }
    }
    return $result
}

proc waveform::column {waves name} {
    set name [string tolower $name]
    if {![dict exists $waves $name]} {
        error "no vector $name among [dict keys $waves]"
    }
    return [dict get $waves $name]
}

# CROSSINGS
# Times at which the values pass the level in the given direction, linearly interpolated.
proc waveform::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction is rise or fall, not $direction"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set share [expr {($level - $previous) / ($value - $previous)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# AVERAGE
# Trapezoidal mean over [from, to], which must lie inside the record.
proc waveform::average {times values from to} {
    if {$to <= $from} {
        error "average needs to > from, got $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "average window $from to $to lies outside the record [lindex $times 0] to [lindex $times end]"
    }
    set area 0.0
    set previous_time $from
    set previous [value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set last [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previous) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

proc waveform::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the record"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# OUTPUT
# One figure in the form that signoff reads.
proc waveform::figure {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}
