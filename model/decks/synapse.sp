DPI synapse: first pulse from rest, then 1, 5 and 20 kHz trains
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/bias.inc"

.param period=1m

* SUPPLIES
Vdda_supply vdda_supply 0 {vdd}
Vprobe_vdda vdda_supply vdda 0

* REFERENCE
Xref vdda 0 0 vdda vbp vbn bias_ok bias_ok_n beta_reference

* INPUT
Vspike drive 0 PULSE(0 1.8 400u 10n 10n 1u {period})
Rspike drive spike_in 10k

* SYNAPSE AND RESTING MEMBRANE
* Trim code 4: S2 and its coupling in, S0 and S1 out. isyn_mon is left open.
Xsyn vdda 0 spike_in vb_w vb_g vbp vdda vdda isyn itau_mon vdda vdda 0 isyn_mon 0 0 vdda dpi_synapse
Vprobe isyn mem_in 0
Vprobe_itau itau_mon 0 0
Xmem vdda 0 vbp vbn mem_in vmem vdda 0 bias_ok_n 0 dpi_membrane

* TOLERANCES
* Every deck of the model bench runs with these. With ngspice's defaults (reltol 1e-3, abstol
* 1 pA, chgtol 10 fC) the first pulse carried 33% more charge, and a 5 kHz train 7% more. At
* reltol 1e-4 the whole channel's operating point needs more than the default 100 iterations at
* ss_cold, and without them ngspice falls back to a transient start that leaves the synapse off.
.option gmin=1e-15 abstol=1e-15 chgtol=1e-17 reltol=1e-4 method=gear itl1=1000

.control
set wr_singlescale
set wr_vecnames
save i(vprobe) i(vprobe_itau)

* FIRST PULSE, THEN 1 KHZ
tran 0.5u 4.4m 0 2u
wrdata synapse_1000.txt i(vprobe) i(vprobe_itau)

* 5 KHZ
alterparam period=200u
reset
tran 0.5u 3.4m 0 2u
wrdata synapse_5000.txt i(vprobe) i(vprobe_itau)

* 20 KHZ
alterparam period=50u
reset
tran 0.5u 3.4m 0 2u
wrdata synapse_20000.txt i(vprobe) i(vprobe_itau)
.endc
.end
