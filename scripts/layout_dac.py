# Bilrot weight DAC layout

import pathlib

from drawing import (HEAD, RING, SD, STUB, Drawing, command, finish, gate_pads, mos_row, read_schematic,
                     res_marker, res_segment, tap_ring, via1, via2)

SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "spice" / "bilrot_dac.spice"
CELL = "bilrot_dac"

# Drawing sizes in um
RES_GAP = 1.0
ISLAND_GAP = 1.0
RING_GAP = 1.0
RES_MARGIN = 0.2      # more room inside a resistor ring, for rpm
GROUP_GAP = 3.0
BAND_GAP = 0.5
RAIL = 0.4
RAIL_PITCH = 0.8
BAR = 0.3
TRACK = 0.4
TRACK_PITCH = 1.0
TRACK_CLEAR = 2.0

# Common-centroid order of the signal legs, one a pair of columns: group and side, the left half of the array
# and the centre. The right half mirrors it with each leg's side kept, so that every group's legs of one side
# have their centroid on the axis. Group 0's two legs sit either side of it.
HALF = [(3, "p"), (3, "n"), (2, "p"), (3, "n"), (3, "p"), (2, "n"), (3, "p"), (3, "n"), (2, "p"), (3, "n"),
        (3, "p"), (2, "n"), (1, "p"), (1, "n"), (0, "p")]

# Gate rails over the switches, from the bottom up
GATE_RAILS = [f"{name}_{k}" for k in (3, 2, 1, 0) for name in ("pos", "neg", "off")]


class Schematic:
    """Devices of the DAC's schematic, found by their nets."""

    def __init__(self, path=SCHEMATIC):
        self.ports, found = read_schematic(path, CELL)
        self.mos = [device for device in found if device["kind"] != "res"]
        self.res = [device for device in found if device["kind"] == "res"]
        widths = {(device["w"], device["l"]) for device in self.res}
        if len(widths) != 1:
            raise SystemExit(f"layout: the DAC's resistors are not one unit: {sorted(widths)}")
        self.res_w, self.res_l = widths.pop()
        self.used = set()

    def at(self, net):
        """MOS devices with a drain or source on net."""
        return [device for device in self.mos if net in (device["nets"][0], device["nets"][2])]

    def between(self, a, b, gate=None):
        """The one MOS device from a to b, with the gate given."""
        found = [device for device in self.mos
                 if {device["nets"][0], device["nets"][2]} == {a, b} and device["name"] not in self.used
                 and (gate is None or device["nets"][1] == gate)]
        if len(found) != 1:
            raise SystemExit(f"layout: {len(found)} devices from {a} to {b} with gate {gate}")
        self.used.add(found[0]["name"])
        return found[0]


def legs(schematic):
    """Signal legs and dummy legs by group, with their switches."""
    signal, dummy = {}, {}
    for resistor in schematic.res:
        a, b = resistor["nets"]
        if a == "vcm":
            switch, = schematic.at(b)
            group = int(switch["nets"][1].split("_")[-1])
            target = switch["nets"][2] if switch["nets"][0] == b else switch["nets"][0]
            schematic.used.add(switch["name"])
            dummy.setdefault((group, target), []).append({"res": resistor, "node": b, "switch": switch,
                                                          "target": target})
        else:
            side = a.split("_")[-1]
            switches = {}
            for device in schematic.at(b):
                other = device["nets"][2] if device["nets"][0] == b else device["nets"][0]
                switches[other] = device
                schematic.used.add(device["name"])
            if set(switches) != {"sum_p", "sum_n", "vcm"}:
                raise SystemExit(f"layout: leg {b} switches to {sorted(switches)}")
            group = int(switches["vcm"]["nets"][1].split("_")[-1])
            signal.setdefault((group, side), []).append({"res": resistor, "node": b, "switches": switches})
    return signal, dummy


def leg_order(signal, dummy):
    """Pairs of a signal leg and a dummy leg from left to right, in the common-centroid order."""
    mirror = HALF[:-1][::-1]
    order = HALF + [(0, "n")] + mirror
    pairs = []
    for group, side in order:
        leg = signal[(group, side)].pop(0)
        pairs.append((leg, dummy[(group, f"sum_{side}")].pop(0)))
    left = [key for key, items in list(signal.items()) + list(dummy.items()) if items]
    if left:
        raise SystemExit(f"layout: legs left out of the order: {left}")
    return pairs


