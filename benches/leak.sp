DPI membrane leak time constant from a stepped-off input current

* gmin is lowered from 1e-12 because it adds about 1 pA per volt across every junction,
* which is not small against the 60 pA leak.
.option gmin=1e-15

* SUPPLIES
Vdda_supply vdda_supply 0 {vdd}
Vprobe_vdda vdda_supply vdda 0

* REFERENCE
* The bench's own bias source, simulated from its schematic.
.include $ROOT/build/subckt/beta_reference.spice
Xref vdda 0 0 vdda vbp vbn bias_ok bias_ok_n beta_reference

* INPUT
* A kit pFET mirrors a bench current from its own supply. The small gates keep the turn-off
* tail short, and most of that tail goes to vssa through the gain side of the pair.
Vinput_supply input_supply 0 {vdd}
Iinput input_gate 0 PWL(0 1n 4m 1n 4.01m 0)
Xinput_diode input_gate input_gate input_supply input_supply sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinput isyn input_gate input_supply input_supply sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MEMBRANE
Xmem vdda 0 vbp vbn isyn vmem 0 0 bias_ok_n 0 dpi_membrane

* COMPARATOR LOAD
* The spike generator's input device, whose drain current is the membrane's output.
Vprobe_mem vdda_supply comparator_drain 0
Xcomparator comparator_drain vmem 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set wr_singlescale
set wr_vecnames
save i(vprobe_mem) v(vmem) v(isyn)
tran 2u 7m
wrdata leak.txt i(vprobe_mem) v(vmem) v(isyn)
.endc
.end
