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
