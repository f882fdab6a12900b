Written by scripts/datasheet.py from doc/datasheet_template.md and the sign-off run (commit 7391e2a, clean tree, 2026-12-21); edit the template, not this file.

# tick-steer datasheet

tick-steer is a 10-bit segmented current-steering DAC for the analog output of a microcontroller, in
IHP SG13G2. It has two full-scale ranges, 1 mA at up to 20 MS/s and 250 uA at up to 5 MS/s, and drives
a pair of complementary current outputs, each into 500 ohm and 5 pF. One LSB is 0.976 uA on the 1 mA
range and 0.244 uA on the 250 uA range.

The four lowest bits (b0 to b3) are plain binary sources. Bits 4 and 5 (b4, b5) are binary sources
with trim, and the four upper bits switch fifteen equal units of 64 LSB (m1 to m15) as a thermometer
code. Each of these 17 upper sources carries a 4-bit add-only trim DAC with a step of 0.25 LSB. The
chip trims them itself. Each source is compared with the sum of every lower source plus a spare LSB
source, twice with the two currents swapped between the comparator's loads, and the rounded mean of
the two flip points is stored, which cancels the comparator's offset and load mismatch. The chip has
no non-volatile memory, so the trim codes of each range sit in registers that the MCU loads from its
flash after every reset.

## Operation

In normal operation the MCU brings the DAC up as follows:

1. Apply AVDD and DVDD, feed 10 uA into IREF, run CLK, select the range on RANGE and hold RST_N low.
2. Release RST_N. The logic runs from the third rising CLK edge after the release, and full scale is
   within 0.5 LSB after the wake-up time given under Reset and wake-up.
3. Write the 17 codes of each bank from flash through the register port.
4. Drive DIN. Each rising CLK edge samples DIN, and the outputs take the new code on the next rising
   edge. IOUTP then carries DIN LSBs and IOUTN carries 1023 minus DIN, so their sum stays at full
   scale.

A trim is needed once, for example at production test. The MCU starts it on each range, reads the
codes back and stores them in its flash. The post-trim figures below are for codes found at 27 C
and 3.3 V and then held from -40 to 125 C and from 2.7 to 3.6 V.

## Pins

The integrator sees the pins of ts_dac together with the digital ports of ts_logic. Every digital
pin is in the DVDD domain.

| Pin | Direction | Function |
|---|---|---|
| AVDD | supply | Analog supply, 2.7 to 3.6 V |
| DVDD | supply | Logic supply, 1.08 to 1.32 V (1.2 V nominal) |
| VSS | supply | Common ground of both domains |
| IREF | in | Reference current, 10 uA into the pin from a source outside the IP |
| IOUTP | out | Current output carrying DIN LSBs. Compliance 0 to 0.55 V, load 500 ohm and 5 pF |
| IOUTN | out | Current output carrying 1023 minus DIN LSBs, with the same compliance and load |
| CLK | in | Clock of the logic, 20 MHz at most. The rising edge samples DIN and the register port |
| RST_N | in | Reset, asserted low. Asynchronous assert, release synchronised by two flip-flops. The bias is powered down while RST_N is low |
| DIN[9:0] | in | Code of the conversion |
| RANGE | in | Range select. 0 selects 1 mA and bank 0, 1 selects 250 uA and bank 1 |
| REG_WE | in | Write enable of the register port, taken on the rising CLK edge |
| REG_BANK | in | Bank of the access, 0 for the 1 mA range and 1 for the 250 uA range |
| REG_ADDR[4:0] | in | Address of the access (see Register map) |
| REG_WDATA[3:0] | in | Trim code to write |
| REG_RDATA[3:0] | out | Trim code at REG_BANK and REG_ADDR, read without a clock |
| REG_FLAGS[1:0] | out | Search flags of the source at REG_BANK and REG_ADDR |
| REG_WAIT[3:0] | in | Settling cycles before each trim decision, taken when a trim starts. The logic keeps no default, so the pins must be driven |
| TRIM_START | in | A rising level starts a trim of the bank that RANGE selects |
| TRIM_BUSY | out | High while a trim runs |
| TRIM_DONE | out | High from the end of a trim to the next TRIM_START or reset |

Inside ts_dac the logic reaches the analog through the unit controls P, N and D of each source, the
trim codes, CMPCLK, TRIM, PD and the registered range select, and reads the comparator on CMP. None of
these leave the IP.

## Register map

