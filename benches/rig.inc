* WHOLE-CHANNEL RIG
.include ../spice/neuron_channel.spice
.include ../spice/wake_sequencer_cosim.spice
.include bias.inc
.include trim.inc

* SUPPLIES
Vprobe_vdda vdda_supply vdda 0
Vccd vccd 0 {vdd_dig}
* The macro's vccd pin and the receiving inverter's supply pin each have their own probe.
Vprobe_vccd vccd vccd_macro 0
Vprobe_receiver vccd vccd_receiver 0

* WAKE-UP
* pd is released at 100 us; the clock stops after 26 cycles, well after the count ends.
Vclk clk_source 0 PULSE(0 {vdd_dig} 15u 10n 10n 15.25u 30.518u 26)
Rclk clk_source clk 1k
Rpd pd_source pd 1k
Xsequencer vccd 0 clk pd rst_mem mask wake_sequencer_cosim

* CHANNEL AND LOAD
Rspike spike_source spike_in 10k
Xchannel vdda 0 vccd_macro 0 spike_in spike_out pd rst_mem mask vb_w vb_g vb_th vb_adw itau_mon
+ tau_trim0 tau_trim1 tau_trim2 isyn_mon neuron_channel
Xload spike_out 0 0 vccd_receiver vccd_receiver load_out sky130_fd_sc_hd__inv_1
