Design notes
============

Each failure met while building the first cut: what was seen, why, what was changed, and the run that showed it. Runs are `signoff sim` of the named bench at the named corner, on the schematics, unless the note says otherwise.

Reference
---------

- **I_ref 4.3 nA at 26 MΩ.** The plan's resistor gave 4.3 nA at tt instead of 2.9 nA, because the kit pFET's κ is about 0.53 rather than 0.7 and the nFET mirror carries an 8% error from its V_DS difference. R was raised to 37 MΩ (46 segments of res_xhigh_po_0p35, L = 110 um). Reference-only start-up deck, tt.
- **Copies do not follow W/L.** A W=1, L=16.5 pair of pFETs gave I_ref/10 where W/L predicted I_ref/53, because narrow pFETs carry about four times more current per square than the W=8 L=5 unit. Every copy of I_ref is now sized from simulation and its ratio is given as measured. Reference-only start-up deck, tt.
- **Ringing pA currents.** With trapezoidal integration the drain currents of tens of pA swung by nA between steps in the reference-only decks, and I_tau in the whole-channel wake bench alternated by ±50 pA about 200 us after release (wake, ss_cold), against a ±10 pA settling band. The wake and startup benches run with Gear integration.
- **ref_startup could not pass with M = 53.** An I_ref/53 copy carries 0.055 nA when the reference is fully up, against the specification's limit of at least 0.15 nA, and the planted start-up fault could then not turn a passing row into a failing one. Its long stack of eleven pFETs also took about 720 us to recharge its inner nodes after a wake-up. The synapse was moved to I_tau = I_ref/12.4 (next section). The startup bench now reads 0.244 nA at tt and 0.206 nA at ss_cold (signoff run).

Synapse
-------

- **Leak device had no model.** W=1, L=40 gave "could not find a valid modelname", because the kit's bins stop near L = 20 um. Long devices are series stacks of L ≤ 20 um.
- **τ half the target.** The first leak stack gave I_ref/17.7 instead of the 64 predicted from W/L, and about 100 fF of gate capacitance sat on vsyn. The stack length and the MIM were set by simulation (tau, tt).
- **τ depends on the pulse.** The local decay constant runs from about 45 us at the peak to 140 us late in the decay, from nonlinear gate capacitance and the charge of the stack's inner nodes and the tail nodes. The τ fit uses the 80% to 20% part of the decay. The tau and linearity benches first had their own bias diodes at I_g = 3 pA, while the channel ran at 8 pA, and τ read 105.4 us at tt once they shared the channel's bias generator. The MIM was re-centred at 8 pA.
- **Edge glitch in the fit.** The output pFET's gate-drain charge swings the probe current by about 7 nA during the pulse, and the fit caught it (τ = 0.07 us). The peak search now starts 2 us after the pulse (tests/tau.test).
- **I_tau raised to I_ref/12.4.** To meet ref_startup and wake_time, the leak became a stack of two W=2.3, L=20 pFETs (0.245 nA at tt, 0.206 nA at ss_cold) and the MIM grew to 15.7 x 15.7 um (about 0.50 pF). τ is 100.1, 137.3 and 71.6 us at tt, ss_cold and ff_hot (signoff run), inside 70 to 140 us, with a spread ratio of 1.92 against the 2.04 the plan estimated.
- **Mean response bent (syn_linearity 35% at tt, 53% at ss_cold).** The first cut's notes blamed unequal κ of the nFET pair and the pFET output. That was wrong as the main cause: the review read κ of both near 0.7 at tt, and found that each pulse kicked the vb_g pin by about 94 mV through the gain-side device's channel charge, with a recovery of hundreds of microseconds (review case C1), on top of the DPI's own −I_g offset in the mean (C2). The attempts made before the review:

  1. I_w = 1 uA, M = 59 (aΔt about 200): 81%. Tying the pair's bodies to the tail gave 460%, and moving the pulse switch to the top of the input path gave 74%.
  2. I_w of 0.1, 0.3, 0.5 and 0.7 uA at M = 59: 72, 28, 45 and 65%.
  3. M = 12.4 with a 0.50 pF capacitor and I_w = 1 uA: 31% with I_g = 3 pA, 35, 53 and 22% at tt, ss_cold and ff_hot with I_g = 8 pA.

