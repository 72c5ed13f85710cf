# Neuron channel macro: datasheet

The macro is one spiking neuron channel for a taxel of an event-based tactile sensor chip, in SKY130 at 1.8 V. Input address-events arrive as 1 us pulses on spike_in. A differential-pair integrator (DPI) synapse in weak inversion turns them into a current that rises by a fixed step at each event and decays with τ of about 100 us. A DPI membrane integrates that current less a leak, and a spike generator emits an output event on spike_out when the membrane current crosses a threshold. Each output event starts a refractory period of about 120 us and adds to an adaptation current that slows the next events, so the channel answers sustained input and settles under steady pressure. A beta-multiplier reference biases every block from one resistor, and a small SystemVerilog sequencer on the digital supply defines the wake-up after power-down.

```
                 vb_w  vb_g                      vb_th            mask
                  |     |                          |                |
 spike_in --> dpi_synapse --isyn--> dpi_membrane --vmem--> spike_generator --> spike_out
                  ^                    ^     ^                 |  spike
                  |            I_adapt |     | refr            v
                  |                    +---- dpi_adaptation <--+
                  |                           ^ vb_adw
   pd --> beta_reference -- vbp, vbn, bias_ok --> every block
                  |
              itau_mon     clk, pd --> wake_sequencer --> rst_mem, mask
                            pd, rst_mem, mask --> level_shifter (x3) --> vdda domain
```

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdda, vssa | supply | analog | 1.62 to 1.98 V |
| vccd, vssd | supply | digital | sequencer and level-shifter inputs, 1.62 to 1.98 V, may come up before or after vdda |
| spike_in | input | vdda | input events, 1 us pulses, any rate up to 20 kHz |
| spike_out | output | vdda | output events, pulses of about 15 us with edges under 1 ns, held low in power-down, while masked and until the reference is ready |
| pd | input | vccd | power-down, high active |
| clk | input | vccd | sequencer clock, 32.768 kHz |
| rst_mem, mask | internal | vccd | sequencer outputs into the channel |
| vb_w | bias | vssa | synaptic weight, gate of an nFET diode W=8 L=2 on vssa carrying I_w = 1.5 uA (flows only during an input pulse) |
| vb_g | bias | vdda | synaptic gain, gate of a pFET diode W=12 L=3.2 on vdda carrying I_g = 48 pA. The pin drives only gates, so one line can serve a column of channels |
| vb_th | bias | vdda | threshold, gate of a pFET diode W=8 L=5 on vdda carrying I_th = 0.3 nA |
| vb_adw | bias | vssa | adaptation weight, gate of an nFET diode W=4 L=4 on vssa carrying I_adw = 2.5 nA (0.5 nA is weak, 5 nA strong, 0 turns adaptation off) |
| itau_mon | output | vssa | drain of a copy of the synapse's leak current I_tau, for test. Tie to vssa through an ammeter or leave open |
| tau_trim[2:0] | input | vccd | static τ trim code from a register, 100 (code 4) untrimmed. Change it only while pd is high |
| isyn_mon | output | vssa | drain of a copy of the synapse's output device, for reading τ at test. Hold it at vssa through an ammeter or leave open |

Each bias pin expects a diode-connected transistor of the given type and rail, fed by the stated current from outside the macro's vdda. The currents scale the channel's behaviour as the DPI equations say: the charge per input event follows I_g·I_w/I_tau, and the output rate at a given input rate rises with I_g and I_w and falls with I_th.

## Operating conditions

| Parameter | Value |
|---|---|
| vdda, vccd | 1.62 to 1.98 V, independent |
| Temperature | 0 to 70 C |
| Input rate | 0.5 to 20 kHz, 1 us pulses |
| Load on spike_out | one sky130_fd_sc_hd__inv_1 input |
| vdda ramp at power-on | 100 us and 10 ms to full scale are shown. The power-on hold is sized to follow ramps faster than about 50 V/s at tt |

## Electrical characteristics

Figures from the run of `.ci/run` on a clean clone at commit ffd023b, except where a row names another run. "Extracted" means the synapse and the membrane from their capacitance-only extraction with the other blocks from their schematics. Input is 5 kHz and the trim code 4 unless stated.

