* neuron channel: wake-up after a long power-down
.include rig.inc
Vdda_supply vdda_supply 0 {vdd}

* POWER-DOWN
* 3 ms in power-down with input arriving, then release. The rig's clock has stopped by then, so
* the sequencer keeps the channel masked, which I_tau does not depend on.
Vpd pd_source 0 PWL(0 {vdd_dig} 3m {vdd_dig} 3.00001m 0)
Vspike spike_source 0 PULSE(0 1.8 13u 10n 10n 1u 200u)
Vprobe_itau itau_mon 0 0

* Gear integration, because the trapezoidal rule rings by tens of pA on I_tau
.option method=gear
.tran 2u 4.5m
.control
set wr_singlescale
set wr_vecnames
save v(pd) i(vprobe_itau)
run
wrdata wake.txt v(pd) i(vprobe_itau)
.endc
