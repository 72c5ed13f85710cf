Membrane, spike generator and adaptation: constant drives, weight at zero then typical
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/bias.inc"

.param i_drive=1n

* SUPPLIES
Vdda_supply vdda_supply 0 {vdd}
Vprobe_vdda vdda_supply vdda 0
Vccd vccd 0 {vdd_dig}

* REFERENCE
Xref vdda 0 0 vdda vbp vbn bias_ok bias_ok_n beta_reference

* DRIVE
Vdrive_supply drive_supply 0 {vdd}
Idrive vb_drive 0 {i_drive}
Xdrive_diode vb_drive vb_drive drive_supply drive_supply sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdrive drive_drain vb_drive drive_supply drive_supply sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vprobe_drive drive_drain isyn 0

* CHANNEL CORE
* The adaptation's output reaches the membrane's input through a probe. Control inputs sit
* at their inactive levels, and the membrane's leak runs from vbn_m, as in the channel.
Xmem vdda 0 vbp vbn_m isyn vmem 0 0 bias_ok_n refr dpi_membrane
Xspike vdda 0 vbp vbn vmem vb_th vdda bias_ok 0 bias_ok_n 0 vdda 0 fire_n spike spike_out vbn_s vbn_m spike_generator
Vprobe_adapt isyn adapt_drain 0
Xadapt vdda 0 vbn vbn_m vbn_s spike vb_adw 0 vdda adapt_drain refr dpi_adaptation
Xload spike_out 0 0 vccd vccd load_out sky130_fd_sc_hd__inv_1

* Start from the nodes that power-down pins in the channel, as the adaptation bench does.
.ic v(xadapt.vadapt)=0 v(refr)=0 v(vmem)=0 v(spike)=0

* TOLERANCES
.option gmin=1e-15 abstol=1e-15 chgtol=1e-17 reltol=1e-4 method=gear itl1=1000

.control
set wr_singlescale
set wr_vecnames
save v(spike_out) v(vmem) i(vprobe_drive) i(vprobe_adapt)

* WEIGHT AT ZERO, 1 NA
alterparam i_adw=0
reset
tran 1u 8m 0 5u
wrdata spiking_low.txt v(spike_out) v(vmem) i(vprobe_drive) i(vprobe_adapt)

* WEIGHT AT ZERO, 2 NA
alterparam i_drive=2n
reset
tran 1u 6m 0 5u
wrdata spiking_high.txt v(spike_out) v(vmem) i(vprobe_drive) i(vprobe_adapt)

* TYPICAL WEIGHT, 1.5 NA
alterparam i_adw=2.5n
alterparam i_drive=1.5n
reset
tran 1u 14m 0 5u
wrdata spiking_adapt.txt v(spike_out) v(vmem) i(vprobe_drive) i(vprobe_adapt)
.endc
.end
