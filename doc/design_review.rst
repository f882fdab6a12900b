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
     - The ``logic`` bench (``tb/ts_logic_tb.sv`` around the real-number model) places the MSB
       balances on a grid with no offset and checks the stored code against the nearest code, a
       balance of 7.95 steps included. It then checks every code against a scan of the half steps
       over offsets of -0.6 to 0.59 LSB with load mismatch. The model's ``dnl_*`` rows at three
       corners on 16 samples.
   * - 2
     - Each search sees the raw sense offset. An MSB 1.5 LSB high with a raw offset of 4 steps
       clips at 0 in orientation A, and the mean stores a code 0.375 LSB off.
     - serious
     - The trim range carries the raw offset at 4 sigma, which sizes the preamp input pair,
       the loads and the preamp gain (sigma at most 0.9 mV). A search that ends at either end
       sets its source's flag for that orientation.
     - The ``sense`` bench prints ``offset_mv`` beside ``err_mv``. The ``logic`` bench forces
       searches clipped at 0 and at 31 and checks the flags, and a comparator stuck at either level
       flags every source.
   * - 3
     - An MSB is trimmed against 4 G + 2 r4 + r5 and inherits four times the error of the 16 LSB
       units below it. With 4 um2 units the trim range needed 2.08 LSB against 1.875.
     - serious
     - Unit finger U of 12 um2 (sg13_hv_pmos, 1.2 um by 10 um), every source built from it by
       finger count or series stacks, each source its own instance.
     - ``spice/ts_array.spice`` and ``spice/ts_trimdac.spice``. ``make trim`` prints each search's
       flags and the DNL at each carry (README). The model bench prints ``search_margin_lsb``, the
       smallest distance of any search from either end of its range, over 16 samples at three
       corners.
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
     - The model's comparator carries the 1 mV that the sense row allows at its input, on the side
       of the source under test, and trims once with each sign (finding 24 below), with decision
       noise drawn with a fixed seed from the .noise estimate of the sense chain.
     - The model's ``dnl_*`` and ``inl_*`` rows, and ``make model-check`` (the sense error's side,
       the loads, the offset and the noise of ``rtl/ts_dac_model.sv``).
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
     - The ``logic`` bench runs searches of 31/30 and 31/31.

