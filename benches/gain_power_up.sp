DPI synapse gain node after a first power-up

* SUPPLIES
* vdda ramps from 0 V in 100 us from 0.1 ms, with the bias generator on the same supply.
Vdda_supply vdda_supply 0 PWL(0 0 100u 0 200u {vdd})
Vprobe_vdda vdda_supply vdda 0

* REFERENCE
.include $ROOT/build/subckt/beta_reference.spice
.include $ROOT/build/subckt/dpi_membrane.spice
Xref vdda 0 0 vdda vbp vbn bias_ok bias_ok_n beta_reference

* BIAS
.include bias.inc

* SYNAPSE WITHOUT INPUT AND RESTING MEMBRANE
Vspike spike_in 0 0
* Trim code 4: S2 and its coupling in, S0 and S1 out. isyn_mon is left open.
Xsyn vdda 0 spike_in vb_w vb_g vbp vdda vdda isyn itau_mon vdda vdda 0 isyn_mon 0 0 vdda dpi_synapse
Vprobe isyn mem_in 0
Vprobe_itau itau_mon 0 0
Xmem vdda 0 vbp vbn mem_in vmem vdda 0 bias_ok_n 0 dpi_membrane

* gmin well under the kit's junction leakage, as in the tau bench
.option gmin=1e-15
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(xsyn.vg)
tran 20u 60m
wrdata gain_power_up.txt v(vdda) v(xsyn.vg)
.endc
.end
