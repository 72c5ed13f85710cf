* neuron channel: vdda steps from 1.62 to 1.98 V in 1 us while the channel runs at 5 kHz input
.include rig.inc

* SUPPLY STEP
* Both ends of the supply range at every corner's process and temperature
Vdda_supply vdda_supply 0 PWL(0 1.62 3m 1.62 3.001m 1.98)
Vpd pd_source 0 PWL(0 {vdd_dig} 100u {vdd_dig} 100.01u 0)
Vspike spike_source 0 PULSE(0 1.8 13u 10n 10n 1u 200u)
Vprobe_itau itau_mon 0 0

.option method=gear
.tran 2u 5.5m
.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(spike_out) v(xchannel.bias_ok)
run
wrdata supply_step.txt v(vdda) v(spike_out) v(xchannel.bias_ok)
.endc
