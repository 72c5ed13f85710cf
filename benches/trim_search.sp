Trim search on the channel's pins: one input pulse for each code, tau from isyn_mon
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/neuron_channel.spice"
.include "@ROOT@/benches/bias.inc"

* THRESHOLD
* The tester raises the threshold current a hundredfold, so that the membrane never fires during
* the search and no spike disturbs the reference's lines while a decay is read.
.param i_th=30n

* SUPPLIES
Vdda_supply vdda_supply 0 {vdd}
Vprobe_vdda vdda_supply vdda 0
Vccd vccd 0 {vdd_dig}

* CONTROLS
* Each code is set in power-down, then the channel wakes and takes one pulse with its output
* masked, as on a tester.
Vpd pd_source 0 PWL(@PD@)
Rpd pd_source pd 1k
Vrst rst_source 0 0
Rrst rst_source rst_mem 1k
Vmask mask_source 0 {vdd_dig}
Rmask mask_source mask 1k

* TRIM REGISTER
Vtrim0 trim0_source 0 PWL(@TRIM0@)
Rtrim0 trim0_source tau_trim0 1k
Vtrim1 trim1_source 0 PWL(@TRIM1@)
Rtrim1 trim1_source tau_trim1 1k
Vtrim2 trim2_source 0 PWL(@TRIM2@)
Rtrim2 trim2_source tau_trim2 1k

* INPUT
Vspike spike_source 0 PULSE(0 1.8 @FIRST@ 10n 10n 1u @PERIOD@ @PULSES@)
Rspike spike_source spike_in 10k

* CHANNEL, LOAD AND AMMETER
* The ammeter holds isyn_mon at vssa.
Xchannel vdda 0 vccd 0 spike_in spike_out pd rst_mem mask vb_w vb_g vb_th vb_adw itau_mon
+ tau_trim0 tau_trim1 tau_trim2 isyn_mon neuron_channel
Xload spike_out 0 0 vccd vccd load_out sky130_fd_sc_hd__inv_1
Vmeter isyn_mon 0 0

* TOLERANCES
* The decay runs from nanoamperes down to picoamperes, so abstol and chgtol sit well under them.
.option gmin=1e-15 abstol=1e-15 chgtol=1e-17 method=gear

.control
set wr_singlescale
set wr_vecnames
save i(vmeter) v(xchannel.spike)
tran 0.5u @STOP@
wrdata @RECORD@.txt i(vmeter) v(xchannel.spike)
.endc
.end
