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

{{wakeup}}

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

Power at the {{power_corner}} corner on the 1 mA range at 20 MS/s, with the codes of a 1 MHz
full-scale sine, over one period of the sine.

{{power}}

The logic's figure comes from OpenSTA with the kit's typical Liberty and the toggle counts of a
gate-level run of the same codes. OpenSTA adds an input pin's internal-power group that has no `when`
condition on top of the pin's conditional groups, which charges every flip-flop's clock pin about
2.5 times what it draws. The figure is therefore taken on a copy of the Liberty in which such a group
applies only to the states that the conditional groups leave out. Over 200 ns of the same codes the
netlist as kit-cell transistors drew 0.166 mW against 0.181 mW from the corrected tables, so the
figure is about 9 % high. It leaves out the clock tree that place and route adds, about 0.03 mW for
the 1.1 pF of flip-flop clock pins at 20 MHz and 1.2 V (C V^2 f, not simulated).

## Results

{{run}}

{{verdicts}}

The corners of the specification:

{{corners}}

Each table gives every row at every corner. A row with mismatch samples gives the least and greatest
figure over its samples at each corner, and a row swept over a condition (such as temperature) has a
line for each value. A blank cell is a corner at which the row does not run. Status is the sign-off's
verdict on the row over every corner. Stretch rows gate nothing. From is the source that the row's
definition names, or the bench that prints it where the definition names none. Netlist is what the
sign-off records for the figure, with the cells that the run took from a layout. The model rows judge
the real-number model of the analog part, whose parameters come from transistor runs at the same
corner and sample.

{{results}}

These rows run at fewer corners than the specification's three:

{{fewer_corners}}

### What each row measures

{{definitions}}

## Plots

{{figure_ramp}}

{{figure_settling}}

{{figure_dnl_inl}}

{{figure_spectrum}}

{{figure_layout}}

## Pending

What the project has not met or not built yet stands in signoff/pending. The list at the time of
writing:

{{pending}}
