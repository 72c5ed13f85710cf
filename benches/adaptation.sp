* membrane, spike generator and adaptation: constant 1 nA drive, weight typical then off

* SUPPLIES
Vdda_supply vdda_supply 0 {vdd}
Vprobe_vdda vdda_supply vdda 0
Vccd vccd 0 {vdd_dig}

* REFERENCE
Xref vdda 0 0 vdda vbp vbn bias_ok bias_ok_n beta_reference

* BIAS
.include bias.inc

* DRIVE
* A bench mirror on its own supply stands in for the synapse's mean output at 5 kHz input.
.param i_drive=1n
Vdrive_supply drive_supply 0 {vdd}
Xdrive_diode vb_drive vb_drive drive_supply drive_supply sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Idrive vb_drive 0 {i_drive}
Xdrive isyn vb_drive vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CHANNEL CORE
* Control inputs sit at their inactive levels: pd, rst and mask low, their complements at vdda.
* The membrane's leak runs from vbn_m, as in the channel.
Xmem vdda 0 vbp vbn_m isyn vmem 0 0 bias_ok_n refr dpi_membrane
Xspike vdda 0 vbp vbn vmem vb_th vdda bias_ok 0 bias_ok_n 0 vdda 0 fire_n spike spike_out vbn_s vbn_m spike_generator
Xadapt vdda 0 vbn vbn_m vbn_s spike vb_adw 0 vdda isyn refr dpi_adaptation
Xload spike_out 0 0 vccd vccd load_out sky130_fd_sc_hd__inv_1

* The operating point of the spike loop is a mid-rail state that leaves refr half on. Start
* from the nodes that power-down pins in the channel, as after a wake-up.
.ic v(xadapt.vadapt)=0 v(refr)=0 v(vmem)=0 v(spike)=0

* Gear integration, because the trapezoidal rule overshoots refr by up to 0.4 V on the
* spike edge, which moves the refractory time and the adaptation charge from spike to spike.
.option method=gear

* The weighted record is long enough for eleven spikes at ss_cold, where the eleventh comes
* near 18.1 ms. At tt it comes near 14.4 ms.
.control
set wr_singlescale
set wr_vecnames
save v(spike_out) v(xadapt.vadapt) v(vb_adw)

* TYPICAL WEIGHT
tran 1u 20m 0 5u
wrdata adaptation_on.txt v(spike_out) v(xadapt.vadapt) v(vb_adw)

* WEIGHT AT ZERO
* 16 ms, because at ss_cold the interval is about 1.3 ms and 14 ms held only ten events.
alterparam i_adw=0
reset
tran 1u 16m 0 5u
wrdata adaptation_off.txt v(spike_out) v(xadapt.vadapt) v(vb_adw)
.endc
.end
