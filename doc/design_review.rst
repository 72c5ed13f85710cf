Design review
=============

The plan was reviewed before any circuit was designed. The reviewers worked concrete cases by hand from the kit's model files, recomputed the budgets and reported only faults they could show with a failing case. The table keeps each case, its severity, the fix and the bench or row that covers it. A second reading of the plan added case S1.

Where the first cut departs from the plan's topology, the fix is given as built. The membrane, its adaptation and the refractory ramp are referred to vssa in the first cut (membrane at rest near 0 V), so the refractory ramp has the right sense for an nFET reset and is charged by the spike itself. The synapse runs at I_tau = I_ref/12.4 on 0.50 pF instead of the plan's I_ref/53 on 0.15 pF. These departures have not yet been reviewed by reviewers outside the design, and stand in the pending list until they are.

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