The first cut was read and run as a whole, and a review of the revised budgets recomputed the CI
time from the locked rows. Their findings continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Simulation cost. ts_dac held 2,350 PSP devices and each Newton iteration cost about
       35 ms. The operating point took about 1,000 iterations through gmin stepping, the ramp
       30 CPU minutes and a sense sample 10 to 16, so CI would pass its limit once every row ran.
     - serious
     - Level shifters without output inverters and driver gates taken from the shifter nodes
       (710 devices fewer), one buffer a level for the static trim codes in the static benches,
       nodesets for the operating points of fs, psr, settle and sense, a sense bench whose
       bisection runs in the circuit so that its transient never stops, a 10 ns maximum step in
       the ramp, longer steps and a looser reltol where the figures hold (see the design notes
       for each change with its figures before and after).
     - The CPU time of each bench in the README, and the CI log's run time. Run I took 26
       minutes of wall time and 180 CPU minutes against 240; the sense bench alone stays over its
       line, listed in ``signoff/pending``.
   * - 10
     - Bias wake-up. VBP carries some 45 pF of unit gates against a 41 U diode, and the ramp
       started while it recovered from the first clock edges, so ramp_typ read 0.649 LSB.
     - serious
     - The ramp releases RST_N, waits for the bias and then starts. The release time is printed
       by the ramp as ``t_wake_release_us``.
     - The ``ramp`` bench at three corners; ``ramp_typ`` met.
   * - 11
     - Floating nodes. Outside trim SENSEP and SENSEN reached only an off tap and the preamp
       gates, and the operating point converged only with rshunt, not at all for .noise at the
       slow corner.
     - moderate
     - SENSEP and SENSEN are held low outside trim, the preamp's supply node is held low when it
       is off, and rshunt is gone from the simulator options.
     - Every bench runs without rshunt. The ``sense`` bench gave figures for all 24 samples in
       runs F and I, on the sparse solver (one slow sample's operating point had failed with
       KLU) and at trtol 10 (trtol 100 and 30 each stopped a sample at a clock edge), and for 7
       of the 8 samples of seed 101 outside CI; the eighth stopped at a clock edge and is
       listed in ``signoff/pending``.
   * - 12
     - The trim loop had never run to its end on transistors.
     - serious
     - ``make trim`` with a REG_WAIT chosen from the measured sense settling of each range.
     - The ``make trim`` printouts for both ranges in the README (worst residual 0.138 and
       0.179 LSB, no flags).
   * - 13
     - The power row had no figure with the logic in it.
     - moderate
     - In CI the logic's DVDD power comes from the synthesised netlist with the kit's Liberty
       power tables and the toggle counts of the same codes, added to the analog run's power.
       The logic alone at transistor level over 200 ns checks it once, outside CI.
     - The ``power`` bench and ``make logic-power-check``.
   * - 14
     - A sense sample paid two operating points and could not reach 2 CPU minutes, and reltol
       1e-3 allows 0.6 mV on a 0.6 V sense node.
     - serious
     - The bench now runs its bisection in the circuit, so its transient never stops, and each
       of its operating points (its own, .noise's and the transient's) starts from nodesets in
       about 13 Newton iterations. reltol went to 1e-3 after it was measured: with it and the
       coarser search, err_mv moved by 0.036 mV at most on the six samples compared, against a
       tenth of its margin, 0.099 mV; the 0.6 mV of the finding bounds Newton's last correction,
       not the error seen.
     - The figures before and after in the design notes, and the sense bench's CPU time in the
       README: 4.9 CPU minutes a sample alone at typ and 4.3 to 6.0 in run I, still over 3.5
       and listed in ``signoff/pending``.
   * - 15
     - fs, psr and the model rested on an operating-point fix that was never measured.
     - serious
     - Each range's operating point starts from nodesets written by ``make nodesets`` from runs
       at the three corners, and converges in about 13 Newton iterations.
     - The fs and psr CPU times in the README (23 and 24 s at typ) and the design notes.
   * - 16
     - The logic at transistor level costs at least 26 CPU minutes a microsecond.
     - serious
     - As finding 13.
     - As finding 13.
   * - 17
     - A RANGE change into 250 uA starts 300 % away and needs about 9 time constants, past the
       plan's own 10 us rule.
     - serious
     - The reference keeps 40 uA on both ranges and the range switches the reference diode
       between 41 U and 164 U, which keeps the ratio by count and gives the 250 uA range four
       times the diode's gm.
     - The ``wakeup`` bench and its project row ``wake_range`` at three corners.
   * - 18
     - The ramp gains less from a longer step than the settle deck, and make trim on the 250 uA
       range at REG_WAIT 5 simulates 60 us.
     - moderate
     - Ramp budget 10 CPU minutes, make trim 60 and 90 CPU minutes by range.
     - The README's bench table and the make trim printouts.

