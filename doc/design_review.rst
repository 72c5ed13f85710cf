Design review
=============

The plan was reviewed before any circuit was designed. The reviewers worked concrete cases by hand from the kit's model files, recomputed the budgets and reported only faults they could show with a failing case. The table keeps each case, its severity, the fix and the bench or row that covers it. A second reading of the plan added case S1.

Where the first cut departs from the plan's topology, the fix is given as built. The membrane, its adaptation and the refractory ramp are referred to vssa in the first cut (membrane at rest near 0 V), so the refractory ramp has the right sense for an nFET reset and is charged by the spike itself. The synapse runs at I_tau = I_ref/12.4 on 0.50 pF instead of the plan's I_ref/53 on 0.15 pF. A reviewer outside the design later reviewed these departures with the start-up changes (last section).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - vb_g driven from an nFET diode on vssa is compared with a node referred to vdda, so I_g moves by exp(κ·ΔV/U_T) with vdda (÷210 at ss_cold, ×70 at ff_hot).
     - high
     - Every bias pin comes from a diode of the type and rail of the node it is compared with. vb_g and vb_th come from pFET diodes on vdda, vb_w and vb_adw from nFET diodes on vssa (benches/bias.inc).
     - channel_corners at ss_cold and ff_hot
   * - R2
     - With C = 1 pF and I_w = 360 nA, aΔt is about 10 and the 1 and 2 kHz points sit 40 to 70% under the line.
     - high
     - The plan asked for aΔt of at least 150. The first cut has I_tau = I_ref/12.4 (0.245 nA) on 0.50 pF with I_w = 1 uA, an aΔt of about 40, because ref_startup needs I_tau of at least 0.15 nA and the long stack of a large M slowed the wake-up. The mean response still bends (35% at tt, 53% at ss_cold): the pair follows the nFET's κ and the output the pFET's, which the DPI equations take as equal. A pair and output of one kind is a change of topology that comes back to review.
     - syn_linearity at all corners (open, in the pending list)
   * - R3
     - A start-up that lets go when vbn first rises leaves vbp to fall 0.7 V on the loop current alone, about 460 us at ss_cold.
     - high
     - The start-up kicks the core well above its operating point and releases once a vbn copy conducts, so the loop relaxes from above. At most 1 pF on each reference node.
     - wake_time at ss_cold, ref_startup at all corners, and the planted fault startup_dead
   * - R4
     - A refractory ramp read by an ordinary inverter conducts for 50 to 100 us, about 1 uA, per spike.
     - medium
     - The ramp drives the membrane's nFET reset switch directly. Every inverter that reads a slow node (fire_n, spike, the output gate) is current-starved from vbn or vbp copies.
     - power_active
   * - R5
     - With τ_mem = 0.5 ms the 1 kHz setting needs I∞ = 1.22·I_th, and at ff_hot the neuron never fires.
     - medium
     - The membrane has 1.9 pF and a 61 pA leak (I_ref/49), so C·U_T/(κ·I) is about 1.2 ms, and the threshold sits well below the drive. The channel fires at 800 to 900 Hz at every corner with the typical bias settings.
     - channel_corners at ff_hot
   * - R6
     - Power-down removed I_tau but left every integrating node floating, so a pd entered during 20 kHz input freezes about 6 nA into the membrane.
     - high
     - In power-down the synapse node is pinned to vdda by a long pFET, the membrane and adaptation nodes are pinned to vssa, and pd cuts the synapse and adaptation inputs.
     - pd_current from the powerdown bench, entered during 20 kHz input; wake_time after a long power-down
   * - R7
     - An output pulse in progress at pd entry leaves the spike node high, and the adaptation tail draws about 25 nA for the whole power-down.
     - high
     - nFETs pin the spike node to vssa in power-down and in reset, and pd cuts the adaptation input.
     - powerdown bench, which asserts pd on an output pulse (entry_in_pulse = 1)
   * - R8
     - pd, rst_mem and mask at vccd level drive vdda gates, so with vdda = 1.98 V and vccd = 1.62 V the power-down current is hundreds of times the limit.
     - high
     - Three level shifters with no static current carry the signals into vdda.
     - pd_current with vdd_dig at 1.62 and 1.98 V
   * - R9
     - A minimum-length pFET held off at ff and 70 C leaks 1.4 to 2.4 nA.
     - medium
     - Every gate and switch on vdda has L of at least 1 um or is a stack, and the device that is off in power-down is an nFET where there is a choice.
     - pd_current at ff_hot
   * - R10
     - If vccd comes up first with pd low, the sequencer can finish before vdda ramps, and input spikes during the ramp come out as events.
     - medium
     - The reference's bias_ok holds the membrane in reset and the output gate low until the reference is up.
     - project row startup_spikes (startup_channel bench)
   * - R11
     - With the resistor tempco that ngspice drops restored, τ spans 0.68 to 1.38 of nominal, a ratio of 2.04 against the window's 2.00.
     - high
     - The τ bench restores the tempco on the xhigh_po share of R with the corner's own sheet resistance and prints tau_us beside tau_sim_us. Narrowing the spread is left to the corner work.
     - tau_syn at all corners
   * - R12
     - Single-device mismatch sizing left out the reference and the DPI pairs, for a total of about 21%.
     - high
     - Pairs that set the rate are sized for 3.6% each (pFETs at least 38 um², nFETs at least 12.5 um²).
     - rate_mismatch, 30 samples
   * - R13
     - The CPU budget named the wrong longest run.
     - medium
     - Rate over a fixed 10 ms window after the mask, the clock stopped after 26 cycles, faults aimed at the short start-up bench.
     - wall time of the whole CI run, recorded in the README
   * - S1
     - Counting spikes in 10 ms hides model errors. Two trains with 2.0 and 1.7 ms intervals both give five spikes in the window (500 Hz), while their true rates are 500 and 588 Hz.
     - high
     - The channel bench also prints interval_rate_hz, (N−1)/(t_N − t_1) over the same window, which the model comparison is to use. The model is not built yet, so the rule stands in its pending row.
     - tests/rate.test (both trains), model_agreement once the model exists