Each bank holds 17 trim codes of 4 bits. A write takes REG_WDATA into bank REG_BANK at REG_ADDR on a
rising CLK edge with REG_WE high. A written code of the bank in use reaches its trim DAC on the next
rising edge. Writes are ignored while TRIM_BUSY is high, during reset and on the two edges of the
release, and at addresses above 16, which read as 0.

| REG_ADDR | Source | Weight (LSB) | Reset code |
|---|---|---|---|
| 0 | b4 | 16 | 8 |
| 1 | b5 | 32 | 8 |
| 2 to 16 | m1 to m15 | 64 each | 8 |
| 17 to 31 | none | | reads 0 |

A trimmed source is its weight minus 1.875 LSB plus 0.25 LSB for each step of its code, so code 8
leaves it 0.125 LSB above its weight and the trim covers 1.875 LSB either way.

REG_FLAGS reads the flags of the addressed source. Bit 0 is set when the search in orientation A ended
at either end of its range, and bit 1 the same for orientation B. A set flag means that the mean of
that source no longer cancels the comparator's offset, so its code can be off. The flags are written
by a trim only and cleared by reset.

## Trim

A rising CLK edge with TRIM_START high, after an edge with it low, starts a trim when none is
running. On that edge the logic takes the bank from RANGE and the settling wait from REG_WAIT (a wait
of 0 runs as 1), raises TRIM_BUSY and clears TRIM_DONE. The outputs are isolated from IOUTP and IOUTN
for the whole trim, DIN is ignored, and the sense loads and comparator are switched in.

The sources are trimmed in order b4, b5, m1 to m15. Each is compared with every lower source plus the
spare (b0 to b3 and the spare for b4, and so on up to b0 to b5 and the spare for each MSB), once in
orientation A and once with the two sides swapped (orientation B). Each orientation is a 5-bit
successive approximation whose upper four bits are the trial code and whose lowest bit switches a
half-step source of 0.125 LSB. The stored code is the rounded mean of the two flip points, at most
0.19 LSB from the balance. At the end TRIM_BUSY falls and TRIM_DONE rises. The codes of the other
bank are left alone.

A trim is 170 decisions (17 sources, two orientations, five bits), each of REG_WAIT + 2 CLK cycles.

| REG_WAIT | Cycles a decision | Trim at 20 MHz |
|---|---|---|
| 2 | 4 | 34 us |
| 4 | 6 | 51 us |
| 8 | 10 | 85 us |

The sense node settles with a time constant of about 7.5 ns on the 1 mA range and 30 ns on the
250 uA range (typ). REG_WAIT = 2 on the 1 mA range and 4 on the 250 uA range settle a 2 LSB trial step
to 0.1 % at 20 MHz, and a slower CLK only adds margin. A trim should start only after the wake-up
that follows a release of RST_N or a change of RANGE.

## Range select

RANGE selects both the analog range and the bank of codes in use. The analog takes the range from a
register in ts_logic that follows RANGE one CLK edge later. While TRIM_BUSY is high the register holds
the range of the trim instead, so a change of RANGE during a trim cannot move the currents away from
the bank that is being trimmed. The register has no reset, and it follows RANGE through reset as long
as CLK runs. The bias therefore leaves power-down already in the range on the pin, and a user of the
250 uA range does not pay the range-change wake-up after every release.

## Reset and wake-up

RST_N low resets the logic at once and powers the bias down, so neither output carries current. Both
banks return to code 8, the flags clear, TRIM_BUSY and TRIM_DONE go low and the input register holds
code 0. The release passes through two flip-flops, so the logic runs from the third rising CLK edge
after it.

VBP carries the gates of every unit, about 45 pF, so full scale takes a few
microseconds to settle. The table gives the time until the sum of both outputs is within 0.5 LSB of
its final full scale, after a release of RST_N (printed by the ramp bench as `t_wake_release_us`,
1 mA range) and after RANGE changes into 250 uA (the row wake_range). A change into the 1 mA range is
not simulated.

| Corner | After the RST_N release | After RANGE changes into 250 uA |
|---|---|---|
| typ | 6.31 us | 2.90 us |
| slow | 5.57 us | 2.52 us |
| fast | 7.78 us | 3.50 us |

## Supplies

