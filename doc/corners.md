# Crossed corners

The locked corners pair slow process with 2.7 V and -40 C and fast process with 3.6 V and 125 C, and
move the passives with the transistors. The crossings below were run once, outside CI, with the
configuration tests/cases/crossed_corners.toml, which adds these corners to the sign-off
configuration (`signoff sim tests/cases/crossed_corners.toml BENCH --corner NAME`). Each block's
shortest bench was run: fs for the bias, array, cells, drivers and trim DACs at DC, settle for the
drivers and cells in motion, wakeup for the bias after a range change, and sense (no mismatch) for
the sense loads, preamp and latch.

| Corner | Process | AVDD | DVDD | Temp | Passives |
|---|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | 1.08 V | -40 C | wcs |
| slow_hot_low | ss | 2.7 V | 1.08 V | 125 C | wcs |
| fast_hot_low | ff | 2.7 V | 1.08 V | 125 C | bcs |
| fast_passives_slow | ff | 3.6 V | 1.32 V | 125 C | wcs |
| slow_passives_fast | ss | 2.7 V | 1.08 V | -40 C | bcs |

DVDD sits at its low end wherever the level shifters are weakest against AVDD.

| Corner | ifs_hi_ma | ifs_lo_ma | t_hi_ns | t_lo_ns | t_wake_range_us | err_mv | noise_mv |
|---|---|---|---|---|---|---|---|
| slow_cold_high | 1.0031 | 0.25078 | 8.73 | 10.58 | 2.49 (see below) | 0.0101 | 0.178 |
| slow_hot_low | 1.0033 | 0.25092 | 9.25 | 13.39 | 3.34 | 0.0011 | 0.170 |
| fast_hot_low | 1.0043 | 0.25102 | 8.50 | 12.56 | 3.48 | 0.0225 | 0.138 |
| fast_passives_slow | 1.0042 | 0.25110 | 8.19 | 12.06 | 3.48 | 0.0124 | 0.153 |
| slow_passives_fast | 1.0028 | 0.25072 | 6.64 | 10.14 | 2.49 (see below) | 0.0429 | 0.136 |

Every block worked at every crossing, and every figure that has a row holds its limit (full scale
within 3 %, settling within 40 and 150 ns, sense error within 1 mV). No search clipped. The runs of
slow_cold_high and slow_hot_low used the schematic array with estimated wire loads; the others used
the extracted array with merged fingers, which the benches carried for a while (see the design
notes). At typ the two gave the same full scale on the 1 mA range to within 0.01 uA and settling
within 0.02 ns.

The wakeup bench first stopped at slow_cold_high with 'timestep too small' at the range change, on
its 10 ns step and the schematic array (the same deck with a 2.5 ns step read 2.43 us, in 7.6 CPU
minutes). At slow_passives_fast, on the extracted array with its drain coupling kept, it crawled on
tiny steps and was stopped after 20 CPU minutes, as the benches with the logic did at the locked
corners on that netlist (see the design notes). On the netlist that the benches now run, the
extracted array with the drain coupling lumped to ground, the same bench at its 10 ns step read
2.488 us at slow_cold_high and 2.488 us at slow_passives_fast, in 151 and 140 CPU seconds (commit
5136e96, `signoff sim tests/cases/crossed_corners.toml wakeup --corner
slow_cold_high,slow_passives_fast`). Why the schematic array stopped at slow_cold_high was not found.

The sense figures above come from the sense deck of that time. The deck has since changed (the
bisection runs in the circuit, every operating point starts from nodesets chosen by AVDD alone,
reltol 1e-3, trtol 10; see the design notes), and it was not rerun at these crossings. At a crossing
its nodesets come from the locked corner of the same AVDD, a guess made at another process and
temperature.
