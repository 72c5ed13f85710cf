v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -420 0 0 0.3 0.3 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -330 0 0 {name=p2 lab=vssa}
C {ipin.sym} -600 -300 0 0 {name=p3 lab=vbp}
C {ipin.sym} -600 -270 0 0 {name=p4 lab=vbn}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=isyn}
C {iopin.sym} -600 -210 0 0 {name=p6 lab=vmem}
C {ipin.sym} -600 -180 0 0 {name=p7 lab=rst_a}
C {ipin.sym} -600 -150 0 0 {name=p8 lab=pd_a}
C {ipin.sym} -600 -120 0 0 {name=p9 lab=bias_ok_n}
C {ipin.sym} -600 -90 0 0 {name=p10 lab=refr}

T {DIFFERENTIAL PAIR} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Min L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=isyn}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vmem}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=vmem}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=isyn}
T {charging side; 40 um2 sets the pair's share of rate mismatch; shared well on isyn} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=Mgain L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=isyn}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=vgain}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=isyn}
T {gain side, matched to Min} 60 -170 0 0 0.2 0.2 {}

T {GAIN BIAS} 500 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -330 0 0 {name=Mgb1 L=17 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -360 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 480 -330 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 520 -300 0 0 {name=l11 lab=gain_mid}
C {lab_pin.sym} 520 -330 0 0 {name=l12 lab=vdda}
T {two in series give I_gain of about 280 pA (I_ref/11 at tt, from simulation; narrow pFETs do not follow W/L)} 560 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -230 0 0 {name=Mgb2 L=17 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -260 0 0 {name=l13 lab=gain_mid}
C {lab_pin.sym} 480 -230 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 520 -200 0 0 {name=l15 lab=vgain}
C {lab_pin.sym} 520 -230 0 0 {name=l16 lab=vdda}
T {kit bins stop at L = 20 um} 560 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -110 0 0 {name=Mgd L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -140 0 0 {name=l17 lab=vgain}
C {lab_pin.sym} 480 -110 0 0 {name=l18 lab=vgain}
C {lab_pin.sym} 520 -80 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 520 -110 0 0 {name=l20 lab=vssa}
T {same geometry as the threshold comparator, so I_gain is in the comparator's units} 560 -130 0 0 0.2 0.2 {}

T {LEAK AND CAPACITOR} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 90 0 0 {name=Mleak1 L=17.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l21 lab=vmem}
C {lab_pin.sym} -20 90 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 120 0 0 {name=l23 lab=leak_mid}
C {lab_pin.sym} 20 90 0 0 {name=l24 lab=vssa}
T {two in series give about 61 pA (I_ref/49 at tt, from simulation); 17.5 um2 each} 60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 190 0 0 {name=Mleak2 L=17.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 160 0 0 {name=l25 lab=leak_mid}
C {lab_pin.sym} -20 190 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 220 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 20 190 0 0 {name=l28 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 110 0 0 {name=Cmem W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 80 0 0 {name=l29 lab=vmem}
C {lab_pin.sym} 500 140 0 0 {name=l30 lab=vssa}
T {1.9 pF, top plate on vmem; C U_T/(kappa I_leak) is about 1.2 ms for kappa = 0.7} 540 100 0 0 0.2 0.2 {}

T {RESET SWITCHES} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 390 0 0 {name=Mrst L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 360 0 0 {name=l31 lab=vmem}
C {lab_pin.sym} -20 390 0 0 {name=l32 lab=rst_a}
C {lab_pin.sym} 20 420 0 0 {name=l33 lab=vssa}
C {lab_pin.sym} 20 390 0 0 {name=l34 lab=vssa}
T {sequencer reset; L = 2 keeps off leakage well under the leak} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 490 0 0 {name=Mbias L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 460 0 0 {name=l35 lab=vmem}
C {lab_pin.sym} -20 490 0 0 {name=l36 lab=bias_ok_n}
C {lab_pin.sym} 20 520 0 0 {name=l37 lab=vssa}
C {lab_pin.sym} 20 490 0 0 {name=l38 lab=vssa}
T {held while the reference starts} 60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 590 0 0 {name=Mpd L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 560 0 0 {name=l39 lab=vmem}
C {lab_pin.sym} -20 590 0 0 {name=l40 lab=pd_a}
C {lab_pin.sym} 20 620 0 0 {name=l41 lab=vssa}
C {lab_pin.sym} 20 590 0 0 {name=l42 lab=vssa}
T {pins vmem in power-down} 60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 390 0 0 {name=Mrefr L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 360 0 0 {name=l43 lab=vmem}
C {lab_pin.sym} 480 390 0 0 {name=l44 lab=refr}
C {lab_pin.sym} 520 420 0 0 {name=l45 lab=vssa}
C {lab_pin.sym} 520 390 0 0 {name=l46 lab=vssa}
T {refractory reset, driven by the ramp itself; must beat the spike feedback (about 20 nA)} 540 370 0 0 0.2 0.2 {}

