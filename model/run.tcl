namespace eval run {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Log lines that void an ngspice run, as signoff reads them
    variable spice_errors {^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|could not find a valid modelname}

    variable parameters {
        tau_syn syn_gain syn_pulse syn_floor syn_rest
        mem_cap mem_leak mem_gain_v mem_split_v mem_threshold_v refr_time
        tau_adapt adapt_gain adapt_pulse adapt_floor out_width time_step
        tau_step0 tau_step1 tau_step2 tau_step3 tau_step4 tau_step5 tau_step6 tau_step7
    }
}

# DECKS
# A template's @NAME@ fields are filled from the map, and the deck is written into the folder.
# Templates come from model/decks unless -library names another folder of the project, and the
# deck takes the template's name unless -name gives another.
proc run::deck {template folder map args} {
    variable root
    set options [dict merge [dict create -library [file join model decks] -name $template] $args]
    set handle [open [file join $root [dict get $options -library] $template.sp] r]
    set text [read $handle]
    close $handle
    set text [string map $map $text]
    if {[regexp {@[A-Z]+@} $text field]} {
        error "deck $template.sp leaves $field unfilled"
    }
    set path [file join $folder [dict get $options -name].sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The channel rig with every include made absolute. An included file that names $ROOT is copied
# into the folder with the path replaced by a link there, because ngspice lowers the case of a
# path in sim_args.
proc run::rig {folder} {
    variable root
    set benches [file join $root benches]
    set handle [open [file join $benches rig.inc] r]
    set lines [split [read $handle] "\n"]
    close $handle
    set result {}
    foreach line $lines {
        if {![regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            lappend result $line
            continue
        }
        set path [file normalize [file join $benches $name]]
        if {![file exists $path]} {
            error "rig.inc includes $name, which is missing"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        if {[string first {$ROOT} $text] >= 0} {
            set count 0
            foreach {match target} [regexp -all -inline {\$ROOT/([^"\s]+)} $text] {
                set link [file join $folder "linked[incr count]"]
                file delete $link
                file link -symbolic $link [file join $root $target]
                set text [string map [list $match "./[file tail $link]"] $text]
            }
            set path [file join $folder [file tail $path]]
            set handle [open $path w]
            puts -nonewline $handle $text
            close $handle
        }
        lappend result ".include \"$path\""
    }
    return [join $result "\n"]
}

# NGSPICE
proc run::spice {deck} {
    variable spice_errors
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $deck] >& $log} message]
    cd $here
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set problems {}
    foreach line [split $text "\n"] {
        if {[regexp $spice_errors $line]} {
            lappend problems [string trim $line]
        }
    }
    if {$failed || [llength $problems] > 0} {
        error "ngspice failed on [file tail $deck]: [lindex [concat $problems [list $message]] 0] (see $log)"
    }
    # A failed operating point becomes a transient start, which can leave latches and bias nodes wrong.
    if {[string match "*Transient op started*" $text]} {
        error "the operating point of [file tail $deck] did not converge (see $log)"
    }
    if {![string match "*Simulation executed from .control section*" $text]} {
        error "ngspice did not finish the control section of [file tail $deck] (see $log)"
    }
}

# PARAMETERS
proc run::write_parameters {path values} {
    variable parameters
    set handle [open $path w]
    foreach name $parameters {
        if {![dict exists $values $name]} {
            close $handle
            error "no value for model parameter $name"
        }
        puts $handle [format "+%s=%.9g" $name [dict get $values $name]]
    }
    close $handle
}

# A plusarg file holds one +name=value a line, every parameter once and nothing else. Comment
# lines (#) may come first, as in the test inputs of tests/cases.
proc run::read_parameters {path} {
    variable parameters
    if {![file exists $path]} {
        error "parameter file $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    while {[string index [lindex $lines 0] 0] eq "#"} {
        set lines [lrange $lines 1 end]
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set found [dict create]
    foreach line $lines {
        if {![regexp {^\+([a-z_][a-z_0-9]*)=(\S+)$} [string trim $line] -> name value] || ![regexp $number $value]} {
            error "parameter file $path: '$line' is not +name=number"
        }
        if {$name ni $parameters || [dict exists $found $name]} {
            error "parameter file $path: $name is unknown or given twice"
        }
        dict set found $name $value
    }
    foreach name $parameters {
        if {![dict exists $found $name]} {
            error "parameter file $path gives no $name"
        }
    }
    return [lmap name $parameters {format "+%s=%s" $name [dict get $found $name]}]
}

# MODEL
proc run::compile {folder} {
    variable root
    set image [file join $folder model.vvp]
    set output [exec iverilog -g2012 -Wall -o $image [file join $root rtl wake_sequencer.sv] \
        [file join $root model neuron_channel_model.sv] [file join $root model neuron_channel_model_tb.sv] 2>@1]
    if {$output ne ""} {
        error "iverilog: [lindex [split $output \n] 0]"
    }
    return $image
}

# One run of the model bench. Returns the mask release, the output events and, where asked, the
# mean synaptic current.
proc run::model {image plusargs args} {
    if {[catch {exec vvp -n $image {*}$plusargs {*}$args 2>@1} output]} {
        error "the model run failed: [lindex [split $output \n] 0]"
    }
    set result [dict create events {}]
    foreach line [split [string trim $output] "\n"] {
        if {[regexp {^\S+: \$finish called at \d+ } $line]} {
            continue
        }
        if {![regexp {^(mask_release|spike_out|syn_mean|internal_spikes|end) (\S+)$} $line -> name value]
            || ![string is double -strict $value]} {
            error "the model run printed a line that is not read: $line"
        }
        if {$name eq "spike_out"} {
            dict lappend result events $value
        } else {
            dict set result $name $value
        }
    }
    foreach name {mask_release end} {
        if {![dict exists $result $name]} {
            error "the model run printed no $name"
        }
    }
    return $result
}