def decode_islands(schematic):
    """Decode islands as (net chain, devices), NMOS and PMOS, from the schematic by nets."""
    nmos, pmos = [], []
    for k in (3, 2, 1, 0):
        off, pos, neg, mag = f"off_{k}", f"pos_{k}", f"neg_{k}", f"mag_{k}"
        pos_mid = next(device for device in schematic.at(pos)
                       if device["kind"] == "p" and device["nets"][1] == "sign")
        pos_mid = pos_mid["nets"][2] if pos_mid["nets"][0] == pos else pos_mid["nets"][0]
        neg_mid = next(device for device in schematic.at(neg)
                       if device["kind"] == "p" and device["nets"][1] == "sign_b")
        neg_mid = neg_mid["nets"][2] if neg_mid["nets"][0] == neg else neg_mid["nets"][0]
        chain = [off, "vss", pos, "vss", neg, "vss"]
        gates = [mag, off, "sign", off, "sign_b"]
        if k == 0:
            chain.append("sign_b")
            gates.append("sign")
        nmos.append((chain, [schematic.between(a, b, g) for a, b, g in zip(chain, chain[1:], gates)]))
        chain = [pos, pos_mid, "vdd", neg_mid, neg]
        gates = ["sign", off, off, "sign_b"]
        pmos.append((chain, [schematic.between(a, b, g) for a, b, g in zip(chain, chain[1:], gates)]))
        chain = [off, "vdd"] + (["sign_b"] if k == 0 else [])
        gates = [mag] + (["sign"] if k == 0 else [])
        pmos.append((chain, [schematic.between(a, b, g) for a, b, g in zip(chain, chain[1:], gates)]))
    return nmos, pmos


class Bands:
    """Horizontal met2 rails in bands, met1 stubs down or up to them, met3 tracks at the sides."""

    def __init__(self, d):
        self.d = d
        self.rail_y = {}
        self.pins = {}

    def band(self, name, nets, y):
        """Rails of a band from y upwards, the first net lowest; returns the top of the band."""
        y += BAND_GAP + RAIL / 2
        for net in nets:
            self.rail_y[(name, net)] = y
            y += RAIL_PITCH
        return y - RAIL_PITCH + RAIL / 2 + BAND_GAP

    def stub(self, band, net, x, y_from):
        ry = self.rail_y[(band, net)]
        y_to = ry - RAIL / 2 if ry < y_from else ry + RAIL / 2
        self.d.box("met1", x - STUB / 2, y_from, x + STUB / 2, y_to)
        via1(self.d, x, ry)
        self.pins.setdefault((band, net), []).append(x)

    def match(self, band, nets):
        """Give the rails of nets one common span."""
        xs = [x for net in nets for x in self.pins[(band, net)]]
        for net in nets:
            self.pins[(band, net)] += [min(xs), max(xs)]

    def draw(self, track_x, ports):
        """Rails out to the tracks of their nets, the tracks, and port labels on the rails."""
        spans = {}
        for (band, net), ry in self.rail_y.items():
            xs = list(self.pins.get((band, net), []))
            if not xs:
                raise SystemExit(f"layout: rail {net} of band {band} reaches nothing")
            if net in track_x:
                xs.append(track_x[net])
                spans.setdefault(net, []).append(ry)
            x0, x1 = min(xs) - 0.3, max(xs) + 0.3
            self.d.box("met2", x0, ry - RAIL / 2, x1, ry + RAIL / 2)
            if net in ports and net not in track_x:
                self.d.label(net, (x0 + x1) / 2, ry, layer="met2")
        for net, x in track_x.items():
            ys = spans.get(net, [])
            if len(ys) < 2:
                raise SystemExit(f"layout: track {net} joins {len(ys)} rails")
            self.d.box("met3", x - TRACK / 2, min(ys) - 0.6, x + TRACK / 2, max(ys) + 0.6)
            for ry in ys:
                via2(self.d, x, ry)
            if net in ports:
                self.d.label(net, x, (min(ys) + max(ys)) / 2, layer="met3")


def ring_ties(bands, band, net, ring):
    """Stubs down both contact columns of a tap ring to its rail below."""
    x0, _, x1, y1 = ring
    for sx in (x0 + RING / 2, x1 - RING / 2):
        bands.stub(band, net, sx, y1 - 0.2)


