* neuron channel: membrane free and mask alone holding spike_out, 20 kHz input
.include ../spice/neuron_channel.spice
.include bias.inc
.include trim.inc

* gmin is lowered from 1e-12 because it adds about 2 pA across every junction, comparable with
* the 8 pA gain bias.
.option gmin=1e-15

* SUPPLIES
Vdda_supply vdda_supply 0 {vdd}
Vprobe_vdda vdda_supply vdda 0
Vccd vccd 0 {vdd_dig}
* The macro's vccd pin and the receiving inverter's supply pin each have their own probe.
Vprobe_vccd vccd vccd_macro 0
Vprobe_receiver vccd vccd_receiver 0

* CONTROLS
* pd falls at 50 us and rst_mem at 400 us, after the reference has settled. mask stays high
* until 1.6 ms, so the membrane fires on its own for 1.2 ms with only the mask in the way.
Vpd pd_source 0 PWL(0 {vdd_dig} 50u {vdd_dig} 50.01u 0)
Rpd pd_source pd 1k
Vrst rst_source 0 PWL(0 {vdd_dig} 400u {vdd_dig} 400.01u 0)
Rrst rst_source rst_mem 1k
Vmask mask_source 0 PWL(0 {vdd_dig} 1.6m {vdd_dig} 1.60001m 0)
Rmask mask_source mask 1k

* CHANNEL AND LOAD
Vspike spike_source 0 PULSE(0 1.8 13u 10n 10n 1u 50u)
Rspike spike_source spike_in 10k
Xchannel vdda 0 vccd_macro 0 spike_in spike_out pd rst_mem mask vb_w vb_g vb_th vb_adw itau_mon
+ tau_trim0 tau_trim1 tau_trim2 isyn_mon neuron_channel
Xload spike_out 0 0 vccd_receiver vccd_receiver load_out sky130_fd_sc_hd__inv_1

.tran 1u 2.4m
.control
set wr_singlescale
set wr_vecnames
save v(rst_mem) v(mask) v(spike_out) v(xchannel.spike)
run
wrdata mask_hold.txt v(rst_mem) v(mask) v(spike_out) v(xchannel.spike)
.endc