A review after the corners work read the netlists and the configuration, reran fs and psr at three
corners and sense on a seed that no project file names, and took the plan for the model and the
logic's sign-off against the specification, the lock and the measured costs. Its findings continue
the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - make test took 180 to 191 CPU minutes, 129 of them in the sense bench, and the model's 48
       runs at the planned 70 s with the logic's sign-off would pass the 240 that keeps CI under its
       limit on a 2-core machine.
     - serious
     - The model bench runs no transient and reads every current of a range in one DC sweep of
       supply and temperature, from nodesets. Its target was 40 CPU seconds a run.
     - The model bench's CPU time in the README (41 to 51 s a run in run M, over the 40 s and
       listed in ``signoff/pending``) and make test's on a clean clone: 201.7 CPU minutes and 30.8
       minutes of wall time in run M, within the 240.
   * - 20
     - A model bench that took its comparator from a transient with the latch would stop in some
       of its 48 runs on draws that were never run.
     - serious
     - No transient in the model bench. The loads, the preamplifier's offset and gain and the
       latch pair's thresholds come from a DC sweep of a bench current at the sense node, and the
       noise from .noise.
     - The model bench at three corners on 16 samples, and on seed 101 outside CI (README).
   * - 21
     - The make trim printouts were made on a netlist whose drain nets carried estimated wire
       loads, so a comparison with the model could show the netlists and not the model.
     - moderate
     - make trim SEED=3 was run again on both ranges on the landed netlist.
     - The README's make trim printouts and the comparison with the model's codes.
   * - 22
     - The logic's DVDD power from the kit's Liberty is 2.6 times the transistor-level figure over
       the same window, for reasons not known.
     - moderate
     - Find which cells carry the difference and give the datasheet's figure with its grounds.
       The flip-flops' clock pins carried it: OpenSTA adds the Liberty group with no ``when``
       condition on top of the conditional ones. The power script now conditions that group
       on a copy of the Liberty, and the logic reads 0.181 mW against 0.166 mW as transistors
       over the same 200 ns.
     - The design notes' runs (one flop at five edge rates, the whole logic with the flip-flops
       on their own supply), ``tests/test_logic_power.py``, and the datasheet's power section.
   * - 23
     - The sense deck stops with 'timestep too small' at a CMPCLK rise on about one sample in
       sixteen of draws it has not seen, so a change that redraws the 24 sense runs of CI turns CI
       red by chance.
     - serious
     - Find the cause at seed 101 sample 1 and make the deck robust there.
     - The README's record of seed 101 (16 samples at three corners): with the step pacing of the
       sense deck 47 of 48 runs gave a figure, and slow sample 6 still stops
       (``signoff/pending``, ``sense_unseen_seed``).
   * - 24
     - A comparator on R_P I_P - R_N I_N + V_os cancels everything but second-order terms after
       the swap, so the sense row's 1 mV would never reach a DNL row of the model.
     - serious
     - The model adds the 1 mV that the sense row allows at the comparator input, on the side of
       the source under test in both orientations, trims once with each sign and keeps the worse.
     - The model's ``dnl_*`` and ``inl_*`` rows at three corners on 16 samples.
   * - 25
     - ts_logic stores a trim in the bank that RANGE selected at the start, but the analog takes
       RANGE from the pin, so a RANGE change during a trim trims later sources on the other
       range's currents and stores them with no flag.
     - moderate
     - ts_logic drives the analog's range select (``RANGE_SEL``), the trim's range while it is
       busy and RANGE otherwise, from a register that loads on the same edge as CODE.
     - The ``logic`` bench changes RANGE three times during a trim on each range and checks the
       stored codes against the trim bank's currents. On every clock edge it also checks that
       the range select and the bank in CODE stay together.

