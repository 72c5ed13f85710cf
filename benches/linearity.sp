DPI synapse mean current against input rate

.param iw=1u ig=3p period=1m

* SUPPLIES
Vdd vdda 0 {vdd}
Vbias vbias 0 {vdd}

* REFERENCE
Xref vdda 0 0 vdda vbp vbn bias_ok bias_ok_n beta_reference

* BIAS DIODES
Iw vbias vb_w {iw}
XDw vb_w vb_w 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ig vb_g 0 {ig}
XDg vb_g vb_g vbias vbias sky130_fd_pr__pfet_01v8 W=12 L=3.2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* INPUT
Vspike drive 0 PULSE(0 1.8 400u 10n 10n 990n {period})
Rspike drive spike_in 10k

* SYNAPSE AND RESTING MEMBRANE
Xsyn vdda 0 spike_in vb_w vb_g vbp vdda vdda isyn itau_mon dpi_synapse
Vprobe isyn mem_in 0
Xmem vdda 0 vbp vbn mem_in vmem vdda 0 bias_ok_n 0 dpi_membrane

.control
set wr_singlescale
set wr_vecnames
save i(vprobe)

* 1 KHZ
tran 0.5u 3.4m
wrdata rate_1000.txt i(vprobe)

* 2 KHZ
alterparam period=500u
reset
tran 0.5u 3.4m
wrdata rate_2000.txt i(vprobe)

* 5 KHZ
alterparam period=200u
reset
tran 0.5u 3.4m
wrdata rate_5000.txt i(vprobe)

* 10 KHZ
alterparam period=100u
reset
tran 0.5u 3.4m
wrdata rate_10000.txt i(vprobe)

* 20 KHZ
alterparam period=50u
reset
tran 0.5u 3.4m
wrdata rate_20000.txt i(vprobe)

.endc
.end
