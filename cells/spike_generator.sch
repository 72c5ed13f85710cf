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
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vmem}
C {ipin.sym} -600 -210 0 0 {name=p6 lab=vb_th}
C {ipin.sym} -600 -180 0 0 {name=p7 lab=mask_b}
C {ipin.sym} -600 -150 0 0 {name=p8 lab=bias_ok}
C {ipin.sym} -600 60 0 0 {name=p15 lab=mask_a}
C {ipin.sym} -600 90 0 0 {name=p16 lab=bias_ok_n}
C {ipin.sym} -600 -120 0 0 {name=p9 lab=pd_a}
C {ipin.sym} -600 -90 0 0 {name=p10 lab=pd_b}
C {ipin.sym} -600 -60 0 0 {name=p11 lab=rst_a}
C {opin.sym} -600 -30 0 0 {name=p12 lab=fire_n}
C {opin.sym} -600 0 0 0 {name=p13 lab=spike}
C {opin.sym} -600 30 0 0 {name=p14 lab=spike_out}
T {COMPARATOR} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mcmp L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1001 lab=fire_n}
C {lab_pin.sym} -20 -300 0 0 {name=l1002 lab=vmem}
C {lab_pin.sym} 20 -270 0 0 {name=l1003 lab=vssa}
C {lab_pin.sym} 20 -300 0 0 {name=l1004 lab=vssa}
T {compares I_mem with I_th; same geometry as the membrane's gain diode} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=Mth L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1005 lab=vdda}
C {lab_pin.sym} -20 -150 0 0 {name=l1006 lab=vb_th}
C {lab_pin.sym} 20 -120 0 0 {name=l1007 lab=fire_n}
C {lab_pin.sym} 20 -150 0 0 {name=l1008 lab=vdda}
T {I_th source; the bias generator's pFET diode must match it, 40 um2} 60 -170 0 0 0.2 0.2 {}
T {POSITIVE FEEDBACK} 500 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=Mfb L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l1009 lab=vdda}
C {lab_pin.sym} 480 -300 0 0 {name=l1010 lab=fire_n}
C {lab_pin.sym} 520 -270 0 0 {name=l1011 lab=fb}
C {lab_pin.sym} 520 -300 0 0 {name=l1012 lab=vdda}
T {feedback switch, on once fire_n falls} 560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=Mfblim L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l1013 lab=fb}
C {lab_pin.sym} 480 -150 0 0 {name=l1014 lab=vbp}
C {lab_pin.sym} 520 -120 0 0 {name=l1015 lab=vmem}
C {lab_pin.sym} 520 -150 0 0 {name=l1016 lab=vdda}
T {limits the feedback to about 20 nA, below the refractory reset; short, to keep gate load off vbp} 560 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Mpdup L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l1017 lab=vdda}
C {lab_pin.sym} 480 0 0 0 {name=l1018 lab=pd_b}
C {lab_pin.sym} 520 30 0 0 {name=l1019 lab=fire_n}
C {lab_pin.sym} 520 0 0 0 {name=l1020 lab=vdda}
T {holds fire_n high in power-down} 560 -20 0 0 0.2 0.2 {}
T {STARVED INVERTER} 0 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Minvp L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1021 lab=vdda}
C {lab_pin.sym} -20 100 0 0 {name=l1022 lab=fire_n}
C {lab_pin.sym} 20 130 0 0 {name=l1023 lab=spike}
C {lab_pin.sym} 20 100 0 0 {name=l1024 lab=vdda}
T {fast rising edge of spike} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Minvn L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l1025 lab=spike}
C {lab_pin.sym} -20 250 0 0 {name=l1026 lab=fire_n}
C {lab_pin.sym} 20 280 0 0 {name=l1027 lab=inv_tail}
C {lab_pin.sym} 20 250 0 0 {name=l1028 lab=vssa}
T {falling edge, starved below} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Minvs L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1029 lab=inv_tail}
C {lab_pin.sym} -20 400 0 0 {name=l1030 lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l1031 lab=vssa}
C {lab_pin.sym} 20 400 0 0 {name=l1032 lab=vssa}
T {starving at 2 I_ref (5.8 nA), since fire_n rises slowly at I_th} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=Mspd L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l1033 lab=spike}
C {lab_pin.sym} 480 150 0 0 {name=l1034 lab=pd_a}
C {lab_pin.sym} 520 180 0 0 {name=l1035 lab=vssa}
C {lab_pin.sym} 520 150 0 0 {name=l1036 lab=vssa}
T {pins spike in power-down} 560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=Msrst L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l1037 lab=spike}
C {lab_pin.sym} 480 300 0 0 {name=l1038 lab=rst_a}
C {lab_pin.sym} 520 330 0 0 {name=l1039 lab=vssa}
C {lab_pin.sym} 520 300 0 0 {name=l1040 lab=vssa}
T {pins spike in reset} 560 280 0 0 0.2 0.2 {}
T {OUTPUT GATE} 1000 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=Mn1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l1041 lab=out_n}
C {lab_pin.sym} 980 -300 0 0 {name=l1042 lab=spike}
C {lab_pin.sym} 1020 -270 0 0 {name=l1043 lab=and_1}
C {lab_pin.sym} 1020 -300 0 0 {name=l1044 lab=vssa}
T {spike input} 1060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=Mn2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l1045 lab=and_1}
C {lab_pin.sym} 980 -150 0 0 {name=l1046 lab=mask_b}
C {lab_pin.sym} 1020 -120 0 0 {name=l1047 lab=and_2}
C {lab_pin.sym} 1020 -150 0 0 {name=l1048 lab=vssa}
T {mask input} 1060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mn3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l1049 lab=and_2}
C {lab_pin.sym} 980 0 0 0 {name=l1050 lab=bias_ok}
C {lab_pin.sym} 1020 30 0 0 {name=l1051 lab=and_3}
C {lab_pin.sym} 1020 0 0 0 {name=l1052 lab=vssa}
T {reference-ready input} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=Mn4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l1053 lab=and_3}
C {lab_pin.sym} 980 150 0 0 {name=l1054 lab=vbn}
C {lab_pin.sym} 1020 180 0 0 {name=l1055 lab=vssa}
C {lab_pin.sym} 1020 150 0 0 {name=l1056 lab=vssa}
T {starving at 2 I_ref, since spike falls slowly} 1060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=Mp1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l1057 lab=vdda}
C {lab_pin.sym} 1480 -300 0 0 {name=l1058 lab=spike}
C {lab_pin.sym} 1520 -270 0 0 {name=l1059 lab=out_n}
C {lab_pin.sym} 1520 -300 0 0 {name=l1060 lab=vdda}
T {L = 1 um on vdda} 1560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=Mp2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=l1061 lab=vdda}
C {lab_pin.sym} 1480 -150 0 0 {name=l1062 lab=mask_b}
C {lab_pin.sym} 1520 -120 0 0 {name=l1063 lab=out_n}
C {lab_pin.sym} 1520 -150 0 0 {name=l1064 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mp3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l1065 lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l1066 lab=bias_ok}
C {lab_pin.sym} 1520 30 0 0 {name=l1067 lab=out_n}
C {lab_pin.sym} 1520 0 0 0 {name=l1068 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=Mon L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l1069 lab=spike_out}
C {lab_pin.sym} 1480 150 0 0 {name=l1070 lab=out_n}
C {lab_pin.sym} 1520 180 0 0 {name=l1071 lab=out_tail}
C {lab_pin.sym} 1520 150 0 0 {name=l1072 lab=vssa}
T {output driver} 1560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=Mons L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l1073 lab=out_tail}
C {lab_pin.sym} 1480 300 0 0 {name=l1074 lab=vbn}
C {lab_pin.sym} 1520 330 0 0 {name=l1075 lab=vssa}
C {lab_pin.sym} 1520 300 0 0 {name=l1076 lab=vssa}
T {starving at about 10 nA; short, to keep gate load off vbn} 1560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 150 0 0 {name=Mop L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l1077 lab=out_head}
C {lab_pin.sym} 1980 150 0 0 {name=l1078 lab=out_n}
C {lab_pin.sym} 2020 180 0 0 {name=l1079 lab=spike_out}
C {lab_pin.sym} 2020 150 0 0 {name=l1080 lab=vdda}
T {output driver} 2060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mops L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l1081 lab=vdda}
C {lab_pin.sym} 1980 0 0 0 {name=l1082 lab=vbp}
C {lab_pin.sym} 2020 30 0 0 {name=l1083 lab=out_head}
C {lab_pin.sym} 2020 0 0 0 {name=l1084 lab=vdda}
T {starving at about 35 nA; short, to keep gate load off vbp} 2060 -20 0 0 0.2 0.2 {}
T {OUTPUT CLAMP} 2500 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=Moffm L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l1093 lab=spike_out}
C {lab_pin.sym} 2480 300 0 0 {name=l1094 lab=mask_a}
C {lab_pin.sym} 2520 330 0 0 {name=l1095 lab=vssa}
C {lab_pin.sym} 2520 300 0 0 {name=l1096 lab=vssa}
T {unstarved, because vbn and vbp collapse in power-down and leave the driver off} 2560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 450 0 0 {name=Moffb L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 420 0 0 {name=l1097 lab=spike_out}
C {lab_pin.sym} 2480 450 0 0 {name=l1098 lab=bias_ok_n}
C {lab_pin.sym} 2520 480 0 0 {name=l1099 lab=vssa}
C {lab_pin.sym} 2520 450 0 0 {name=l1100 lab=vssa}
T {unstarved, holds spike_out low until the reference is up} 2560 430 0 0 0.2 0.2 {}
T {WIRE LOADS} 1000 400 0 0 0.3 0.3 {}
C {capa.sym} 1000 500 0 0 {name=Cw1 value=3f m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l1085 lab=fire_n}
C {lab_pin.sym} 1000 530 0 0 {name=l1086 lab=vssa}
T {estimates until drawn} 1060 480 0 0 0.2 0.2 {}
C {capa.sym} 1150 500 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 1150 470 0 0 {name=l1087 lab=spike}
C {lab_pin.sym} 1150 530 0 0 {name=l1088 lab=vssa}
C {capa.sym} 1300 500 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 1300 470 0 0 {name=l1089 lab=out_n}
C {lab_pin.sym} 1300 530 0 0 {name=l1090 lab=vssa}
C {capa.sym} 1450 500 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 1450 470 0 0 {name=l1091 lab=spike_out}
C {lab_pin.sym} 1450 530 0 0 {name=l1092 lab=vssa}
