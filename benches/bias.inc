* BIAS GENERATOR
* Each pin is a diode of the type and rail of the node it is compared with, fed from its own
* supply, so none of these currents is in the macro's vdda current.
Vbias_supply bias_supply 0 {vdd}
Xbias_w vb_w vb_w 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ibias_w bias_supply vb_w {i_w}
Xbias_g vb_g vb_g vdda_supply vdda_supply sky130_fd_pr__pfet_01v8 L=3.2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Ibias_g vb_g 0 {i_g}
Xbias_th vb_th vb_th vdda_supply vdda_supply sky130_fd_pr__pfet_01v8 L=5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ibias_th vb_th 0 {i_th}
Xbias_adw vb_adw vb_adw 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibias_adw bias_supply vb_adw {i_adw}
.param i_w=1.5u i_g=48p i_th=0.3n i_adw=2.5n
