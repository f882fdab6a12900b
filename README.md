# tick-steer

tick-steer is a 10-bit segmented current-steering DAC for the analog output of a microcontroller,
in IHP SG13G2. It has two full-scale ranges, 1 mA at 20 MS/s and 250 uA at 5 MS/s, into 500 ohm
and 5 pF a side. Every upper source (b4, b5 and the fifteen MSB units m1 to m15) carries a 4-bit
add-only trim DAC at its own transistors. A self-referenced calibration trims each of them until it
equals the sum of all lower sources plus one spare LSB source. The comparator decides twice, with the
two currents swapped between its loads, and the stored code is the rounded mean of the two flip
points, which cancels both comparator offset and load mismatch. The codes of each range sit in
registers that the MCU loads from its flash.

## Block diagram

```
 DIN[9:0] CLK RST_N RANGE   register port                IREF (10 uA in)
        |                        |                           |
 +------v------------------------v--------+           +------v------+
 | ts_logic (DVDD, SystemVerilog)         |  RANGE    | ts_bias     |--VBP, VBC--------+
 | input register, 4-to-15 decoder,       |---------->| cascode     |                  |
 | P/N/D per source, trim banks, trim FSM |           | 41 U / 164 U|--VBPRE---+       |
 +--+----------------+-------------+------+           +-------------+          |       |
    | P/N/D x23      | CODE 17x4   | CMPCLK, TRIM, PD                          |       |
 +--v----------+  +--v----------+  |   +-----------+   22 drains   +----------v--+    |
 | ts_driver   |  | ts_trimdac  |  |   | ts_cell   |<--------------| ts_array    |<---+
 | x23, DVDD   |  | x17, 2.125  |--+-->| x23       |               | U = 1.2/10  |
 | to AVDD     |  | + 0..3.75   |------| cascode,  |               | um pFET     |
 +------+------+  +-------------+ inj  | P/N/D sw  |               +-------------+
        +------------------------------>+-+-+-+----+
                                 OUTP_I --+ | +-- DUMP
                                   OUTN_I --+
                    +-----------------------v-------------+
                    | ts_sense: isolation to IOUTP/IOUTN,  |---> IOUTP, IOUTN
                    | rppd loads 8k / 32k in trim          |
                    +----------------+---------------------+
                                     | SENSEP, SENSEN
                              +------v------+   +----------+
                              | ts_preamp   |-->| ts_latch |--> CMP
                              +-------------+   +----------+
```

Every current source is built from one unit finger U, an sg13_hv_pmos of 1.2 um by 10 um (12 um2,
about 0.8 % sigma on the 250 uA range). Larger weights are more fingers of U on one instance, and
1/2, 1/4 and 1/8 are series stacks, so every ratio is set by count.

| Source | Weight (LSB) | U in the array | Trim |
|---|---|---|---|
| b0 to b3 | 1, 2, 4, 8 | 1, 2, 4, 8 | none |
| spare | 1 | 1 | none, reference of every trim |
| b4 | 16 | 12 | fixed 2.125 LSB plus 0 to 3.75 LSB |
| b5 | 32 | 28 | fixed 2.125 LSB plus 0 to 3.75 LSB |
| m1 to m15 | 64 each | 60 | fixed 2.125 LSB plus 0 to 3.75 LSB |
| half step | 0.125, trim only | stack of 8 U | none |

## Results

Every figure below is from run Q unless its row says otherwise: `.ci/run` (`make test`) in a clean
clone of commit 2ff818c with an empty HOME on this 8-core machine. Both configurations ended SIGNOFF
PASS. Every row of the specification is met, the five faults of tick_steer and the layout fault of
ts_array are caught, and the stretch row dnl_lo_fine, which gates nothing, is missed (it stays in
`signoff/pending`). Run R, `.ci/run` in a clean clone of commit 7391e2a, which differs from 2ff818c
only in documents and `signoff/pending`, ran on an otherwise idle machine, ended SIGNOFF PASS on both
configurations with every figure of run Q, and took 213.2 CPU minutes by `/usr/bin/time` in
34.0 minutes of wall time. Run Q read 225.1 CPU minutes in 39.4 minutes, with up to eight sense
runs of the unseen-seed record beside it for its first ten minutes. The transistor rows simulate the
whole DAC as transistors, every block as its schematic except ts_array, which is its extraction with
the parallel fingers merged and the coupling between drain nets lumped to ground (see the design
notes). Trim codes are at 8 unless the row says otherwise. The model rows judge the real-number model
with parameters from transistor runs at the same corner and sample, worst of 16 samples (see
Post-trim linearity). The logic's rows run once, since no analog corner bears on them.

