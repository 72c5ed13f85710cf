* WHOLE-CHANNEL RIG
.include ../spice/neuron_channel.spice
.include ../spice/wake_sequencer_cosim.spice
.include bias.inc

* SUPPLIES
Vprobe_vdda vdda_supply vdda 0
Vccd vccd 0 {vdd_dig}

* WAKE-UP
* pd is released at 100 us; the clock stops after 26 cycles, well after the count ends.
Vclk clk_source 0 PULSE(0 {vdd_dig} 15u 10n 10n 15.25u 30.518u 26)
Rclk clk_source clk 1k
Rpd pd_source pd 1k
Xsequencer vccd 0 clk pd rst_mem mask wake_sequencer_cosim

* CHANNEL AND LOAD
Rspike spike_source spike_in 10k
Xchannel vdda 0 vccd 0 spike_in spike_out pd rst_mem mask vb_w vb_g vb_th vb_adw itau_mon neuron_channel
Xload spike_out 0 0 vccd vccd load_out sky130_fd_sc_hd__inv_1
