#!/usr/bin/env python3
"""Writes the digital stimulus of the benches (d_source vector files) and their sampling schedules."""

import argparse
import math
import os

PERIOD = 50e-9          # 20 MHz sample clock
OUTPUT_LATENCY = 1      # rising edges from the edge that samples DIN to the one that switches P/N/D
REG_WAIT = 8

# input vector of ts_logic_cosim, bit by bit
INPUTS = (["CLK", "RST_N"] + [f"DIN{i}" for i in range(10)] + ["RANGE", "REG_WE", "REG_BANK"]
          + [f"REG_ADDR{i}" for i in range(5)] + [f"REG_WDATA{i}" for i in range(4)]
          + [f"REG_WAIT{i}" for i in range(4)] + ["TRIM_START"])


class Program:
    """Cycle-by-cycle input settings. Inputs change at the falling clock edge, half a period
    ahead of the rising edge that samples them."""

    def __init__(self):
        self.state = {name: 0 for name in INPUTS}
        self.set_word("REG_WAIT", REG_WAIT, 4)
        self.cycles = []            # (start time, inputs)
        self.time = 0.0

    def set_word(self, name, value, width):
        for bit in range(width):
            self.state[f"{name}{bit}"] = (value >> bit) & 1

    def apply(self, changes):
        for name, value in changes.items():
            if name in ("DIN", "REG_ADDR", "REG_WDATA", "REG_WAIT"):
                self.set_word(name, value, {"DIN": 10, "REG_ADDR": 5}.get(name, 4))
            else:
                self.state[name] = value

    def cycle(self, count=1, **changes):
        """Hold the inputs for count cycles; returns the time of the first sampling edge."""
        self.apply(changes)
        first = self.time + PERIOD / 2
        for _ in range(count):
            self.cycles.append((self.time, dict(self.state)))
            self.time += PERIOD
        return first

    def output_sample(self, edge):
        """Instant to read the output of the code sampled at edge: late in its output period."""
        return edge + OUTPUT_LATENCY * PERIOD + 0.9 * PERIOD

    def write(self, path):
        def line(time, state, clock):
            return f"{time:.4e} " + " ".join(
                f"{clock}s" if name == "CLK" else f"{state[name]}s" for name in INPUTS) + "\n"

        with open(path, "w") as handle:
            handle.write("* written by scripts/stimulus.py; columns: time " + " ".join(INPUTS) + "\n")
            for start, state in self.cycles:
                handle.write(line(start, state, 0))
                handle.write(line(start + PERIOD / 2, state, 1))
            handle.write(line(self.time, self.cycles[-1][1], 0))

    @property
    def duration(self):
        return self.time


def reset(program, range_select=0, hold=0):
    """RST_N low for hold cycles, then high for the four cycles that the reset synchroniser needs
    at least; returns the time of the release. With hold=0 RST_N stays high, so the bias is up from
    the operating point on, and the synchroniser, which powers up cleared in the model, holds the
    logic in reset for its first two edges."""
    if hold:
        program.cycle(hold, RST_N=0, RANGE=range_select, DIN=0)
    release = program.time
    program.cycle(4, RST_N=1, RANGE=range_select, DIN=0)
    return release


RAMP_HOLD = 10          # cycles of RST_N low ahead of the ramp
RAMP_WAKE = 200         # cycles from the release to the first ramp code


def ramp():
    """The bias powers up at the release of RST_N, and the ramp starts once it has settled. The
    logic's reset has every trim code at 8 already, so the ramp's first edges leave the trim DACs
    alone."""
    program = Program()
    release = reset(program, hold=RAMP_HOLD)
    program.cycle(RAMP_WAKE - 4, DIN=0)
    schedule = [(release, 0, "release"), (program.time, 0, "start")]
    for code in range(0, 1024, 16):
        schedule.append((program.output_sample(program.cycle(1, DIN=code)), code, "ramp"))
    program.cycle(1, DIN=0)
    schedule.append((program.output_sample(program.cycle(1, DIN=0)), 0, "zero"))
    for code in (1, 2, 4, 8):
        schedule.append((program.output_sample(program.cycle(1, DIN=code)), code, "bit"))
    program.cycle(OUTPUT_LATENCY + 1, DIN=0)
    return program, schedule


