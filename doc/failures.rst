..
   ----------------------------------------------------------------------------
   failures.rst  design failures met on the way, with cause and fix
   ----------------------------------------------------------------------------

=================
Design failures
=================

Each note gives what failed, its cause and the fix. Figures name the run that showed them.

1. Bench figures not read
=========================

The first benches printed their figures with the bench name in front (``gm.deviation_pct = 2.4``), and signoff found no figure. signoff adds the bench name itself, so a deck prints ``deviation_pct = 2.4``. Every bench and both post-processing scripts were changed to the bare names.

2. Logic levels unknown inside the control section
==================================================

The trim, function and gain decks computed thresholds as ``{vdd_d} / 2`` inside ``.control``, where ngspice does not expand parameters, so every measure failed and the run was void. The logic supply now reaches the control section through ``.csparam logic_high = {vdd_d}``.

3. Trim run far over its CPU budget
===================================

The first whole trim run at tt (``signoff sim signoff/channel.toml trim --corner tt``, schematic) was stopped after 10 CPU-minutes against a budget of 4. A profile of its first 0.5 s showed 1,326 timepoints for one comparator decision, a baseline of 1,000 timepoints a second set by the 1 ms print step, and 150 sample strobes in the comparator-offset ramp. The ramp now lasts 96 ticks with 32 strobes (0.125 mV a strobe at the output, over about +-2 mV), and the decks set their maximum step explicitly (10 ms for trim and gain, 5 ms for function). Once the whole trim ran (note 19), each decision cost about 40 CPU-seconds of the whole channel, so the ramp now lasts 24 ticks with 8 strobes (0.5 mV a strobe, over +-2 mV).

4. Offset DAC bench did not converge
====================================

The first dac bench ran over 5 minutes at tt and failed in its operating point, because its own options (gmin 1e-15, reltol 1e-6) stalled the solver and one segment switch (xsega8) had its gate on an undriven net. The gate now goes to code7, the bench keeps the default tolerances with abstol 1e-15, and its 66 operating points became one DC sweep per setting (38 CPU-seconds at tt).

5. Mirrors off the reference ran high at ff_hot
===============================================

Long lv NMOS pass nanoamps with their gate only about 30 mV above the source at ff 70 C, so a diode of ordinary density sat out of saturation and its copies ran up to 45% high. A 2 um copy of a 4 um diode also gave 0.39 in place of 0.5 (narrow-width effect). Every reference unit in ap_bias became four 0.15/60 um devices in series, and every mirror uses one unit width. The common-mode loop's NMOS mirrors and the OTA's steered sinks were rebuilt the same way, as stacks of 0.5/0.13 um segments.

6. Floating and starved bias lines
==================================

The first cut of ap_bias left vbn unconnected, so the common-mode tails floated, and made vcn only 0.10 V at tt, which left the OTA sinks in triode. vbn got its own diode, and ap_cmfb now makes its tail bias locally from vbp. vcn is still low at ff_hot (see signoff/pending).

7. Offset ladder steps broken by leg leakage at ff_hot
======================================================

At ff_hot every ladder leg adds about 6 pA at its output (junction leakage and gate-overlap tunnelling of the 3 um leg drain) against an LSB of about 5 pA, so the 127 to 128 step is -4.4 LSB (dac bench, ff_hot, schematic). A cascode on each leg brings the leak only to 1.6 pA. Not mended yet: legs built from one small repeated unit would make the leak scale with weight.

8. Common-mode loop dead at ff_hot
==================================

At ff 70 C the diodes of the first-cut common-mode loop sat at a few millivolts, the copies lost their ratio and the tails ran about three times high, so the outputs fell to 0 V. The NMOS mirrors became stacks of short segments, the vcmfbn share is formed on a PMOS diode and mirrored across (the sink into the NMOS diode was in triode), and a PMOS copy of the pair current over 32 feeds each output source, which removed a standing 25 mV common-mode offset at tt. Twelve-segment tails brought the common-mode error at +-0.56 V differential at ss_cold from 22 to 7.6 mV (cmloop bench, schematic).

9. Complementary common-mode sense not kept
===========================================

A PMOS difference pair has no room for degeneration at 1.08 V, and an undegenerated PMOS half has a different transfer shape from the NMOS half, which at full swing shifts the common mode by itself. ap_cmfb therefore senses with diode-degenerated NMOS pairs only, whose gates on vcmo keep them conducting at every output level, and its sense drains are folded about 0.15 V below vdda, not near vcmo, because drains near vcmo starved the sense device on a 0.96 V output at ff_hot. This departs from the plan, and the R7, R11 and R12 rows show what it costs.

10. Comparator decided on the strobe's fall
===========================================

The first comparator bench took the first rising edge of cmp, which depends on the latch's arbitrary power-up state, and the first-cut cell kept its input gates on the outputs during the decision. The cell was restructured to sample, open and then fire from the strobe's rising edge, and the bench reads the decision of each strobe half a tick later. At ss_cold both latch nodes crossed the decision detector before they had separated, so the evaluate phase is now a fixed window.

11. Timestep too small at fast edges
====================================

Benches that switch the reset or fire the comparator stopped with "timestep too small", with iref or vcmo named. The default current tolerance of 1 pA is the size of the signals here, so the sign-off options now carry abstol 1e-15 and chgtol 1e-16, and the benches that start from clamped outputs set .nodeset on iref and vcmo.

12. Gain codes never applied
============================

The gain bench altered the gain lines and then called ``reset``, which restored the deck's own values, so every run integrated at code 8 and all four runs printed the same output (0.4551 V at tt). ``reset`` now comes before the alters.

13. Slow bench edges held the kit buffers in their linear region
================================================================

The zero line reached its kit buffer through a 10 us ramp, which held the buffer's first stage between the rails for microseconds and stopped the transient there. A port pin switches in nanoseconds, so the benches now drive the buffers with 10 ns edges.

14. Channel transient stopped at fast edges
===========================================

Assembled in ap_channel, the transient stopped with "timestep too small" at the reset edges and at the first logic outputs, and ngspice named iref, vcmi or vdda#branch. Bisection on copies (gain and supply decks at tt, schematic) showed that the named node is incidental: Newton did not converge at any step, and the cause is the series stacks of equal-gate devices, whose inner nodes carry picoamps (the 4 x 0.15/60 um reference units and the vcn replica stack in ap_bias, the 4- and 12-segment mirrors in ap_cmfb and the steered-sink stacks in ap_ota). Merging every stack into one device of the summed length made the supply and gain runs complete (15.8 nA, 21 CPU-seconds), but it lost the reason the stacks were built (the short segments' higher threshold at ff_hot), moved the core's operating point (Gm 1.80 nS at code 8) and broke the operating point of the cmloop and trimrange benches. The stacks were kept, and the whole-channel benches run with abstol 1e-15 and chgtol 1e-16, which is slow. Attempts so far: option sets (reltol 1e-3 to 1e-4, abstol, chgtol, itl4, gmin, rshunt, trap, maxord), 10 ns edges, and merging the stacks of one, two or all three blocks. A construct without equal-gate series segments that keeps the mirror ratios at ff_hot is still owed (signoff/pending).

15. Co-simulated lines switched together at the first timestep
==============================================================

The bridge holds every logic output low until the first accepted timestep, so the operating point at time zero had zero, cal and code7 low, and all of them switched at once 0.1 ms later, where the transient stopped. The lines that rest high after reset now leave the co-simulation wrapper inverted and pass a kit inverter, so the operating point is already the idle state.

16. Comparator decision too costly to simulate
==============================================

A profile of the channel at tt showed 1,200 to 1,300 timepoints and 30 to 40 CPU-seconds per comparator decision, against about 3 CPU-seconds for the rest of a 400 ms window. The four slow delay chains were replaced by one ramp (a 0.15/60 um PMOS into 390 fF) and the latch clock now comes straight from the level shifter's inputs, which halved the timepoints (1,726 to 843 per decision in a one-comparator deck) and cut the comparator bench from 70 to 19 CPU-seconds at tt. The target of about 150 timepoints is not reached.

17. Comparator output latch metastable at power-up
==================================================

In the gain deck at tt the comparator's output NOR latch (q and q_b) came out of the operating point exactly at its metastable point, 0.525 V, and stayed there until the first strobe, drawing 22.6 uA from vddd. The first decision resolves it, and vdda is not affected, but the cell had no defined power-up state. In the channel the same symmetric state met the first decision, where ngspice also stopped in some runs. Mended: an NMOS holds q low while strobe is low, so the latch rests in a defined state from power-up and between decisions, and the decision is read before strobe falls. The comparator bench at tt still reads its trip point (-0.13 mV), decision time (2.8 us) and idle leakage (0.02 pA) (``signoff sim signoff/channel.toml comparator --corner tt``).

