# Bilrot quadrature network layout

import math
import pathlib
import re

from drawing import (GRID, HEAD, LEDGE, RING, SD, STUB, TAB, Drawing, command, finish, gate_pads, mim_unit,
                     mos_row, read_schematic, res_marker, res_segment, snap, tap_ring, via1, via2)

SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "spice" / "bilrot_quad.spice"

# Capacitor banks by array column, the left half facing left and the right half mirrored. Every bank holds
# columns at the same distance either side of the centre, so the four banks share one centroid.
BANKS = {"A": ("L", "p"), "B": ("H", "p"), "C": ("H", "n"), "D": ("L", "n")}
COLUMNS = "ABCDDCBAABCDDCBA"

# Units of one bank by row from the bottom, in its own columns from the left: F fixed, a digit a trim bit,
# "-" a spare unit with both plates on the bottom-plate net of the fixed units. The pattern is point-symmetric
# about the bank's centre, apart from the bit-0 unit and the spare.
PATTERN = ["FFFF", "3333", "FFFF", "2012", "21-2", "FFFF", "3333", "FFFF"]

# Drawing sizes in um
MAX_FINGER = 20.0    # wide fingers keep the extracted device count, and so every bench, down
ISLAND_GAP = 1.0
RING_GAP = 1.0
GROUP_GAP = 3.0
RAIL = 0.4
RAIL_PITCH = 0.8
TRACK = 0.4
TRACK_PITCH = 1.0
TRACK_CLEAR = 1.5   # from a plate's met3 to the nearest track
UNIT_GAP = 2.0      # between the met3 plates of two rows
CENTRE_GAP = 2.0
BUS_PITCH = 1.0
BAND_GAP = 4.0
ROW_GAP = 2.0
RES_GAP = 1.0


# Schematic

def devices(path=SCHEMATIC):
    """Ports, transistors, resistors and capacitors of the network's schematic, by name."""
    ports, found = read_schematic(path, "bilrot_quad")
    mos, res, cap = {}, {}, {}
    for device in found:
        if device["kind"] == "cap":
            cap[device["name"]] = device
        elif device["kind"] == "res":
            res[device["name"]] = device
        else:
            mos[device["name"]] = device
    return ports, mos, res, cap


PORTS, MOS, RES, CAP = devices()


def banks():
    """Units of each bank as {(kind, side): {"F": [...], 0: [...], ...}}, with their nets and sizes."""
    grouped = {}
    for name, device in CAP.items():
        match = re.fullmatch(r"C([LH])(F?)([pn])(\d?)(?:_\d+|\d+)", name)
        if not match:
            raise SystemExit(f"layout: {name} is no capacitor unit of a bank")
        kind, fixed, side, bit = match.groups()
        if not fixed and not bit:
            raise SystemExit(f"layout: {name} names no trim bit")
        role = "F" if fixed else int(bit)
        grouped.setdefault((kind, side), {}).setdefault(role, []).append(device)
    want = {}
    for row in PATTERN:
        for slot in row:
            if slot != "-":
                role = "F" if slot == "F" else int(slot)
                want[role] = want.get(role, 0) + 1
    if set(grouped) != set(BANKS.values()):
        raise SystemExit(f"layout: capacitor banks {sorted(grouped)}, the array holds {sorted(BANKS.values())}")
    for bank, roles in grouped.items():
        have = {role: len(units) for role, units in roles.items()}
        if have != want:
            raise SystemExit(f"layout: bank {bank} has units {have}, the pattern places {want}")
    widths = {device["w"] for device in CAP.values()}
    if len(widths) != 1:
        raise SystemExit(f"layout: capacitor units of several widths {sorted(widths)}")
    return grouped


def chain(names, start):
    """Resistor units in series from net start, each as (name, near net, far net)."""
    left, order, net = list(names), [], start
    while left:
        step = next((n for n in left if net in RES[n]["nets"]), None)
        if step is None:
            raise SystemExit(f"layout: no resistor of {sorted(left)} continues from {net}")
        a, b = RES[step]["nets"]
        far = b if a == net else a
        order.append((step, net, far))
        left.remove(step)
        net = far
    return order


# Capacitor array

def drawn_length(length):
    """Unit length on a 0.02 um step, so that the plate's half and quarter heights fall on the grid."""
    return round(round(length / (4 * GRID)) * 4 * GRID, 3)


