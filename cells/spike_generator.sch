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
C {ipin.sym} -600 -120 0 0 {name=p9 lab=mask_a}
C {ipin.sym} -600 -90 0 0 {name=p10 lab=bias_ok_n}
C {ipin.sym} -600 -60 0 0 {name=p11 lab=pd_a}
C {ipin.sym} -600 -30 0 0 {name=p12 lab=pd_b}
C {ipin.sym} -600 0 0 0 {name=p13 lab=rst_a}
C {opin.sym} -600 30 0 0 {name=p14 lab=fire_n}
C {opin.sym} -600 60 0 0 {name=p15 lab=spike}
C {opin.sym} -600 90 0 0 {name=p16 lab=spike_out}
C {opin.sym} -600 120 0 0 {name=p17 lab=vbn_s}
C {opin.sym} -600 150 0 0 {name=p18 lab=vbn_m}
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
C {lab_pin.sym} 480 -150 0 0 {name=l1014 lab=vbp_s}
C {lab_pin.sym} 520 -120 0 0 {name=l1015 lab=vmem}
C {lab_pin.sym} 520 -150 0 0 {name=l1016 lab=vdda}
T {limits the feedback to about 20 nA, below the refractory reset; on vbp_s, because fb swings rail to rail} 560 -170 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Minvs L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1029 lab=inv_tail}
C {lab_pin.sym} -20 400 0 0 {name=l1030 lab=vbn_s}
C {lab_pin.sym} 20 430 0 0 {name=l1031 lab=vssa}
C {lab_pin.sym} 20 400 0 0 {name=l1032 lab=vssa}
T {starving at about 8 nA (5 nA at ss_cold), since fire_n rises slowly at I_th} 60 380 0 0 0.2 0.2 {}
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
T {LOCAL BIAS LINES} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=Mncopy L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l1041 lab=vdda}
C {lab_pin.sym} -20 700 0 0 {name=l1042 lab=vbp}
C {lab_pin.sym} 20 730 0 0 {name=l1043 lab=vbn_s}
C {lab_pin.sym} 20 700 0 0 {name=l1044 lab=vdda}
T {0.39 nA copy of vbp at tt; long, like the reference's own copies} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=Mndiode L=19.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l1045 lab=vbn_s}
C {lab_pin.sym} -20 850 0 0 {name=l1046 lab=vbn_s}
C {lab_pin.sym} 20 880 0 0 {name=l1047 lab=vssa}
C {lab_pin.sym} 20 850 0 0 {name=l1048 lab=vssa}
T {diode of vbn_s at about six times the density of the reference's vbn diode, so Mn4 stays small; W = 0.5 L = 19.3 because the W = 0.42 L = 20 bin fails its parameter check at ss} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=Cnhold W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l1049 lab=vbn_s}
C {lab_pin.sym} 0 1030 0 0 {name=l1050 lab=vssa}
T {about 0.1 pF; holds the NAND's kick near 20 mV and still settles within 1% by 320 us after release at ss_cold} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=Mnpin L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1120 0 0 {name=l1051 lab=vbn_s}
C {lab_pin.sym} -20 1150 0 0 {name=l1052 lab=pd_a}
C {lab_pin.sym} 20 1180 0 0 {name=l1053 lab=vssa}
C {lab_pin.sym} 20 1150 0 0 {name=l1054 lab=vssa}
T {pins vbn_s in power-down; L = 2 keeps its off leakage in the pA range} 60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=Mpcopy L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l1055 lab=vbp_s}
C {lab_pin.sym} 480 700 0 0 {name=l1056 lab=vbn}
C {lab_pin.sym} 520 730 0 0 {name=l1057 lab=vssa}
C {lab_pin.sym} 520 700 0 0 {name=l1058 lab=vssa}
T {0.39 nA copy of vbn at tt} 560 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 850 0 0 {name=Mpdiode L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 820 0 0 {name=l1059 lab=vdda}
C {lab_pin.sym} 480 850 0 0 {name=l1060 lab=vbp_s}
C {lab_pin.sym} 520 880 0 0 {name=l1061 lab=vbp_s}
C {lab_pin.sym} 520 850 0 0 {name=l1062 lab=vdda}
T {diode of vbp_s at the density of the reference's vbp diode, so Mfblim keeps its size} 560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1000 0 0 {name=Cphold W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l1063 lab=vbp_s}
C {lab_pin.sym} 500 1030 0 0 {name=l1064 lab=vdda}
T {about 20 fF; small, because vbp_s charges down from vdda at the copy current after release (within 1% by 390 us at ss_cold)} 560 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1150 0 0 {name=Mppin L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1120 0 0 {name=l1065 lab=vdda}
C {lab_pin.sym} 480 1150 0 0 {name=l1066 lab=pd_b}
C {lab_pin.sym} 520 1180 0 0 {name=l1067 lab=vbp_s}
C {lab_pin.sym} 520 1150 0 0 {name=l1068 lab=vdda}
T {pins vbp_s to vdda in power-down; L = 2 keeps its off leakage in the pA range} 560 1130 0 0 0.2 0.2 {}
T {MEMBRANE LINE} 2000 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=Mmcopy L=12 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l1167 lab=vdda}
C {lab_pin.sym} 1980 700 0 0 {name=l1168 lab=vbp}
C {lab_pin.sym} 2020 730 0 0 {name=l1169 lab=vbn_m}
C {lab_pin.sym} 2020 700 0 0 {name=l1170 lab=vdda}
T {about 0.76 nA at tt, twice vbn_s's current, because the leak gates hold about 0.4 pF and the line must recover from each reset's dip within the refractory time. W = 3, so that its share of I_ref moves little over the corners} 2060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 850 0 0 {name=Mmdiode L=8.75 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 820 0 0 {name=l1171 lab=vbn_m}
C {lab_pin.sym} 1980 850 0 0 {name=l1172 lab=vbn_m}
C {lab_pin.sym} 2020 880 0 0 {name=l1173 lab=vssa}
C {lab_pin.sym} 2020 850 0 0 {name=l1174 lab=vssa}
T {length set in simulation, so that the leaks on vbn_m carry what they would carry on vbn, within 1% at tt, ss_cold and ff_hot} 2060 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1000 0 0 {name=Cmhold W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 970 0 0 {name=l1175 lab=vbn_m}
C {lab_pin.sym} 2000 1030 0 0 {name=l1176 lab=vssa}
T {about 20 fF; small, because more C slows the recovery from each reset's dip} 2060 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1150 0 0 {name=Mmpin L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1120 0 0 {name=l1177 lab=vbn_m}
C {lab_pin.sym} 1980 1150 0 0 {name=l1178 lab=pd_a}
C {lab_pin.sym} 2020 1180 0 0 {name=l1179 lab=vssa}
C {lab_pin.sym} 2020 1150 0 0 {name=l1180 lab=vssa}
T {pins vbn_m in power-down} 2060 1130 0 0 0.2 0.2 {}
T {READY BUFFERS} 1000 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=Mrdyn L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l1069 lab=ready}
C {lab_pin.sym} 980 1000 0 0 {name=l1070 lab=bias_ok_n}
C {lab_pin.sym} 1020 1030 0 0 {name=l1071 lab=vssa}
C {lab_pin.sym} 1020 1000 0 0 {name=l1072 lab=vssa}
T {local copy of bias_ok for the NAND; the NAND's edges on bias_ok reached vbp through the reference's starved inverter. Long, so its slow input draws little crossing current} 1060 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1150 0 0 {name=Mrdyp L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 0 {name=l1073 lab=vdda}
C {lab_pin.sym} 980 1150 0 0 {name=l1074 lab=bias_ok_n}
C {lab_pin.sym} 1020 1180 0 0 {name=l1075 lab=ready}
C {lab_pin.sym} 1020 1150 0 0 {name=l1076 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=Mrdybn L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l1077 lab=ready_n}
C {lab_pin.sym} 1480 1000 0 0 {name=l1078 lab=bias_ok}
C {lab_pin.sym} 1520 1030 0 0 {name=l1079 lab=vssa}
C {lab_pin.sym} 1520 1000 0 0 {name=l1080 lab=vssa}
T {local copy of bias_ok_n for the clamp, for the same reason on vbn} 1560 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1150 0 0 {name=Mrdybp L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1120 0 0 {name=l1081 lab=vdda}
C {lab_pin.sym} 1480 1150 0 0 {name=l1082 lab=bias_ok}
C {lab_pin.sym} 1520 1180 0 0 {name=l1083 lab=ready_n}
C {lab_pin.sym} 1520 1150 0 0 {name=l1084 lab=vdda}
T {OUTPUT GATE} 1000 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=Mn1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l1085 lab=nand_out}
C {lab_pin.sym} 980 -300 0 0 {name=l1086 lab=spike}
C {lab_pin.sym} 1020 -270 0 0 {name=l1087 lab=and_1}
C {lab_pin.sym} 1020 -300 0 0 {name=l1088 lab=vssa}
T {spike input} 1060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=Mn2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l1089 lab=and_1}
C {lab_pin.sym} 980 -150 0 0 {name=l1090 lab=mask_b}
C {lab_pin.sym} 1020 -120 0 0 {name=l1091 lab=and_2}
C {lab_pin.sym} 1020 -150 0 0 {name=l1092 lab=vssa}
T {mask input} 1060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mn4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l1097 lab=and_2}
C {lab_pin.sym} 980 0 0 0 {name=l1098 lab=vbn_s}
C {lab_pin.sym} 1020 30 0 0 {name=l1099 lab=and_3}
C {lab_pin.sym} 1020 0 0 0 {name=l1100 lab=vssa}
T {starve of about 35 nA at ss_cold, so nand_out reaches the loop threshold within 0.6 us of a fast spike} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=Mn3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l1093 lab=and_3}
C {lab_pin.sym} 980 150 0 0 {name=l1094 lab=ready}
C {lab_pin.sym} 1020 180 0 0 {name=l1095 lab=vssa}
C {lab_pin.sym} 1020 150 0 0 {name=l1096 lab=vssa}
T {reference-ready input, at the bottom of the stack so that its channel only sees millivolts. Higher up, the chain's steps at the mask edge and at each spike reached ready, and ready's buffer passed them on through bias_ok_n to vbn} 1060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=Mp1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l1101 lab=vdda}
C {lab_pin.sym} 1480 -300 0 0 {name=l1102 lab=spike}
C {lab_pin.sym} 1520 -270 0 0 {name=l1103 lab=nand_out}
C {lab_pin.sym} 1520 -300 0 0 {name=l1104 lab=vdda}
T {L = 1 um on vdda} 1560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=Mp2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=l1105 lab=vdda}
C {lab_pin.sym} 1480 -150 0 0 {name=l1106 lab=mask_b}
C {lab_pin.sym} 1520 -120 0 0 {name=l1107 lab=nand_out}
C {lab_pin.sym} 1520 -150 0 0 {name=l1108 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mp3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l1109 lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l1110 lab=ready}
C {lab_pin.sym} 1520 30 0 0 {name=l1111 lab=nand_out}
C {lab_pin.sym} 1520 0 0 0 {name=l1112 lab=vdda}
T {REGENERATIVE OUTPUT} 2000 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=Mr1n L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l1113 lab=loop_mid}
C {lab_pin.sym} 1980 -300 0 0 {name=l1114 lab=nand_out}
C {lab_pin.sym} 2020 -270 0 0 {name=l1115 lab=vssa}
C {lab_pin.sym} 2020 -300 0 0 {name=l1116 lab=vssa}
T {first loop inverter; small, to keep nand_out near 25 fF} 2060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=Mr1p L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 0 {name=l1117 lab=vdda}
C {lab_pin.sym} 1980 -150 0 0 {name=l1118 lab=nand_out}
C {lab_pin.sym} 2020 -120 0 0 {name=l1119 lab=loop_mid}
C {lab_pin.sym} 2020 -150 0 0 {name=l1120 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -300 0 0 {name=Mr2n L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 0 {name=l1121 lab=loop_out}
C {lab_pin.sym} 2480 -300 0 0 {name=l1122 lab=loop_mid}
C {lab_pin.sym} 2520 -270 0 0 {name=l1123 lab=vssa}
C {lab_pin.sym} 2520 -300 0 0 {name=l1124 lab=vssa}
T {second loop inverter; drives only Cfb and the output driver} 2560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -150 0 0 {name=Mr2p L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -180 0 0 {name=l1125 lab=vdda}
C {lab_pin.sym} 2480 -150 0 0 {name=l1126 lab=loop_mid}
C {lab_pin.sym} 2520 -120 0 0 {name=l1127 lab=loop_out}
C {lab_pin.sym} 2520 -150 0 0 {name=l1128 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=Cfb W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l1129 lab=nand_out}
C {lab_pin.sym} 2000 30 0 0 {name=l1130 lab=loop_out}
T {about 10 fF from loop_out back to nand_out; the loop regenerates once nand_out reaches the first inverter's threshold} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=Mon L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l1131 lab=spike_out}
C {lab_pin.sym} 2980 -300 0 0 {name=l1132 lab=loop_out}
C {lab_pin.sym} 3020 -270 0 0 {name=l1133 lab=vssa}
C {lab_pin.sym} 3020 -300 0 0 {name=l1134 lab=vssa}
T {output driver outside the loop, so the receiver and the wiring on spike_out do not slow the loop} 3060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -150 0 0 {name=Mop L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 0 {name=l1135 lab=vdda}
C {lab_pin.sym} 2980 -150 0 0 {name=l1136 lab=loop_out}
C {lab_pin.sym} 3020 -120 0 0 {name=l1137 lab=spike_out}
C {lab_pin.sym} 3020 -150 0 0 {name=l1138 lab=vdda}
T {OUTPUT CLAMP} 3000 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=Moffm L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l1139 lab=spike_out}
C {lab_pin.sym} 2980 300 0 0 {name=l1140 lab=mask_a}
C {lab_pin.sym} 3020 330 0 0 {name=l1141 lab=vssa}
C {lab_pin.sym} 3020 300 0 0 {name=l1142 lab=vssa}
T {unstarved, holds spike_out low while masked and in power-down} 3060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 450 0 0 {name=Moffb L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 420 0 0 {name=l1143 lab=spike_out}
C {lab_pin.sym} 2980 450 0 0 {name=l1144 lab=ready_n}
C {lab_pin.sym} 3020 480 0 0 {name=l1145 lab=vssa}
C {lab_pin.sym} 3020 450 0 0 {name=l1146 lab=vssa}
T {holds spike_out low until the reference is up} 3060 430 0 0 0.2 0.2 {}
T {WIRE LOADS} 1000 400 0 0 0.3 0.3 {}
C {capa.sym} 1000 500 0 0 {name=Cw1 value=3f m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l1147 lab=fire_n}
C {lab_pin.sym} 1000 530 0 0 {name=l1148 lab=vssa}
T {estimates until drawn} 1060 480 0 0 0.2 0.2 {}
C {capa.sym} 1150 500 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 1150 470 0 0 {name=l1149 lab=spike}
C {lab_pin.sym} 1150 530 0 0 {name=l1150 lab=vssa}
C {capa.sym} 1300 500 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 1300 470 0 0 {name=l1151 lab=nand_out}
C {lab_pin.sym} 1300 530 0 0 {name=l1152 lab=vssa}
C {capa.sym} 1450 500 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 1450 470 0 0 {name=l1153 lab=spike_out}
C {lab_pin.sym} 1450 530 0 0 {name=l1154 lab=vssa}
C {capa.sym} 1600 500 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l1155 lab=loop_mid}
C {lab_pin.sym} 1600 530 0 0 {name=l1156 lab=vssa}
C {capa.sym} 1750 500 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 1750 470 0 0 {name=l1157 lab=loop_out}
C {lab_pin.sym} 1750 530 0 0 {name=l1158 lab=vssa}
C {capa.sym} 1900 500 0 0 {name=Cw7 value=5f m=1}
C {lab_pin.sym} 1900 470 0 0 {name=l1159 lab=vbn_s}
C {lab_pin.sym} 1900 530 0 0 {name=l1160 lab=vssa}
C {capa.sym} 2050 500 0 0 {name=Cw8 value=5f m=1}
C {lab_pin.sym} 2050 470 0 0 {name=l1161 lab=vbp_s}
C {lab_pin.sym} 2050 530 0 0 {name=l1162 lab=vssa}
C {capa.sym} 2200 500 0 0 {name=Cw9 value=2f m=1}
C {lab_pin.sym} 2200 470 0 0 {name=l1163 lab=ready}
C {lab_pin.sym} 2200 530 0 0 {name=l1164 lab=vssa}
C {capa.sym} 2350 500 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 2350 470 0 0 {name=l1165 lab=ready_n}
C {lab_pin.sym} 2350 530 0 0 {name=l1166 lab=vssa}
C {capa.sym} 2500 500 0 0 {name=Cw11 value=10f m=1}
C {lab_pin.sym} 2500 470 0 0 {name=l1181 lab=vbn_m}
C {lab_pin.sym} 2500 530 0 0 {name=l1182 lab=vssa}
T {vbn_m runs to the membrane and the adaptation} 2560 480 0 0 0.2 0.2 {}