Against run O (a clean clone of commit 199b488), the bias has a larger reference mirror and
defaults that hold it off without DVDD, the preamp's enable has a default too, and the model bench
runs at exactly -40, 27 and 125 C. The devices added to ts_bias come before the others in the
netlist, so every mismatch sample is a new draw, and the sample rows moved with it. The rows without
samples moved by little: supply_shift_hi rose to 0.69 LSB at fast and supply_shift_lo fell to
0.12 LSB or less, with the mirror's lower output conductance (see the design notes), and the others
moved in their third digit or less. `make datasheet` writes every figure of run R at every corner
into doc/datasheet.md.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| ramp_typ and ramp, step error, 1 mA, 20 MS/s | 0.5 LSB (typ), 1.0 LSB | 0.165 LSB | 0.163 LSB | 0.154 LSB |
| full_scale_hi | 0.97 to 1.03 mA | 1.0035 mA | 1.0030 mA | 1.0051 mA |
| full_scale_lo | 0.2425 to 0.2575 mA | 0.25088 mA | 0.25076 mA | 0.25104 mA |
| full_scale_hi_samples (project row), 16 samples (model bench) | 0.97 to 1.03 mA | 0.9933 to 1.0102 mA | 0.9919 to 1.0102 mA | 0.9959 to 1.0101 mA |
| full_scale_lo_samples (project row), 16 samples (model bench) | 0.2425 to 0.2575 mA | 0.24829 to 0.25277 mA | 0.24797 to 0.25282 mA | 0.24881 to 0.25265 mA |
| supply_shift_hi, AVDD 2.7 to 3.6 V, worst of -40, 27, 125 C | 1 LSB | 0.33 LSB | 0.20 LSB | 0.69 LSB |
| supply_shift_lo | 1 LSB | 0.076 LSB | 0.117 LSB | 0.085 LSB |
| settling_hi, 511 to 512, 500 ohm and 5 pF | 40 ns | 7.1 ns | 6.6 ns | 8.1 ns |
| settling_lo | 150 ns | 10.4 ns | 10.0 ns | 11.9 ns |
| sense_error, after the swap, worst of 8 samples | 1 mV | 0.021 mV | 0.028 mV | 0.020 mV |
| sense_noise (stretch), .noise estimate, worst of 8 | 0.3 mV | 0.158 mV | 0.174 mV | 0.139 mV |
| dnl_hi, post-trim, 1 mA, worst of 16 (model) | 0.5 LSB | 0.330 LSB | 0.294 LSB | 0.363 LSB |
| dnl_lo, 250 uA (model) | 0.5 LSB | 0.320 LSB | 0.321 LSB | 0.334 LSB |
| inl_hi (model) | 1.0 LSB | 0.485 LSB | 0.464 LSB | 0.379 LSB |
| inl_lo (model) | 1.0 LSB | 0.518 LSB | 0.437 LSB | 0.589 LSB |
| dnl_lo_fine (stretch, model) | 0.25 LSB | 0.320 LSB, missed | 0.321 LSB, missed | 0.334 LSB, missed |
| sfdr (stretch, model), static, 1 MHz at 20 MS/s | 60 dBc | 71.7 dBc | 72.3 dBc | 74.4 dBc |
| model_agreement, 15 MSB steps, worst of 16 | 0.25 LSB | 0.0000017 LSB | 0.0000004 LSB | 0.00006 LSB |
| trim_step (project row), worst of 2 | 0.0625 LSB | 0.031 LSB | 0.031 LSB | 0.032 LSB |
| power, 1 mA, 20 MS/s, 1 MHz full-scale sine | 8 mW | 3.72 mW | | |
| wake_range (project row), RANGE into 250 uA | 10 us | 2.90 us | 2.52 us | 3.50 us |
| nodvdd_avdd (project row), AVDD current without DVDD, worst of three cases | 10 uA | 0.0008 uA | 0.0006 uA | 0.076 uA |
| nodvdd_ioutp (project row), into IOUTP without DVDD | 0.1 uA | 0.0017 uA | 0.0011 uA | 0.016 uA |
| nodvdd_ioutn (project row), into IOUTN without DVDD | 0.1 uA | 0.0006 uA | 0.0003 uA | 0.0077 uA |
| nodvdd_load (project row), into any sense load without DVDD | 0.1 uA | 0.00006 uA | 0.00005 uA | 0.0011 uA |
| logic_bench, failed checks of the logic testbench, run once | 0 | 0 of 6,519 | | |
| logic_reset, output bits unknown after reset, run once | 0 | 0 | | |
| flow_setup_slack, worst of slow and fast, 5 % derate | 0 ns | 24.725 ns | | |
| flow_hold_slack, worst of slow and fast, 5 % derate | 0 ns | 0.113 ns | | |
| flow_route, violations after detailed routing | 0 | 0 | | |
| msb_settle_hi (ts_array's own row, full extraction) | 10 ns | 3.45 ns | 2.98 ns | 4.22 ns |

Every one of the 24 sense runs gave a figure in runs Q and R. The sense bench finds each flip point to
within 0.06 mV at the sense nodes (9 decisions over 2 LSB either side, and in the second
orientation 8 over 1 LSB either side of the mirror of the first flip point), which sets the size of these
figures; the earlier deck, with 11 decisions, read 0.0056, 0.0092 and 0.0123 mV in run C.

The raw sense offset before the swap, which the trim range must hold, read 1.52 mV worst of 8
samples at typ (1.43 slow, 2.03 fast, run Q), and no search clipped.

The sense deck paces its time step after each CMPCLK rise for as long as the latch regenerates, and
for about 0.3 ns after, and runs its transient on KLU (design notes). On seeds that the design never
saw, on the netlist and deck of commit 1098b38 and outside CI (`signoff sim signoff/tick_steer.toml
sense --corner typ,slow,fast --samples 16 --seed 101`, and `--samples 8 --seed 202`), 71 of the 72
runs gave a figure, and no search clipped:

| Seed, samples | Corner | Runs with a figure | Worst err_mv | Largest offset_mv | Worst noise_mv |
|---|---|---|---|---|---|
| 101, 16 | typ | 16 of 16 | 0.0270 | 2.50 | 0.160 |
| 101, 16 | slow | 16 of 16 | 0.0197 | 2.40 | 0.175 |
| 101, 16 | fast | 15 of 16 | 0.0272 | 2.90 | 0.139 |
| 202, 8 | typ | 8 of 8 | 0.0207 | 1.64 | 0.159 |
| 202, 8 | slow | 8 of 8 | 0.0324 | 1.59 | 0.174 |
| 202, 8 | fast | 8 of 8 | 0.0242 | 1.54 | 0.139 |

Seed 101 fast sample 7 stopped with 'timestep too small' at 18.24 us, at a CMPCLK rise of the last
decision, and gave no figure. Its deck with the transient on the sparse solver ran through (err_mv
0.00609). It is listed in `signoff/pending`. Each run took 227 to 380 CPU seconds of analysis with
eight runs on the machine at once. With the fixed 0.5 ns of pacing that came before, seed 101 slow
sample 6 had stopped at 15.14 us and typ sample 1 before any pacing at 10.44 us.

The crossed corners of process, supply, temperature and passives are in doc/corners.md.

## Post-trim linearity

The post-trim rows are judged on `rtl/ts_dac_model.sv`, a real-number model of the analog part.
Each source is its current with every trim element off plus the elements that its trim code
switches in, and each output is the sum of the sources steered to it. The comparator decides on
R_P I_P - R_N I_N plus its offset, a sense error and decision noise. ts_logic trims both banks around
the model in Icarus at 27 C and 3.3 V, and the held codes then give DNL and INL at each of the nine
hold conditions (2.7, 3.3 and 3.6 V at -40, 27 and 125 C). Every parameter comes from transistor
runs at the corner and sample (see The model bench below).

The swap cancels the comparator's offset and load mismatch, so we add the 1 mV that the sense row
allows at the comparator input, on the side of the source under test in both orientations, where
it survives the swap. The bench trims once with +1 mV and once with -1 mV and keeps the worse of each
figure. An MSB inherits the errors of b4 and b5 through its reference, so the two signs move the MSB
codes about four codes (1 LSB) apart, and the DNL still stays within 0.37 LSB.

The table is run Q (see Results), where the bench runs the trim and hold conditions at exactly -40,
27 and 125 C, worst of 16 samples. The last column is run O, on the bench that swept -40, 42.5 and
125 C (see the design notes) and the earlier bias. The new devices of ts_bias come first in the
netlist, so run Q's samples are other mismatch draws than run O's.

| Row | Limit | typ | slow | fast | run O, typ, slow, fast |
|---|---|---|---|---|---|
| dnl_hi, 1 mA | 0.5 LSB | 0.330 | 0.294 | 0.363 | 0.274, 0.257, 0.377 |
| dnl_lo, 250 uA | 0.5 LSB | 0.320 | 0.321 | 0.334 | 0.331, 0.318, 0.329 |
| inl_hi | 1.0 LSB | 0.485 | 0.464 | 0.379 | 0.268, 0.312, 0.356 |
| inl_lo | 1.0 LSB | 0.518 | 0.437 | 0.589 | 0.454, 0.477, 0.441 |
| dnl_lo_fine (stretch) | 0.25 LSB | 0.320, missed | 0.321, missed | 0.334, missed | 0.331, 0.318, 0.329, missed |
| sfdr (stretch), static, 1 MHz at 20 MS/s | 60 dBc | 71.7 | 72.3 | 74.4 | 76.0, 74.5, 73.2 |
| model_agreement, MSB steps | 0.25 LSB | 0.0000017 | 0.0000004 | 0.00006 | 0.0009, 0.0012, 0.00004 |
| trim_step (printed), worst of 16 | 0.0625 LSB | 0.032 | 0.031 | 0.033 | 0.031, 0.031, 0.032 (run K) |
| full_scale_hi_samples (project row), lowest and highest of 16 | 0.97 to 1.03 mA | 0.9933, 1.0102 | 0.9919, 1.0102 | 0.9959, 1.0101 | |
| full_scale_lo_samples (project row), lowest and highest of 16 | 0.2425 to 0.2575 mA | 0.24829, 0.25277 | 0.24797, 0.25282 | 0.24881, 0.25265 | |
| search_margin_lsb (printed), least of 16 | | 0.75 | 1.0 | 0.75 | 0.75, 0.875, 0.75 (run K) |

Full scale over the 16 samples has a sigma of 0.40 % (typ), 0.43 % (slow) and 0.33 % (fast) of
1 mA, and 0.40, 0.43 and 0.34 % of 250 uA, against the 0.5 % that the mirror was sized for. The
worst sample is the same draw at every corner (sample 15), 1.0 to 1.1 % high on both ranges, and
without mismatch the fs bench reads 0.30 to 0.51 % high at the three corners. The model bench reads
full scale from the same transistor currents as the model (see The model bench below). The same
bench on commit d7a5cc3, before the defaults without DVDD were added and so on other draws, gave a
sigma of 0.32 to 0.41 % and a worst of +1.2 % (design notes).

No search of any run ended at either end of its range, and no source was flagged. The SFDR is
static: a coherent full-scale tone (205 cycles in 4,096 samples) through the held transfer curve at
each hold condition, worst of the nine, with no glitch or settling error in it. The stretch row
dnl_lo_fine is missed at every corner (listed in `signoff/pending`): the 250 uA range carries twice
the relative mismatch of the 1 mA range and the same 0.19 LSB of half-step rounding.

On a seed that the design never saw (`signoff sim signoff/tick_steer.toml model --corner
typ,slow,fast --samples 16 --seed 101`, outside CI, on the model and decks of commit 66c50c1) all 48
runs gave figures, and every binding row was met: dnl_hi 0.315, 0.306 and 0.334 LSB (typ, slow,
fast), dnl_lo 0.354, 0.349 and 0.358, inl_hi 0.433, 0.378 and 0.472, inl_lo 0.578, 0.557 and 0.439,
model_agreement at most 0.0009 LSB and trim_step at most 0.036 LSB. The SFDR was at least 72.6 dBc,
the least search margin 0.75 LSB, and no search was flagged. dnl_lo_fine was missed, as on the CI
seed. The runs took 40.3 to 57.2 CPU seconds.

![Post-trim DNL and INL of the model](doc/model_dnl_inl.png)

The plot holds, for each of the 48 runs of run R and each range, the curve of the hold condition and
sense-error sign with the worst DNL.

### The comparator's terms beside the sense row

| Corner | sense_error, transistors (run M) | sense_noise, .noise (run M) | model offset, both ranges | model noise, 1 mA / 250 uA | model sense error |
|---|---|---|---|---|---|
| typ | 0.026 mV | 0.164 mV | -0.93 to 1.32 mV | 0.074 to 0.077 / 0.223 to 0.233 mV | +1 and -1 mV |
| slow | 0.040 mV | 0.178 mV | -0.76 to 1.33 mV | 0.083 to 0.086 / 0.259 to 0.271 mV | +1 and -1 mV |
| fast | 0.017 mV | 0.141 mV | -1.31 to 1.32 mV | 0.065 to 0.067 / 0.183 to 0.188 mV | +1 and -1 mV |

The model bench also prints the model's own error after the swap, `model_err_mv`, at the sense
bench's two steps: the 1 mV it carries plus a rest of second order in offset and load mismatch
(1.0004 mV at typ sample 1 of run K). The model's offset and noise are ranges over the 16 samples of
run K. Its noise is taken with m1 and
m2 on the loads, near 0.5 V at the sense nodes, and the sense row's with the b4 step on the 250 uA
range, near 0.12 V, which is why the 250 uA figures differ. The model's sense error is the row's
limit, not the measured error after the swap, which lies under the sense bench's resolution.

### The model bench

`scripts/model_bench.py` is the bench `model`, one command that simulates its blocks through the
sign-off header and netlist at its corner and sample. It runs no transient.

1. A run a range of the whole ts_dac at code 511 with every trim bit set reads the current of every
   source (at its cascode) and of every trim element (at its switch) at the nine hold conditions,
   with the outputs held at half scale (0.25 V and 62.5 mV). An evenly spaced temperature sweep from
   -40 to 125 C visits 42.5 C and not 27 C, so the run has two DC analyses: the two temperatures
   besides the corner's own as one sweep at their own step (at typ, `temp -40 125 165`) over the
   three supplies, and then, after `option temp`, the corner's own temperature over the three
   supplies and the output swing at the corner's own supply. The second reads every current over the
   output swing for the agreement and full scale.
2. A slice of the sense chain (ts_bias, ts_array, the cells, drivers and trim DACs of m1 and m2,
   ts_sense, ts_preamp and ts_latch), a run a range at the trim condition (27 C and 3.3 V at every
   corner), gives the loads and the preamp's gain and offset from a DC sweep of a bench current at
   the P sense node, the latch pair's threshold difference over that gain, and the noise from .noise
   (10 kHz to 10 GHz, referred to the sense nodes).
3. Icarus runs ts_logic around the model twice (+1 and -1 mV) and writes the codes, flags, flip
   points and the transfer curve of each range at each hold condition.

Each range has a run of its own, and the sense chain a slice, because a change of range or of the
sense state flips level shifters, and a DC solution after a flip took some 1,500 Newton iterations
of gmin stepping on the whole DAC, while .noise needs the sparse solver, which takes about a second a
Newton iteration there (design notes). The slice has its own mismatch draw. Its terms cancel in the
swap, so they reach the figures only through the search margin and the noise.

Each deck carries a 1 kohm resistor with a temperature coefficient of 1e-3 per kelvin and 1 V across
it. The bench reads its current after every analysis, prints the temperature that it implies, and
stops if that is more than 0.01 K from the one the analysis names. A typical run prints:

```
model bench: currents of range 0 at -40.000, 27.000, 125.000 C (probe resistor)
model bench: currents of range 1 at -40.000, 27.000, 125.000 C (probe resistor)
model bench: sense slices at 27.000, 27.000 C and 3.3 V (probe resistor)
```

ngspice's own line `Doing analysis at TEMP = ...` in currents0.log, currents1.log, sense0.log and
sense1.log of the run folder says the same.

The bench also prints full scale with every trim code at 8 (`fs_hi_ma` and `fs_lo_ma`), from the
currents of step 1 at the corner's own supply and temperature: each trimmed source is its current
with every element off plus its 2 LSB element (code 8), and code 1023 is the sum of its sources,
taken at the output voltage that the sum sets into 500 ohm. The project rows full_scale_hi_samples
and full_scale_lo_samples judge it on 16 samples at each corner against the limits of full_scale_hi
and full_scale_lo, which the fs bench judges without mismatch. Without mismatch the two agree: at typ
the model bench reads 1.0035 mA and 0.25087 mA, the fs bench 1.0035 mA and 0.25088 mA.

The transistor side of model_agreement is built from step 1: the current of a code is the sum of its
sources, with the elements of the held trim codes, each taken at the output voltage that the sum
sets into 500 ohm. In DC a source's current depends only on VBP, VBC, AVDD and its own output node,
so this is the transistors' DC sweep of the codes without the level-shifter flips. The figure mainly
holds the model's one simplification, that it reads each source at half scale. `make agree-check`
runs the true DC sweep of the 32 codes around the MSB steps once (about 20 CPU minutes of gmin
stepping) and compares both. On typ sample 1 of run K (20.2 CPU minutes, 39,636 Newton iterations)
the model differs from the true sweep by at most 0.0061 LSB over the 15 MSB steps and the superposition
by 0.0054 LSB, against the 0.25 LSB of the row. The true sweep reads every MSB step 0.003 to 0.006 LSB
lower than both, so the superposition leaves out something of that size, which we have not traced.

A run takes 46.6 to 65.9 CPU seconds in the run of the table above (two runs beside each other and
the other work on the machine), against the plan's 40 s: two whole-DAC runs of about 25 s, most of
it reading the netlist (about 10 s) and the two analyses with their nodeset phases (about 5 s each),
the slice, and the two Icarus runs (about 1 s each). The run's 48 samples took 2,850 CPU seconds of
`signoff sim` by `/usr/bin/time`. It is listed in `signoff/pending`.

`make model-check` is a short test of the model alone: hand-computed currents of every trim bit,
PD, the comparator's sign with the source under test on either side, the sense error's side, the
loads and the offset, and eight broken parameter files, each of which must stop the load.

## Wake-up

The bias is powered down while RST_N is low, and VBP carries the gates of every unit (about 50 pF).
After the release, full scale is within 0.5 LSB in 6.4 us at typ (5.6 slow, 7.7 fast), as
the ramp bench prints it (`t_wake_release_us`, runs I and O). After RANGE changes into 250 uA it
takes 2.90 us at typ, counted from the change on the pin (run O). On the 250 uA range the bias keeps
40 uA in its reference and switches 123 more units into the reference diode, so the diode has four times the gm and VBP settles about three times
faster than with a 10 uA reference (time constant 0.40 us against 1.14 us at typ). Codes applied
earlier convert with a full-scale error that decays with a time constant of about 0.65 us (1 mA) and
0.4 us (250 uA), and a trim should start only after the wake-up.

## Power

| Part | typ, mW | Source |
|---|---|---|
| AVDD, array, bias, drivers, sense | 3.53 | power bench, transistors, one sine period |
| DVDD of the analog blocks (shifter inputs, latch, driver logic) | 0.001 | the same run |
| DVDD of ts_logic | 0.18 | kit Liberty with the flip-flops' default clock-pin groups conditioned, toggle counts of the same codes (OpenSTA) |
| Total | 3.72 mW | |

The logic's figure comes from OpenSTA on a copy of the kit's Liberty. OpenSTA adds an input pin's
internal-power group that has no `when` condition on top of the pin's conditional groups, which
charged every flip-flop's clock pin about 2.5 times what it draws, so in the copy such a group applies
only to the states that the conditional ones leave out (design notes). Over 200 ns of the same codes
the logic as kit-cell transistors (`make logic-power-check`, outside CI, about 64 CPU minutes) drew
0.166 mW against 0.181 mW from the corrected tables, and 0.423 mW from the kit's own. The clock tree
that place and route adds is not in the figure: about 0.03 mW for the 1.1 pF of flip-flop clock pins
at 20 MHz and 1.2 V, by C V^2 f, not simulated.

## Trim on the transistors

`make trim SEED=3 RANGE=hi` runs the trim state machine in d_cosim on the whole ts_dac (schematic) at
the typical corner for mismatch sample 3. The logic's reset loads code 8 everywhere, the bias gets
2 us, then TRIM_START trims the 1 mA bank with REG_WAIT = 2 (34 us at 20 MHz, 13 time constants of the
8 kohm sense node per decision). The bank is read back through the register port, and the codes on
both sides of each trimmed source's carry are converted. The DNL at a carry is the balance of that
source against every lower source and the spare, which is what the trim aimed at.

    make trim SEED=3 RANGE=hi: ngspice in build/trim_hi_seed3
    source   code  flag A  flag B   DNL at carry (LSB)
    b4          7       0       0               -0.123
    b5          7       0       0               -0.041
    m1          6       0       0               -0.086
    m2          7       0       0                0.135
    m3          7       0       0                0.121
    m4          6       0       0               -0.105
    m5          7       0       0                0.066
    m6          7       0       0                0.085
    m7          7       0       0                0.023
    m8          7       0       0                0.089
    m9          6       0       0               -0.092
    m10         7       0       0                0.052
    m11         7       0       0                0.115
    m12         7       0       0                0.065
    m13         7       0       0                0.118
    m14         7       0       0                0.123
    m15         7       0       0                0.138
    LSB 0.9821 uA; worst DNL at a carry 0.138 LSB
    CPU time of the simulation: 70.0 min

Every residual is within the 0.19 LSB that half-step rounding allows, and no search ended at either
end. Both printouts were made on the netlist of commit e0ddee4, whose drain nets no longer carry the
estimated wire loads of the first printouts (commit 412c62c). Every code, flag and DNL came out as
before, but for m12 on the 250 uA range (0.034 LSB against 0.033). The 1 mA run took 70.0 CPU minutes
and the 250 uA run 86.3, against the plan's 60 and 90, with every core of the machine busy (59.9 and
72.2 minutes before, on a quieter machine). Both ranges were run again in a clean clone of commit
dfbbf5d, where the analog range select comes from ts_logic's RANGE_SEL and no longer from the bench,
and every code, flag and DNL came out equal to the printouts, in 66.4 and 80.5 CPU minutes with
about half the machine busy. The deck runs at reltol 1e-3. The same trim with
reltol 1e-4 had taken 109 CPU minutes and stored the same codes, flags and DNL to three decimals.

