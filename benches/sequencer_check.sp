Wake-up sequencer in co-simulation, with level shifters at skewed supplies

.include $ROOT/spice/wake_sequencer_cosim.spice

* gmin is lowered from 1e-12 because it adds about 2 pA across every junction, which would
* hide the leakage of the shifters.
.option gmin=1e-15

* SUPPLIES
vvccd vccd 0 {vdd_dig}
vvssd vssd 0 0
vvssa vssa 0 0
vvdda vdda_source 0 {vdd}
vidd vdda_source vdda 0

* CLOCK AND POWER-DOWN
* The clock stops after 24 pulses, so pd at 780 us is asserted with no clock running.
vclk clk_source vssd pulse(0 {vdd_dig} 5u 10n 10n 15.2488u 30.5176u 24)
rclk clk_source clk 1k
cclk clk vssd 5f
vpd pd_source vssd pwl(0 {vdd_dig} 100u {vdd_dig} 100.01u 0 780u 0 780.01u {vdd_dig})
rpd pd_source pd 1k
cpd pd vssd 5f

* SEQUENCER AND SHIFTERS
xsequencer vccd vssd clk pd rst_mem mask wake_sequencer_cosim
xpd_shifter vccd vssd vdda vssa pd pd_a pd_a_b level_shifter
xrst_shifter vccd vssd vdda vssa rst_mem rst_a rst_a_b level_shifter
xmask_shifter vccd vssd vdda vssa mask mask_a mask_a_b level_shifter
cpd_load pd_a vssa 20f
crst_load rst_a vssa 20f
cmask_load mask_a vssa 20f

* SKEW, VCCD 1.62 V AND VDDA 1.98 V
vvccd_skew vccd_skew 0 1.62
vvdda_skew vdda_skew_source 0 1.98
vidd_skew vdda_skew_source vdda_skew 0
xrst_buffer_skew rst_mem vssd vssd vccd_skew vccd_skew rst_skew_in sky130_fd_sc_hd__buf_1
xmask_buffer_skew mask vssd vssd vccd_skew vccd_skew mask_skew_in sky130_fd_sc_hd__buf_1
xrst_shifter_skew vccd_skew vssd vdda_skew vssa rst_skew_in rst_skew rst_skew_b level_shifter
xmask_shifter_skew vccd_skew vssd vdda_skew vssa mask_skew_in mask_skew mask_skew_b level_shifter
crst_load_skew rst_skew vssa 20f
cmask_load_skew mask_skew vssa 20f

* REVERSE SKEW, VCCD 1.98 V AND VDDA 1.62 V
vvccd_reverse vccd_reverse 0 1.98
vvdda_reverse vdda_reverse_source 0 1.62
vidd_reverse vdda_reverse_source vdda_reverse 0
xrst_buffer_reverse rst_mem vssd vssd vccd_reverse vccd_reverse rst_reverse_in sky130_fd_sc_hd__buf_1
xmask_buffer_reverse mask vssd vssd vccd_reverse vccd_reverse mask_reverse_in sky130_fd_sc_hd__buf_1
xrst_shifter_reverse vccd_reverse vssd vdda_reverse vssa rst_reverse_in rst_reverse rst_reverse_b level_shifter
xmask_shifter_reverse vccd_reverse vssd vdda_reverse vssa mask_reverse_in mask_reverse mask_reverse_b level_shifter
crst_load_reverse rst_reverse vssa 20f
cmask_load_reverse mask_reverse vssa 20f

* POWER-UP
* vdda ramps in 2 us and in 800 us with vccd off, and out must come up high. With vccd up
* and in low, out follows in.
vvccd_off vccd_off 0 0
vvdda_fast vdda_fast 0 pwl(0 0 10u 0 12u {vdd})
vvdda_slow vdda_slow 0 pwl(0 0 10u 0 810u {vdd})
xfast_shifter vccd_off vssd vdda_fast vssa vssd fast_out fast_out_b level_shifter
xslow_shifter vccd_off vssd vdda_slow vssa vssd slow_out slow_out_b level_shifter
xdriven_shifter vccd vssd vdda_fast vssa vssd driven_out driven_out_b level_shifter
cfast_load fast_out vssa 20f
cslow_load slow_out vssa 20f
cdriven_load driven_out vssa 20f

.csparam vdda_level={vdd}
.csparam vccd_level={vdd_dig}

.control
save rst_mem mask pd rst_a mask_a rst_skew rst_reverse fast_out fast_out_b slow_out slow_out_b driven_out
save vidd#branch vidd_skew#branch vidd_reverse#branch
tran 100n 850u

