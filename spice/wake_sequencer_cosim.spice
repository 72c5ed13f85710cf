.subckt wake_sequencer_cosim vccd vssd clk pd rst_mem mask

* INPUT BRIDGES
* Icarus misses an edge that arrives before its processes start, so a pd that is high at the
* operating point would never set the flip-flops. pd is held low in the bridge for the first
* 10 ns to give the asynchronous set a rising edge.
vstart start vssd pwl(0 0 5n 0 10n 1)
bpd_start pd_started vssd v = v(pd, vssd) * v(start, vssd)

* One threshold at half of vccd with no dead band, because an unknown level would reach Icarus as x and the
* 0-x-1 steps of one clock edge would count as two rising edges.
ainput_bridge [clk pd_started] [clk_d pd_d] sequencer_input
.model sequencer_input adc_bridge (in_low={0.5 * vdd_dig} in_high={0.5 * vdd_dig} rise_delay=1n fall_delay=1n)

* SEQUENCER
asequencer [clk_d pd_d] [rst_mem_d mask_d] sequencer_rtl
.model sequencer_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"])

* OUTPUT BRIDGES
* An unknown output drives high, the safe state, because the flip-flops hold no value until
* pd has been high once.
aoutput_bridge [rst_mem_d mask_d] [rst_mem_drive mask_drive] sequencer_output
.model sequencer_output dac_bridge (out_low=0 out_high={vdd_dig} out_undef={vdd_dig} t_rise=1n t_fall=1n)

* OUTPUT BUFFERS
xrst_mem_buffer rst_mem_drive vssd vssd vccd vccd rst_mem sky130_fd_sc_hd__buf_1
xmask_buffer mask_drive vssd vssd vccd vccd mask sky130_fd_sc_hd__buf_1

.ends wake_sequencer_cosim
