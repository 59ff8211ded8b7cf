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