18. Stack-free mirrors lost ff_hot
==================================

One attempt replaced every equal-gate stack with a single device chosen for its operating point at tt: the reference units as 0.15/240 um, the short-segment mirrors as single 0.15/0.13 um devices (short for the higher threshold), the common-mode tails as 0.15/1.5 um (0.15/0.13 um tails gave 52.7 mV of common-mode error), the steered sinks as one 1.2/0.13 um device of eight fingers, and the vcn replica's six-stack as one 0.15/0.3 um device. At tt every block bench still passed (gm 1.87 nS and 2.5%, phase margin 84 deg, common-mode error 6.7 mV, start-up 6.4 ms, trim range 23.6 mV, hold droop 0.84 mV at 70 C), supply and gain completed in 22 and 146 CPU-seconds, and the trim transient reached 0.83 s before it stopped. A whole run (signoff run signoff/channel.toml, schematic) then showed ff_hot lost: the common-mode loop had no unity crossing (cm_error 356 mV), start-up did not settle, the gain bench stopped with the outputs at 0 V, and the node current rose to 122 pA. The tail diodes sit at a few millivolts at ff 70 C, as in note 8. The attempt was not kept. A short tail under a separately biased cascode, checked at all three corners, is the next one to try.

19. Bridged logic edges after long analog steps stopped the channel transient
=============================================================================

The trim and function transients stopped with "timestep too small" at logic edges (trim at 0.02 to 2.8 s at tt), and the Icarus co-simulation printed "time reversal" errors, which void a run. Copies of the trim deck at tt (schematic, 0.03 to 2.2 s each) located it:

- Option sets did not remove it: itl4 30 to 100, gmin 1e-15 to 1e-10, reltol 1e-3 to 1e-6, abstol 1e-14 to 1e-12, rshunt, method trap, maxord 1, trtol 1, KLU, minbreak, and maximum steps from 20 us to 10 ms. Each moved the stop to another edge.
- Merging the series stacks of ap_dac, ap_bias, ap_cmfb or ap_ota one block at a time (note 14) did not remove it either.
- The same edges from PWL sources into the kit buffers ran through, with the channel (0.03 and 0.5 s runs), and so did edges made by an adc_bridge from such sources with a 1 ns delay. The same adc_bridge edges delayed by 0.5 ms stopped at the first delayed edge, as did edges from a d_source and from d_cosim. With a delayed edge, a breakpoint made 1 us before it let the run through; one 10 us or 100 us before did not.

So a bridged edge that reaches the channel after a long analog step stops ngspice's Newton iteration at every step size, and the same edge after short steps passes. The time reversals are a separate matter: d_cosim truncates a step in which the logic has already run, by design, and only the Icarus shim reports it.

Fix: the logic runs as a Verilator image, built by ``make`` with ngspice's vlnggen script, and the co-simulated top (rtl/ap_ctrl_cosim.sv) carries a look-ahead copy of the sequence, clocked 1 us before the main copy and fed the same comparator line. Whenever the copy's outputs change it toggles one more line, pre, whose bridge drives only its own 1 Mohm load (benches/ap_ctrl_boundary.spice), so the analog steps are short for the microsecond before each real edge. A copy of the trim deck with this top ran 2.2 s at tt, five searches, without a stop (630 CPU-seconds; 7,767 timepoints), and the function bench then ran whole at tt (``signoff sim signoff/channel.toml function --corner tt``, schematic, 18.4 CPU-minutes): cosine error 1.30%.

It is not a full cure. The trim bench at tt still stops, now at 6.1155 s, on the edge of a monitor line after the search and the window at the chosen code (signoff/pending). Two further attempts did not help: a relay stage, in which each logic line first ramps a node of its own and an adc_bridge crossing there makes the edge for the buffer, stopped the trim run at 0.4265 s; and looser tolerances (reltol 3e-4 with chgtol 1e-13 to 1e-12) cut the time of a search window by up to four but stopped at the first comparator decision.

