# Bilrot drawing primitives

import argparse
import re
from pathlib import Path

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "met4_label": (71, 5),
}

# Drawing sizes in um
SD = 0.5            # source and drain width between gates
RING = 0.41         # tap ring width
STUB = 0.26         # met1 stub on a contact column
HEAD = 2.08         # poly past a resistor body at each end
LEDGE = 2.0         # MIM bottom plate beyond capm, for its via3
TAB = 1.0           # MIM tabs on met4

FLAVOUR = {
    "sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__nfet_01v8_lvt": "nlvt",
    "sky130_fd_pr__pfet_01v8": "p", "sky130_fd_pr__pfet_01v8_lvt": "plvt",
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# Schematic

def read_schematic(path, cell):
    """Ports and devices of one subcircuit of a SPICE file.

    Each device is a dict with name (the instance less its X), kind (a MOS flavour, "res" or "cap"),
    nets in the instance's order and its numeric parameters.
    """
    lines, inside, ports = [], False, None
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if lines:
                lines[-1] += " " + text[1:]
            continue
        lines.append(text)
    devices = []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if head == ".ends":
            if inside:
                break
            continue
        if not inside or not head.startswith("x"):
            continue
        params = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = float(value)
            else:
                positional.append(word)
        model = positional[-1]
        if model in FLAVOUR:
            kind, nets = FLAVOUR[model], positional[:4]
        elif model.startswith("sky130_fd_pr__res_"):
            kind, nets = "res", positional[:2]
        elif model.startswith("sky130_fd_pr__cap_mim"):
            kind, nets = "cap", positional[:2]
        else:
            raise SystemExit(f"drawing: {words[0]} in {cell} is no device the drawing knows ({model})")
        devices.append({"name": words[0][1:], "kind": kind, "nets": nets, "model": model, **params})
    if ports is None:
        raise SystemExit(f"drawing: no subcircuit {cell} in {path}")
    return ports, devices


def block_devices(path, cell):
    """Ports, transistors, resistor units by width, unit lengths and capacitors of a block's schematic.

    A transistor is (flavour, w, l, fingers, drain, gate, source, bulk). Every resistor of one width
    must be the same unit.
    """
    ports, found = read_schematic(path, cell)
    mos, res, unit_length, cap = {}, {}, {}, {}
    for device in found:
        name, kind = device["name"], device["kind"]
        if kind == "res":
            width, length = device["w"], device["l"]
            if unit_length.setdefault(width, length) != length:
                raise SystemExit(f"layout: {name} is not the unit of width {width}")
            res.setdefault(width, {})[name] = tuple(device["nets"])
        elif kind == "cap":
            cap[name] = (*device["nets"], device["w"], device["l"])
        else:
            mos[name] = (kind, device["w"], device["l"], int(device.get("nf", 1)), *device["nets"])
    return ports, mos, res, unit_length, cap


def finger_size(mos, device):
    """Finger width, length and flavour of a transistor of block_devices."""
    flavour, width, length, fingers = mos[device][:4]
    return width / fingers, length, flavour


def island_nets(mos, first, fingers):
    """Source and drain nets along an island of fingers ("D" a dummy), starting with first."""
    nets = [first]
    for device in fingers:
        if device == "D":
            nets.append(nets[-1])
            continue
        drain, _, source = mos[device][4:7]
        if nets[-1] not in (drain, source):
            raise SystemExit(f"layout: {device} does not reach {nets[-1]}")
        nets.append(source if nets[-1] == drain else drain)
    return nets


def plan_islands(mos, islands, gap, name):
    """Place islands of fingers from x = 0, each with its x, finger size, fingers and nets.

    A dummy island takes the finger size of its neighbour. Returns the islands, the row's width and
    height, and its one flavour.
    """
    placed, x = [], 0.0
    for k, (first, fingers) in enumerate(islands):
        model = islands[k + 1 if k == 0 else k - 1][1][0] if fingers[0] == "D" else fingers[0]
        width, length, _ = finger_size(mos, model)
        placed.append({"x": x, "w": width, "l": length, "fingers": fingers, "nets": island_nets(mos, first, fingers)})
        x += len(fingers) * (SD + length) + SD + gap
    flavours = {finger_size(mos, device)[2] for _, fingers in islands for device in fingers if device != "D"}
    if len(flavours) != 1:
        raise SystemExit(f"layout: {name} mixes {sorted(flavours)}")
    return placed, x - gap, max(island["w"] for island in placed), flavours.pop()


def plan_units(units, order, width, gap):
    """Place resistor units of one width from x = 0, each with its top and bottom net.

    Each unit is turned so that series neighbours meet on one side. "D" is a dummy with both heads
    on vss.
    """
    segments, side_of = [], {}
    for k, name in enumerate(order):
        top, bottom = ("vss", "vss") if name == "D" else units[name]
        if name != "D":
            if side_of.get(top) == "bottom" or side_of.get(bottom) == "top":
                top, bottom = bottom, top
            side_of.setdefault(top, "top")
            side_of.setdefault(bottom, "bottom")
        segments.append({"name": name, "x": k * (width + gap) + width / 2, "top": top, "bottom": bottom})
    return segments


def bus_name(net):
    """Port name of a bus bit as the layout labels it: trim_3 stays trim_3."""
    return re.sub(r"\[(\d+)\]$", r"_\1", net)


# Shapes

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            number, kind = LAYER[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def cuts(self, layer, size, x0, y0, x1, y1, pitch):
        """Fill a box with square cuts, centred in both directions."""
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = (x0 + x1 - (nx - 1) * pitch - size) / 2
        sy = (y0 + y1 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = snap(sx + i * pitch), snap(sy + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    def label(self, text, x, y, layer="met3"):
        """Port label on a metal, in the top cell."""
        number, kind = LAYER[f"{layer}_label"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def write(self, out):
        out.parent.mkdir(parents=True, exist_ok=True)
        lib = gdstk.Library("bilrot", unit=1e-6, precision=1e-9)
        lib.add(self.cell)
        lib.write_gds(str(out))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        print(f"layout: wrote {out}, {len(self.cell.polygons)} shapes, {x1 - x0:.1f} x {y1 - y0:.1f} um")


def finish(d, out, ports, wired):
    """Write the cell, once every port has a wire that carries its label."""
    missing = [net for net in ports if net not in wired]
    if missing:
        raise SystemExit(f"layout: ports without wires: {missing}")
    d.write(out)


def command(cell, build):
    """Command line of a drawing script: build(path) writes the cell's GDS."""
    parser = argparse.ArgumentParser(description=f"Draw {cell}")
    parser.add_argument("--out", default=f"build/gds/{cell}.gds")
    build(Path(parser.parse_args().out))


def via1(d, x, y):
    d.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(d, x, y):
    d.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(d, x, y):
    d.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via_stack(d, x, y, low, high):
    """Vias with landing pads from metal low to metal high (1 to 4) at one spot."""
    pads = {1: 0.32, 2: 0.32, 3: 0.4, 4: 0.4}
    place = {1: via1, 2: via2, 3: via3}
    for level in range(low, high):
        place[level](d, x, y)
    for level in range(low, high + 1):
        half = pads[level] / 2
        d.box(f"met{level}", x - half, y - half, x + half, y + half)


# MOS fingers

def mos_row(d, x0, y0, width, length, fingers, kind, dummy=False, gate_mcon=True):
    """A row of fingers of one width and length sharing their diffusion, gates headed on top.

    Every source and drain column is contacted up to a met1 stub. A dummy row has its terminals joined in li.
    Returns the right end of the diffusion.
    """
    w, pitch = width, SD + length
    n = fingers
    x1 = x0 + n * pitch + SD
    d.box("diff", x0, y0, x1, y0 + w)
    implant = "psdm" if kind.startswith("p") else "nsdm"
    d.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    top = y0 + w

    # contact each source and drain
    for k in range(n + 1):
        cx = x0 + k * pitch + SD / 2
        count = int((w - 0.2 - 0.17) / 0.34) + 1
        lo = y0 + (w - (count - 1) * 0.34 - 0.17) / 2
        for j in range(count):
            d.box("licon", cx - 0.085, lo + j * 0.34, cx + 0.085, lo + j * 0.34 + 0.17)
        hi = lo + (count - 1) * 0.34 + 0.17
        d.box("li", cx - 0.085, lo - 0.08, cx + 0.085, hi + 0.08)
        d.cuts("mcon", 0.17, cx - 0.085, lo, cx + 0.085, hi, 0.36)
        d.box("met1", cx - STUB / 2, lo - 0.06, cx + STUB / 2, hi + 0.06)

    # draw the gates, heads on top
    d.box("npc", x0, top + 0.135, x1, top + 0.505)
    for k in range(n):
        gx = x0 + k * pitch + SD
        d.box("poly", gx, y0 - 0.13, gx + length, top + 0.485)
        count = int((length - 0.1 - 0.17) / 0.34) + 1
        span = (count - 1) * 0.34 + 0.17
        lo = gx + (length - span) / 2
        for j in range(count):
            d.box("licon", lo + j * 0.34, top + 0.235, lo + j * 0.34 + 0.17, top + 0.405)
        pad = max(span + 0.16, 0.35)
        cx = gx + length / 2
        d.box("li", cx - pad / 2, top + 0.235, cx + pad / 2, top + 0.405)
        if gate_mcon and not dummy:
            d.box("mcon", cx - 0.085, top + 0.235, cx + 0.085, top + 0.405)

    # join a dummy's terminals in li
    if dummy:
        d.box("li", x0 + SD / 2 - 0.085, y0 + 0.1, x1 - SD / 2 + 0.085, top + 0.405)
        d.box("li", x0 + SD / 2 - 0.085, y0 + 0.02, x0 + SD / 2 + 0.085, top + 0.405)
        d.box("li", x1 - SD / 2 - 0.085, y0 + 0.02, x1 - SD / 2 + 0.085, top + 0.405)
    return x1


def tap_ring(d, x0, y0, x1, y1, kind, side_x=None):
    """Tap ring with its li, and mcon plus met1 down the two sides; kind is the devices' type inside.

    The x of each side's contact column is appended to side_x.
    """
    tap_implant = "nsdm" if kind.startswith("p") else "psdm"
    for bx0, by0, bx1, by1 in [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                               (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]:
        d.box("tap", bx0, by0, bx1, by1)
        d.box(tap_implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
        horizontal = bx1 - bx0 > by1 - by0
        cx, cy = (bx0 + bx1) / 2, (by0 + by1) / 2
        if horizontal:
            d.box("li", bx0 + 0.12, cy - 0.085, bx1 - 0.12, cy + 0.085)
            d.cuts("licon", 0.17, bx0 + 0.6, cy - 0.085, bx1 - 0.6, cy + 0.085, 0.5)
        else:
            d.box("li", cx - 0.085, by0 + 0.12, cx + 0.085, by1 - 0.12)
            d.cuts("licon", 0.17, cx - 0.085, by0 + 0.6, cx + 0.085, by1 - 0.6, 0.5)
            d.cuts("mcon", 0.17, cx - 0.085, by0 + 0.6, cx + 0.085, by1 - 0.6, 0.5)
            if side_x is not None:
                side_x.append(cx)
    if kind.startswith("p"):
        d.box("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


# Resistors

def res_segment(d, x, y0, width, length):
    """One res_high_po unit with its two heads, body from y0 + HEAD; rpm and psdm are the caller's.

    Each head ends in a met1 pad.
    """
    x0, x1 = x - width / 2, x + width / 2
    top = y0 + 2 * HEAD + length
    d.box("poly", x0, y0, x1, top)
    d.box("polyres", x0, y0 + HEAD, x1, top - HEAD)
    d.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, top + 0.095)
    slots = [x - 0.355, x + 0.355] if width > 1 else [x]
    for lo, hi, li, met in [(y0 + 0.08, y0 + HEAD, (y0, y0 + HEAD + 0.08), (y0 + 0.03, y0 + HEAD + 0.055)),
                            (top - HEAD, top - 0.08, (top - HEAD - 0.08, top), (top - HEAD - 0.055, top - 0.03))]:
        for sx in slots:
            d.box("licon", sx - 0.095, lo, sx + 0.095, hi)
        d.box("li", x0, li[0], x1, li[1])
        d.cuts("mcon", 0.17, x0 + 0.08, lo + 0.1, x1 - 0.08, hi - 0.1, 0.36)
        d.box("met1", x0 + 0.05, met[0], x1 - 0.05, met[1])
    return top


def res_marker(d, x0, y0, x1, y1):
    """rpm and psdm over an array of segments whose poly spans x0..x1, y0..y1."""
    d.box("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    d.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)


# Capacitors

def mim_unit(d, cx, cy, w, l, side):
    """One MIM unit facing side (-1 left, +1 right); returns the heights of its two tabs and the x of its ledge.

    The top plate is met4 over capm. The bottom plate reaches met4 through via3 on a met3 ledge beyond the capm
    edge, and its met4 tab leaves at the lower quarter, the top plate's at the upper quarter.
    """
    d.box("capm", cx - w / 2, cy - l / 2, cx + w / 2, cy + l / 2)
    d.box("met4", cx - w / 2 + 0.2, cy - l / 2 + 0.2, cx + w / 2 - 0.2, cy + l / 2 - 0.2)
    d.cuts("via3", 0.2, cx - w / 2 + 0.4, cy - l / 2 + 0.4, cx + w / 2 - 0.4, cy + l / 2 - 0.4, 0.8)
    edge = cx + side * w / 2
    ledge = edge + side * (0.2 + LEDGE)
    d.box("met3", cx - side * (w / 2 + 0.2), cy - l / 2 - 0.2, ledge, cy + l / 2 + 0.2)
    strip = edge + side * (0.2 + LEDGE / 2)
    d.box("met4", strip - 0.4, cy - l / 2 + 0.2, strip + 0.4, cy - 0.5)
    d.cuts("via3", 0.2, strip - 0.2, cy - l / 2 + 0.4, strip + 0.2, cy - 0.7, 0.4)
    top_tab, bottom_tab = cy + l / 4, cy - l / 4
    d.box("met4", edge - side * 0.5, top_tab - TAB / 2, edge + side * (0.2 + LEDGE + 0.5), top_tab + TAB / 2)
    return top_tab, bottom_tab, strip


def gate_pads(d, x0, top, length, fingers):
    """Poly pads under the gate contacts of a mos_row whose gates are too short to enclose a contact."""
    if length >= 0.27:
        return
    for k in range(fingers):
        cx = x0 + k * (SD + length) + SD + length / 2
        d.box("poly", cx - 0.135, top + 0.155, cx + 0.135, top + 0.485)


def plan_mos_row(mos, row, gap, name):
    """Plan a MOS row of islands from x = 0 and list its pins as (net, x, side, (what, island)).

    A source or drain goes down to its rail when its net is in row["down"], and a dummy island has one
    pin, on the row's rail.
    """
    islands, row["width"], row["height"], row["flavour"] = plan_islands(mos, row["islands"], gap, name)
    row["plan"] = islands
    pins = []
    for island in islands:
        if island["fingers"][0] == "D":
            continue
        pitch = SD + island["l"]
        for k, net in enumerate(island["nets"]):
            side = "bottom" if net in row["down"] else "top"
            pins.append((net, island["x"] + k * pitch + SD / 2, side, ("sd", island)))
        for k, device in enumerate(island["fingers"]):
            pins.append((mos[device][5], island["x"] + k * pitch + SD + island["l"] / 2, "top", ("gate", island)))
    for island in islands:
        if island["fingers"][0] == "D":
            pins.append((row["rail"], island["x"] + SD / 2, "bottom", ("sd", island)))
    row["pins"] = pins
    return row


def plan_resistor_row(units, unit_length, row, gap):
    """Plan a row of resistor units of one width from x = 0 (plan_units), with a pin at each head."""
    width = row["res"]
    segments = plan_units(units[width], row["order"], width, gap)
    row["plan"] = segments
    row["width"] = len(segments) * (width + gap) - gap
    row["height"] = unit_length[width] + 2 * HEAD
    row["flavour"] = "res"
    row["pins"] = [(segment[side], segment["x"], side, ("head", None))
                   for segment in segments for side in ("top", "bottom")]
    return row


def strapped_nets(row, gap, tracked):
    """Nets of a resistor row that join only two neighbouring heads on one side, so a strap serves for a rail."""
    strapped = set()
    if row["flavour"] != "res":
        return strapped
    pitch = row["res"] + gap
    for net in {pin[0] for pin in row["pins"]}:
        spots = [(x, side) for other, x, side, _ in row["pins"] if other == net]
        xs = sorted(x for x, _ in spots)
        one_side = len({side for _, side in spots}) == 1
        if net not in tracked and one_side and len(xs) == 2 and xs[1] - xs[0] < 1.5 * pitch:
            strapped.add(net)
    return strapped


def draw_planned_row(d, row, shift, y_device, unit_length, stub, local=()):
    """Draw a row planned by plan_islands or plan_units, and run each pin to its rail by stub(net, x, y, side).

    Series heads that meet on one side are joined in met1. The nets in local get no stub.
    """
    if row["flavour"] == "res":
        width = row["res"]
        segments = row["plan"]
        for segment in segments:
            res_segment(d, segment["x"] + shift, y_device, width, unit_length[width])
        head_top = y_device + row["height"]
        res_marker(d, shift, y_device, shift + row["width"], head_top)
        for a, b in zip(segments, segments[1:]):
            for side, y in (("top", head_top - HEAD), ("bottom", y_device)):
                if a[side] == b[side]:
                    d.box("met1", a["x"] + shift, y + 0.3, b["x"] + shift, y + HEAD - 0.3)
        for net, x, side, _ in row["pins"]:
            if net not in local:
                stub(net, x + shift, head_top - 1.0 if side == "top" else y_device + 1.0, side)
        return
    for island in row["plan"]:
        mos_row(d, island["x"] + shift, y_device, island["w"], island["l"], len(island["fingers"]), row["type"],
                dummy=island["fingers"][0] == "D")
    if row["flavour"].endswith("lvt"):
        d.box("lvtn", shift - 0.18, y_device - 0.18, shift + row["width"] + 0.18, y_device + row["height"] + 0.18)
    for net, x, side, (what, island) in row["pins"]:
        if what == "gate":
            stub(net, x + shift, y_device + island["w"] + 0.175, side)
        else:
            stub(net, x + shift, y_device + (island["w"] - 0.1 if side == "bottom" else 0.1), side)
