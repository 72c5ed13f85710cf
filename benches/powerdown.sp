* neuron channel: power-down entered during an output pulse, 20 kHz input continuing
.include rig.inc
Vdda_supply vdda_supply 0 {vdd}
Vspike spike_source 0 PULSE(0 1.8 13u 10n 10n 1u 50u)

* PD TRIGGER
* pd is released at 100 us and asserted again on the first output spike after 2 ms, so
* the channel enters power-down with its spike node high.
Vrelease release_source 0 PWL(0 0 100u 0 100.01u {vdd_dig})
Varm arm_source 0 PWL(0 0 2m 0 2.001m {vdd_dig})
atrigger_in [release_source arm_source spike_out] [release_d arm_d spike_d] trigger_input
.model trigger_input adc_bridge (in_low={0.5 * vdd_dig} in_high={0.5 * vdd_dig})
atrigger arm_d spike_d null null entered entered_n trigger_flop
.model trigger_flop d_dff
ahold release_d held trigger_invert
.model trigger_invert d_inverter
apd_logic [held entered] pd_req trigger_or
.model trigger_or d_or
apd_out [pd_req] [pd_source] trigger_output
.model trigger_output dac_bridge (out_low=0 out_high={vdd_dig} out_undef={0.5 * vdd_dig} t_rise=10n t_fall=10n)

* gmin is lowered from 1e-12 because it adds about 2 pA across every junction, comparable with
* the 8 pA gain bias and a visible share of the power-down current.
.option gmin=1e-15

.tran 1u 5.5m
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(spike_out) i(vprobe_vdda) i(vprobe_vccd)
run
wrdata powerdown.txt v(pd) v(spike_out) i(vprobe_vdda) i(vprobe_vccd)
.endc
