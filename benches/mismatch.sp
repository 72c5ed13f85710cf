* neuron channel: first ten intervals at 10 kHz input, adaptation held at reset
.include rig.inc
Vdda_supply vdda_supply 0 {vdd}
.param i_adw=0
Vpd pd_source 0 PWL(0 {vdd_dig} 100u {vdd_dig} 100.01u 0)
Vspike spike_source 0 PULSE(0 1.8 13u 10n 10n 1u 100u)

* Ten intervals at the slowest samples (about 1.5 kHz) end near 8 ms, so the record runs to 12 ms.
.tran 1u 12m
.control
set wr_singlescale
set wr_vecnames
save v(mask) v(spike_out)
run
wrdata mismatch.txt v(mask) v(spike_out)
.endc
