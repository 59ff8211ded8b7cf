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
===================================================

The trim, function and gain decks computed thresholds as ``{vdd_d} / 2`` inside ``.control``, where ngspice does not expand parameters, so every measure failed and the run was void. The logic supply now reaches the control section through ``.csparam logic_high = {vdd_d}``.

3. Trim run far over its CPU budget
===================================

The first whole trim run at tt (``signoff sim signoff/channel.toml trim --corner tt``, schematic) was stopped after 10 CPU-minutes against a budget of 4. A profile of its first 0.5 s showed 1,326 timepoints for one comparator decision, a baseline of 1,000 timepoints a second set by the 1 ms print step, and 150 sample strobes in the comparator-offset ramp. The ramp now lasts 96 ticks with 32 strobes (0.125 mV a strobe at the output, over about +-2 mV), and the decks set their maximum step explicitly (10 ms for trim and gain, 5 ms for function).

4. Offset DAC bench did not converge
====================================

The first dac bench ran over 5 minutes at tt and failed in its operating point, because its own options (gmin 1e-15, reltol 1e-6) stalled the solver and one segment switch (xsega8) had its gate on an undriven net. The gate now goes to code7, the bench keeps the default tolerances with abstol 1e-15, and its 66 operating points became one DC sweep per setting (38 CPU-seconds at tt).

5. Mirrors off the reference ran high at ff_hot
================================================

Long lv NMOS pass nanoamps with their gate only about 30 mV above the source at ff 70 C, so a diode of ordinary density sat out of saturation and its copies ran up to 45% high. A 2 um copy of a 4 um diode also gave 0.39 in place of 0.5 (narrow-width effect). Every reference unit in ap_bias became four 0.15/60 um devices in series, and every mirror uses one unit width. The common-mode loop's NMOS mirrors and the OTA's steered sinks were rebuilt the same way, as stacks of 0.5/0.13 um segments.

6. Floating and starved bias lines
==================================

The first cut of ap_bias left vbn unconnected, so the common-mode tails floated, and made vcn only 0.10 V at tt, which left the OTA sinks in triode. vbn got its own diode, and ap_cmfb now makes its tail bias locally from vbp. vcn is still low at ff_hot (see signoff/pending).

7. Offset ladder steps broken by leg leakage at ff_hot
=======================================================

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