def plan_array():
    """Every unit's column, row, nets and size; dummies carry the net vss on both plates."""
    grouped = banks()
    width = next(iter(CAP.values()))["w"]
    dummy_length = max(drawn_length(device["l"]) for device in CAP.values())
    bank_columns = {}
    for column, letter in enumerate(COLUMNS):
        bank_columns.setdefault(BANKS[letter], []).append(column)
    units = []
    for bank, columns in bank_columns.items():
        roles = {role: list(found) for role, found in grouped[bank].items()}
        spare = roles["F"][0]["nets"][1]
        for row, slots in enumerate(PATTERN):
            for local, slot in enumerate(slots):
                place = {"column": columns[local] + 1, "row": row + 1, "w": width}
                if slot == "-":
                    units.append({**place, "name": None, "l": dummy_length, "top": spare, "bottom": spare})
                    continue
                device = roles["F" if slot == "F" else int(slot)].pop(0)
                top, bottom = device["nets"]
                units.append({**place, "name": device["name"], "l": drawn_length(device["l"]), "top": top,
                              "bottom": bottom})

    # surround the banks with dummies
    last_column, last_row = len(COLUMNS) + 1, len(PATTERN) + 1
    for column in range(last_column + 1):
        for row in range(last_row + 1):
            if column in (0, last_column) or row in (0, last_row):
                units.append({"column": column, "row": row, "w": width, "l": dummy_length, "name": None,
                              "top": "vss", "bottom": "vss", "ring": True})
    return units, width, dummy_length


def column_nets(units):
    """Nets of the tracks beside each column, the busiest nearest the units."""
    nets = {}
    for unit in units:
        if unit.get("ring"):
            continue
        found = nets.setdefault(unit["column"], [])
        for net in (unit["top"], unit["bottom"]):
            if net not in found:
                found.append(net)
    counts = {}
    for unit in units:
        if not unit.get("ring"):
            for net in {unit["top"], unit["bottom"]}:
                counts[(unit["column"], net)] = counts.get((unit["column"], net), 0) + 1
    return {column: sorted(found, key=lambda net: (-counts[(column, net)], net)) for column, found in nets.items()}


def column_geometry(units, width):
    """x of every column's centre and the side it faces, and the x of every track."""
    nets = column_nets(units)
    tracks = max(len(found) for found in nets.values())
    channel = 2 * TRACK_CLEAR + (tracks - 1) * TRACK_PITCH + TRACK
    body = width + 0.4 + LEDGE
    half = len(COLUMNS) // 2
    centre, side, track_x = {}, {}, {}
    for k in range(half + 1):
        # k counts outward from the centre; k = half is the dummy column
        offset = CENTRE_GAP / 2 + k * (body + channel) + 0.2 + width / 2
        for column, sign in ((half - k, -1), (half + 1 + k, 1)):
            centre[column] = sign * offset
            side[column] = sign
            ledge = sign * (offset + width / 2 + 0.2 + LEDGE)
            for index, net in enumerate(nets.get(column, [])):
                x = ledge + sign * (TRACK_CLEAR + TRACK / 2 + index * TRACK_PITCH)
                track_x[(column, net)] = snap(x)
    return centre, side, track_x


# MOS groups

def fingers(name):
    device = MOS[name]
    count = max(1, math.ceil(device["w"] / MAX_FINGER - 1e-9))
    return count, snap(device["w"] / count), device["l"]


def plan_mos(name, devices_in_order, flavour):
    """Islands of one device each, side by side from x = 0, with their pins."""
    islands, pins, x = [], [], 0.0
    for index, device in enumerate(devices_in_order):
        drain, gate, source, _ = MOS[device]["nets"]
        count, width, length = fingers(device)
        pitch = SD + length
        for k in range(count + 1):
            pins.append((source if k % 2 == 0 else drain, x + k * pitch + SD / 2, "bottom", ("sd", index)))
        for k in range(count):
            pins.append((gate, x + k * pitch + SD + length / 2, "top", ("gate", index)))
        islands.append({"x": x, "w": width, "l": length, "fingers": count})
        x += count * pitch + SD + ISLAND_GAP
    return {"name": name, "type": flavour, "islands": islands, "pins": pins, "width": x - ISLAND_GAP,
            "height": max(island["w"] for island in islands), "rail": "vdd" if flavour == "p" else "vss"}