- **Gain node isolated from the pin (C1).** The pin now drives only the gates of two copies of its own diode. Their current is mirrored into a local gain node vg made of two diodes of the output's size, held by a 1.35 pF MIM to vdda. In development decks at tt the pin then moved by about 1 uV, while vg sagged 8 to 20 mV during each pulse and came back within a few microseconds. The sag depends on the gain-side device's charge, so its size and the hold capacitor were chosen together (pair W=16 L=2, hold 26 x 26 um).
- **gmin hid a fifth of I_g.** At the default gmin of 1e-12 S the vb_g diode lost about 1.3 pA of its 8 pA, and vg sat 9 mV below the pin. The synapse benches now run at gmin = 1e-15 (development decks, tt).
- **Offset cancelled (C2).** A copy of the output device on vg adds a standing current near I_g to isyn. With an ideal 100 pF on the pin and the copy in place, the mean was within 3.1% of the line at tt, against 5.4% with the default gmin (development decks).
- **Residual bend over the corners.** With the kick and offset removed, the mean still bent by up to 10% at ss_cold (20 kHz low) and by a few percent the other way at ff_hot, even with an ideal gain node. The shape moved with the pair's length and with the flavour of the output device, so we take it as a mismatch of the pair's and the output's exponential slopes over the corners (inferred from these runs, not measured device by device). An hvt output and hvt gain-node diodes gave the smallest spread of the options tried (standard pFET 10.1% at ss_cold; lvt pair 27%; pair bodies on the tail 12 to 13% with a 90 mV kick through the well).
- **Gain raised for 1 kHz.** With the adaptation sized (next section), 1 kHz at 5 kHz input needs about 1.5 nA of mean synaptic current. I_w is 1.5 uA and I_g 48 pA, and the mirror into vg was 2/2.8, which centred the mean law. Review case D6 then asked for equal units, so it is now 3/4 units of W=2 L=8, with about 5% more gain. `signoff sim signoff/channel.toml linearity` at commit 02c8ec0 gives 2.4, 4.9 and 1.5% from the line at tt, ss_cold and ff_hot, a mean-law ratio of 1.08, 1.02 and 1.09, and a pin swing under 1 uV. The channel bench at the same commit fires at 1000, 1000 and 1100 Hz with 30.2 nW at tt.
- **τ centred (C4).** The larger pair and output added gate capacitance on vsyn and τ read 107 us at tt. The MIM went from 15.7 to 15.3 um. The tau bench at commit 02c8ec0 gives 97.8, 126.7 and 76.2 us at tt, ss_cold and ff_hot, 9.5% and 8.9% inside the limits. The spread ratio is 1.66, down from 1.92, mostly because gate capacitance now forms a larger share of C. The resistor's tempco is now in the netlist (next item), so no restore is applied.
- **Resistor tempco (C7).** Every res_xhigh_po segment of the reference has L = 110 um × xhigh_tc. On the first-cut synapse the tau bench then read 71.57 us at ff_hot against 71.6 us restored, so the restore was dropped from the measurement. Every other row now sees R(T). The reference's current moved as the factor says: the startup bench at gmin = 1e-15 read 0.204 and 0.295 nA at ss_cold and ff_hot without the scaled resistor, and 0.191 and 0.328 nA with it (1/1.067 and 1/0.901 of the former). The leak copies and the wake, rate and power figures moved in the same commits as the synapse's rework, so the tempco's share of those was not separated.
- **Power-up of the gain node.** The hold capacitor is to vdda, so at a first power-up vg starts near vdda and the mirror pulls it down at about 1.5 I_g, some milliseconds before the gain is final. In power-down the gain node stays biased, so a wake-up does not repeat this.

Membrane, spike generator and adaptation
----------------------------------------

- **No spike formed.** In the first development deck fire_n dipped only to 1.0 V. The refractory capacitor was charged by a pFET on fire_n, which started the membrane reset before the spike inverter switched. The refractory capacitor is now charged by an nFET follower on the finished spike (development deck of the three cells, tt).
- **First interval too long with adaptation.** The DC operating point left the adaptation node near 0.4 V through leakage, and the first interval stretched to 2.7 ms. In the channel, power-down pins that node to vssa, so it starts from 0 V at every wake-up. The development deck was started with the node at 0 V to see the adaptation itself.
- **Drain and source swapped.** Both pFETs of the adaptation's gain bias were entered with drain and source exchanged. The netlist was read before any run and the schematic corrected.
- **Wake-up too slow at ss_cold.** wake_time read 338 us (wake, ss_cold) against 300 us. The spike generator's feedback limiter and output starving devices (W=32 and W=64 at L=5 on vbp, W=32 at L=4 on vbn) put about 600 um² of gate on the bias lines. They were made short (L = 1 um, W of 6 to 12 um), since their currents need no precision. wake_time is now 211 us (signoff run, ss_cold, with Gear integration).

- **Adaptation did nothing (C3).** In the channel bench at tt the adaptation node gained about 12 mV a spike. Its switched pFET mirror (W=4 L=4, about 270 fF of gate) needed about 45 us to turn on at 3 nA, far longer than the 6 us output pulse. The mirror is now W=2 L=2 and the weight flows while the refractory ramp is high (about 100 us), so the charge per spike no longer follows the threshold setting.
- **Adaptation built too slowly at ss_cold.** The output device's knee sat near 0.33 V, and the interval growth read 1.24 at the tenth interval (adaptation bench, ss_cold). The gain diode is now 8 times the output device, so the adaptation builds within about five spikes at every corner.
- **Refractory time short with Gear.** With Gear integration the refractory time read 82 to 99 us, under the planned 100 us, and the trapezoidal rule spread refr's peak from 1.2 to 1.57 V. The refractory MIM is now 7.5 x 7.5 um (116 to 133 us), and the adaptation bench runs with Gear.
- **Adaptation figures.** `signoff sim signoff/channel.toml adaptation` with a constant 1 nA drive gives a tenth-over-first interval of 1.53, 1.46 and 1.51 at tt, ss_cold and ff_hot with the typical weight (2.5 nA), and a spread of 0.99, 0.29 and 0.54% with the weight at zero (commit 8b5cc2c). At 1 nA the adapted rate is 676 Hz at tt, so the synapse's gain was raised to give about 1.5 nA at 5 kHz.

Layout
------