The first whole sign-off run with this top (``bash .ci/run`` on a clean clone) gave a residual in 4 of its 18 trim runs: 3.5 and 2.4 mV at tt (samples 5 and 6), 0.83 mV at ff_hot (sample 6), and 573 mV at ff_hot (sample 2). That sample's untrimmed offset, 636 mV at the output or about 25 mV at the input, lies beyond the trim range at ff_hot (22.9 mV), so the search ended at code 0 and raised trim_error, as the logic intends. Two more runs went through but found no comparator flip on the ramp. Several others stopped at their first comparator decision, 3 us after the strobe, with "cause unrecorded". A copy of one of them (tt, sample 2) ran through that decision and the whole search when the comparator line was cut from its adc_bridge, so the stop came from the bridge watching a bare node, which the comparator's driver switches in picoseconds. With the line given its estimated 200 um of wire in ap_channel and received by a kit buffer, whose output the bridge watched, the same copy ran whole (residual 0.57 mV at code 54, untrimmed 358 mV, comparator offset -0.44 mV). That change was not kept: with it the nominal trim run at tt stopped at 2.44 s and the typical function run at 6.53 s (7.28 s without the comparator's q reset of note 17), where the run without it completes.

The same whole run also stopped the hold bench at ff_hot and tt at the sample strobe that follows the judged millisecond, which voided its droop and node-current figures, and stopped the gain runs at ss_cold and ff_hot at a reset edge, where they ran before the comparator and trim-ladder changes of notes 17 and 20. The sample strobe now has a bench of its own (sample), from the same held state, so the hold bench prints its droop and node current whatever the strobe does (0.53 mV at tt and 1.46 mV at ff_hot, 70 C). The sample bench itself stops at the strobe at tt and ff_hot.

20. Trim ladder polarity opposite to the search
===============================================

The first trim run that went through several searches (the copy of note 19) showed the search walking away from zero: the first window at code 128 ended at +0.3 mV, the search cleared bit 7, and the next window ended at +278 mV. ap_ctrl's search assumes that a higher code raises outp - outn, while the trimrange bench (tt, schematic) nulled code 255 with +23.6 mV at the input, so a higher code lowered it. No earlier bench ran the search on the transistors. ap_core now connects the ladder's halves the other way round (sb, sa), and trimrange prints -23.6 mV at code 255 and +23.8 mV at code 0 (trim range 23.6 mV, unchanged).

21. Comparator reset kicks vcmo
===============================

A comparator bench copy with vcmo driven through 100 Mohm and 20 fF, as the bias cell drives it in the channel, showed vcmo rising by 0.32 V when the strobe falls (0.03 V with the bench's own 100 kohm and 2 pF). The input gates float while the latch fires, follow the pair's sources up, and are then reset into vcmo with that charge. The common-mode loop and the reset switches share vcmo, so the kick reaches them. Not mended yet: the hold bench's sample_step row includes the effect on the outputs, but the gates need resetting after the pair's sources, or a reset node of their own.

22. Gm curve read from a noisy derivative
=========================================

The first gm run on the extracted core (``signoff sim signoff/channel.toml gm --corner tt``) gave a flatness of 8.95%, against 3.13% on the schematic. The curve itself had not moved: the point-to-point derivative of the 1 mV sweep scattered by about 2% from point to point, in both views, and the one-sided derivative at +20 mV reached 9%. Tighter tolerances did not remove the scatter (abstol 1e-13 and 1e-14, vntol 1e-9), and abstol 1e-15 stopped the operating point. The bench now sweeps to +-22 mV and takes each point's Gm as the slope over 4 mV centred on it, which gives 2.62% at tt on the extracted core, with the two ends within 0.1% of each other.

23. Commutator latch stalls the operating point at ss
=====================================================

The hold bench at ss_cold, 70 C, stopped in its operating point with every node at NaN, after gmin and source stepping had failed (``signoff sim signoff/channel.toml hold --corner ss_cold``, extracted core). At ss_cold, 0 C, the same deck printed figures, but its operating point had failed as well and ngspice had fallen back to a supply ramp, which drops the .ic. Its outputs started near 0 V in place of 0.80 and 0.30 V, so the 0.03 mV of droop that it printed means nothing. Copies of the deck at ss, 1.08 V, 70 C located the cause. The bias cell alone converged, and so did the channel with the commutator replaced by two 10 kohm resistors. The commutator alone converged only by source stepping. Its break-before-make pair (two NOR gates that see each other through delay cells) gives Newton no path from zero on ss devices at 1.08 V, although basis sets its state. A guess for the two NOR outputs in the hold state (.nodeset of xchannel.xswitch.straight_x at vdd_d and of xchannel.xswitch.cross_x at 0) let the operating point converge by dynamic gmin stepping at both temperatures. The copies then printed a droop of 0.35 mV at 70 C and 0.14 mV at 0 C, with the outputs starting at 0.80 and 0.30 V. tt and ff_hot converge without the guess.

Mended in ap_switch, with no guess in the bench. The two phases no longer see each other: a phase closes only when basis and a copy of it delayed by one kit delay cell agree, and opens as soon as basis leaves it, so every drive node is a plain function of basis and the break-before-make gap is the delay cell. A holding device on the delayed nodes, as the comparator got in note 17, was not used, because forced by basis it would close the new phase before the old one had opened. In a transient of the switch alone (basis through a kit inverter with 10 ns edges, 100 fF on ip and in) the gap between the two NMOS drives at half supply was 0.39 to 0.43 ns at tt, 0.54 to 0.59 ns at ss_cold and 0.32 to 0.35 ns at ff_hot, against 0.45, 0.64 and 0.36 ns with the latch, and the net charge into inp at an edge stayed within 3 aC in both forms. The hold bench at ss_cold then converged by dynamic gmin stepping at both temperatures, with the .ic kept, and printed the droop of the guessed copies, 0.35 mV at 70 C and 0.14 mV at 0 C. At tt and ff_hot it printed 0.47 and 1.17 mV at 70 C, as before, and the ff_hot node current stayed at 17.8 pA (``signoff sim signoff/channel.toml hold --corner ss_cold``, then tt and ff_hot, extracted core with the other cells as in this note). The sample bench at ss_cold, 70 C, now passes its operating point as well and stops at the comparator decision, 3.7 us after the strobe, as at tt and ff_hot (note 19).

24. Common-mode start-up too slow at ff, 1.32 V, 0 C
====================================================

In the crossings run (``make crossings``, schematic) the output common mode started from vdda settled in 10.2 ms at ff, 1.32 V, 0 C against the 10 ms row, timed from the start of the supply ramp. A copy of that run showed the outputs falling at 68 mV per ms, about 2 nA on 30 pF, with vcmfbn at its ceiling, so the steered sink's largest current sets the time. That current scales with the vbp reference of ap_bias, which sets every current of the common-mode loop. Two attempts in ap_bias, each checked on a copy of the project with ``signoff sim crossings/crossings.toml``:

- vbp from two reference units (2 nA), with the vbn and vcn copies resized to keep their currents: start-up 6.2 ms at ff_cold, but the common-mode error at +-0.56 V rose from 7.6 to 28.0 mV at ss, 1.08 V, 0 C, and fell from 51.0 to 10.9 mV at ff, 1.08 V, 70 C.
- vbp at 1.5 nA: start-up 7.8 ms at ff_cold, with 16.0 mV of common-mode error at ss, 1.08 V, 0 C and 27.3 mV at ff, 1.08 V, 70 C.

More loop current costs the sense pairs their headroom at ss, 1.08 V, 0 C, so neither change was kept. A slew boost inside ap_cmfb that acts only on a large common-mode error is the next attempt.

25. Gain ladder pass devices conduct with vdda above vddd
=========================================================

With vdda at 1.32 V and vddd at 1.08 V (analog_high in the crossings run, schematic), the dac bench gave a half current of 1.10 nA at gain code 8 against 2.80 nA at tt, and the gm bench gave 0.74 nS against 1.86 nS. An operating point of the gm deck at that crossing showed each of the three open gain bits returning 0.30 nA into idac. Their pass devices are PMOS with their bulk on vdda and their gate at vddd, and the pull-up device lifts the unit gates to vdda, so the pass device sees 0.24 V of source-gate voltage while it should be off. The 0.9 nA takes nearly half of the 2 nA ladder reference. Not mended yet: the pass gates need a vdda-level drive, or a switch that stays off with its gate 0.24 V below its source.

26. Supply bench starts from an unpowered analog side
=====================================================

The supply bench (``signoff sim signoff/channel.toml supply --corner tt``, extracted core) reaches its operating point only through ngspice's transient fallback, after gmin and source stepping have failed. The commutator is not the cause: the operating point failed in the same way with the commutator replaced by two 10 kohm resistors, and converged by dynamic gmin stepping with vdda at 1.2 V from time zero. The deck ramps vdda from 0 V while vddd is already at 1.2 V, so at time zero every analog node is held only by leakage. In a copy of the deck with vddd ramped beside vdda, the operating point converged by dynamic gmin stepping, but the averaged vdda current fell from 15.13 to 14.22 nA. Both runs stayed flat to 0.01 nA over every 5 ms of the 10 to 30 ms window, and idac sat 3 mV higher in the second, so the figure depends on the start through a node that settles over far more than 20 ms. Not mended yet.

27. Offset ladder legs leaked the same at every weight
======================================================

Note 7 left the 127 to 128 step at -4.45 LSB at ff_hot (dac bench, schematic). An operating point of a copy of the dac deck at codes 127 and 128 put each leg's excess over its channel current at 6.1 pA, of which 3.3 pA was the junction of its 3 um p+ drain to the vdda well and 2.7 pA the gate overlap of that drain, against an LSB of 4.6 pA a leg. Code 128 moves one segment leg to sa and four R-2R legs away from it, and the R-2R inner nodes added 8 pA more to the lower bits, so the step lost about five LSB.

Three attempts were made:

- One device a leg, with every divider unit narrow and long at the same 36 um2 (0.5/72 um and 0.4/90 um, halves and reference included). With 0.4/90 um the step came to 1.20, 1.07 and 0.73 LSB at tt, ss_cold and ff_hot, but the divider was then only about 1.3 times as strong as the gain sources, against 71 times before, so the half current over the gain codes at ss_cold shrank from 2.05 to 3.58 nA down to 2.32 to 3.19 nA, and Is at ff_hot fell by a fifth. With the halves as single wide devices of the same W/L the trim share moved from 20% to between 23 and 31% over the corners, because the narrow units lose strength to the narrow-width effect.
- Every trim unit on a string of fingers 16 times its strength, each LSB of code[3:0] leaving through one 0.3/1.2 um finger in place of the R-2R ladder, so drain width, and with it the leak, scales with weight; a segment's string is four 1.2 um fingers with the drain width and gate edge of the 15 fingers below it, and the halves have strings of the same density. The dac bench gave 0.86, 1.12 and 0.70 LSB (``signoff sim signoff/channel.toml dac --corner tt``, then ss_cold and ff_hot, schematic), the trim share stayed at 20.0 to 20.1%, and the extracted trim range was 23.86, 24.56 and 23.19 mV with core.toml clean. But the cmloop bench at ff_hot no longer reached its operating point at zero differential, on the schematic as well, so cm_phase_margin had no figure there. With 16 separate fingers on every segment the steps were 0.99, 1.00 and 0.91 LSB, but the extracted core grew by 290 devices and its trimrange run at ff_hot fell back to a transient operating point (3.8 CPU-minutes).
- The same strings with none under the halves. cmloop at ff_hot converged again (phase margin 85.95 deg), the steps stayed at 0.86, 1.13 and 0.70 LSB, the trim share became 19.0, 18.9 and 20.5% at tt, ss_cold and ff_hot, and the extracted trim range 22.75, 23.35 and 23.66 mV. Two operating points of the extracted trimrange run at ff_hot converged only through the transient fallback, and in the planted layout fault's run one of them failed, so the fault gave no figure and core.toml failed.

None is kept, and the step stays at -4.45 LSB at ff_hot. The string design meets the row at every corner; what it needs is an operating point that converges without help in the cmloop and extracted trimrange decks, for instance by a guess for the string nodes in those decks, or by fewer inner nodes under the halves.

28. Output node current set by the output cascodes
==================================================

The hold bench gave 22.2 pA of node current at ff_hot against 1 pA, and 88.9 pS of slope against 1 pS (schematic). An operating point of a copy of the deck with the outputs forced to 0.80 and 0.30 V, printing the terminal currents of every device on the outputs, located it. Of the 39.7 pA by which the two outputs' currents differed, the 8/2 um PMOS cascodes gave 18.8 pA (drain junction to the vdda well, which leaks more at the low output, and gate overlap), the 8/4 um NMOS cascodes gave 9.2 pA of gate overlap, because vcn sits at 27 mV at ff_hot and the high output's drain edge sees 0.77 V, and the NMOS cascodes' output conductance gave about 10 pA, because their sources moved 9 mV for 0.5 V at the output. The comparator's sample switches gave 0.35 pA, the reset switches 0.08 pA and the common-mode sense gate on the low output 0.3 pA. Single-device runs at ff, 70 C, 0.65 nA showed that lv NMOS cascodes reach an intrinsic gain of only 20 to 190 there (0.15 to 8 um wide, 1 to 8 um long), against 1,700 to 7,000 for lv PMOS.

Three attempts were made:

- PMOS cascodes of 0.3/4 um, with their gate from a local replica that sits on a weak 0.3/80 um device with the same gate, so srcp and srcn stay 0.10 V (ss_cold) to 0.16 V (ff_hot) below vdda. The PMOS share fell from 18.8 to 0.5 pA, and the node current at ff_hot to 11.5 pA on the schematic and 9.90 pA on the extracted core (39.6 pS, droop 0.65 mV, ``signoff sim signoff/channel.toml hold --corner ff_hot``). gm_flatness stayed met (3.33, 3.10 and 2.08% at tt, ss_cold and ff_hot), start-up took 7.88, 8.87 and 8.01 ms, and with the third form of the string ladder of note 27 the cmloop bench gave 85.7, 88.1 and 86.0 deg with 7.86 mV of common-mode error at ss_cold. With the present ladder, though, the cmloop bench at tt no longer reached its operating point, so it was not kept.
- NMOS cascodes of 0.3/8 um as well, with their gate from a replica over a weak 0.3/80 um NMOS. At ff_hot the node current fell to 6.0 pA, but a long lv NMOS is nearly as strong as the replica at 0 C, so the sinks sat at 37 mV at ss_cold, 70 C and the node current rose to 13 pA there. Shorter weak devices (0.15 um wide, 0.5 to 2 um long) held the sinks lower still. Not kept.
- NMOS cascodes of 0.15/16 um, with their gate from a narrow replica over a follower on vcn at the old cascode's density, so the sinks keep 0.15 to 0.17 V at every corner. The node current came to 2.55 pA at ff_hot (10.2 pS), 0.87 pA at tt and 0.20 pA at ss_cold, all at 70 C on the extracted core, with the hold droop at 0.17 mV. The gm bench at ss_cold then lost its output-resistance sweep: the operating point at 0.1 V of held output difference failed in gmin and source stepping and in the transient fallback, also on the schematic, so the gm_flatness row could not be read there. Not kept.

None is kept, and the node current stays at 22.2 pA at ff_hot on the schematic (17.8 pA on the extracted core, note 23). About 18 pA of the difference between the outputs comes from the NMOS side, so the third attempt's cascode with a bias that converges in the gm bench, together with the first attempt, is the next one to try, with every bench's operating point checked at every corner. The comparator's sample switches alone give 0.7 pS of slope at ff_hot, so the 1 pS budget also needs their output-side devices reworked.

29. Channel transients stop at switching events
===============================================

The gain, sample, trim and function benches stop with "timestep too small" at a reset edge, at a comparator decision or at a bridged logic edge (notes 11, 14, 16, 19). Every figure below is from a copy of a bench deck run on its own (schematic, one ngspice thread) unless a signoff command is named.

The gain run at ss_cold never reached a reset edge. Its operating point failed after gmin and source stepping, so the transient started with every node near 0 V and stopped at 5.8 ms, while vcmo was still rising, with trouble named at iref. A .nodeset on iref and vcmo, as the sample bench already had, lets the operating point converge. At ff_hot the run at code 13 then stopped inside the 10 ns fall of the zero line at 2 ms, while the first stage of its kit buffer switched, with trouble named at vdda#branch. The run at code 8 had passed the same edge.

Breakpoints are not merged here. This ngspice is built with XSPICE, which sets the breakpoint resolution to ten times delmin (1e-10 of the maximum step, 1 ps at 10 ms) rather than 5e-5 of the maximum step. A deck with a 10 ns PWL edge at 2 ms and a 10 ms maximum step placed timepoints at 2.000000, 2.000001, 2.000003, 2.000007 and 2.000010 ms, and one with an edge at 6.1155 s resolved it as well. The delmin option had no effect on the stops.

The stops follow no option. Runs of the first zero edge at each gain code, 0 to 15, stopped at ff_hot at codes 4, 11 and 13 (at 2.0000046, 2.00001 and 2.01066 ms, each on vdda#branch) and at no code at ss_cold. The same run passed or stopped with the length of the transient (12 against 804.5 ms), with a zero-volt source added in series with a block's supply, and with abstol. Code 14 passed at abstol 1e-15 and 1e-14 and stopped at 1e-13, while code 13 stopped at 1e-15 and passed at 1e-14 and 1e-13. With itl4 at 100 a stop stayed at the same time. A PWL corner 1 us before each zero edge let one run through and stopped another at the 2 ms edge.

The gain bench is mended. Its supplies, reference supply, inputs and MCU lines are now Norton equivalents (1 ohm supplies, 10 kohm inputs, 1 kohm port pins), so no voltage source puts a nanoamp branch current into the matrix. With Norton supplies the three ff_hot runs that stopped on vdda#branch ran through. The bench now runs through at every corner, and its schematic runs are faster and smoother from code to code than before. At ss_cold the outputs of codes 8, 10, 11 and 12 divided by 20 plus the code fall evenly from 15.89 to 15.83 mV, where the old deck's runs stepped by 0.9% between codes 8 and 10.

The comparator decision fails only inside the channel. Twelve runs of the sample bench's hold state with one strobe, held differentials from -0.5 to +0.5 V and the trim bench's 10 ms maximum step (tt, 27 C) are the test set of the table below. Each stop came 1.5 to 2.4 us after the strobe, while the sample ramp rose through 0.3 to 0.46 V and before the latch fired, and named iref, or vdda where the supply was a Norton source.

.. list-table::
   :header-rows: 1

   * - Variant of the 12 runs
     - Runs that stop
   * - as the channel is built
     - 6 (5 at 70 C)
   * - 10 us maximum step, as in the sample bench
     - 4
   * - comparator alone on 30 pF, same strobe and step
     - 0
   * - channel with a fast edge elsewhere and no strobe
     - 0
   * - comparator fed by its own vcmo source through 100 kohm
     - 3
   * - 1 pF reference line on iref
     - 7
   * - bias stacks merged into single devices (a test only)
     - 7
   * - every equal-gate stack in ap_bias, ap_cmfb, ap_ota and ap_dac merged (a test only)
     - 6
   * - pivrel 0.1
     - 8
   * - KLU
     - 12, in the operating point
   * - Norton supplies
     - 11
   * - firing stack with the ramp device at the bottom, so ls_x no longer floats
     - 3 (3 at 70 C)
   * - firing stack clocked by strobe and conn_b, with the ramp on the NOR alone
     - 3

A decision thus stops in about half of the runs whatever the options, and only when the comparator fires within the channel. The bias stacks of note 14 are not the cause. The two firing-stack variants halve the count but do not remove it, so the cell was not changed.

The trim bench was run with Norton sources and with every bridge output on its own 1 Mohm load, driving a 1 mS transconductance into a 1 kohm port pin (tt, nominal, schematic). It stopped at 2.8415 s, 3 us into the seventh decision, with "cause unrecorded", while the ramp crossed the NOR threshold (ramp 0.587 V, conn 0.88 V). With itl4 at 100 it stopped at the same time, and with abstol at 1e-14 at the second decision (0.8265 s). Neither change was kept for the trim and function benches.

Results with the mended gain bench (``signoff sim signoff/channel.toml gain --corner tt``, then ss_cold and ff_hot, extracted core) are in the table below. The sample bench on the extracted core gave 1.03% at tt and 1.13% at ff_hot, and stopped at the strobe at ss_cold (``signoff sim signoff/channel.toml sample``, 70 C).

.. list-table::
   :header-rows: 1

   * - Corner
     - Best code
     - Output
     - CPU-seconds
   * - tt
     - 9
     - 0.5032 V
     - 108
   * - ss_cold
     - 10
     - 0.4933 V
     - 191
   * - ff_hot
     - 8
     - 0.4836 V (code 9 gave 0.5345 V and code 10 0.5185 V)
     - 214

Not mended: the trim and function benches still stop at comparator decisions, and the sample bench at ss_cold. A decision within the channel fails to converge at every step size, and the element that refuses to converge is not yet found.

30. Conversion gain at ff_hot set by the output-node leakage
============================================================

With the committed core the gain bench at ff_hot (``signoff sim signoff/channel.toml gain --corner ff_hot``, extracted core) reached only 0.4632 V at the top gain code, 15. The hold bench at ff_hot puts 88.9 pS of leakage slope on each output (note 28), which with 30 pF is a time constant of about 0.34 s, so the integrator loses a large share of a 400 ms window, and no gain code is left to make it up. A copy of the project with the narrow output cascodes and the replica cascode bias of note 28 (attempts 1 and 3 together) gave 3.46 pA and 13.9 pS on the outputs at ff_hot (hold bench, extracted core), and the gain bench at ff_hot then met its row with 0.4883 V. In the same copy gm_flatness was met at every corner (2.61%, 2.45% and 2.43%), hold_droop was 0.075 mV at ss_cold and 0.23 mV at ff_hot, cm_startup 7.5, 9.0 and 8.1 ms, trim range 24.4 mV at ss_cold and 22.8 mV at ff_hot, and supply current 17.9 nA at tt. The gain bench lost its operating point at tt and ss_cold, and so did the cmloop bench at ss_cold, whose load copy of the OTA has its pair off, so its replica bias carries no current. Guesses for the outputs and vcmo mended the gain bench at tt but not at ss_cold, and guesses for the replica nodes did not mend the cmloop bench. The change was not kept. A cascode bias that does not depend on the pair's own current is the next attempt.

31. Gain ladder steered at the unit drains
==========================================

Note 25 was attacked by leaving every gain unit's gate on idac and steering its drain instead. Each gain bit got one PMOS switch from its units' drains to sum, with its gate on the bit's complement, and one PMOS switch from the same drains to vssa, with its gate on the bit, so an open bit spills its units' current to vssa. No switch then touches idac or a unit gate, and the switch to sum has its source on sum, which sits at most 0.13 V above vddd at analog_high in place of 0.24 V. Single-device operating points (tt, 27 C) gave 0.31 nA through a 0.15/2 um PMOS at 0.24 V of source-gate voltage and 4.8 pA at 0.13 V. An NMOS spill switch was ruled out, because a 0.15/2 um lv NMOS with 1.2 V across it and its gate at 0 V passes 48 pA at tt and 2.9 nA at ff, 70 C.

Three forms were tried:

- Switches of 0.15/10 um. The on switch to sum lost 71 pA of its bit's current through gate tunnelling (1.1 V on 1.5 um2, operating point of a copy of the dac deck at tt, gain code 15), so the half current at gain code 15 fell from 3.52 to 3.33 nA and the gain steps ranged from 1.87 to 6.38% (``signoff sim signoff/channel.toml dac --corner tt --schematic``).
- The switch to sum 0.15/1 um, the spill switch 0.15/10 um. At analog_high the dac bench gave a half current of 2.79 nA at gain code 8 (1.10 nA before) and the gm bench 1.878 nS and 2.55% (``signoff sim crossings/crossings.toml dac --corner analog_high``, then ``gm``, schematic). At logic_high the dac bench now ran through, with an offset ladder step of 1.05 LSB. At tt the half current was 2.79 nA against 2.80 nA before, with gain steps of 2.81 to 4.85%. The gm bench at ss_cold (extracted core) then fell back to a transient operating point in seven of its output-resistance points, took 5.5 CPU-minutes against 31 CPU-seconds, and gave an output resistance of 0.0044 Tohm against 0.143 Tohm. Copies of that deck's upward sweep converged without help with the spill switch at 0.15/2, 0.15/0.5 and 1/0.13 um, and fell back with 0.15/10 um.
- The spill switch 0.15/2 um. The dac bench gave 0.995, 0.985 and -4.44 LSB at tt, ss_cold and ff_hot (schematic), 0.916 LSB with a half current of 2.80 nA at analog_high and 1.056 LSB at logic_high. On the extracted core, gm_flatness was 2.51, 2.70 and 3.52% (2.62, 2.84 and 2.52% before) with the output resistance back at 0.143 Tohm at ss_cold, and the trim range 23.63, 24.40 and 22.83 mV, all without a transient operating point. ``signoff run signoff/core.toml`` ended in SIGNOFF PASS. But the gain bench at tt (``signoff sim signoff/channel.toml gain --corner tt``, extracted core) lost its operating point: code 8 reached it only through the transient fallback, and the runs of codes 9 and 10 stopped in it with "timestep too small". An operating point of a copy of that deck at code 8 fell back and settled with both outputs at 0.15 V and sum at 0.88 V. With the spill switch at 0.15/0.5 um the same copy converged directly, with the outputs at 0.60 V and sum at 1.09 V.

In a copy of the project with the spill switch at 0.15/0.5 um, though, the gm bench at ss_cold (extracted core) fell back twice in its Gm sweep and gave 1199% for gm_flatness, and the gain bench at tt again reached its operating point at code 8 only through the transient fallback.

None is kept, because conversion_gain at tt lost its figure with the third form (0.5052 V at code 11 without the change, same command) and gm_flatness at ss_cold with the smaller spill switch. The drain-steered ladder removes the analog_high failure, but the size of the spill switch alone moves the gm and gain decks' operating points from convergent to not (note 14). A guess for the spill drains and sum in those decks, or spill drains held near sum rather than near vssa, is the next attempt.

32. Comparator decisions stop the channel transient
===================================================

The sample, trim and function benches stopped with "timestep too small" 1.5 to 4.5 us after a sample strobe, while the comparator's ramp crossed the threshold of its NOR gate, with iref or vcmi named. Twelve copies of the sample bench with one strobe each, at held differentials from -0.5 to +0.5 V and a 10 ms maximum step, are the test set (schematic, tt at 27 C and ss at 70 C). As built, 8 of 12 stopped at tt and 6 of 12 at ss.

The named node is incidental. With 1e30 ohm probes placed ahead of every comparator node in the netlist, the first probe was named, and with the order reversed the last one was, so every node failed its convergence test at the smallest step. The cause is in the simulator's retry. After a rejected step, ngspice cuts the step by eight and solves again, and its built-in devices restart from voltages predicted from the accepted states, but the kit's compiled PSP devices restart from the last iterate of the failed solve. The steps grow to 0.6 to 0.8 us on the linear ramp, the next step contains the NOR output, the level shifter and the latch switching together, and that solve fails. In the runs that go through, the same failure occurs and the retries recover, while in the others every retry starts further from the solution until the step reaches its minimum.

The runs of the table below located it (counts of 12, tt unless named).

.. list-table::
   :header-rows: 1

   * - Variant
     - Runs that stop
   * - as built
     - 8, and 6 at ss
   * - vcmo from an ideal source (a test only)
     - 1
   * - vcmo from an ideal source through 1 kohm, through 1 Mohm
     - 2, 4
   * - 1 pF or 5 pF on vcmo
     - 3, 4
   * - every bias output from an ideal source (a test only)
     - 0
   * - iref held by an ideal source
     - 4, with vcmi named
   * - itl4 50, with the 0.3 us limiter below
     - 2, the same two runs
   * - breakpoints every 100 ns for 6 us after the strobe
     - 0, at 40 to 118 CPU-seconds a run
   * - step limiter decaying with 0.15 us
     - 0, and 5 at ss, where the decision comes after the limiter has decayed
   * - step limiter decaying with 0.3 us
     - 2, and 0 at ss
   * - step limiter decaying with 0.2 us
     - 0, and 1 at ss

The step limiter is a bench node that senses strobe through a voltage-controlled source and decays through 0.2 ohm into 1 uF from each strobe edge, so the truncation error holds the steps near 50 ns for about 4 us and the decision is never taken in one long step. It loads no circuit, and the sample bench now carries it. The same limiter in the co-simulation boundary stopped a 40 ms copy of the trim deck at 4 us and at 21.5 ms, with its own branch named, where the copy without it ran through, so the trim and function benches do not carry it. A limiter for those benches needs a smaller current scale that does not disturb the power-up.

The kick of note 21 was measured with the comparator alone, holding 0.80 and 0.30 V on 30 pF, with vcmo fed from 0.6 V through 100 Mohm and 40 fF (tt, 27 C). When strobe fell, vcmo rose by 238 mV and then fell to 47 mV below its level, because the gates were reset while the tail still held the pair on and the gates bootstrapped. With the reset released by a NOR of strobe and the ramp, the peak was 156 mV. With the reset released by a NOR of strobe and the tail, so that it waits for the pair's sources to discharge, the peak is 2.3 mV and the dip 63 mV, with the same 19 mV left 0.5 us later, which is the net charge of the full-scale gates. The cell now resets the gates that way. The comparator bench gives trip points of -0.130, +0.067 and -0.126 mV, decision times of 2.79, 4.10 and 2.11 us (3.10 us at ss_cold before) and idle leakage of 0.022, 0.005 and 0.012 pA at tt, ss_cold and ff_hot (``signoff sim signoff/channel.toml comparator --corner tt``, then ss_cold and ff_hot, 29, 29 and 24 CPU-seconds).

With both changes, the sample bench gives 1.033, 0.956 and 1.137% at tt, ss_cold and ff_hot, 70 C (``signoff sim signoff/channel.toml sample --corner ss_cold``, and the same at tt and ff_hot, extracted core, 41, 42 and 34 CPU-seconds). The nominal trim run at tt with the limiter in the boundary stopped at 21.5 ms (``signoff sim signoff/channel.toml trim --corner tt --samples 0``, extracted core). Without the limiter and with the gate reset above, the same run had not stopped after 26 CPU-minutes and was ended there without figures. Not mended: the trim and function benches still meet the failed retry at every decision and every bridged edge, and a decision still costs about 600 timepoints.

The comparator change and the sample bench's step limiter were not kept. On a copy of the project with both, the sample bench met its row at ss_cold (0.956% at 70 C, extracted core) and the hold bench was unchanged at every corner (0.47, 0.35 and 1.17 mV of droop at 70 C at tt, ss_cold and ff_hot), but the gain bench lost its operating point at tt and ss_cold (``signoff sim signoff/channel.toml gain --corner tt``, extracted core), and conversion_gain is met at tt without the change.

33. Class-AB output steering with a dead zone for the sinks
===========================================================


The offset of the core was shared out by device group on scratch copies with mm_ok=0 outside each group (``signoff sim signoff/channel.toml gm --corner tt --schematic --samples 20 -j 2``): steered sinks 34.4 mV, steered sources 4.68 mV, mirror return 4.19 mV and output cascodes 0.21 mV, against 27.7 mV for the whole core (offset budget, section 2). An operating point of the gm deck also showed that the long mirror diodes sit at 62 mV at tt and 14 mV at ff_hot, out of saturation, so at ff_hot each output unit carries 0.64 nA against 0.22 nA in a diode unit, and with the steered sink each NMOS output branch carries 1.5 nA there. That branch current sets the output resistance of 12.6 Gohm at ff_hot (gm bench, schematic).

The first attempt let the common-mode loop steer only a small part of the branch at balance:

- mirror diodes, 16:1 units and return copies of 0.5/60 um (30 um2);
- each output source fed three quarters of (ia + ib)/32 through three 0.5/20 um PMOS units from an 8-unit diode, so the loop always supplies the last quarter (about 45 pA) through the steered sources;
- steered sources of six 0.3/1 um units on a 0.3/1 um vcmfbp diode, which in ap_cmfb took ys less the whole of yr;
- the vcmfbn diode took yr less nine eighths of ys, so the steered sinks stay off until the common mode is several millivolts high.

The gm bench held each output at vcmo, which opens the common-mode loop, so the steered currents followed the sense pairs' mismatch and one sample read 242 mV. The bench was changed to hold only the difference of the outputs, through a 0 V source with 1 Mohm in series; a bare source between the outputs lost the operating point at tt. With that bench the offset sigma was 6.5 mV over 19 of 20 samples (one lost its operating point), and the groups alone gave steered sinks 0.90 mV (16 of 20 samples converged), steered sources 1.72 mV (18 of 20), mirror return 1.74 mV (20 of 20) and mirror units 2.41 mV (18 of 20), about 3.6 mV together. The gap to 6.5 mV comes from the common-mode loop's own mismatch: its 0.5/0.13 um four-segment mirrors have about 0.26 um2 of gate, roughly 20% of current sigma, so in some samples the sinks conduct at balance and their poor matching returns. The output resistance at tt rose from 0.083 to 0.156 Tohm. The cmloop bench at tt gave 88.5 deg at 59 Hz (252 Hz before) and 6.6 mV of common-mode error at full swing. The startup bench gave 10.66 ms at tt and 11.77 ms at ss_cold from vssa (8.92 and 10.96 ms from vdda), and at ff_hot the common mode started from vdda did not settle within 10 mV. With the loop steering on the source side alone, its gain fell fourfold, and above balance only the 45 pA difference pulls the outputs down until the sinks leave their dead zone. Not kept.

34. Stronger steered sources and a weaker mirror return
=======================================================

On a copy of note 33's design, the steered sources became twelve 0.3/1 um units and the return two thirds of (ia + ib)/32 through two units from a 6-unit diode, so the sources carry about 60 pA at balance and reach 6 nA. The startup bench gave 6.0 and 6.4 ms from vssa at tt and ss_cold, but 8.89 ms at tt and 10.60 ms at ss_cold from vdda, and at ff_hot the common mode from vdda did not settle. The cmloop bench at tt gave 87.8 deg at 61 Hz but 22.8 mV of common-mode error at full swing (``signoff sim signoff/channel.toml startup --corner tt --schematic -j 2``, then cmloop, schematic). Not kept.

35. Steered sinks without a dead zone
=====================================

On the copy of note 34, the vcmfbn diode took yr less the whole of ys, so the sink and source lines split the fold currents with no gap. The startup bench gave 8.11 and 8.69 ms at tt and ss_cold. At ff_hot the common mode from both rails ended 21.4 mV high, because the steered sinks' off current (280 pA a side at ff_hot, from a single-device DC sweep of the stack with its gate at 0 V) exceeds the 60 pA that the sources carry at balance, so the loop settles with the source line partly on. The cmloop bench gave 76.5 deg and 77.7 deg and 13.0 and 16.1 mV of full-swing common-mode error at tt and ss_cold, against 10 mV. The gm bench at tt lost its nominal operating point, and 15 samples of 20 gave an offset sigma of 26.5 mV, because the loop's own mismatch now puts the sinks into conduction at balance in most samples. Not kept.

None of notes 33 to 35 is kept, so the output stage is as landed and offset_3sigma reads 76.9 mV (``signoff sim signoff/channel.toml gm --corner tt --schematic --samples 20 -j 2``). The steering split needs common-mode mirrors whose matching is better than the balance share it sets (about 2% of 0.25 nA, so tens of um2 a copy rather than 0.26 um2), a steered sink that leaks under about 50 pA at ff_hot when off, and a loop gain that stays near the landed 250 Hz. The output conductance was not attacked in this round: the low branch currents of note 33 gave 0.156 Tohm at tt against the 0.7 Tohm that R20 asks for.

37. vcmo reference sinks drew the reference current
===================================================

The first cut of the vcmo reference and follower took its sinks from iref, as 0.15/60 um reference units in series (eight for each 0.5 nA follower sink, four for each 1 nA of the follower's tail). That put about 430 um2 more lv NMOS gate on iref, and its tunnelling current left the reference diodes short of current: the dac bench at tt gave a half current of 2.67 nA at gain code 8 against 2.80 nA before (``signoff sim signoff/channel.toml dac --corner tt --schematic``). The sinks now copy a 0.5 nA share of vbp onto stacks of four 0.5/0.13 um segments, as the common-mode loop's mirrors do, and the same bench gives 2.81 nA.

38. vcmo follower out of saturation at ff_hot
=============================================

With an input pair of 8/10 um at 5 nA a side, the follower's feedback device, whose gate and drain are both on vcmo, sat with 47 mV across it at ff_hot, under 4 UT, and vcmo came out 30 mV above its reference (0.569 V against 0.539 V, operating point of ap_bias alone on a scratch deck, ff_hot). Pairs of 1/40 um hold about 0.15 V of gate-source voltage there, and the follower's offset became 4.8, 2.3 and 7.8 mV at tt, ss_cold and ff_hot.

39. vcmo recovery after a reset set by the follower's transconductance
======================================================================

A closed reset ties both 30 pF outputs to vcmo, and at full scale their common mode sits several millivolts from vcmo (the common-mode loop's full-swing error), so the follower has to move 62 pF. With a 4 nA tail the recovery to within 1 mV took 1.57 ms at tt (startup bench, schematic), a time constant of about 1 ms. A larger decoupling capacitor only lengthens it, and a single-stage follower's output resistance is 1/gm whatever its gain, so the tail became 10 nA and the recovery 0.76, 0.45 and 0.70 ms at tt, ss_cold and ff_hot (``signoff sim signoff/channel.toml startup --corner tt,ss_cold,ff_hot --schematic``). While the reset stays closed, the outputs' own common-mode current loads vcmo: at ff_hot it holds 1.08 mV below its level before the reset until the reset opens, and returns within 1 mV 2.4 us after. The startup bench times the closing edge against the level at the end of the reset and prints that shift (reset_shift_mv) beside it.

40. vcmo level at the corner crossings
======================================

The vcmo reference is twice the difference of a PMOS and an NMOS gate voltage, with the PMOS at four times the NMOS current density. Process moves the two kinds alike, but the difference still falls by about 60 mV from ss to ff at a fixed temperature and rises by about 60 mV from 0 to 70 C at a fixed process, and the two cancel only along the ss_cold to ff_hot diagonal. An operating point of ap_bias alone (scratch deck, iref 4 nA, a PMOS diode on idac) gave the levels of the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcmo
   * - tt, ss_cold, ff_hot
     - 0.551, 0.543, 0.546 V
   * - ss, 1.08 V, 70 C
     - 0.606 V
   * - ff, 1.08 V, 70 C
     - 0.541 V
   * - ff, 1.32 V, 0 C
     - 0.487 V
   * - vdda 1.32 V with vddd 1.08 V, and the reverse
     - 0.553, 0.549 V

Not mended: a level within 20 mV at the off-diagonal crossings needs a reference whose process and temperature terms cancel separately.

41. Comparator offset three times its budget
============================================

The comparator bench had no mismatch samples. It now finds the trip point by bisection over +-3 mV in short transients, one strobe each, to 6 uV. With 20 fixed-seed samples at tt the first-cut cell gave a sigma of 1.19 mV (-2.59 to +2.02 mV), so 3.6 mV at 3 sigma against 1 mV (``signoff sim signoff/channel.toml comparator --corner tt --schematic --samples 20``). The cell's own referral had predicted 0.44 mV.

Groups were measured on scratch copies with the other devices at mm_ok=0, 10 samples each on a bench holding only the trip search: input pair 0.27 mV, PMOS latch 0.19 mV, NMOS latch 0.33 mV, sample and reset switches 0.03 mV, and the rest (tail, latch resets, level shifter, output latch, timing) 0.30 mV. These add as squares to only 0.55 mV, against 1.15 mV for the same 10 samples with every device on, so the groups interacted. A waveform showed why: the latch fired on conn_b itself, and the gates had already risen 58 mV above the held output while conn was halfway down, so the bootstrapped gates drew charge from the outputs through whichever switch opened last. The switch timing, the pair and the latch then set the offset together.

The attempts, each on the same 10 samples at tt with every device on:

- The latch waits for a node (armed) that a 0.15/20 um PMOS charges into 37.5 fF once conn has fallen, so it fires about 0.1 us after the sample opens: 0.78 mV.
- The NMOS latch devices at 8/8 um and the PMOS latch devices at 8/4 um (two fingers): 0.50 mV.
- The tail at 1/0.5 um in place of 4/0.5 um, so the pair runs nearer weak inversion and has more gain before the latch engages: 0.44 mV. By group, the pair gave 0.21 mV and everything outside the pair, latches and switches 0.03 mV.
- The NMOS latch devices at 12/12 um: 0.32 mV on the 10 samples, but 0.42 mV (3 sigma 1.25 mV) on 20.

The ramp's snap to vddd was then driven from armed rather than from conn (note 43), which removes a regenerative loop around the sample's end. With that, 20 samples gave a sigma of 0.311 mV (-0.84 to +0.37 mV), 0.93 mV at 3 sigma (same command, with the trials reading one strobe each and no strobe fall). The row comparator_offset holds the comparator bench's trip point to 1 mV at 3 sigma over 20 samples at tt.

42. Gate reset still kicks vcmo
===============================

The gate reset now waits for a NOR of strobe and the tail, so it closes only once the pair's sources have discharged (design review, R24). The comparator bench's held comparator holds 0.83 and 0.25 V on 30 pF with vcmo fed through 100 Mohm and 40 fF, and prints vcmo's largest excursion after the strobe falls (vcmo_kick_mv). With the reset on strobe_b it was 330 mV at tt. With the reset on the tail it is 149 mV at tt, 50.7 mV at ss_cold and 368 mV at ff_hot (``signoff sim signoff/channel.toml comparator --corner tt --schematic``, then ss_cold and ff_hot). A waveform at tt shows the rest: by the end of the strobe's millisecond the floating gates sat at 0.99 and 0.84 V, and once the tail had discharged at 0.78 and 0.62 V rather than at the sampled 0.83 and 0.25 V, so the gates gain net charge while they float with the pair conducting. That charge is not traced further. Ending the decision's evaluate phase once the latch has decided, so the gates float for microseconds rather than a millisecond, is the next attempt. The gain bench, whose loss of its operating point kept the change of note 32 out, was not run with this cell.

43. Sample bench stopped at the sample's end
============================================

With the latch armed as in note 41, the sample bench at tt, 70 C still stopped with "timestep too small" at 1.1019 ms, 1.9 us after the strobe (schematic), and again at 1.1026 ms with the step limiter of note 32 in the bench. The last accepted points had the ramp at 0.50 V and conn at 1.15 V, beginning to fall, after steps of 0.3 to 0.5 us on the linear ramp. The ramp's pull-up to vddd was gated by conn, so the sample's end was a regenerative loop (conn falls, the ramp is pulled up, conn falls faster) entered from a long step. The pull-up is now gated by the inverse of armed, which rises about 0.1 us later through a weak device, so conn falls at the ramp's own rate. The same run then went through: 1.37% at tt, 70 C (``signoff sim signoff/channel.toml sample --corner tt --schematic``). The change also brought the comparator's offset from 0.42 to 0.31 mV sigma (note 41). At ss_cold, 70 C the sample bench still stops, at 1.10295 ms, 2.95 us after the strobe, with iref named, and the step limiter is not kept.

44. Held-state benches and the comparator bench at the corners
==============================================================

The hold and sample benches share one fixture (benches/held_channel.spice). Each reads vcmo from the clamped operating point, sets the held outputs to vcmo + 0.25 and vcmo - 0.25 V and starts again, and prints the common mode's change over its judged interval. The common mode still moves by 3.08 mV over the hold bench's millisecond at tt, 27 C (1.69 mV at 70 C), -1.73 and 3.02 mV at ss_cold at 0 and 70 C, and -1.36 mV at ff_hot, against under 1 mV in design review, R25 (``signoff sim signoff/channel.toml hold --corner tt --schematic``, then ss_cold and ff_hot). The held state started about 0.595, 0.515 and 0.656 V at tt, ss_cold (0 C) and ff_hot, which is vcmo at those corners.

The sample bench now lowers strobe after one tick and reads 2 ms after the fall. At ff_hot, 70 C it reads 2.11% against 2%, of which the strobe's own share, with the droop of the millisecond before it carried on, is 1.12% (strobe_share_pct). The remainder is 3 ms of hold droop at 1.64 mV a millisecond.

In the comparator bench, the trial operating points of the trip search failed at ss_cold through gmin and source stepping and the transient fallback in 3 of 13 trials, both with the differential changed by alter and with the circuit reset and re-read. Guesses for the level shifter and output latch made more of them fail. With an iteration limit of 1,000 (itl1) every trial converges directly, and each trial now ends with strobe low so the next operating point starts from the idle latch. The run at ss_cold then takes about 5 CPU-minutes, against 1.5 for a bench of its kind. A ramp read by 90 strobes in one transient also worked at ss_cold but took 8.4 CPU-minutes (97,787 timepoints), about 1,000 timepoints a decision of the three-comparator deck.

45. Operating points of the whole-channel benches
=================================================

A whole sign-off run on commit 69a6bf7 (``signoff run signoff/channel.toml -j 8``) showed four benches that did not reach a direct operating point. The gain bench at tt lost its first operating point at code 8 through gmin stepping, source stepping and the transient fallback, so conversion_gain and gain_step_error had no figure at tt. The supply bench at tt and two of the six trim runs at ss_cold reached theirs only through the transient fallback, and the function run at ss_cold lost it. Each of these decks held every supply at its full value from the start, with the channel's latches and the co-simulated logic undecided. A scratch run of the supply deck with full supplies, iref and vcmo guessed, and an iteration limit of 1,000 still failed at ss_cold.

The gain, supply, trim and function decks now ramp every supply and the input common mode from 0 in 1 ms, so the run starts from a powered-down channel, whose operating point is plain. The gain bench opens its first window 12 ms after the ramp, once the bias has settled (bias_settling). The supply bench then gave 30.72, 29.99 and 40.20 nA at tt, ss_cold and ff_hot with no fallback, in 53 CPU-seconds at ss_cold (``signoff sim signoff/channel.toml supply --corner ss_cold``, extracted core). The gain bench gave 0.49556 V at code 10, 0.49178 V at code 11 and 0.49163 V at code 15 at tt, ss_cold and ff_hot, and the stepped runs lay within 0.033% of them, with no fallback (``signoff sim signoff/channel.toml gain --corner tt,ss_cold,ff_hot -j 3``, extracted core). The ff_hot figure at the top code leaves no code to spare.

The same whole run stopped the startup bench at ff_hot with "timestep too small" on the branch of its vdda voltage source at the reset edge at 25 ms, so vcmo_recovery had no figure there. Its supplies are now Norton sources, as in the gain bench. With them the tt run printed no bias_settle_ms, because idac moved by 0.18 mV between 10 and 20 ms, 0.66 of the band's quarter that the drift test allows. The same deck with a maximum step of 50 us and 25 us moved it by under 0.03 mV, so the wander came from the 100 us step on that slow line, and the bench now steps at most 25 us. At 12.5 us the figures moved by under 0.2% (vcmo_recovery_ms 0.67692 against 0.67619 ms, bias_settle_ms 6.46571 against 6.46559 ms, scratch copies of the tt deck). The bench then gave cm_startup 7.84, 7.58 and 8.04 ms, bias_settling 6.47, 3.36 and 7.94 ms, vcmo_recovery 0.67, 0.38 and 0.70 ms and vcmo 0.552, 0.543 and 0.550 V at tt, ss_cold and ff_hot (``signoff sim signoff/channel.toml startup --corner tt,ss_cold,ff_hot -j 3``, extracted core), at about 5 CPU-minutes a corner against the 1.5 of a bench of its kind. The sample bench at ss_cold, 70 C still stops 3.3 us after the strobe, and with Norton supplies in the held-channel fixture it stopped at the same time on node vdda (``signoff sim signoff/channel.toml sample --corner ss_cold``), so that change was not kept. An iteration limit of 100 a timepoint (itl4) stopped it at the same time on node iref, and 0.1 fF from every node to ground (cshunt) at 1.10382 ms, so neither was kept. The trim run of ss_cold sample 4 stops the same way at its first decision, at 0.4235 s, while samples 1 to 3 now run through with no fallback (``signoff sim signoff/channel.toml trim --corner ss_cold --samples 4 -j 4``, extracted core).

46. Planted layout fault lost at ss_cold
========================================

The whole CI run on a clean clone of commit 88d513e ended in SIGNOFF FAIL for signoff/core.toml only because its planted fault (one offset-ladder segment drawn with its switch drains exchanged) was not judged: on the faulted core the trim range bench's sweep at code 255 at ss_cold lost its first operating point through gmin stepping, source stepping and the transient fallback, with "timestep too small" on node iref, so trim_range had no figure rather than a missed one. The bench now allows 1,000 Newton iterations for an operating point and for a sweep point (itl1, itl2). The same faulted deck then gave a trim range of 18.5 mV at ss_cold, below the 20 mV row, in 67 CPU-seconds (ngspice on the fault run's deck with the two options added), and the unfaulted bench gave 23.63, 24.42 and 22.83 mV at tt, ss_cold and ff_hot against 23.63, 24.40 and 22.83 mV before (``signoff sim signoff/channel.toml trimrange --corner tt,ss_cold,ff_hot -j 3``, extracted core).

47. Conversion gain short at 70 C with a 1.08 V supply
======================================================

With the channel as landed, the gain bench at 1.08 V and 70 C reached only 0.4361, 0.4060 and 0.4488 V at the top gain code, 15, with typical, slow and fast devices (``signoff sim signoff/channel.toml gain --corner tt,ss_cold,ff_hot --at temp=70 --at vdd=1.08 --at vdd_d=1.08 -j 3``, extracted core). The sign-off corners had not shown it, because ss_cold pairs slow devices with cold and ff_hot pairs heat with fast devices and 1.32 V.

Operating points of the channel in its integrating state located the loss (scratch decks, schematic, input at zero, both outputs forced about vcmo by a differential sweep). The outputs' differential conductance was 28 pS at tt, 1.08 V, 70 C and 64 pS at ff, 1.08 V, 70 C, which over 400 ms on 30 pF keeps 0.83 and 0.67 of a lossless integrator's output. With the outputs at 0.685 and 0.485 V and then exchanged (tt, 1.08 V, 70 C), the 8/2 um PMOS cascodes' drain junctions moved 2.4 pA, the NMOS cascodes' channels 1.9 pA (the sinks' own conductance seen through a cascode whose source moved 1.9% of the output step), and the gate-drain currents of the two cascodes about 0.7 pA each with opposite signs. At ff the PMOS cascodes' channels added 2.7 pA and each gate-drain current about 3 pA. On top of the loss, Gm falls as 1/T at a fixed reference current, and the ladder's 20 to 35 units spanned only 1.75.

Three steps were taken:

- A ladder of 17 + code units at 4 nA/14 a unit, with the degeneration at 0.44/1.76 um, gave 0.4905 V at code 15 with slow devices at 1.08 V, 70 C, and 0.5102 V at code 0 with fast devices at 1.32 V, 0 C (schematic). Still short.
- PMOS output cascodes of 1/2 um in place of 8/2 um, with the vcp diode eight times weaker (0.25/60 um in place of 0.5/15 um) so that the sources keep their drain voltage, brought the differential conductance to 16 and 38 pS at tt and ff, 1.08 V, 70 C. On the extracted core with the degeneration at 0.43/1.72 um, slow devices at 1.08 V, 70 C then gave 0.4993 V at code 14, but fast devices at 1.32 V, 0 C gave 0.5451 V at code 0. The narrow cascodes had also removed a loss at fast and cold, where gate current does not fall with temperature. The gain per unit then spanned 1.99 over the crossings, and 16 evenly spaced codes with steps under 6% span at most 1.9.
- The kept design makes gain3 scale every unit rather than add eight. While gain3 is low, five more devices, each as strong as a stack of two units, join the eleven stacks of the reference's upper half, so each unit carries 5.5/8 of its current. Eighteen fixed units and gain[2:0] give 18 to 25 units, so the codes step by at most 1/18 over a range of 2.0, with the degeneration at 0.42/1.68 um. The range devices were first drawn as stacks of two units, but while off their inner nodes floated, and the hold bench at tt, 70 C then ran for over 14 CPU-minutes without finishing. Single 0.3/60 um devices have no inner node.

The gain bench then found a code within 3% at every crossing of process, supply and temperature (extracted core, ``signoff sim signoff/channel.toml gain`` at tt, ss_cold and ff_hot, with ``--at temp=70 --at vdd=1.08 --at vdd_d=1.08``, ``--at temp=0,70 --at vdd=1.32 --at vdd_d=1.32`` or ``--at temp=0 --at vdd=1.08 --at vdd_d=1.08``):

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Process
     - 1.08 V, 0 C
     - 1.08 V, 70 C
     - 1.32 V, 0 C
     - 1.32 V, 70 C
   * - tt
     - 0.4922 V at code 5
     - 0.4903 V at code 12
     - 0.4938 V at code 4
     - 0.4988 V at code 11
   * - ss (wcs passives)
     - 0.4955 V at code 9
     - 0.4988 V at code 15
     - 0.5136 V at code 9 (see below)
     - 0.5033 V at code 14
   * - ff (bcs passives)
     - 0.5069 V at code 1
     - 0.5041 V at code 11
     - 0.5106 V at code 0
     - 0.5045 V at code 9

At ss, 1.32 V, 0 C the runs that start at codes 7 and 8 read 0.4943 and 0.5083 V, while the stepped run into code 7 read 0.4709 V, and idac sat 2.7 mV lower through the whole of the first two runs. The same deck with reltol at 1e-5 read 0.4716 V at code 7 started there, and the schematic read 0.4706 V both ways, so the high readings are an artifact of the simulation at reltol 1e-4 and the table gives code 9, which reads 0.5136 V either way. At the sign-off corners the stepped and started runs agree within 0.05%.

At tt, 1.2 V, 27 C the best code is 8 (0.5001 V). With the range devices still drawn as stacks of two, the other rows held at tt, ss_cold and ff_hot (``signoff sim signoff/channel.toml trimrange gm cmloop startup hold supply sample noise --corner tt,ss_cold,ff_hot --samples 0 -j 6``, extracted core): gm_flatness 2.40, 2.94 and 3.57%, trim range 24.90, 25.99 and 23.75 mV, common-mode phase margin 85.7, 88.0 and 85.5 deg, full-swing common-mode error 6.89 mV at ss_cold, start-up 7.84, 7.58 and 8.03 ms, supply current 31.4 nA at tt, and sample step 1.20, 1.08 and 1.57%, the ss_cold run now finishing. With the single range devices the hold bench at 70 C gave a droop of 0.29, 0.19 and 0.74 mV at tt, ss_cold and ff_hot, and at ff_hot the node current fell from 18.3 to 11.3 pA and its slope from 73.2 to 45.1 pS, both still above their rows. In the whole CI run on a clean clone of commit 218d1fc, signoff/core.toml ended in SIGNOFF PASS with the new layout, and the channel's figures are those of the results table in AnalogProjector, section 2.

The dac bench at ff_hot shows the cost of the parked units: the half current falls 3.6% from code 7 to code 8 and rises by up to 6.7% elsewhere, because at ff, 70 C the off units and off range devices still pass tens of picoamps with their gates at vdda (schematic). The gain runs above still found a code within 3% at each crossing.