`make trim SEED=3 RANGE=lo` trims the 250 uA bank with REG_WAIT = 4, chosen from the 30 ns time
constant of the 32 kohm sense node so that a 2 LSB trial step settles to 0.1 % (51 us of trim):

    make trim SEED=3 RANGE=lo: ngspice in build/trim_lo_seed3
    source   code  flag A  flag B   DNL at carry (LSB)
    b4          7       0       0               -0.125
    b5          7       0       0               -0.072
    m1          6       0       0               -0.044
    m2          7       0       0                0.179
    m3          7       0       0                0.170
    m4          7       0       0                0.177
    m5          7       0       0                0.072
    m6          7       0       0                0.098
    m7          7       0       0               -0.003
    m8          7       0       0                0.086
    m9          6       0       0               -0.031
    m10         7       0       0                0.044
    m11         7       0       0                0.147
    m12         7       0       0                0.034
    m13         7       0       0                0.136
    m14         7       0       0                0.153
    m15         7       0       0                0.167
    LSB 0.2458 uA; worst DNL at a carry 0.179 LSB
    CPU time of the simulation: 86.3 min

Here too every residual is within 0.19 LSB and no search ended at either end (126 CPU minutes with
reltol 1e-4, same codes, flags and DNL).

### The model's codes for the same sample

