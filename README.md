# Neuron channel macro

A spiking neuron channel for one taxel of an event-based tactile sensor chip, built as a hard analog macro in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). Input address-events arrive as 1 us pulses. A differential-pair integrator (DPI) synapse in weak inversion low-pass filters them into a current, an integrate-and-fire neuron with refractory period and spike-frequency adaptation integrates that current, and the macro emits an output event only under sustained input. A small SystemVerilog sequencer on its own digital supply defines the wake-up after power-down.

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

The whole channel is built at transistor level. The synapse and the membrane are drawn in Magic, and the channel is judged with their extracted netlists. The other blocks are simulated from their schematics.

## Results

Figures from the CI run of `.ci/run` on a clean clone at commit 200c6c2 (2026-12-22), which ran `signoff run` on all three configurations. The synapse and the membrane are simulated from their extracted layouts (capacitance only), every other block from its schematic. The three corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Output rate, 5 kHz input, count in 10 ms | 1000 Hz | 1000 Hz | 1100 Hz | 800 to 1200 at tt, 500 to 2000 at every corner |
| Output rate, (N−1)/(t_N − t_1) over the same window | 1023 Hz | 1031 Hz | 1092 Hz | information |
| Output spikes while masked | 0 | 0 | 0 | 0 |
| Active analog power, 5 kHz input | 30.2 nW | 24.4 nW | 39.3 nW | below 40 nW at tt |
| Quiescent analog power, no input | 11.9 nW | | | below 15 nW at tt (stretch) |
| Power-down current, vccd 1.62 and 1.98 V | | | 0.31 nA | below 5 nA at ff_hot |
| spike_out in power-down, share of vdda (worst vccd) | 0.00009 | 0.00012 | 0.00017 | at most 0.1 |
| Synaptic τ (extracted synapse) | 101.2 us | 126.4 us | 79.6 us | 70 to 140 us |
| Synaptic τ, synapse's own configuration (extracted) | 97.0 us | 125.2 us | 75.3 us | 70 to 140 us |
| Membrane leak τ, membrane's own configuration (extracted) | 1319 us | 1759 us | 924 us | 800 to 2000 us (project row) |
| Mean synaptic current, largest deviation from the line, 1 to 20 kHz | 2.0% | 4.4% | 4.5% | below 10% |
| Mean at 5 kHz over (I_g·I_w/I_tau)·Δt·ν | 1.089 | 1.053 | 1.084 | 0.8 to 1.25 |
| vb_g pin swing over 1 to 20 kHz | 0.71 mV | 0.55 mV | 0.96 mV | at most 1 mV |
| Interval growth, typical adaptation weight, 1 nA drive | 1.49 | 1.48 | 1.44 | at least 1.3 |
| Interval spread, adaptation weight at zero | 0.27% | 0.41% | 0.61% | at most 5% |
| I_tau after a supply ramp from zero | 0.244 nA | 0.191 nA | 0.328 nA | at least 0.15 nA |
| I_tau after a 10 ms supply ramp | 0.242 nA | 0.189 nA | 0.0018 nA | at least 0.15 nA (open at ff_hot) |
| Wake-up, release to I_tau within 5% | | 231 us | | below 300 us at ss_cold |
| Output spikes from the start of a vdda ramp to 300 us after it, 100 us and 10 ms ramps | 0, 0 | 0, 0 | 0, 0 | 0 |
| Output spikes while the mask alone holds a free membrane | 0 | 0 | 0 | 0 |
| Reference overshoot after a load step, trapezoidal rule | 0.04% | 0.12% | 0.07% | at most 10%, no ringing |
| Rate σ/μ, 10 kHz input, 30 mismatch samples | 4.3% | | | below 20% |
| Sequencer bench failures, unknown outputs | 0, 0 | | | 0, 0 |

The drawn synapse measures 3715 um² and the drawn membrane 1158 um², both clean in DRC (KLayout and Magic) and matching their schematics in LVS. `make crossings` runs the shortest benches at six crossings of the ranges outside CI; its results are in the design notes.

Items that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which CI prints on every run. The design notes (doc/design_notes.rst) keep each failure met while building, and doc/design_review.rst keeps the cases of the plan review with the runs that cover them.

## Commands

```
make sim     # netlists and sequencer build, then the channel bench at tt: output rate and power
make test    # the project's own tests, then signoff run on each configuration in signoff/
```

Both commands build everything they need from source. `make test` is what `.ci/run` calls. On 2026-12-22 a run of `.ci/run` on a clean clone at commit 200c6c2, on 8 cores, spent 510 s in `make test`.

The project needs these tools, which the machine image provides: xschem, ngspice 45 with XSPICE and its Icarus co-simulation (d_cosim, simulation="ivlng"), Icarus Verilog, Tcl 8.6 with tcltest, Magic, Netgen and KLayout for the drawn cells, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in the pending list.

## Bias settings

The bias pins are gate voltages. In every bench each pin is driven by a diode-connected kit transistor of the type and rail of the node it is compared with, fed by a fixed current from a separate supply (benches/bias.inc). None of these currents flows in the macro's vdda.

| Pin | Diode | Typical current |
|---|---|---|
| vb_w | nFET W=8 L=2 on vssa | 1.5 uA (weight, flows only during a 1 us input pulse) |
| vb_g | pFET W=12 L=3.2 on vdda | 48 pA (synaptic gain). The pin drives only gates, so one line can serve a column of channels |
| vb_th | pFET W=8 L=5 on vdda | 0.3 nA (spike threshold) |
| vb_adw | nFET W=4 L=4 on vssa | 2.5 nA (adaptation weight, from none at 0.5 nA to strong at 5 nA, 0 holds adaptation at reset) |

## Ports of neuron_channel

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vccd, vssd | supply | digital supply of the sequencer and the level shifters' inputs, 1.62 to 1.98 V |
| spike_in | input | input events, 1 us pulses at 1.8 V |
| spike_out | output | output events at vdda level |
| pd | input | power-down, high active, vccd level |
| rst_mem, mask | input | from wake_sequencer, vccd level |
| vb_w, vb_g, vb_th, vb_adw | bias | gate-voltage bias pins |
| itau_mon | output | drain of a copy of the synapse's I_tau, open when unused |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics with the kit's symbols |
| spice | neuron_channel, written by hand, and the sequencer's co-simulation wrapper |
| rtl | wake_sequencer |
| benches | ngspice decks, one for each bench of the sign-off configuration |
| scripts | measurements that read the benches' waveforms (Tcl) and the sequencer bench |
| signoff | sign-off configuration, the locked limits and the pending list |
| layout | Magic scripts that draw the synapse and the membrane from the kit's devices |
| crossings | the configuration and runner of `make crossings`, outside CI |
| flow | the sequencer's OpenROAD configuration, SDC and final report |
| tests | tests of the measurements and the sequencer, planted faults |
| doc | datasheet, design review, design notes, the curves and the layout pictures |
