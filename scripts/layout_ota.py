# Bilrot amplifier layout

import pathlib

from drawing import (LEDGE, RING, STUB, TAB, Drawing, block_devices, command, draw_planned_row, finish,
                     mim_unit, plan_mos_row, plan_resistor_row, snap, strapped_nets, tap_ring, via1, via2)

SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "spice" / "bilrot_ota.spice"


PORTS, MOS, RES, UNIT_LENGTH, CAP = block_devices(SCHEMATIC, "bilrot_ota")

# Vertical tracks of the side channels, innermost first; the two sides mirror pair by pair
LEFT = "s1p sp zp outp inp cm_sense tail ib1 sfix cmd cm_gate ibc vss vdd".split()
RIGHT = "s1n sn zn outn inn cm_sense ctail ib2 nfix cmr vcm ibc vss vdd".split()


def units(device, count):
    return [device] * count


def abba(a, b, groups):
    return (units(a, 2) + units(b, 4) + units(a, 2)) * groups


def loads(pattern):
    """Fixed-load units of three fingers, A for M5, B for M6 and R for the replica, between dummies."""
    unit = {"A": ("sp", units("M5", 3)), "B": ("sn", units("M6", 3)), "R": ("sfix", units("M10", 3))}
    return [("vss", ["D"])] + [unit[c] for c in pattern] + [("vss", ["D"])]


# Rows from the bottom up, each of one or more groups side by side; the group marked "centre" sits on the
# axis. An island is (first net, fingers), and "D" is a dummy finger on the group's rail.
ROWS = [
    [{"name": "loads_a", "type": "n", "rail": "vss", "down": {"vss", "sp", "sn", "sfix"},
      "islands": loads("ABABRABAB")}],
    [{"name": "loads_b", "type": "n", "rail": "vss", "down": {"vss", "sp", "sn", "sfix"},
      "islands": loads("ABABABAB")}],
    [{"name": "loads_c", "type": "n", "rail": "vss", "down": {"vss", "sp", "sn", "sfix"},
      "islands": loads("ABABAB")}],
    [{"name": "steered", "type": "n", "rail": "vss", "down": {"vss"},
      "islands": [("vss", ["D"]), ("vss", units("M7", 3)), ("vss", units("M20", 3)),
                  ("cmr", units("M21", 3)), ("s1n", units("M8", 3)), ("vss", ["D"])]}],
    [{"name": "cmfb_pair", "type": "p", "rail": "ctail", "down": {"ctail"},
      "islands": [("ctail", ["D"]), ("ctail", ["M16", "M16", "M17", "M17"]), ("ctail", ["D"])]}],
    [{"name": "cmfb_sources", "type": "p", "rail": "vdd", "down": {"vdd"},
      "islands": [("vdd", ["D"]), ("vdd", units("M18", 4) + units("M19", 2) + units("M18", 4)), ("vdd", ["D"])]}],
    [{"name": "second_stage", "type": "n", "rail": "vss", "down": {"vss"}, "centre": True,
      "islands": [("vss", ["D"]), ("outp", ["M11"] + (units("M12", 2) + units("M11", 2)) * 3 + ["M12"]),
                  ("vss", ["D"])]}],
    [{"name": "second_sources", "type": "p", "rail": "vdd", "down": {"vdd"},
      "islands": [("vdd", ["D"]), ("vdd", units("M13", 8)), ("vdd", ["M15"]),
                  ("vdd", units("M14", 8)), ("vdd", ["D"])]}],
    [{"name": "res_141", "res": 1.41,
      "order": ["D", "R3a", "R3b", "R3c", "R3d", "R3e", "R4c", "R5b", "R4a", "R1", "R3f", "R2", "R5a", "R4b",
                "R5c", "R3g", "R3h", "R3i", "R3j", "R3k", "D"]}],
    [{"name": "tail", "type": "p", "rail": "vdd", "down": {"vdd"},
      "islands": [("vdd", ["D"]), ("vdd", units("M3", 13)), ("ib1", ["M4", "M9"]),
                  ("tail", units("M3", 13)), ("vdd", ["D"])]}],
    [{"name": "res_069", "res": 0.69,
      "order": ["D", "R6a", "R7e", "R7d", "R6b", "R6c", "R7c", "R7b", "R6d", "R6e", "R7a", "D"]}],
    [{"name": "input_pair", "type": "p", "rail": "vdd", "down": {"vdd", "tail"},
      "islands": [("vdd", ["D"]), ("tail", abba("M1", "M2", 5) + abba("M2", "M1", 5)), ("vdd", ["D"])]}],
]

# Capacitors in a column over the rows, from the bottom up; a pair mirrors about the axis. The rows use no met3,
# so the plates may cover them, and the tracks keep clear of the column.
CAP_ROWS = [["C1", "C2"], ["C3", "C4"]]

