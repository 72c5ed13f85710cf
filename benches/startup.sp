* neuron channel start-up: vdda ramps from 0 V in 100 us after vccd, with pd low and 20 kHz input
.include rig.inc

* SUPPLY RAMP
* The sequencer is released at 50 us and ends its count near 650 us, before vdda starts at 1 ms.
Vdda_supply vdda_supply 0 PWL(0 0 1m 0 1.1m {vdd})
Vpd pd_source 0 PWL(0 {vdd_dig} 50u {vdd_dig} 50.01u 0)
Vspike spike_source 0 PULSE(0 1.8 13u 10n 10n 1u 50u)
Vprobe_itau itau_mon 0 0

* gmin is lowered from 1e-12 because it adds about 2 pA across every junction, comparable with
* the 8 pA gain bias and with I_tau early in the ramp.
.option gmin=1e-15

* Gear integration, because the trapezoidal rule rings by tens of pA on I_tau
.option method=gear
.tran 1u 2.5m
.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(spike_out) i(vprobe_itau)
run
wrdata startup.txt v(vdda) v(spike_out) i(vprobe_itau)
.endc
