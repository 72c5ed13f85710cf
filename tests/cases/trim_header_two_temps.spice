# Written by tests/cases/make_cases.tcl (make cases). Edit the generator, not this file.
.param MC_MM_SWITCH=0
.include models.spice
.option seed=1
.temp 0
.param vdd=1.62
.param xhigh_tc=1.0672
.temp 70