# Drawing sizes in um
ISLAND_GAP = 1.0
RING_GAP = 1.0      # from the outermost diffusion to the tap ring
RAIL = 0.4
RAIL_PITCH = 0.8
TRACK = 0.4
TRACK_PITCH = 1.0
ROW_GAP = 1.0
GROUP_GAP = 3.0     # between the tap rings of groups in one row
RES_GAP = 1.0       # between resistor segments
CAP_GAP = 3.0
CAP_BASE = 4.0
TRACK_CLEAR = 2.0   # tracks stay 1.34 um off capm


# Capacitors

def cap_column(y0):
    """Centres, tab side and size of every capacitor, stacked from y0."""
    placed, y = [], y0
    for names in CAP_ROWS:
        height = max(CAP[name][3] for name in names)
        for k, name in enumerate(names):
            top, bottom, w, l = CAP[name]
            if len(names) == 1:
                cx, side = 0.0, 1
            else:
                side = -1 if k == 0 else 1
                cx = side * (CAP_GAP / 2 + w / 2 + 0.2)
            placed.append({"name": name, "x": cx, "y": y + height / 2, "w": w, "l": l, "side": side,
                           "top": top, "bottom": bottom})
        y += height + 0.4 + CAP_GAP
    return placed


def cap_half_width(placed):
    return max(abs(c["x"]) + c["w"] / 2 + 0.2 + LEDGE for c in placed)


# Placement

def rail_order(nets, flip):
    """Rails in track order, each p-side net next to its n-side twin; flip swaps the twins."""
    rank = {}
    for k, (left, right) in enumerate(zip(LEFT, RIGHT)):
        rank.setdefault(left, 2 * k + flip)
        rank.setdefault(right, 2 * k + 1 - flip)
    for net in RIGHT[len(LEFT):]:
        rank.setdefault(net, len(rank) + 100)
    return sorted(set(nets), key=lambda net: (rank.get(net, -1), net))


def plan(group):
    if "res" in group:
        return plan_resistor_row(RES, UNIT_LENGTH, group, RES_GAP)
    return plan_mos_row(MOS, group, ISLAND_GAP, f"group {group['name']}")


def outer(group):
    """Width of a group with its tap ring."""
    return group["width"] + 2 * (RING_GAP + RING + (0.2 if group["flavour"] == "res" else 0))


def build(out):
    d = Drawing("bilrot_ota")
    rows = [[plan(dict(group)) for group in row] for row in ROWS]
    caps = cap_column(CAP_BASE)

    # find the nets that need tracks
    seen = {}
    for k, row in enumerate(rows):
        for group in row:
            for net, *_ in group["pins"]:
                seen.setdefault(net, set()).add(k)
            seen.setdefault(group.get("rail", "vss"), set()).add(k)
    for cap in caps:
        for net in (cap["top"], cap["bottom"]):
            seen.setdefault(net, set()).add(cap["name"])
    tracked = {net for net, where in seen.items() if len(where) > 1 or net in PORTS}
    missing = tracked - set(LEFT) - set(RIGHT)
    if missing:
        raise SystemExit(f"layout: no track for {sorted(missing)}")

    half = cap_half_width(caps) + TRACK_CLEAR
    track_x = {}
    for k, net in enumerate(LEFT):
        track_x.setdefault(net, []).append(-(half + k * TRACK_PITCH))
    for k, net in enumerate(RIGHT):
        track_x.setdefault(net, []).append(half + k * TRACK_PITCH)

    # Alternate the twins' rail order from row to row, so that both sides get the same stub lengths.
    rails_at = {}
    y = 0.0
    for k, row in enumerate(rows):
        y = place(d, row, y, track_x, tracked, rails_at, k % 2) + ROW_GAP
    if caps[-1]["y"] + caps[-1]["l"] / 2 > y:
        raise SystemExit("layout: the capacitor column is taller than the rows")

    # draw capacitors with tabs to the tracks
    tabs_at = {}
    for cap in caps:
        top_tab, bottom_tab, strip = mim_unit(d, cap["x"], cap["y"], cap["w"], cap["l"], cap["side"])
        for net, ty, start in ((cap["top"], top_tab, None), (cap["bottom"], bottom_tab, strip)):
            facing = [x for x in track_x[net] if x * cap["side"] > 0]
            if not facing:
                raise SystemExit(f"layout: {net} has no track on the side that {cap['name']} faces")
            tx = min(facing, key=lambda x: abs(x - cap["x"]))
            if start is None:
                start = cap["x"] + cap["side"] * cap["w"] / 2
            d.box("met4", start, ty - TAB / 2, tx + cap["side"] * 0.3, ty + TAB / 2)
            d.cuts("via3", 0.2, tx - 0.1, ty - TAB / 2 + 0.1, tx + 0.1, ty + TAB / 2 - 0.1, 0.4)
            tabs_at.setdefault(tx, []).append(ty)

    # draw tracks and port labels
    for net, xs in track_x.items():
        for x in xs:
            ys = rails_at.get(net, []) + tabs_at.get(x, [])
            if len(ys) < 2 and net not in PORTS:
                continue
            d.box("met3", x - TRACK / 2, min(ys) - 0.6, x + TRACK / 2, max(ys) + 0.6)
            for ry in rails_at.get(net, []):
                via2(d, x, ry)
            if net in PORTS:
                d.label(net, x, (min(ys) + max(ys)) / 2)

    finish(d, out, PORTS, rails_at)


