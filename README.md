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

Figures from the run of `.ci/run` on a clean clone at commit ffd023b (2026-12-23), which ran `signoff run` on all three configurations: SIGNOFF PASS for dpi_synapse and dpi_membrane, and for channel every row met except trim_error, trim_temperature and trim_sweep. With those three in the pending list, the run of `.ci/run` at commit e13ec19 (same circuits and benches, same figures) gave SIGNOFF OPEN for channel, SIGNOFF PASS for the other two and 235 passed, 0 failed. The synapse and the membrane are simulated from their extracted layouts (capacitance only), every other block from its schematic. The three corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The trim code is 4 unless a row says otherwise. The model's figures come from the real-number model with parameters fitted at the same corner.

| Figure | tt | ss_cold | ff_hot | Netlist | Limit |
|---|---|---|---|---|---|
| Output rate, 5 kHz input, count in 10 ms | 1000 Hz | 900 Hz | 1100 Hz | extracted | 800 to 1200 at tt, 500 to 2000 at every corner |
| Output rate, (N−1)/(t_N − t_1) over the same window | 1039 Hz | 969 Hz | 1169 Hz | extracted | information |
| Model against transistors, interval rates 4 to 14 ms after the mask | 6.49% | 2.54% | 1.28% | model, extracted | at most 10% |
| Output spikes while masked | 0 | 0 | 0 | extracted | 0 |
| Active analog power, 5 kHz input | 35.8 nW | 27.9 nW | 49.3 nW | extracted | below 40 nW at tt |
| Quiescent analog power, no input | 17.9 nW | | | extracted | below 15 nW at tt (stretch, not met) |
| Power-down current, vccd 1.62 and 1.98 V | | | 0.34 nA | extracted | below 5 nA at ff_hot |
| Macro's vccd current, power-down and operation, codes 4 and 7 | | | 0.007, 0.010 nA | extracted | at most 1 nA (project rows) |
| spike_out in power-down, share of vdda (worst vccd) | 0.00004 | 0.00007 | 0.00002 | extracted | at most 0.1 |
| Synaptic τ, in the channel | 101.7 us | 124.7 us | 83.5 us | extracted | 70 to 140 us, 75.6 to 129.6 us (project row) |
| Synaptic τ, synapse's own configuration | 98.3 us | 123.5 us | 78.5 us | extracted | the same |
| τ after trim at 27 C, code chosen | 98.4 us, 5 | 97.4 us, 1 | 81.1 us, 7 | extracted | within 4% of 100 us (ff_hot pending) |
| τ at the corner's temperature with that code | 98.4 us | 95.7 us | 84.8 us | extracted | 85 to 115 us (ff_hot pending) |
| Code 4 read first and last in the trim search | 0.064% | 0.068% | 0.088% | extracted | at most 0.1% |
| Trim over 30 mismatch samples, worst distance from 100 us | 2.8% | | | extracted | at most 4% |
| Mean synaptic current at codes 0, 4 and 7, widest spread | 1.9% | 1.9% | 0.7% | extracted | at most 5% |
| Membrane leak τ, membrane's own configuration | 1319 us | 1759 us | 924 us | extracted | 800 to 2000 us (project row) |
| Mean synaptic current, largest deviation from the line, 1 to 20 kHz | 5.5% | 4.4% | 4.7% | extracted | below 10% |
| Mean at 5 kHz over (I_g·I_w/I_tau)·Δt·ν | 1.02 | 0.99 | 1.00 | extracted | 0.8 to 1.25 |
| vb_g pin swing over 1 to 20 kHz | 0.41 mV | 0.33 mV | 0.53 mV | extracted | at most 1 mV |
| Gain node after a first power-up, to 5% of the gain current, vb_g current flowing before vdda ramps | 16.1 ms | 20.6 ms | 11.8 ms | extracted | at most 30 ms (project row) |
| Interval growth, typical adaptation weight, 1 nA drive | 1.47 | 1.54 | 1.37 | extracted | at least 1.3 |
| Interval spread, adaptation weight at zero | 0.22% | 0.62% | 0.18% | extracted | at most 5% |
| I_tau after a supply ramp from zero | 0.244 nA | 0.191 nA | 0.329 nA | extracted | at least 0.15 nA |
| I_tau after a 10 ms supply ramp | 0.242 nA | 0.189 nA | 0.326 nA | extracted | at least 0.15 nA |
| Output spikes from the start of a vdda ramp to 300 us after it, 100 us and 10 ms ramps | 0, 0 | 0, 0 | 0, 0 | extracted | 0 |
| Time bias_ok is low after a vdda step of 1.62 to 1.98 V in 1 us | 0 | 0 | 0 | extracted | at most 10 us |
| Wake-up, release to I_tau within 5% | | 226 us | | extracted | below 300 us at ss_cold |
| Output spikes while the mask alone holds a free membrane | 0 | 0 | 0 | extracted | 0 |
| Reference overshoot after a load step, trapezoidal rule | 0.02% | 0.07% | 0.04% | schematic | at most 10%, no ringing |
| vbp and vbn excursion over 10 ms after the mask | 0.60 mV | 0.67 mV | 0.53 mV | extracted | at most 1 mV (project row) |
| spike_out rise and fall, 10 to 90% | 0.61, 0.43 ns | 0.83, 0.54 ns | 0.52, 0.40 ns | extracted | at most 100 ns (project rows) |
| spike_out pulse width | 15.0 us | 17.6 us | 12.9 us | extracted | information |
| Receiver's vccd energy per output event | 0.003 pJ | 0.002 pJ | 0.013 pJ | extracted | at most 1 pJ (project row) |
| Rate σ/μ, 10 kHz input, 30 mismatch samples | 4.7% | | | extracted | below 20% |
| Sequencer bench failures, unknown outputs | 0, 0 | | | RTL | 0, 0 |
| Sequencer flow: violations, slack at the slow and fast corner (5% derate) | 0, 0.597 ns, 0.157 ns | | | routed | 0, at least 0, at least 0 |

