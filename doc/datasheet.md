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
| spike_out | output | vdda | output events, pulses of about FIGURE_WIDTH with edges under 1 ns, held low in power-down, while masked and until the reference is ready |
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

Figures from the run of `.ci/run` on a clean clone at commit 1558bc0, except where a row names another run. "Extracted" means the synapse and the membrane from their capacitance-only extraction with the other blocks from their schematics. Input is 5 kHz unless stated.

| Parameter | tt | ss_cold | ff_hot | Netlist | Limit |
|---|---|---|---|---|---|
| Output rate, count in 10 ms after the mask | 1000 Hz | 1100 Hz | 1100 Hz | extracted | 800 to 1200 Hz at tt, 500 to 2000 Hz |
| Output interval rate, first 10 ms after the mask | 1103 Hz | 1101 Hz | 1165 Hz | extracted | |
| Output interval rate, 4 to 14 ms after the mask (model bench) | 977 Hz | 970 Hz | 1067 Hz | extracted | |
| Model against transistors, same span | 2.47% | 2.15% | 3.28% | model | at most 10% |
| Active analog power | 31.0 nW | 25.1 nW | 40.4 nW | extracted | below 40 nW at tt |
| Quiescent analog power, no input | 12.6 nW | | | extracted | 15 nW at tt (goal) |
| Power-down current (vccd 1.62 and 1.98 V) | | | 0.31 nA | extracted | below 5 nA |
| Synaptic τ | 109.1 us | 137.3 us | 86.3 us | extracted | 70 to 140 us |
| Synaptic τ, synapse alone | 96.7 us | 125.8 us | 73.8 us | schematic (commit d780365) | |
| Charge per pulse at 5 kHz | 0.318 pC | 0.398 pC | 0.230 pC | extracted (model bench) | |
| Mean synaptic current, largest deviation from its line, 1 to 20 kHz | 2.1% | 5.0% | 2.1% | extracted | below 10% |
| Mean at 5 kHz over (I_g·I_w/I_tau)·Δt·ν | 1.12 | 1.08 | 1.11 | extracted | 0.8 to 1.25 |
| vb_g pin swing, 1 to 20 kHz | 0.34 mV | 0.26 mV | 0.45 mV | extracted | at most 1 mV |
| Membrane leak τ, membrane alone | 1319 us | 1759 us | 924 us | extracted | 0.8 to 2 ms |
| Refractory time (model bench) | 127 us | 125 us | 111 us | extracted | |
| Adaptation τ (model bench) | 1.69 ms | 2.28 ms | 1.19 ms | extracted | |
| Tenth over first interval, typical weight, 1 nA drive | 1.50 | 1.48 | 1.43 | extracted | at least 1.3 |
| Interval spread with the weight at zero | 0.79% | 0.15% | 0.56% | extracted | at most 5% |
| I_tau after a vdda ramp from zero (100 us, 10 ms) | 0.244, 0.242 nA | 0.191, 0.189 nA | 0.329, 0.326 nA | extracted | at least 0.15 nA |
| Output events from the start of a vdda ramp to 300 us after it (100 us, 10 ms) | 0, 0 | 0, 0 | 0, 0 | extracted | 0 |
| spike_out in power-down, share of vdda | 0.00023 | 0.00012 | 0.00003 | extracted | at most 0.1 |
| Reference overshoot after a load step | 0.06% | 0.17% | 0.05% | schematic | at most 10%, no ringing |

Power at ff_hot is over 40 nW, which the specification sets only at tt.

## Power-down, power-on and wake-up

In power-down (pd high) the reference is cut, every DPI integrating node is pinned, the inputs are cut, and spike_out is pulled to vssa by an unstarved nFET. The gain node of the synapse stays biased, so vb_g must stay driven through power-down.

On the release of pd the sequencer synchronises the release to clk, holds the membrane in reset and masks spike_out for 16 clock cycles. The reference restarts through its start-up kick and settles well before the mask falls.

| Event | Time |
|---|---|
| pd release to I_tau within 5% of final | 257 us at ss_cold (limit 300 us) |
| pd release to the fall of rst_mem and mask | 545.9 us at every corner (clk at 32.768 kHz) |
| End of a 100 us vdda ramp to bias_ok | 1.5 to 2.8 ms (reference-only development deck, three corners) |
| End of a 10 ms vdda ramp to bias_ok | 1.2 to 2.5 ms (reference-only development deck, three corners) |
| End of a 100 us vdda ramp to the synapse's gain within 5% | 16.0 ms at tt, 20.6 ms at ss_cold, 11.8 ms at ff_hot |

At power-on the reference starts by itself, and bias_ok holds the membrane in reset and spike_out low while vdda rises and for the times above after the ramp ends. A vdda step in operation (1.62 to 1.98 V in 1 us) does not assert the hold. After a first power-up the synapse's gain node needs the time in the last row to settle, because it is charged by a copy of I_g. A wake-up from power-down does not repeat this.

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

The output rate's σ/μ at 10 kHz input, over the first ten intervals after the mask, is 4.2% over 30 fixed-seed mismatch samples at tt (limit 20%). The matched devices follow the plan's mismatch budget of about 12% by pairs with the kit's A_VT (design review, case R12), and the synapse's DPI pair and mirrors are drawn common-centroid with dummies. Only the output rate is run with mismatch.

## Layout and area

The synapse and the membrane are drawn in Magic from the kit's devices (layout/), clean in DRC (KLayout and Magic) and matching their schematics in LVS. Every figure of the channel is taken with their capacitance-only extraction. The reference, spike generator, adaptation and level shifters are simulated from their schematics with estimated wire loads, and the sequencer has been through the kit's OpenROAD flow on sky130hd.

| Block | Area | Source |
|---|---|---|
| dpi_synapse | 3654 um² | drawn in Magic (layout/dpi_synapse.tcl) |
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
