..
   ----------------------------------------------------------------------------
   cpu_time.rst  CPU time of each bench and of one sign-off run
   ----------------------------------------------------------------------------

==============
CPU time record
==============

1. Benches at tt
================

Each figure below is the user CPU time of one run of ``signoff sim signoff/channel.toml BENCH --corner tt`` (trim with ``--samples 0``), measured with ``time`` on the schematic views committed with this record, on one ngspice thread. The budget is 1.5 CPU-minutes a bench, 4 for a trim run and 6 for a function run.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU-seconds at tt
     - Budget
     - Note
   * - gm
     - 8
     - 90
     -
   * - cmloop
     - 23
     - 90
     -
   * - startup
     - 40
     - 90
     -
   * - trimrange
     - 14
     - 90
     -
   * - noise
     - 6
     - 90
     -
   * - hold (70 C)
     - 32
     - 90
     -
   * - supply
     - 43
     - 90
     -
   * - gain
     - 313
     - 90
     - over budget: four 804 ms transients at abstol 1e-15 and chgtol 1e-16, which the reset edges need with the stacked mirrors
   * - dac
     - 38
     - 90
     - block bench, no row of the lock
   * - comparator
     - 19
     - 90
     - block bench, not run by sign-off (no row uses it)
   * - trim
     - 674 before it stops
     - 240
     - over budget, and stops at 6.12 s of 6.19 s (design failures, note 19); each of its 14 comparator decisions costs about 900 timepoints of the whole channel, some 40 CPU-seconds
   * - function
     - 1105
     - 360
     - over budget for the same reason: 14 decisions in the trim, then 8 windows; the run completes at tt

2. Whole sign-off run
=====================

One ``bash .ci/run`` on a clean clone of commit 98fa0ca, with an empty HOME, took 31.8 minutes of wall time and 116 CPU-minutes (user) on this 8-core machine, and one on commit dc800e1 27.3 minutes and 105 CPU-minutes: apt and pip installs, the Verilator images, lint, pytest and ``signoff run signoff/channel.toml``, which ended in SIGNOFF OPEN. The 18 trim runs and the three function runs set it; most trim runs stop before their end (signoff/pending), so a run in which they all complete would take longer. That is under the 200 CPU-minutes of the plan but far over its split: the function run at tt alone takes 18 CPU-minutes against 6, because each comparator decision costs about 900 timepoints of the whole channel. On a 2-core machine this run would take about an hour.