AVDD and DVDD may come up and go down in either order. While DVDD is absent the DAC rests in
power-down whatever state its level shifters held, with the bias off and neither output nor the
sense loads carrying current. Weak defaults on the power-down shifter of the bias and on the
preamplifier's enable take over from the logic once DVDD is gone, and they cost about 0.25 uA of
AVDD current while DVDD is present. After DVDD returns, hold RST_N low for at least two CLK edges
and wait out the wake-up below, as after any reset. The rows nodvdd_avdd, nodvdd_ioutp,
nodvdd_ioutn and nodvdd_load under Results hold these currents with DVDD at 0, from every shifter
started where it would conduct, from a conversion of code 1023 and from a trim.

## Power

Power at the typ corner on the 1 mA range at 20 MS/s, with the codes of a 1 MHz
full-scale sine, over one period of the sine.

| Supply | Part | Current | Power | Figure from |
|---|---|---|---|---|
| AVDD | array, bias, cells, drivers, sense | 1.070 mA | 3.531 mW | transistors |
| DVDD | analog blocks (shifter inputs, latch, driver inputs) | 0.84 uA | 0.0010 mW | transistors |
| DVDD | ts_logic | | 0.184 mW | the kit's Liberty, default clock-pin groups conditioned |
| both | total, held to at most 8 mW by the row power | | 3.716 mW | |

The logic's figure comes from OpenSTA with the kit's typical Liberty and the toggle counts of a
gate-level run of the same codes. OpenSTA adds an input pin's internal-power group that has no `when`
condition on top of the pin's conditional groups, which charges every flip-flop's clock pin about
2.5 times what it draws. The figure is therefore taken on a copy of the Liberty in which such a group
applies only to the states that the conditional groups leave out. Over 200 ns of the same codes the
netlist as kit-cell transistors drew 0.166 mW against 0.181 mW from the corrected tables, so the
figure is about 9 % high. It leaves out the clock tree that place and route adds, about 0.03 mW for
the 1.1 pF of flip-flop clock pins at 20 MHz and 1.2 V (C V^2 f, not simulated).

## Results

Every figure here comes from one sign-off run (`make test`) of commit 7391e2a on a clean tree, made on 2026-12-21 at 18:39 UTC, as its stamp run.txt records it.

| Configuration | Verdict | Checks | Report written |
|---|---|---|---|
| tick_steer | SIGNOFF PASS | lock pass, spec pass, faults pass | 2026-12-21 18:38 UTC |
| ts_array | SIGNOFF PASS | lock pass, drc pass, lvs pass, pex pass, spec pass, faults pass | 2026-12-21 18:39 UTC |

The corners of the specification:

| Corner | Process | AVDD | DVDD | Temperature | Passives |
|---|---|---|---|---|---|
| typ | tt | 3.3 V | 1.2 V | 27 C | typical |
| slow | ss | 2.7 V | 1.08 V | -40 C | wcs |
| fast | ff | 3.6 V | 1.32 V | 125 C | bcs |

Each table gives every row at every corner. A row with mismatch samples gives the least and greatest
figure over its samples at each corner, and a row swept over a condition (such as temperature) has a
line for each value. A blank cell is a corner at which the row does not run. Status is the sign-off's
verdict on the row over every corner. Stretch rows gate nothing. From is the source that the row's
definition names, or the bench that prints it where the definition names none. Netlist is what the
sign-off records for the figure, with the cells that the run took from a layout. The model rows judge
the real-number model of the analog part, whose parameters come from transistor runs at the same
corner and sample.

### tick_steer