* WAKE-UP THROUGH THE SHIFTERS
let vccd_half = vccd_level / 2
let vdda_half = vdda_level / 2
let vdda_low_edge = vdda_level * 0.1
let vdda_high_edge = vdda_level * 0.9
meas tran release_time when v(pd)=$&vccd_half fall=1
meas tran rst_fall when v(rst_a)=$&vdda_half fall=1
meas tran mask_fall when v(mask_a)=$&vdda_half fall=1
let rst_fall_us = rst_fall * 1e6
let mask_fall_us = mask_fall * 1e6
let release_to_mask_us = (mask_fall - release_time) * 1e6
print rst_fall_us mask_fall_us release_to_mask_us

* SHIFTER EDGES
meas tran shifter_fall_delay trig v(rst_mem) val=$&vccd_half fall=1 targ v(rst_a) val=$&vdda_half fall=1
meas tran shifter_fall trig v(rst_a) val=$&vdda_high_edge fall=1 targ v(rst_a) val=$&vdda_low_edge fall=1
meas tran shifter_rise_delay trig v(rst_mem) val=$&vccd_half rise=1 from=700u targ v(rst_a) val=$&vdda_half rise=1 from=700u
meas tran shifter_rise trig v(rst_a) val=$&vdda_low_edge rise=1 from=700u targ v(rst_a) val=$&vdda_high_edge rise=1 from=700u
meas tran assert_delay trig v(pd) val=$&vccd_half rise=1 from=700u targ v(mask_a) val=$&vdda_half rise=1 from=700u
let shifter_fall_delay_ns = shifter_fall_delay * 1e9
let shifter_fall_ns = shifter_fall * 1e9
let shifter_rise_delay_ns = shifter_rise_delay * 1e9
let shifter_rise_ns = shifter_rise * 1e9
let assert_delay_ns = assert_delay * 1e9
print shifter_fall_delay_ns shifter_fall_ns shifter_rise_delay_ns shifter_rise_ns assert_delay_ns

* VDDA CURRENT PER SHIFTER IN BOTH STATES
meas tran idd_high avg vidd#branch from=40u to=90u
meas tran idd_low avg vidd#branch from=700u to=770u
meas tran idd_skew_high avg vidd_skew#branch from=40u to=90u
meas tran idd_skew_low avg vidd_skew#branch from=700u to=770u
meas tran idd_reverse_high avg vidd_reverse#branch from=40u to=90u
meas tran idd_reverse_low avg vidd_reverse#branch from=700u to=770u
let idd_high_pa = idd_high * 1e12 / 3
let idd_low_pa = idd_low * 1e12 / 3
let idd_skew_high_pa = idd_skew_high * 1e12 / 2
let idd_skew_low_pa = idd_skew_low * 1e12 / 2
let idd_reverse_high_pa = idd_reverse_high * 1e12 / 2
let idd_reverse_low_pa = idd_reverse_low * 1e12 / 2
print idd_high_pa idd_low_pa idd_skew_high_pa idd_skew_low_pa idd_reverse_high_pa idd_reverse_low_pa

* OUTPUT LEVELS
meas tran skew_high_v find v(rst_skew) at=80u
meas tran skew_low_v find v(rst_skew) at=760u
meas tran reverse_high_v find v(rst_reverse) at=80u
meas tran reverse_low_v find v(rst_reverse) at=760u
meas tran powerup_fast_v find v(fast_out) at=60u
meas tran powerup_fast_b_v find v(fast_out_b) at=60u
meas tran powerup_slow_v find v(slow_out) at=840u
meas tran powerup_slow_b_v find v(slow_out_b) at=840u
meas tran powerup_driven_v find v(driven_out) at=60u

* LEVELS AS SHARES OF VDDA
let skew_high_share = skew_high_v / 1.98
let skew_low_share = skew_low_v / 1.98
let reverse_high_share = reverse_high_v / 1.62
let reverse_low_share = reverse_low_v / 1.62
let powerup_fast_share = powerup_fast_v / vdda_level
let powerup_slow_share = powerup_slow_v / vdda_level
let powerup_driven_share = powerup_driven_v / vdda_level
print skew_high_share skew_low_share reverse_high_share reverse_low_share
print powerup_fast_share powerup_slow_share powerup_driven_share

* WORST CASES
let skew_level_error = max(max(1 - skew_high_share, skew_low_share), max(1 - reverse_high_share, reverse_low_share))
let idd_worst_pa = max(max(max(idd_high_pa, idd_low_pa), max(idd_skew_high_pa, idd_skew_low_pa)), max(idd_reverse_high_pa, idd_reverse_low_pa))
print skew_level_error idd_worst_pa
.endc
.end
