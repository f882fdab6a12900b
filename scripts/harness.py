#!/usr/bin/env python3
"""Writes benches/ts_harness.inc: ts_dac behind kit buffers, driven by ts_logic in d_cosim
(ts_harness) or by static sources at a code (ts_static)."""

import sys

INPUTS = (["CLK", "RST_N"] + [f"DIN{i}" for i in range(10)] + ["RANGE", "REG_WE", "REG_BANK"]
          + [f"REG_ADDR{i}" for i in range(5)] + [f"REG_WDATA{i}" for i in range(4)]
          + [f"REG_WAIT{i}" for i in range(4)] + ["TRIM_START"])
CONTROLS = ([f"P{i}" for i in range(23)] + [f"N{i}" for i in range(23)] + [f"D{i}" for i in range(23)]
            + [f"C{i}" for i in range(68)] + ["CMPCLK", "TRIM", "PD"])
STATUS = [f"RDATA{i}" for i in range(4)] + ["TRIM_BUSY", "TRIM_DONE", "FLAG0", "FLAG1"]
ANALOG = ["AVDD", "DVDD", "VSS", "IREF", "IOUTP", "IOUTN"]


def wrap(words, indent="+ ", width=100):
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent.rstrip()
        line += " " + word
    lines.append(line)
    return lines


def steering(index, code):
    """Levels of P, N and D of source index for a code, as ngspice expressions of the parameter."""
    binary = {0: 1, 1: 2, 2: 4, 3: 8, 5: 16, 6: 32}
    if index in binary:
        bit = binary[index]
        on = f"(floor({code}/{bit})-2*floor({code}/{2 * bit}))"
    elif 7 <= index < 22:
        on = f"(floor({code}/64) >= {index - 6} ? 1 : 0)"
    else:
        return {"P": "0", "N": "0", "D": "dvdd"}
    return {"P": f"dvdd*{on}", "N": f"dvdd*(1-{on})", "D": "0"}


def static_fixture():
    """ts_static: every control from a bench source through the same kit buffers. The controls
    hold code and step to next at time at, with 100 ps edges; every trim code is at 8."""
    out = ["", "* bench-driven controls through kit buffers, code then next from time at"]
    out.append(".subckt ts_static AVDD DVDD VSS IREF IOUTP IOUTN params: code=1023 next=1023 at=1 range=0")
    for index in range(23):
        now, later = steering(index, "code"), steering(index, "next")
        for side in "PND":
            out.append(f"V_{side}{index} s_{side}{index} VSS pwl(0 {{{now[side]}}} {{at}} {{{now[side]}}}"
                       f" {{at+100p}} {{{later[side]}}})")
    out.append("* static trim codes, one buffer a level")
    out.append("V_CLO s_CLO VSS 0")
    out.append("V_CHI s_CHI VSS {dvdd}")
    out.append("V_RANGE s_RANGE VSS {dvdd*range}")
    for name in ("PD", "TRIM", "CMPCLK"):
        out.append(f"V_{name} s_{name} VSS 0")
    for name in CONTROLS[:69] + ["CLO", "CHI"] + CONTROLS[137:] + ["RANGE"]:
        out.append(f"Xbuf_{name} b_{name} s_{name} DVDD VSS sg13g2_buf_1")
    codes = ["b_CHI" if bit % 4 == 3 else "b_CLO" for bit in range(68)]
    ports = (["AVDD", "DVDD", "VSS", "IREF", "IOUTP", "IOUTN", "b_RANGE", "b_PD", "b_TRIM", "b_CMPCLK",
              "b_CMP"] + [f"b_{name}" for name in CONTROLS[:69]] + codes)
    out += wrap(["Xdac"] + ports + ["ts_dac"])
    out.append(".ends ts_static")
    return out


def main(path):
    out = ["* written by scripts/harness.py; ts_dac driven by ts_logic (d_cosim) or by static sources",
           "* ts_dac is included here, not listed for sign-off, so that its drawn ts_array is simulated",
           ".include $ROOT/spice/ts_dac.spice", ""]
    out += wrap([".subckt ts_harness"] + INPUTS + STATUS + ANALOG)
    out.append("")
    out.append("* logic, built by make into build/")
    out.append('.model ts_logic_model d_cosim simulation="$ROOT/build/ts_logic_cosim.so" delay=0.2n')
    dout = [f"dout{i}" for i in range(149)]
    out += wrap(["Alogic", "["] + INPUTS + ["cmp_d", "]", "["] + dout + ["]", "ts_logic_model"])
    out.append("")
    out.append("* bridges with set edges, one kit buffer per control")
    out.append(".model ts_to_analog dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2}")
    out.append("+ t_rise=100p t_fall=100p input_load=1e-15)")
    out.append(".model ts_to_digital adc_bridge(in_low={dvdd/2} in_high={dvdd/2}")
    out.append("+ rise_delay=10p fall_delay=10p)")
    bridged = [f"a_{name}" for name in CONTROLS]
    out += wrap(["Acontrols", "["] + dout[:len(CONTROLS)] + ["]", "["] + bridged + ["]", "ts_to_analog"])
    out += wrap(["Astatus", "["] + dout[140:148] + ["]", "["] + STATUS + ["]", "ts_to_analog"])
    out.append("Arange [ dout148 ] [ a_RANGE ] ts_to_analog")
    out.append("Acmp [ b_CMP ] [ cmp_d ] ts_to_digital")
    for name in CONTROLS:
        out.append(f"Xbuf_{name} b_{name} a_{name} DVDD VSS sg13g2_buf_1")
    out.append("Xbuf_RANGE b_RANGE a_RANGE DVDD VSS sg13g2_buf_1")
    out.append("")
    out.append("* analog top, its logic supply read apart from the bench buffers")
    out.append("Vdac_dvdd DVDD DVDD_DAC 0")
    ports = (["AVDD", "DVDD_DAC", "VSS", "IREF", "IOUTP", "IOUTN", "b_RANGE", "b_PD", "b_TRIM", "b_CMPCLK",
              "b_CMP"] + [f"b_{name}" for name in CONTROLS[:137]])
    out += wrap(["Xdac"] + ports + ["ts_dac"])
    out.append(".ends ts_harness")
    out += static_fixture()
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches/ts_harness.inc")