| Parameter | tt | ss_cold | ff_hot | Netlist | Limit |
|---|---|---|---|---|---|
| Output rate, count in 10 ms after the mask | 1000 Hz | 900 Hz | 1100 Hz | extracted | 800 to 1200 Hz at tt, 500 to 2000 Hz |
| Output interval rate, first 10 ms after the mask | 1039 Hz | 969 Hz | 1169 Hz | extracted | |
| Output interval rate, 4 to 14 ms after the mask (model bench) | 932 Hz | 839 Hz | 1099 Hz | extracted | |
| Model against transistors, same span | 6.49% | 2.54% | 1.28% | model | at most 10% |
| Active analog power | 35.8 nW | 27.9 nW | 49.3 nW | extracted | below 40 nW at tt |
| Quiescent analog power, no input | 17.9 nW | | | extracted | 15 nW at tt (goal, not met) |
| Power-down current (vccd 1.62 and 1.98 V) | | | 0.34 nA | extracted | below 5 nA |
| vccd current of the macro, power-down and operation, codes 4 and 7 | | | 0.007 nA, 0.010 nA | extracted | at most 1 nA |
| Synaptic τ | 101.7 us | 124.7 us | 83.5 us | extracted | 70 to 140 us (75.6 to 129.6 us project row) |
| Synaptic τ, synapse alone | 98.3 us | 123.5 us | 78.5 us | extracted | |
| Charge per pulse at 5 kHz (model bench) | 0.286 pC | 0.360 pC | 0.207 pC | extracted | |
| Mean synaptic current, largest deviation from its line, 1 to 20 kHz | 5.5% | 4.4% | 4.7% | extracted | below 10% |
| Mean at 5 kHz over (I_g·I_w/I_tau)·Δt·ν | 1.02 | 0.99 | 1.00 | extracted | 0.8 to 1.25 |
| vb_g pin swing, 1 to 20 kHz | 0.41 mV | 0.33 mV | 0.53 mV | extracted | at most 1 mV |
| Membrane leak τ, membrane alone | 1319 us | 1759 us | 924 us | extracted | 0.8 to 2 ms |
| Refractory time (model bench) | 122 us | 149 us | 89 us | extracted | |
| Adaptation τ (model bench) | 1.68 ms | 2.25 ms | 1.19 ms | extracted | |
| Tenth over first interval, typical weight, 1 nA drive | 1.47 | 1.54 | 1.37 | extracted | at least 1.3 |
| Interval spread with the weight at zero | 0.22% | 0.62% | 0.18% | extracted | at most 5% |
| I_tau after a vdda ramp from zero (100 us, 10 ms) | 0.244, 0.242 nA | 0.191, 0.189 nA | 0.329, 0.326 nA | extracted | at least 0.15 nA |
| Output events from the start of a vdda ramp to 300 us after it (100 us, 10 ms) | 0, 0 | 0, 0 | 0, 0 | extracted | 0 |
| spike_out in power-down, share of vdda | 0.00004 | 0.00007 | 0.00002 | extracted | at most 0.1 |
| Reference overshoot after a load step | 0.02% | 0.07% | 0.04% | schematic | at most 10%, no ringing |
| vbp and vbn excursion over 10 ms after the mask | 0.60 mV | 0.67 mV | 0.53 mV | extracted | at most 1 mV |

Power at ff_hot is over 40 nW, which the specification sets only at tt.

The quiescent power at tt rose from 12.6 nW (run at commit 1558bc0) to 17.9 nW with the local bias lines. By their design currents, the copies that feed vbn_s, vbp_s, vbn_m and vbp_a draw about 2.7 nA (4.8 nW) of it.

### Output stage

spike_out comes from an unstarved inverter outside the spike generator's regenerative loop, so its edges are fast and neither state draws static current. The receiver is one sky130_fd_sc_hd__inv_1 on vccd, measured through a probe on its own supply pin.

| Parameter | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Pulse width at half vdda | 15.0 us | 17.6 us | 12.9 us | |
| Rise, 10 to 90% | 0.61 ns | 0.83 ns | 0.52 ns | at most 100 ns |
| Fall, 90 to 10% | 0.43 ns | 0.54 ns | 0.40 ns | at most 100 ns |
| Receiver's vccd energy per event | 0.003 pJ | 0.002 pJ | 0.013 pJ | at most 1 pJ |
| Receiver's static current, spike_out low and high | 0.0001, 0.0015 nA | 0.00002, 0.0003 nA | 0.010, 0.026 nA | |
| Internal spike to spike_out | 0.37 us | 0.35 us | 0.40 us | at most 1 us |

spike_out swings at vdda level. With vccd above vdda the receiver's pFET is not fully off while spike_out is high, and with vccd at 1.98 V and vdda at 1.62 V it draws about 84 nA at ff_hot (review case G5). The receiver's vccd must not exceed vdda by more than 0.1 V, or its first gate must run from vdda.


## τ trim

The synapse's integrating node has a fixed capacitance and three switched MIM segments. tau_trim[2:0] selects the segments that are in, so τ steps by about ×1.06 a code while the mean synaptic current and the charge per input pulse stay where they are. Each segment has its own coupling device to the synapse's tail, so that the charge that the input pair returns after each pulse stays in proportion to the node's capacitance at every code. Code 4 is the untrimmed setting, at which every figure of the electrical table is given.

