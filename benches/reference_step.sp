* neuron channel: steps of the reference's load, trapezoidal integration
.include ../spice/neuron_channel.spice
.include bias.inc
.include trim.inc

* gmin is lowered from 1e-12 because it adds about 2 pA across every junction, comparable with
* the 8 pA gain bias and a visible share of a pA-level I_tau disturbance.
.option gmin=1e-15

* SUPPLIES
Vdda_supply vdda_supply 0 {vdd}
Vprobe_vdda vdda_supply vdda 0
Vccd vccd 0 {vdd_dig}
* The macro's vccd pin and the receiving inverter's supply pin each have their own probe.
Vprobe_vccd vccd vccd_macro 0
Vprobe_receiver vccd vccd_receiver 0

* CONTROLS
* The channel wakes at 20 us and stays in reset and masked, so only the load steps move the
* reference.
Vpd pd_source 0 PWL(0 {vdd_dig} 20u {vdd_dig} 20.01u 0)
Rpd pd_source pd 1k
Vrst rst_source 0 {vdd_dig}
Rrst rst_source rst_mem 1k
Vmask mask_source 0 {vdd_dig}
Rmask mask_source mask 1k
Vspike spike_source 0 0
Rspike spike_source spike_in 10k

* CHANNEL AND LOAD
Xchannel vdda 0 vccd_macro 0 spike_in spike_out pd rst_mem mask vb_w vb_g vb_th vb_adw itau_mon
+ tau_trim0 tau_trim1 tau_trim2 isyn_mon neuron_channel
Xload spike_out 0 0 vccd_receiver vccd_receiver load_out sky130_fd_sc_hd__inv_1
Vprobe_itau itau_mon 0 0

* LOAD STEPS
* Copies the size of the output stage's starving devices, switched by kit transistors. The vbp
* copy draws current from 600 us to 1 ms and the vbn copy from 1.4 ms to 1.8 ms.
Xstep_p step_p_drain xchannel.vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xswitch_p step_p_drain switch_p_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vswitch_p switch_p_source 0 PWL(0 0 600u 0 600.01u {vdd} 1m {vdd} 1.00001m 0)
Rswitch_p switch_p_source switch_p_gate 1k
Xstep_n step_n_drain xchannel.vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n step_n_drain switch_n_gate vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vswitch_n switch_n_source 0 PWL(0 {vdd} 1.4m {vdd} 1.40001m 0 1.8m 0 1.80001m {vdd})
Rswitch_n switch_n_source switch_n_gate 1k

* The figures come from vbp, not from the I_tau probe. After the pd release the trapezoidal rule
* makes the probe current alternate from step to step by about 100 nA around its 0.2 nA mean, a
* numerical mode that a breakpoint clears, while vbp moves by microvolts. The same figures come
* out with the step held to 0.05 us.
.tran 0.2u 2.2m 0 0.2u
.control
set wr_singlescale
set wr_vecnames
save v(switch_p_gate) v(switch_n_gate) v(xchannel.vbp)
run
wrdata reference_step.txt v(switch_p_gate) v(switch_n_gate) v(xchannel.vbp)
.endc