The model bench's typ sample 3 runs with the same seed. Its trims without the sense error, read from
the bench's parameter file with `vvp -n build/ts_dac_model_tb.vvp +params=... +error=0`, against
make trim's codes:

| Bank | b4 | b5 | m1 | m2 | m3 | m4 | m5 | m6 | m7 | m8 | m9 | m10 | m11 | m12 | m13 | m14 | m15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 mA, make trim | 7 | 7 | 6 | 7 | 7 | 6 | 7 | 7 | 7 | 7 | 6 | 7 | 7 | 7 | 7 | 7 | 7 |
| 1 mA, model | 7 | 7 | 6 | 6 | 7 | 6 | 7 | 6 | 6 | 7 | 6 | 6 | 6 | 6 | 6 | 7 | 6 |
| 250 uA, make trim | 7 | 7 | 6 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 6 | 7 | 7 | 7 | 7 | 7 | 7 |
| 250 uA, model | 8 | 8 | 8 | 9 | 8 | 8 | 9 | 8 | 8 | 9 | 8 | 8 | 8 | 8 | 8 | 9 | 8 |
| 250 uA, model without noise | 7 | 7 | 6 | 7 | 7 | 6 | 7 | 6 | 6 | 7 | 6 | 6 | 6 | 6 | 6 | 7 | 6 |