The trim bits come from a register on vccd through level shifters with no static current. The register must reset to 100 (code 4), because a reset to 000 selects code 0 and cuts τ by about a quarter. The code may change only while pd is high. In power-down the synapse's node is pinned to vdda, so a segment switched out keeps its bottom plate at vdda.

### Trim procedure at test

We read τ from isyn_mon and choose one code at 27 C.

1. Hold isyn_mon at vssa through an ammeter. Raise I_th to about 30 nA, so that the membrane does not fire, and hold mask high.
2. Run one slot at code 4 whose pulse is not read. It brings the synapse's gain node to the level that the later pulses keep.
3. For each code in the order 4, 0, 1, 2, 3, 5, 6, 7, 4: assert pd for 20 us and load the code 10 us into it, release pd, wait 600 us and apply one input pulse. Slots are 1 ms long.
4. Fit τ to isyn_mon's decay from 80% to 20% of its peak above the current just before the pulse. The two readings of code 4 must agree within 0.1%.
5. Keep the code whose τ lies nearest 100 us, and restore I_th.

### Step table

τ at every code at 27 C with each corner's process and supply, from the trim search on the channel's pins (the run of `.ci/run` on a clean clone at commit ffd023b). The ratio is to code 4.

| Code | Segments in | tt τ | tt ratio | ss_cold τ | ss_cold ratio | ff_hot τ | ff_hot ratio |
|---|---|---|---|---|---|---|---|
| 0 | none | 71.3 us | 0.764 | 90.2 us | 0.746 | 55.1 us | 0.782 |
| 1 | S0 | 76.3 us | 0.818 | 97.4 us | 0.806 | 58.5 us | 0.830 |
| 2 | S1 | 82.1 us | 0.879 | 105.2 us | 0.871 | 62.5 us | 0.887 |
| 3 | S0, S1 | 87.1 us | 0.932 | 112.4 us | 0.930 | 65.9 us | 0.935 |
| 4 | S2 | 93.4 us | 1.000 | 120.8 us | 1.000 | 70.5 us | 1.000 |
| 5 | S2, S0 | 98.4 us | 1.054 | 128.1 us | 1.060 | 73.8 us | 1.047 |
| 6 | S2, S1 | 104.0 us | 1.114 | 135.8 us | 1.124 | 77.8 us | 1.103 |
| 7 | S2, S1, S0 | 109.1 us | 1.168 | 143.0 us | 1.184 | 81.1 us | 1.150 |

The steps run from 1.043 to 1.080. Binary segments cannot give equal ratios, so the upper steps are smaller than the lower ones.

Each segment's switch is a pFET W=1 L=1 with source and body on vdda. Out, it leaves 0.60, 0.63 and 0.57 fF (tt, ss_cold, ff_hot) of drain capacitance in series with its segment and leaks 1.2, 0.3 and 105 fA with 0.3 V across (benches/segment_switch.sp at the three corners' headers, run by hand). These are counted in the measured steps.

### Trimmed τ

| Corner | Code chosen at 27 C | τ at 27 C | τ at the corner's temperature | Limit |
|---|---|---|---|---|
| tt | 5 | 98.4 us | 98.4 us (27 C) | 85 to 115 us |
| ss_cold | 1 | 97.4 us | 95.7 us (0 C) | 85 to 115 us |
| ff_hot | 7 | 81.1 us | 84.8 us (70 C) | 85 to 115 us, not met |

The ff_hot process puts the untrimmed τ at 27 C at 0.755 of tt's, and the three codes above code 4 cannot bring it to 96 us, so τ after trim at ff_hot stays 18.9% short of 100 us at 27 C and 0.2 us under 85 us at 70 C. Both rows are open in the pending list. Over 30 fixed-seed mismatch samples at tt, every sample trims to within 2.8% of 100 us. The mean synaptic current at 5 kHz differs by 1.9, 1.9 and 0.7% at tt, ss_cold and ff_hot between codes 0, 4 and 7.

The untrimmed τ that the ladder brings within 4% of 100 us spans 82.2 to 136.1 us at tt, short of the 79 to 146 us that the specification's sweep asks for. No ladder of eight equal codes with code 4 untrimmed can cover that span, because it would need steps over 104/96.

## Power-down, power-on and wake-up

In power-down (pd high) the reference is cut, every DPI integrating node is pinned, the inputs are cut, and spike_out is pulled to vssa by an unstarved nFET. The gain node of the synapse stays biased, so vb_g must stay driven through power-down.

On the release of pd the sequencer synchronises the release to clk, holds the membrane in reset and masks spike_out for 16 clock cycles. The reference restarts through its start-up kick and settles well before the mask falls.

