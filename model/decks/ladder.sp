DPI synapse: tau at each trim code, one pulse from rest for each code
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/bias.inc"

* SUPPLIES
Vdda_supply vdda_supply 0 {vdd}
Vprobe_vdda vdda_supply vdda 0

* POWER-DOWN AND TRIM
* The trim search's slots: each code is set in power-down, where vsyn is pinned to vdda.
Vpd pd_source 0 PWL(@PD@)
Rpd pd_source pd_a 1k
Vpd_b pd_b_source 0 PWL(@PDB@)
Rpd_b pd_b_source pd_b 1k
Vtrim0 trim0_source 0 PWL(@TRIM0@)
Rtrim0 trim0_source trim0_a 1k
Vtrim1 trim1_source 0 PWL(@TRIM1@)
Rtrim1 trim1_source trim1_a 1k
Vtrim2 trim2_source 0 PWL(@TRIM2@)
Rtrim2 trim2_source trim2_a 1k
Vtrim0_b trim0_b_source 0 PWL(@TRIM0B@)
Rtrim0_b trim0_b_source trim0_b 1k
Vtrim1_b trim1_b_source 0 PWL(@TRIM1B@)
Rtrim1_b trim1_b_source trim1_b 1k
Vtrim2_b trim2_b_source 0 PWL(@TRIM2B@)
Rtrim2_b trim2_b_source trim2_b 1k

* REFERENCE
Xref vdda 0 pd_a pd_b vbp vbn bias_ok bias_ok_n beta_reference

* INPUT
Vspike drive 0 PULSE(0 1.8 @FIRST@ 10n 10n 1u @PERIOD@ @PULSES@)
Rspike drive spike_in 10k

* SYNAPSE, MONITOR AMMETER AND RESTING MEMBRANE
Xsyn vdda 0 spike_in vb_w vb_g vbp pd_b vdda isyn itau_mon trim0_b trim1_b trim2_b isyn_mon
+ trim0_a trim1_a trim2_a dpi_synapse
Vprobe isyn mem_in 0
Vprobe_itau itau_mon 0 0
Vmeter isyn_mon 0 0
Xmem vdda 0 vbp vbn mem_in vmem vdda 0 bias_ok_n 0 dpi_membrane

* TOLERANCES
* The trim search's tolerances. With reltol at 1e-4 the operating point failed at ss_cold.
.option gmin=1e-15 abstol=1e-15 chgtol=1e-17 method=gear itl1=1000

.control
set wr_singlescale
set wr_vecnames
save i(vmeter)
tran 0.5u @STOP@ 0 2u
wrdata ladder.txt i(vmeter)
.endc
.end
