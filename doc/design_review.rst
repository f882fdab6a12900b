Design review
=============

The plan of tick-steer was reviewed before design work by readers who had only the specification
and the plan. Each finding below is a failing case they worked through by hand. The last column
names the test or run that shows the fix holds, or the part that will bring it while that part is
not built yet (those parts stand in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two whole-step flip points place the balance of an MSB only within one trim step. A
       balance of 7.95 steps with little offset stores code 7, a residual of 0.25 LSB, and the
       DNL budget sums to 0.53 LSB.
     - serious
     - A half-step source (a stack of 8 U with its own ts_cell) joins the side of the source
       under test, each search has a fifth bit, and the stored code is
       floor((g_A + g_B + 3) / 4). The residual is at most 0.19 LSB.
     - ``make logic-check`` (``tb/ts_logic_tb.sv``) checks the stored code against the nearest
       code over balances and offsets. The model's ``dnl_*`` rows are not built yet.
   * - 2
     - Each search sees the raw sense offset. An MSB 1.5 LSB high with a raw offset of 4 steps
       clips at 0 in orientation A, and the mean stores a code 0.375 LSB off.
     - serious
     - The trim range carries the raw offset at 4 sigma, which sizes the preamp input pair,
       the loads and the preamp gain (sigma at most 0.9 mV). A search that ends at either end
       sets its source's flag for that orientation.
     - The ``sense`` bench prints ``offset_mv`` beside ``err_mv``. ``make logic-check`` forces a
       clipped search and checks the flag.
   * - 3
     - An MSB is trimmed against 4 G + 2 r4 + r5 and inherits four times the error of the 16 LSB
       units below it. With 4 um2 units the trim range needed 2.08 LSB against 1.875.
     - serious
     - Unit finger U of 12 um2 (sg13_hv_pmos, 1.2 um by 10 um), every source built from it by
       finger count or series stacks, each source its own instance.
     - ``spice/ts_array.spice`` and ``spice/ts_trimdac.spice``. ``make trim`` prints each search's
       flags and the DNL at each carry, but has not been run to the end yet. The model bench over
       16 samples is not built yet.
   * - 4
     - A sense run that ramps its input in 0.1 mV steps takes about 190 latch clocks, and the
       model fault reran it 48 times, about 6 hours of CI on 2 cores.
     - serious
     - Flip points by bisection in one run, about 14 clocks an orientation. The model will take
       its comparator from the sense chain alone, and the model fault is a command fault.
     - The ``sense`` bench, and the CPU time of each bench in the README.
   * - 5
     - At the slow corner an MSB puts 0.56 to 0.57 V on the 8 kohm load, beyond 0.55 V. On the
       250 uA range at the fast corner the b4 trim sits at 0.097 V, below the preamp's floor.
     - moderate
     - Trim compliance of 0.6 V at 2.7 V in ts_cell, and a preamp input range of 0.09 to 0.6 V.
     - The ``sense`` bench runs the b4 step on the 250 uA range and an MSB step on the 1 mA range
       at every corner (the slow corner does not yet finish, see ``signoff/pending``).

A second reading of the plan added three cases.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 6
     - The model's comparator decides on R_A I_A - R_B I_B + V_os, in which offset and load
       mismatch cancel in the swap. Kickback, memory, settling and leakage do not cancel on
       silicon, and decision noise is missing, so a DNL row could pass while the chip misses.
     - The model's comparator will carry the error after the swap measured by the sense chain
       at the same corner and sample, as a term that follows the source under test, and random
       decision noise from the .noise estimate.
     - Not built yet: the model (``signoff/pending``).
   * - 7
     - No transistor bench told b0 to b3 apart. Swapped LSB wiring passed every row, since the
       ramp moves in steps of 16 and trim uses b0 to b3 only as a group.
     - After its 64 codes the ramp applies codes 0, 1, 2, 4 and 8, and their errors against
       code 0 join ``step_err_lsb``.
     - The ``ramp`` bench, and ``tests/test_measure.py`` (a swapped b0 and b3 gives 7 LSB).
   * - 8
     - floor((g_A + g_B + 3) / 4) reaches 16 when both searches end at 31, or at 31 and 30,
       and a 4-bit register stores 0, leaving the source 3.8 LSB low.
     - The sum is computed at full width and the stored code is limited to 15.
     - ``make logic-check`` runs searches of 31/30 and 31/31.