| Event | Time |
|---|---|
| pd release to I_tau within 5% of final | 226 us at ss_cold (limit 300 us) |
| pd release to the fall of rst_mem and mask | 545.9 us at every corner (clk at 32.768 kHz) |
| End of a 100 us vdda ramp to bias_ok | 1.5 to 2.8 ms (reference-only development deck, three corners) |
| End of a 10 ms vdda ramp to bias_ok | 1.2 to 2.5 ms (reference-only development deck, three corners) |
| End of a 100 us vdda ramp to the synapse's gain within 5%, with the vb_g current flowing before vdda ramps | 16.1 ms at tt, 20.6 ms at ss_cold, 11.8 ms at ff_hot |

The first, second and last rows are from the run of `.ci/run` on a clean clone at commit 1b0d390 (the wake, sequencer_check and gain_power_up benches). The bias_ok rows are from a reference-only development deck that is not in the project; the channel's start-up benches do not measure the time to bias_ok.

At power-on the reference starts by itself, and bias_ok holds the membrane in reset and spike_out low while vdda rises and for the times above after the ramp ends. A vdda step in operation (1.62 to 1.98 V in 1 us) does not assert the hold. After a first power-up the synapse's gain node needs the time in the last row to settle, because it is charged by a copy of I_g. A vb_g line that rises with vdda first settles at I_g through its own gate capacitance, which adds to these times. A wake-up from power-down does not repeat this.

## Curves

The curves are made by scripts/datasheet_plots.sh, which runs the benches below and plots their own outputs.

| Curve | Run |
|---|---|
| Single-pulse response | `signoff sim signoff/channel.toml tau --corner tt`, extracted synapse |
| Mean synaptic current against input rate, with its least-squares line through the origin | `signoff sim signoff/channel.toml linearity --corner tt`, extracted synapse |
| I_tau after the release of power-down | `signoff sim signoff/channel.toml wake --corner ss_cold` |
| Output rate against input rate | the model from `make model-records` (parameters from one run of the model bench at tt, rate from 5 to 25 ms after the mask) beside `signoff sim signoff/channel.toml channel --corner tt --at period=...` (interval rate over the first 10 ms after the mask, so the transistor points include the adaptation's first intervals) |

![Single-pulse response](plot_pulse.png)

![Mean synaptic current against input rate](plot_mean.png)

![Wake-up](plot_wake.png)

![Output rate against input rate](plot_rate.png)

The curves in this version were made by scripts/datasheet_plots.sh at commit 1558bc0. At 5 kHz the model gives 1000 Hz from 5 to 25 ms after the mask and the transistors 1102.9 Hz over the first 10 ms, which hold the adaptation's shorter first intervals. The model bench compares both over the same span (model_agreement).

## Mismatch

The output rate's σ/μ at 10 kHz input, over the first ten intervals after the mask, is 4.7% over 30 fixed-seed mismatch samples at tt (limit 20%). The matched devices follow the plan's mismatch budget of about 12% by pairs with the kit's A_VT (design review, case R12), and the synapse's DPI pair and mirrors are drawn common-centroid with dummies. The trim search runs on the same 30 samples, and every sample trims to within 2.8% of 100 us (codes 4 to 7). Only the output rate and the trim are run with mismatch.

## Layout and area

The synapse and the membrane are drawn in Magic from the kit's devices (layout/), clean in DRC (KLayout and Magic) and matching their schematics in LVS. Every figure of the channel is taken with their capacitance-only extraction. The reference, spike generator, adaptation and level shifters are simulated from their schematics with estimated wire loads, and the sequencer has been through the kit's OpenROAD flow on sky130hd.

| Block | Area | Source |
|---|---|---|
| dpi_synapse | 5887 um² | drawn in Magic (layout/dpi_synapse.tcl) |
| dpi_membrane | 1158 um² | drawn in Magic (layout/dpi_membrane.tcl) |
| wake_sequencer | 34.04 x 35.36 um (1204 um²), 42 logic cells | the kit's OpenROAD flow on sky130hd (make flow) |
| reference, spike generator, adaptation, level shifters | not drawn | |

![Synapse layout](dpi_synapse_layout.png)

![Membrane layout](dpi_membrane_layout.png)

The layout pictures are made by `make pictures` (scripts/layout_png.py) from the GDS that `make layout` builds.

## Not characterised

- Noise. ngspice's devices are silent in transient, and no noise figure is given.
- Layout of the reference, spike generator, adaptation and level shifters, and the channel drawn as a whole.
- Temperatures outside 0 to 70 C and supplies outside 1.62 to 1.98 V.
- vdda ramps other than 100 us and 10 ms to full scale. The power-on hold's pull-down sets the slowest ramp it follows (about 50 V/s at tt by design), and that bound has not been simulated.
- Resistive extraction (only capacitance is extracted).
- Mismatch of the start-up, the power-on hold and the wake-up timing, and every mismatch figure other than the output rate.
- ESD and latch-up.