def plan_res(name, order):
    """Segments of a resistor chain between two dummies, each head joined to its neighbour's, both ends down."""
    entries = [None] + order + [None]
    widths = [RES[(entry or order[0 if k == 0 else -1])[0]]["w"] for k, entry in enumerate(entries)]
    xs = [widths[0] / 2]
    for a, b in zip(widths, widths[1:]):
        xs.append(xs[-1] + a / 2 + RES_GAP + b / 2)
    segments = []
    for k, (entry, x, width) in enumerate(zip(entries, xs, widths)):
        if entry is None:
            segments.append({"name": "D", "x": x, "w": width, "l": RES[order[0][0]]["l"], "bottom": "vss",
                             "top": "vss"})
            continue
        device, near, far = entry
        index = k - 1
        bottom, top = (near, far) if index % 2 == 0 else (far, near)
        segments.append({"name": device, "x": x, "w": width, "l": RES[device]["l"], "bottom": bottom, "top": top})
    lengths = {segment["l"] for segment in segments}
    if len(lengths) != 1:
        raise SystemExit(f"layout: resistor group {name} has units of several lengths {sorted(lengths)}")
    ends = {order[0][1], order[-1][2]}
    pins = [(s["bottom"], s["x"], "bottom", "head") for s in segments if s["bottom"] in ends or s["name"] == "D"]
    return {"name": name, "type": "res", "segments": segments, "pins": pins, "width": xs[-1] + widths[-1] / 2,
            "height": lengths.pop() + 2 * HEAD, "rail": "vss"}


def groups_by_side(prefix, side):
    pattern = re.compile(rf"{prefix}{side}(\d)")
    found = sorted((int(m[1]), name) for name in MOS if (m := pattern.fullmatch(name)))
    return [name for _, name in found]


def device_rows():
    """Rows of groups below the array, from the top down; the n side mirrors the p side."""
    rows = []
    switches = {side: list(reversed(groups_by_side("MH", side))) for side in "pn"}
    rows.append([plan_mos("hp_p", switches["p"], "n"), plan_mos("hp_n", list(reversed(switches["n"])), "n")])

    lowpass = {side: list(reversed(groups_by_side("ML", side))) for side in "pn"}
    pulls = {side: list(reversed(groups_by_side("MD", side))) for side in "pn"}
    inverters = {flavour: [name for name in sorted(MOS) if re.fullmatch(rf"Moff\d{flavour}", name)]
                 for flavour in "pn"}
    rows.append([plan_mos("lp_p", lowpass["p"], "n"), plan_mos("pull_p", pulls["p"], "n"),
                 plan_mos("inv_n", inverters["n"], "n"), plan_mos("inv_p", inverters["p"], "p"),
                 plan_mos("pull_n", list(reversed(pulls["n"])), "n"),
                 plan_mos("lp_n", list(reversed(lowpass["n"])), "n")])
    in_rows = set()
    for names in (*switches.values(), *lowpass.values(), *pulls.values(), *inverters.values()):
        in_rows.update(names)
    if in_rows != set(MOS):
        raise SystemExit(f"layout: transistors in no group: {sorted(set(MOS) - in_rows)}")

    strings = {}
    for name in RES:
        match = re.fullmatch(r"R(q?)([pn])_\d+", name)
        if not match:
            raise SystemExit(f"layout: {name} is no unit of a resistor string")
        strings.setdefault(match[1] + match[2], []).append(name)
    rp = chain(strings["p"], "in_p")
    rn = chain(strings["n"], "in_n")
    rq = chain(strings["qp"] + strings["qn"], "q_p")
    if rq[-1][2] != "q_n" or rp[-1][2] != "i_p" or rn[-1][2] != "i_n":
        raise SystemExit("layout: a resistor string does not end on its port")
    rows.append([plan_res("r_p", rp), plan_res("r_q", rq), plan_res("r_n", list(reversed(
        [(device, far, near) for device, near, far in rn])))])
    return rows


def outer(group):
    return group["width"] + 2 * (RING_GAP + RING + (0.2 if group["type"] == "res" else 0))


# Drawing

