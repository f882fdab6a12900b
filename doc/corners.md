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

## The skewed MOS corners

The locked corners move the nFETs and pFETs together, so a level shifter's pull-down is never
weakened against its pull-up there. The kit's sf corner (slow nFET, fast pFET) does that, with DVDD
at its 1.08 V minimum, and fs is its mirror. Both were added to tests/cases/crossed_corners.toml at
-40 and 125 C and AVDD 3.6 and 2.7 V, with typical passives:

| Corner | Process | AVDD | DVDD | Temp |
|---|---|---|---|---|
| sf_cold_high | sf | 3.6 V | 1.08 V | -40 C |
| sf_hot_high | sf | 3.6 V | 1.08 V | 125 C |
| sf_cold_low | sf | 2.7 V | 1.08 V | -40 C |
| sf_hot_low | sf | 2.7 V | 1.08 V | 125 C |
| fs_cold_high | fs | 3.6 V | 1.08 V | -40 C |
| fs_hot_high | fs | 3.6 V | 1.08 V | 125 C |
| fs_cold_low | fs | 2.7 V | 1.08 V | -40 C |
| fs_hot_low | fs | 2.7 V | 1.08 V | 125 C |

Each shifter that a bench drives has to flip for its figure to come out right: every P, N and D
shifter for full scale at code 1023 (IOUTN then carries only leakage) and for the settling step, the
range shifter for the 250 uA full scale and the wake-up, the trim, load-select and preamp-enable
shifters for the sense bench, and the power-down shifter for all of them. Every shifter flipped at
every corner, and every figure that has a row holds its limit, so no shifter was resized.

| Corner | ifs_hi_ma | ifs_lo_ma | IOUTN at 1023, 1 mA | t_hi_ns | t_lo_ns | t_wake_range_us | err_mv | noise_mv | AVDD without DVDD | IOUTP without DVDD |
|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_high | 1.0032 | 0.25081 | 0.0109 nA | 8.05 | 9.67 | 2.54 | 0.0109 | 0.160 | 0.00063 uA | 0.0012 uA |
| sf_hot_high | 1.0041 | 0.25095 | 0.678 nA | 10.59 | 12.76 | 3.48 | 0.0122 | 0.154 | 0.02 uA | 0.01 uA |
| sf_cold_low | 1.0031 | 0.25079 | 0.000997 nA | 6.28 | 9.37 | 2.55 | 0.0136 | 0.158 | 0.00051 uA | 0.0011 uA |
| sf_hot_low | 1.0038 | 0.25096 | 0.447 nA | 8.90 | 12.79 | 3.49 | 0.0098 | 0.153 | 0.013 uA | 0.0065 uA |
| fs_cold_high | 1.0035 | 0.25087 | 0.000169 nA | 6.50 | 9.14 | 2.52 | 0.0138 | 0.157 | 0.00064 uA | 0.0011 uA |
| fs_hot_high | 1.0043 | 0.25100 | 0.412 nA | 9.00 | 12.48 | 3.45 | 0.0041 | 0.155 | 0.034 uA | 0.0064 uA |
| fs_cold_low | 1.0033 | 0.25085 | 2.79e-05 nA | 6.48 | 9.48 | 2.52 | 0.0113 | 0.155 | 0.00063 uA | 0.0012 uA |
| fs_hot_low | 1.0039 | 0.25101 | 0.362 nA | 8.68 | 12.92 | 3.47 | 0.0059 | 0.154 | 0.024 uA | 0.0051 uA |

The runs, outside CI:
- fs, settle and wakeup: `signoff sim tests/cases/crossed_corners.toml fs settle wakeup --corner
  sf_cold_high,sf_hot_high,sf_cold_low,sf_hot_low,fs_cold_high,fs_hot_high,fs_cold_low,fs_hot_low -j 2`
  on commit 2a46ace, which has the final bias (the power-down defaults and the larger mirror) but
  not yet the preamp's enable default, which these benches do not reach (2,762 CPU s in all).
- nodvdd, the bench of the defined state without DVDD, worst of its three scenarios: the same
  command with `nodvdd` on commit eedd1db (1,418 CPU s).
- sense, with no mismatch: `signoff sim tests/cases/crossed_corners.toml sense --corner ... --samples 0
  -j 3` on commit 1098b38, the final sense deck (each run 278 to 559 s of analysis beside seven
  other runs). No search clipped.
