DPI synapse time constant from single pulses

* SUPPLIES
Vdda_supply vdda_supply 0 {vdd}
Vprobe_vdda vdda_supply vdda 0

* REFERENCE
* The reference and the membrane are fixtures of the synapse's own configuration, simulated from
* their schematics. Where they are listed cells, their own netlists replace these copies.
.include $ROOT/build/subckt/beta_reference.spice
.include $ROOT/build/subckt/dpi_membrane.spice
Xref vdda 0 0 vdda vbp vbn bias_ok bias_ok_n beta_reference

* BIAS
* The channel's own bias generator at the typical settings, because tau moves with the pulse amplitude.
.include bias.inc

* INPUT
Vspike drive 0 PULSE(0 1.8 400u 10n 10n 1u 10m)
Rspike drive spike_in 10k

* SYNAPSE AND RESTING MEMBRANE
* Trim code 4: S2 and its coupling in, S0 and S1 out. isyn_mon is left open.
Xsyn vdda 0 spike_in vb_w vb_g vbp vdda vdda isyn itau_mon vdda vdda 0 isyn_mon 0 0 vdda dpi_synapse
Vprobe isyn mem_in 0
Vprobe_itau itau_mon 0 0
Xmem vdda 0 vbp vbn mem_in vmem vdda 0 bias_ok_n 0 dpi_membrane

* The default gmin of 1e-12 S puts about 1 pA on each node against a bias of tens of pA,
* so it is set well under the kit's junction leakage.
.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
save i(vprobe) v(vb_g)
tran 0.5u 1.5m
wrdata tau.txt i(vprobe) v(vb_g)
.endc
.end
