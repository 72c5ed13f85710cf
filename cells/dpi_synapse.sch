v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vssa}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=spike_in}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=vb_w}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=vb_g}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=vbp}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=pd_b}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=rst_b}
C {opin.sym} -600 -80 0 0 {name=p9 lab=isyn}
C {opin.sym} -600 -40 0 0 {name=p10 lab=itau_mon}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=vssa}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=spike_in}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vssa}
T {pulse switch} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=n2}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=n1}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=vb_w}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vssa}
T {weight, 16 um2 for matching, moderate inversion at 1 uA} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l9 lab=n3}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=n2}
C {lab_pin.sym} -20 40 0 0 {name=l11 lab=pd_b}
C {lab_pin.sym} 20 40 0 0 {name=l12 lab=vssa}
T {power-down cut} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M4 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 20 -10 0 0 {name=l14 lab=n3}
C {lab_pin.sym} -20 -40 0 0 {name=l15 lab=rst_b}
C {lab_pin.sym} 20 -40 0 0 {name=l16 lab=vssa}
T {reset cut} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -140 0 0 {name=M5 W=10 L=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -170 0 0 {name=l17 lab=vsyn}
C {lab_pin.sym} -180 -110 0 0 {name=l18 lab=tail}
C {lab_pin.sym} -220 -140 0 0 {name=l19 lab=vsyn}
C {lab_pin.sym} -180 -140 0 0 {name=l20 lab=vssa}
T {pair input side, 12.5 um2 for matching} -140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=M6 W=10 L=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 220 -110 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 180 -140 0 0 {name=l23 lab=vb_g}
C {lab_pin.sym} 220 -140 0 0 {name=l24 lab=vssa}
T {pair gain side, same as M5} 260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -340 0 0 {name=M9 W=12 L=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -370 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 520 -310 0 0 {name=l26 lab=isyn}
C {lab_pin.sym} 480 -340 0 0 {name=l27 lab=vsyn}
C {lab_pin.sym} 520 -340 0 0 {name=l28 lab=vdda}
T {output, 38 um2 for matching, same as the vb_g diode, wide to keep its gate share of C low} 560 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -340 0 0 {name=M10 W=0.42 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -370 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} -480 -310 0 0 {name=l30 lab=vsyn}
C {lab_pin.sym} -520 -340 0 0 {name=l31 lab=pd_b}
C {lab_pin.sym} -480 -340 0 0 {name=l32 lab=vdda}
T {power-down pin, long so its off current stays under I_tau/10} -440 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -1440 0 0 {name=M7A W=2.3 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -1470 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} -180 -1410 0 0 {name=l34 lab=leak1}
C {lab_pin.sym} -220 -1440 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} -180 -1440 0 0 {name=l36 lab=vdda}
T {leak stack of two W=2.3 L=20, I_tau = I_ref/12.4 (0.245 nA at tt), set by simulation since narrow pFETs do not scale with W/L} -140 -1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1440 0 0 {name=M8A W=2.3 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1470 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 220 -1410 0 0 {name=l38 lab=monitor1}
C {lab_pin.sym} 180 -1440 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 220 -1440 0 0 {name=l40 lab=vdda}
T {monitor copy of the leak stack} 260 -1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -340 0 0 {name=M7L W=2.3 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -370 0 0 {name=l121 lab=leak1}
C {lab_pin.sym} -180 -310 0 0 {name=l122 lab=vsyn}
C {lab_pin.sym} -220 -340 0 0 {name=l123 lab=vbp}
C {lab_pin.sym} -180 -340 0 0 {name=l124 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -340 0 0 {name=M8L W=2.3 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l125 lab=monitor1}
C {lab_pin.sym} 220 -310 0 0 {name=l126 lab=itau_mon}
C {lab_pin.sym} 180 -340 0 0 {name=l127 lab=vbp}
C {lab_pin.sym} 220 -340 0 0 {name=l128 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -140 0 0 {name=C1 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -170 0 0 {name=l129 lab=vsyn}
C {lab_pin.sym} -500 -110 0 0 {name=l130 lab=vdda}
T {0.50 pF, trims tau to about 100 us at the typical I_g (8 pA) with the gate capacitance; bottom plate c1 on vdda} -440 -150 0 0 0.2 0.2 {}
C {capa.sym} -700 100 0 0 {name=C2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -700 70 0 0 {name=l131 lab=vsyn}
C {lab_pin.sym} -700 130 0 0 {name=l132 lab=vssa}
T {wire load estimate} -640 90 0 0 0.2 0.2 {}
C {capa.sym} -600 100 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -600 70 0 0 {name=l133 lab=tail}
C {lab_pin.sym} -600 130 0 0 {name=l134 lab=vssa}
T {wire load estimate} -540 90 0 0 0.2 0.2 {}
C {capa.sym} -500 100 0 0 {name=C4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -500 70 0 0 {name=l135 lab=isyn}
C {lab_pin.sym} -500 130 0 0 {name=l136 lab=vssa}
T {wire load estimate} -440 90 0 0 0.2 0.2 {}
