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
- **Mean response bends (syn_linearity open).** The mean synaptic current grows as about ν^0.6 from 10 to 20 kHz. The likely cause is that the pair's split follows the nFET's κ while the output follows the pFET's, so the state of the pair reaches the output raised to a power near 1/1.5. This is inferred from the slope, not proven. The attempts so far, all at tt on the linearity bench:

  1. I_w = 1 uA, M = 59 (aΔt about 200): 81%. Tying the pair's bodies to the tail gave 460%, and moving the pulse switch to the top of the input path gave 74%.
  2. I_w of 0.1, 0.3, 0.5 and 0.7 uA at M = 59: 72, 28, 45 and 65%. Less saturation helps down to about aΔt = 60, below which isolated pulses lose their charge.
  3. M = 12.4 with a 0.50 pF capacitor and I_w = 1 uA (aΔt about 40): 31% with I_g = 3 pA, and 35% at tt, 53% at ss_cold and 22% at ff_hot with the typical I_g of 8 pA (signoff run).

  A pair and output of one device kind needs a change of topology, which goes through review before it is built.

Membrane, spike generator and adaptation
----------------------------------------

- **No spike formed.** In the first development deck fire_n dipped only to 1.0 V. The refractory capacitor was charged by a pFET on fire_n, which started the membrane reset before the spike inverter switched. The refractory capacitor is now charged by an nFET follower on the finished spike (development deck of the three cells, tt).
- **First interval too long with adaptation.** The DC operating point left the adaptation node near 0.4 V through leakage, and the first interval stretched to 2.7 ms. In the channel, power-down pins that node to vssa, so it starts from 0 V at every wake-up. The development deck was started with the node at 0 V to see the adaptation itself.
- **Drain and source swapped.** Both pFETs of the adaptation's gain bias were entered with drain and source exchanged. The netlist was read before any run and the schematic corrected.
- **Wake-up too slow at ss_cold.** wake_time read 338 us (wake, ss_cold) against 300 us. The spike generator's feedback limiter and output starving devices (W=32 and W=64 at L=5 on vbp, W=32 at L=4 on vbn) put about 600 um² of gate on the bias lines. They were made short (L = 1 um, W of 6 to 12 um), since their currents need no precision. wake_time is now 211 us (signoff run, ss_cold, with Gear integration).

Benches
-------

- **Mismatch record too short.** With an 8 ms record, sample 11 of the mismatch run gave only ten output spikes after the mask (first at 1.26 ms, intervals of 0.68 ms), so its rate could not be taken and the row had no value (signoff run). The record now runs to 12 ms, and all 30 samples give a rate (1483 to 1924 Hz, σ/μ of 6.6%).
- **CPU above the plan's budget.** The 30 mismatch samples took 31.5 CPU-minutes (`signoff sim` of the mismatch bench), about 1 CPU-minute per sample of 12 ms, twice the plan's 0.5 CPU-minute budget. The whole CI run still stays near 5 minutes on 8 cores.

Sequencer, co-simulation and level shifter
-------------------------------------------

- **Icarus and $isunknown.** Icarus 13 returns true for $isunknown on a concatenation, so every sample of the reset test counted as unknown. The bench tests each output with a reduction XOR against 1'bx.
- **Release on a clock edge.** A release that lands on an edge can be taken on that edge, so the outputs fall on edge 17 instead of 18. The bench accepts either, as long as both of its copies agree.
- **Level shifter came up low.** A plain latch, with out taken from it under a 20 fF load, came up with out at 0.17 V after a vdda ramp with vccd off. Output inverters, two small MIMs that bias the latch, and a longer keeper fixed it (sequencer_check, tt).
- **pd missed at start-up.** Icarus starts its processes after the first inputs are applied, so a pd that is high at the operating point never set the flip-flops. The wrapper holds pd low in its bridge for the first 10 ns.
- **Bridge levels fixed at 1.8 V.** The wrapper's bridges had 0.9 V thresholds and a 1.8 V high level, which drove the kit buffers above vccd when vccd was 1.62 V. They now follow vdd_dig (sequencer_check at tt with vdd_dig = 1.62 V).