- **A floating device half.** The first membrane extraction showed 5 pFETs against 4, because the vssa strap up the left edge stopped at the first row. It now runs to the last vssa track.
- **Via enclosure.** The 0.26 um contact squares left 0.055 um of metal round each cut, and both DRC decks flagged the vias. The via procedure now adds pads of 0.32 to 0.38 um.
- **Wire-load capacitors refused by LVS.** The estimated wire loads are ideal elements, so they leave a cell's schematic once it is drawn.
- **Tap distance in the synapse.** Magic's LU.3 rule flagged the pin copies' p-diffusion at 15 um or more from an n-tap. The well ring was split into two rings that share a side.
- **Extraction lengthens τ by about 10%.** On the first synapse layout vsyn carried 68.8 fF of wiring, and τ at ss_cold read 138.8 us in the synapse's configuration and 142.2 us in the channel's. Moving C1 beside the vsyn trunk and M10 beside the ring brought the wiring to 59.5 fF. The MIM was then cut from 15.3 to 14.3 um so that the extracted τ sits inside its limits in both configurations: 75.4 to 124.9 us in the synapse's and 80.1 to 129.3 us in the channel's (`signoff sim ... tau`, commit e97fbb1). The schematic alone then read 66.97 us at ff_hot (`signoff sim signoff/dpi_synapse.toml tau --corner ff_hot --schematic`), under the 70 us limit, so review case C4's 5% margin on the schematic was not kept at that end.
- **Schematic margin restored (C4).** C1 is now 15.32 um, the smallest square that keeps the schematic τ above 73.5 us at ff_hot (a sweep from 14.3 to 15.5 um with `signoff sim signoff/dpi_synapse.toml tau --corner ff_hot --schematic`). With the old routing the extracted τ then read 137.49 us at ss_cold in the synapse's configuration, too close to 140 us in the channel's. The output row's vsyn track was moved out from under C5, M10 turned so its drain faces the trunk, the vsyn tracks were drawn at minimum width and C1 was strapped onto the leak stack's and M10's tracks, which cut the vsyn wiring from 59.97 to 52.76 fF (Magic extraction of each step). The tau bench now reads 96.7, 125.8 and 73.8 us on the schematic, 105.4, 136.0 and 81.6 us extracted in the synapse's configuration and 109.2, 137.4 and 86.3 us in the channel's, at tt, ss_cold and ff_hot (commit d780365, each run alone). About 22 fF of the vsyn wiring is Magic's count of C1's own plate overlap.
- **vb_g pin kick halved.** With the new vsyn routing the vb_g to vsyn coupling fell from 0.40 to 0.29 fF, and the pin kick at ff_hot from 0.96 to 0.455 mV (linearity bench, ff_hot, commit d780365).
- **Pin coupling after extraction.** The drawn synapse couples the vb_g pin to vsyn (0.4 fF), to the copies' drain (2.6 fF) and to vg (0.3 fF). The pin swing over 1 to 20 kHz rose from under 1 uV on the schematic to 0.56 to 0.99 mV, against the project's 1 mV row (CI run at commit e97fbb1, worst at ff_hot). Shielding the vb_g track is the next step if it grows.
- **MIM counted twice.** Magic's extraction here counts the overlap of a MIM's plates as wiring capacitance as well as the device. On the membrane that is about 84 fF, 4.3% of its capacitor, so the extracted τ_mem reads about 4% long (1325.7 against 1246.2 us at tt). The extraction setup is the kit's, so the figures are given as extracted.

- **spike_out at mid-rail in power-down (C5).** Entering power-down on an output pulse left spike_out at 0.86 to 0.89 V at tt and 1.03 to 1.05 V at ff_hot, because the starved output stage lost its bias. Two unstarved nFETs (W=0.5 L=1, gates mask_a and bias_ok_n) now pull it to vssa. They conduct only while the output pFET is already off. `signoff sim signoff/channel.toml powerdown` then reads at most 0.00018 of vdda at every corner and both vccd levels.

Benches
-------

- **Mismatch record too short.** With an 8 ms record, sample 11 of the mismatch run gave only ten output spikes after the mask (first at 1.26 ms, intervals of 0.68 ms), so its rate could not be taken and the row had no value (signoff run). The record now runs to 12 ms, and all 30 samples give a rate (1483 to 1924 Hz, σ/μ of 6.6%).
- **CPU above the plan's budget.** The 30 mismatch samples took 31.5 CPU-minutes (`signoff sim` of the mismatch bench), about 1 CPU-minute per sample of 12 ms, twice the plan's 0.5 CPU-minute budget. The whole CI run still stays near 5 minutes on 8 cores.