On the 250 uA range b4 balanced 0.03 LSB short of a half step, and the model's decision noise
(0.22 mV rms at the sense nodes) turned its orientation B search by one half step, so it stored 8.
b5 is trimmed against b4 and every MSB against both, so each of them stored one or two codes more.
The transistor trim has no decision noise, since ngspice's devices are silent in a transient. With
the noise set to zero the model stores the last row. Every other difference is one code, always
lower in the model. The two runs do not share a mismatch draw: make trim simulates the schematic
array with the devices in its own order, and the model bench the extracted array in the sign-off
netlist, so the same seed draws other values. We have not separated that from any systematic cause.
The carry DNL that each set of codes gives on its own draw is within 0.138 (1 mA) and 0.179 LSB
(250 uA) for make trim, with means of +0.04 and +0.07 LSB, and within 0.128 and 0.159 LSB for the
model without noise, with means of -0.03 and +0.03 LSB (0.169 LSB with the noise).


## Trim logic

ts_logic is signed off by three benches of its own, each run once since no analog corner bears on
it.

- `logic` (`make logic-check`, tb/ts_logic_tb.sv) runs the RTL around the real-number model in
  Icarus and prints its failed checks. The testbench writes a parameter file for each trim, with
  different errors on the two ranges, and checks every stored code and flag against a scan of all
  31 half steps on the model's comparator equation. It covers a grid of MSB balances with no offset
  (the nearest code, a balance of 7.95 steps included), offsets of -0.6 to 0.59 LSB with load
  mismatch, trim elements 2 % off their weights with a sense error of either sign, searches forced
  to clip at 0 and at 31 (the 31/30 and 31/31 cases), the register port on both banks, writes,
  RANGE changes and TRIM_START pulses while busy, RANGE changes after a trim, and a comparator stuck
  at 0 or 1, which must end the trim on time with every source flagged. On every clock edge it
  checks that RANGE_SEL and the bank in CODE stay together.
