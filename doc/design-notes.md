# Design notes

Each design failure met while building tick-steer, with its cause and its fix. The newest is last.

## Latch kept its last decision
The StrongARM latch resolved a 1 mV input the same way every time. The SR latch's NAND inputs loaded
VON and VOP with a Miller charge that depended on the stored state, which biased each decision
toward the one before. We put equal inverters between the StrongARM and an SR latch of NOR2 cells.
The latch then resolves 0.1 mV either way at all three corners.

## One preamp stage cannot reach a gain of 20
The gain of a resistor-loaded stage is gm/Id times the drop on its load. The pFET pair must stay
saturated with 0.09 V at its gates, which caps the drop near 0.5 V, and gm/Id tops out near 20, so
one stage gives about 14. ts_preamp has two stages, with a gain of 28 to 78 over the corners.

## Preamp tail headroom at 2.7 V
With the input pair's wells on AVDD, 0.6 V at the gates and -40 C, the pair's sources sat near
2.2 V and left the tail in triode. The wells now sit on the tail, which lowers Vsg.

## The operating point of ts_dac
The operating point of the whole DAC did not converge at the slow corner: dynamic and true gmin
stepping and source stepping all failed, and the fallback transient operating point ran for over
ten minutes. Tying every trim element on did not help, so the idle trim elements are not the cause.
The first cut ran every bench with rshunt = 1e12 (1 pA at 1 V from each node), which let gmin
stepping converge in about 40 s. The cause was the sense nodes and the preamp supply, which had no
DC path outside trim. They are now held low, and rshunt is gone (see below).

## Small tstep slowed the transient four times
ngspice caps its internal step at tstep. A check with tstep = 0.05 ns took 245 s for 150 ns, with
0.5 ns it took 65 s with the same settling figure. The benches give tstep = 0.5 ns or more.

## Bias wake-up after power-down
The logic first asserted PD for as long as the reset synchroniser held the logic in reset. PD pulls
VBP to AVDD, and VBP carries the gates of about 1,300 U (near 47 pF), which the 40 uA diode takes
microseconds to pull back, so the first ramp codes were several LSB off. PD now follows RST_N
directly. The wake-up time after the release is printed by the ramp (see below).

## Every source without a path at the operating point
The d_cosim library gives 0 on every output at the operating point, so no switch of any source was
on there. When the first clock edges turned them on, the change in channel charge of every U kicked
VBP by up to 40 % of full scale, and VBP recovered with a time constant of about 0.55 us on the
1 mA range and 1.1 us on the 250 uA range (C of the U gates over gm of the 41 U diode). Settling read
589 ns, all of it this tail. ts_driver now sends a source to DUMP whenever neither P nor N is asked
for, so a source always has a path, whatever its controls, also on silicon before the logic's first
clock edge.

## The ramp started on a recovering bias
The d_cosim library gives 0 on every output at the operating point, so every trim code was 0 there.
The ramp's first clock edge loaded code 8 into all 17 trim DACs and moved every source from DUMP onto
IOUTN. The trim elements leaving triode pulled charge from VBP, which stepped down by 5.9 mV and came
back with a time constant of about 0.5 us. IOUTP + IOUTN jumped 12 uA above its final value and was
still 9 uA high when the ramp began, which gave the 0.65 LSB. The ramp now holds RST_N low for
0.5 us, which powers the bias down and loads the reset state with every trim code at 8, then
releases RST_N and waits 10 us before its first code. Full scale is within 0.5 LSB 6.1 us after the
release at the typical corner (5.4 us slow, 7.4 us fast), most of it VBP slewing down from AVDD on
40 uA. The step error is 0.16 LSB at all three corners.

## A range change into 250 uA took 9 to 11 us
On the 250 uA range the 41 U diode carried 10 uA, so VBP settled after a RANGE change with a time
constant of 1.1 us (1.4 us at the fast corner), and full scale took 9.0 us (10.9 us fast) to come
within 0.5 LSB. ts_bias now keeps 40 uA in the reference on both ranges and switches 123 U more into
the diode on the 250 uA range. The ratio still holds by count and the diode has four times the gm.
The wake-up bench reads 2.8 us at typ, 2.4 us slow and 3.4 us fast, and full scale moved by under
0.01 uA on either range.

## Two ranges in one d_cosim run
The settling bench first ran the 1 mA range, then changed a parameter and reset the circuit for the
250 uA range. The d_cosim model kept its state across the reset while the stimulus started again at
time 0, and the second run steered nonsense (IOUTN carried 16 uA at code 511). The settling bench now
drives the controls from bench sources through kit buffers, at a clock edge of its own, and the
logic's clock-to-output delay (under 1 ns) is left out.

## Rebuilding the d_cosim library killed the running benches
`make` copied a new ts_logic_cosim.so over the one that three running ngspice jobs had loaded, and
all three died with a segmentation fault at once. The rule now writes a new file and renames it
over the old one, so a loaded library keeps its inode.

## vlnggen and wide ports
The d_cosim shim of ngspice shifts a plain int, so it cannot pass a port wider than 32 bits, and it
gives a port's first node to the vector's top bit. The d_cosim wrapper has ascending ports of 30 bits
or fewer, and the make rule checks their order in the generated header. vlnggen also names its
library only after a .v source and exits 0 on a failed build, so the rule renames the library and
tests that it exists.

## A long transient step stops at steering edges
With a print step of 5 ns, which lets ngspice take long steps between events, the transient stopped
with 'timestep too small' at the first step after a steering edge: the ramp at 775 ns (at a cell's
common node) and the trim bench at its entry into trim (at OUTP_I). The node voltages there matched
those of a passing run to within 11 uV, and no change in the sense path moved the failure, while a
maximum step of 2.5 ns or less ran through. The benches keep a 0.5 ns step.

## The operating point needs gmin stepping
With rshunt removed and every node given a DC path, the operating point of ts_dac still converges
only through dynamic gmin stepping, about 800 Newton iterations a cold start. Direct Newton from the
zero guess fails on three kinds of subcircuit, each tried alone: a series stack of four or more
10 um pFETs (the 1/4 and 1/8 trim elements and the half-step source), the cascode-gate branch of
ts_bias (rppd, pFET diode and nFET sink), and a kit NOR2 whose two series pFETs are both off, which
leaves their middle node with leakage only. The kit's PSP model has no voltage limiting, so a far
first guess overshoots. A .nodeset at the supply on the stack nodes let a stack alone converge in 15
iterations, but the whole DAC still fell back to gmin stepping, so it was not kept. The benches now
pay one cold operating point a range: fs and psr sweep the range select inside one dc analysis. The
second range still needs gmin stepping, because the RANGE level shifter must flip, a fold that
continuation cannot follow.

## Level shifters without output inverters
Every ts_lshift drove its load through two output inverters, 572 of the 2,350 devices of ts_dac.
Each load is one small gate, so the outputs are now taken from the cross-coupled nodes. Both nodes
fall fast through their pull-downs and rise slowly through the weak pull-ups. ts_driver now takes each
switch gate straight from the shifter's complement node, which is low when its side is asked for, so
the gate inverters went too (138 devices). A switch therefore turns on fast and off slowly, which
keeps the make-before-break order. On the 511 to 512 step at typ the N gate of b5 falls at 100.2 ns
and its P gate has risen by 102 ns (plotted from a 0.1 ns run of the settling deck). The settling
figures moved from 6.47 and 8.00 ns to 7.18 and 10.57 ns at typ.

