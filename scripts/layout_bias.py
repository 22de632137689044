# Bilrot bias mirror layout

import pathlib

from drawing import RING, SD, STUB, Drawing, command, finish, mos_row, read_schematic, snap, tap_ring, via1

SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "spice" / "bilrot_bias.spice"
CELL = "bilrot_bias"

# One NMOS row from left to right, the reference diode between its copies; "D" is a dummy on vss.
# Each sink of the first amplifier and its copy for the second sit at the same distance on either side
# of the diode, so a gradient along the row gives both amplifiers errors of the same size. ibv has no
# copy and takes the far end.
ORDER = ["D", "M5", "M4", "M3", "M2", "M1", "M6", "M7", "M8", "D"]
RAIL_NET = "vss"

# Drawing sizes in um
ISLAND_GAP = 1.0
RING_GAP = 1.0      # from the diffusion to the tap ring
RAIL = 0.4
RAIL_PITCH = 0.8
RAIL_CLEAR = 0.5    # from the tap ring to the nearest rail


def devices(path=SCHEMATIC):
    """Ports and the transistors of the mirror as (flavour, w, l, fingers, drain, gate, source)."""
    ports, found = read_schematic(path, CELL)
    mos = {}
    for device in found:
        if device["kind"] != "n":
            raise SystemExit(f"layout: {device['name']} is no nfet_01v8, and the row holds only those")
        drain, gate, source, bulk = device["nets"]
        if bulk != RAIL_NET:
            raise SystemExit(f"layout: the bulk of {device['name']} is {bulk}, but the ring ties {RAIL_NET}")
        mos[device["name"]] = (device["kind"], device["w"], device["l"], int(device.get("nf", 1)),
                               drain, gate, source)
    placed = [name for name in ORDER if name != "D"]
    if sorted(placed) != sorted(mos):
        raise SystemExit(f"layout: the row places {sorted(placed)}, the schematic holds {sorted(mos)}")
    return ports, mos


PORTS, MOS = devices()


def plan():
    """Islands along the row from x = 0, each with its pins as (net, x, side, what)."""
    islands, x = [], 0.0
    for k, name in enumerate(ORDER):
        dummy = name == "D"
        model = ORDER[k + 1 if k == 0 else k - 1] if dummy else name
        _, width, length, fingers, drain, gate, source = MOS[model]
        finger_width = width / fingers
        if dummy:
            fingers = 1
        pitch = SD + length
        island = {"name": name, "x": x, "w": finger_width, "l": length, "fingers": fingers, "pins": []}

        # Source and drain columns alternate from a source, with the gates between them. A dummy's
        # terminals are joined in li, so one stub ties it to the rail.
        for column in range(1 if dummy else fingers + 1):
            net = RAIL_NET if dummy else (source if column % 2 == 0 else drain)
            side = "bottom" if net == RAIL_NET else "top"
            island["pins"].append((net, x + column * pitch + SD / 2, side, "sd"))
        if not dummy:
            for finger in range(fingers):
                island["pins"].append((gate, x + finger * pitch + SD + length / 2, "top", "gate"))
        islands.append(island)
        x += fingers * pitch + SD + ISLAND_GAP
    return islands, x - ISLAND_GAP


def build(out):
    d = Drawing(CELL)
    islands, row_width = plan()
    height = max(island["w"] for island in islands)
    margin = RING_GAP + RING

    # order the rails, the diode's net next to the row
    pins = [pin for island in islands for pin in island["pins"]]
    top_nets = []
    for name in ORDER:
        if name != "D" and MOS[name][4] == MOS[name][5] and MOS[name][4] not in top_nets:
            top_nets.append(MOS[name][4])
    top_nets += sorted({net for net, _, side, _ in pins if side == "top"} - set(top_nets))
    bottom_nets = [RAIL_NET]
    spare = [net for net in PORTS if net not in top_nets + bottom_nets]

    # place the rails, the ring and the row
    x0, x1 = -margin, row_width + margin
    rail_y = {}
    y = RAIL / 2
    for net in reversed(bottom_nets):
        rail_y[net] = y
        y += RAIL_PITCH
    ring_y0 = y - RAIL_PITCH + RAIL / 2 + RAIL_CLEAR
    y_device = ring_y0 + margin
    ring_y1 = y_device + height + margin
    y = ring_y1 + RAIL_CLEAR + RAIL / 2
    for net in top_nets + spare:
        rail_y[net] = y
        y += RAIL_PITCH

    for island in islands:
        mos_row(d, island["x"], y_device, island["w"], island["l"], island["fingers"], "n",
                dummy=island["name"] == "D")
    sides = []
    tap_ring(d, x0, ring_y0, x1, ring_y1, "n", sides)

    # run met1 stubs to the rails
    def stub(net, x, y_from):
        ry = rail_y[net]
        y_to = ry - RAIL / 2 if ry < y_from else ry + RAIL / 2
        d.box("met1", x - STUB / 2, y_from, x + STUB / 2, y_to)
        via1(d, x, ry)

    for island in islands:
        w = island["w"]
        for net, x, side, what in island["pins"]:
            if what == "gate":
                stub(net, x, y_device + w + 0.175)
            else:
                stub(net, x, y_device + (w - 0.1 if side == "bottom" else 0.1))
    for x in sides:
        stub(RAIL_NET, x, ring_y1 - 0.2)

    # draw met2 rails across the cell and label the ports
    for net, ry in rail_y.items():
        d.box("met2", x0, ry - RAIL / 2, x1, ry + RAIL / 2)
        if net in PORTS:
            d.label(net, snap((x0 + x1) / 2), ry, layer="met2")
    finish(d, out, PORTS, rail_y)


if __name__ == "__main__":
    command("bilrot_bias", build)
