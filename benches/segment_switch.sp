Trim segment switch, off: drain capacitance and leakage for the step table

* Outside signoff, which runs only decks that hold a cell. Run it in a folder that holds a corner's
* header.spice from any signoff run of that corner: ngspice -b segment_switch.sp
.include header.spice

* gmin is lowered from 1e-12, which alone would pass 0.3 pA at 0.3 V, far over the junction.
.option gmin=1e-15

* SWITCH
* As MS0 to MS2: gate at vdda (segment out), source and body on vdda. The drain is the segment's
* bottom plate, held 0.3 V under vdda.
Vdda vdda 0 {vdd}
Vgate gate 0 {vdd}
Vplate plate 0 dc {vdd - 0.3} ac 1
Xswitch plate gate vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
op
let leakage = -i(vplate)
echo "leakage_a = $&leakage"
ac lin 1 1meg 1meg
let capacitance = imag(-i(vplate)) / (2 * pi * 1e6)
echo "capacitance_f = $&capacitance"
.endc
.end
