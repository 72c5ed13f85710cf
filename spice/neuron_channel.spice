.subckt neuron_channel vdda vssa vccd vssd spike_in spike_out pd rst_mem mask vb_w vb_g vb_th vb_adw itau_mon
+ tau_trim0 tau_trim1 tau_trim2 isyn_mon

* LEVEL SHIFTERS
Xshift_pd vccd vssd vdda vssa pd pd_a pd_b level_shifter
Xshift_rst vccd vssd vdda vssa rst_mem rst_a rst_b level_shifter
Xshift_mask vccd vssd vdda vssa mask mask_a mask_b level_shifter
Xshift_trim0 vccd vssd vdda vssa tau_trim0 trim0_a trim0_b level_shifter
Xshift_trim1 vccd vssd vdda vssa tau_trim1 trim1_a trim1_b level_shifter
Xshift_trim2 vccd vssd vdda vssa tau_trim2 trim2_a trim2_b level_shifter

* BIAS
Xreference vdda vssa pd_a pd_b vbp vbn bias_ok bias_ok_n beta_reference

* SYNAPSE AND MEMBRANE
Xsynapse vdda vssa spike_in vb_w vb_g vbp pd_b rst_b isyn itau_mon trim0_b trim1_b trim2_b isyn_mon
+ trim0_a trim1_a trim2_a dpi_synapse
* The membrane's vbn pin takes the spike generator's vbn_m, so the kick of its leak at every
* reset of vmem stays off the reference.
Xmembrane vdda vssa vbp vbn_m isyn vmem rst_a pd_a bias_ok_n refr dpi_membrane

* SPIKE, REFRACTORY AND ADAPTATION
Xspike vdda vssa vbp vbn vmem vb_th mask_b bias_ok mask_a bias_ok_n pd_a pd_b rst_a fire_n spike spike_out vbn_s vbn_m
+ spike_generator
Xadaptation vdda vssa vbn vbn_m vbn_s spike vb_adw pd_a pd_b isyn refr dpi_adaptation

.ends neuron_channel
