#!/usr/bin/env python3
"""Merge parallel fingers in an extracted netlist"""

# In the kit's models (libs.tech/ngspice under $PDK_ROOT) every mismatch term of a MOS scales as
# 1/sqrt(l*w*mult), where w is the width of all fingers together and nf does not appear. ngspice picks
# the model bin from w/nf. A merged device therefore gets the summed w, nf equal to its finger count and
# no mult, so that it draws the mismatch of its whole area and stays in the bin of one finger.

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
MOS_KEYS = {"w", "l", "ad", "as", "pd", "ps", "nf"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the number '{text}'")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def show(value):
    return f"{value:.10g}"


def logical_lines(text, source):
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{index}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((index, line))
    return lines


class Transistor:
    def __init__(self, words, where):
        self.name = words[0]
        nodes = [word for word in words[1:] if "=" not in word]
        settings = [word for word in words[1:] if "=" in word]
        if len(nodes) != 5 or words[1:6] != nodes:
            raise NetlistError(f"{where}: a transistor needs four nets and a model before its parameters")
        self.drain, self.gate, self.source, self.bulk, self.model = nodes
        self.values = {}
        for setting in settings:
            key, _, value = setting.partition("=")
            self.values[key.lower()] = number(value, where)
        if "w" not in self.values or "l" not in self.values:
            raise NetlistError(f"{where}: a transistor needs w and l")
        self.fingers = self.values.get("nf", 1.0)
        if self.fingers < 1 or self.fingers != int(self.fingers):
            raise NetlistError(f"{where}: nf must be a whole number")

    @property
    def mergeable(self):
        return set(self.values) <= MOS_KEYS

    @property
    def key(self):
        finger_width = self.values["w"] / self.fingers
        return (self.model.lower(), show(self.values["l"]), show(finger_width), self.gate, self.bulk,
                tuple(sorted((self.drain, self.source))))

    def junction(self, net):
        """Area and perimeter of the junction on one net, both ends counted where drain and source are shorted."""
        area = perimeter = 0.0
        if self.drain == net:
            area, perimeter = self.values.get("ad", 0.0), self.values.get("pd", 0.0)
        if self.source == net:
            area += self.values.get("as", 0.0)
            perimeter += self.values.get("ps", 0.0)
        return area, perimeter


def merge_transistors(group):
    first = group[0]
    width = sum(device.values["w"] for device in group)
    fingers = sum(device.fingers for device in group)
    if first.drain == first.source:
        drain = [sum(device.values.get(key, 0.0) for device in group) for key in ("ad", "pd")]
        source = [sum(device.values.get(key, 0.0) for device in group) for key in ("as", "ps")]
    else:
        drain = [sum(part) for part in zip(*(device.junction(first.drain) for device in group))]
        source = [sum(part) for part in zip(*(device.junction(first.source) for device in group))]
    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model,
             f"ad={show(drain[0])}", f"pd={show(drain[1])}", f"as={show(source[0])}", f"ps={show(source[1])}",
             f"w={show(width)}", f"l={show(first.values['l'])}"]
    if fingers > 1:
        words.append(f"nf={fingers:.0f}")
    return " ".join(words)


def merge(text, source="netlist"):
    """Return the merged netlist text and the counts of devices and capacitors before and after."""
    entries = []
    transistors, capacitors = {}, {}
    counts = {"mos_in": 0, "mos_out": 0, "cap_in": 0, "cap_out": 0}
    subcircuits = 0

    for index, line in logical_lines(text, source):
        where = f"{source}:{index}"
        words = line.split()
        letter = words[0][0].lower()

        # Drop comments, and keep the subcircuit header and globals exactly
        if letter == "*":
            continue
        if letter == ".":
            card = words[0].lower()
            if card == ".subckt":
                subcircuits += 1
                if subcircuits > 1:
                    raise NetlistError(f"{where}: only one flat subcircuit is read")
            elif card not in (".ends", ".global"):
                raise NetlistError(f"{where}: cannot read the card '{words[0]}'")
            entries.append(("text", line))

        # Group transistors by model, size, gate, bulk and the pair of drain and source
        elif letter == "x":
            if len(words) < 3:
                raise NetlistError(f"{where}: cannot read '{line}'")
            model = next((word for word in reversed(words[1:]) if "=" not in word), "")
            if not MOS.match(model):
                entries.append(("text", line))
                continue
            device = Transistor(words, where)
            counts["mos_in"] += 1
            if not device.mergeable:
                entries.append(("text", line))
                counts["mos_out"] += 1
            elif device.key in transistors:
                transistors[device.key].append(device)
            else:
                transistors[device.key] = [device]
                entries.append(("mos", device.key))
                counts["mos_out"] += 1

        # Sum capacitors between the same two nets
        elif letter == "c":
            if len(words) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nets and a value")
            farads = number(words[3], where)
            pair = tuple(sorted(words[1:3]))
            counts["cap_in"] += 1
            if pair in capacitors:
                capacitors[pair][1] += farads
            else:
                capacitors[pair] = [words[0], farads]
                entries.append(("cap", pair))
                counts["cap_out"] += 1

        # Leave resistors alone
        elif letter == "r":
            if len(words) < 4 or "=" in words[3]:
                raise NetlistError(f"{where}: a resistor needs two nets and a value")
            number(words[3], where)
            entries.append(("text", line))
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")

    if subcircuits != 1 or not any(kind == "text" and value.lower().startswith(".ends") for kind, value in entries):
        raise NetlistError(f"{source}: no complete .subckt found")

    lines = []
    for kind, value in entries:
        if kind == "text":
            lines.append(value)
        elif kind == "mos":
            lines.append(merge_transistors(transistors[value]))
        else:
            name, farads = capacitors[value]
            lines.append(f"{name} {value[0]} {value[1]} {show(farads)}")
    return lines, counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="flat netlist written by signoff extract")
    parser.add_argument("target", type=Path, help="merged netlist to write")
    args = parser.parse_args()

    try:
        lines, counts = merge(args.source.read_text(), str(args.source))
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_fingers: {error}")

    name = next(line.split()[1] for line in lines if line.lower().startswith(".subckt"))
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text("\n".join([f"* {name}, Magic's extraction with parallel fingers merged", *lines, ""]))
    print(f"merge_fingers: {name}: {counts['mos_in']} transistors to {counts['mos_out']}, "
          f"{counts['cap_in']} capacitors to {counts['cap_out']}, wrote {args.target}")


if __name__ == "__main__":
    main()