def build(out, path=SCHEMATIC):
    schematic = Schematic(path)
    signal, dummy = legs(schematic)
    pairs = leg_order(signal, dummy)
    nmos, pmos = decode_islands(schematic)
    unplaced = [device["name"] for device in schematic.mos if device["name"] not in schematic.used]
    if unplaced:
        raise SystemExit(f"layout: devices with no place: {unplaced}")

    d = Drawing(CELL)
    bands = Bands(d)
    res_w, res_l = schematic.res_w, schematic.res_l
    pitch = res_w + RES_GAP
    columns = 2 * len(pairs) + 2
    width = columns * pitch - RES_GAP
    switch = pairs[0][0]["switches"]["vcm"]
    switch_w, switch_l = switch["w"], switch["l"]
    finger = SD + switch_l
    island = 2 * finger + SD
    if pitch - island < 0.4:
        raise SystemExit(f"layout: two switches of {switch_w} um do not fit a resistor pitch of {pitch} um")

    # Bottom rails: inputs, vcm of the dummies, vss
    y = bands.band("inputs", ["vss", "vcm", "in_n", "in_p"], 0.0)

    # Resistor array in its tap ring, an end dummy at each side
    margin = RING_GAP + RES_MARGIN
    res_ring = (-margin - RING, y, width + margin + RING, y + 2 * (margin + RING) + res_l + 2 * HEAD)
    y_res = y + margin + RING
    head_top = y_res + res_l + 2 * HEAD
    for column in range(columns):
        res_segment(d, column * pitch + res_w / 2, y_res, res_w, res_l)
    res_marker(d, 0, y_res, width, head_top)
    tap_ring(d, *res_ring, "n")
    ring_ties(bands, "inputs", "vss", res_ring)

    # Bottom heads to the input rails
    column_x = [column * pitch + res_w / 2 for column in range(columns)]
    bottom_nets = ["vss"]
    for leg, spare in pairs:
        bottom_nets += [leg["res"]["nets"][0], spare["res"]["nets"][0]]
    bottom_nets.append("vss")
    for x, net in zip(column_x, bottom_nets):
        bands.stub("inputs", net, x, y_res + 1.0)

    # Summing rails between the array and the switches, the leg bars below them
    y_bar = res_ring[3] + BAND_GAP + BAR / 2
    y = bands.band("sum", ["vss", "vcm", "sum_p", "sum_n"], y_bar + BAR / 2)
    for x in (column_x[0], column_x[-1]):
        bands.stub("sum", "vss", x, head_top - 1.0)

    # Switch row: per pair a vcm, leg, sum_a island and a leg, sum_b, dummy island
    switch_ring = (res_ring[0], y, res_ring[2], y + 2 * (RING_GAP + RING) + switch_w)
    y_sw = y + RING_GAP + RING
    top = y_sw + switch_w
    gate_pins = []
    x_first = x_last = None
    for index, (leg, spare) in enumerate(pairs):
        x_res = column_x[1 + 2 * index]
        x_spare = column_x[2 + 2 * index]
        z0 = x_res - pitch / 2
        b = spare["target"]
        a = "sum_n" if b == "sum_p" else "sum_p"
        first = (z0, [leg["switches"]["vcm"], leg["switches"][a]], ["vcm", leg["node"], a])
        second = (z0 + pitch, [leg["switches"][b], spare["switch"]], [leg["node"], b, spare["node"]])
        for x0, devices, nets in (first, second):
            for device in devices:
                if (device["w"], device["l"]) != (switch_w, switch_l):
                    raise SystemExit(f"layout: {device['name']} is not the size of the other switches")
            mos_row(d, x0, y_sw, switch_w, switch_l, 2, "n")
            gate_pads(d, x0, top, switch_l, 2)
            x_first = x0 if x_first is None else x_first
            x_last = x0 + island
            for k, device in enumerate(devices):
                gate_pins.append((device["nets"][1], x0 + k * finger + SD + switch_l / 2))
            for k, net in enumerate(nets):
                sx = x0 + k * finger + SD / 2
                if net == leg["node"] and x0 == z0:
                    d.box("met1", sx - STUB / 2, head_top - 1.0, sx + STUB / 2, y_sw + switch_w / 2)
                elif net == leg["node"]:
                    d.box("met1", sx - STUB / 2, y_bar - BAR / 2, sx + STUB / 2, y_sw + switch_w / 2)
                    d.box("met1", z0 + finger + SD / 2 - STUB / 2, y_bar - BAR / 2, sx + STUB / 2, y_bar + BAR / 2)
                elif net == spare["node"]:
                    if abs(sx - x_spare) > res_w / 2 - 0.2:
                        raise SystemExit("layout: a dummy switch is off its resistor's head")
                    d.box("met1", sx - STUB / 2, head_top - 1.0, sx + STUB / 2, y_sw + switch_w / 2)
                else:
                    bands.stub("sum", net, sx, y_sw + switch_w / 2)
        if abs(z0 + finger + SD / 2 - x_res) > res_w / 2 - 0.2:
            raise SystemExit("layout: a leg switch is off its resistor's head")
    bands.match("sum", ["sum_p", "sum_n"])
    d.box("nsdm", x_first - 0.125, y_sw - 0.125, x_last + 0.125, top + 0.125)
    tap_ring(d, *switch_ring, "n")
    ring_ties(bands, "sum", "vss", switch_ring)

    # Gate rails over the switches
    y = bands.band("gates", GATE_RAILS, switch_ring[3])
    for net, gx in gate_pins:
        bands.stub("gates", net, gx, top + 0.175)

    # Decode: NMOS and PMOS rows side by side, outputs down and gates up
    groups = []
    for kind, islands in (("n", nmos), ("p", pmos)):
        placed, x = [], 0.0
        for chain, devices in islands:
            w, length = devices[0]["w"], devices[0]["l"]
            if any((device["w"], device["l"]) != (w, length) for device in devices):
                raise SystemExit(f"layout: island {chain} mixes sizes")
            placed.append((x, w, length, chain, devices))
            x += len(devices) * (SD + length) + SD + ISLAND_GAP
        groups.append({"kind": kind, "islands": placed, "width": x - ISLAND_GAP,
                       "height": max(w for _, w, *_ in placed)})
    outer = [group["width"] + 2 * (RING_GAP + RING) for group in groups]
    left = width / 2 - (sum(outer) + GROUP_GAP) / 2
    decode_nets = ["vss", "vdd", "sign_b"] + [f"{name}_{k}" for k in (3, 2, 1, 0) for name in ("off", "pos", "neg")]
    y = bands.band("outputs", decode_nets, y)
    y_dec = y + RING_GAP + RING
    tops = []
    for group, size in zip(groups, outer):
        group["ring"] = (left, y, left + size, y + 2 * (RING_GAP + RING) + group["height"])
        shift = left + RING_GAP + RING
        for x0, w, length, chain, devices in group["islands"]:
            mos_row(d, shift + x0, y_dec, w, length, len(devices), group["kind"])
            gate_pads(d, shift + x0, y_dec + w, length, len(devices))
            for k, net in enumerate(chain):
                if net in decode_nets:
                    bands.stub("outputs", net, shift + x0 + k * (SD + length) + SD / 2, y_dec + w / 2)
            for k, device in enumerate(devices):
                tops.append((device["nets"][1], shift + x0 + k * (SD + length) + SD + length / 2, y_dec + w + 0.175))
        tap_ring(d, *group["ring"], group["kind"])
        ring_ties(bands, "outputs", "vss" if group["kind"] == "n" else "vdd", group["ring"])
        left += size + GROUP_GAP
    y = bands.band("inputs_logic", ["sign_b"] + [f"off_{k}" for k in (3, 2, 1, 0)] + ["sign"]
                   + [f"mag_{k}" for k in (3, 2, 1, 0)], max(group["ring"][3] for group in groups))
    for net, gx, gy in tops:
        bands.stub("inputs_logic", net, gx, gy)

    # Tracks at both sides, the decode's nets on the left, vss and vcm on the right
    left_tracks = ["sign_b"] + [f"{name}_{k}" for k in (3, 2, 1, 0) for name in ("off", "pos", "neg")]
    right_tracks = ["vss", "vcm"]
    track_x = {}
    for k, net in enumerate(left_tracks):
        track_x[net] = res_ring[0] - TRACK_CLEAR - k * TRACK_PITCH
    for k, net in enumerate(right_tracks):
        track_x[net] = res_ring[2] + TRACK_CLEAR + k * TRACK_PITCH
    bands.draw(track_x, schematic.ports)

    labelled = {net for (_, net) in bands.rail_y} | set(track_x)
    finish(d, out, schematic.ports, labelled)


if __name__ == "__main__":
    command("bilrot_dac", build)
