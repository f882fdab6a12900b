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
 | P/N/D per source, trim banks, trim FSM |           | mirror 4:1  |--VBPRE---+       |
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

## Blocks

| Block | File | Function |
|---|---|---|
| ts_bias | spice/ts_bias.spice | cascode mirror from IREF, 40 uA or 10 uA into a diode of 41 U; VBP, VBC and the preamp bias |
| ts_array | spice/ts_array.spice | the current-source fingers, one instance and one drain net per source |
| ts_cell | spice/ts_cell.spice | cascode and the three steering switches of a source, sized by weight |
| ts_trimdac | spice/ts_trimdac.spice | fixed 2.125 LSB element and binary 0.25 to 2 LSB trim elements |
| ts_driver | spice/ts_driver.spice | DVDD to AVDD shift of P, N and D, make before break |
| ts_lshift | spice/ts_lshift.spice | static level shifter for the slow controls |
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

A trim takes 170 decisions of REG_WAIT + 2 cycles each (34 us with REG_WAIT = 2 at 20 MHz, enough on
the 1 mA range, and 85 us with REG_WAIT = 8 on the 250 uA range).

## Results

Figures on the schematic (transistors, with estimated wire loads), every trim code at 8 unless the
row says otherwise. The run that made each figure is named beside it.

| Row | Limit | Figure | Corners | Run |
|---|---|---|---|---|
| ramp_typ, step error, 1 mA, 20 MS/s | 0.5 LSB | 0.649 LSB, missed (open) | typ | A |
| ramp, step error | 1.0 LSB | 0.65 (typ), 0.56 (fast), 0.66 (slow) | all three | A |
| full_scale_hi | 0.97 to 1.03 mA | 1.0027 to 1.0048 mA | all three | A |
| full_scale_lo | 0.2425 to 0.2575 mA | 0.2507 to 0.2511 mA | all three | A |
| supply_shift_hi, AVDD 2.7 to 3.6 V | 1 LSB | 0.53 LSB worst (fast, 125 C) | all three, -40, 27, 125 C | A |
| supply_shift_lo | 1 LSB | 0.30 LSB worst (fast, -40 C) | all three, -40, 27, 125 C | A |
| settling_hi, 511 to 512, 500 ohm and 5 pF | 40 ns | 6.5 to 7.0 ns | all three | A |
| settling_lo | 150 ns | 8.0 to 8.7 ns | all three | A |
| sense_error, after the swap | 1 mV | 0.041 mV worst of 8 samples (typ); slow: see below | typ, slow, fast | A |
| sense_noise (stretch), .noise estimate | 0.3 mV | 0.164 mV worst of 8 samples (typ) | typ | A |
| raw sense offset before the swap (no row) | | 1.94 mV worst of 8 samples (typ) | typ | A |

Run A is `signoff run signoff/tick_steer.toml` from `make test` in a clean clone of commit 895a8b1
(the circuits and benches as committed here), stopped once every row above had its figures; its
fault was the one replaced since by a cheaper one. The ramp misses ramp_typ because the bias still
drifts over the first microsecond (see the design notes). At the slow corner the sense runs stop in the operating point that .noise needs (the sparse solver,
since .noise does not run under KLU), so sense_error has no slow figure and stays open.

Not built yet, and so open in `signoff/pending`: the real-number model and its rows (dnl, inl,
agreement, SFDR), the power row (the logic must first run as its synthesised kit cells at
transistor level), the logic's bench around the model, its reset test and flow, the drawn array
with its extracted settling, and the make targets `layout extract`, `model-test` and `datasheet`.

## Benches and CPU time

| Bench | What it runs | CPU a run, measured | Budget of the plan |
|---|---|---|---|
| ramp | whole DAC with ts_logic in d_cosim, 64 codes in steps of 16 at 20 MS/s, then 0, 1, 2, 4, 8 | about 30 min | 4 min |
| fs | ts_dac static at code 1023, both ranges, operating points | 1.0 min | 20 s |
| psr | fs with AVDD swept 2.7 to 3.6 V, both ranges | 1.4 min | 40 s |
| settle | 511 to 512, both sides, both ranges, controls from bench sources | 1.9 min | 2 min |
| sense | trim mode, b4 step on 250 uA and m8 step on 1 mA, 14 decisions an orientation | 9.4 min (typ), about 16 min (slow) | 45 s |
| power | one period of a 1 MHz full-scale sine at 20 MS/s, analog part only | 10.9 min | 15 min |

The CPU times of fs, psr, settle, sense and power were measured with `signoff sim ... --corner typ`
(sense: mean of its 8 mismatch samples) on this machine; the slow sense figure is from a run that
shared the cores and was stopped before it finished. Every bench is over the plan's budget except
settle and power. The whole DAC is about 2,400 PSP transistors, most of them in the static level
shifters of the trim DACs and the drivers and in the kit buffers between the logic and the DAC, and
ngspice spends about 28 ms on each Newton iteration of it.

## Trim on the transistors

`make trim SEED=3 RANGE=hi` runs the trim state machine in d_cosim on the whole ts_dac at the typical
corner for mismatch sample 3, with REG_WAIT = 2 (34 us of trim at 20 MHz), then reads the bank back
through the register port and converts the codes on both sides of each trimmed source's carry. It
prints each source's stored code, its two flags and the DNL at its carry in LSB, which is exactly
the balance that the trim aimed at. The run passes the entry into trim and the first decisions, at
4.7 CPU minutes per simulated microsecond, so the whole run needs about 3.5 CPU hours. It has not
been run to the end yet, so there is no printout to show, for RANGE=hi or RANGE=lo.

## Set-up and use

The project needs the machine's ngspice 45 (with d_cosim and vlnggen), Verilator, Icarus Verilog,
Yosys, Python 3 with NumPy, pytest and matplotlib, the IHP SG13G2 kit under `$PDK_ROOT`, and the
sign-off tool `signoff`. `.ci/run` installs the Debian and Python packages. On a fresh machine the two
commands are:

    make typ        # whole DAC, 64-code ramp at the typical corner, figures and build/ramp_typ.png
    make test       # builds everything, unit tests, logic self-check, signoff run on each configuration

Further targets:

    make trim SEED=3 RANGE=hi    # trim FSM in d_cosim on the whole ts_dac, one mismatch sample
    make logic-check             # self-checking bench of ts_logic around a behavioural source model
    make unit                    # known-answer tests of the bench measurements

## Sign-off

`signoff` is the sign-off tool this project needs. It runs the benches of `signoff/tick_steer.toml`
at the corners of the specification (typical, slow and fast process, supply and temperature, with
fixed-seed mismatch samples where a row asks for them) and holds every figure to the locked limits in
`signoff/tick_steer.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending` with its reason, and `make test` prints
that list.