def draw_array(d, units, centre, side, track_x, row_pitch):
    """Units, their tabs to the column tracks, and the dummy ring; returns the tab heights of every track."""
    tabs = {}
    ring_y, last_row = {}, len(PATTERN) + 1
    for unit in units:
        column, row = unit["column"], unit["row"]
        cx, cy, facing = centre[column], row * row_pitch, side[column]
        w, l = unit["w"], unit["l"]
        top_tab, bottom_tab, strip = mim_unit(d, cx, cy, w, l, facing)
        edge = cx + facing * w / 2
        if unit["top"] == unit["bottom"]:
            # short both plates on the strip
            d.box("met4", strip - 0.4, bottom_tab, strip + 0.4, top_tab + TAB / 2)
        if unit.get("ring"):
            ring_y.setdefault(row, []).append((strip, top_tab))
            if column in (0, len(COLUMNS) + 1):
                ring_y.setdefault(("side", column), []).append((strip, bottom_tab, top_tab))
            continue
        for net, ty, start in ((unit["top"], top_tab, edge), (unit["bottom"], bottom_tab, strip)):
            if unit["top"] == unit["bottom"] and ty == top_tab:
                continue
            tx = track_x[(column, net)]
            d.box("met4", start, ty - TAB / 2, tx + facing * 0.3, ty + TAB / 2)
            d.cuts("via3", 0.2, tx - 0.1, ty - TAB / 2 + 0.1, tx + 0.1, ty + TAB / 2 - 0.1, 0.4)
            tabs.setdefault((column, net), []).append(ty)

    # join the dummy ring on met4
    for row in (0, last_row):
        spots = ring_y[row]
        y = spots[0][1]
        d.box("met4", min(x for x, _ in spots) - 0.4, y - TAB / 2, max(x for x, _ in spots) + 0.4, y + TAB / 2)
    ring_drops = []
    for column in (0, len(COLUMNS) + 1):
        spots = ring_y[("side", column)]
        x = spots[0][0]
        low = min(b for _, b, _ in spots)
        d.box("met4", x - 0.4, low - TAB / 2, x + 0.4, max(t for _, _, t in spots) + TAB / 2)
        ring_drops.append((x, low))
    return tabs, ring_drops


class Risers:
    """met3 risers from the rails of the rows up to the buses, each at its own x."""

    def __init__(self, x0, x1, taken):
        self.free = [snap(x) for x in frange(x0, x1, TRACK_PITCH)
                     if all(abs(x - t) > TRACK_PITCH + 0.05 for t in taken)]

    def take(self, want, low, high):
        inside = [x for x in self.free if low - 1e-6 <= x <= high + 1e-6]
        pool = inside or self.free
        if not pool:
            raise SystemExit("layout: no free riser position left")
        x = min(pool, key=lambda x: abs(x - want))
        self.free.remove(x)
        return x


def frange(start, stop, step):
    count = int((stop - start) / step) + 1
    return [start + k * step for k in range(count)]


def draw_rows(d, rows, y_top, risers, connections):
    """Draw the device rows below y_top with their rails; each rail's riser is added to connections."""
    y = y_top
    for row in rows:
        widths = [outer(group) for group in row]
        x = -(sum(widths) + GROUP_GAP * (len(row) - 1)) / 2
        for group, width in zip(row, widths):
            group["shift"] = snap(x + (width - group["width"]) / 2)
            x += width + GROUP_GAP

        pins = {}
        for group in row:
            for net, px, where, what in group["pins"]:
                pins.setdefault((where, net), []).append(px + group["shift"])
            margin = RING_GAP + (0.2 if group["type"] == "res" else 0)
            left, right = group["shift"] - margin - RING / 2, group["shift"] + group["width"] + margin + RING / 2
            pins.setdefault(("bottom", group["rail"]), []).extend([left, right])

        # pack the rails of each side on levels, rails of one level apart in x
        levels = {"top": [], "bottom": []}
        span = {}
        for (where, net), xs in sorted(pins.items(), key=lambda item: (min(item[1]), item[0][1])):
            rx = risers.take(sum(xs) / len(xs), min(xs), max(xs))
            lo, hi = min(xs + [rx]) - 0.3, max(xs + [rx]) + 0.3
            span[(where, net)] = (lo, hi, rx)
            for level in levels[where]:
                if all(hi + 0.6 < a or lo - 0.6 > b for a, b in level):
                    level.append((lo, hi))
                    span[(where, net)] += (levels[where].index(level),)
                    break
            else:
                levels[where].append([(lo, hi)])
                span[(where, net)] += (len(levels[where]) - 1,)

        top_count, bottom_count = len(levels["top"]), len(levels["bottom"])
        rail_y = {}
        top_base = y - RAIL / 2
        ring_top = top_base - (top_count - 1) * RAIL_PITCH - RAIL / 2 - 0.6 if top_count else y - 0.6
        height = max(group["height"] for group in row)
        device_y = ring_top - RING - RING_GAP - 0.2 - height
        ring_bottom = device_y - RING_GAP - 0.2 - RING
        bottom_base = ring_bottom - 0.6 - RAIL / 2
        for key, (lo, hi, rx, level) in span.items():
            where, net = key
            ry = top_base - level * RAIL_PITCH if where == "top" else bottom_base - level * RAIL_PITCH
            rail_y[key] = ry
            d.box("met2", lo, ry - RAIL / 2, hi, ry + RAIL / 2)
            via2(d, rx, ry)
            connections.setdefault(net, []).append(("riser", rx, ry))

        def stub(net, x, y_from, where):
            ry = rail_y[(where, net)]
            y_to = ry - RAIL / 2 if where == "bottom" else ry + RAIL / 2
            d.box("met1", x - STUB / 2, y_from, x + STUB / 2, y_to)
            via1(d, x, ry)

        for group in row:
            shift = group["shift"]
            if group["type"] == "res":
                gy = device_y + (height - group["height"]) / 2
                for segment in group["segments"]:
                    res_segment(d, segment["x"] + shift, gy, segment["w"], segment["l"])
                head_top = gy + group["height"]
                res_marker(d, shift, gy, shift + group["width"], head_top)
                segments = group["segments"]
                for a, b in zip(segments, segments[1:]):
                    for where, yy in (("top", head_top - HEAD), ("bottom", gy)):
                        if a[where] == b[where] and "D" not in (a["name"], b["name"]):
                            d.box("met1", a["x"] + shift, yy + 0.3, b["x"] + shift, yy + HEAD - 0.3)
                for segment in segments:
                    if segment["name"] == "D":
                        sx = segment["x"] + shift
                        d.box("met1", sx - 0.3, gy + 0.3, sx + 0.3, head_top - 0.3)
                for net, px, where, _ in group["pins"]:
                    stub(net, px + shift, gy + 1.0, where)
            else:
                gy = device_y
                for island in group["islands"]:
                    x0 = island["x"] + shift
                    iy = gy + group["height"] - island["w"]
                    mos_row(d, x0, iy, island["w"], island["l"], island["fingers"], group["type"])
                    gate_pads(d, x0, iy + island["w"], island["l"], island["fingers"])
                    island["y"] = iy
                for net, px, where, (what, index) in group["pins"]:
                    island = group["islands"][index]
                    if what == "gate":
                        stub(net, px + shift, island["y"] + island["w"] + 0.175, where)
                    else:
                        stub(net, px + shift, island["y"] + island["w"] - 0.1, where)

            # ring the group with taps
            margin = RING_GAP + (0.2 if group["type"] == "res" else 0)
            rx0, rx1 = shift - margin - RING, shift + group["width"] + margin + RING
            sides = []
            tap_ring(d, rx0, ring_bottom, rx1, ring_top, "p" if group["type"] == "p" else "n", sides)
            for sx in sides:
                stub(group["rail"], sx, ring_top - 0.2, "bottom")
        y = bottom_base - (bottom_count - 1) * RAIL_PITCH - RAIL / 2 - ROW_GAP
    return y