"Extracted" means that the synapse and the membrane are taken from their extraction and the other blocks from their schematics. The drawn synapse measures 5887 um² and the drawn membrane 1158 um², both clean in DRC (KLayout and Magic) and matching their schematics in LVS. The routed sequencer is 34.04 x 35.36 um. `make crossings` runs the shortest benches at six crossings of the ranges outside CI, and `make model-records` runs the model's long sweeps. Their results are in the design notes, and the datasheet is doc/datasheet.md.

Items that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which CI prints on every run. At this commit it holds three rows of the trim: trim_error at ff_hot and trim_sweep, out of reach with three recorded attempts each, and trim_temperature at ff_hot, 0.23 us short, with what its next attempt must change. A fourth line, under a project key, holds the quiescent power's stretch row, which gates nothing and reads 17.9 nW against 15 nW. The design notes (doc/design_notes.rst) keep each failure met while building, and doc/design_review.rst keeps the cases of the plan reviews with the runs that cover them.

## Commands

```
make sim     # netlists and sequencer build, then the channel bench at tt: output rate and power
make test    # the project's own tests, then signoff run on each configuration in signoff/
```

Both commands build everything they need from source. `make cases` remakes the test inputs in tests/cases after a change of their generator, which `make check` compares with the committed files. Outside CI, `make crossings` runs the crossings of the ranges, `make model-records` the model's long sweeps, `make flow` the sequencer's flow alone, `make pictures` the layout pictures and `bash scripts/datasheet_plots.sh` the datasheet's curves (it installs gnuplot from Debian's packages when missing). `make test` is what `.ci/run` calls. On 2026-12-23 runs of `.ci/run` on a clean clone at commits ffd023b and e13ec19, on 8 cores, spent 1424 s and 1475 s in `make test`.

The project needs these tools, which the machine image provides: xschem, ngspice 45 with XSPICE and its Icarus co-simulation (d_cosim, simulation="ivlng"), Icarus Verilog, Tcl 8.6 with tcltest, Magic, Netgen and KLayout for the drawn cells, OpenROAD-flow-scripts under `$FLOW_HOME` for the sequencer, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in the pending list.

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
| tau_trim[2:0] | input | τ trim code, vccd level, static, 100 (code 4) untrimmed, changed only while pd is high |
| isyn_mon | output | drain of a copy of the synapse's output device, for reading τ at test, open when unused |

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
| model | the real-number SystemVerilog model, its bench against the transistors and its decks |
| tests | tests of the measurements and the sequencer, planted faults, and in tests/cases the test inputs with their generator |
| doc | datasheet, design review, design notes, the curves and the layout pictures |
