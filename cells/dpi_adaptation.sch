v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -420 0 0 0.3 0.3 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -330 0 0 {name=p2 lab=vssa}
C {ipin.sym} -600 -300 0 0 {name=p3 lab=vbn}
C {ipin.sym} -600 -270 0 0 {name=p4 lab=vbn_m}
C {ipin.sym} -600 -60 0 0 {name=p11 lab=vbn_s}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=spike}
C {ipin.sym} -600 -210 0 0 {name=p6 lab=vb_adw}
C {ipin.sym} -600 -180 0 0 {name=p7 lab=pd_a}
C {ipin.sym} -600 -150 0 0 {name=p8 lab=pd_b}
C {iopin.sym} -600 -120 0 0 {name=p9 lab=isyn}
C {opin.sym} -600 -90 0 0 {name=p10 lab=refr}
T {REFRACTORY} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mrc L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1001 lab=vdda}
C {lab_pin.sym} -20 -300 0 0 {name=l1002 lab=spike}
C {lab_pin.sym} 20 -270 0 0 {name=l1003 lab=refr}
C {lab_pin.sym} 20 -300 0 0 {name=l1004 lab=vssa}
T {source follower charges refr to about 1.2 V during the spike} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=Crefr W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l1005 lab=refr}
C {lab_pin.sym} 0 -120 0 0 {name=l1006 lab=vssa}
T {about 115 fF; the ramp from 1.2 V at 0.85 nA holds the membrane about 130 us} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=Mrd L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l1007 lab=refr}
C {lab_pin.sym} 480 -300 0 0 {name=l1008 lab=vbn_s}
C {lab_pin.sym} 520 -270 0 0 {name=l1009 lab=vssa}
C {lab_pin.sym} 520 -300 0 0 {name=l1010 lab=vssa}
T {0.85 nA discharge at tt sets t_refr; on the spike generator's vbn_s, whose diode has the same width, because refr swings rail to rail} 560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=Mrpd L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l1011 lab=refr}
C {lab_pin.sym} 480 -150 0 0 {name=l1012 lab=pd_a}
C {lab_pin.sym} 520 -120 0 0 {name=l1013 lab=vssa}
C {lab_pin.sym} 520 -150 0 0 {name=l1014 lab=vssa}
T {pins refr in power-down} 560 -170 0 0 0.2 0.2 {}
T {WEIGHT} 1000 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=Mwd L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l1015 lab=vdda}
C {lab_pin.sym} 980 -300 0 0 {name=l1016 lab=weight}
C {lab_pin.sym} 1020 -270 0 0 {name=l1017 lab=weight}
C {lab_pin.sym} 1020 -300 0 0 {name=l1018 lab=vdda}
T {small gate, so the mirror turns on within a few us of the weight window} 1060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=Mwm L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l1019 lab=vdda}
C {lab_pin.sym} 980 -150 0 0 {name=l1020 lab=weight}
C {lab_pin.sym} 1020 -120 0 0 {name=l1021 lab=tail}
C {lab_pin.sym} 1020 -150 0 0 {name=l1022 lab=vdda}
T {mirror into the pair's tail} 1060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=Mwpd L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l1023 lab=weight}
C {lab_pin.sym} 1480 -300 0 0 {name=l1024 lab=pd_b}
C {lab_pin.sym} 1520 -270 0 0 {name=l1025 lab=weight_1}
C {lab_pin.sym} 1520 -300 0 0 {name=l1026 lab=vssa}
T {cuts the input in power-down} 1560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=Mwsp L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=l1027 lab=weight_1}
C {lab_pin.sym} 1480 -150 0 0 {name=l1028 lab=refr}
C {lab_pin.sym} 1520 -120 0 0 {name=l1029 lab=weight_2}
C {lab_pin.sym} 1520 -150 0 0 {name=l1030 lab=vssa}
T {refr gates the weight for most of its ramp, so the charge a spike follows t_refr and not the output pulse, whose width moves with i_th. Narrow to load refr lightly} 1560 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mw L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l1031 lab=weight_2}
C {lab_pin.sym} 1480 0 0 0 {name=l1032 lab=vb_adw}
C {lab_pin.sym} 1520 30 0 0 {name=l1033 lab=vssa}
C {lab_pin.sym} 1520 0 0 0 {name=l1034 lab=vssa}
T {weight device; matches the bias generator's nFET diode on vb_adw} 1560 -20 0 0 0.2 0.2 {}
T {DIFFERENTIAL PAIR} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mai L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1035 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l1036 lab=vadapt}
C {lab_pin.sym} 20 130 0 0 {name=l1037 lab=vadapt}
C {lab_pin.sym} 20 100 0 0 {name=l1038 lab=tail}
T {charging side, shared well on tail} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=Mag L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l1039 lab=tail}
C {lab_pin.sym} -20 250 0 0 {name=l1040 lab=vgain}
C {lab_pin.sym} 20 280 0 0 {name=l1041 lab=vssa}
C {lab_pin.sym} 20 250 0 0 {name=l1042 lab=tail}
T {gain side} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=Mgb L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l1043 lab=vdda}
C {lab_pin.sym} 480 100 0 0 {name=l1044 lab=vbp_a}
C {lab_pin.sym} 520 130 0 0 {name=l1045 lab=vgain}
C {lab_pin.sym} 520 100 0 0 {name=l1046 lab=vdda}
T {I_gain for the gain diode, a quarter of Mgl} 560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=Mgd L=4 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l1051 lab=vgain}
C {lab_pin.sym} 480 400 0 0 {name=l1052 lab=vgain}
C {lab_pin.sym} 520 430 0 0 {name=l1053 lab=vssa}
C {lab_pin.sym} 520 400 0 0 {name=l1054 lab=vssa}
T {gain diode, 8 times the output device, so the output knee is I_gain/8 and the node rises less before I_adapt grows} 560 380 0 0 0.2 0.2 {}
T {LEAK, CAPACITOR AND OUTPUT} 1000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=Mal1 L=19.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l1055 lab=vadapt}
C {lab_pin.sym} 980 100 0 0 {name=l1056 lab=vbn_m}
C {lab_pin.sym} 1020 130 0 0 {name=l1057 lab=leak_1}
C {lab_pin.sym} 1020 100 0 0 {name=l1058 lab=vssa}
T {four in series give about 30 pA (I_ref/97 at tt); tau of I_adapt 1.4 to 2 ms over the corners. On vbn_m, because the stack gives up its channel charge when vadapt first leaves zero} 1060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=Mal2 L=19.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l1059 lab=leak_1}
C {lab_pin.sym} 980 250 0 0 {name=l1060 lab=vbn_m}
C {lab_pin.sym} 1020 280 0 0 {name=l1061 lab=leak_2}
C {lab_pin.sym} 1020 250 0 0 {name=l1062 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=Mal3 L=19.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l1063 lab=leak_2}
C {lab_pin.sym} 980 400 0 0 {name=l1064 lab=vbn_m}
C {lab_pin.sym} 1020 430 0 0 {name=l1065 lab=leak_3}
C {lab_pin.sym} 1020 400 0 0 {name=l1066 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=Mal4 L=19.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 520 0 0 {name=l1083 lab=leak_3}
C {lab_pin.sym} 980 550 0 0 {name=l1084 lab=vbn_m}
C {lab_pin.sym} 1020 580 0 0 {name=l1085 lab=vssa}
C {lab_pin.sym} 1020 550 0 0 {name=l1086 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 250 0 0 {name=Cadapt W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 0 {name=l1067 lab=vadapt}
C {lab_pin.sym} 1500 280 0 0 {name=l1068 lab=vssa}
T {1.25 pF, top plate on vadapt} 1560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=Mapd L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l1069 lab=vadapt}
C {lab_pin.sym} 1480 400 0 0 {name=l1070 lab=pd_a}
C {lab_pin.sym} 1520 430 0 0 {name=l1071 lab=vssa}
C {lab_pin.sym} 1520 400 0 0 {name=l1072 lab=vssa}
T {pins vadapt in power-down} 1560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=Mout L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l1073 lab=isyn}
C {lab_pin.sym} 1980 250 0 0 {name=l1074 lab=vadapt}
C {lab_pin.sym} 2020 280 0 0 {name=l1075 lab=vssa}
C {lab_pin.sym} 2020 250 0 0 {name=l1076 lab=vssa}
T {subtracts I_adapt from the membrane's input current} 2060 230 0 0 0.2 0.2 {}
T {GAIN LINE} 2500 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -300 0 0 {name=Mgc L=12 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 0 {name=l1087 lab=vbp_a}
C {lab_pin.sym} 2480 -300 0 0 {name=l1088 lab=vbn}
C {lab_pin.sym} 2520 -270 0 0 {name=l1089 lab=vssa}
C {lab_pin.sym} 2520 -300 0 0 {name=l1090 lab=vssa}
T {four times I_gain, about 1.1 nA at tt. Four units and long copies keep the gain's mismatch near the old pair's (review case J2). vgain jumps at every spike, so the gain mirror has its own line and nothing on vbp or vbn has its drain there} 2560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -150 0 0 {name=Mgl L=16 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -180 0 0 {name=l1091 lab=vdda}
C {lab_pin.sym} 2480 -150 0 0 {name=l1092 lab=vbp_a}
C {lab_pin.sym} 2520 -120 0 0 {name=l1093 lab=vbp_a}
C {lab_pin.sym} 2520 -150 0 0 {name=l1094 lab=vdda}
T {diode of vbp_a, four units, whose current lets the line settle before the mask falls with L = 16} 2560 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=Cghold W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l1095 lab=vbp_a}
C {lab_pin.sym} 2500 30 0 0 {name=l1096 lab=vdda}
T {about 20 fF to vdda} 2560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 150 0 0 {name=Mgpin L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 120 0 0 {name=l1097 lab=vdda}
C {lab_pin.sym} 2480 150 0 0 {name=l1098 lab=pd_b}
C {lab_pin.sym} 2520 180 0 0 {name=l1099 lab=vbp_a}
C {lab_pin.sym} 2520 150 0 0 {name=l1100 lab=vdda}
T {pins vbp_a to vdda in power-down} 2560 130 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 550 0 0 0.3 0.3 {}
C {capa.sym} 0 650 0 0 {name=Cw1 value=3f m=1}
C {lab_pin.sym} 0 620 0 0 {name=l1077 lab=refr}
C {lab_pin.sym} 0 680 0 0 {name=l1078 lab=vssa}
T {estimates until drawn} 60 630 0 0 0.2 0.2 {}
C {capa.sym} 150 650 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 150 620 0 0 {name=l1079 lab=vadapt}
C {lab_pin.sym} 150 680 0 0 {name=l1080 lab=vssa}
C {capa.sym} 300 650 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 300 620 0 0 {name=l1081 lab=tail}
C {lab_pin.sym} 300 680 0 0 {name=l1082 lab=vssa}
C {capa.sym} 450 650 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 450 620 0 0 {name=l1101 lab=vbp_a}
C {lab_pin.sym} 450 680 0 0 {name=l1102 lab=vssa}