A review after the model and the logic landed took the netlists, benches, model and logic with
small decks of its own at tt (findings 26 to 32), and a reading of the plan's steps beyond the
specification followed (33 to 40). Their findings continue the numbering. The later steps of the
plan bring the rows of those not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Full scale moves with the mismatch of the nFET reference mirror of ts_bias (32 um2 a
       finger), which no row samples. 100 copies of the mirror at tt gave the ratio a sigma of
       1.43 %, and the model bench's currents gave full scale a worst of +2.85 % of 16 samples, so
       about 2 to 5 % of parts fall outside the specification's 3 %.
     - serious
     - The reference mirror and the mirrors of VBC and VBPRE have fingers of 32u/8u, 16 times the
       area at the same W/L, which gives full scale a sigma of about 0.38 % (100-copy estimate of
       the chain, scripts/mirror_mismatch.py). The model bench prints full scale with every trim
       code at 8 from the transistor currents it reads.
     - The project rows ``full_scale_hi_samples`` and ``full_scale_lo_samples`` (worst of 16
       samples at three corners, within 3 %): in run Q (a clean clone of commit 2ff818c)
       full scale read 0.9919 to 1.0102 mA and 0.24797 to 0.25282 mA, with a sigma of 0.33 to
       0.43 %.
   * - 27
     - With AVDD up and DVDD at 0 every level shifter's state is set by leakage only, so the
       power-down shifter can hold the bias on and full-scale current can flow to the pins or the
       sense loads with the core off.
     - serious
     - The power-down shifter of ts_bias has defaults that need no DVDD (PDH weakly up through a
       pFET whose gate is on DVDD, ENABLE weakly down through an nFET gated by PDH), so the bias
       turns off and VBP, VBC and VBPRE go to AVDD. The preamp's enable has a pull-up of the same
       kind, since its supply switch and pull-down both conduct when the shifter's output rests
       midway (34.6 uA at slow without it).
     - The ``nodvdd`` bench and its rows ``nodvdd_avdd`` (10 uA), ``nodvdd_ioutp``,
       ``nodvdd_ioutn`` and ``nodvdd_load`` (0.1 uA each) at three corners, every shifter started
       where it would conduct: in run Q the worst case read 0.076 uA from AVDD and 0.016 uA
       into IOUTP (fast). The fault ``power_down_defaults_missing.patch`` fails
       ``nodvdd_ioutp`` (1,003 uA into IOUTP at typ when it was made).
   * - 28
     - The model bench trims at 42.5 C, not 27 C, since an evenly spaced temperature sweep from
       -40 to 125 C in three points visits 42.5 C, and the sense slice runs at the corner's own
       temperature.
     - moderate
     - The trim and hold conditions run at exactly -40, 27 and 125 C (the two temperatures other
       than the corner's as one sweep at their own step, then the corner's own after ``option
       temp``), the sense slice at 27 C and 3.3 V. A probe resistor with a temperature coefficient
       in each deck prints the temperature of every analysis, and the bench stops if it is off.
     - The model rows at three corners on 16 samples in run Q, and the temperatures printed in
       each run's log.
   * - 29
     - make trim SEED=3 and the model's typ sample 3 are compared as if they shared a mismatch
       draw, but make trim simulates the schematic array and the model bench the extracted one,
       so the same seed draws other values. On the 1 mA bank the model stores one code lower on
       8 of 17 sources, always in the same direction, and no systematic cause was ruled out.
     - serious
     - make trim on the netlist and draw of the model bench's sample, both ranges, set against
       the model's codes with its noise off and on, and any systematic difference traced.
     - Not built yet. It comes with the start-up self-trim, which builds on the model (plan,
       Beyond the specification, step 2).
   * - 30
     - The level shifters need 0.8 to 0.9 V of input swing to flip at 3.6 V, about 0.2 V under
       the 1.08 V minimum DVDD, and the corner that weakens the pull-down against the pull-up
       (slow nFET, fast pFET) was never run, nor its mirror.
     - moderate
     - The kit's sf and fs corners at -40 and 125 C, AVDD 3.6 and 2.7 V, DVDD 1.08 V, on each
       block's shortest bench. A shifter that fails to flip is resized.
     - doc/corners.md: fs, settle, wakeup, sense without mismatch and nodvdd at the eight sf and
       fs crossings. Every shifter flipped and every figure held its limit, so none was resized.
   * - 31
     - The sense deck still stops on draws it has not seen: seed 101 slow sample 6 at 15.14 us,
       after the fixed 0.5 ns of step pacing had ended while the latch was still resolving, and one
       fast sample of another seed. A netlist change that redraws CI's 24 sense runs then fails CI
       by chance.
     - serious
     - The step pacing follows the latch: it stays on while CMPCLK is high and the lower latch
       node is above 15 % of DVDD, and for about 0.3 ns after. The transient runs on KLU, and the
       second orientation's search is centred on the mirror of the first one's flip point.
     - The README's record of seeds 101 (16 samples) and 202 (8 samples) at three corners on the
       final netlist: 71 of 72 runs gave a figure. Seed 101 fast sample 7 still
       stopped at a CMPCLK rise, and ran through with the transient on the sparse solver; it stays
       in ``signoff/pending`` (``sense_unseen_seed``).
   * - 32
     - ``model_agreement`` compares the model with a superposition of the same swept currents,
       which sees the output resistance and nothing that couples the sources. The true DC sweep
       of the codes (``make agree-check``) ran once, at typ.
     - moderate
     - ``make agree-check`` once at slow and once at fast, recorded beside the typ run.
     - Not run yet. It comes with the start-up self-trim (plan, Beyond the specification,
       step 2).
   * - 33
     - A weak pull-down on ENABLE alone holds only when AVDD rises with DVDD already at 0. When
       DVDD falls while the DAC converts, PDH stays low on XN2's off leakage and XP1 keeps ENABLE
       at AVDD with its full Vsg, so 1 mA keeps flowing into IOUTP.
     - serious
     - Both nodes of the power-down shifter have defaults (see finding 27), each weak enough that
       DVDD's pull-down still flips the shifter at 0.9 V on the sf corner at -40 C and 3.6 V.
     - The ``nodvdd`` bench's three scenarios (AVDD up with every shifter in its worst state,
       DVDD falling while converting code 1023, DVDD falling during a trim) at three corners and
       at the eight sf and fs crossings of doc/corners.md.
   * - 34
     - The self-trim's 85 us counts the two trims alone. With the wake-ups after the release and
       the two range changes, TRIM_DONE rises at about 96 us and the output is right at about
       101 us at 20 MHz, and about 385 us at 5 MHz.
     - serious
     - The self-trim is budgeted in clock cycles (at most 2,200 from the release), TRIM_DONE
       rises only once the final range has woken, and the wake-up bench gains the change into
       1 mA.
     - Not built yet. It comes with the start-up self-trim (step 2): the logic bench's count of
       cycles and the wake-up bench's new figure.
   * - 35
     - A self-trim at an extreme condition judged over the whole range breaks the DNL budget:
       trimmed at -40 C on the slow corner and held at 125 C, the 250 uA sum reaches about
       0.65 LSB.
     - serious
     - The self-trim is judged where it serves: trimmed at each temperature and supply of the
       corner from the currents the model bench reads, held over the supply range at the
       temperature of the trim, with the drift over the whole temperature range printed.
     - Not built yet. It comes with the start-up self-trim (step 2): the model bench's
       self-trim rows and its printed drift.
   * - 36
     - CI on 2 cores allows about 234 CPU minutes of make test, and step 1 as planned would have
       taken run O's 213 to 237 to 245.
     - serious
     - make test within 225 CPU minutes. The sense deck's changes (KLU for the transient, a
       shorter second search) pay for the longer pacing that its robustness needed; a sample still
       takes about 3.4 to 4.3 CPU minutes against the 3 asked (``signoff/pending``,
       ``bench_cpu_budget``).
     - make test's CPU minutes in run R (a clean clone of commit 7391e2a): 213.2 CPU minutes in
       34.0 minutes of wall time on 8 cores.
   * - 37
     - With AUTO_TRIM high the MCU's register writes are lost: a flash load made before the
       self-trim is overwritten by it, and one made during it is dropped with no flag.
     - moderate
     - Writes take effect only after TRIM_DONE, and the datasheet says so.
     - Not built yet. It comes with the start-up self-trim (step 2): the logic bench writes
       during the self-trim and checks the codes after it.
   * - 38
     - A search that clips during a self-trim has no one to read its flag.
     - moderate
     - The flags stay readable, and the datasheet says what the MCU should do with them.
     - Not built yet. It comes with the start-up self-trim (step 2): the logic bench forces a
       clip during a self-trim.
   * - 39
     - Drawing the cell row adds its extracted coupling to every whole-DAC bench. With the
       array's drain-to-drain coupling kept, the ramp with the logic took over 45 CPU minutes
       against 9, and lumping the cell row's coupling to ground would hide the switches'
       gate-to-output feedthrough from the settling rows.
     - moderate
     - Each whole-DAC bench is costed on the extracted cell row at typ and slow before it is
       taken, keeping the switches' gate-to-output coupling.
     - Not built yet. It comes with the drawn cell row (step 3): make test's CPU minutes.
   * - 40
     - In the 12-bit sketch neither a finer trim element nor a trim at the operating condition
       reaches 1 LSB at 12 bits alone (1.41 and 1.34 LSB), and a fifth trim bit adds 34
       decisions.
     - moderate
     - The 12-bit plan is worked out with its own budget before its issue, and the model's 1 mV
       sense term (a measured 0.04 mV) is revisited first.
     - Not built yet. It comes with the 12-bit range (step 4): the review of its plan.