| Row | Limit | typ | slow | fast | Status | From | Netlist |
|---|---|---|---|---|---|---|---|
| ramp_typ | at most 0.5 LSB | 0.1652 |  |  | met | transistors | schematic, ts_array extracted |
| ramp | at most 1 LSB | 0.1652 | 0.1627 | 0.1543 | met | transistors | schematic, ts_array extracted |
| full_scale_hi | 0.97 to 1.03 mA | 1.0035 | 1.003 | 1.0051 | met | transistors | schematic, ts_array extracted |
| full_scale_lo | 0.2425 to 0.2575 mA | 0.25088 | 0.25076 | 0.25104 | met | transistors | schematic, ts_array extracted |
| supply_shift_hi, -40 C | at most 1 LSB | 0.12017 | 0.11705 | 0.13522 | met | transistors | schematic, ts_array extracted |
| supply_shift_hi, 27 C | at most 1 LSB | 0.14 | 0.12111 | 0.20315 | met | transistors | schematic, ts_array extracted |
| supply_shift_hi, 125 C | at most 1 LSB | 0.33409 | 0.201 | 0.69402 | met | transistors | schematic, ts_array extracted |
| supply_shift_lo, -40 C | at most 1 LSB | 0.075939 | 0.059885 | 0.085313 | met | transistors | schematic, ts_array extracted |
| supply_shift_lo, 27 C | at most 1 LSB | 0.05161 | 0.030043 | 0.071432 | met | transistors | schematic, ts_array extracted |
| supply_shift_lo, 125 C | at most 1 LSB | 0.05301 | 0.1169 | 0.027675 | met | transistors | schematic, ts_array extracted |
| settling_hi | at most 40 ns | 7.098 | 6.584 | 8.123 | met | extracted array | schematic, ts_array extracted |
| settling_lo | at most 150 ns | 10.381 | 10.02 | 11.859 | met | extracted array | schematic, ts_array extracted |
| sense_error, 8 samples | at most 1 mV | 0.00298 to 0.02071 | 0.01011 to 0.02789 | 0.00761 to 0.01975 | met | transistors | schematic, ts_array extracted |
| sense_noise, 8 samples (stretch) | at most 0.3 mV | 0.15682 to 0.15832 | 0.17125 to 0.17364 | 0.13749 to 0.13915 | met | sense bench | schematic, ts_array extracted |
| dnl_hi, 16 samples | at most 0.5 LSB | 0.21928 to 0.32967 | 0.20458 to 0.29385 | 0.23051 to 0.36291 | met | model | schematic, ts_array extracted |
| dnl_lo, 16 samples | at most 0.5 LSB | 0.20916 to 0.31995 | 0.20642 to 0.3211 | 0.21171 to 0.33399 | met | model | schematic, ts_array extracted |
| inl_hi, 16 samples | at most 1 LSB | 0.20614 to 0.48469 | 0.17925 to 0.46438 | 0.21686 to 0.37861 | met | model | schematic, ts_array extracted |
| inl_lo, 16 samples | at most 1 LSB | 0.22129 to 0.51755 | 0.21845 to 0.4365 | 0.22394 to 0.58875 | met | model | schematic, ts_array extracted |
| dnl_lo_fine, 16 samples (stretch) | at most 0.25 LSB | 0.20916 to 0.31995 | 0.20642 to 0.3211 | 0.21171 to 0.33399 | missed | model | schematic, ts_array extracted |
| sfdr, 16 samples (stretch) | at least 60 dBc | 71.723 to 81.97 | 72.312 to 81.972 | 74.437 to 82.008 | met | model | schematic, ts_array extracted |
| model_agreement, 16 samples | at most 0.25 LSB | 3.1253e-07 to 1.698e-06 | 2.1655e-07 to 3.9642e-07 | 1.6751e-05 to 5.9714e-05 | met | model bench | schematic, ts_array extracted |
| power | at most 8 mW | 3.7155 |  |  | met | transistors | schematic, ts_array extracted |
| logic_bench | at most 0 | 0 |  |  | met | logic bench | configured |
| logic_reset | at most 0 | 0 |  |  | met | reset bench | configured |
| flow_setup_slack | at least 0 ns | 24.725 |  |  | met | flow bench | configured |
| flow_hold_slack | at least 0 ns | 0.113 |  |  | met | flow bench | configured |
| flow_route | at most 0 | 0 |  |  | met | flow bench | configured |
| wake_range | at most 10 us | 2.897 | 2.5159 | 3.4979 | met | transistors | schematic, ts_array extracted |
| nodvdd_avdd | at most 10 uA | 0.0008209 | 0.0005948 | 0.0761 | met | transistors | schematic, ts_array extracted |
| nodvdd_ioutp | at most 0.1 uA | 0.001687 | 0.001116 | 0.01623 | met | transistors | schematic, ts_array extracted |
| nodvdd_ioutn | at most 0.1 uA | 0.0006366 | 0.000299 | 0.007664 | met | transistors | schematic, ts_array extracted |
| nodvdd_load | at most 0.1 uA | 5.671e-05 | 4.525e-05 | 0.001062 | met | transistors | schematic, ts_array extracted |
| trim_step, 2 samples | at most 0.0625 LSB | 0.018683 to 0.031492 | 0.018378 to 0.030858 | 0.018975 to 0.032107 | met | transistors | schematic, ts_array extracted |
| full_scale_hi_samples, 16 samples | 0.97 to 1.03 mA | 0.99329 to 1.0102 | 0.99192 to 1.0102 | 0.99594 to 1.0101 | met | model | schematic, ts_array extracted |
| full_scale_lo_samples, 16 samples | 0.2425 to 0.2575 mA | 0.24829 to 0.25277 | 0.24797 to 0.25282 | 0.24881 to 0.25265 | met | model | schematic, ts_array extracted |

