# Bilrot common-mode reference layout

import pathlib

from drawing import (LEDGE, RING, STUB, TAB, Drawing, block_devices, command, draw_planned_row, finish,
                     mim_unit, plan_mos_row, plan_resistor_row, snap, strapped_nets, tap_ring, via1, via2)

SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "spice" / "bilrot_vcm.spice"
CELL = "bilrot_vcm"

PORTS, MOS, RES, UNIT_LENGTH, CAP = block_devices(SCHEMATIC, CELL)


def units(device, count):
    return [device] * count


# Divider units two by two in series. The pairs of each section sit at places 0, 5, 7 (R8), 1, 3, 8 (R9) and
# 2, 4, 6 (R10), so that all three sections share the array's centre.
DIVIDER = ["R8a", "R8b", "R9a", "R9b", "R10a", "R10b", "R9c", "R9d", "R10c", "R10d",
           "R8c", "R8d", "R10e", "R10f", "R8e", "R8f", "R9e", "R9f"]

# Rows from the bottom up, centred on the track channel. An island is (first net, fingers), and "D" is a dummy
# finger on the row's rail, or a resistor unit with both heads on vss. The zero resistor's row holds its units
# in the schematic's order, as many as there are.
ROWS = [
    {"name": "mirror", "type": "n", "rail": "vss", "down": {"vss"},
     "islands": [("vss", ["D"]), ("vss", units("M27", 8)), ("bd", ["M25", "M26", "M26", "M25"]),
                 ("vss", units("M27", 8)), ("vss", ["D"])]},
    {"name": "pair", "type": "p", "rail": "btail", "down": {"btail"},
     "islands": [("btail", ["D"]), ("bo", ["M22", "M23", "M23", "M22"]), ("btail", ["D"])]},
    {"name": "sources", "type": "p", "rail": "vdd", "down": {"vdd"},
     "islands": [("vdd", ["D"]),
                 ("btail", ["M24"] + units("M28", 4) + units("M29", 2) + units("M28", 4) + ["M24"]),
                 ("vdd", ["D"])]},
    {"name": "zero", "res": 1.41, "order": ["D"] + list(RES[1.41]) + ["D"]},
    {"name": "divider", "res": 0.69, "order": ["D"] + DIVIDER + ["D"]},
]

# Capacitors in two columns from the bottom up, each facing the channel between them
CAP_COLUMNS = {"left": ["C5", "C6a", "C6c"], "right": ["C7", "C6b", "C6d"]}

# Tracks of the channel from the left; it runs over the rows, which use no met3
TRACKS = "vref vss vcm zb bo bd btail ibv vcm_fb vdd".split()

# Drawing sizes in um
ISLAND_GAP = 1.0
RING_GAP = 1.0      # from the outermost diffusion to the tap ring
RES_MARGIN = 0.2    # more room inside a resistor ring, for rpm
RAIL = 0.4
RAIL_PITCH = 0.8
RAIL_CLEAR = 0.5    # from a tap ring to the nearest rail
TRACK = 0.4
TRACK_PITCH = 1.0
ROW_GAP = 1.0
RES_GAP = 1.0       # between resistor segments
CAP_GAP = 3.0
TRACK_CLEAR = 2.0   # from a plate's met3 to the nearest track
MET4_SPACE = 0.3


def check_placement():
    """Refuse a placement that does not hold exactly the schematic's devices."""
    fingers, resistors = {}, {}
    for row in ROWS:
        if "res" in row:
            for name in row["order"]:
                if name == "D":
                    continue
                if name not in RES.get(row["res"], {}):
                    raise SystemExit(f"layout: row {row['name']} places {name}, which is no {row['res']} um unit")
                resistors[name] = resistors.get(name, 0) + 1
            continue
        for _, island in row["islands"]:
            for name in island:
                if name == "D":
                    continue
                if name not in MOS:
                    raise SystemExit(f"layout: row {row['name']} places {name}, which is no transistor")
                if MOS[name][7] != row["rail"]:
                    raise SystemExit(f"layout: the bulk of {name} is {MOS[name][7]}, but its ring ties {row['rail']}")
                fingers[name] = fingers.get(name, 0) + 1
    wrong = [f"{name} {fingers.get(name, 0)} of {spec[3]}" for name, spec in MOS.items()
             if fingers.get(name, 0) != spec[3]]
    if wrong:
        raise SystemExit(f"layout: the rows place the wrong number of fingers: {', '.join(wrong)}")
    left_out = sorted({name for group in RES.values() for name in group} - set(resistors))
    if left_out:
        raise SystemExit(f"layout: resistors in no row: {left_out}")
    twice = sorted(name for name, count in resistors.items() if count > 1)
    if twice:
        raise SystemExit(f"layout: resistors placed twice: {twice}")
    placed = [name for column in CAP_COLUMNS.values() for name in column]
    if sorted(placed) != sorted(CAP):
        raise SystemExit(f"layout: the columns place capacitors {sorted(placed)}, the schematic holds {sorted(CAP)}")


