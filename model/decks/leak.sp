DPI membrane: resting voltage at two drives and the fall after the drive steps off
.include "@HEADER@"
.include "@NETLIST@"

.param i_drive=1n step=1m

* SUPPLIES
Vdda_supply vdda_supply 0 {vdd}
Vprobe_vdda vdda_supply vdda 0

* REFERENCE
Xref vdda 0 0 vdda vbp vbn bias_ok bias_ok_n beta_reference

* DRIVE
* A kit pFET mirror on its own supply with the leak bench's small gates, so the drive's
* turn-off tail is short against the leak.
Vdrive_supply drive_supply 0 {vdd}
Idrive vb_drive 0 PWL(0 {i_drive} {step} {i_drive} {step + 10u} 0)
Xdrive_diode vb_drive vb_drive drive_supply drive_supply sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrive drive_drain vb_drive drive_supply drive_supply sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vprobe_drive drive_drain isyn 0

* MEMBRANE AND COMPARATOR LOAD
Xmem vdda 0 vbp vbn isyn vmem 0 0 bias_ok_n 0 dpi_membrane
Vprobe_mem vdda_supply comparator_drain 0
Xcomparator comparator_drain vmem 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TOLERANCES
.option gmin=1e-15 abstol=1e-15 chgtol=1e-17 reltol=1e-4 method=gear itl1=1000

.control
set wr_singlescale
set wr_vecnames
save v(vmem) i(vprobe_mem) i(vprobe_drive)

* 1 NA, STEPPED OFF
tran 2u 5m 0 5u
wrdata leak_low.txt v(vmem) i(vprobe_mem) i(vprobe_drive)

* 2 NA
alterparam i_drive=2n
alterparam step=10m
reset
tran 2u 1.2m 0 5u
wrdata leak_high.txt v(vmem) i(vprobe_mem) i(vprobe_drive)
.endc
.end