Review of the first cut
-----------------------

The first cut was reviewed after it met 12 of 17 rows at typical. Its netlists and waveforms were read, and a reviewer outside the design read the as-built cells and benches. The cases and the runs that cover them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Each pulse kicked the vb_g pin by about 94 mV through the gain-side device's channel charge, and the pin recovered over hundreds of microseconds, so the charge per pulse was 5 to 7 times the law and depended on the last pulse. One vb_g line serves a column of channels, so the kick is also crosstalk.
     - high
     - The pin drives only the gates of two copies of its diode. Their current is mirrored into a local gain node with its own diodes and a 1.35 pF MIM, which takes the kick (about 12 to 16 mV during a pulse, back within microseconds).
     - syn_pin_kick (pin swing at most 1 mV over 1 to 20 kHz), syn_linearity at every corner, syn_mean_law
   * - C2
     - With the kick gone, the DPI's steady mean is the law less one I_g, which leaves the 1 kHz point 23 to 28% under the line.
     - high
     - A copy of the output device on the gain node adds a standing current near I_g to the output. The synapse runs at I_w = 1.5 uA and I_g = 48 pA.
     - syn_linearity, syn_mean_law (0.8 to 1.25 at 5 kHz, every corner)
   * - C3
     - The adaptation node rose 12 mV a spike and the intervals did not grow.
     - high
     - A smaller weight mirror gated by the refractory ramp, an output knee lowered by a gain diode 8 times the output, a longer refractory ramp.
     - adaptation_growth and adaptation_off_spread at every corner (adaptation bench)
   * - C4
     - τ sat 2% inside its window at both ends.
     - high
     - The gate capacitance that the reworked synapse adds on vsyn narrowed the spread from 1.92 to 1.66 on the schematic. Extraction adds about 10%. C1 is now 15.32 um, the smallest that keeps 5% at ff_hot on the schematic, and the vsyn wiring of the drawn cell was cut from 60 to 53 fF. The schematic reads 96.7, 125.8 and 73.8 us at tt, ss_cold and ff_hot, and the extracted synapse 105.4 to 136.0 us in its own configuration and 86.3 to 137.4 us in the channel's (commit d780365). A positive-tempco resistor section was not taken, because the kit's positive-tempco resistors are n-well and diffusion, which would need thousands of squares.
     - tau_syn at every corner, on the extracted synapse once drawn
   * - C5
     - spike_out was undriven in power-down and sat at mid-rail for milliseconds.
     - high
     - Two unstarved nFETs pull spike_out to vssa while mask_a or bias_ok_n is high.
     - pd_output_low (highest spike_out after pd entry, at most a tenth of vdda, both vdd_dig levels)
   * - C6
     - startup_spikes counted only while vdda was still rising, so it could not fail.
     - medium
     - Events are counted from the start of the ramp to 300 us after its end, and a 10 ms ramp was added. The fault that defeats bias_ok is not planted, because the rows now pass through the synapse's slow gain settling after power-up rather than through bias_ok. The slow ramp found that the reference does not start at ff_hot.
     - startup_spikes, startup_slow_spikes, startup_slow_itau (pending at ff_hot), pending item startup_fault
   * - C7
     - ngspice dropped the xhigh_po tempco in every bench.
     - medium
     - Every xhigh_po segment takes L × xhigh_tc from the corner, and the τ figure needs no restore.
     - every row, tau_syn
   * - C8
     - sequencer_check ran in no row.
     - medium
     - Its figures got project rows: the shifters' power-up states, levels under supply skew, static current, pd-to-mask delay and the wake mask span.
     - shifter_* rows, wake_mask_span
   * - C9
     - channel_masked could not see a broken mask gate, because the membrane reset covers the same interval.
     - low
     - A bench with rst_mem low and mask high, in which the membrane fires and the mask alone must hold the output.
     - mask_alone, mask_alone_fires, mask_alone_releases
   * - C10
     - No bench showed the reference loop's stability, and Gear integration damps ringing.
     - medium
     - A load step on vbp and vbn copies with trapezoidal integration at a 0.2 us step, checked at 0.05 us.
     - reference_overshoot, reference_ringing at every corner