def place(d, groups, y, track_x, tracked, rails_at, flip):
    """Draw one row of groups with its rails from height y; return the top of its last rail."""
    # place groups about the centre one
    centre = next((k for k, group in enumerate(groups) if group.get("centre")), None)
    widths = [outer(group) for group in groups]
    if centre is None:
        x = -(sum(widths) + GROUP_GAP * (len(groups) - 1)) / 2
        lefts = []
        for w in widths:
            lefts.append(x)
            x += w + GROUP_GAP
    else:
        lefts = [0.0] * len(groups)
        lefts[centre] = -widths[centre] / 2
        for k in range(centre - 1, -1, -1):
            lefts[k] = lefts[k + 1] - GROUP_GAP - widths[k]
        for k in range(centre + 1, len(groups)):
            lefts[k] = lefts[k - 1] + widths[k - 1] + GROUP_GAP
    for group, left, w in zip(groups, lefts, widths):
        group["shift"] = snap(left + (w - group["width"]) / 2)

    pins = [(net, x + group["shift"], side) for group in groups for net, x, side, _ in group["pins"]]

    # A net that joins only two neighbouring heads gets no rail.
    local = set().union(*(strapped_nets(group, RES_GAP, tracked) for group in groups))
    bottom_nets = rail_order((p[0] for p in pins if p[2] == "bottom" and p[0] not in local), flip)
    top_nets = rail_order((p[0] for p in pins if p[2] == "top" and p[0] not in local), flip)
    for group in groups:
        net = group.get("rail", "vss")
        if net not in bottom_nets + top_nets:
            bottom_nets.append(net)
        group["ring_side"] = "bottom" if net in bottom_nets else "top"
    split = set(bottom_nets) & set(top_nets) - tracked
    if split:
        raise SystemExit(f"layout: {sorted(split)} would need a track in row {groups[0]['name']}")

    rail_y = {}
    y += RAIL / 2
    for net in reversed(bottom_nets):
        rail_y[("bottom", net)] = y
        y += RAIL_PITCH
    ring_y0 = y - RAIL_PITCH + RAIL / 2 + 0.5
    top = ring_y0
    for group in groups:
        margin = RING_GAP + (0.2 if group["flavour"] == "res" else 0)
        group["y"] = ring_y0 + RING + margin
        group["ring"] = (group["shift"] - margin - RING, ring_y0,
                         group["shift"] + group["width"] + margin + RING, group["y"] + group["height"] + margin + RING)
        top = max(top, group["ring"][3])
    y = top + 0.5 + RAIL / 2
    for net in top_nets:
        rail_y[("top", net)] = y
        y += RAIL_PITCH
    y_end = y - RAIL_PITCH + RAIL / 2

    pin_x = {}

    def stub(net, x, y_from, side):
        ry = rail_y[(side, net)]
        y_to = ry - RAIL / 2 if side == "bottom" else ry + RAIL / 2
        d.box("met1", x - STUB / 2, y_from, x + STUB / 2, y_to)
        via1(d, x, ry)
        pin_x.setdefault((side, net), []).append(x)

    for group in groups:
        shift, y_device = group["shift"], group["y"]
        draw_planned_row(d, group, shift, y_device, UNIT_LENGTH, stub, local)

        # draw the tap ring
        rx0, ry0, rx1, ry1 = group["ring"]
        sides = []
        tap_ring(d, rx0, ry0, rx1, ry1, group.get("type", "n"), sides)
        for sx in sides:
            if group["ring_side"] == "bottom":
                stub(group.get("rail", "vss"), sx, ry1 - 0.2, "bottom")
            else:
                stub(group.get("rail", "vss"), sx, ry0 + 0.2, "top")

    # run met2 rails out to the tracks
    for (side, net), ry in rail_y.items():
        xs = list(pin_x.get((side, net), []))
        if net in tracked:
            xs += track_x[net]
            rails_at.setdefault(net, []).append(ry)
        if xs:
            d.box("met2", min(xs) - 0.3, ry - RAIL / 2, max(xs) + 0.3, ry + RAIL / 2)
    return y_end


if __name__ == "__main__":
    command("bilrot_ota", build)
