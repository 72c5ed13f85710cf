v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vccd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vssd}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vdda}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=vssa}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=in}
C {opin.sym} -300 -100 0 0 {name=p6 lab=out}
C {opin.sym} -300 -60 0 0 {name=p7 lab=out_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vccd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=in_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vccd}
T {input inverter in the vccd domain, L=1 so that it leaks picoamperes at ff_hot in either state} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNI L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=in_b}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vssd}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vssd}
T {input inverter in the vccd domain, L=1 so that it leaks picoamperes at ff_hot in either state} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=latch}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=latch_b}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdda}
T {keeper of latch_b, long so that it loses to MN1 leakage while vccd is off} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=latch_b}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=latch}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdda}
T {keeper of latch, L 1 um against leakage} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=latch_b}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=in}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=vssa}
T {pull-down, overpowers MP1 with vccd 1.62 V and vdda 1.98 V} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=latch}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=in_b}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vssa}
T {pull-down, overpowers MP2 with vccd 1.62 V and vdda 1.98 V} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l25 lab=latch}
C {lab_pin.sym} 900 30 0 0 {name=l26 lab=vdda}
T {about 35 fF, lifts latch with vdda at power-up} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=C2 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l27 lab=latch_b}
C {lab_pin.sym} 900 230 0 0 {name=l28 lab=vssa}
T {about 35 fF, holds latch_b at vssa during power-up} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPO1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=latch_b}
C {lab_pin.sym} 1220 30 0 0 {name=l31 lab=out}
C {lab_pin.sym} 1220 0 0 0 {name=l32 lab=vdda}
T {output driver, keeps the load off the latch} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNO1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l33 lab=out}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=latch_b}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=vssa}
C {lab_pin.sym} 1220 200 0 0 {name=l36 lab=vssa}
T {output driver, off in power-down} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPO2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l38 lab=latch}
C {lab_pin.sym} 1520 30 0 0 {name=l39 lab=out_b}
C {lab_pin.sym} 1520 0 0 0 {name=l40 lab=vdda}
T {output driver of out_b} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNO2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l41 lab=out_b}
C {lab_pin.sym} 1480 200 0 0 {name=l42 lab=latch}
C {lab_pin.sym} 1520 230 0 0 {name=l43 lab=vssa}
C {lab_pin.sym} 1520 200 0 0 {name=l44 lab=vssa}
T {output driver of out_b} 1540 240 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -30 0 0 {name=l45 lab=in_b}
C {lab_pin.sym} 1800 30 0 0 {name=l46 lab=vssd}
T {estimated wire load} 1840 40 0 0 0.2 0.2 {}
C {capa.sym} 1900 0 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -30 0 0 {name=l47 lab=latch}
C {lab_pin.sym} 1900 30 0 0 {name=l48 lab=vssa}
T {estimated wire load} 1940 40 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -30 0 0 {name=l49 lab=latch_b}
C {lab_pin.sym} 2000 30 0 0 {name=l50 lab=vssa}
T {estimated wire load} 2040 40 0 0 0.2 0.2 {}
C {capa.sym} 2100 0 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 -30 0 0 {name=l51 lab=out}
C {lab_pin.sym} 2100 30 0 0 {name=l52 lab=vssa}
T {estimated wire load} 2140 40 0 0 0.2 0.2 {}
C {capa.sym} 2200 0 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 -30 0 0 {name=l53 lab=out_b}
C {lab_pin.sym} 2200 30 0 0 {name=l54 lab=vssa}
T {estimated wire load} 2240 40 0 0 0.2 0.2 {}