Review of the reworked synapse
------------------------------

The synapse's new gain node, offset copy and hvt output change the block's topology, so the changed plan went to a reviewer outside the design with only the specification. The reviewer worked the cases by hand and with single-device ngspice checks. The cases and where they stand:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A hand estimate from the gate capacitance on vsyn and the hvt output's slope factor put τ at 65 to 67 us at ff_hot and the spread near 2.0.
     - high
     - The tau bench, which holds every device of the synapse, reads 97.8, 126.7 and 76.2 us at tt, ss_cold and ff_hot (commit 02c8ec0), so the estimate is not borne out on the schematic. The margin after extraction is to be shown when the synapse is drawn. The reviewer's proposal of per-corner I_tau limits would change a locked row and is not taken.
     - tau_syn at every corner on the extracted synapse
   * - D2
     - At a first power-up the gain node starts at vdda and falls at about 1.5 I_g through 1.35 pF plus gate capacitance. It takes 30 to 39 ms to come within 5%, and the synapse is nearly silent until then.
     - medium
     - No circuit change. The settling is stated in the datasheet and held by a row. The gain node stays biased through power-down, so a wake-up does not repeat it, provided the vb_g generator stays on. The extracted synapse settles within 5% of its gain current 11.8, 16.0 and 20.6 ms after a 100 us ramp at ff_hot, tt and ss_cold (`signoff sim signoff/dpi_synapse.toml gain_power_up`), faster than the estimate. A boosted settle was reviewed and dropped (cases E2 and E3).
     - gain_power_up (at most 30 ms) at every corner on the extracted synapse
   * - D3
     - The leak and monitor stacks put about 0.33 pC on vbp, 110 to 150 us of the 300 us wake-up budget at ss_cold.
     - medium
     - None needed now. The wake bench at ss_cold reads 221 us with every vbp load in place. The monitor can become one W=1.15 L=20 device if the budget tightens.
     - wake_time at ss_cold
   * - D4
     - From rest, vsyn must first fall to the gain node's level before the output reaches I_g, so a first pulse gives 47 to 70% of the pulse law.
     - medium
     - The pulse law is stated for a synapse already carrying at least ten times I_g, and the model is to use the exact log-domain equation. The mean law is not affected.
     - the model's single-pulse fit (not built yet)
   * - D5
     - The offset copy sends about 1.03 I_g into the membrane with no input and in power-down.
     - low
     - The membrane's DPI offset and leak keep it from firing. The quiescent bench counts no output event at tt.
     - quiescent spikes (printed), mismatch samples
   * - D6
     - The 2.8 : 2 mirror into the gain node cannot be drawn from equal unit fingers, so it cannot be common-centroid, and it is the largest new mismatch term (about 3.3%).
     - low
     - The mirror is now 4 : 3 units of W=2 L=8, drawn as one row D A B A B A B A D with the units turned on end. The ratio rose from 0.714 to 0.75, which lifts the mean law by about 7% (1.05 to 1.09 on the extracted synapse), inside its row.
     - the fixed-seed mismatch run, layout review

