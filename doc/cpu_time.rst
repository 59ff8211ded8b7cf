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
   * - flow
     - 154
     - 300, with the logic bench
     - ``signoff sim signoff/channel.toml flow`` (no corners), OpenROAD on 2 threads, and 13 CPU-seconds of system time beside it. Detailed routing takes 98 of them and global routing 14. ``make flow`` took 151, and ``bash flow/run.sh`` on the synchronised ap_ctrl of commit 96fe3f8 took 185 (127 in detailed routing)

2. Whole sign-off run
=====================

One ``bash .ci/run`` on a clean clone of commit 654e5f4, with an empty HOME, took 59.6 minutes of wall time and 220 CPU-minutes (user) on this 8-core machine, while up to three other simulations shared the cores. It ran the apt and pip installs, the Verilator images, the core's layout, lint, pytest and ``signoff run signoff/channel.toml``, which ended in SIGNOFF FAIL because function_typical had no figure, so the loop stopped before signoff/core.toml. That run is over the 200 CPU-minutes of the plan. The benches that hold ap_core now simulate its extracted netlist, and the long runs set the total:

- The 18 trim runs, six samples at each corner. Runs still going at 6.8 CPU-minutes were seen on the process list, and in a second whole run on commit fe530a2 the six tt runs were still going at 10 CPU-minutes, against the plan's 5 for one extracted trim run. Nine of them reached the read, and the ss_cold runs stopped in their operating point at once.
- The three function runs. The runs at tt and ff_hot were stopped by their 30-minute time-out after more than 21 CPU-minutes each, against the plan's 6.
- The planted gm fault, three gm runs of about 25 CPU-seconds each.

On a 2-core machine this run would take about two hours, so it does not fit CI's 120 minutes (signoff/pending, ci-cpu-budget). Earlier whole runs on the schematic took 116 CPU-minutes (commit 98fa0ca) and 105 CPU-minutes (commit dc800e1). signoff/core.toml alone takes about 3.6 CPU-minutes (DRC, LVS, the trim range at three corners and the planted layout fault).

The second whole run, ``bash .ci/run`` on a clean clone of commit fe530a2 with an empty HOME and no other simulations on the machine, took 49.7 minutes of wall time and 214 CPU-minutes (user), and ended in SIGNOFF OPEN for the channel and SIGNOFF PASS for the core. Its function runs at tt and ff_hot again reached their 30-minute time-out, after about 29 CPU-minutes each.

3. Benches on the extracted core
================================

The power-up ramps and the finer step of the startup bench (design failures, note 45) were timed on the extracted core, on one ngspice thread a run, while other simulations shared the machine. The figures below are user CPU time from ``time`` around ``signoff sim signoff/channel.toml BENCH --corner ...``.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU-seconds a run
     - Budget
     - Run
   * - gain
     - 181 at tt, about 205 a corner at three corners
     - 90
     - ``--corner tt``, then ``--corner tt,ss_cold,ff_hot -j 3`` (613 CPU-seconds)
   * - supply
     - 53 at ss_cold, 44 a corner at tt and ff_hot
     - 90
     - ``--corner ss_cold``, then ``--corner tt,ff_hot -j 2``
   * - startup
     - about 310 a corner
     - 90
     - ``--corner tt,ss_cold,ff_hot -j 3`` (930 CPU-seconds); over budget, its two channels step at most 25 us for 30 ms
   * - trim, ss_cold
     - about 820 a sample
     - 300
     - ``--corner ss_cold --samples 4 -j 4`` (2,468 CPU-seconds, sample 4 stopped at 0.42 s)

The gain, startup and trim benches are over their budgets on the extracted core, so the whole run stays over 200 CPU-minutes (signoff/pending, ci-cpu-budget).

4. Whole run after the power-up changes
=======================================

``bash .ci/run`` on a clean clone of commit 88d513e, with an empty HOME and one other simulation job of two threads on the machine, took 65.4 minutes of wall time and 358 CPU-minutes (user) on 8 cores. It ended in SIGNOFF OPEN for the channel, and signoff/core.toml failed its planted fault (design failures, note 46). The 18 trim runs took about 13 minutes each, the function runs at tt and ff_hot reached their 30-minute time-out and the one at ss_cold finished, so the run is still over the plan's 200 CPU-minutes (signoff/pending, ci-cpu-budget). ``signoff run signoff/core.toml`` alone on a clean clone of commit 8bd2324 took 417 CPU-seconds (user) and 167 s of wall time.