- `reset` (`make reset-test`, tb/ts_logic_reset_tb.sv) holds RST_N low with CLK running from time
  zero, when every register is unknown, releases it, asserts it again between clock edges, and
  counts the output bits that are ever unknown.
- `flow` (`make flow`, flow/run.sh) runs the RTL through the kit's stock OpenROAD flow to a routed
  database and times it with the slow and the fast Liberty, one corner at a time, on the flow's
  extracted parasitics with a 5 % derate. The constraints (flow/constraint.sdc) take CLK at 50 ns,
  10 ns of input and output delay against it, a buf_4 driving every input and 12 fF on every output.

In run O the testbench passed all 6,519 of its checks, the reset test found no unknown output bit,
and the routed logic had no violation left and positive slack at both corners:

| Figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| setup slack | 24.725 ns | 27.710 ns |
| hold slack | 0.344 ns | 0.113 ns |

The routed block is 104,348 um2 (about 323 um square) with a core of 81,512 um2 and holds 2,587
standard cells and 10,473 fill cells. The flow adds to the 1,944 cells of synthesis its port buffers,
50 hold buffers, 393 buffers that split the fanout of 385 on the internal reset, and 124 clock
buffers and inverters. The worst setup path runs from REG_ADDR to REG_RDATA through the read mux, and
the worst hold path is a register-to-register path from the input register to the P and N
registers at fast.

The logic fault `tests/faults/orientation_b_not_inverted.patch` keeps a trial bit on a low CMP in
both orientations, and the logic bench catches it (378 failed checks when it was made).

## Layout

ts_array is drawn by `layout/ts_array.py` (`make layout`) from the kit's pmosHV PCell: 956 unit fingers
in four quadrants of 8 columns by 30 rows, each MSB, b4 and b5 split into quarters on a common
centroid, b0 to b3 and the spare as a 4 x 4 cluster at the centre, a ring of dummy units with their
gates on AVDD, and the 22 drain nets leaving at one edge. Every MSB, b4 and b5 has its centroid on the
array centre; b0 and the spare are half a pitch from it. The block is 209.9 um by 173.1 um. In run C
it has no DRC error, LVS matches, and its extracted wiring adds 5157 fF (VBP 3.4 pF).