check_placement()


def plan(row):
    if "res" in row:
        return {**plan_resistor_row(RES, UNIT_LENGTH, dict(row), RES_GAP), "rail": "vss"}
    return plan_mos_row(MOS, dict(row), ISLAND_GAP, f"row {row['name']}")


# Capacitors

def place_caps(channel_left, channel_right):
    """Centres and facing side of every capacitor, each column's plates TRACK_CLEAR off the channel."""
    placed, heights = [], {}
    for column, names in CAP_COLUMNS.items():
        side = 1 if column == "left" else -1
        y = 0.0
        for name in names:
            top, bottom, w, l = CAP[name]
            reach = w / 2 + 0.2 + LEDGE
            cx = channel_left - TRACK_CLEAR - reach if side == 1 else channel_right + TRACK_CLEAR + reach
            placed.append({"name": name, "x": cx, "y": y + 0.2 + l / 2, "w": w, "l": l, "side": side,
                           "top": top, "bottom": bottom, "column": column})
            y += l + 0.4 + CAP_GAP
        heights[column] = y - CAP_GAP

    # centre the shorter column on the taller one
    tallest = max(heights.values())
    for cap in placed:
        cap["y"] = snap(cap["y"] + (tallest - heights[cap["column"]]) / 2)
    return placed, tallest


def check_tabs(tabs):
    """Refuse met4 tabs of two nets that cross in the channel."""
    for k, (net, y, x0, x1) in enumerate(tabs):
        for other, oy, ox0, ox1 in tabs[k + 1:]:
            if net != other and abs(y - oy) < TAB + MET4_SPACE and x0 < ox1 + MET4_SPACE and ox0 < x1 + MET4_SPACE:
                raise SystemExit(f"layout: the tabs of {net} and {other} meet at y = {y:.1f} um")


# Rows

def rail_order(nets):
    """Rails from the ring outward: a row's own nets first, then tracked nets in channel order."""
    return sorted(set(nets), key=lambda net: (TRACKS.index(net) if net in TRACKS else -1, net))


