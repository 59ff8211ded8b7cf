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

One ``bash .ci/run`` on a clean clone of the committed sources, with an empty HOME, took 6.9 minutes of wall time and 32 CPU-minutes on this 8-core machine (apt and pip installs, build, pytest, ``signoff run signoff/channel.toml``, which ended in SIGNOFF OPEN), with every trim and function run stopping early. The gain runs set the wall time. Once the trim and function runs complete, the plan's figure of about 90 CPU-minutes for 18 trim runs and 18 for the function runs applies, and the gain bench must first come back under its budget.
