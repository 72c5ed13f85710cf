v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -900 -360 0 0 {name=p2 lab=vssa}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=spike_in}
C {ipin.sym} -900 -280 0 0 {name=p4 lab=vb_w}
C {ipin.sym} -900 -240 0 0 {name=p5 lab=vb_g}
C {ipin.sym} -900 -200 0 0 {name=p6 lab=vbp}
C {ipin.sym} -900 -160 0 0 {name=p7 lab=pd_b}
C {ipin.sym} -900 -120 0 0 {name=p8 lab=rst_b}
C {opin.sym} -900 -80 0 0 {name=p9 lab=isyn}
C {opin.sym} -900 -40 0 0 {name=p10 lab=itau_mon}
C {ipin.sym} -900 0 0 0 {name=p11 lab=trim0_b}
C {ipin.sym} -900 40 0 0 {name=p12 lab=trim1_b}
C {ipin.sym} -900 80 0 0 {name=p13 lab=trim2_b}
C {opin.sym} -900 120 0 0 {name=p14 lab=isyn_mon}
C {ipin.sym} -900 160 0 0 {name=p15 lab=trim0_a}
C {ipin.sym} -900 200 0 0 {name=p16 lab=trim1_a}
C {ipin.sym} -900 240 0 0 {name=p17 lab=trim2_a}
T {INPUT PATH} 0 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 20 630 0 0 {name=l2 lab=vssa}
C {lab_pin.sym} -20 600 0 0 {name=l3 lab=spike_in}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vssa}
T {pulse switch} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l5 lab=n2}
C {lab_pin.sym} 20 530 0 0 {name=l6 lab=n1}
C {lab_pin.sym} -20 500 0 0 {name=l7 lab=vb_w}
C {lab_pin.sym} 20 500 0 0 {name=l8 lab=vssa}
T {weight, same as the vb_w diode, moderate inversion at 1 uA} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=n3}
C {lab_pin.sym} 20 430 0 0 {name=l10 lab=n2}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=pd_b}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vssa}
T {power-down cut} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 20 330 0 0 {name=l14 lab=n3}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=rst_b}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vssa}
T {reset cut} 60 290 0 0 0.2 0.2 {}
T {DIFFERENTIAL PAIR AND OUTPUT} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=M5 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 120 0 0 {name=l17 lab=vsyn}
C {lab_pin.sym} -280 180 0 0 {name=l18 lab=tail}
C {lab_pin.sym} -320 150 0 0 {name=l19 lab=vsyn}
C {lab_pin.sym} -280 150 0 0 {name=l20 lab=vssa}
T {pair, integrating side. L = 2 keeps the split exponential and its drain-voltage error small} -240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M6 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 320 180 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 280 150 0 0 {name=l23 lab=vg}
C {lab_pin.sym} 320 150 0 0 {name=l24 lab=vssa}
T {pair, gain side, same as M5} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -50 0 0 {name=M9 W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 -80 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 720 -20 0 0 {name=l26 lab=isyn}
C {lab_pin.sym} 680 -50 0 0 {name=l27 lab=vsyn}
C {lab_pin.sym} 720 -50 0 0 {name=l28 lab=vdda}
T {output. hvt, because its kappa tracks the nFET pair's over the corners better than the standard pFET's} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -50 0 0 {name=M11 W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -80 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 1320 -20 0 0 {name=l30 lab=isyn}
C {lab_pin.sym} 1280 -50 0 0 {name=l31 lab=vg}
C {lab_pin.sym} 1320 -50 0 0 {name=l32 lab=vdda}
T {offset copy on the gain node, cancels the mean's -I_g. 4/3 of M9, set by simulation, because the gain node sags during each pulse} 1360 -60 0 0 0.2 0.2 {}
T {GAIN NODE} 0 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -350 0 0 {name=M12 W=12 L=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -380 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} -280 -320 0 0 {name=l34 lab=gain_copy}
C {lab_pin.sym} -320 -350 0 0 {name=l35 lab=vb_g}
C {lab_pin.sym} -280 -350 0 0 {name=l36 lab=vdda}
T {pin copy, same as the vb_g diode. Only gates sit on the pin, so a pulse cannot move it} -240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -350 0 0 {name=M13 W=12 L=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -380 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 120 -320 0 0 {name=l38 lab=gain_copy}
C {lab_pin.sym} 80 -350 0 0 {name=l39 lab=vb_g}
C {lab_pin.sym} 120 -350 0 0 {name=l40 lab=vdda}
T {pin copy, second unit} 160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -250 0 0 {name=M14A W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -280 0 0 {name=l14ad lab=gain_copy}
C {lab_pin.sym} -280 -220 0 0 {name=l14as lab=vssa}
C {lab_pin.sym} -320 -250 0 0 {name=l14ag lab=gain_copy}
C {lab_pin.sym} -280 -250 0 0 {name=l14ab lab=vssa}
T {mirror input, four units of M15A to hold 4:3 by count} -240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=M14B W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l14bd lab=gain_copy}
C {lab_pin.sym} 120 -220 0 0 {name=l14bs lab=vssa}
C {lab_pin.sym} 80 -250 0 0 {name=l14bg lab=gain_copy}
C {lab_pin.sym} 120 -250 0 0 {name=l14bb lab=vssa}
T {mirror input, second unit} 160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=M14C W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -280 0 0 {name=l14cd lab=gain_copy}
C {lab_pin.sym} 520 -220 0 0 {name=l14cs lab=vssa}
C {lab_pin.sym} 480 -250 0 0 {name=l14cg lab=gain_copy}
C {lab_pin.sym} 520 -250 0 0 {name=l14cb lab=vssa}
T {mirror input, third unit} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M14D W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l14dd lab=gain_copy}
C {lab_pin.sym} 920 -220 0 0 {name=l14ds lab=vssa}
C {lab_pin.sym} 880 -250 0 0 {name=l14dg lab=gain_copy}
C {lab_pin.sym} 920 -250 0 0 {name=l14db lab=vssa}
T {mirror input, fourth unit} 960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=M15A W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l15ad lab=vg}
C {lab_pin.sym} 1320 -220 0 0 {name=l15as lab=vssa}
C {lab_pin.sym} 1280 -250 0 0 {name=l15ag lab=gain_copy}
C {lab_pin.sym} 1320 -250 0 0 {name=l15ab lab=vssa}
T {mirror output, L = 8 for a small drain-voltage error} 1360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -250 0 0 {name=M15B W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -280 0 0 {name=l15bd lab=vg}
C {lab_pin.sym} 1720 -220 0 0 {name=l15bs lab=vssa}
C {lab_pin.sym} 1680 -250 0 0 {name=l15bg lab=gain_copy}
C {lab_pin.sym} 1720 -250 0 0 {name=l15bb lab=vssa}
T {mirror output, second unit} 1760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -250 0 0 {name=M15C W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -280 0 0 {name=l15cd lab=vg}
C {lab_pin.sym} 2120 -220 0 0 {name=l15cs lab=vssa}
C {lab_pin.sym} 2080 -250 0 0 {name=l15cg lab=gain_copy}
C {lab_pin.sym} 2120 -250 0 0 {name=l15cb lab=vssa}
T {mirror output, third unit} 2160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -350 0 0 {name=M16 W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 -380 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 520 -320 0 0 {name=l50 lab=vg}
C {lab_pin.sym} 480 -350 0 0 {name=l51 lab=vg}
C {lab_pin.sym} 520 -350 0 0 {name=l52 lab=vdda}
T {gain node diode, same as M9} 560 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -350 0 0 {name=M17 W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 -380 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 920 -320 0 0 {name=l54 lab=vg}
C {lab_pin.sym} 880 -350 0 0 {name=l55 lab=vg}
C {lab_pin.sym} 920 -350 0 0 {name=l56 lab=vdda}
T {gain node diode, second unit} 960 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -350 0 0 {name=C5 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -380 0 0 {name=l57 lab=vg}
C {lab_pin.sym} 1300 -320 0 0 {name=l58 lab=vdda}
T {1.35 pF on the gain node, holds the pulse's sag near 12 mV} 1360 -360 0 0 0.2 0.2 {}
T {LEAK AND MONITOR} 0 -920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -750 0 0 {name=M7A W=2.3 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -780 0 0 {name=l59 lab=vdda}
C {lab_pin.sym} -280 -720 0 0 {name=l60 lab=leak1}
C {lab_pin.sym} -320 -750 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} -280 -750 0 0 {name=l62 lab=vdda}
T {leak stack of two W=2.3 L=20, I_tau = I_ref/12.4 (0.245 nA at tt), set by simulation since narrow pFETs do not scale with W/L} -240 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -650 0 0 {name=M7L W=2.3 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -680 0 0 {name=l63 lab=leak1}
C {lab_pin.sym} -280 -620 0 0 {name=l64 lab=vsyn}
C {lab_pin.sym} -320 -650 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} -280 -650 0 0 {name=l66 lab=vdda}
T {leak stack, lower} -240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -750 0 0 {name=M8A W=2.3 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -780 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 520 -720 0 0 {name=l68 lab=monitor1}
C {lab_pin.sym} 480 -750 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} 520 -750 0 0 {name=l70 lab=vdda}
T {monitor copy of the leak stack} 560 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -650 0 0 {name=M8L W=2.3 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -680 0 0 {name=l71 lab=monitor1}
C {lab_pin.sym} 520 -620 0 0 {name=l72 lab=itau_mon}
C {lab_pin.sym} 480 -650 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 520 -650 0 0 {name=l74 lab=vdda}
T {monitor stack, lower} 560 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -700 0 0 {name=C1 model=cap_mim_m3_1 W=7.35 L=7.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -730 0 0 {name=l75 lab=vsyn}
C {lab_pin.sym} 1300 -670 0 0 {name=l76 lab=vdda}
T {fixed part of the ladder with the gates and wiring, sized on the extracted cell so that tau at code 4 sits 8% inside both ends of its window} 1360 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=M10 W=0.42 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -730 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 920 -670 0 0 {name=l78 lab=vsyn}
C {lab_pin.sym} 880 -700 0 0 {name=l79 lab=pd_b}
C {lab_pin.sym} 920 -700 0 0 {name=l80 lab=vdda}
T {power-down pin, long so its off current stays under I_tau/10} 960 -710 0 0 0.2 0.2 {}
T {TRIM SEGMENTS} 0 -1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -1150 0 0 {name=S0 model=cap_mim_m3_1 W=4.16 L=4.16 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -1180 0 0 {name=lS0t lab=vsyn}
C {lab_pin.sym} -300 -1120 0 0 {name=lS0b lab=segment0}
T {S0, 0.061 of the code-4 total, the smallest step of the ladder} -240 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -1050 0 0 {name=MS0 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -1080 0 0 {name=lMS0s lab=vdda}
C {lab_pin.sym} -280 -1020 0 0 {name=lMS0d lab=segment0}
C {lab_pin.sym} -320 -1050 0 0 {name=lMS0g lab=trim0_b}
C {lab_pin.sym} -280 -1050 0 0 {name=lMS0b lab=vdda}
T {switch on the bottom plate with its full Vsg, since on vsyn its body effect left it nearly off at ss_cold. The code is set in power-down, so an open plate is left at vdda} -240 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1150 0 0 {name=S1 model=cap_mim_m3_1 W=6.01 L=6.01 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -1180 0 0 {name=lS1t lab=vsyn}
C {lab_pin.sym} 400 -1120 0 0 {name=lS1b lab=segment1}
T {S1, 0.128 of the code-4 total} 460 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1050 0 0 {name=MS1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1080 0 0 {name=lMS1s lab=vdda}
C {lab_pin.sym} 420 -1020 0 0 {name=lMS1d lab=segment1}
C {lab_pin.sym} 380 -1050 0 0 {name=lMS1g lab=trim1_b}
C {lab_pin.sym} 420 -1050 0 0 {name=lMS1b lab=vdda}
T {switch, as MS0} 460 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -1150 0 0 {name=S2 model=cap_mim_m3_1 W=8.67 L=8.67 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -1180 0 0 {name=lS2t lab=vsyn}
C {lab_pin.sym} 1100 -1120 0 0 {name=lS2b lab=segment2}
T {S2, 0.266 of the code-4 total, in at code 4 in place of part of C1} 1160 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1050 0 0 {name=MS2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1080 0 0 {name=lMS2s lab=vdda}
C {lab_pin.sym} 1120 -1020 0 0 {name=lMS2d lab=segment2}
C {lab_pin.sym} 1080 -1050 0 0 {name=lMS2g lab=trim2_b}
C {lab_pin.sym} 1120 -1050 0 0 {name=lMS2b lab=vdda}
T {switch, as MS0} 1160 -1060 0 0 0.2 0.2 {}
T {TAU MONITOR} 0 -1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -1450 0 0 {name=MMON W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -280 -1480 0 0 {name=lMMONs lab=vdda}
C {lab_pin.sym} -280 -1420 0 0 {name=lMMONd lab=isyn_mon}
C {lab_pin.sym} -320 -1450 0 0 {name=lMMONg lab=vsyn}
C {lab_pin.sym} -280 -1450 0 0 {name=lMMONb lab=vdda}
T {copy of M9 for isyn_mon. Open, its drain rises to vdda and it carries nothing} -240 -1460 0 0 0.2 0.2 {}
T {COUPLING TO THE TAIL} 0 -1920 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -1850 0 0 {name=MC0 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -1880 0 0 {name=lMC0t lab=coupling0}
C {lab_pin.sym} -280 -1820 0 0 {name=lMC0u lab=coupling0}
C {lab_pin.sym} -320 -1850 0 0 {name=lMC0g lab=vsyn}
C {lab_pin.sym} -280 -1850 0 0 {name=lMC0b lab=vssa}
T {coupling for S0, gate on vsyn, so the segment carries the tail-driven charge per farad that M5 puts on the fixed part. W in proportion to S0} -240 -1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -1750 0 0 {name=MT0 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -1780 0 0 {name=lMT0t lab=coupling0}
C {lab_pin.sym} -280 -1720 0 0 {name=lMT0u lab=tail}
C {lab_pin.sym} -320 -1750 0 0 {name=lMT0g lab=trim0_a}
C {lab_pin.sym} -280 -1750 0 0 {name=lMT0b lab=vssa}
T {ties MC0 to the tail while S0 is in. Minimum W, because it carries only the coupling charge} -240 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -1650 0 0 {name=MU0 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -1680 0 0 {name=lMU0t lab=vdda}
C {lab_pin.sym} -280 -1620 0 0 {name=lMU0u lab=coupling0}
C {lab_pin.sym} -320 -1650 0 0 {name=lMU0g lab=trim0_a}
C {lab_pin.sym} -280 -1650 0 0 {name=lMU0b lab=vdda}
T {holds MC0 off at vdda while S0 is out. Left floating, the node forward-biased its junction at each pulse and moved tau by 2.5% with the code history} -240 -1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -1550 0 0 {name=MTP0 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -1580 0 0 {name=lMTP0t lab=tail}
C {lab_pin.sym} -280 -1520 0 0 {name=lMTP0u lab=coupling0}
C {lab_pin.sym} -320 -1550 0 0 {name=lMTP0g lab=trim0_b}
C {lab_pin.sym} -280 -1550 0 0 {name=lMTP0b lab=vdda}
T {pFET half of the tail switch. From rest the tail sits near 1.35 V, which MT0 alone cannot pass, and the node then kept a level that depended on the code history} -240 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1850 0 0 {name=MC1 W=0.80 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1880 0 0 {name=lMC1t lab=coupling1}
C {lab_pin.sym} 420 -1820 0 0 {name=lMC1u lab=coupling1}
C {lab_pin.sym} 380 -1850 0 0 {name=lMC1g lab=vsyn}
C {lab_pin.sym} 420 -1850 0 0 {name=lMC1b lab=vssa}
T {coupling for S1, W in proportion to S1} 460 -1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1750 0 0 {name=MT1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1780 0 0 {name=lMT1t lab=coupling1}
C {lab_pin.sym} 420 -1720 0 0 {name=lMT1u lab=tail}
C {lab_pin.sym} 380 -1750 0 0 {name=lMT1g lab=trim1_a}
C {lab_pin.sym} 420 -1750 0 0 {name=lMT1b lab=vssa}
T {tail switch, as MT0} 460 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1650 0 0 {name=MU1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1680 0 0 {name=lMU1t lab=vdda}
C {lab_pin.sym} 420 -1620 0 0 {name=lMU1u lab=coupling1}
C {lab_pin.sym} 380 -1650 0 0 {name=lMU1g lab=trim1_a}
C {lab_pin.sym} 420 -1650 0 0 {name=lMU1b lab=vdda}
T {pull-up, as MU0} 460 -1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1550 0 0 {name=MTP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1580 0 0 {name=lMTP1t lab=tail}
C {lab_pin.sym} 420 -1520 0 0 {name=lMTP1u lab=coupling1}
C {lab_pin.sym} 380 -1550 0 0 {name=lMTP1g lab=trim1_b}
C {lab_pin.sym} 420 -1550 0 0 {name=lMTP1b lab=vdda}
T {pFET half, as MTP0} 460 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1850 0 0 {name=MC2 W=1.63 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1880 0 0 {name=lMC2t lab=coupling2}
C {lab_pin.sym} 1120 -1820 0 0 {name=lMC2u lab=coupling2}
C {lab_pin.sym} 1080 -1850 0 0 {name=lMC2g lab=vsyn}
C {lab_pin.sym} 1120 -1850 0 0 {name=lMC2b lab=vssa}
T {coupling for S2, W in proportion to S2} 1160 -1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1750 0 0 {name=MT2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1780 0 0 {name=lMT2t lab=coupling2}
C {lab_pin.sym} 1120 -1720 0 0 {name=lMT2u lab=tail}
C {lab_pin.sym} 1080 -1750 0 0 {name=lMT2g lab=trim2_a}
C {lab_pin.sym} 1120 -1750 0 0 {name=lMT2b lab=vssa}
T {tail switch, as MT0} 1160 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1650 0 0 {name=MU2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1680 0 0 {name=lMU2t lab=vdda}
C {lab_pin.sym} 1120 -1620 0 0 {name=lMU2u lab=coupling2}
C {lab_pin.sym} 1080 -1650 0 0 {name=lMU2g lab=trim2_a}
C {lab_pin.sym} 1120 -1650 0 0 {name=lMU2b lab=vdda}
T {pull-up, as MU0} 1160 -1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1550 0 0 {name=MTP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1580 0 0 {name=lMTP2t lab=tail}
C {lab_pin.sym} 1120 -1520 0 0 {name=lMTP2u lab=coupling2}
C {lab_pin.sym} 1080 -1550 0 0 {name=lMTP2g lab=trim2_b}
C {lab_pin.sym} 1120 -1550 0 0 {name=lMTP2b lab=vdda}
T {pFET half, as MTP0} 1160 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1450 0 0 {name=CMON model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -1480 0 0 {name=lCMONt lab=isyn_mon}
C {lab_pin.sym} 400 -1420 0 0 {name=lCMONb lab=vdda}
T {holds an open isyn_mon near vdda, so that the monitor gate charge does not follow the pulse history. An ammeter overrides it} 460 -1460 0 0 0.2 0.2 {}
T {REST CLAMP} 0 -2320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -2250 0 0 {name=MCL W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -2280 0 0 {name=lMCLt lab=vsyn}
C {lab_pin.sym} -280 -2220 0 0 {name=lMCLu lab=clamp}
C {lab_pin.sym} -320 -2250 0 0 {name=lMCLg lab=vg}
C {lab_pin.sym} -280 -2250 0 0 {name=lMCLb lab=vdda}
T {holds vsyn at rest about |Vt| above vg, so the leak stack never collapses and the first pulse does not kick vbp. L=1 left too little Vds on the lower leak device at tt and ss_cold} -240 -2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -2150 0 0 {name=MCP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -2180 0 0 {name=lMCPt lab=clamp}
C {lab_pin.sym} -280 -2120 0 0 {name=lMCPu lab=vssa}
C {lab_pin.sym} -320 -2150 0 0 {name=lMCPg lab=pd_b}
C {lab_pin.sym} -280 -2150 0 0 {name=lMCPb lab=vssa}
T {cuts the clamp in power-down, when M10 pins vsyn to vdda} -240 -2160 0 0 0.2 0.2 {}