### ts_array

| Row | Limit | typ | slow | fast | Status | From | Netlist |
|---|---|---|---|---|---|---|---|
| msb_settle_hi | at most 10 ns | 3.4498 | 2.9817 | 4.2184 | met | extracted array | layout |

These rows run at fewer corners than the specification's three:

| Row | Corners | Reason |
|---|---|---|
| ramp_typ | typ | the main-function row at the typical corner alone; the row ramp holds the same figure at every corner |
| power | typ | the specification sets power at the typical corner alone |
| logic_bench | typ | the self-checking bench runs the RTL around the real-number model, so no analog corner bears on it |
| logic_reset | typ | an Icarus run of the RTL, so no analog corner bears on it |
| flow_setup_slack | typ | the flow times the logic at the kit's slow and fast Liberty corners with a 5% derate, so no analog corner bears on it |
| flow_hold_slack | typ | the flow times the logic at the kit's slow and fast Liberty corners with a 5% derate, so no analog corner bears on it |
| flow_route | typ | a routed database has no corner |

### What each row measures

| Row | Configuration | What it measures |
|---|---|---|
| ramp_typ | tick_steer | whole DAC, 64-code ramp in steps of 16 codes at 20 MS/s, 1 mA range, every trim code at 8: largest step error (transistors) |
| ramp | tick_steer | the same ramp at every corner (transistors) |
| full_scale_hi | tick_steer | full-scale current on the 1 mA range, every trim code at 8 (transistors) |
| full_scale_lo | tick_steer | full-scale current on the 250 uA range, every trim code at 8 (transistors) |
| supply_shift_hi | tick_steer | largest full-scale change across 2.7 to 3.6 V, 1 mA range (transistors) |
| supply_shift_lo | tick_steer | largest full-scale change across 2.7 to 3.6 V, 250 uA range (transistors) |
| settling_hi | tick_steer | from the sample clock to within 0.5 LSB after the midscale carry step, 500 ohm and 5 pF a side, 1 mA range (extracted array) |
| settling_lo | tick_steer | the same on the 250 uA range (extracted array) |
| sense_error | tick_steer | trim-sense error after the swap, referred to the comparator input, worst of 8 mismatch samples (transistors) |
| sense_noise | tick_steer | rms input-referred noise of the trim sense, an estimate from .noise at the preamplifier's operating point |
| dnl_hi | tick_steer | post-trim \|DNL\|, 1 mA range, trimmed at 27 C and 3.3 V, worst over 2.7 to 3.6 V and -40 to 125 C (model) |
| dnl_lo | tick_steer | post-trim \|DNL\|, 250 uA range, under the same conditions (model) |
| inl_hi | tick_steer | post-trim \|INL\|, 1 mA range, under the same conditions (model) |
| inl_lo | tick_steer | post-trim \|INL\|, 250 uA range, under the same conditions (model) |
| dnl_lo_fine | tick_steer | post-trim \|DNL\| of 0.25 LSB on the 250 uA range (model) |
| sfdr | tick_steer | SFDR of a 1 MHz full-scale tone at 20 MS/s, 1 mA range, after trim (model) |
| model_agreement | tick_steer | largest DNL difference over the 15 MSB steps, model against transistors with the same trim codes |
| power | tick_steer | both supplies, 1 mA range, 20 MS/s, full-scale 1 MHz sine codes (transistors) |
| logic_bench | tick_steer | failed checks of the self-checking trim-logic bench |
| logic_reset | tick_steer | outputs still unknown after reset |
| flow_setup_slack | tick_steer | worst setup slack of the routed logic, slow and fast corners, 5% derate |
| flow_hold_slack | tick_steer | worst hold slack of the routed logic, slow and fast corners, 5% derate |
| flow_route | tick_steer | violations left by the detailed router |
| wake_range | tick_steer | from a RANGE change into 250 uA to IOUTP + IOUTN within 0.5 LSB of its final full scale, code 0, every trim code at 8 (transistors) |
| nodvdd_avdd | tick_steer | largest AVDD current with DVDD at 0, from 80 to 100 us into each 100 us run (transistors) |
| nodvdd_ioutp | tick_steer | largest current into IOUTP over the same window, 500 ohm load (transistors) |
| nodvdd_ioutn | tick_steer | largest current into IOUTN over the same window, 500 ohm load (transistors) |
| nodvdd_load | tick_steer | largest current into any of the four trim sense loads over the same window (transistors) |
| trim_step | tick_steer | largest error of a trim element against its weight of 0.25, 0.5, 1 or 2 LSB at 27 C and 3.3 V, both ranges, in LSB of the measured b0 to b3 and spare (transistors) |
| full_scale_hi_samples | tick_steer | full-scale current on the 1 mA range, code 1023 into 500 ohm, every trim code at 8, at the corner's supply and temperature, worst of 16 mismatch samples (transistor currents read by the model bench) |
| full_scale_lo_samples | tick_steer | full-scale current on the 250 uA range, as full_scale_hi_samples (transistor currents read by the model bench) |
| msb_settle_hi | ts_array | MSB m8 steered to OUTP at code 448, 1 mA range: from the half step of the output current, ahead of the load pole, to its last exit from 0.5 LSB of its final value (extracted array, trim codes at 8) |

