v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vssa}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=pd_a}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=pd_b}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vbp}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vbn}
C {opin.sym} -600 -160 0 0 {name=p7 lab=bias_ok}
C {opin.sym} -600 -120 0 0 {name=p8 lab=bias_ok_n}
T {CORE} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 20 -370 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} -20 -400 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 20 -400 0 0 {name=l12 lab=vdda}
T {unit pFET, diode on vbp, 40 um2 for matching} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 20 -170 0 0 {name=l14 lab=vssa}
C {lab_pin.sym} -20 -200 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 20 -200 0 0 {name=l16 lab=vssa}
T {1:1 mirror of M3, 16 um2 for matching} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MK1 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l17 lab=ksource}
C {lab_pin.sym} 420 -370 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 380 -400 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 420 -400 0 0 {name=l20 lab=ksource}
T {K = 8 unit copies, body on own source so kappa cancels} 460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MK2 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l21 lab=ksource}
C {lab_pin.sym} 620 -370 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 580 -400 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 620 -400 0 0 {name=l24 lab=ksource}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MK3 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l25 lab=ksource}
C {lab_pin.sym} 820 -370 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 780 -400 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 820 -400 0 0 {name=l28 lab=ksource}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MK4 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l29 lab=ksource}
C {lab_pin.sym} 1020 -370 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 980 -400 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 1020 -400 0 0 {name=l32 lab=ksource}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MK5 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l33 lab=ksource}
C {lab_pin.sym} 1220 -370 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1180 -400 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} 1220 -400 0 0 {name=l36 lab=ksource}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MK6 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l37 lab=ksource}
C {lab_pin.sym} 1420 -370 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1380 -400 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 1420 -400 0 0 {name=l40 lab=ksource}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MK7 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l41 lab=ksource}
C {lab_pin.sym} 1620 -370 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1580 -400 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 1620 -400 0 0 {name=l44 lab=ksource}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MK8 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l45 lab=ksource}
C {lab_pin.sym} 1820 -370 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1780 -400 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 1820 -400 0 0 {name=l48 lab=ksource}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 420 -170 0 0 {name=l50 lab=vssa}
C {lab_pin.sym} 380 -200 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 420 -200 0 0 {name=l52 lab=vssa}
T {diode on vbn, 16 um2 for matching} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -700 0 0 {name=R1 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -730 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 400 -670 0 0 {name=l54 lab=rchain1}
C {lab_pin.sym} 380 -700 0 0 {name=l55 lab=vssa}
T {46 segments of 110 um, about 37 MOhm, sets I_ref. L carries xhigh_tc because ngspice drops the kit tempco} 440 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 -700 0 0 {name=R2 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -730 0 0 {name=l56 lab=rchain1}
C {lab_pin.sym} 560 -670 0 0 {name=l57 lab=rchain2}
C {lab_pin.sym} 540 -700 0 0 {name=l58 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 -700 0 0 {name=R3 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -730 0 0 {name=l59 lab=rchain2}
C {lab_pin.sym} 720 -670 0 0 {name=l60 lab=rchain3}
C {lab_pin.sym} 700 -700 0 0 {name=l61 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 -700 0 0 {name=R4 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -730 0 0 {name=l62 lab=rchain3}
C {lab_pin.sym} 880 -670 0 0 {name=l63 lab=rchain4}
C {lab_pin.sym} 860 -700 0 0 {name=l64 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 -700 0 0 {name=R5 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -730 0 0 {name=l65 lab=rchain4}
C {lab_pin.sym} 1040 -670 0 0 {name=l66 lab=rchain5}
C {lab_pin.sym} 1020 -700 0 0 {name=l67 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -700 0 0 {name=R6 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -730 0 0 {name=l68 lab=rchain5}
C {lab_pin.sym} 1200 -670 0 0 {name=l69 lab=rchain6}
C {lab_pin.sym} 1180 -700 0 0 {name=l70 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 -700 0 0 {name=R7 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 -730 0 0 {name=l71 lab=rchain6}
C {lab_pin.sym} 1360 -670 0 0 {name=l72 lab=rchain7}
C {lab_pin.sym} 1340 -700 0 0 {name=l73 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1520 -700 0 0 {name=R8 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 -730 0 0 {name=l74 lab=rchain7}
C {lab_pin.sym} 1520 -670 0 0 {name=l75 lab=rchain8}
C {lab_pin.sym} 1500 -700 0 0 {name=l76 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 -700 0 0 {name=R9 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -730 0 0 {name=l77 lab=rchain8}
C {lab_pin.sym} 1680 -670 0 0 {name=l78 lab=rchain9}
C {lab_pin.sym} 1660 -700 0 0 {name=l79 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1840 -700 0 0 {name=R10 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1840 -730 0 0 {name=l80 lab=rchain9}
C {lab_pin.sym} 1840 -670 0 0 {name=l81 lab=rchain10}
C {lab_pin.sym} 1820 -700 0 0 {name=l82 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 -700 0 0 {name=R11 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -730 0 0 {name=l83 lab=rchain10}
C {lab_pin.sym} 2000 -670 0 0 {name=l84 lab=rchain11}
C {lab_pin.sym} 1980 -700 0 0 {name=l85 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2160 -700 0 0 {name=R12 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -730 0 0 {name=l86 lab=rchain11}
C {lab_pin.sym} 2160 -670 0 0 {name=l87 lab=rchain12}
C {lab_pin.sym} 2140 -700 0 0 {name=l88 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2320 -700 0 0 {name=R13 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -730 0 0 {name=l89 lab=rchain12}
C {lab_pin.sym} 2320 -670 0 0 {name=l90 lab=rchain13}
C {lab_pin.sym} 2300 -700 0 0 {name=l91 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2480 -700 0 0 {name=R14 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2480 -730 0 0 {name=l92 lab=rchain13}
C {lab_pin.sym} 2480 -670 0 0 {name=l93 lab=rchain14}
C {lab_pin.sym} 2460 -700 0 0 {name=l94 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2640 -700 0 0 {name=R15 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2640 -730 0 0 {name=l95 lab=rchain14}
C {lab_pin.sym} 2640 -670 0 0 {name=l96 lab=rchain15}
C {lab_pin.sym} 2620 -700 0 0 {name=l97 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 -700 0 0 {name=R16 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -730 0 0 {name=l98 lab=rchain15}
C {lab_pin.sym} 2800 -670 0 0 {name=l99 lab=rchain16}
C {lab_pin.sym} 2780 -700 0 0 {name=l100 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2960 -700 0 0 {name=R17 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2960 -730 0 0 {name=l101 lab=rchain16}
C {lab_pin.sym} 2960 -670 0 0 {name=l102 lab=rchain17}
C {lab_pin.sym} 2940 -700 0 0 {name=l103 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3120 -700 0 0 {name=R18 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3120 -730 0 0 {name=l104 lab=rchain17}
C {lab_pin.sym} 3120 -670 0 0 {name=l105 lab=rchain18}
C {lab_pin.sym} 3100 -700 0 0 {name=l106 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3280 -700 0 0 {name=R19 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3280 -730 0 0 {name=l107 lab=rchain18}
C {lab_pin.sym} 3280 -670 0 0 {name=l108 lab=rchain19}
C {lab_pin.sym} 3260 -700 0 0 {name=l109 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3440 -700 0 0 {name=R20 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3440 -730 0 0 {name=l110 lab=rchain19}
C {lab_pin.sym} 3440 -670 0 0 {name=l111 lab=rchain20}
C {lab_pin.sym} 3420 -700 0 0 {name=l112 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3600 -700 0 0 {name=R21 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -730 0 0 {name=l113 lab=rchain20}
C {lab_pin.sym} 3600 -670 0 0 {name=l114 lab=rchain21}
C {lab_pin.sym} 3580 -700 0 0 {name=l115 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3760 -700 0 0 {name=R22 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3760 -730 0 0 {name=l116 lab=rchain21}
C {lab_pin.sym} 3760 -670 0 0 {name=l117 lab=rchain22}
C {lab_pin.sym} 3740 -700 0 0 {name=l118 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3920 -700 0 0 {name=R23 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3920 -730 0 0 {name=l119 lab=rchain22}
C {lab_pin.sym} 3920 -670 0 0 {name=l120 lab=rchain23}
C {lab_pin.sym} 3900 -700 0 0 {name=l121 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4080 -700 0 0 {name=R24 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4080 -730 0 0 {name=l122 lab=rchain23}
C {lab_pin.sym} 4080 -670 0 0 {name=l123 lab=rchain24}
C {lab_pin.sym} 4060 -700 0 0 {name=l124 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4240 -700 0 0 {name=R25 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4240 -730 0 0 {name=l125 lab=rchain24}
C {lab_pin.sym} 4240 -670 0 0 {name=l126 lab=rchain25}
C {lab_pin.sym} 4220 -700 0 0 {name=l127 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4400 -700 0 0 {name=R26 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -730 0 0 {name=l128 lab=rchain25}
C {lab_pin.sym} 4400 -670 0 0 {name=l129 lab=rchain26}
C {lab_pin.sym} 4380 -700 0 0 {name=l130 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4560 -700 0 0 {name=R27 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4560 -730 0 0 {name=l131 lab=rchain26}
C {lab_pin.sym} 4560 -670 0 0 {name=l132 lab=rchain27}
C {lab_pin.sym} 4540 -700 0 0 {name=l133 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4720 -700 0 0 {name=R28 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4720 -730 0 0 {name=l134 lab=rchain27}
C {lab_pin.sym} 4720 -670 0 0 {name=l135 lab=rchain28}
C {lab_pin.sym} 4700 -700 0 0 {name=l136 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4880 -700 0 0 {name=R29 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4880 -730 0 0 {name=l137 lab=rchain28}
C {lab_pin.sym} 4880 -670 0 0 {name=l138 lab=rchain29}
C {lab_pin.sym} 4860 -700 0 0 {name=l139 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5040 -700 0 0 {name=R30 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5040 -730 0 0 {name=l140 lab=rchain29}
C {lab_pin.sym} 5040 -670 0 0 {name=l141 lab=rchain30}
C {lab_pin.sym} 5020 -700 0 0 {name=l142 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5200 -700 0 0 {name=R31 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5200 -730 0 0 {name=l143 lab=rchain30}
C {lab_pin.sym} 5200 -670 0 0 {name=l144 lab=rchain31}
C {lab_pin.sym} 5180 -700 0 0 {name=l145 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5360 -700 0 0 {name=R32 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5360 -730 0 0 {name=l146 lab=rchain31}
C {lab_pin.sym} 5360 -670 0 0 {name=l147 lab=rchain32}
C {lab_pin.sym} 5340 -700 0 0 {name=l148 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5520 -700 0 0 {name=R33 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5520 -730 0 0 {name=l149 lab=rchain32}
C {lab_pin.sym} 5520 -670 0 0 {name=l150 lab=rchain33}
C {lab_pin.sym} 5500 -700 0 0 {name=l151 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5680 -700 0 0 {name=R34 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5680 -730 0 0 {name=l152 lab=rchain33}
C {lab_pin.sym} 5680 -670 0 0 {name=l153 lab=rchain34}
C {lab_pin.sym} 5660 -700 0 0 {name=l154 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5840 -700 0 0 {name=R35 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5840 -730 0 0 {name=l155 lab=rchain34}
C {lab_pin.sym} 5840 -670 0 0 {name=l156 lab=rchain35}
C {lab_pin.sym} 5820 -700 0 0 {name=l157 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6000 -700 0 0 {name=R36 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6000 -730 0 0 {name=l158 lab=rchain35}
C {lab_pin.sym} 6000 -670 0 0 {name=l159 lab=rchain36}
C {lab_pin.sym} 5980 -700 0 0 {name=l160 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6160 -700 0 0 {name=R37 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6160 -730 0 0 {name=l161 lab=rchain36}
C {lab_pin.sym} 6160 -670 0 0 {name=l162 lab=rchain37}
C {lab_pin.sym} 6140 -700 0 0 {name=l163 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6320 -700 0 0 {name=R38 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6320 -730 0 0 {name=l164 lab=rchain37}
C {lab_pin.sym} 6320 -670 0 0 {name=l165 lab=rchain38}
C {lab_pin.sym} 6300 -700 0 0 {name=l166 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6480 -700 0 0 {name=R39 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6480 -730 0 0 {name=l167 lab=rchain38}
C {lab_pin.sym} 6480 -670 0 0 {name=l168 lab=rchain39}
C {lab_pin.sym} 6460 -700 0 0 {name=l169 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6640 -700 0 0 {name=R40 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6640 -730 0 0 {name=l170 lab=rchain39}
C {lab_pin.sym} 6640 -670 0 0 {name=l171 lab=rchain40}
C {lab_pin.sym} 6620 -700 0 0 {name=l172 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6800 -700 0 0 {name=R41 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6800 -730 0 0 {name=l173 lab=rchain40}
C {lab_pin.sym} 6800 -670 0 0 {name=l174 lab=rchain41}
C {lab_pin.sym} 6780 -700 0 0 {name=l175 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6960 -700 0 0 {name=R42 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6960 -730 0 0 {name=l176 lab=rchain41}
C {lab_pin.sym} 6960 -670 0 0 {name=l177 lab=rchain42}
C {lab_pin.sym} 6940 -700 0 0 {name=l178 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 7120 -700 0 0 {name=R43 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 7120 -730 0 0 {name=l179 lab=rchain42}
C {lab_pin.sym} 7120 -670 0 0 {name=l180 lab=rchain43}
C {lab_pin.sym} 7100 -700 0 0 {name=l181 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 7280 -700 0 0 {name=R44 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 7280 -730 0 0 {name=l182 lab=rchain43}
C {lab_pin.sym} 7280 -670 0 0 {name=l183 lab=rchain44}
C {lab_pin.sym} 7260 -700 0 0 {name=l184 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 7440 -700 0 0 {name=R45 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 7440 -730 0 0 {name=l185 lab=rchain44}
C {lab_pin.sym} 7440 -670 0 0 {name=l186 lab=rchain45}
C {lab_pin.sym} 7420 -700 0 0 {name=l187 lab=vssa}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 7600 -700 0 0 {name=R46 L='110*xhigh_tc' model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 7600 -730 0 0 {name=l188 lab=rchain45}
C {lab_pin.sym} 7600 -670 0 0 {name=l189 lab=ksource}
C {lab_pin.sym} 7580 -700 0 0 {name=l190 lab=vssa}
T {POWER-DOWN} 0 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPD1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l191 lab=vdda}
C {lab_pin.sym} 20 230 0 0 {name=l192 lab=vbp}
C {lab_pin.sym} -20 200 0 0 {name=l193 lab=pd_b}
C {lab_pin.sym} 20 200 0 0 {name=l194 lab=vdda}
T {L = 2 keeps its off leakage onto vbp in the pA range} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MPD2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l195 lab=vbn}
C {lab_pin.sym} 420 230 0 0 {name=l196 lab=vssa}
C {lab_pin.sym} 380 200 0 0 {name=l197 lab=pd_a}
C {lab_pin.sym} 420 200 0 0 {name=l198 lab=vssa}
T {L = 2 keeps its off leakage from vbn in the pA range} 460 190 0 0 0.2 0.2 {}
T {START-UP} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l199 lab=start}
C {lab_pin.sym} 0 630 0 0 {name=l200 lab=vdda}
T {about 58 fF to vdda, holds start high during the supply ramp} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MS1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l201 lab=vdda}
C {lab_pin.sym} 420 630 0 0 {name=l202 lab=start}
C {lab_pin.sym} 380 600 0 0 {name=l203 lab=pd_b}
C {lab_pin.sym} 420 600 0 0 {name=l204 lab=vdda}
T {L = 2, presets start high in power-down} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MS2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l205 lab=vbp}
C {lab_pin.sym} 820 630 0 0 {name=l206 lab=kick}
C {lab_pin.sym} 780 600 0 0 {name=l207 lab=start}
C {lab_pin.sym} 820 600 0 0 {name=l208 lab=vssa}
T {pulls vbp down with a few uA, a hard kick} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l209 lab=kick}
C {lab_pin.sym} 820 830 0 0 {name=l210 lab=vssa}
C {lab_pin.sym} 780 800 0 0 {name=l211 lab=pd_b}
C {lab_pin.sym} 820 800 0 0 {name=l212 lab=vssa}
T {open in power-down, so nothing fights MPD1} 860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MS4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l213 lab=start}
C {lab_pin.sym} 1220 630 0 0 {name=l214 lab=start_mid}
C {lab_pin.sym} 1180 600 0 0 {name=l215 lab=vbn}
C {lab_pin.sym} 1220 600 0 0 {name=l216 lab=vssa}
T {copy of vbn; with MS7 ends the kick once both halves of the loop conduct} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MS7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l303 lab=start_mid}
C {lab_pin.sym} 1620 630 0 0 {name=l304 lab=vssa}
C {lab_pin.sym} 1580 600 0 0 {name=l305 lab=sense}
C {lab_pin.sym} 1620 600 0 0 {name=l306 lab=vssa}
T {wide, so that MS4 sets the current; L = 2 keeps it off at ff 70 C with sense at zero} 1660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MS5 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l287 lab=vdda}
C {lab_pin.sym} 1220 830 0 0 {name=l288 lab=sense}
C {lab_pin.sym} 1180 800 0 0 {name=l289 lab=vbp}
C {lab_pin.sym} 1220 800 0 0 {name=l290 lab=vdda}
T {senses the pFET side, which is off in the stalled state; about I_ref/8} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MS6 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l291 lab=sense}
C {lab_pin.sym} 1620 830 0 0 {name=l292 lab=vssa}
C {lab_pin.sym} 1580 800 0 0 {name=l293 lab=sense}
C {lab_pin.sym} 1620 800 0 0 {name=l294 lab=vssa}
T {diode for MS7} 1660 790 0 0 0.2 0.2 {}
T {READY} 0 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MR1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l295 lab=vdda}
C {lab_pin.sym} 20 1230 0 0 {name=l296 lab=delay}
C {lab_pin.sym} -20 1200 0 0 {name=l297 lab=vbp}
C {lab_pin.sym} 20 1200 0 0 {name=l298 lab=vdda}
T {about I_ref/8 in simulation, narrow bin, sets the delay} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l299 lab=delay}
C {lab_pin.sym} 400 1230 0 0 {name=l300 lab=vssa}
T {about 58 fF, about 100 us at I_ref/8} 440 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MR2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l301 lab=delay}
C {lab_pin.sym} 820 1230 0 0 {name=l302 lab=vssa}
C {lab_pin.sym} 780 1200 0 0 {name=l225 lab=start}
C {lab_pin.sym} 820 1200 0 0 {name=l226 lab=vssa}
T {clears delay during the kick} 860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MR3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l227 lab=delay}
C {lab_pin.sym} 1220 1230 0 0 {name=l228 lab=vssa}
C {lab_pin.sym} 1180 1200 0 0 {name=l229 lab=pd_a}
C {lab_pin.sym} 1220 1200 0 0 {name=l230 lab=vssa}
T {clears delay in power-down} 1260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MI1 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l231 lab=vdda}
C {lab_pin.sym} 20 1530 0 0 {name=l232 lab=inv1_top}
C {lab_pin.sym} -20 1500 0 0 {name=l233 lab=vbp}
C {lab_pin.sym} 20 1500 0 0 {name=l234 lab=vdda}
T {starving source, about I_ref/2 in simulation} 60 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MI2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l235 lab=inv1_top}
C {lab_pin.sym} 20 1730 0 0 {name=l236 lab=bias_ok_n}
C {lab_pin.sym} -20 1700 0 0 {name=l237 lab=delay}
C {lab_pin.sym} 20 1700 0 0 {name=l238 lab=vdda}
T {minimum switch, current set by MI1} 60 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MI3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l239 lab=bias_ok_n}
C {lab_pin.sym} 20 1930 0 0 {name=l240 lab=inv1_bottom}
C {lab_pin.sym} -20 1900 0 0 {name=l241 lab=delay}
C {lab_pin.sym} 20 1900 0 0 {name=l242 lab=vssa}
T {minimum switch, current set by MI4} 60 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MI4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l243 lab=inv1_bottom}
C {lab_pin.sym} 20 2130 0 0 {name=l244 lab=vssa}
C {lab_pin.sym} -20 2100 0 0 {name=l245 lab=vbn}
C {lab_pin.sym} 20 2100 0 0 {name=l246 lab=vssa}
T {starving sink on vbn, slow edges without crowbar current} 60 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MI5 L=5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l247 lab=vdda}
C {lab_pin.sym} 420 1530 0 0 {name=l248 lab=inv2_top}
C {lab_pin.sym} 380 1500 0 0 {name=l249 lab=vbp}
C {lab_pin.sym} 420 1500 0 0 {name=l250 lab=vdda}
T {starving source, about I_ref/2 in simulation} 460 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1700 0 0 {name=MI6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l251 lab=inv2_top}
C {lab_pin.sym} 420 1730 0 0 {name=l252 lab=bias_ok}
C {lab_pin.sym} 380 1700 0 0 {name=l253 lab=bias_ok_n}
C {lab_pin.sym} 420 1700 0 0 {name=l254 lab=vdda}
T {minimum switch, current set by MI5} 460 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=MI7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=l255 lab=bias_ok}
C {lab_pin.sym} 420 1930 0 0 {name=l256 lab=inv2_bottom}
C {lab_pin.sym} 380 1900 0 0 {name=l257 lab=bias_ok_n}
C {lab_pin.sym} 420 1900 0 0 {name=l258 lab=vssa}
T {minimum switch, current set by MI8} 460 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MI8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l259 lab=inv2_bottom}
C {lab_pin.sym} 420 2130 0 0 {name=l260 lab=vssa}
C {lab_pin.sym} 380 2100 0 0 {name=l261 lab=vbn}
C {lab_pin.sym} 420 2100 0 0 {name=l262 lab=vssa}
T {starving sink on vbn, slow edges without crowbar current} 460 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1700 0 0 {name=MI9 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=l263 lab=vdda}
C {lab_pin.sym} 820 1730 0 0 {name=l264 lab=bias_ok_n}
C {lab_pin.sym} 780 1700 0 0 {name=l265 lab=pd_b}
C {lab_pin.sym} 820 1700 0 0 {name=l266 lab=vdda}
T {holds bias_ok_n high while the inverters starve} 860 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=MI10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l267 lab=bias_ok}
C {lab_pin.sym} 1220 1730 0 0 {name=l268 lab=vssa}
C {lab_pin.sym} 1180 1700 0 0 {name=l269 lab=start}
C {lab_pin.sym} 1220 1700 0 0 {name=l270 lab=vssa}
T {holds bias_ok low until the kick ends} 1260 1690 0 0 0.2 0.2 {}
T {POWER-ON HOLD} 2000 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=C11 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l307 lab=rise}
C {lab_pin.sym} 2000 1230 0 0 {name=l308 lab=vdda}
T {about 1 pF; couples the supply ramp onto rise} 2040 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MH1 L=19.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l309 lab=rise}
C {lab_pin.sym} 2420 1230 0 0 {name=l310 lab=rise_mid}
C {lab_pin.sym} 2380 1200 0 0 {name=l311 lab=vbn}
C {lab_pin.sym} 2420 1200 0 0 {name=l312 lab=vssa}
T {three in series, about 50 pA at tt, so rise follows any ramp faster than about 50 V/s} 2460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=MH2 L=19.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 0 {name=l313 lab=rise_mid}
C {lab_pin.sym} 2420 1430 0 0 {name=l314 lab=rise_low}
C {lab_pin.sym} 2380 1400 0 0 {name=l315 lab=vbn}
C {lab_pin.sym} 2420 1400 0 0 {name=l316 lab=vssa}
T {the W = 0.42 L = 20 bin fails its parameter check at ss} 2460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=MH5 L=19.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l327 lab=rise_low}
C {lab_pin.sym} 2420 1630 0 0 {name=l328 lab=vssa}
C {lab_pin.sym} 2380 1600 0 0 {name=l329 lab=vbn}
C {lab_pin.sym} 2420 1600 0 0 {name=l330 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MH3 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l317 lab=rise}
C {lab_pin.sym} 2820 1230 0 0 {name=l318 lab=vssa}
C {lab_pin.sym} 2780 1200 0 0 {name=l319 lab=rise}
C {lab_pin.sym} 2820 1200 0 0 {name=l320 lab=vssa}
T {clamp; long, so rise sits high enough for MH4 to win during a ramp and must fall further to let go} 2860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1400 0 0 {name=MH4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 0 {name=l321 lab=delay}
C {lab_pin.sym} 2820 1430 0 0 {name=l322 lab=hold_low}
C {lab_pin.sym} 2780 1400 0 0 {name=l323 lab=rise}
C {lab_pin.sym} 2820 1400 0 0 {name=l324 lab=vssa}
T {about 30 times MH3, holds delay low against MR1 while the supply rises} 2860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=MH6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 0 {name=l331 lab=hold_low}
C {lab_pin.sym} 2820 1630 0 0 {name=l332 lab=vssa}
C {lab_pin.sym} 2780 1600 0 0 {name=l333 lab=bias_ok_n}
C {lab_pin.sym} 2820 1600 0 0 {name=l334 lab=vssa}
T {disarms the hold once bias_ok is up, so a supply step in operation cannot reset the channel} 2860 1590 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 2340 0 0 0.2 0.2 {}
C {capa.sym} 0 2500 0 0 {name=C3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2470 0 0 {name=l271 lab=vbp}
C {lab_pin.sym} 0 2530 0 0 {name=l272 lab=vdda}
C {capa.sym} 200 2500 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2470 0 0 {name=l273 lab=vbn}
C {lab_pin.sym} 200 2530 0 0 {name=l274 lab=vssa}
C {capa.sym} 400 2500 0 0 {name=C5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 2470 0 0 {name=l275 lab=ksource}
C {lab_pin.sym} 400 2530 0 0 {name=l276 lab=vssa}
C {capa.sym} 600 2500 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2470 0 0 {name=l277 lab=start}
C {lab_pin.sym} 600 2530 0 0 {name=l278 lab=vssa}
C {capa.sym} 800 2500 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 2470 0 0 {name=l279 lab=delay}
C {lab_pin.sym} 800 2530 0 0 {name=l280 lab=vssa}
C {capa.sym} 1000 2500 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 2470 0 0 {name=l281 lab=bias_ok}
C {lab_pin.sym} 1000 2530 0 0 {name=l282 lab=vssa}
C {capa.sym} 1200 2500 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 2470 0 0 {name=l283 lab=bias_ok_n}
C {lab_pin.sym} 1200 2530 0 0 {name=l284 lab=vssa}
C {capa.sym} 1400 2500 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 2470 0 0 {name=l285 lab=sense}
C {lab_pin.sym} 1400 2530 0 0 {name=l286 lab=vssa}
C {capa.sym} 1600 2500 0 0 {name=C12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 2470 0 0 {name=l325 lab=rise}
C {lab_pin.sym} 1600 2530 0 0 {name=l326 lab=vssa}
