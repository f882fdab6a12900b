# ts_array layout: unit current-source fingers in a common-centroid array
import os
import struct
import zlib
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "ts_array.gds")
PNG = os.path.join(ROOT, "doc", "ts_array_layout.png")

LSBS = ["DB0", "DB1", "DB2", "DB3", "DSP"]
MSBS = ["DM%d" % k for k in range(1, 16)]
DRAINS = LSBS + ["DB4", "DB5"] + MSBS
UNITS = {"DB0": 1, "DB1": 2, "DB2": 4, "DB3": 8, "DSP": 1, "DB4": 12, "DB5": 28}
UNITS.update({net: 60 for net in MSBS})
EMPTY = "empty"

# geometry in um, device origin at the lower left corner of its Activ
PITCH_X = 11.6
ACTIVE_W = 10.68
ACTIVE_H = 1.2
ROW_UP = 2.5      # normal row to mirrored row, across the shared AVDD rail
ROW_DOWN = 2.6    # mirrored row to normal row, across the shared VBP rail
VBP_GAP = 0.7     # Activ edge to VBP rail centre
AVDD_GAP = 0.65   # Activ edge to AVDD rail centre
HALF_COLS = 8     # columns of a quadrant
HALF_ROWS = 30    # rows of a quadrant
RING = 1
TRACK_PITCH = 0.5
TRACK_W = 0.29
VIA = 0.19

