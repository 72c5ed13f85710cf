* neuron channel: wake-up, then no input
.include rig.inc
Vdda_supply vdda_supply 0 {vdd}
Vpd pd_source 0 PWL(0 {vdd_dig} 100u {vdd_dig} 100.01u 0)
Vspike spike_source 0 0

.tran 2u 4.9m
.control
set wr_singlescale
set wr_vecnames
save v(mask) v(spike_out) i(vprobe_vdda)
run
wrdata quiescent.txt v(mask) v(spike_out) i(vprobe_vdda)
.endc