WAKE_SETTLE = 60        # cycles on the 1 mA range before the change
WAKE_AFTER = 180        # cycles on the 250 uA range


def wakeup():
    """Code 0 on the 1 mA range, then RANGE into 250 uA. The logic passes the pin to the analog
    range select on the next CLK edge, and the wake-up counts from the pin. RST_N is low for the first
    cycle only: the logic then loads its reset state at once, since the trim codes jumping from 0 to
    8 on the first clock edge stopped the transient with 'timestep too small'. The bias recovers
    from that short power-down well before the change."""
    program = Program()
    reset(program, hold=1)
    program.cycle(WAKE_SETTLE - 5, DIN=0)
    change = program.time
    program.cycle(WAKE_AFTER, RANGE=1, DIN=0)
    return program, [(change, 0, "range")]


def power():
    """One period of a full-scale 1 MHz sine at 20 MS/s after the reset edges; the schedule marks
    the window that the power is averaged over."""
    program = Program()
    reset(program)
    program.cycle(2, DIN=512)
    samples = int(round(1 / (1e6 * PERIOD)))
    start = None
    for index in range(samples):
        code = int(round(511.5 + 511.5 * math.sin(2 * math.pi * index / samples)))
        edge = program.cycle(1, DIN=code)
        start = edge if start is None else start
    program.cycle(2, DIN=512)
    return program, [(start, 512, "from"), (start + samples * PERIOD, 512, "to")]


TRIM_SOURCES = 17
SEARCH_BITS = 5
CARRY_CODES = [16, 32] + [64 * j for j in range(1, 16)]
TRIM_WAKE = 40          # cycles for VBP to recover from the first load of the trim codes


def trim(range_select, wait):
    """A whole trim of one bank, then the bank read back through the register port, then
    conversion of the codes on both sides of each trimmed source's carry."""
    program = Program()
    program.set_word("REG_WAIT", wait, 4)
    reset(program, range_select)
    program.cycle(TRIM_WAKE, DIN=0)
    program.cycle(1, TRIM_START=1)
    decisions = TRIM_SOURCES * 2 * SEARCH_BITS
    program.cycle(decisions * (wait + 2) + 12, TRIM_START=0)
    schedule = []
    for address in range(TRIM_SOURCES):
        edge = program.cycle(1, REG_ADDR=address, REG_BANK=range_select)
        schedule.append((edge + 0.4 * PERIOD, address, "register"))
    program.cycle(1, REG_ADDR=0, REG_BANK=0)
    hold = 2
    for code in [0, 1023] + [value for carry in CARRY_CODES for value in (carry - 1, carry)]:
        edge = program.cycle(hold, DIN=code)
        schedule.append((edge + (OUTPUT_LATENCY + hold - 1) * PERIOD + 0.9 * PERIOD, code, "conversion"))
    program.cycle(OUTPUT_LATENCY + 1, DIN=0)
    return program, schedule


BENCHES = {"ramp": ramp, "wakeup": wakeup, "power": power,
           "trim_hi": lambda: trim(0, 2), "trim_lo": lambda: trim(1, 4)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)
    for name, build in BENCHES.items():
        program, schedule = build()
        program.write(os.path.join(args.folder, f"{name}.vec"))
        with open(os.path.join(args.folder, f"{name}_schedule.txt"), "w") as handle:
            handle.write(f"# written by scripts/stimulus.py; {program.duration:.4e} s of stimulus\n")
            for time, code, tag in schedule:
                handle.write(f"{time:.4e} {code} {tag}\n")


if __name__ == "__main__":
    main()
