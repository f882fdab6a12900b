"""Write the mapped ts_logic netlist as a SPICE subcircuit of sg13g2 standard cells."""

import json
import sys

# Same order as the d_cosim vectors, bit 0 of a bus first, then DVDD and VSS.
# Bit k of bus X is the node X_k.
PORT_ORDER = [
    ("CLK", 1), ("RST_N", 1), ("DIN", 10), ("RANGE", 1), ("REG_WE", 1), ("REG_BANK", 1),
    ("REG_ADDR", 5), ("REG_WDATA", 4), ("REG_WAIT", 4), ("TRIM_START", 1), ("CMP", 1),
    ("P", 23), ("N", 23), ("D", 23), ("CODE", 68), ("CMPCLK", 1), ("TRIM", 1), ("PD", 1),
    ("REG_RDATA", 4), ("TRIM_BUSY", 1), ("TRIM_DONE", 1), ("REG_FLAGS", 2), ("RANGE_SEL", 1),
]
POWER = {"VDD": "DVDD", "VSS": "VSS"}


def read_cell_pins(path):
    """Pin order of every .subckt in the kit's cell netlist, continuation lines included."""
    pins = {}
    current = None
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.lower().startswith(".subckt"):
                words = line.split()
                current = words[1]
                pins[current] = words[2:]
            elif line.startswith("+") and current is not None:
                pins[current] += line[1:].split()
            else:
                current = None
    return pins


def port_names(module):
    names = {}
    order = []
    for name, width in PORT_ORDER:
        port = module["ports"].get(name)
        if port is None or len(port["bits"]) != width:
            raise SystemExit(f"port {name} missing or not {width} bits wide")
        for k, bit in enumerate(port["bits"]):
            node = name if width == 1 else f"{name}_{k}"
            if not isinstance(bit, int):
                raise SystemExit(f"port {node} is tied to a constant")
            if bit in names:
                raise SystemExit(f"ports {names[bit]} and {node} share one net")
            names[bit] = node
            order.append(node)
    if len(module["ports"]) != len(PORT_ORDER):
        raise SystemExit("the netlist has ports that the subcircuit does not list")
    return names, order


def main(json_path, cells_path, spice_path):
    with open(json_path) as handle:
        module = json.load(handle)["modules"]["ts_logic"]
    cell_pins = read_cell_pins(cells_path)
    names, order = port_names(module)

    lines = ["* ts_logic_cells: ts_logic mapped to sg13g2 standard cells",
             ".subckt ts_logic_cells"]
    for start in range(0, len(order), 12):
        lines.append("+ " + " ".join(order[start:start + 12]))
    lines.append("+ DVDD VSS")

    dangling = 0
    counts = {}
    for index, cell in enumerate(sorted(module["cells"].values(), key=lambda c: json.dumps(c, sort_keys=True))):
        kind = cell["type"]
        if kind not in cell_pins:
            raise SystemExit(f"cell {kind} has no SPICE subcircuit in the kit")
        counts[kind] = counts.get(kind, 0) + 1
        nodes = []
        for pin in cell_pins[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                dangling += 1
                nodes.append(f"open_{dangling}")
                continue
            bit = bits[0]
            if not isinstance(bit, int):
                raise SystemExit(f"pin {pin} of a {kind} is tied to {bit}, not to a tie cell")
            nodes.append(names.get(bit, f"n{bit}"))
        lines.append(f"X{index} " + " ".join(nodes) + f" {kind}")
    lines.append(".ends ts_logic_cells")

    with open(spice_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{sum(counts.values())} cells in {spice_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: cells_to_spice.py NETLIST.json CELLS.spice OUT.spice")
    main(*sys.argv[1:])