## Plots

![Ramp and step errors](datasheet_ramp.png)

Output currents over the ramp bench's run (left), with the release of RST_N, the wake-up and the ramp, and the error of each step of 16 codes (right), from the run of commit 7391e2a, the ramp bench at typ.

![Settling on both ranges](datasheet_settling.png)

Error of each output from its final value after the midscale carry step, in LSB, with the 0.5 LSB band shaded, from the run of commit 7391e2a, the settle bench at typ, slow, fast.

![Post-trim DNL and INL of the model](datasheet_dnl_inl.png)

Post-trim DNL and INL of the model, for each run the curve of the hold condition and sense-error sign with the worst DNL, from the run of commit 7391e2a, the model bench, every one of its 48 runs.

![Spectrum of the 1 MHz tone](datasheet_spectrum.png)

Static spectrum of a coherent full-scale tone (205 cycles in 4,096 samples at 20 MS/s, 1 mA range) through the model's held transfer curve, from the run of commit 7391e2a, the model bench at typ sample 10, the run with the least SFDR, with the codes of its +1 mV trim held at 2.7 V and 125 C.

![ts_array placement](ts_array_layout.png)

Placement of ts_array as `make layout` draws it from layout/ts_array.py. In the same run DRC passed (no violation), LVS passed (22 devices and 24 ports match) and the extraction passed (5157 fF and 0 resistors of wiring in build/signoff/ts_array/netlists/ts_array.spice).

## Pending

What the project has not met or not built yet stands in signoff/pending. The list at the time of
writing:

| Item | Reason |
|---|---|
| bench_cpu_budget | a sense sample takes 3.4 CPU minutes at typ and 4.3 at slow with at most two runs beside it (commit 63add00), and 3.6 to 4.0 and 4.3 to 4.6 minutes in run R, against the 3 minutes of the plan's ledger; KLU for the transient and a shorter second search saved what the pacing that follows the latch costs, and each decision period still takes about 72 time points at trtol 10 (design notes, every attempt recorded) |
| array_empty_places | each quadrant of the drawn array leaves one unit place empty at its outer edge, since a dummy there would share a gate contact with an active unit and need devices added to the schematic |
| sense_unseen_seed | on the final netlist (commit 1098b38, outside CI) 71 of the 72 runs of seeds 101 (16 samples) and 202 (8 samples) at typ, slow and fast gave a figure; seed 101 fast sample 7 stopped with 'timestep too small' at 18.24 us, 0.4 ns after the start of a CMPCLK rise, and ran through with the transient on the sparse solver instead of KLU (err_mv 0.00609), which was not taken into the deck in this round (design notes) |
| model_bench_cpu | a model run takes 34 to 43 s of ngspice analysis in run R, and 46.6 to 65.9 CPU seconds in all with the netlist reading and Icarus (commit d7a5cc3, two runs beside each other), against the plan's 40; the two whole-DAC runs spend most of it reading the netlist and in the nodeset phase of each of their two analyses (design notes) |
| stretch_dnl_lo_fine | the stretch row dnl_lo_fine (0.25 LSB) is missed at every corner: worst of 16 samples 0.320 (typ), 0.321 (slow), 0.334 (fast) LSB in runs Q and R |