![ts_array placement](doc/ts_array_layout.png)

## Benches and CPU time

CPU time of one run, one ngspice thread. The columns "run R" are each deck's own analysis time in
run R (ngspice's `Total analysis time`, without reading the netlist), with every core busy with CI's
own runs; "alone" is user time from `/usr/bin/time` with at most two other runs beside it, on the
netlists of the run named. A busy machine costs about a fifth to a half more.

| Bench | What it runs | run R, typ | run R, slow | alone | Budget of the plan |
|---|---|---|---|---|---|
| ramp | whole DAC with ts_logic in d_cosim, release, 10 us wake-up, 64 codes in steps of 16, then 0, 1, 2, 4, 8 | 7.0 min | 6.4 min | | 10 min |
| fs | code 1023, one operating point a range from nodesets | 6 s | 6 s | 23 s typ, 19 s slow (run C) | 45 s |
| psr | fs with AVDD swept 2.7 to 3.6 V, both ranges, one temperature | 7 to 8 s | 7 to 8 s | 24 s typ, 21 s slow (run C) | 60 s |
| settle | 511 to 512, both sides, both ranges | | | 77 s typ, 81 s slow (run C) | 2 min |
| wakeup | RANGE into 250 uA, 9 us after the change | 2.4 min | 2.6 min | 2.6 min typ (run C) | 5 min |
| sense | one mismatch sample, b4 step at 250 uA and m8 at 1 mA, both orientations, .noise | 3.6 to 4.0 min | 4.3 to 4.6 min | 3.4 min typ, 4.3 min slow (samples 1 and 2, commit 63add00) | 3 min |
| power | one period of the sine, plus the Liberty run of the logic | 3.4 min | | | 6 min |
| nodvdd | three 100 us transients without DVDD: AVDD up from the worst shifter states, DVDD falling while converting and during a trim | 85 s | 84 s | | about 7 min for the three corners |
| model | DC sweeps of the whole DAC a range, the sense slice, two trims in Icarus | 34 to 40 s | 37 to 43 s | | 40 s a run, the ledger's 33 to 46 min plus up to 8 for the 48 runs |
| make trim | the trim FSM in d_cosim on the whole DAC, seed 3, outside CI | | | 70.0 min (1 mA) and 86.3 min (250 uA), every core busy | 60 and 90 min |
| make agree-check | the 32 codes around the MSB steps as a DC sweep of the whole DAC, outside CI | 20.2 min (typ sample 1, run M) | | | |
| msb_settle (ts_array) | m8 step through its own cell on the full extraction | | | 53 to 85 s (run B) | 10 min with DRC, LVS and extraction |
| logic | ts_logic around the model in Icarus, 27 trims | | | 9.4 s | 8 min for the three |
| reset | ts_logic alone in Icarus | | | 0.05 s | |
| flow | ts_logic from RTL to a routed database, then timing at two corners | | | 283 s (191 s wall on two threads) | |

`/usr/bin/time` read 213.2 CPU minutes for the whole of run R and 34.0 minutes of wall time, against
the 225 of the plan for `make test` (run O: 212.5 and 31.8). The faults took 352 s of run R, of
which the new nodvdd fault reruns the bench at three corners. The 24 sense runs went from 4.1 to 5.5
CPU minutes each in run O to 3.6 to 4.6 in run R, and the bench of the state without DVDD and the
model bench's two analyses a range took that back.
The sense bench is still over its line (listed in `signoff/pending`): a
sample is about 9,900 to 11,400 Newton iterations with the pacing that follows the latch, at some 20 ms
of device evaluation each, and its decision periods need about 72 time points each at trtol 10 (trtol
30 cost less but moved err_mv too far at fast; design notes). The model bench is over its 40 s, also
listed.
Simulator options and steps that changed, each with its figures before and after in the design notes:
xtrtol 7, reltol 1e-3, a 2.5 ns step and a 10 ns maximum step in the ramp, a 2 ns step and reltol
1e-3 in power, KLU for the transient, trtol 10, reltol 1e-3, nodesets and the step pacing in sense, a
10 ns step with xtrtol 7 in wakeup, reltol 1e-3 in the trim deck, and nodesets in fs, psr and settle.

## Blocks

| Block | File | Function |
|---|---|---|
| ts_bias | spice/ts_bias.spice | cascode mirror from IREF, 40 uA into a diode of 41 U (1 mA) or 164 U (250 uA), the reference mirror sized for a full-scale sigma of about 0.4 %, and defaults that power it down without DVDD; VBP, VBC and the preamp bias |
| ts_array | spice/ts_array.spice, layout/ts_array.py | the current-source fingers, one instance and one drain net per source; drawn as a common centroid with a dummy ring |
| ts_cell | spice/ts_cell.spice | cascode and the three steering switches of a source, sized by weight |
| ts_trimdac | spice/ts_trimdac.spice | fixed 2.125 LSB element and binary 0.25 to 2 LSB trim elements |
| ts_driver | spice/ts_driver.spice | DVDD to AVDD shift of P, N and D, make before break |
| ts_lshift | spice/ts_lshift.spice | static level shifter, outputs from its cross-coupled nodes |
| ts_sense | spice/ts_sense.spice | output isolation and the 8 kohm and 32 kohm rppd sense loads |
| ts_preamp | spice/ts_preamp.spice | two-stage pFET preamplifier, gain 28 to 78 over the corners, off without DVDD |
| ts_latch | spice/ts_latch.spice | StrongARM latch with an SR output latch |
| ts_dac | spice/ts_dac.spice | analog top with every block above |
| ts_logic | rtl/ts_logic.sv | input register, decoder, unit controls, trim banks, trim FSM |
| ts_dac_model | rtl/ts_dac_model.sv | real-number model of ts_dac for the post-trim rows, parameters from the model bench |

## Ports

| Port | Direction | Function |
|---|---|---|
| AVDD, DVDD, VSS | supply | 2.7 to 3.6 V, 1.08 to 1.32 V, common ground |
| IREF | in | 10 uA into the pin |
| IOUTP, IOUTN | out | DIN and 1023 - DIN LSBs, compliance 0 to 0.55 V |
| CLK | in | 20 MHz at most; the rising edge samples DIN |
| RST_N | in | asynchronous assert, synchronous release; the bias is powered down while it is low |
| DIN[9:0] | in | code; the outputs follow one clock after the edge that samples it |
| RANGE | in | 0 selects 1 mA, 1 selects 250 uA and the second bank of trim codes |
| REG_WE, REG_BANK, REG_ADDR[4:0], REG_WDATA[3:0], REG_RDATA[3:0] | in, out | trim codes: bank 0 or 1, address 0 (b4), 1 (b5), 2 to 16 (m1 to m15) |
| REG_FLAGS[1:0] | out | the addressed source's search ended at either end in orientation A or B |
| REG_WAIT[3:0] | in | settling cycles before each trim decision |
| TRIM_START, TRIM_BUSY, TRIM_DONE | in, out | trim of the bank that RANGE selects |

Inside the IP, ts_logic drives ts_dac's range select (RANGE of ts_bias and ts_sense) from its output
RANGE_SEL. That is the range of the trim in progress while TRIM_BUSY is high and RANGE otherwise,
loaded on the same clock edge as the trim codes, so the analog range and the bank in use always move
together and a RANGE change during a trim cannot trim later sources on the other range's currents.
The RANGE_SEL register has no reset: with CLK running it takes RANGE on the first edge of a reset, so
the bias leaves power-down already in the range on the pin. RST_N should therefore be held low for at
least two CLK edges, which the reset synchroniser needs anyway.

AVDD and DVDD may come and go in either order. With DVDD absent the bias rests in power-down,
whatever its level shifters held: the power-down shifter of ts_bias has a weak pull-up on PDH whose
gate is on DVDD and a weak pull-down on ENABLE gated by PDH, and the preamp's enable shifter has a
pull-up of the same kind on ENB. The pull-up on PDH costs about 0.25 uA from AVDD while the DAC is
enabled, the one on ENB about the same during a trim, and the pull-down on ENABLE nothing. The bench nodvdd holds the AVDD current and the currents into
the pins and sense loads with DVDD at 0 (see Results and the design notes).

A trim takes 170 decisions of REG_WAIT + 2 cycles each: 34 us with REG_WAIT = 2 at 20 MHz on the
1 mA range and 51 us with REG_WAIT = 4 on the 250 uA range. The sense node settles with a time
constant of 7.5 ns on the 8 kohm loads and 30 ns on the 32 kohm loads (typ), to 0.1 % of a 2 LSB trial
step in 200 ns on the 250 uA range, so REG_WAIT = 4 leaves about 20 uV. After RST_N is released, or
RANGE changes, a trim should wait for the bias (see Wake-up below).

## Set-up and use

The project needs the machine's ngspice 45 (with d_cosim and vlnggen), Verilator, Icarus Verilog,
Yosys (with its slang front end), OpenSTA (`sta`), OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, KLayout, Magic and Netgen, Python 3 with NumPy, pytest and matplotlib, the
IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off tool `signoff`. `.ci/run` installs the Debian and
Python packages and checks that the tools are there. On a fresh machine the two commands are:

    make typ        # whole DAC, 64-code ramp at the typical corner, figures and build/ramp_typ.png
    make test       # builds everything, unit tests, model self-check, signoff run on each configuration

In the clean clone of run O, after `.ci/run`, `make datasheet` took 14 CPU s, `make typ` 6.7 CPU
minutes (step error 0.1654 LSB, as in run O), `make layout extract` 4.6 CPU minutes (ts_array
SIGNOFF PASS) and `make model-test` 40.2 CPU minutes in 10.4 minutes of wall time, with the worst DNL
and INL of every corner and range equal to run O's and a picture equal to the committed one. `make
trim` ran on both ranges in a clean clone of commit dfbbf5d, whose trim deck, harness, logic and
netlists are those of run O (see Trim on the transistors).

Further targets:

    make trim SEED=3 RANGE=hi    # trim FSM in d_cosim on the whole ts_dac, one mismatch sample
    make layout extract          # ts_array's GDS and picture, extraction, and signoff/ts_array.toml
    make nodesets                # operating-point guesses of the static benches, sense and model
    make logic-power             # the logic's power from the kit's Liberty over the power bench's codes
    make logic-power-check       # the same 200 ns of the logic as kit-cell transistors
    make logic-check             # self-checking testbench of ts_logic around the real-number model
    make reset-test              # Icarus reset test of ts_logic, prints unknown_outputs
    make model-test              # the model bench over 16 samples at three corners, doc/model_dnl_inl.png
    make datasheet               # doc/datasheet.md and its plots from the last make test
    make flow                    # ts_logic through the kit's stock OpenROAD flow, slack and route violations
    make agree-check             # the model's agreement against a true DC sweep of the codes, one run
    make model-check             # short test of rtl/ts_dac_model.sv and its parameter file
    make unit                    # known-answer tests of the bench measurements

## Sign-off

`signoff` is the sign-off tool this project needs. It runs the benches of `signoff/tick_steer.toml`
at the corners of the specification (typical, slow and fast process, supply and temperature, with
fixed-seed mismatch samples where a row asks for them) and holds every figure to the locked limits in
`signoff/tick_steer.limits.toml`. `signoff/ts_array.toml` holds the drawn array to zero DRC errors,
an LVS match and its own settling row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending` with its reason, and `make test`
prints that list.
