* neuron channel: wake-up, then 5 kHz input
.include rig.inc
Vdda_supply vdda_supply 0 {vdd}
Vpd pd_source 0 PWL(0 {vdd_dig} 100u {vdd_dig} 100.01u 0)
* The input period can be swept with --at period=...
.param period=200u
Vspike spike_source 0 PULSE(0 1.8 13u 10n 10n 1u {period})

* gmin, abstol and chgtol well under the synapse's pA currents and fC pulse charges
.option gmin=1e-15 abstol=1e-15 chgtol=1e-17 method=gear
.tran 1u 10.9m
.control
set wr_singlescale
set wr_vecnames
save v(mask) v(spike_out) i(vprobe_vdda) v(xchannel.spike) i(vprobe_receiver) v(xchannel.vbp) v(xchannel.vbn) v(xchannel.vbn_s) v(xchannel.xspike.vbp_s) v(xchannel.vbn_m) v(xchannel.xadaptation.vbp_a)
run
wrdata channel.txt v(mask) v(spike_out) i(vprobe_vdda) v(xchannel.spike) i(vprobe_receiver) v(xchannel.vbp) v(xchannel.vbn) v(xchannel.vbn_s) v(xchannel.xspike.vbp_s) v(xchannel.vbn_m) v(xchannel.xadaptation.vbp_a)
.endc
