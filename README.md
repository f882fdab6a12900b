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

Every figure below is from run I unless its row says otherwise: `.ci/run` (`make test`) in a clean
clone of commit 05265a6 with an empty HOME on this 8-core machine, 26 minutes of wall time and 180 CPU
minutes by `/usr/bin/time`. Its tick_steer configuration ended SIGNOFF OPEN, with every transistor
row met and only the rows of parts not built yet failing, each listed in `signoff/pending`. ts_array
ended SIGNOFF PASS. The transistor rows simulate the whole DAC as transistors, every block as its
schematic except ts_array, which is its extraction with the parallel fingers merged and the coupling
between drain nets lumped to ground (see the design notes). Trim codes are at 8 unless the row says
otherwise. Run F (commit 49167f1, the same circuits and simulator options) gave every figure equal.
Against run C (commit 7b2322b), only the ramp and sense figures moved, since only their decks changed
(a longer maximum step in the ramp, a new sense deck; figures before and after in the design notes);
every other figure is equal.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| ramp_typ and ramp, step error, 1 mA, 20 MS/s | 0.5 LSB (typ), 1.0 LSB | 0.165 LSB | 0.163 LSB | 0.159 LSB |
| full_scale_hi | 0.97 to 1.03 mA | 1.0035 mA | 1.0028 mA | 1.0048 mA |
| full_scale_lo | 0.2425 to 0.2575 mA | 0.25088 mA | 0.25073 mA | 0.25106 mA |
| supply_shift_hi, AVDD 2.7 to 3.6 V, worst of -40, 27, 125 C | 1 LSB | 0.38 LSB | 0.35 LSB | 0.52 LSB |
| supply_shift_lo | 1 LSB | 0.25 LSB | 0.24 LSB | 0.26 LSB |
| settling_hi, 511 to 512, 500 ohm and 5 pF | 40 ns | 7.1 ns | 6.6 ns | 8.1 ns |
| settling_lo | 150 ns | 10.4 ns | 10.0 ns | 11.8 ns |
| sense_error, after the swap, worst of 8 samples | 1 mV | 0.022 mV | 0.043 mV | 0.036 mV |
| sense_noise (stretch), .noise estimate, worst of 8 | 0.3 mV | 0.163 mV | 0.178 mV | 0.141 mV |
| power, 1 mA, 20 MS/s, 1 MHz full-scale sine | 8 mW | 3.96 mW | | |
| wake_range (project row), RANGE into 250 uA | 10 us | 2.87 us | 2.49 us | 3.47 us |
| msb_settle_hi (ts_array's own row, full extraction) | 10 ns | 3.45 ns | 2.98 ns | 4.22 ns |

Every one of the 24 sense runs gave a figure in run I. The sense bench finds each flip point to
within 0.06 mV at the sense nodes (9 decisions over 2 LSB either side), which sets the size of these
figures; the earlier deck, with 11 decisions, read 0.0056, 0.0092 and 0.0123 mV in run C.

The raw sense offset before the swap, which the trim range must hold, read 2.17 mV worst of 8
samples at typ (2.14 slow, 2.35 fast, run I), and no search clipped. On a seed that the design
never saw (`signoff sim signoff/tick_steer.toml sense --corner typ --samples 8 --seed 101`, outside
CI, on the circuits and options of commit 05265a6), seven samples read sense_error 0.0123 to 0.0244
mV and noise_mv 0.157 to 0.163 mV with no clipped search; sample 1 stopped with 'timestep too small'
at a CMPCLK rise at 10.44 us and gave no figure, which is listed in `signoff/pending`.

The crossed corners of process, supply, temperature and passives are in doc/corners.md.

The linearity rows (dnl, inl, the model's agreement, SFDR) are judged on the real-number model, which
is not built yet. They stand in `signoff/pending` with the rest of what is not built.

## Wake-up

The bias is powered down while RST_N is low, and VBP carries the gates of every unit (about 50 pF).
After the release, full scale is within 0.5 LSB in 6.4 us at typ (5.6 slow, 7.7 fast), as
the ramp bench prints it (`t_wake_release_us`, run I). After RANGE changes into 250 uA it takes
2.87 us at typ. On the 250 uA range the bias keeps 40 uA in its reference and switches 123 more units
into the reference diode, so the diode has four times the gm and VBP settles about three times
faster than with a 10 uA reference (time constant 0.40 us against 1.14 us at typ). Codes applied
earlier convert with a full-scale error that decays with a time constant of about 0.65 us (1 mA) and
0.4 us (250 uA), and a trim should start only after the wake-up.

## Power

| Part | typ, mW | Source |
|---|---|---|
| AVDD, array, bias, drivers, sense | 3.53 | power bench, transistors, one sine period |
| DVDD of the analog blocks (shifter inputs, latch, driver logic) | 0.001 | the same run |
| DVDD of ts_logic | 0.43 | kit Liberty power tables with the toggle counts of the same codes (OpenSTA) |
| Total | 3.96 mW | |

The logic alone as kit-cell transistors over 200 ns of the same codes (`make logic-power-check`,
outside CI, 64 CPU minutes) read 0.165 mW against 0.423 mW from the Liberty tables over the same
window. The Liberty figure is the one counted. The cause of the gap lies in how the flip-flops'
power tables are applied and is listed in `signoff/pending`.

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
    CPU time of the simulation: 59.9 min

Every residual is within the 0.19 LSB that half-step rounding allows, and no search ended at either
end. The run took 59.9 CPU minutes against the plan's 60, with reltol 1e-3 in the trim deck, while the
machine was busy with other runs. The same trim with reltol 1e-4 had taken 109 CPU minutes and stored
the same codes, flags and DNL to three decimals. Both printouts here were made on commit 412c62c
with the trim deck of this commit, so the drain nets still carried their estimated wire loads, which
settle within a decision and leave the codes alone.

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
    m12         7       0       0                0.033
    m13         7       0       0                0.136
    m14         7       0       0                0.153
    m15         7       0       0                0.167
    LSB 0.2458 uA; worst DNL at a carry 0.179 LSB
    CPU time of the simulation: 72.2 min

Here too every residual is within 0.19 LSB and no search ended at either end. The run took 72.2 CPU
minutes against the plan's 90 (126 with reltol 1e-4, same codes, flags and DNL).


## Layout

ts_array is drawn by `layout/ts_array.py` (`make layout`) from the kit's pmosHV PCell: 956 unit fingers
in four quadrants of 8 columns by 30 rows, each MSB, b4 and b5 split into quarters on a common
centroid, b0 to b3 and the spare as a 4 x 4 cluster at the centre, a ring of dummy units with their
gates on AVDD, and the 22 drain nets leaving at one edge. Every MSB, b4 and b5 has its centroid on the
array centre; b0 and the spare are half a pitch from it. The block is 209.9 um by 173.1 um. In run C
it has no DRC error, LVS matches, and its extracted wiring adds 5157 fF (VBP 3.4 pF).

![ts_array placement](doc/ts_array_layout.png)

## Benches and CPU time

CPU time of one run, one ngspice thread. The columns "run I" are the deck's own `rusage` in run I,
while every core was busy; "alone" is user time from `/usr/bin/time` with at most two other runs
beside it, on the netlists of the run named. A busy machine costs about a fifth to a half more.

| Bench | What it runs | run I, typ | run I, slow | alone | Budget of the plan |
|---|---|---|---|---|---|
| ramp | whole DAC with ts_logic in d_cosim, release, 10 us wake-up, 64 codes in steps of 16, then 0, 1, 2, 4, 8 | 7.3 min | 6.9 min | | 10 min |
| fs | code 1023, one operating point a range from nodesets | | | 23 s typ, 19 s slow (run C) | 45 s |
| psr | fs with AVDD swept 2.7 to 3.6 V, both ranges, one temperature | | | 24 s typ, 21 s slow (run C) | 60 s |
| settle | 511 to 512, both sides, both ranges | | | 77 s typ, 81 s slow (run C) | 2 min |
| wakeup | RANGE into 250 uA, 9 us after the change | 2.6 min | 2.8 min | 2.6 min typ (run C) | 5 min |
| sense | one mismatch sample, b4 step at 250 uA and m8 at 1 mA, both orientations, .noise | 4.3 to 5.2 min | 5.7 to 6.0 min | 4.9 min, typ sample 1 | 3.5 min |
| power | one period of the sine, plus the Liberty run of the logic | 3.8 min | | | 6 min |
| make trim | the trim FSM in d_cosim on the whole DAC, seed 3, outside CI | | | 59.9 min (1 mA), 72.2 min (250 uA) | 60 and 90 min |
| msb_settle (ts_array) | m8 step through its own cell on the full extraction | | | 53 to 85 s (run B) | 10 min with DRC, LVS and extraction |

`/usr/bin/time` read 180 CPU minutes for the whole of run I and 26 minutes of wall time, against the
plan's 240 for `make test` and CI's aim of 45 (run C: 230 and 42). Of the decks' own rusage, sense
takes 129 CPU minutes over its 24 runs, the ramp 21, wakeup 8, power 4, and fs and psr together
1.4. The sense bench is still over its line (listed in `signoff/pending`): a sample is about 9,000
Newton iterations, half of what it was, at some 20 ms of device evaluation each, and its decision
periods need about 58 time points each at trtol 10 (trtol 30 cost less but moved err_mv too far at
fast; design notes). The ramp came within its line with a 10 ns
maximum step. Simulator options and steps that changed, each with its figures before and after in the
design notes: xtrtol 7, reltol 1e-3, a 2.5 ns step and a 10 ns maximum step in the ramp, a 2 ns step
and reltol 1e-3 in power, the sparse solver, trtol 10, reltol 1e-3 and nodesets in sense, a 10 ns
step with xtrtol 7 in wakeup, reltol 1e-3 in the trim deck, and nodesets in fs, psr and settle.

## Blocks

| Block | File | Function |
|---|---|---|
| ts_bias | spice/ts_bias.spice | cascode mirror from IREF, 40 uA into a diode of 41 U (1 mA) or 164 U (250 uA); VBP, VBC and the preamp bias |
| ts_array | spice/ts_array.spice, layout/ts_array.py | the current-source fingers, one instance and one drain net per source; drawn as a common centroid with a dummy ring |
| ts_cell | spice/ts_cell.spice | cascode and the three steering switches of a source, sized by weight |
| ts_trimdac | spice/ts_trimdac.spice | fixed 2.125 LSB element and binary 0.25 to 2 LSB trim elements |
| ts_driver | spice/ts_driver.spice | DVDD to AVDD shift of P, N and D, make before break |
| ts_lshift | spice/ts_lshift.spice | static level shifter, outputs from its cross-coupled nodes |
| ts_sense | spice/ts_sense.spice | output isolation and the 8 kohm and 32 kohm rppd sense loads |
| ts_preamp | spice/ts_preamp.spice | two-stage pFET preamplifier, gain 28 to 78 over the corners |
| ts_latch | spice/ts_latch.spice | StrongARM latch with an SR output latch |
| ts_dac | spice/ts_dac.spice | analog top with every block above |
| ts_logic | rtl/ts_logic.sv | input register, decoder, unit controls, trim banks, trim FSM |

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

A trim takes 170 decisions of REG_WAIT + 2 cycles each: 34 us with REG_WAIT = 2 at 20 MHz on the
1 mA range and 51 us with REG_WAIT = 4 on the 250 uA range. The sense node settles with a time
constant of 7.5 ns on the 8 kohm loads and 30 ns on the 32 kohm loads (typ), to 0.1 % of a 2 LSB trial
step in 200 ns on the 250 uA range, so REG_WAIT = 4 leaves about 20 uV. After RST_N is released, or
RANGE changes, a trim should wait for the bias (see Wake-up below).

## Set-up and use

The project needs the machine's ngspice 45 (with d_cosim and vlnggen), Verilator, Icarus Verilog,
Yosys, OpenSTA (`sta`), KLayout, Magic and Netgen, Python 3 with NumPy, pytest and matplotlib, the
IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off tool `signoff`. `.ci/run` installs the Debian and
Python packages and checks that the tools are there. On a fresh machine the two commands are:

    make typ        # whole DAC, 64-code ramp at the typical corner, figures and build/ramp_typ.png
    make test       # builds everything, unit tests, logic self-check, signoff run on each configuration

Further targets:

    make trim SEED=3 RANGE=hi    # trim FSM in d_cosim on the whole ts_dac, one mismatch sample
    make layout extract          # ts_array's GDS and picture, extraction, and signoff/ts_array.toml
    make nodesets                # operating-point guesses of fs, psr, settle and sense from their runs at three corners
    make logic-power             # the logic's power from the kit's Liberty over the power bench's codes
    make logic-power-check       # the same 200 ns of the logic as kit-cell transistors
    make logic-check             # self-checking bench of ts_logic around a behavioural source model
    make unit                    # known-answer tests of the bench measurements

## Sign-off

`signoff` is the sign-off tool this project needs. It runs the benches of `signoff/tick_steer.toml`
at the corners of the specification (typical, slow and fast process, supply and temperature, with
fixed-seed mismatch samples where a row asks for them) and holds every figure to the locked limits in
`signoff/tick_steer.limits.toml`. `signoff/ts_array.toml` holds the drawn array to zero DRC errors,
an LVS match and its own settling row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending` with its reason, and `make test`
prints that list.