- **Start-up counted too early (C6).** Counting events until I_tau first reached 80% ended while vdda was still rising. Events are now counted from the start of the ramp to 300 us after its end, and a 10 ms ramp was added. On the first-cut synapse both rows failed (1 event at tt and ff_hot on the fast ramp, 13 and 6 on the slow one), because bias_ok releases about 100 us after a fast ramp and near 0.75 V of vdda on a slow one. With the reworked synapse they read 0 at every corner, but only because its gain node takes milliseconds to settle after a power-up. Once the reference started under the slow ramp (next item), startup_slow_spikes read 2 at ff_hot, because bias_ok rose at 3.8 ms of the ramp, near 0.75 V.
- **Reference dead under a slow ramp.** With a 10 ms vdda ramp at ff_hot the reference never started (I_tau 1.8 pA at the end of the run). Its start node, coupled to vdda by a MIM, never rose above 0.18 V. The pFET side of the loop was off, but at 70 C the nFET side conducted tens of pA with vbn near 50 mV, and the vbn copy that ends the kick sank more than the MIM coupled in (about 11 pA). The default gmin gave the same result.
- **Kick ended too early.** Sensing only the pFET side (a W=1 L=20 copy on vbp into an nFET diode, with the kick's pull-down on that diode) started the reference under the slow ramp, but a wake-up at ss_cold left it dead (wake bench, final I_tau 2 pA). The kick pulls vbp down at once, so the copy ended it before vbn had risen. The pull-down is now the old vbn copy in series with an nFET on the pFET copy's diode, so the kick ends only when both halves of the loop conduct. In a reference-only development deck with the 10 ms ramp, before the power-on hold was added, bias_ok then rose at 0.65 to 0.84 V of vdda at all three corners, so the loop had started, and `signoff sim signoff/channel.toml startup_slow` reads I_tau of 0.242, 0.189 and 0.326 nA at tt, ss_cold and ff_hot. The wake bench at ss_cold reads 243.5 us.
- **Power-on hold.** A ramp detector now holds bias_ok's delay node low while vdda rises. A 22 x 22 um MIM couples the ramp onto a node that three W=0.5 L=19.3 nFETs on vbn pull down (about 50 pA at tt), a W=0.42 L=16 diode clamps it, and a W=4 L=1 nFET on it clears the delay node. With a single W=0.42 L=20 pull-down, as first planned, the reviewer's deck let go at about 0.95 V of a 10 ms ramp (review case E1). In the channel's startup_slow bench the hold now lasts past the end of the record at every corner, and `signoff sim signoff/channel.toml startup_slow` reads no output event at tt, ss_cold and ff_hot. In a reference-only development deck bias_ok rises 1.1 to 1.8 ms after a 10 ms ramp ends and 1.4 to 2.7 ms after a 100 us ramp. The fault bias_ok_open, which draws the first bias_ok inverter's input on vdda, gives 2 events at ff_hot on the slow ramp. A wake-up does not move vdda, so the hold does not act there. Power at tt with 5 kHz input rose from 30.2 to 31.0 nW (channel bench, tt).
- **Supply step taken for a ramp (E4).** In a reference-only development deck a vdda step of 1.62 to 1.98 V with a 1 us edge held bias_ok low for 1.3 to 1.6 ms at tt and ff_hot, and 1.62 to 1.87 V tripped at ff_hot. An nFET (W=4 L=1) on bias_ok_n in series with the hold device now disarms the hold once bias_ok is up. `signoff sim signoff/channel.toml supply_step` reads no time with bias_ok low after the step at tt, ss_cold and ff_hot, and the same deck still holds through both ramps (bias_ok 1.2 to 2.8 ms after the ramp ends).
- **Gain node after a first power-up (D2).** The gain node starts at vdda and is pulled down by the mirror's 36 pA sink into 1.35 pF. `signoff sim signoff/dpi_synapse.toml gain_power_up` on the extracted synapse gives 11.8, 16.0 and 20.6 ms to come within the band of 5% of the gain current at ff_hot, tt and ss_cold, against the review's estimate of 30 to 39 ms. The final Vsg of the gain node is 0.52 to 0.73 V. No boost was built (review cases E2 and E3), and the datasheet states the settling.
- **A kit bin that fails at ss.** The nFET W=0.42 L=20 bin has a negative Pclm at the ss corner, and BSIM stops the run at its parameter check (startup_slow at ss_cold). The detector's pull-down uses W=0.5 L=19.3, as the adaptation's leak does.
- **Numerical ringing on I_tau (C10).** With the trapezoidal rule the I_tau probe alternates by tens to hundreds of nA from step to step after a pd release, while vbp moves by microvolts, and a drain-gate dip precedes the main peak. The reference-step rows therefore read vbp. A rerun at a 0.05 us step gave the same overshoot (0.07% at ss_cold, 0.01% at ff_hot) and no swings.
- **gmin in the channel's benches.** The lower gmin moved pd_current at tt from 0.088 to 0.013 nA on the first cut, so about 75 pA of the earlier figure was gmin.
- **Monitor coupled to input edges.** With the synapse drawn, each input edge couples about 15 pA into itau_mon for 10 ns, which is outside the 5% band of the wake measurement. The wake figure is now read through a trailing 10 us mean, as an ammeter reads a monitor. That reads a settling about 5 us late (tests/settle.test). The wake bench at ss_cold gives 231 us at commit 4f9e86b.
- **Loose tolerances in the channel and linearity benches.** Work on the model bench found that ngspice's default abstol (1 pA) and chgtol (10 fC) are loose against the synapse's pA currents and fC charges. With abstol 1e-15, chgtol 1e-17 and Gear the channel bench's interval rate at tt over the 10 ms after the mask rose from 1047.9 to 1102.9 Hz (count rates 1000, 1100 and 1100 Hz at tt, ss_cold and ff_hot), and the linearity bench read 2.15, 4.95 and 2.11% at tt, ss_cold and ff_hot (`signoff sim` of each, one run alone). Both benches now use those options. A run took 2 to 2.7 minutes.
- **Adaptation record short at ss_cold.** With the reworked channel, the eleventh spike of the adaptation bench at ss_cold came near 18.1 ms, after the end of the 18 ms record. The record is now 20 ms.

Crossings
---------

The three CI corners put every range at the same end. Before the corners are closed, the shortest bench of each block is run once at six crossings of the ranges with `make crossings`, which CI never runs. crossings/channel_crossings.toml holds the channel's cells and benches, these corners and copies of the CI rows that hold at every corner. crossings/run.py stops if a copy no longer equals its row in signoff/.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdda
     - vccd
     - Temperature
     - Passives
     - xhigh_tc
   * - ss_res_low
     - ss
     - 1.8 V
     - 1.8 V
     - 27 C
     - low
     - 0.9954
   * - ff_res_high
     - ff
     - 1.8 V
     - 1.8 V
     - 27 C
     - high
     - 0.9948
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 1.62 V
     - 70 C
     - typical
     - 0.8943
   * - ss_cold_high_supply
     - ss
     - 1.98 V
     - 1.98 V
     - 0 C
     - typical
     - 1.0634
   * - vccd_high
     - tt
     - 1.62 V
     - 1.98 V
     - 27 C
     - typical
     - 0.9951
   * - vccd_low
     - tt
     - 1.98 V
     - 1.62 V
     - 27 C
     - typical
     - 0.9951

The first run of `make crossings` (at commit cf76981, synapse and membrane extracted) gave these ranges over the six corners. Every figure with a CI row met it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Least
     - Greatest
   * - Synaptic τ
     - 70 to 140 us
     - 82.9 us (ss_res_low)
     - 123.4 us (ff_res_high)
   * - Membrane τ
     - 800 to 2000 us
     - 1111 us (ss_res_low)
     - 1501 us (ff_res_high)
   * - Reference overshoot
     - at most 10%
     - 0.02%
     - 0.08%
   * - Release to mask fall
     - 520 to 580 us
     - 545.9 us
     - 545.9 us
   * - Worst shifter current
     - at most 100 pA
     - 2.7 pA
     - 5.6 pA (ff_hot_low_supply)
   * - Output rate, 5 kHz input
     - 500 to 2000 Hz
     - 700 Hz (ss_cold_high_supply)
     - 1100 Hz (ff_hot_low_supply)
   * - Active power
     - 40 nW at tt
     - 26.2 nW (vccd_high)
     - 33.4 nW (vccd_low)

- **Adaptation bench out of step.** In that run the adaptation bench did not run at any corner, because the spike generator had gained mask_a and bias_ok_n and the bench still passed its old port list. With the bench mended and its record at 20 ms, `signoff sim crossings/channel_crossings.toml adaptation` at commit 4f9e86b plus the merge of the crossings gives an interval growth of 1.42 to 1.59 and a spread at zero weight of 0.09 to 0.63% over the six corners.
- **signoff sim cuts its figure line.** It prints at most 30 figures on a line, so crossings/run.py takes the rows' figures from values.csv.
- **Input amplitude at vccd_low.** The channel bench drives spike_in with fixed 1.8 V pulses, as the input events are specified, so at vccd_low they are 0.18 V above vccd. No figure moved.

A second run of `make crossings` at commit 3b509f5, after the start-up changes and the new C1 and vsyn wiring, gave 36 runs with no failure and no figure outside its CI limit (build/crossings/summary.md of that run).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Least
     - Greatest
   * - Synaptic τ
     - 70 to 140 us
     - 88.7 us (ss_res_low)
     - 131.8 us (ff_res_high)
   * - Membrane τ
     - 800 to 2000 us
     - 1111 us (ss_res_low)
     - 1501 us (ff_res_high)
   * - Reference overshoot
     - at most 10%
     - 0.03%
     - 0.11%
   * - Release to mask fall
     - 520 to 580 us
     - 545.9 us
     - 545.9 us
   * - Worst shifter current
     - at most 100 pA
     - 2.7 pA
     - 5.6 pA (ff_hot_low_supply)
   * - Output rate, 5 kHz input
     - 500 to 2000 Hz
     - 800 Hz (ss_cold_high_supply)
     - 1300 Hz (ff_hot_low_supply)
   * - Active power
     - 40 nW at tt
     - 27.2 nW (vccd_high)
     - 34.9 nW (vccd_low)
   * - Interval growth with adaptation
     - at least 1.3
     - 1.41 (ss_res_low)
     - 1.58 (ss_cold_high_supply)
   * - Interval spread, adaptation off
     - at most 5%
     - 0.07%
     - 0.67% (vccd_high)

Trim
----

- **Switch on vsyn nearly off at ss_cold.** With each segment's pFET switch between vsyn and the segment's top plate, the switch's body sat at vdda while its source and drain followed vsyn (0.75 to 1.1 V at ss_cold, 1.62 V), so body effect left it barely on. The tau bench read 27.7 us at ss_cold (`signoff sim signoff/dpi_synapse.toml tau --corner ss_cold --schematic`) against 102.9 us at tt, with the segment's plate 0.25 V behind vsyn during the pulse. The switches now sit on the segments' bottom plates, source and body on vdda, where they have their whole Vsg and leak nothing into vsyn. The same bench then read 130.1 us.
- **The mean moved with C.** With the first trim cut, the mean synaptic current at 5 kHz read 1.554, 1.700 and 1.763 nA at codes 0, 4 and 7 at tt (12.3%, against a 5% row), and resizing C1 alone with no segments gave the same figures, so the cause was in the DPI as built. A split of the output's charge by the terminal it came through showed M5's gate charge as the main term: when the tail falls at each pulse (0.86 to 0.49 V at tt), M5 (Cgs up to 72 fF) takes about 8.2 fC from vsyn and gives it back just after the pulse, near the output's peak. The loss goes as that charge over I_tau·τ, so it shrinks as C grows. Driving M5's gate from an ideal buffer removed it, and so did an ideal −20 fF from the tail to vsyn (2.3% at tt). Sizing alone stopped near 5% at tt and ff_hot. Each segment now has a coupling nFET from vsyn to the tail, switched in with the segment, so every farad of the node carries the same tail-driven charge (development decks: 1.9, 2.0 and 3.0% at tt, ss_cold and ff_hot before the final sizing).
- **The monitor's open drain.** Left open, isyn_mon dipped 25 mV at each pulse and recovered within about 2 us, so the monitor's gate charge followed the pulse history. It added 3 to 4.5% to the codes' spread, and with the coupling nFETs the mean's deviation from its line reached 10.3 to 11% at the three corners. A 0.5 pF MIM now holds the drain when the pin is open.
- **Open plates clamped after a live code change.** With the switches on the bottom plates, a segment opened while vsyn is below its rest keeps its plate at vdda, and when vsyn rises the plate is lifted above vdda until the switch's junction conducts. In a trim search that changed codes while the channel ran, code 4 read first and last differed by 3.8% (trim, tt, schematic). The code is now set while pd is asserted, when vsyn is pinned to vdda, and the datasheet says so.
- **Internal spikes moved tau.** During the first searches the membrane fired on the input pulses and each spike moved vbp by 2.3 to 3.4 mV (review case F2), which changed I_tau during the decays. The search raises the threshold current a hundredfold, as a tester can, and the bench counts internal spikes (row trim_quiet).
- **Pulses from rest and pulses after a pulse.** A pulse from rest decayed about 2% faster over its 80% to 20% band than one that followed another pulse, and the open segments' plates, left at vdda by the operating point, leaked into vsyn and shortened tau by 0.2% over the first 2 ms. Fitting every pulse in one band of current and priming with three pulses left 0.018% between the two readings of code 4. The final search puts every code in a slot of its own that starts in power-down, so every pulse starts from rest, as in the tau bench: 0.057% at tt and 0.054% at ff_hot (trim, schematic).
- **tau rises with temperature on top of R(T).** The tau bench at tt with the resistor factor of each temperature reads 99.07, 102.08 and 106.08 us at 0, 27 and 70 C, while R(T) alone predicts 1.072 and 0.906 of the 27 C value. I_tau at itau_mon reads 0.2330, 0.2444 and 0.2670 nA, much flatter than U_T/R (0.85 and 1.26 of its 27 C value), and tau·I_tau/U_T stays within 1.2%. The reference's current is not proportional to U_T, so U_T does not cancel in tau. At 27 C the ss and ff processes then read 133.3 and 76.5 us (1.296 and 0.743 of tt), wider than at their own temperatures (130.1 and 81.1 us), and that is the spread that the trim must cover.
- **Floating coupling node.** With only an nFET tail switch, the coupling node of a segment that was out floated, forward-biased its junction at each pulse and moved τ by 2.5% with the history of codes. A pFET on trimK_a now holds it at vdda while the segment is out, so the coupling nFET is off.
- **Tail switch that could not pass the rest level.** After a long rest the tail sits near 1.35 V, which an nFET switch with its gate at vdda cannot pass, and the coupling node kept a level that depended on the history of codes. Each tail switch is a transmission gate, with a pFET half on trimK_b.
- **Rest clamp too weak.** The first clamp (W=0.42 L=1) left the leak stack only 1 to 2 U_T at tt and ss_cold, and a quarter of the first pulse's kick on vbp remained (review case H1). It is W=0.42 L=0.5, in series with an nFET on pd_b that cuts it in power-down.
- **Code 4 read first and last drifted apart again.** With the coupling devices, the monitor's hold and the rest clamp, code 4 read first and last differed by 0.14% at tt (trim bench at commit 5b17133, synapse drawn and extracted), over the 0.1% row. In that run's deck with the gain node saved, the first pulse after the operating point found the gain node (1.35 pF fed by about 36 pA) 0.8 mV from the level that the search's later pulses keep it at, and its peak 1.7% higher. In a development deck of the same search, starting from the operating point with pd released cut the difference to 0.090%. A conditioning slot at code 4, whose pulse is not read, now precedes every run of the search, and the same bench reads 0.065%.
- **trim_temperature short at ff_hot.** In the run of .ci/run at commit ffd023b, ff_hot trims to code 7 at 27 C (81.1 us, 18.9% short of 100 us, in the pending list) and reads 84.77 us at 70 C against the 85 us floor. The code saturates, so the row rests on code 7's ratio to code 4 alone (1.150 at ff_hot). Raising it with every step still under 104/96 needs more than a larger S0 or S1, because ss_cold's steps from code 0 to 1 and 1 to 2 are already 1.080, so S2 has to shrink against C1 as well. That has not been built yet, and the row stands in the pending list.
- **Operating points at ss_cold.** With the drawn synapse and the new lines, the model bench's ladder and channel decks failed their operating points at ss_cold under reltol 1e-4 (gmin and source stepping both failed). With 100 gmin steps the channel deck's operating point converged on a state with vbn at 4.4 V and 1 mA from vdda, and the channel never fired. Both decks now use the tolerances of the channel bench and the trim search, with the default reltol, and their operating points converge directly (both decks at ss_cold, run alone).

Spike generator and output stage
--------------------------------

- **Lines kicked through bias_ok.** With the starved stages already on their local lines, output edges still moved vbp by 3.5 mV and vbn by 2.3 mV in a block deck at tt, because the NAND and the output clamp read bias_ok and bias_ok_n straight from the reference, whose starved bias_ok inverters have their starving devices on vbp and vbn in triode. The spike generator now reads local long-channel copies of both signals (ready and ready_n), and the same deck read 0.03 and 0.02 mV.
- **Starve too weak at the reference's density.** A NAND starve of W=9 L=0.5 on a copy of vbn's density carried 14 nA at tt and 9.5 nA at ss_cold, against the 30 to 50 nA that a 1 us spike needs (review case G2), because the current per micron of width barely changes from L=0.15 to 1 um. The local nFET line vbn_s runs about six times denser than vbn (diode W=0.5 L=19.3), so the NAND's starve of W=8 L=1 carries 47, 34 and 69 nA at tt, ss_cold and ff_hot.
- **A kit bin that fails at ss, again.** The first vbn_s diode of W=0.42 L=20 stopped the channel's operating point at ss_cold. It is W=0.5 L=19.3, as the other long nFETs.
- **vbp_s settled late.** With a 5 x 5 um MIM, vbp_s came within its 1% band 471 us after the release at ss_cold, close to the mask's fall at 525 us, because it charges down from vdda at the 0.39 nA copy current. It is held by a 3 x 3 um MIM and settles in 382 us (vbn_s 316 us). No boost was built (review case G3).
- **Internal spikes counted twice.** The NAND's flip bumps the falling internal spike node by about 50 mV near half height, and the first output measurement counted 20 internal spikes against 10 events at tt. It now re-arms only once the node is under 20% of vdd.
- **Settling read against the wrong final value.** Taking the local lines' final value just before the first spike caught vbp_s while the feedback limiter's source moved, and the lines read 10 to 12% off at the mask's fall. The final value is now the line's time-weighted median over the window.
- **The membrane's leak on vbn.** Each reset of vmem (about 0.3 V to 0 V) pulled vbn through the leak's gate-drain capacitance by 2.1 to 2.4 mV, and on vbn_s the same leak would have dipped that line by 11 mV and taken up to 35% of the starved stages' current (review case H3). The membrane's and the adaptation's leaks now take their gates from a line of their own, vbn_m. Its first diode (two W=1 L=7.5 devices on two W=1 L=20 copies) carried the leaks' current within 2% at tt but 10% high at ff_hot. One W=3 L=12 copy into one W=2 L=8.75 diode keeps it within 1% at the three corners (development decks of the line).
- **The adaptation's gain current on vbp.** The two long pFETs that set the adaptation's gain current had their drain on the gain diode's node, which jumps at every spike, and moved vbp with it. They now mirror a local line vbp_a, which an nFET on vbn feeds into a short pFET diode held by a 3 x 3 um MIM.
- **ready high in the NAND's stack.** With the ready nFET in the middle of the NAND's stack, the chain's steps at the mask's edge and at each spike reached ready through its gate-drain capacitance, and ready's buffer passed them through bias_ok_n to vbn. The ready nFET now sits at the bottom of the stack, where its drain moves by millivolts. After the three changes the channel bench at tt at commit 5b17133 (synapse and membrane drawn and extracted) reads 0.60 mV on vbp and 0.17 mV on vbn over the 10 ms after the mask, against 3.6 to 4.3 mV before.
- **Zero-weight record too short at ss_cold.** After the lines moved, the adaptation bench's zero-weight run at ss_cold held ten output events in its 14 ms record, one short of the eleven that ten intervals need, because the interval at 1 nA of drive reads 1296 us there. The bench failed without a figure. The record is 16 ms, and the bench reads 1306 us for the first interval and 0.62% of spread (adaptation bench at ss_cold in the run of .ci/run at commit ffd023b). Whether vbn_m or another change of the lines lengthened the interval was not isolated.

Sequencer, co-simulation and level shifter
-------------------------------------------

- **Icarus and $isunknown.** Icarus 13 returns true for $isunknown on a concatenation, so every sample of the reset test counted as unknown. The bench tests each output with a reduction XOR against 1'bx.
- **Release on a clock edge.** A release that lands on an edge can be taken on that edge, so the outputs fall on edge 17 instead of 18. The bench accepts either, as long as both of its copies agree.
- **Level shifter came up low.** A plain latch, with out taken from it under a 20 fF load, came up with out at 0.17 V after a vdda ramp with vccd off. Output inverters, two small MIMs that bias the latch, and a longer keeper fixed it (sequencer_check, tt).
- **pd missed at start-up.** Icarus starts its processes after the first inputs are applied, so a pd that is high at the operating point never set the flip-flops. The wrapper holds pd low in its bridge for the first 10 ns.
- **Bridge levels fixed at 1.8 V.** The wrapper's bridges had 0.9 V thresholds and a 1.8 V high level, which drove the kit buffers above vccd when vccd was 1.62 V. They now follow vdd_dig (sequencer_check at tt with vdd_dig = 1.62 V).

Sequencer flow
--------------

`make flow` (and the command bench flow in CI) runs the kit's stock OpenROAD flow on wake_sequencer for sky130hd, timed at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate on cell and net delays. The cold libraries were the worse case at both ends on the same routed design (setup slack 17.52 against 17.67 ns for ss at 100 C, hold slack 0.159 against 0.171 ns for ff at 100 C). `signoff sim signoff/channel.toml flow` at commit 3603efe reads no violation, 0.597 ns of slack at the slow corner and 0.157 ns at the fast one, both set by hold on the synchroniser's second stage. The die is 34.04 x 35.36 um with 42 logic cells. The flow takes about 65 s.

- **Die too small for the power grid.** A 30 x 30 um die failed power-grid generation (PDN-0185, the met4 straps), because the kit's stock grid needs about 28.8 um of core each way. The core is now 30.36 x 29.92 um, on the row grid, because a core edge off the grid was snapped inwards (IFP-0028) and the met5 straps then failed the same way.
- **Port buffers flagged by Magic.** The flow's port buffering first chose clkdlybuf4s15_1, and a Magic DRC of the final GDS (outside CI) found 6 licon.8a errors inside those three cells. Whether that is a real violation or a quirk of Magic on the kit cell was not established. The flow now buffers ports with buf_2, and the same Magic check reads no error.
- **pd to the outputs untimed.** OpenSTA does not time through the registers' set and clear pins to Q, so pd to mask and rst_mem has no timed path. The SDC bounds pd to the set and clear pins at 20 ns. The delay from pd through the level shifters is measured by the sequencer_check bench (shifter_assert_delay) with the RTL co-simulated, and the routed netlist's own delay from pd to mask is not bounded.

Model
-----

model/neuron_channel_model.sv is a real-number model of the channel that runs in Icarus. The synapse follows the DPI law in x = I_syn/I_g: each input event raises x + ln x by aΔt, and between events x decays with τ_syn to a floor, the integrating node at vdda. The adaptation follows the same law at each spike with its own τ. The membrane node obeys C dV/dt = I_in/(1 + exp((V − V_gain)/U)) − I_leak with I_in = max(I_syn − I_adapt, 0), fires at V_th and is held at 0 for the refractory time. pd, rst_mem and mask act as in the circuit.

The model bench (`tclsh model/bench.tcl`, bench model in signoff/channel.toml) writes its own synapse, leak, spiking and channel decks at the corner, fits the parameters from the three block decks only and compares interval rates from 4 to 14 ms after the mask falls. `signoff sim signoff/channel.toml model` at commit 3f98aa3 gives 2.47, 2.15 and 3.28% at tt, ss_cold and ff_hot (transistors 976.6, 970.5 and 1066.5 Hz, model 1000.7, 991.3 and 1101.5 Hz). A run takes about 6 CPU-minutes, 0.7 s of it in the model.

- **Default tolerances inflate the synaptic charge.** With ngspice's default abstol (1 pA) and chgtol (10 fC) and Gear integration, the first pulse carried 0.236 pC against 0.177 pC converged, and the 5 kHz mean read 1.757 nA against 1.642 nA (development synapse decks, tt). The model's decks run Gear with reltol 1e-4, abstol 1e-15, chgtol 1e-17 and gmin 1e-15.
- **Channel silent at ss_cold.** With reltol 1e-4 the channel's operating point failed, and ngspice's transient fallback left the synapse off, so the run gave no spike. The decks set itl1=1000, and the bench fails on any transient-op fallback.
- **Charge per pulse depends on the rate.** At tt the first pulse from rest carries 0.177 pC, a 1 kHz pulse 0.257 pC and a 5 kHz pulse 0.318 pC, so a fixed charge per pulse could not fit. The model uses the x + ln x law with a floor, fitted by least squares over 1, 5 and 20 kHz trains. With the 1 and 20 kHz trains alone the law was 2.3% high at 5 kHz at ff_hot.
- **Leaky integrator misfit.** A plain leaky integrator with the leak bench's τ_mem gave an interval of 492 us at 2 nA against 578 us on the transistors (tt), because the leak is a constant sink and the input pair splits the input near threshold. The membrane is now the node equation above.
- **Early firing at ff_hot.** With the threshold and refractory time fitted to two DC intervals the model fired early under the synapse's pulses, and the error at ff_hot was 8.3%. The refractory time is now read from the membrane's rise after a spike and the threshold from the 1 nA interval, which gives 3.28%. The model's interval at 2 nA is then 6 to 8% short, and the bench prints it as a check.
- **Open.** In the ff_hot channel the mean synaptic current is 1.188 nA against 1.209 nA in the synapse deck at 5 kHz. The cause was not found, and it is part of the remaining error.

`make model-records` runs the model bench once at tt and sweeps the model (build/model/records.txt). At commit 3f98aa3 the mean synaptic current from 0.5 to 20 kHz lies within 10.6% of its least-squares line through the origin (slope 0.3277 pC), and within 5.1% from 1 to 20 kHz, so the model's law puts the bend at tt above the transistor bench's 2.3%. The output rate is 0, 215, 1000, 1847 and 3182 Hz at 0.5, 1, 5, 10 and 20 kHz input. After a step from 2 to 10 kHz the output peaks at 2386 Hz and settles within 10% of 1846 Hz after 2.9 ms. Back at 2 kHz it is silent for 3.2 ms and settles after 10.6 ms at 421 Hz.

- **Second circuit fault.** tests/faults/adaptation_leak_short.patch labels the source of the adaptation's second leak device vssa, so the leak stack ends after two of its four devices. The adaptation bench's growth falls from 1.497 to 1.212 at tt (1.197 at ss_cold, 1.175 at ff_hot) and fails adaptation_growth. In the model bench at tt the fitted τ_adapt falls from 1694 to 901 us and the model's rate rises from 1000.7 to 1249.5 Hz, while the transistors rise from 976.6 to 1191.3 Hz (4.88% apart). These runs were made on a patched copy with `signoff sim`, not through signoff's fault check.
