..
   ----------------------------------------------------------------------------
   offset_budget.rst  input-referred offset of the core by device group
   ----------------------------------------------------------------------------

=========================
Offset budget of the core
=========================

1. Design rule
==============

The untrimmed offset of the core must stay well inside the trim range, which is 22.8 mV at its smallest (ff_hot). The row offset_3sigma holds three sigma of the gm bench's offset_mv over 20 fixed-seed mismatch samples at tt to at most 17 mV, three quarters of that range.

A relative error e in any current that reaches an output counts at the input as about e times Is/Gm of the core (85 to 93 mV), scaled by that current over the signal branch Is/16. Every device whose current reaches an output differentially is therefore sized for its own share, and the common-mode loop may steer only a small part of the output branch at balance.

2. Shares by device group
=========================

Each group's share was measured on a scratch copy of the project in which every lv instance outside the group carries mm_ok=0, with

.. code-block:: sh

   signoff sim signoff/channel.toml gm --corner tt --schematic --samples 20 -j 2

The shares add as squares. The table below gives them for the landed core (schematic, tt), beside the share that each group needs for the row to hold with margin.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sigma, landed
     - Budget
   * - Steered sinks
     - xnstr*
     - 34.4 mV
     - 1.0 mV
   * - Steered sources
     - xpsrc*
     - 4.68 mV
     - 1.5 mV
   * - Mirror current return
     - xncm*, xpcm*
     - 4.19 mV
     - 2.0 mV
   * - Output cascodes
     - xncas*, xpcas*
     - 0.21 mV
     - 0.2 mV
   * - Mirror diodes and 16:1 units
     - xnd*, xnmir*
     - 4.85 mV (design review, R17)
     - 3.0 mV
   * - Input pair
     - xpa*, xpb*
     - 0.43 mV (design review, R17)
     - 0.43 mV
   * - Offset and gain ladders
     - ap_dac
     - 0.14 mV (design review, R17)
     - 0.14 mV
   * - Common-mode loop and bias
     - ap_cmfb, ap_bias
     - none (design review, R17)
     - none
   * - Whole core
     - all
     - 27.7 mV
     - 4.1 mV

With every device's mismatch on, the same command gives a sigma of 27.7 mV (-63.3 to +65.9 mV) and offset_3sigma reads 76.9 mV against 17 mV, so the row is missed. The steered sinks dominate. They are stacks of four 4/0.13 um segments (about 2 um2) carrying 0.45 nA each at balance, 2.6 times the signal branch. The mirror-diode group run of this table lost the operating point in one of its 20 samples, so its figure is taken from the design review.

3. Status
=========

No change to the output stage is kept yet. The three class-AB steering variants that were tried, with their figures, are in the design failures, notes 33 to 35. The best of them brought the sigma to 6.5 mV (19 of 20 samples) but lengthened the common-mode start-up past its 10 ms row.
