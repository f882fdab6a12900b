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
Every bench now runs with rshunt = 1e12 (1 pA at 1 V from each node), which lets gmin stepping
converge in about 40 s. The root cause is still open.

## Small tstep slowed the transient four times
ngspice caps its internal step at tstep. A check with tstep = 0.05 ns took 245 s for 150 ns, with
0.5 ns it took 65 s with the same settling figure. The benches give tstep = 0.5 ns or more.

## Bias wake-up after power-down
The logic first asserted PD for as long as the reset synchroniser held the logic in reset. PD pulls
VBP to AVDD, and VBP carries the gates of about 1,300 U (near 47 pF), which the 40 uA diode takes
microseconds to pull back, so the first ramp codes were several LSB off. PD now follows RST_N
directly, and the benches keep RST_N high, so the bias is up at the operating point. The wake-up
time after RST_N is released is not characterised yet.

## Every source without a path at the operating point
The d_cosim library gives 0 on every output at the operating point, so no switch of any source was
on there. When the first clock edges turned them on, the change in channel charge of every U kicked
VBP by up to 40 % of full scale, and VBP recovered with a time constant of about 0.55 us on the
1 mA range and 1.1 us on the 250 uA range (C of the U gates over gm of the 41 U diode). Settling read
589 ns, all of it this tail. ts_driver now sends a source to DUMP whenever neither P nor N is asked
for, so a source always has a path, whatever its controls, also on silicon before the logic's first
clock edge.

## The ramp still starts on a drifting bias
With every source given a path at the operating point, the sum of IOUTP and IOUTN still falls from
1010 uA to 1003.5 uA over the first microsecond of the ramp, and step_err_lsb reads 0.65 LSB at the
typical corner against 0.29 LSB in an earlier run that waited 2.5 us with the clock stopped before
the ramp. Sending idle sources to IOUTN instead of DUMP gave the same 0.649 LSB, so the cause is not
the steering at the operating point. The cause is still open; ramp_typ stays in signoff/pending.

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