L = {name: pya.LayerInfo(*spec) for name, spec in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Via1": (19, 0), "Via2": (29, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2)}.items()}


# placement
def quadrant_map():
    """Source of each (column, row) of the upper right quadrant, counted outward from the centre."""
    spot = {}
    for column, row in [(0, 0), (1, 0), (0, 1), (1, 1)]:
        spot[(column, row)] = "LSB"
    # A quadrant holds 239 units in 240 places. The spare place is left empty at the outer edge,
    # because a dummy there would share its gate with an active unit and LVS keeps a gate on VBP.
    spot[(1, HALF_ROWS - 1)] = EMPTY
    trims = ["DB4"] * 3 + ["DB5"] * 7
    for row in range(2, 7):
        for column in (0, 1):
            spot[(column, row)] = trims.pop(0)
    # three MSB quarters two columns wide beside the centre line, then half columns
    free = [(c, r) for r in range(HALF_ROWS) for c in (0, 1) if (c, r) not in spot]
    free += [(c, r) for c in range(2, HALF_COLS) for r in range(HALF_ROWS)]
    quarters = [free[15 * k:15 * (k + 1)] for k in range(15)]
    assert len(free) == 225

    # Alternate inner and outer quarters along the thermometer code so that a gradient
    # symmetric about the centre does not build up in the running sum of the MSBs.
    def spread(quarter):
        return sum(((c + 0.5) * PITCH_X) ** 2 + ((r + 0.5) * (ROW_UP + ROW_DOWN) / 2) ** 2
                   for c, r in quarter)
    ranked = sorted(range(15), key=lambda k: spread(quarters[k]))
    order = []
    while ranked:
        order.append(ranked.pop(0))
        if ranked:
            order.append(ranked.pop())
    for msb, k in zip(MSBS, order):
        for position in quarters[k]:
            spot[position] = msb
    return spot


def placement():
    """Source of every array position, columns and rows counted from -N to N-1 about the centre."""
    quadrant = quadrant_map()
    cluster = {(0, 0): "DB1", (-1, -1): "DB1", (-1, 0): "DB0", (0, -1): "DSP"}
    grid = {}
    for column in range(-HALF_COLS - RING, HALF_COLS + RING):
        for row in range(-HALF_ROWS - RING, HALF_ROWS + RING):
            c = column if column >= 0 else -1 - column
            r = row if row >= 0 else -1 - row
            if c >= HALF_COLS or r >= HALF_ROWS:
                grid[(column, row)] = "ring"
            elif quadrant[(c, r)] == "LSB":
                corner = c == 1 and r == 1
                grid[(column, row)] = cluster.get((column, row), "DB2" if corner else "DB3")
            else:
                grid[(column, row)] = quadrant[(c, r)]
    return grid


def row_origin(row):
    """Bottom of the row's Activ, and whether the row is mirrored (VBP rail above it)."""
    first = -HALF_ROWS - RING
    y = 0.0
    for r in range(first, row):
        y += ROW_UP if (r - first) % 2 == 0 else ROW_DOWN
    return y, (row - first) % 2 == 1


def column_origin(column):
    return column * PITCH_X + (PITCH_X - ACTIVE_W) / 2


# drawing helpers
def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(L[layer])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def pin(cell, layer, name, x1, y1, x2, y2):
    box(cell, layer, x1, y1, x2, y2)
    box(cell, layer + ".pin", x1, y1, x2, y2)
    cell.shapes(cell.layout().layer(L[layer + ".pin"])).insert(
        pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def draw(grid):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("ts_array")
    unit = layout.create_cell("pmosHV", "SG13_dev", {"w": "1.2u", "l": "10u", "ng": "1"})
    columns = sorted({c for c, _ in grid})
    rows = sorted({r for _, r in grid})
    x_left = column_origin(columns[0])
    x_right = column_origin(columns[-1]) + ACTIVE_W
    inner_left = column_origin(columns[RING]) + 0.4
    inner_right = column_origin(columns[-1 - RING]) + 10.28

    # column tracks, one for each drain net in the column
    tracks = {}
    for column in columns:
        nets = sorted({grid[(column, r)] for r in rows} - {"ring", EMPTY}, key=DRAINS.index)
        assert len(nets) <= 19, column
        for k, net in enumerate(nets):
            tracks[(column, net)] = column_origin(column) + 0.6 + k * TRACK_PITCH
    track_top = {}

    vbp_rails, avdd_rails = [], []
    for row in rows:
        y, mirrored = row_origin(row)
        vbp = y + ACTIVE_H + VBP_GAP if mirrored else y - VBP_GAP
        avdd = y - AVDD_GAP if mirrored else y + ACTIVE_H + AVDD_GAP
        edge_vbp = y + ACTIVE_H + 0.18 if mirrored else y - 0.18
        edge_avdd = y + ACTIVE_H if mirrored else y
        vbp_rails.append(vbp)
        avdd_rails.append(avdd)
        box(top, "pSD", x_left - 0.18, y - 0.4, x_right + 0.18, y + ACTIVE_H + 0.4)
        for column in columns:
            x = column_origin(column)
            net = grid[(column, row)]
            if net == EMPTY:
                continue
            if mirrored:
                trans = pya.DTrans(pya.DTrans.M0, pya.DVector(x, y + ACTIVE_H))
            else:
                trans = pya.DTrans(pya.DVector(x, y))
            top.insert(pya.DCellInstArray(unit.cell_index(), trans))
            # gate poly out to the VBP rail, contacts on the rail line
            beyond = 0.25 if vbp > edge_vbp else -0.25
            box(top, "GatPoly", x + 0.34, edge_vbp, x + 10.34, vbp + beyond)
            for k in range(10):
                box(top, "Cont", x + 0.84 + k, vbp - 0.08, x + 1.0 + k, vbp + 0.08)
            # source up to the AVDD rail
            box(top, "Metal1", x + 0.07, edge_avdd, x + 0.23, avdd)
            if net == "ring":
                # The ring's drains and gates go to AVDD, the gates through their own rail piece.
                box(top, "Metal1", x + 10.45, edge_avdd, x + 10.61, avdd)
                box(top, "Metal1", x + 0.4, vbp - 0.25, x + 10.28, vbp + 0.25)
                box(top, "Metal1", x + 0.07, vbp, x + 0.6, edge_avdd)
                continue
            # drain stub to the net's column track
            middle = y + ACTIVE_H / 2
            tx = tracks[(column, net)]
            box(top, "Metal1", x + 10.41, middle - 0.25, x + 10.65, middle + 0.25)
            via(top, "Via1", x + 10.53, middle)
            box(top, "Metal2", tx, middle - 0.145, x + 10.675, middle + 0.145)
            via(top, "Via2", tx + TRACK_W / 2, middle)
            track_top[(column, net)] = max(track_top.get((column, net), middle), middle)

    # VBP rails between active rows, AVDD rails over the n-well ties
    inner_vbp = sorted(set(vbp_rails))[1:-1]
    for rail in inner_vbp:
        box(top, "Metal1", inner_left, rail - 0.25, inner_right, rail + 0.25)
    for rail in sorted(set(avdd_rails)):
        box(top, "Activ", x_left, rail - 0.2, x_right, rail + 0.2)
        x = x_left + 0.3
        while x + 0.16 < x_right - 0.2:
            box(top, "Cont", x, rail - 0.08, x + 0.16, rail + 0.08)
            x += 0.6
        box(top, "Metal1", x_left, rail - 0.4, x_right, rail + 0.4)

    # vertical straps on Metal2 in the gaps between columns
    y_bottom = row_origin(rows[0])[0] - VBP_GAP - 0.25
    y_top = row_origin(rows[-1])[0] + ACTIVE_H + VBP_GAP + 0.25
    def strap(gap, rails, name):
        xc = column_origin(gap) + ACTIVE_W + (PITCH_X - ACTIVE_W) / 2
        low, high = min(rails) - 0.25, max(rails) + 0.25
        box(top, "Metal2", xc - 0.23, low, xc + 0.23, high)
        for rail in rails:
            via(top, "Via1", xc, rail)
        pin(top, "Metal2", name, xc - 0.23, high - 1.0, xc + 0.23, high)
    for gap in (-5, -1, 3):
        strap(gap, inner_vbp, "VBP")
    for gap in (-9, -3, 1, 7):
        strap(gap, sorted(set(avdd_rails)), "AVDD")

    # drain buses under the array and the 22 pins at its bottom edge
    bus_top = y_bottom - 1.5
    bus_y = {net: bus_top - TRACK_PITCH * k for k, net in enumerate(DRAINS)}
    edge = bus_top - TRACK_PITCH * len(DRAINS) - 1.0
    pin_x = {}
    for k, net in enumerate(DRAINS):
        gap = -6 + k // 2
        xc = column_origin(gap) + ACTIVE_W + (PITCH_X - ACTIVE_W) / 2
        pin_x[net] = xc - 0.4 + (k % 2) * 0.8 - TRACK_W / 2
    for net in DRAINS:
        xs = [tx for (column, n), tx in tracks.items() if n == net] + [pin_x[net]]
        yb = bus_y[net]
        box(top, "Metal2", min(xs), yb - 0.145, max(xs) + TRACK_W, yb + 0.145)
        for (column, n), tx in tracks.items():
            if n != net:
                continue
            box(top, "Metal3", tx, yb - 0.145, tx + TRACK_W, track_top[(column, n)] + 0.145)
            via(top, "Via2", tx + TRACK_W / 2, yb)
        via(top, "Via2", pin_x[net] + TRACK_W / 2, yb)
        box(top, "Metal3", pin_x[net], edge, pin_x[net] + TRACK_W, yb + 0.145)
        pin(top, "Metal3", net, pin_x[net], edge, pin_x[net] + TRACK_W, edge + 0.6)

    # One well and one thick-oxide region over the whole array. The well reaches under the drain
    # buses as well, so that their capacitance goes to AVDD and not to an untied substrate.
    box(top, "NWell", x_left - 1.0, edge, x_right + 1.0, y_top + 1.0)
    box(top, "ThickGateOx", x_left - 1.0, y_bottom - 1.0, x_right + 1.0, y_top + 1.0)
    return layout, top


def centroids(grid):
    sums = {}
    for (column, row), net in grid.items():
        if net in ("ring", EMPTY):
            continue
        y, _ = row_origin(row)
        sx, sy, n = sums.get(net, (0.0, 0.0, 0))
        sums[net] = (sx + column_origin(column) + ACTIVE_W / 2, sy + y + ACTIVE_H / 2, n + 1)
    x0 = (column_origin(-1) + ACTIVE_W + column_origin(0)) / 2
    y0 = (row_origin(-1)[0] + ACTIVE_H + row_origin(0)[0]) / 2
    pitch_y = (ROW_UP + ROW_DOWN) / 2
    print("source  units  centroid x, y (finger pitches from the array centre)")
    for net in DRAINS:
        sx, sy, n = sums[net]
        assert n == UNITS[net], (net, n)
        print("%-6s %5d  %+7.3f %+7.3f" % (net, n, (sx / n - x0) / PITCH_X, (sy / n - y0) / pitch_y))


def picture(grid, path):
    """Placement map, one colour for each source."""
    colours = {"ring": 0xc0c0c0, EMPTY: 0x808080, "DB4": 0x000000, "DB5": 0x404040}
    palette = [0xe6194b, 0x3cb44b, 0xffe119, 0x4363d8, 0xf58231, 0x911eb4, 0x46f0f0, 0xf032e6,
               0xbcf60c, 0xfabebe, 0x008080, 0xe6beff, 0x9a6324, 0x800000, 0xaaffc3]
    colours.update(zip(MSBS, palette))
    colours.update({"DB0": 0xffffff, "DB1": 0xffd8b1, "DB2": 0x000075, "DB3": 0x808000, "DSP": 0xff0000})
    view = pya.LayoutView()
    index = view.create_layout(True)
    layout = view.cellview(index).layout()
    top = layout.create_cell("placement")
    for k, net in enumerate(colours):
        layer = layout.layer(100 + k, 0)
        for (column, row), n in grid.items():
            if n == net:
                y, _ = row_origin(row)
                x = column_origin(column)
                top.shapes(layer).insert(pya.DBox(x, y, x + ACTIVE_W, y + ACTIVE_H + 0.9))
        props = pya.LayerPropertiesNode()
        props.source = "%d/0@%d" % (100 + k, index + 1)
        props.fill_color = props.frame_color = colours[net]
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)
    view.select_cell(top.cell_index(), index)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.max_hier()
    view.save_image(path, 640, 560)

    # note the generator in a text chunk after the header
    with open(path, "rb") as handle:
        data = handle.read()
    text = b"Comment\0generated by layout/ts_array.py (make layout), placement of ts_array"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(path, "wb") as handle:
        handle.write(data[:33] + chunk + data[33:])


grid = placement()
centroids(grid)
layout, top = draw(grid)
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print("wrote", GDS)
picture(grid, PNG)
print("wrote", PNG)