def build(out):
    d = Drawing("bilrot_quad")

    # draw the capacitor array
    units, width, dummy_length = plan_array()
    centre, side, track_x = column_geometry(units, width)
    row_pitch = snap(dummy_length + 0.4 + UNIT_GAP)
    tabs, ring_drops = draw_array(d, units, centre, side, track_x, row_pitch)

    # collect every track and riser by net
    rows = device_rows()
    connections = {}
    for (column, net), ys in tabs.items():
        connections.setdefault(net, []).append(("track", track_x[(column, net)], max(ys)))
    for x, low in ring_drops:
        connections.setdefault("vss", []).append(("track", x, low))
    array_bottom = -dummy_length / 2 - 0.2
    taken = [x for (_, x, _) in sum(connections.values(), [])]
    span = max(abs(x) for x in centre.values()) + width / 2
    risers = Risers(-span, span, taken)

    # stack one met2 bus a net below the array, and the device rows below the buses
    nets = sorted({net for row in rows for group in row for net, *_ in group["pins"]} | set(connections)
                  | {group["rail"] for row in rows for group in row})
    bus_y = {net: snap(array_bottom - BAND_GAP - k * BUS_PITCH) for k, net in enumerate(nets)}
    band_bottom = bus_y[nets[-1]] - BAND_GAP
    draw_rows(d, rows, band_bottom, risers, connections)

    # draw the buses with their tracks and risers, and label the ports on them
    for net in nets:
        spots = connections.get(net, [])
        if not spots:
            raise SystemExit(f"layout: net {net} has nothing to join")
        by = bus_y[net]
        xs = [x for _, x, _ in spots]
        d.box("met2", min(xs) - 0.3, by - RAIL / 2, max(xs) + 0.3, by + RAIL / 2)
        for what, x, y in spots:
            if what == "track":
                d.box("met3", x - TRACK / 2, by - 0.3, x + TRACK / 2, y + TAB / 2)
            else:
                d.box("met3", x - TRACK / 2, y - 0.3, x + TRACK / 2, by + 0.3)
            via2(d, x, by)
        if net in PORTS:
            d.label(net, (min(xs) + max(xs)) / 2, by, "met2")

    finish(d, out, PORTS, nets)


if __name__ == "__main__":
    command("bilrot_quad", build)