Review of the start-up, the power-on hold and the membrane's departures
-----------------------------------------------------------------------

The reference's start-up sensing, a power-on hold of bias_ok, a boosted settle of the synapse's gain node, and the membrane, refractory and adaptation departures from the plan went as a changed plan to a reviewer outside the design, with only the specification. The reviewer worked the cases by hand and with device-level ngspice decks of their own, with ideal bias currents in place of the reference. Sections on the start-up sensing and on the membrane, refractory and adaptation showed no fault. The reviewer checked there the off-state pull-down at ff_hot (2.7 pA against 11.5 pA coupled by a 10 ms ramp), the standing cost (0.54 nA), τ_mem by hand (1.14 ms), the reset leakage at ff_hot (5 pA against a 71 pA leak), the refractory ramp, the adaptation's τ, the firing margin at 5 kHz (I_∞ about ten times I_th) and the power budget (about 31.4 nW at tt). The quiescent stretch goal of 15 nW was noted as out of reach, since the reference alone draws about 15 nW.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The ramp detector's single W=0.42 L=20 pull-down carries 158 pA at tt and 173 pA at ff_hot, not 80 pA, so on a 10 ms ramp the hold lets go at about 0.95 V of vdda.
     - high
     - Three W=0.5 L=19.3 nFETs in series pull the detector down (the W=0.42 L=20 bin fails BSIM's parameter check at ss). The clamp is W=0.42 L=16, so the node sits higher during a ramp and must fall further before the hold lets go. With the disarm of case E4 in place, bias_ok rises 1.2 to 2.5 ms after a 10 ms ramp ends and 1.5 to 2.8 ms after a 100 us ramp (reference-only development deck, three corners).
     - startup_slow_spikes and startup_spikes at every corner, with the fault bias_ok_open
   * - E2
     - A boost of the gain node's sink that follows bias_ok would also run in power-down and for 100 to 190 us after every wake-up, leaving the synaptic gain 1.7 to 8 times nominal for milliseconds.
     - high
     - The boost is not built, and the settling after a first power-up is stated instead (case D2). A boost would have to come from a power-on condition only, never from pd or the kick.
     - gain_power_up, and the wake and channel benches, which start from a pd release
   * - E3
     - A boost of eight times for the length of the hold moves vg by only 94 to 280 mV of the 0.8 to 1.04 V it needs, so the synapse would still be nearly silent for 20 to 35 ms.
     - medium
     - The boost is not built. A fast settle to within 5% needs either a boost that ends on a replica of the diodes or diodes and sink switched up together, and both still leave the last few U_T to the 36 pA sink. The measured settling (D2) is stated instead.
     - gain_power_up on the extracted synapse
   * - E4
     - A vdda step in operation looks like a ramp to the detector. A step of 1.62 to 1.98 V with a 1 us edge holds bias_ok low for about 0.4 ms in the reviewer's deck (1.3 to 1.6 ms with the final clamp, reference-only deck at tt and ff_hot), and a step of 1.62 to 1.87 V trips at ff_hot. A step of 0.18 V does not trip.
     - medium
     - An nFET on bias_ok_n in series with the hold device disarms the hold once bias_ok is up. It is armed again while bias_ok_n is high, that is in power-down, during the wake-up delay and after a supply collapse. With it the step of 1.62 to 1.98 V no longer trips at any corner.
     - supply_step_hold at every corner, with the fault bias_ok_open on the ramps


Review of the built channel
---------------------------

The built channel (every row met, synapse and membrane drawn) was reviewed from its netlists, the signoff report and a rerun of the channel bench at tt with twenty inner nodes saved. The repairs below were then built; F4 concerns a column of channels and is carried by the column's own work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The extracted τ sat 1.9% under its upper limit (137.3 us at ss_cold in the channel's configuration, 136.0 us in the synapse's), because extraction adds about 9% to the schematic and the spread was centred near 106 us.
     - high
     - C1 was cut and the trim segment that is in at code 4 took part of its place, with the coupling devices and the monitor's gate counted in the node. In the run of .ci/run on a clean clone at commit ffd023b τ at code 4 reads 101.7, 124.7 and 83.5 us in the channel's configuration and 98.3, 123.5 and 78.5 us in the synapse's (tt, ss_cold, ff_hot, extracted).
     - tau_centred (75.6 to 129.6 us) at every corner in the channel's and the synapse's configurations, extracted
   * - F2
     - Each output spike moved vbn by +9.3 mV and vbp by −4 mV for tens of microseconds, because the spike generator's starved stages, its feedback limiter and the refractory discharge had their gates on the reference's lines and their drains swung rail to rail.
     - high (column), medium (one channel)
     - The spike generator makes local lines vbn_s and vbp_s (copies into held diodes) for its starved stages, its limiter and the refractory discharge, and vbn_m for the membrane's leak. It reads local copies of bias_ok and bias_ok_n. The adaptation's gain bias moved off vbp. A rest clamp keeps the synapse's leak conducting while vsyn rests, so the first pulse after a long rest no longer moves vbp. In the run of .ci/run on a clean clone at commit ffd023b vbp and vbn move by at most 0.60, 0.67 and 0.53 mV over the 10 ms after the mask (tt, ss_cold, ff_hot).
     - line_kick (at most 1 mV), local_line_settling (1% at the mask's fall)
   * - F3
     - spike_out rose in 0.7 us and fell in 2.2 us, and the vccd inverter reading it took 7.2 pJ an event.
     - medium
     - A starved NAND drives a regenerative pair of unstarved inverters with a feedback MIM from the pair's output back to its input, and a third inverter outside the loop drives spike_out. In the run of .ci/run on a clean clone at commit ffd023b spike_out rises in 0.61, 0.83 and 0.52 ns and falls in 0.43, 0.54 and 0.40 ns, and the receiver takes 0.003, 0.002 and 0.013 pJ an event (tt, ss_cold, ff_hot).
     - output_rise, output_fall (at most 100 ns), receiver_energy (at most 1 pJ), output_delay, output_events
   * - F4
     - Eight cores on one reference would put eight times the gate load on vbp and vbn and miss the 300 us wake-up.
     - high (column)
     - Not built in this step. The column's reference is sized for its load in the column's own work.
     - the column's wake-up row (not built yet)
   * - F5
     - The tests wrote their input records inside the test procedures.
     - low
     - tests/cases/make_cases.tcl writes every input once into tests/cases, and the tests read them there.
     - tests/cases.test fails when a committed case differs from what the generator writes

Review of the plan for the trim
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - No pin showed a core's τ: itau_mon reads I_tau, not C, and the output rate does not move with τ.
     - high
     - isyn_mon, the drain of a copy of the synapse's output device. A tester holds it at vssa through an ammeter, applies one pulse and fits the decay.
     - the trim bench reads only the channel's pins, and its rows
   * - T2
     - Extraction returns the drawn length of each res_xhigh_po segment and drops the restore of its tempco.
     - high
     - Not applicable yet: the reference is still simulated from its schematic, where L × xhigh_tc holds. It is carried by the drawn reference.
     - the drawn reference's DC deck (not built yet)
   * - T3
     - alterparam and reset might draw a new mismatch sample between codes.
     - low
     - The search steps the code with PWL sources inside one transient and reads code 4 first and last. Each code is set while pd is asserted, so every pulse starts from rest.
     - trim_repeat (at most 0.1%) at every corner, trim_mismatch on 30 samples
   * - T4
     - The shifters' minimum-length vccd input inverter leaks nanoamperes at ff_hot in either state, and static trim bits make it permanent.
     - high
     - Both devices of the input inverter have L = 1 um.
     - vccd_down and vccd_up (at most 1 nA at ff_hot, vccd at 1.62 and 1.98 V, codes 4 and 7)
   * - T5
     - Binary units beside a fixed part give steps from 10% down to 5.9% of τ, and some untrimmed τ that no code brings within 4%.
     - medium
     - Segments sized for steps of about ×1.07 with the switches' capacitance counted. No ladder of eight codes with code 4 untrimmed can bring all of 79 to 146 us within 4%: four steps below code 4 reach at most (104/96)^4 = 1.377 against 146/104 = 1.404, and the best possible ladder leaves 4.24%.
     - trim_sweep (pending, out of reach by analysis), step table in the datasheet

Review of the repairs and the trim as planned
---------------------------------------------

The plan for the trim's segments and monitor, the spike generator's local lines and its new output stage went to a reviewer outside the design with the specification only. The reviewer worked the cases with ngspice decks of its own. A second plan, with the synapse's coupling devices, the monitor's hold, the membrane's own local line and a rest clamp on the synapse, went to another reviewer outside the design in the same way (cases H1 to H3).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - In the planned output stage spike_out came from the regenerative loop itself, and its rise took 136 to 536 ns, because the loop could not regenerate until spike_out crossed the second inverter's threshold.
     - high
     - A third unstarved inverter outside the loop drives spike_out.
     - output_rise, output_fall, receiver_energy
   * - G2
     - The feedback capacitor loaded a slow starved node, so events came 8 to 24 us late and a 2 us spike could give none.
     - medium
     - The NAND's starve current is sized for a 1 us spike (34 nA at ss_cold) from the denser local line vbn_s.
     - output_delay (at most 1 us), output_events (0)
   * - G3
     - The local lines charged from their copies' 0.3 nA might not settle before the mask falls at ss_cold.
     - medium
     - Small MIMs on the local lines (7 x 7 and 3 x 3 um) and a denser nFET line, checked against the kick. No boost was needed.
     - local_line_settling (within 1% at the mask's fall, every corner)
   * - G4
     - Steps of up to 1.0843 leave gaps in which no code lands within 4%, and the MIM's cap-high corner widens them.
     - medium
     - The ladder keeps its steps under 104/96. The built steps run from 1.043 to 1.080 over the three corners (trim bench in the run of .ci/run on a clean clone at commit ffd023b).
     - trim_error at every corner, trim_mismatch, the step table
   * - G5
     - With vccd at 1.98 V and vdda at 1.62 V, the receiving kit inverter draws about 84 nA at ff_hot while spike_out is high.
     - medium
     - Not changed. spike_out stays at vdda level, and the datasheet asks for vccd no higher than vdda + 0.1 V at the receiver or a vdda-supplied first gate. At vccd equal to vdda the receiver's static current reads at most 0.026 nA with spike_out high (channel bench at ff_hot in the run of .ci/run on a clean clone at commit ffd023b).
     - receiver_energy at the three corners (vccd equal to vdda), the crossings vccd_high and vccd_low outside CI
   * - G6
     - The untrimmed setting is code 4, so a register that resets to 000 selects code 0 and τ falls by a quarter.
     - low
     - The datasheet gives 100 as the register's reset value.
     - datasheet, trim procedure
   * - G7
     - The sweep over 79 to 146 us is known to be out of reach, so its row cannot pass.
     - low
     - The row stays as asked and stands in the pending list with its best figure and three recorded attempts.
     - trim_sweep (pending)
   * - H1
     - A rest clamp of W=0.42 L=1 left the leak stack only 1 to 2 U_T at tt and ss_cold, and 23 to 33% of the first pulse's kick on vbp remained.
     - medium
     - The clamp is W=0.42 L=0.5 in series with its pd_b nFET, so vsyn rests 80 to 270 mV under vdda and 12 to 19% of the kick remains.
     - line_kick
   * - H2
     - The coupling nFETs' widths did not follow the segments, so the largest segment got 72% of the coupling per farad.
     - low
     - Each coupling nFET's width is in proportion to its segment's capacitance.
     - trim_mean at every corner
   * - H3
     - On vbn_s the membrane's leak would dip the line by 11 mV at every reset and take up to 35% of the starved stages' current.
     - low
     - The membrane's leak has its own local line vbn_m, whose dip recovers within the refractory time, while the membrane is held.
     - line_kick, channel_typical, channel_corners, tau_mem

Review of the bias lines and the trim as built
----------------------------------------------

Building the second plan moved the membrane's and the adaptation's leaks onto vbn_m, gave the adaptation's gain current a local line vbp_a, moved the NAND's ready input to the bottom of its stack, completed the synapse's tail switches and added a conditioning slot to the trim search. That plan went to a third reviewer outside the design with the specification only. The reviewer modelled the reference's lines with ideal currents into diodes and did not model the spike generator, so the NAND's ready input and the 1 mV kick were left to the channel bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - With a fixed kick per pulse on the synapse's gain node (0.51 fC, sized to the trim search's figures), vg would shift by 0.55, 2.7 and 9.9 mV at 1, 5 and 20 kHz, and the gain would rise by 28% over the range, which alone gives 11.7% from the line.
     - high
     - Not changed. The reviewer's kick was a model, and the synapse's own linearity bench, with vg in the circuit, reads 5.5, 4.4 and 4.7% at tt, ss_cold and ff_hot, with the mean law at 1.02, 0.99 and 1.00 (the run of .ci/run on a clean clone at commit ffd023b). The trim reads τ, which does not follow I_g in the DPI, and the conditioning slot only brings vg to the level that the search's later pulses keep.
     - syn_linearity and syn_mean_law at every corner, trim_repeat
   * - J2
     - The adaptation's gain mirror on vbp_a (W=1 L=4, 1:1) spreads the gain current by 8.9% σ under mismatch, against 1.7% for the old pair on vbp.
     - medium
     - Four W=1 L=12 sinks on vbn feed a diode of four W=1 L=16 pFETs, and one W=1 L=16 pFET copies a quarter of it (3.4% σ in the reviewer's deck, 1.5 nW more).
     - adaptation_growth and adaptation_off_spread at every corner, local_line_settling, power_active
   * - J3
     - With the slowest reference that the wake-up row allows, vbn_m is 0.89 mV short of its final value at the mask's fall at ss, so the leak is 2.4% low.
     - low
     - Not changed. The built reference wakes faster than that bound, and the channel bench reads the lines' settling in current terms at the mask's fall.
     - local_line_settling (within 1% at every corner)
   * - J4
     - vbn_m's own mismatch (1.0 mV σ) adds 3.0% to the spread of every leak on it.
     - low
     - Not changed. The spread enters the output rate's σ/μ under mismatch, which has a wide margin.
     - mismatch (rate σ/μ, 30 samples at tt)
   * - J5
     - vbn_m's diode and the reference's vbn diode lie in different width bins of the nFET model, so the leak on vbn_m tracks the leak on vbn only by the diode's tuned length (0.95 to 1.05 in the reviewer's setup).
     - low
     - Not changed. On the built reference the leak's current on vbn_m stays within 1% of its value on vbn at the three corners.
     - tau_mem and the channel's rows at every corner
