Whole channel: wake-up, then 5 kHz input
.include "@HEADER@"
.include "@NETLIST@"
@RIG@
Vdda_supply vdda_supply 0 {vdd}
Vpd pd_source 0 PWL(0 {vdd_dig} 100u {vdd_dig} 100.01u 0)
Vspike spike_source 0 PULSE(0 1.8 13u 10n 10n 1u 200u)

* TOLERANCES
* The channel bench's tolerances. With reltol at 1e-4 the operating point failed at ss_cold, and
* gmin stepping then settled on a state with vbn above vdda.
.option gmin=1e-15 abstol=1e-15 chgtol=1e-17 method=gear itl1=1000

.control
set wr_singlescale
set wr_vecnames
save v(mask) v(spike_out)
tran 1u @STOP@ 0 5u
wrdata channel.txt v(mask) v(spike_out)
.endc
.end
