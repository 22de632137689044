"""Saturation headroom of the analog blocks"""

import re

from bilrot import sim

# Blocks whose every conducting transistor must be saturated, with their instance path in bilrot_core
SATURATED_BLOCKS = {"bilrot_ota": "xdut.xopen.xrot.xota", "bilrot_vcm": "xdut.xopen.xvcm",
                    "bilrot_bias": "xdut.xopen.xbias"}
FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
CODES = (0, 8)

# The fixed loads of one side, by their nets, so that every finger of an extracted layout counts.
# Extraction may name either end of a finger its drain.
FIXED_LOAD = ("s1p", "nfix", "sp")

# A device below this current is off (a dummy or a device starved on purpose) and is not judged
ON_CURRENT = 1e-7


class Device:
    def __init__(self, block, name, nets, model):
        self.block = block
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.model = model

    @property
    def probe(self):
        return f"@m.{SATURATED_BLOCKS[self.block]}.{self.name}.m{self.model}".lower()

    @property
    def label(self):
        return f"{self.block}/{self.name} (d={self.drain} g={self.gate} s={self.source})"


def devices(netlist_text):
    """Every transistor of the saturated blocks, read from the netlist that the run simulates."""
    found, block = [], None
    text = re.sub(r"\n\+", " ", netlist_text)
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            block = words[1].lower() if words[1].lower() in SATURATED_BLOCKS else None
        elif keyword == ".ends":
            block = None
        elif block and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) == 5 and FET.match(nodes[4]):
                found.append(Device(block, words[0], nodes[:4], nodes[4]))
    for name in SATURATED_BLOCKS:
        if not any(device.block == name for device in found):
            raise sim.SimulationError(f"no transistor of {name} found in the netlist")
    return found


def main():
    conditions = sim.Conditions.from_environment()
    judged = [device for device in devices(conditions.netlist.read_text()) if device.drain != device.source]
    print(f"headroom: {len(judged)} transistors of {', '.join(SATURATED_BLOCKS)}", flush=True)

    # Probe every transistor at each code's operating point
    control = []
    for code in CODES:
        control += sim.alter_code(code, conditions.vdd)
        control.append("op")
        control += sim.echo_point(f"out{code}", "(v(out_p)+v(out_n))/2")
        for index, device in enumerate(judged):
            control += sim.echo_point(f"d{code}_{index}", f"{device.probe}[vds]", f"{device.probe}[vdsat]",
                                      f"{device.probe}[id]")
        control.append("destroy all")
    # Keep the Sparse solver here. With KLU the two operating points at ff_cold fall back to a transient.
    circuit = sim.static_circuit(conditions.vdd)
    output = sim.run(conditions, "headroom", sim.deck(conditions, "headroom", circuit, control, options="reltol=1e-4"))

    # Least margin of drain-source voltage above saturation
    margins = []
    for code in CODES:
        for index, device in enumerate(judged):
            (vds, vdsat, current), = sim.points(output, f"d{code}_{index}", 1)
            if abs(current) >= ON_CURRENT:
                margins.append((abs(vds) - abs(vdsat), code, device, vds, vdsat))
    if not margins:
        raise sim.SimulationError("no transistor conducts")
    margins.sort(key=lambda row: row[0])
    for margin, code, device, vds, vdsat in margins[:6]:
        print(f"code {code}: {device.label}: |vds| {abs(vds):.3f} V, |vdsat| {abs(vdsat):.3f} V, "
              f"margin {1000 * margin:.0f} mV")
    print(f"least_margin_mv = {1000 * margins[0][0]:.1f}")

    # Report the fixed-load current and output common mode, where a resistor ratio slip shows first
    drain, gate, source = FIXED_LOAD
    loads = [index for index, device in enumerate(judged)
             if device.block == "bilrot_ota" and device.gate == gate and {device.drain, device.source} == {drain, source}]
    if not loads:
        raise sim.SimulationError(f"no fixed-load transistor on nets {FIXED_LOAD}")
    current = sum(abs(sim.points(output, f"d0_{index}", 1)[0][2]) for index in loads)
    (common_mode,), = sim.points(output, "out0", 1)
    print(f"fixed load: {len(loads)} transistors")
    print(f"fixed_load_ua = {1e6 * current:.2f}")
    print(f"out_cm_error_mv = {1000 * (common_mode - conditions.vdd / 3):.2f}")


if __name__ == "__main__":
    main()