## Long steps with the logic in d_cosim
With d_cosim in the bench, a maximum step of 2.5 ns stopped with 'timestep too small' at the first
logic edge (25.2 ns, when every control and trim code leaves the operating point's zeros), 2 ns
stopped at the trim entry, and backward Euler with 2 ns crashed ngspice. Part of the cause is that
ngspice lowers trtol to 1 when a deck holds XSPICE devices. With `set xtrtol=7`, which restores the
analog default, the ramp runs at a 2.5 ns step and reltol 1e-3, and gives the same step error within
0.0001 LSB as a 0.5 ns step at trtol 1 and reltol 1e-4, in 8 CPU minutes instead of 29 (typ, same
netlist and stimulus). It still stopped at reltol 1e-4 with a 2.5 ns step. The wakeup bench runs
a 10 ns step with trtol 7: 2.7997 us in 139 s, against 2.8004 us in 355 s with a 2.5 ns step and
trtol 1 (typ), a move of 0.0007 us against a margin of 7.2 us. The trim bench keeps a 1
ns step with trtol 7. Over the quiet start of a trim it simulated 1.5 us in 108 s against 144 s for
0.7 us with trtol 1 on a loaded machine; the whole trim on the 1 mA range (41.5 us) took 109 CPU
minutes at reltol 1e-4 while it shared the machine with other runs.

## The trim deck at reltol 1e-3
On a 6 us window of the 1 mA trim (about 19 decisions) and of the 250 uA trim (12), each variant's
sense level at every decision was compared with the 1 ns, trtol 7, reltol 1e-4 run. reltol 1e-3 at
1 ns kept every decision and moved a level by 0.0006 mV at most, against a resolution of 0.78 mV, and
cost 1.15 and 1.07 CPU minutes a simulated microsecond against 1.79. A 2 ns step with reltol 1e-3 and
trtol 100 flipped 7 decisions (the first with 6.5 mV at the latch input). Every 2 ns variant, and 1 ns
with trtol 100, stopped with 'timestep too small' at a logic edge on the 250 uA range within 3 us of
trim, and 2 ns with reltol 1e-3 stopped on the 1 mA range at the read-back's step to code 1023 after
the whole trim; Newton failed there at every step down to 2.5e-21 s with KLU and with the sparse
solver, and the cause was not found. The trim deck now runs reltol 1e-3 at 1 ns and trtol 7. Both full
trims (seed 3) stored the same 17 codes and flags as at reltol 1e-4, with every DNL at a carry equal
to three decimals (a move of 0.000 LSB against a tenth of the 0.5 LSB limit), in 59.9 and 72.2 CPU
minutes against 109 and 126.

## The sense bench paid two slow operating points
Every ngspice analysis starts its operating point from zero bias, and .noise refuses KLU, so a sense
sample pays a sparse operating point for .noise and a KLU one for the transient. Each fails its first
Newton iteration on a singular matrix and then runs gmin stepping; in the sparse solver that failed
attempt also slowed the stepping after it, and at the slow corner the operating point did not
converge in 16 CPU minutes. With `noopiter` the sense deck goes straight to gmin stepping: 19 s at
typ and 58 s at slow, with the same noise figure to eight digits. A .nodeset on every node from the
same sample's operating point converged in 12 iterations, but ngspice cannot write one in a batch run.
The search also became cheaper: a window of 2 LSB either side and 11 decisions instead of 4 and 14
(the largest flip point seen was 0.36 LSB, none clipped), the decision read at the fall of CMPCLK,
trtol 100 for the latch and buffer edges with reltol kept at 1e-4, and a 4 us wait before the first
MSB decision after the range change, since VBP was still moving there. On typ sample 1, on one netlist:

| Deck | err_mv | offset_mv | noise_mv | CPU |
|---|---|---|---|---|
| before | 0.00452 | 1.3216 | 0.16168 | 730 s |
| window and decisions | 0.00225 | 1.3050 | 0.16168 | 573 s |
| read at the clock fall | 0.00965 | 1.2975 | 0.16168 | 506 s |
| 4 us wait, noopiter | 0.00225 | 1.3411 | 0.16168 | 504 s |
| trtol 100 | 0.00537 | 1.3422 | 0.16163 | 266 s |

The largest move of err_mv is 0.0074 mV against a tenth of its margin of about 0.1 mV, and of
noise_mv 0.00005 mV against 0.014. A sample still takes about 4.7 CPU minutes against 3.5 in the plan.

## The power row had no logic in it
The logic as kit-cell transistors costs about 30 CPU minutes a microsecond, so the power bench runs
the analog part with the logic in d_cosim and takes the logic's DVDD power from its synthesised
netlist: a gate-level Icarus run of the same codes writes a VCD, and OpenSTA's report_power reads it
with the kit's typical Liberty, a 20 MHz clock through a buf_16 with the clock propagated, and 12 fF on
every output (one ts_driver input). The DAC's own DVDD is read through a 0 V source apart from the
bench's kit buffers. The deck's step went from 0.5 ns to 2 ns and its reltol to 1e-3 (2.5 ns stopped
at the first clock edge): avdd_mw moved from 3.53133 to 3.53153 mW and dvdd_analog_mw from 0.0010109
to 0.0010124 mW against a tenth of the margin of 0.40 mW, and the run went from 458 s to about 175 s.
Checked against the logic as transistors over 200 ns of the same codes, the Liberty figure agrees
within 0.1 % with a slow buf_1 clock edge but is 2.6 times the transistor figure with the buf_16 edge.
A flip-flop whose output holds is charged 52.6 fJ a cycle by OpenSTA, where the kit's own clock-pin
table gives about 21 fJ and an 8-flop transistor run 19 fJ.

The gap sat in the flip-flops' clock pins. In the kit's Liberty the clock pin of sg13g2_dfrbpq_1 has
six conditional internal_power groups, which cover every state the flop can reach with its clear
released, and one group with no condition whose rise table is that of D RESET_B Q and whose fall
table is that of D RESET_B !Q. OpenSTA adds the group with no condition at full weight on top of the
others: with its power debug on, one flop with a 19 ps edge was charged 21.5 fJ a cycle from its own
state's table and 31.7 fJ more from the unconditional one. As transistors one flop drew 19.4 fJ a
cycle with D held low or high, and with linear edges from 19 ps to 2.5 ns it stayed within 2.7 fJ of
the conditional table for D low. With the flip-flops and the other 1,557 cells on separate DVDD
sources, the logic as transistors drew 0.1635 and 0.0022 mW over the 200 ns with the buf_16 clock,
where OpenSTA gave 0.4212 and 0.0026 mW, and 0.243 mW of the flip-flops' figure came from the
unconditional clock-pin group alone. scripts/logic_power.py now gives OpenSTA a copy of the Liberty
in which every such group on an input pin carries the condition that none of the pin's other groups
holds (57 groups), which is how we read a default group. Over the same 200 ns that copy gave
0.1806 mW, 9 % above the transistors, about 6 uW of it from the conditional tables for D high (32 fJ a
cycle against 20 fJ as transistors) and about 7 uW from the tables for D low, which sit 5 % above.

The agreement with the buf_1 clock was a coincidence. As one instance of 387 on a buf_1, the
flip-flops saw edges of 6.75 and 5.07 ns (20 to 80 %) and drew 114 fJ each a cycle, while OpenSTA took
the edges as 5.0 and 3.6 ns from the buf_1 table at 3.6 times its largest load and extrapolated the
clock-pin tables past their 2.5 ns end, and the double count made up the rest (0.9006 against
0.9005 mW, and 0.416 mW with the corrected copy). scripts/logic_power.tcl therefore stops when a
clock pin sees more than 2.5 ns. Its first form, `get_pins */CLK`, made OpenSTA warn on the
one-inverter netlist of tests/test_logic_power.py, which has no clock pin, and the script fails on
any warning from sta, so that test failed; the check now asks with `-quiet`. The logic's figure over
the power window went from 0.427 to 0.184 mW (`make logic-power`). Each whole-logic transistor run took 62 to 67 CPU minutes; the decks
were scratch runs and are not in the project.

## The extracted array slowed the benches with the logic
Magic extracts ts_array as 1,112 transistors, one per unit finger and dummy, against 22 instances in
the schematic. scripts/merge_extracted.py (`make extract`) merges the parallel fingers into one
instance per source and drops the dummies (every terminal on AVDD), so the device count stays that of
the schematic. With all 298 wiring capacitors kept, the settle deck ran in the same CPU time, but the
benches with the logic in d_cosim ran far longer than on the schematic array (the ramp over 45 CPU
minutes against 9 in a clean-clone run). We bisected the capacitors on the wakeup bench at typ. With none of them, only those to AVDD or
only those to VBP, the whole run took 150 to 166 s. Over its first 250 ns, which take about 70 s when
all is well, it stayed fast with only the drain-to-drain coupling, or with every capacitor but that
coupling once the substrate node was tied straight to ground. It was still running after 3 to 14 CPU
minutes with Magic's 1 mohm tie of the substrate node, or with the coupling together with the
capacitors to AVDD and VBP. Stopping the run every 5 or 25 ns (which sets a breakpoint)
made it fast again, so the trouble is in ngspice's step control with the logic's events, and its
cause was not found. The merged netlist now lumps each capacitor between two drain nets to ground at
both ends, which is the common reduced mode of an extraction, and joins the substrate node that Magic
ties to ground through 1 mohm. The wakeup bench then ran in 157 s (2.871 us against 2.800 us on the
schematic array, since VBP now carries 2.9 pF more to AVDD). Settling at typ read 7.200 and 10.588 ns
with the coupling kept and 7.096 and 10.365 ns with it lumped, moves of 0.10 and 0.22 ns against a
tenth of the margins of 3.3 and 14 ns. ts_array's own configuration keeps Magic's full extraction,
coupling included, for its msb_settle_hi row.

## Nodesets for the operating point
Every cold operating point of ts_dac went through dynamic gmin stepping (800 to 1,000 Newton
iterations, see above), and a mismatch sample at slow could fail it outright: sense slow sample 5
stopped in its transient operating point, and fs and psr at slow sample 2 were still in gmin stepping
after 7 and 5 CPU minutes when they were stopped. A .nodeset on every node from an earlier solution of
the same deck converges in about 13 iterations. The static decks (fs, psr, settle) now write their
first operating point, and on the 250 uA range a second one, to the run folder, and
`make nodesets` turns those of a run at the three corners into benches/nodesets/BENCH.ns, where each
value is chosen by the deck's vdd and range parameters. fs and psr run each range as its own analysis
after `alterparam range=1`, so the second range starts from its own nodesets instead of from a fold of
the range shifter. A node that no longer exists is ignored with a warning, and a guess too far off
falls back to gmin stepping, so stale nodesets cost time but change no figure.

At typ on a loaded machine, fs went from 53.8 to 23.0 CPU seconds and psr at 27 C
took 24 s, against 65 to 71 s in run B. The figures moved by 0.00003 LSB or less: ifs_hi_ma 1.003492
and ifs_lo_ma 0.2508805 in both, fs_shift_hi_lsb 0.30700 and 0.30703, fs_shift_lo_lsb 0.19889 and
0.19886 at 27 C (the second run also had the drain coupling lumped). psr at -40 and 125 C converged in
63 to 79 iterations from the nodesets of 27 C.

The sense deck was tried with nodesets too, and every sample at typ then stopped with 'timestep too
small' at the first resume after the bisection moved VINJ on the 1 mA range, which starts at 14 us.
Its nodesets hold the 250 uA state of the operating point, and taking them out (every other change
kept) let the same run through, so ngspice evidently applies them again when a paused transient
resumes after an alter. The sense deck keeps noopiter and gmin stepping.

## Sense runs that stopped
In run B three of the 24 sense runs gave no figure. Slow sample 7 and fast sample 7 stopped with
'timestep too small' at a CMPCLK edge (the buffer's inner node) at 12.94 us. At trtol 30 instead of 100
slow sample 7 ran through (err_mv 0.00445, offset_mv 0.7188, noise_mv 0.1723), as did trtol 10 (572
against 386 s). The deck now runs trtol 30. Slow sample 5 stopped in the operating point of the
transient, where dynamic gmin stepping, true gmin stepping and source stepping all failed with KLU,
although the sparse operating point of .noise before it had converged. The transient now stays on
the sparse solver: slow sample 5 then ran through (err_mv 0.00532, offset_mv 0.7460, noise_mv 0.1751)
in 509 CPU seconds, against 375 to 441 s for the other slow samples on KLU on the same loaded machine.
On typ sample 1, err_mv read 0.00595 with trtol 100 and KLU (schematic array), 0.00179 with trtol 30
and KLU and 0.00179 with trtol 30 and the sparse solver (extracted array both), offset_mv 0.3723,
0.3724 and 0.3724, and noise_mv 0.16129 and 0.16204. The largest move, 0.0042 mV of err_mv, is under a
tenth of its margin of about 1 mV. A sample now costs about 6 CPU minutes alone and 9 to 10 on a busy
machine, against 4.7 before and 3.5 in the plan.

On seed 101 at typ (outside CI, commit b9cf1c3), seven of eight samples met sense_error with 0.0084 mV
at worst, but sample 8 stopped with 'timestep too small' at 22.94 us, a CMPCLK rising edge in the last
segment, with the trouble reported at IREF. This is the same kind of stop that trtol 30 mended for the
fixed seeds, so the deck's step control at the clock edges is still not robust. It stays listed in
signoff/pending; a fix was not tried in this round.

## The sense bench in one transient
A sense sample took about 19,000 Newton iterations (6.1 CPU minutes alone at typ, 8.8 to 10.3 in run
C): two operating points of about 1,400 iterations of gmin stepping each, and some 3,400 time points
at reltol 1e-4 in a transient that stopped and resumed at each of its 44 decisions. The plan's line is
3.5 minutes.

Tried and dropped:
- Nodesets with the stopped transient (again). ngspice's CKTdoJob calls CKTic each time an analysis
  that uses initial conditions is run or resumed, and CKTic writes every nodeset value back into the
  last solution of its node, so each resume restarts Newton from the operating point's values. On the
  250 uA range these are close; after the change to 1 mA they are not, and the first resume stopped
  with 'timestep too small' (typ sample 1, decisions identical to the run without nodesets until
  then). Leaving out the 167 nodes that move with the range (from the fs runs' two operating points)
  made the direct Newton attempt fail, and the gmin stepping after it in the sparse solver was still
  running after 90 s when it was stopped.
- Source stepping alone, and true gmin stepping with 20 steps, both failed; gminfactor 100 took 1,462
  iterations against 1,357.
- A bench integrator (a current into a capacitor) to hold the search's level: the first step after
  each breakpoint is backward Euler, and on a ramp of current it left 0.3 % of a step (0.75 nA on the
  250 uA range), more than the last interval of the search (0.95 nA).
- CMPCLK edges of 1 ns instead of 0.2 ns: typ sample 1 stopped at a rising edge.
- A 10 ns maximum step in place of 2.5 ns in the ramp is kept; 25 ns moved step_err_lsb from 0.160 to
  0.223 LSB (typ), more than a tenth of the 0.34 LSB margin of ramp_typ, and was dropped.

What the deck does now (scripts/sense_deck.py):
- The bisection runs in the circuit. Each segment holds its injected level on a capacitor pair: in a
  20 ns window before each CMPCLK fall, while the latch holds its decision, the first capacitor
  settles to the held level less the next step when CMP=1, or plus it when CMP=0; outside the window
  the second follows the first. The two never conduct together and each settles through at least 25
  time constants. The control block reads each decision and the level that was held back from the
  waveforms, and the record carries the level actually held. It writes a line that the measurement
  refuses if CMP changed inside a window or a move of the held level was not the search's step.
- With no resume, every analysis starts from nodesets (benches/nodesets/sense.ns, written by `make
  nodesets` from the deck's own operating points at three corners): about 13 Newton iterations each
  instead of 1,400, and noopiter is gone.
- 9 decisions a search instead of 11 and one settling period a segment instead of two; reltol 1e-3.
- trtol 10 instead of 30. With reltol 1e-3 and trtol 30, fast sample 1 stopped with 'timestep too
  small' at a CMPCLK rise at 2.44 us (trouble reported at IREF), and so did reltol 3e-4 and a 1 pF
  load on IREF; trtol 10 ran it through, as it had seed 101 sample 8 with reltol 1e-4. With trtol 10
  and a 5 mS hold, seed 101 sample 1 stopped at the CMPCLK rise at 10.44 us instead, also with 40
  Newton iterations a time point (itl4 40, against ngspice's 10) and with abstol 1e-10 or 1e-11.
- Tried and dropped: trtol 30 with itl4 40. It ran every sample through, seed 101 included, and cost
  less (typ sample 1 in 7,502 Newton iterations and 211 CPU seconds alone, slow sample 1 in 8,622 and
  248 s), but in run H (`.ci/run` on a clean clone of commit ba796c9) err_mv read up to 0.170 mV at
  fast, against 0.012 in run E and 0.036 in run F: on the 1 mA range the settled sense voltages of the
  two orientations differed by up to 0.34 mV. That is more than a tenth of the margin, and at reltol
  1e-3 the longer steps leave the settled sense nodes within the 0.6 mV that finding 14 warned of.

The figures, before (run E, commit baabb0e) and after (run F, commit 49167f1), on the same netlists
and samples:

| Sample | err_mv before | after | offset_mv before | after | noise_mv before | after |
|---|---|---|---|---|---|---|
| typ 1 | 0.00179 | 0.01211 | 0.3724 | 0.3952 | 0.16204 | 0.16204 |
| typ 2 | 0.00234 | 0.01297 | 0.3960 | 0.3655 | 0.15977 | 0.15977 |
| slow 1 | 0.00090 | 0.00600 | 0.2398 | 0.2316 | 0.17601 | 0.17603 |
| slow 2 | 0.00782 | 0.04341 | 0.3646 | 0.3986 | 0.17337 | 0.17339 |
| fast 1 | 0.00105 | 0.01737 | 0.6163 | 0.6163 | 0.14082 | 0.14083 |
| fast 2 | 0.00415 | 0.01119 | 0.3579 | 0.3929 | 0.13994 | 0.13993 |

Over all 24 samples the worst err_mv went from 0.0056, 0.0092 and 0.0123 mV (typ, slow, fast) to
0.0216, 0.0434 and 0.0365 mV. The largest move of a sample is 0.036 mV, and of a corner's worst 0.034
mV, against a tenth of its margin, 0.099 mV; most of it is the coarser search, whose last interval is
0.12 mV at the sense nodes, so a flip point is known to within 0.06 mV. noise_mv moved by 0.00003 mV
at most. offset_mv is printed, not a row. Before run F the same deck with a hold conductance of 0.02 S
instead of 5 mS read err_mv 0.00908 and 0.01300 at typ, 0.00925 and 0.03302 at slow and 0.01983 and
0.02415 at fast on samples 1 and 2.

Typ sample 1 alone took 9,580 Newton iterations and 274 CPU seconds (4.6 minutes) with a hold
conductance of 0.02 S, and 9,021 iterations and 292 s (4.9 minutes, on a machine whose speed varies by
about a tenth) with the 5 mS of the deck now, against 19,076 iterations and 6.1 minutes before; the
smaller conductance spreads the hold's settling over more of its window. In run F, with every core
busy, the 24 samples took 4.7 to 5.5 CPU minutes each (4.3 to 6.0 in run I, commit 05265a6, with
the same figures), against 8.8 to 10.3 in run C. Each Newton iteration still costs about 20 ms of device evaluation, and each
decision period about 58 time points: some 17 at the CMPCLK rise, 13 in the hold window, 16 at the fall
and the rest in between. The sample is still over the plan's 3.5 minutes (signoff/pending).

## The ramp's maximum step
ngspice caps each step at tstep when no maximum step is given, so the ramp took 2.5 ns steps through
its 10 us of wake-up, where little moves: 4,000 of its 7,254 time points. A maximum step of 10 ns
(tstep kept at 2.5 ns) took it from about 21,900 to 14,900 Newton iterations (typ) and from 10.6 to
about 6.4 CPU minutes. step_err_lsb moved from 0.1599 to 0.1654 LSB at typ and from 0.1600 to 0.1627
at slow, against a tenth of the ramp_typ margin of 0.034 LSB; t_wake_release_us moved from 6.3581 to
6.3585 and from 5.6183 to 5.6187 us.

## The sense hold is not exact at reltol 1e-3
Run G (`.ci/run` on a clean clone of commit 6d11912) failed: typ sample 2 wrote the line that the
measurement refuses, since 8 of its held levels strayed from the search by more than the 0.1 % of the
window that the deck then allowed, up to 0.17 % (0.84 nA on the 250 uA range). The hold pair settles
through 25 time constants, but at reltol 1e-3 Newton stops within about a thousandth of the node's
value, and the first steps of a search are the largest (0.244 and 0.976 V for 0.244 and 0.976 uA), so
each carries up to a few tenths of a nanoampere into every later level. In run F, at trtol 10, the
same errors had stayed under 0.1 %. The search still brackets the flip point with the levels that were
held, and the record and the held flip point are read from the circuit, so the figure is as good as
those levels: within about 1 nA, or 0.03 mV at the 32 kohm sense node. The check now takes each
move of the held level instead: it must be the search's step, in the direction of the decision, to
30 % of the step. The moves seen were within 0.5 % of their steps, and a lost step, a wrong sign or
a missed window at any of the nine decisions misses by a whole step.


## Level shifters in a DC sweep
The model bench first ran every state of the whole DAC in DC sweeps of one ngspice run: the code,
the range and the sense state, each picked by the swept source through B-sources at the bench's
buffer inputs. Every step that changed a control flipped level shifters in ts_driver, ts_bias or
ts_sense, and ngspice reached the new point only through gmin stepping. An operating point on the
250 uA range from nodesets of the 1 mA range took 1,472 Newton iterations and 44 CPU seconds, and a
sweep over codes took about 30 s a code. Raising the DC iteration limit (itl2 200 and 400), a lower
pivtol, gmin 1e-10 and rshunt 1e12 did not help. Most points also reported a singular matrix at the
internal bulk node of XHOLDP in ts_sense, whose terminals all sit at 0 V in conversion.

The bench now keeps each ngspice run to one state of the shifters. The currents of a range come from
a run of their own at code 511 with every trim bit set, from nodesets of that range (117 to 126
Newton iterations for 24 points at three temperatures). The transistor side of the agreement comes
from the same run: every source's and trim element's current is read over the output swing at the
corner's supply and temperature, and the current of a code is the sum over its sources at the output
voltage that the sum sets. In DC a source's current depends only on VBP, VBC, AVDD and its own output
node, so this is the code sweep without the flips. `make agree-check` runs the true code sweep once,
outside CI, and compares the two (README).

## .noise on the whole DAC
.noise refuses KLU, and the sparse solver took about a second a Newton iteration on the whole DAC (13
iterations and 15 CPU seconds for one operating point of the fs deck, against 5.8 s with KLU).
Switching the solver between analyses of one run stopped ngspice with 'incomplete or empty netlist'.
The noise, the loads, the preamp's offset and gain and the latch pair's thresholds therefore come
from a slice of the same blocks: ts_bias, ts_array, the cells, drivers and trim DACs of m1 and m2,
ts_sense, ts_preamp and ts_latch, on the sparse solver, a run a range. It takes about 70 Newton
iterations and under a second of analysis. The slice has a mismatch draw of its own, not the whole
DAC's. The comparator's terms cancel in the swap, so the draw reaches the model's figures only
through the search margin and through noise.

## KLU takes no nodeset on a node that nothing loads
A nodeset on a node that only a voltage source drives and only a B-source reads has no diagonal entry
in the matrix. KLU warned that it could not create the element, and the next DC sweep stopped with
'doAnalyses: out of memory'. Every such node in the model decks has 1 Mohm to ground.

## What an analysis of the whole DAC costs
Each ngspice analysis of the whole DAC costs about 5 CPU seconds before its Newton iterations count
(an operating point from nodesets: 13 iterations and 5.5 to 5.8 s, the same again when repeated), and
a DC sweep pays it again at each temperature. Reading and expanding the netlist takes about 10 s. A
model run is two such runs (about 25 s each), the sense slice (about 3 s) and two trims in Icarus
(about 1 s each): 52 CPU seconds with every core busy, against the plan's 40 s (signoff/pending).

## The model bench's first cuts
Three cuts of the model bench came before the one in use, each a recorded attempt at its 40 CPU
seconds (the runs are under build/ of this session, not committed):
- One ngspice run of the whole DAC with .noise first on the sparse solver, then the sweeps on KLU.
  It stopped with 'incomplete or empty netlist' at the first sweep after the solver changed.
- The same on KLU throughout, with the noise and sense terms from the slice and the sense state,
  the currents and the agreement's code sweep as states of one DC sweep. The sense and currents
  sweeps took 9,880 Newton iterations and 218 CPU seconds, and the code sweep took some 30 s a code,
  so the run passed the sign-off time-out of 10 minutes (see Level shifters in a DC sweep).
- A run a range for the currents, the slice for both ranges in one run: 58 CPU seconds, 3,041 of its
  iterations in the slice's gmin stepping after its range change, and the noise vectors lost to the
  `save` list.
The bench in use runs the slice a range too, from nodesets of each range, and reads the noise before
it cuts down the saved vectors. It takes 50.5 to 57.3 CPU seconds a run (run K), still over 40.

## The sense deck stopped in the latch's regeneration
On seed 101 at typ (`signoff sim signoff/tick_steer.toml sense --corner typ --samples 8 --seed 101`,
outside CI) sample 1 stopped at the ninth decision of the second b4 search. CMPCLK had finished
rising at 10440.2 ns, and the latch was resolving 7.3 mV into CMP=1. ngspice took steps of 8.8, 17.6,
35.1, 37.8, 55.6 and 77.1 ps, over which VOP less VON grew from 17 to 52 to 504 mV, a regeneration
time constant of about 60 ps. The next step failed and its retries went down to 0.125 as. After the
stop every device read nan, so each retry had started from a diverged solution. IREF had moved by
2 uV and is only the node that ngspice names, and the bisection took no part (that decision's hold
window opens at 10475 ns). ngspice weighs the truncation error of a capacitor against its whole
charge, so at trtol 10 it lets the step grow past the regeneration time constant of the latch nodes,
which sit near 1.2 V. We take it that a step near 1.5 time constants leaves gear's Newton matrix nearly
singular for that mode; the step sizes show it, the matrix was not read. With pacing at that one
decision only, the run was identical to the bit up to 10440.26 ns, then took steps of 25 to 50 ps,
and CMP rose at 10440.65 ns.

The deck now paces the step after every CMPCLK rise (scripts/sense_deck.py). Two 1 pF capacitors on
nodes of their own carry a sine and a cosine under a pulse that starts at the end of the rise and ends
about 0.5 ns later, and their truncation error holds the step to 40 to 50 ps there. The gate has its
corners on those of CMPCLK, so it adds no breakpoint, and no node of the circuit is touched. On the CI
seed (`signoff sim signoff/tick_steer.toml sense --corner typ --samples 8`, and the same at slow and
fast) err_mv moved by 0.021 mV at most, against a tenth of its margin of about 0.096 mV, offset_mv by
0.066 mV and noise_mv by 0.00002 mV. A sample takes about 3 % more Newton iterations. On seed 101
(`--samples 16 --seed 101` at each corner) all 16 samples at typ gave a figure, but at slow sample 6
still stopped, at 15.14 us on the first decision on the 1 mA range. There the latch regenerates in
about 100 ps, and its SR output flipped 0.57 ns after the rise, after the pulse had ended. A pulse
twice as long ran that decision through in a run up to 15.16 us, but costs about 16 % more iterations
and is not checked on the CI seed, so it is not in the deck (signoff/pending).

## Pacing that follows the latch, and the transient on KLU
Seed 101 slow sample 6 still stopped with the deck of commit a6772d4 when we reran its deck by hand on
this netlist (seed 1010006, the number that signoff gives that sample): 'timestep too small' at
15140.77 ns, 0.57 ns after the CMPCLK rise, after 6,670 Newton iterations. The fixed 0.5 ns of pacing
had ended, and the next step failed. At slow a decision near the flip point takes up to about 1 ns
to resolve, so any fixed pulse is a guess. The pacing now follows the latch instead. It is on while
CMPCLK is high and the lower of the latch nodes VOP and VON is above 15 % of DVDD, and a node of its
own (PACEOPEN, 0.15 fF charged through 100 uS and discharged through 1 uS) holds it on for about
0.3 ns after that, which covers the SR flip. The pacing only reads the two latch nodes. The same
sample then ran through (err_mv 0.01262, offset_mv 0.2987, noise_mv 0.17751, 11,809 iterations,
otherwise the deck of a6772d4).

The transient now runs on KLU. On typ sample 1 with the deck of a6772d4 otherwise unchanged, KLU took
the same 9,270 iterations and wrote the same record and levels to the last digit. Most of a step is
device evaluation, and KLU only cuts the factoring and solving. The kept deck on typ sample 1, run
twice side by side, took 10,051 iterations on either solver with the same figures, 221 CPU seconds on
KLU and 252 s on the sparse solver: the transient's matrix load took 173 and 178 s, its factoring and
solving 15 and 43 s. KLU cannot place a nodeset on a node with no diagonal
entry (see KLU takes no nodeset on a node that nothing loads), and the first KLU run stopped with
'doAnalyses: out of memory' for that reason. Every node that only a source drives (STPn, Cn, GATEn,
In, PACEGATE and INJB) therefore has 1 Mohm to ground. The operating point and .noise stay on the
sparse solver, and the switch to KLU before the transient works. The KLU operating point that once
failed on a slow sample started from zero bias, while every operating point now starts from the
nodesets.

The second orientation's search now starts at the mirror of the first one's held flip point and
searches 1 LSB either side in 8 decisions, which ends on the same step as the first search (2 LSB
either side in 9). Before the swap, the flip point of orientation B sits at twice the raw offset less
that of orientation A, and the raw offset reads up to 2.32 mV, about 0.3 LSB (README), so B lies within
about 0.6 LSB of the mirror. In a window before B starts, and after A's flip point has been read, its
hold settles to minus A's held level. The control block checks the first level of B against that
mirror, and a centred search that ends at the edge of its window is counted as a fault, so the
measurement refuses the run. A search that never turns back ends (1 - 2^-n) of its half-width from its
centre after n decisions, so the edge is now taken at (1 - 2^(1-n)) of it instead of 0.995, which
holds for 8 or more decisions but not for fewer. With the second window cut to 1/16 LSB (4 decisions)
as a check of the check, typ sample 1 counted both centred searches as clipped and wrote the line
that the measurement refuses. No search of the runs below came near either edge.

Each attempt ran typ sample 1, slow sample 1 or seed 101 slow sample 6 by hand with ngspice, from the
run decks that signoff wrote for this netlist (commit a6772d4), up to three at a time. The machine
carried other runs as well, so the CPU seconds vary by up to a half between runs of the same work;
the iteration counts do not.

| Attempt | typ 1 iterations, CPU | slow iterations, CPU | Figures moved | Kept |
|---|---|---|---|---|
| deck of a6772d4 (signoff run) | 9,270, 302 s | 10,159, 316 s (slow 1) | | |
| pacing that follows the latch, sparse | | 11,809, 289 s (seed 101 slow 6) | seed 101 slow 6 ran through | yes |
| KLU for the transient | 9,270, 190 s (302 s sparse, not side by side) | | none | yes |
| both, with the centred second search | 10,051, 222 s | 11,356, 237 s (seed 101 slow 6) | err_mv 0.01148 to 0.01697 (typ 1) | yes |
| pacing flag through PACEOPEN | 10,344, 242 s | 11,971, 268 s (seed 101 slow 6) | none on seed 101 slow 6 | no |
| decision periods 300 and 150 ns, maximum step 200 ns | 9,968, 225 s | 11,105, 240 s (slow 1) | noise_mv 0.16204 to 0.16376 (typ 1) | no |
| pacing tail 75 ps | 9,805, 236 s | 11,380, 269 s (slow 1) | err_mv 0.01697 to 0.01682 (typ 1) | no |
| itl4 20 | 9,805, 296 s | | none | no |

The pacing flag replaced the state of the latch by a flag that drops when the lower latch node falls
from 20 % to 10 % of DVDD. The pacing then lasted longer, and the steps through the SR flip fell to 15
to 20 ps. The shorter decision periods left the sense nodes less settled before the first decisions:
the sense resistance read 32,235 ohm instead of 31,897 ohm, which moved noise_mv by 0.0017 mV, for
0.8 % fewer iterations, since every decision period still costs its edges. A tail of 75 ps saved 2.4 %
at typ and nothing at slow, and leaves less margin over the SR flip. With itl4 20 the run took the
same steps, 2,594 accepted and 307 rejected, so no time point had failed on Newton's limit of 10.
Noise at 5 points a decade instead of 10 would save about 3 s of the 8.5 s that .noise takes, but moved
its total by 0.6 % in a run of the operating point and .noise alone, and was not taken.

A decision period of the kept deck costs about 72 time points at typ (from the accepted points of typ
sample 1): some 31 at the CMPCLK rise, 13 in the hold window, 17 at the fall and 11 in between. At
about 3.8 Newton iterations a point and 19 ms an iteration of device evaluation, the 34 decisions cost
most of the run.

The kept deck against the deck of a6772d4 on the CI seed, samples 1 and 2 at each corner, on the
same netlist (`signoff sim signoff/tick_steer.toml sense --corner typ,slow,fast --samples 2`, before
at commit a6772d4 and after with the deck of commit f6cec36 but for some of its comments). The
nodesets of f6cec36 came from a run of the same deck with the old ones, which read the same
iterations and figures:

| Sample | err_mv before | after | offset_mv before | after | noise_mv before | after | iterations before | after |
|---|---|---|---|---|---|---|---|---|
| typ 1 | 0.01148 | 0.01697 | 0.3952 | 0.3795 | 0.16204 | 0.16204 | 9,270 | 10,051 |
| typ 2 | 0.01891 | 0.00339 | 0.3960 | 0.3805 | 0.15977 | 0.15978 | 9,165 | 9,914 |
| slow 1 | 0.02676 | 0.02302 | 0.2316 | 0.2467 | 0.17602 | 0.17603 | 10,159 | 11,333 |
| slow 2 | 0.02217 | 0.01503 | 0.3978 | 0.3809 | 0.17339 | 0.17339 | 10,196 | 11,403 |
| fast 1 | 0.01725 | 0.01807 | 0.6162 | 0.6021 | 0.14083 | 0.14083 | 10,010 | 10,766 |
| fast 2 | 0.01006 | 0.01123 | 0.3929 | 0.3786 | 0.13993 | 0.13993 | 9,857 | 10,811 |

The largest move of err_mv is 0.0155 mV (typ 2) against a tenth of its margin of about 0.097 mV, and
the worst of the six went from 0.02676 to 0.02302 mV. noise_mv moved by 0.00001 mV at most against
0.012, and offset_mv by 0.017 mV at most.

Seeds that the deck had not seen, run with the kept deck and its nodesets: seed 101 slow sample 6
and typ sample 1 by hand (seeds 1010006 and 1010001 in the run deck), and `signoff sim
signoff/tick_steer.toml sense --corner C --samples 3 --seed 202` at each corner. Every run gave a
figure, and no search clipped:

| Run | err_mv | offset_mv | noise_mv | iterations | CPU |
|---|---|---|---|---|---|
| seed 101 slow 6 | 0.01319 | 0.3125 | 0.17751 | 11,356 | 303 s |
| seed 101 typ 1 | 0.01635 | 0.6297 | 0.16168 | 9,734 | 240 s |
| seed 202 typ 1 | 0.00827 | 0.5337 | 0.16190 | 10,294 | 226 s |
| seed 202 typ 2 | 0.02925 | 0.3189 | 0.16298 | 10,047 | 209 s |
| seed 202 typ 3 | 0.01240 | 1.3346 | 0.16032 | 9,902 | 227 s |
| seed 202 slow 1 | 0.01443 | 0.5808 | 0.17589 | 11,633 | 261 s |
| seed 202 slow 2 | 0.02304 | 0.4784 | 0.17740 | 11,388 | 294 s |
| seed 202 slow 3 | 0.01794 | 1.2576 | 0.17403 | 11,587 | 229 s |
| seed 202 fast 1 | 0.00944 | 0.4919 | 0.14063 | 10,861 | 266 s |
| seed 202 fast 2 | 0.02053 | 0.4399 | 0.14112 | 10,631 | 235 s |
| seed 202 fast 3 | 0.01648 | 1.3736 | 0.14030 | 10,374 | 213 s |

The largest raw offset, 1.37 mV, puts orientation B about 0.35 LSB from the mirror, inside its 1 LSB.

The bench is still over the plan's 3.5 CPU minutes a sample. Run side by side with the
deck of a6772d4, at a machine load of about 3 to 5 (our three runs and some others), the kept deck
took 221 s (3.7 minutes) on typ sample 1 against 231 s, and 233 s (3.9 minutes) on slow sample 1
against 254 s, with the same figures as in the signoff runs above. In the signoff run of the table,
with more beside it, it took 270 to 272 s at typ and 264 to 270 s at slow. The deck of commit 63add00
(`signoff sim signoff/tick_steer.toml sense --corner typ --samples 2`, then the same at slow, two runs
at a time at a load average of about 2) read the same iterations and figures, in 207 s on both typ
samples (3.4 minutes) and 255 and 258 s at slow (4.3 minutes). The pacing that follows the
latch costs 7 to 12 % more iterations than the fixed pulse (on seed 101 slow sample 6, 36 time points
at each CMPCLK rise against 25), and takes back most of what KLU and the two fewer decisions save.

## The analog range came from the pin
ts_logic stored a trim in the bank that RANGE selected at TRIM_START, but ts_bias and ts_sense took
RANGE from the pin. A RANGE change during a 1 mA trim would have trimmed the later sources on the
250 uA currents and 32 kohm loads and stored them in bank 0 with no flag. ts_logic now drives the
analog range select from a register, RANGE_SEL, that loads the trim's range while TRIM_BUSY is high
and RANGE otherwise, on the same edge as CODE. We gave that register no reset. With a reset to the
1 mA range, a 250 uA user would have paid the 2.5 to 3.5 us range-change wake-up after every release of
RST_N, since the bias comes out of power-down the moment RST_N rises. With CLK running through
reset the register takes RANGE on the first edge, so the bias always wakes in the right range. The
benches with the logic in d_cosim now take the range from RANGE_SEL through a kit buffer, where the
bench used to drive it. At typ, wake_range moved from 2.8711 to 2.8963 us (the change now waits for
the next clock edge, against a tenth of the margin of 0.71 us), and ramp (0.1654 LSB) and the model's
rows at typ samples 1 and 2 were unchanged; power read 3.9594 against 3.9584 mW, from the logic's
Liberty figure on a netlist five cells smaller (runs in a scratch folder with `signoff sim ... --corner
typ`).

## The logic testbench around the model
The logic testbench (`make logic-check`, the sign-off's bench `logic`) now runs ts_logic with the
real-number model in place of its own source model. The testbench writes a parameter file for each
trim and loads it through the model's own reader, with currents in LSB times 1 uA or 0.25 uA, loads
of 8 and 32 kohm, and every hold condition equal to the trim condition. Each range has its own
errors, so a trim on the wrong range's currents stores other codes. The expected codes come from a
scan of all 31 half steps on the same comparator equation, not from a successive approximation. It
takes about 10 s of CPU.

The first run flagged the range select as unknown at the first clock edge. Icarus sees no edge when a
variable starts at 0, so RST_N held low from time 0 never reset the synchroniser, and the first edge
loaded RANGE_SEL from an unknown TRIM_BUSY. The testbench now lowers RST_N 1 ns after the start. In
the same run `$isunknown({P, N})` returned 1 while `$isunknown(P)` and `$isunknown(N)` each returned
0 and the printed bits were all known, so both the testbench and the reset test check bit by bit or
by a reduction that turns unknown.

## The logic through the stock OpenROAD flow
`make flow` (flow/run.sh) runs ts_logic from its RTL through OpenROAD-flow-scripts to a routed
database and then times it with one Liberty corner loaded per session, slow and then fast, on the
flow's OpenRCX parasitics with a 5 % derate. The first cuts ran far too long, for three reasons.

- Pin access on the sg13g2 cells took about 100 CPU s a call with its default search for several
  access points a pin, and the flow calls it twice. With `-min_access_points 1` it took 11 s and the
  routing still ended clean. The flow has no setting for the global router's call, so
  flow/pin_access.tcl wraps the command; the detailed router gets the option through
  DETAILED_ROUTE_ARGS, which replaces the flow's own arguments, so its intermediate DRC reports are
  no longer written.
- After the first detailed-routing pass about 1,000 violations were left, nearly all Metal2 shorts
  and spacings between vertical wires and the access vias of neighbouring pins, since Metal2's
  minimum area turns each access via into a stub about 0.7 um long. A layer adjustment of 0.85 on
  Metal2 (flow/fastroute.tcl) moved the vertical global routes to Metal4, halved the first pass's
  violations (1,016 to 502) and its time (3:53 to 1:57). Utilisation of 60 % or 30 % and one site of
  cell padding did not help. The flow reads the adjustments only at the floorplan and keeps them in
  the database, so a change to them needs a run from the floorplan; run.sh always starts clean.
- The platform's tracks put Metal1, 3 and 5 on a 0.48 um pitch in y, off the 0.42 um row grid, and
  pin access had not finished after 4 minutes with them. flow/make_tracks.tcl lays 0.48 by 0.42 on
  Metal1 to Metal5 from the first row.

The platform's copies of the cell Liberty are an older revision than the kit's, with slightly
different tables and renamed footprints, so the flow repairs and reports on the kit's files at all
three corners. Inputs carry a 0 ns minimum delay against the ideal clock at the port while the
registers see the propagated tree (about 0.25 ns at fast and 0.65 ns at slow), and repair after the
clock tree added 50 hold buffers for 96 endpoints. OpenRCX writes a file into the current folder and
yosys writes its history under HOME, so run.sh runs the flow's make from build/flow and points
XDG_STATE_HOME there. A clean run took 283 CPU s (191 s wall), 156 of them in detailed routing, and
gave the same figures in four runs.

## The dip at the start of the wake-up bench
The wake-up bench's IOUTP + IOUTN dips to -42.7 uA at 25.9 ns, about 21 mV below ground on the
500 ohm loads. We reran its deck at typ with a 0.05 ns step over the first 60 ns and saved the
controls and gates of m15 (a scratch copy of the run folder, 110 s of analysis). The operating point
has every d_cosim output at 0, so PD is low, the bias is on and every source sits on DUMP. PD rises
at 0.2 ns, because it follows RST_N through logic only, and VBP and VBC start towards AVDD. The
reset of the registers acts only at the first CLK edge (25.2 ns), since Verilator sees no falling
edge of RST_N at time 0. That edge moves every source from DUMP to IOUTN (code 0). The 23 N switch
gates fall from 3.3 V to near ground in about 1 ns and their gate-to-drain charge pulls IOUTN to
-30.8 uA. IOUTP dips with it to -12.2 uA, and the P gates of m15 dip by 0.5 V at the same time; that
path was not traced further. With the bias already powering down there is no source current to
cover it. The dip carries about -56 fC on IOUTN over 10 ns
(about 57 LSB ns on the 1 mA range) and is gone by 35 ns.

This is the switches' ordinary gate feedthrough, on a step that every source makes at once. It
happens in reset, before any output is valid, and on silicon the asynchronous reset acts as soon as
RST_N falls, so the step comes with the reset, not at the first clock edge. We left the circuit as
it is. The wake-up figure is taken microseconds later and does not see it.

## Full scale moved with the reference mirror's mismatch
Full scale is IREF times the ratio of the nFET reference mirror (XNI against XNA and XNB of ts_bias)
times the ratio of the 41 U diode to the array. The full-scale rows run without mismatch, and with
fingers of 8u/2u (32 um2 for XNI) the mirror alone gave full scale a sigma of 1.5 %, so about 2 to
5 % of parts would have fallen outside 3 %. `python3 scripts/mirror_mismatch.py FOLDER --scale S`
simulates 100 copies of the chain from the 10 uA reference through the cascoded mirror and the
cascoded 41 U diode to one 1023 U output, each copy its own instances and so its own draw on
mos_tt_mismatch (27 C, 3.3 V, seed 1, VBC held at its typical 1.515 V). The scale multiplies the
width and the length of the mirror fingers, so W/L and the operating point stay.

| Mirror fingers | nFET mirror sigma | 41 U diode sigma | Full scale sigma | Worst of 100 |
|---|---|---|---|---|
| 8u/2u, as before | 1.50 % | 0.083 % | 1.50 % | +3.73 % |
| 24u/6u, 9 times the area | 0.49 % | 0.083 % | 0.50 % | -1.29 % |
| 32u/8u, 16 times the area | 0.37 % | 0.083 % | 0.38 % | -1.00 % |

Seeds 2 and 3 of the 32u/8u chain gave 0.36 and 0.41 %, so about 0.38 % over 300 copies. Nine times
the area only just reaches 0.5 %, so the mirror fingers are now 32u/8u, and XNG (VBC)
and XNP (VBPRE) take the same fingers, so they keep their 10 uA and 5 uA. The 41 U diode adds
0.08 % in quadrature and needs no change. The cascodes keep their 8u/2u fingers, since their mismatch
reaches the ratio only through the mirror's output conductance.

The longer fingers sit a little deeper in inversion at the same W/L. Two fingers at 10 uA read a Vgs
of 0.723 V at tt and 27 C (0.743 V before), 0.817 V at ss and -40 C (0.831 V) and 0.595 V at ff and
125 C (0.622 V), with a saturation voltage of 0.16 to 0.21 V. At the slow corner (fs bench, 2.7 V)
NB sits at 0.817 V, NA at 0.813 V and the cascodes' drain at 1.206 V, so XNAC and XNBC keep 0.39 V
across them. The gate area on NB grew from 208 to 3,328 um2. NB does not move on a range change,
since the reference keeps 40 uA on both ranges, so the wake-up moved by under 0.01 us.

The same fast wake-up run then stopped with 'timestep too small' at 3.03 us, the edge of the range
shifter (RANGEL), where the deck had stopped once before (see Long steps with the logic in d_cosim).
RANGEL had no wire load at all. With an estimated 5 fF on it the run went through.

| Row (runs A, below) | typ | slow | fast | run O |
|---|---|---|---|---|
| full_scale_hi | 1.0035 mA | 1.0030 mA | 1.0051 mA | 1.0035, 1.0028, 1.0048 mA |
| full_scale_lo | 0.25088 mA | 0.25076 mA | 0.25104 mA | 0.25088, 0.25073, 0.25106 mA |
| supply_shift_hi, worst of three temperatures | 0.334 LSB | 0.201 LSB | 0.694 LSB | 0.38, 0.35, 0.52 LSB |
| supply_shift_lo | 0.076 LSB | 0.117 LSB | 0.085 LSB | 0.25, 0.24, 0.26 LSB |
| wake_range | 2.897 us | 2.516 us | 3.498 us | 2.90, 2.52, 3.50 us |

Runs A are `signoff sim signoff/tick_steer.toml fs psr wakeup --corner typ,slow,fast -j 2` on the
new mirror without the wire load, and wakeup again at each corner with it (commit 6694446). The
earlier netlist's 0.520 LSB and 3.496 us at fast are `signoff sim ... psr wakeup --corner fast --at
temp=125` on commit a6772d4 in the same session. The longer mirror and XNG lower the output
conductance of the reference, which took supply_shift_lo down by about 0.17 LSB. On the 1 mA range
the shift at fast and 125 C grew from 0.52 to 0.69 LSB, still within its 1 LSB. There VBC now follows AVDD more closely, by
0.893 V over the 0.9 V of the sweep against 0.871 V, since XNG's current no longer rises with its
drain voltage, and full scale rises by 0.68 uA over the sweep against 0.51 uA. We have not traced how
the one leads to the other. XNG must keep the fingers of XNI: with its old 8u/2u fingers on the new
NB, the same sweep read 3.03 LSB.

## The model bench trimmed at 42.5 C
The currents deck swept temperature as the outer sweep of one DC analysis, `temp -40 125 82.5`.
ngspice spaces a sweep's points evenly, so it visited -40, 42.5 and 125 C, and the trim condition
and the 27 C hold conditions ran 15.5 K hot. The sense slice ran at the corner's own temperature
instead of the trim condition's 27 C. Each deck now carries a probe resistor (1 kohm, tc1 of 1e-3,
1 V across it), whose current the bench turns back into the temperature of every row and checks
against the one the row stands for.

One sweep a temperature, each after `option temp`, cost 60 to 76 CPU seconds a run against 46 to
50 s for the single sweep on the same netlist (typ and slow, samples 1 and 2, the two benches side
by side). Each currents deck went from about 13 s of analysis to 25 s. The cost is not the
temperature. Three sweeps at one temperature took as long. A profile of ngspice showed 41 % of the
time in one loop over the node list for each of the 1,344 nodesets, which runs on every iteration
of the nodeset phase that starts every DC analysis. So the deck now runs two analyses a range:
the two temperatures besides the corner's own as one sweep at their own step (for example
`temp -40 125 165` at typ), over the three supplies at half scale alone, and then the corner's own
temperature over the supplies and the five output levels of the agreement.

| Run on the new mirror | CPU a run | dnl_hi, slow sample 1 | trim_step, typ sample 2 | agree_lsb, typ sample 2 |
|---|---|---|---|---|
| one sweep over -40, 42.5, 125 C | 46.4 to 50.4 s | 0.2091 LSB | 0.0222 LSB | 0.00057 LSB |
| one sweep a temperature | 60.1 to 75.8 s | 0.2368 LSB | 0.0230 LSB | 6.1e-7 LSB |
| two sweeps, -40, 27 and 125 C exactly | 60.0 to 61.5 s | 0.2368 LSB | 0.0230 LSB | 6.1e-7 LSB |

These are `signoff sim signoff/tick_steer.toml model --corner typ,slow --samples 2` on commit
6694446's netlist, the first row with the bench of commit a6772d4. The two new benches gave the
same figures to the last printed digit. Against the single sweep, the exact temperatures changed
the held codes of slow sample 1 on the 1 mA range, which moved its dnl_hi by 0.028 LSB, and moved
trim_step by up to 0.0008 LSB. Every other DNL, INL and SFDR figure of the four samples was equal.
model_agreement at typ fell from 0.0004 to 0.0006 LSB to under 1e-6 LSB, as small as at slow, where
the corner's temperature was the first point of the old sweep. We take the old figure to be the
Newton tolerance of points reached by stepping the temperature, but have not checked it.

In the table the two-sweep runs did not run beside the single-sweep ones. With the two benches side
by side on the same four samples, the single sweep took 45.6 to 50.3 CPU seconds a run and the two
sweeps 53.1 to 58.7 s, 5 to 9 s more a run, of which about 4 s is in each currents deck.

## Full scale over mismatch from the model bench
The full-scale rows run the fs bench without mismatch, so nothing judged full scale over the
mirror's draws. The model bench already reads every source's current at the corner's supply and
temperature, so it now prints full scale with every trim code at 8 (`fs_hi_ma`, `fs_lo_ma`): each
trimmed source is its current with the elements off plus its 2 LSB element, code 1023 is the sum,
and the sum is taken at the output voltage that it sets into 500 ohm, as in the fs bench. Without
mismatch the two benches agree at typ (model bench 1.0035 and 0.25087 mA, fs bench 1.0035 and
0.25088 mA, commit 6694446's netlist). On samples we take them to read different draws, since the
fs deck instantiates the devices in another order, but we have not compared the draws device by
device. At typ samples 1 and 2 the fs bench read 1.0028 and 1.0069 mA, the model bench 1.0016 and
0.9991 mA, both within the spread of the draws (`signoff sim signoff/tick_steer.toml fs --corner typ --samples 2` and the
model run below, commit d7a5cc3).

The rows full_scale_hi_samples and full_scale_lo_samples hold it on 16 samples at every corner
within the limits of full_scale_hi and full_scale_lo. In `signoff sim signoff/tick_steer.toml model
--corner typ,slow,fast --samples 16 -j 2` on commit d7a5cc3:

| Corner | 1 mA range, sigma | worst of 16 | 250 uA range, sigma | worst of 16 |
|---|---|---|---|---|
| typ | 0.37 % | +1.20 % | 0.38 % | +1.18 % |
| slow | 0.41 % | +1.24 % | 0.41 % | +1.21 % |
| fast | 0.32 % | +1.18 % | 0.32 % | +1.11 % |

Both are in % of 1 mA and 250 uA. The worst is sample 5 at every corner, which sits 0.8 % above the
mean, so about two sigma. With the earlier mirror, 16 samples on another seed had given a sigma of
1.2 % and a worst of +2.85 %.

## A defined state without DVDD
Every level shifter holds its last state when DVDD goes, because both of its pull-downs are then off
and its pull-ups are equal. For the power-down shifter XLP of ts_bias that meant ENABLE could stay
high with the core off: when DVDD fell while converting, PDH stayed low on the off leakage of XN2,
XP1 held ENABLE at AVDD with its full Vsg, and the bias kept 1 mA flowing into IOUTP. The bench
below shows it on the netlist without the change, which the planted fault restores: 1,003 uA into
IOUTP at typ.

We gave XLP two defaults of its own in ts_bias, beside the shifter and not in ts_lshift, which has
143 instances:

| Device | Connection | Size | Role |
|---|---|---|---|
| XDPH | pFET from AVDD to PDH, gate on DVDD | 0.3u/40u | pulls PDH up, strongest when DVDD is absent |
| XDEN | nFET from ENABLE to VSS, gate on PDH | 0.3u/40u | pulls ENABLE down once PDH is high |

With DVDD gone, XDPH lifts PDH against nothing but the off leakage of XN2, XP1 turns off as PDH
rises, and XDEN takes ENABLE low. ENABLE low then latches PDH high through XP2, so the state holds.
XDEN is gated by PDH, so it draws nothing while the DAC is enabled. XDPH does draw current while
enabled, since XN2 holds PDH low against it, but with its gate on DVDD it sees only AVDD - DVDD.

Once ENABLE is low, XSA, XSG and XSP open and XUP, XUC and XUR pull VBP, VBC and VBPRE to AVDD.
Every source, trim element and the half-step stack then has Vsg = 0 and the preamp tails are off,
whatever the drivers, trim shifters, isolation and load selects hold. The bench checks this with
each of them started where it would conduct.

### ts_bias alone
These checks ran on a scratch deck of ts_bias alone (IREF 10 uA from AVDD, PD stepped 1, 0, 1, 0 at
1, 3 and 5 us, then DVDD ramped to 0 from 9 to 10 us), not kept in the project. Added current is the
AVDD current with PD = 0, with the defaults less without them.

| MOS corner, temperature, AVDD, DVDD | Added AVDD current | ENABLE rise after PD falls, without and with | ENABLE below AVDD/2 after DVDD starts to fall |
|---|---|---|---|
| tt, 27 C, 3.3 V, 1.2 V | 0.25 uA | 7.0, 9.3 ns | 0.78 us |
| ss, -40 C, 2.7 V, 1.08 V | 0.12 uA | 8.0, 11.6 ns | 0.68 us |
| ff, 125 C, 3.6 V, 1.32 V | 0.26 uA | 7.0, 9.0 ns | 0.98 us |
| sf, -40 C, 3.6 V, 1.08 V | 0.52 uA | 6.7, 11.4 ns | 0.57 us |
| sf, 125 C, 3.6 V, 1.08 V | 0.31 uA | 7.2, 13.9 ns | 0.83 us |
| sf, -40 C, 2.7 V, 1.08 V | 0.15 uA | 6.9, 9.8 ns | 0.68 us |
| fs, -40 C, 3.6 V, 1.08 V | 0.48 uA | 7.3, 10.1 ns | 0.64 us |
| fs, 125 C, 3.6 V, 1.08 V | 0.29 uA | 7.8, 12.4 ns | 0.90 us |
| fs, 125 C, 2.7 V, 1.08 V | 0.09 uA | 8.5, 11.9 ns | 1.04 us |

XLP flipped both ways at every row, and 20 us after DVDD had gone ENABLE was under 13 uV and VBP
within 2 uV of AVDD. The largest added current, 0.52 uA at 3.6 V, is 1.9 uW against the 8 mW of the
power row. To see the margin of XN2 we lowered DVDD on sf at 3.6 V until PD = 0 no longer flipped
XLP. Without the defaults it flipped down to 0.85 V at -40 C and 0.75 V at 125 C. With them it
flipped down to 0.85 V at 125 C, and at -40 C at 0.9 V but not at 0.875 V, which leaves 0.18 V
below the 1.08 V minimum. A first XDEN of 0.3u/10u needed 0.95 V there, since it holds ENABLE low
while PDH is only partly down, so we made it four times weaker.

The full-scale and wake-up benches at typ on the new netlist gave the same figures as on the old one:
ifs_hi_ma 1.0034918486 and ifs_lo_ma 0.25088049801 in both, and t_wake_range_us 2.8963 before and
2.8961 after (`signoff sim signoff/tick_steer.toml fs wakeup --corner typ -j 2`, commits a6772d4
and 51afd3d).

### The bench
benches/nodvdd.sp runs ts_dac in three scenarios, each as its own transient of 100 us:

| Scenario | Start | Event |
|---|---|---|
| rise | AVDD up, DVDD at 0, every shifter by .ic where it would conduct: bias enabled, both steering switches on and the dump off, every trim element on, isolation closed with both sense loads selected, both nodes of the preamp's enable shifter at 0.45 AVDD | none |
| fall | converting code 1023 on the 1 mA range, every trim code at 8 | DVDD falls from 100 to 200 ns |
| trim | as fall, then at 50 ns TRIM high with m15 on the P load and m14 on the N load (62.8 uA each at typ) | DVDD falls from 1.05 to 1.15 us |

The controls come through kit buffers on the DAC's DVDD and fall with it. measure.py takes, in
each scenario, the largest AVDD current and the largest magnitude into IOUTP, IOUTN and each of the
four sense loads from 80 to 100 us, fails a current that still climbs there, and prints the worst
scenario for the rows. A sense load's current is its tap voltage times the conductance of a copy of
the same rppd in the bench at 0.5 V.

Results on commit 91e7b2a (`signoff sim signoff/tick_steer.toml nodvdd --corner typ,slow,fast -j 2`),
worst scenario in each cell:

| Corner | AVDD (uA) | IOUTP (uA) | IOUTN (uA) | Sense loads (uA) |
|---|---|---|---|---|
| typ | 0.00083 | 0.0017 | 0.00063 | 0.000056 |
| slow | 0.00059 | 0.0011 | 0.00031 | 0.000045 |
| fast | 0.076 | 0.016 | 0.0077 | 0.0011 |

The limits are 10 uA for AVDD and 0.1 uA for each pin and load. The kit's skewed MOS corners, from a
scratch configuration that includes signoff/tick_steer.toml and adds four corners with typical
passives and DVDD at 1.08 V (`signoff sim build/sfs.toml nodvdd --corner
sf_cold_high,sf_hot_high,fs_cold_low,fs_hot_high -j 2`, on commit 5e74a71, before the bench had
nodesets of its own, 902 CPU s), gave:

| MOS corner, temperature, AVDD | AVDD (uA) | IOUTP (uA) | IOUTN (uA) | Sense loads (uA) |
|---|---|---|---|---|
| sf, -40 C, 3.6 V | 0.00062 | 0.0012 | 0.00037 | 0.000052 |
| sf, 125 C, 3.6 V | 0.019 | 0.010 | 0.0051 | 0.00073 |
| fs, -40 C, 2.7 V | 0.00063 | 0.0012 | 0.00034 | 0.000048 |
| fs, 125 C, 3.6 V | 0.034 | 0.0064 | 0.0031 | 0.00043 |

With tests/faults/power_down_defaults_missing.patch applied to a copy of the same commit, the
bench read at typ 1,127 uA from AVDD, 1,003 uA into IOUTP, 478 uA into IOUTN and 62.8 uA into a sense load.

The three corners took 359 CPU s in all (`/usr/bin/time`, 3:53 of wall time on two cores). Each
scenario took 23 to 42 s of analysis, the trim scenario the most.

### Failures met on the way
- A first version ran 3 us after the event and read 0.14 uA into IOUTP at typ, more than the limit.
  The bias had turned off within 0.3 us, but the charge left on the cells' common nodes drains
  through the steering switches below threshold, so the pin current falls off as 1/t (0.14 uA at
  3 us, 1.4 nA at 100 us). The runs now last 100 us and take steps of up to 4 us once nothing moves.
- Starting the rise scenario with `uic` skipped its slow operating point but left every node without
  an .ic at 0 V. The inrush flipped shifters that were meant to stay in their worst state (the
  isolation and a load select among them) and left the preamp's ENB at 0.75 V, where XEN and XOFF
  both conduct, so 3.7 uA flowed from AVDD. The scenario now starts from an operating point that
  holds the .ic values.
- At fast the trim scenario stopped with 'timestep too small' at node iref as the bias turned off. A
  1 pF capacitance at the IREF pin, as its pad and wiring would have, lets it run through, and it is
  kept in this bench only.
- The rise scenario's operating point went through gmin stepping at typ and slow, 137 and 114 s of
  its analysis, while at fast it converged from the fs bench's nodesets in 31 s. The deck now writes
  every node at the start of the rise and fall scenarios (nodvdd_start_0.raw and nodvdd_start_1.raw,
  about 18 MB each, since they hold the whole run), and `make nodesets` turns them into
  benches/nodesets/nodvdd.ns, where the deck's range parameter picks the rise scenario's state. The
  three corners went from 489 to 359 CPU s, and no row's figure moved (the trim scenario's own
  figures moved in the fourth digit). KLU then stopped with 'out of memory' on the nodesets of the
  two nodes that hold only a source and the rppd copy, like the B-source nodes of the model decks,
  so each has 1 Gohm to ground.

### The preamp's enable with DVDD absent
The bias defaults leave one path that does not depend on ENABLE. In ts_preamp, XEN and XOFF form an
inverter from AVDD to VSS whose input is ENB, the floating output of the enable shifter XLEN once
DVDD is gone. An operating point of XLEN with XEN and XOFF alone (DVDD at 0, AVDD 3.3 V, scratch
deck) put ENB at 0.13 V at tt and 27 C and at 0.016 V at tt and 125 C, but at 1.48 V at tt and
-40 C and 1.59 V at ss and -40 C, where 69 and 66 uA flowed from AVDD against the 10 uA of the row.
At 27 C the inverter draws 76 uA with ENB at 1.65 V and at most 116 uA (at 2.05 V). The bench first
started ENB low, where leakage moves it far too slowly at -40 C for its 100 us runs, so it never
saw this.

The rise scenario now starts both nodes of XLEN at 0.45 AVDD, and on the netlist without a default
it read 34.57 uA from AVDD at slow (`signoff sim signoff/tick_steer.toml nodvdd --corner slow`).
ts_preamp now has XDENB, a pull-up on ENB like XDPH (0.3u/40u from AVDD, gate on DVDD), which takes
ENB to AVDD with DVDD gone and turns the preamp supply off. It costs about 0.25 uA during a trim,
when XN1 of the shifter holds ENB low against it, and nothing otherwise. With it the same scenario
read 0.00048 uA at slow, and the three corners gave:

| Corner | AVDD (uA) | IOUTP (uA) | IOUTN (uA) | Sense loads (uA) |
|---|---|---|---|---|
| typ | 0.00082 | 0.0017 | 0.00064 | 0.000057 |
| slow | 0.00059 | 0.0011 | 0.00030 | 0.000045 |
| fast | 0.076 | 0.016 | 0.0077 | 0.0011 |

(`signoff sim signoff/tick_steer.toml nodvdd --corner typ,slow,fast -j 3`, on the netlist committed
with XDENB, 286 CPU s for the three corners.)

## The unseen seeds on the final netlist
On the netlist and deck of commit 1098b38 (the larger bias mirror, the defaults without DVDD and the
sense deck with pacing that follows the latch) we ran the sense bench outside CI on seed 101, 16
samples, and seed 202, 8 samples, at typ, slow and fast (`signoff sim signoff/tick_steer.toml sense
--corner typ,slow,fast --samples 16 --seed 101 -j 5`, and `--samples 8 --seed 202 -j 3`, eight runs
at a time on the 8-core machine). 71 of the 72 runs gave a figure. Seed 101 fast sample 7 stopped with
'timestep too small' at 18240.4 ns, 0.4 ns after the start of the CMPCLK rise of the last decision
of the m8 step's second search, with the trouble reported at IOUTP, after 11,241 Newton iterations. The rerun
of its deck by hand stopped at the same point. The same deck with the transient on the sparse solver
instead of KLU, and nothing else changed, ran through in 10,467 iterations and 476 s (on a loaded
machine) and read err_mv 0.00609, offset_mv 0.3777 and noise_mv 0.1388. So the stop sits in the step
sequence that KLU's slightly different solutions lead to, at the clock edge. We did not look at the
latch nodes or the pacing around the stop. We have not changed the deck again in this round,
since every change to it redraws the 72 runs and the CI seed's comparison; the stop stays listed in
signoff/pending.

The largest raw offset of the record, 2.90 mV (seed 101 at fast), puts orientation B about 0.74 LSB
from the mirror of A, inside the 1 LSB either side that its centred search covers. A raw offset above
about 3.9 mV would clip that search, and the deck then refuses the run rather than give a figure.
