DPI synapse mean current at 5 kHz at trim codes 0, 4 and 7

.param trim_code=4

* SUPPLIES
Vdda_supply vdda_supply 0 {vdd}
Vprobe_vdda vdda_supply vdda 0

* REFERENCE
Xref vdda 0 0 vdda vbp vbn bias_ok bias_ok_n beta_reference

* BIAS
.include bias.inc

* TRIM
* Both outputs of each shifter at vdda level. trimK_b is low and trimK_a high for a segment that is in.
Vtrim0 trim0_a 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
Vtrim1 trim1_a 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vtrim2 trim2_a 0 {vdd * floor(trim_code / 4)}
Vtrim0_b trim0_b 0 {vdd * (1 - (trim_code - 2 * floor(trim_code / 2)))}
Vtrim1_b trim1_b 0 {vdd * (1 - (floor(trim_code / 2) - 2 * floor(trim_code / 4)))}
Vtrim2_b trim2_b 0 {vdd * (1 - floor(trim_code / 4))}

* INPUT
Vspike drive 0 PULSE(0 1.8 400u 10n 10n 1u 200u)
Rspike drive spike_in 10k

* SYNAPSE AND RESTING MEMBRANE
Xsyn vdda 0 spike_in vb_w vb_g vbp vdda vdda isyn itau_mon trim0_b trim1_b trim2_b isyn_mon
+ trim0_a trim1_a trim2_a dpi_synapse
Vprobe isyn mem_in 0
Vprobe_itau itau_mon 0 0
Xmem vdda 0 vbp vbn mem_in vmem vdda 0 bias_ok_n 0 dpi_membrane

* TOLERANCES
* As in the linearity bench, so that the pulses' fC charges are resolved.
.option gmin=1e-15 abstol=1e-15 chgtol=1e-17 method=gear

.control
set wr_singlescale
set wr_vecnames
save i(vprobe)

* CODE 4
tran 0.5u 3.4m
wrdata code_4.txt i(vprobe)

* CODE 0
alterparam trim_code=0
reset
tran 0.5u 3.4m
wrdata code_0.txt i(vprobe)

* CODE 7
alterparam trim_code=7
reset
tran 0.5u 3.4m
wrdata code_7.txt i(vprobe)
.endc
.end
