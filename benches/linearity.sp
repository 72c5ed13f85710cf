DPI synapse mean current against input rate

.param period=1m

* SUPPLIES
Vdda_supply vdda_supply 0 {vdd}
Vprobe_vdda vdda_supply vdda 0

* REFERENCE
Xref vdda 0 0 vdda vbp vbn bias_ok bias_ok_n beta_reference

* BIAS
* The channel's own bias generator at the typical settings, because tau moves with the pulse amplitude.
.include bias.inc

* INPUT
Vspike drive 0 PULSE(0 1.8 400u 10n 10n 1u {period})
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

* The default abstol (1 pA) and chgtol (10 fC) are large against the synapse's pA currents and fC
* pulse charges, and inflate the charge a pulse delivers.
.option abstol=1e-15 chgtol=1e-17 method=gear

.control
set wr_singlescale
set wr_vecnames
save i(vprobe) v(vb_g) i(vprobe_itau) @ibias_g[current] @ibias_w[current]

* 1 KHZ
tran 0.5u 3.4m
wrdata rate_1000.txt i(vprobe) v(vb_g) i(vprobe_itau) @ibias_g[current] @ibias_w[current]

* 2 KHZ
alterparam period=500u
reset
tran 0.5u 3.4m
wrdata rate_2000.txt i(vprobe) v(vb_g) i(vprobe_itau) @ibias_g[current] @ibias_w[current]

* 5 KHZ
alterparam period=200u
reset
tran 0.5u 3.4m
wrdata rate_5000.txt i(vprobe) v(vb_g) i(vprobe_itau) @ibias_g[current] @ibias_w[current]

* 10 KHZ
alterparam period=100u
reset
tran 0.5u 3.4m
wrdata rate_10000.txt i(vprobe) v(vb_g) i(vprobe_itau) @ibias_g[current] @ibias_w[current]

* 20 KHZ
alterparam period=50u
reset
tran 0.5u 3.4m
wrdata rate_20000.txt i(vprobe) v(vb_g) i(vprobe_itau) @ibias_g[current] @ibias_w[current]

.endc
.end