def place_row(d, row, y, track_x, rails_at):
    """Draw one row with its rails from height y; return the top of its last rail."""
    shift = snap(-row["width"] / 2)
    pins = row["pins"]

    # leave out the rail of a net that joins only two neighbouring heads
    local = strapped_nets(row, RES_GAP, track_x)
    bottom_nets = rail_order(net for net, _, side, _ in pins if side == "bottom" and net not in local)
    top_nets = rail_order(net for net, _, side, _ in pins if side == "top" and net not in local)
    if row["rail"] not in bottom_nets:
        bottom_nets.append(row["rail"])
    split = set(bottom_nets) & set(top_nets) - set(track_x)
    if split:
        raise SystemExit(f"layout: {sorted(split)} would need a track in row {row['name']}")

    # stack the bottom rails, the ring and the top rails
    rail_y = {}
    y += RAIL / 2
    for net in reversed(bottom_nets):
        rail_y[("bottom", net)] = y
        y += RAIL_PITCH
    ring_y0 = y - RAIL_PITCH + RAIL / 2 + RAIL_CLEAR
    margin = RING_GAP + (RES_MARGIN if row["flavour"] == "res" else 0)
    y_device = ring_y0 + RING + margin
    ring = (shift - margin - RING, ring_y0, shift + row["width"] + margin + RING,
            y_device + row["height"] + margin + RING)
    y = ring[3] + RAIL_CLEAR + RAIL / 2
    for net in top_nets:
        rail_y[("top", net)] = y
        y += RAIL_PITCH
    pin_x = {}

    def stub(net, x, y_from, side):
        ry = rail_y[(side, net)]
        y_to = ry - RAIL / 2 if side == "bottom" else ry + RAIL / 2
        d.box("met1", x - STUB / 2, y_from, x + STUB / 2, y_to)
        via1(d, x, ry)
        pin_x.setdefault((side, net), []).append(x)

    # draw the units and run their stubs
    draw_planned_row(d, row, shift, y_device, UNIT_LENGTH, stub, local)

    # tie the ring down to its rail
    sides = []
    tap_ring(d, *ring, row.get("type", "n"), sides)
    for sx in sides:
        stub(row["rail"], sx, ring[3] - 0.2, "bottom")

    # run the rails out to the tracks
    for (side, net), ry in rail_y.items():
        xs = list(pin_x.get((side, net), []))
        if net in track_x:
            xs.append(track_x[net])
            rails_at.setdefault(net, []).append(ry)
        d.box("met2", min(xs) - 0.3, ry - RAIL / 2, max(xs) + 0.3, ry + RAIL / 2)
    print(f"layout: row {row['name']}, {ring[2] - ring[0]:.1f} x {ring[3] - ring[1]:.1f} um in its ring")
    return y - RAIL_PITCH + RAIL / 2


def build(out):
    d = Drawing(CELL)
    rows = [plan(row) for row in ROWS]

    # find the nets that need a track
    seen = {}
    for k, row in enumerate(rows):
        for net, *_ in row["pins"]:
            seen.setdefault(net, set()).add(k)
    for name, (top, bottom, *_) in CAP.items():
        for net in (top, bottom):
            seen.setdefault(net, set()).add(name)
    tracked = {net for net, where in seen.items() if len(where) > 1 or net in PORTS}
    if tracked != set(TRACKS):
        raise SystemExit(f"layout: the channel holds {sorted(TRACKS)}, the nets to join are {sorted(tracked)}")
    track_x = {net: snap((k - (len(TRACKS) - 1) / 2) * TRACK_PITCH) for k, net in enumerate(TRACKS)}
    channel_left = min(track_x.values()) - TRACK / 2
    channel_right = max(track_x.values()) + TRACK / 2

    # draw the rows
    rails_at = {}
    y = 0.0
    for row in rows:
        y = place_row(d, row, y, track_x, rails_at) + ROW_GAP

    # draw the capacitors with tabs to the tracks
    caps, height = place_caps(channel_left, channel_right)
    print(f"layout: rows {y - ROW_GAP:.1f} um tall, capacitors {height:.1f} um")
    tabs_at, tabs = {}, []
    for cap in caps:
        top_tab, bottom_tab, strip = mim_unit(d, cap["x"], cap["y"], cap["w"], cap["l"], cap["side"])
        edge = cap["x"] + cap["side"] * cap["w"] / 2
        for net, ty, start in ((cap["top"], top_tab, edge), (cap["bottom"], bottom_tab, strip)):
            tx = track_x[net]
            end = tx + cap["side"] * 0.3
            d.box("met4", start, ty - TAB / 2, end, ty + TAB / 2)
            d.cuts("via3", 0.2, tx - 0.1, ty - TAB / 2 + 0.1, tx + 0.1, ty + TAB / 2 - 0.1, 0.4)
            tabs_at.setdefault(net, []).append(ty)
            tabs.append((net, ty, min(start, end), max(start, end)))
    check_tabs(tabs)

    # draw the tracks and label the ports
    for net, x in track_x.items():
        ys = rails_at.get(net, []) + tabs_at.get(net, [])
        if len(ys) < 2 and net not in PORTS:
            raise SystemExit(f"layout: track {net} joins nothing")
        d.box("met3", x - TRACK / 2, min(ys) - 0.6, x + TRACK / 2, max(ys) + 0.6)
        for ry in rails_at.get(net, []):
            via2(d, x, ry)
        if net in PORTS:
            d.label(net, x, snap((min(ys) + max(ys)) / 2))
    finish(d, out, PORTS, track_x)


if __name__ == "__main__":
    command(CELL, build)
