"""Bilrot model parameters from block simulations"""

import cmath
import math
import re

import numpy

from bilrot import sim, trim

MODEL = sim.ROOT / "build" / "model" / "bilrot.osdi"
GROUPS = 4

# Loads that the core puts on the nets between blocks, and its feedback legs
WIRE_LOAD = re.compile(r"^cw\w+\s+(\w+)\s+vss\s+([0-9.]+)f\s*$", re.M | re.I)
FEEDBACK_LEG = re.compile(r"^(x[rm]fp1)\s+(.*)$", re.M | re.I)

# Frequencies of the amplifier fit, Hz
GAIN_FREQ = 100.0
FIT_FREQS = [2e5, 5e5, 1e6, 2e6, 4e6, 8e6, 1.6e7, 3.2e7]


def core_wire_loads():
    """Estimated wire capacitance of the core on each net between blocks, F."""
    text = sim.CORE.read_text()
    loads = {node.lower(): float(value) * 1e-15 for node, value in WIRE_LOAD.findall(text)}
    for node in ("i_p", "q_p", "sum_p", "out_p", "out_n", "vcm"):
        if node not in loads:
            raise sim.SimulationError(f"no estimated wire load on {node} in {sim.CORE}")
    return loads


def feedback_leg():
    """The core's lines of one feedback unit leg (resistor and always-on switch), as text with its nets."""
    found = dict((name.lower(), rest) for name, rest in FEEDBACK_LEG.findall(sim.CORE.read_text()))
    if set(found) != {"xrfp1", "xmfp1"}:
        raise sim.SimulationError(f"no feedback unit leg xrfp1, xmfp1 in {sim.CORE}")
    return found["xrfp1"], found["xmfp1"]


def admittances(output, tag, count):
    """Complex admittances from POINT lines of real and imaginary parts."""
    return [complex(real, imag) for real, imag in sim.points(output, tag, count)]


def echo_admittance(tag, source):
    # The current into the block is the one leaving the source's positive node
    return sim.echo_point(tag, f"-real(i({source}))", f"-imag(i({source}))")


# Quadrature network

QUAD_PORTS = ["in_p", "in_n", "i_p", "i_n", "q_p", "q_n"]


def temperature_lines(temp):
    return [] if temp is None else [f"option temp={temp}"]


def network_deck(vdd, drive, temp=None):
    """The network alone with every signal port held at vdd/3 and one driven, each trim code in turn."""
    lines = [f"vsup vdd 0 dc {vdd}", f"vbias bias 0 dc {vdd / 3:.4g}"]
    lines += [f"vp{port} {port} bias dc 0 ac {1 if port == drive else 0}" for port in QUAD_PORTS]
    lines.append("xquad in_p in_n i_p i_n q_p q_n trim_3 trim_2 trim_1 trim_0 vdd 0 bilrot_quad")
    lines += [f"v{pin} {pin} 0 dc 0" for pin in sim.TRIM_PINS]
    control = temperature_lines(temp)
    for code in range(trim.TRIM_CODES):
        control += sim.alter_trim(code, vdd)
        control.append(f"ac lin 1 {sim.FREQ:g} {sim.FREQ:g}")
        for port in QUAD_PORTS:
            control += echo_admittance(f"y{port}", f"vp{port}")
        control.append("destroy all")
    return lines, control


def fit_network(conditions, vdd, temp=None, label="model"):
    """R and C of the RC-CR network per trim code, fitted as C = fixed + step * code."""
    omega = 2 * math.pi * sim.FREQ
    found = {}
    for drive in ("in_p", "i_p", "q_p"):
        circuit, control = network_deck(vdd, drive, temp)
        output = sim.run(conditions, f"{label}_network_{drive}", sim.deck(conditions, f"network from {drive}", circuit,
                                                                         control, options="reltol=1e-4"))
        found[drive] = {port: admittances(output, f"y{port}", trim.TRIM_CODES) for port in QUAD_PORTS}

    # Lowpass R from the transfer, its C from the I node
    r_lp = [-1 / y.real for y in found["in_p"]["i_p"]]
    c_lp = [(y - 1 / r).imag / omega for y, r in zip(found["i_p"]["i_p"], r_lp)]

    # Highpass C from the transfer, the shunt from Q to Q
    c_hp = [-y.imag / omega for y in found["in_p"]["q_p"]]
    r_hp = [-1 / (2 * y.real) for y in found["q_p"]["q_n"]]
    c_q = [y.imag / omega - c for y, c in zip(found["q_p"]["q_p"], c_hp)]

    # Input load apart from the highpass
    c_in = [y.imag / omega - c for y, c in zip(found["in_p"]["in_p"], c_hp)]

    codes = list(range(trim.TRIM_CODES))
    lp_fixed, lp_step = line_fit(codes, c_lp, "lowpass C")
    hp_fixed, hp_step = line_fit(codes, c_hp, "highpass C")
    in_fixed, in_step = line_fit([trim.TRIM_CODES - 1 - code for code in codes], c_in, "input C")
    # The Q node's own C is a parasitic of under a pF beside the highpass C. The drawn trim wiring
    # makes it bend by about 0.1 pF over the codes, so its fit is judged against the node's whole C.
    q_fixed, q_step = line_fit(codes, c_q, "Q node C", scale=max(c + h for c, h in zip(c_q, c_hp)))
    return {
        "r_lp": mean_of(r_lp, "lowpass R"), "r_hp": mean_of(r_hp, "highpass shunt"),
        "c_lp_fixed": lp_fixed, "c_lp_step": lp_step, "c_hp_fixed": hp_fixed, "c_hp_step": hp_step,
        "c_in_fixed": max(in_fixed, 0.0), "c_in_step": max(in_step, 0.0), "c_q_network": q_fixed, "c_q_step": q_step,
    }


def line_fit(codes, values, what, scale=None):
    """Least-squares fixed + step * code, refusing a fit that leaves more than 0.5 % of the span.

    The span is the largest value, or scale where given.
    """
    step, fixed = numpy.polyfit(codes, values, 1)
    residual = max(abs(value - fixed - step * code) for code, value in zip(codes, values))
    span = max(abs(value) for value in values) if scale is None else scale
    print(f"model fit: {what} {fixed * 1e12:.4f} pF + {step * 1e12:.5f} pF per code, "
          f"worst residual {100 * residual / span:.3f} %", flush=True)
    if residual > 0.005 * span:
        raise sim.SimulationError(f"{what} does not follow fixed + step * code within 0.5 %")
    return float(fixed), float(step)


def mean_of(values, what):
    spread = (max(values) - min(values)) / abs(numpy.mean(values))
    if not all(math.isfinite(value) and value > 0 for value in values) or spread > 0.01:
        raise sim.SimulationError(f"{what} is not one positive value over the trim codes: {values}")
    return float(numpy.mean(values))


# Weight DAC

DAC_PORTS = ["in_p", "in_n", "sum_p", "sum_n", "vcm"]
DAC_PINS = ["sign", "mag_3", "mag_2", "mag_1", "mag_0"]
DAC_LEG = re.compile(r"^(XRleg_p0_0|XMsp_p0_0)\s+(.*)$", re.M | re.I)


def dac_unit_leg():
    """A copy of the DAC's group 0 leg and its sum_p switch, from bias through probe_leg back to bias.

    The extracted DAC's devices are renumbered, so its own leg cannot be probed by name.
    """
    text = sim.DAC_SCHEMATIC.read_text()
    found = {name.lower(): rest.split("$")[0].split() for name, rest in DAC_LEG.findall(text)}
    if set(found) != {"xrleg_p0_0", "xmsp_p0_0"}:
        raise sim.SimulationError(f"no unit leg XRleg_p0_0, XMsp_p0_0 in {sim.DAC_SCHEMATIC}")
    resistor, switch = found["xrleg_p0_0"], found["xmsp_p0_0"]
    return [f"xrprobe bias probe_leg 0 {' '.join(resistor[3:])}",
            f"xmprobe probe_leg vdd bias 0 {' '.join(switch[4:])}"]


def dac_levels(magnitude, vdd):
    return [f"alter v{pin} dc={vdd * ((magnitude >> (3 - index)) & 1):.4g}" for index, pin in enumerate(DAC_PINS[1:])]


def fit_dac(conditions, vdd, temp=None, label="model"):
    """Unit leg, switch, group conductances and node capacitances of one weight DAC, at positive sign."""
    omega = 2 * math.pi * sim.FREQ
    lines = [f"vsup vdd 0 dc {vdd}", f"vbias bias 0 dc {vdd / 3:.4g}"]
    lines += [f"vp{port} {port} bias dc 0 ac 0" for port in DAC_PORTS]
    lines.append("xdac in_p in_n sum_p sum_n vcm sign mag_3 mag_2 mag_1 mag_0 vdd 0 bilrot_dac")
    lines += [f"v{pin} {pin} 0 dc 0" for pin in DAC_PINS]
    lines += dac_unit_leg()

    # Group n alone, driven from the input, then every group but n, driven from vcm
    control = temperature_lines(temp)
    for group in range(GROUPS):
        control += dac_levels(1 << group, vdd)
        control += ["alter vpin_p ac=1", "alter vpvcm ac=0", f"ac lin 1 {sim.FREQ:g} {sim.FREQ:g}"]
        control += echo_admittance("legs", "vpsum_p") + echo_admittance("input", "vpin_p")
        control += ["destroy all"]
        control += dac_levels(15 - (1 << group), vdd)
        control += ["alter vpin_p ac=0", "alter vpvcm ac=1", f"ac lin 1 {sim.FREQ:g} {sim.FREQ:g}"]
        control += echo_admittance("fill", "vpsum_p") + ["destroy all"]

    # Summing node, and a copy of the unit leg at its operating point
    control += dac_levels(1, vdd)
    control += ["alter vpin_p ac=0", "alter vpvcm ac=0", "alter vpsum_p ac=1", f"ac lin 1 {sim.FREQ:g} {sim.FREQ:g}"]
    control += echo_admittance("sum", "vpsum_p") + ["destroy all", "op"]
    control += sim.echo_point("leg", "@r.xrprobe.rbody[resistance] + @r.xrprobe.rhead[resistance]",
                              "@m.xmprobe.msky130_fd_pr__nfet_01v8[gds]")
    output = sim.run(conditions, f"{label}_dac", sim.deck(conditions, "weight DAC", lines, control, options="reltol=1e-4"))

    (r_unit, gds), = sim.points(output, "leg", 1)
    if r_unit <= 0 or gds <= 0:
        raise sim.SimulationError(f"unit leg probe gave R {r_unit} and gds {gds}")
    g_unit = 1 / (r_unit + 1 / gds)
    # A group wired away from sum_p leaves only the leakage of its off switches, which can read a hair
    # below zero, and the model takes no negative conductance.
    legs = [max(-y.real / g_unit, 0.0) for y in admittances(output, "legs", GROUPS)]
    fill = [max(-y.real / g_unit, 0.0) for y in admittances(output, "fill", GROUPS)]
    inputs = admittances(output, "input", GROUPS)
    (y_sum,) = admittances(output, "sum", 1)
    for group, (leg, dummy) in enumerate(zip(legs, fill)):
        print(f"model fit: DAC group {group}: {leg:.4f} unit legs, dummies {dummy:.4f}", flush=True)
    return {
        "r_unit": r_unit, "r_on": 1 / gds,
        **{f"legs_{group}": value for group, value in enumerate(legs)},
        **{f"fill_{group}": value for group, value in enumerate(fill)},
        "c_dac_in": numpy.mean([y.imag for y in inputs]) / omega, "c_dac_sum": y_sum.imag / omega,
    }


# Summing amplifier

def amplifier_deck(vdd, freqs, temp=None):
    """The amplifier with its bias, loaded as in the core, driven differentially about its own vcm.

    A 1 GOhm, 1 F path from each output to the opposite input sets the operating point and opens the
    loop above a few nHz.
    """
    resistor, switch = feedback_leg()
    loads = core_wire_loads()
    lines = [f"vsup vdd 0 dc {vdd}", "iref 0 iref dc 10u", "xbias iref ib1 ib2 ibc ibv 0 0 0 vdd 0 bilrot_bias",
             "xota inp inn out_p out_n vcm cm_sense cm_sense ib1 ib2 ibc vdd 0 bilrot_ota",
             "xvcm vcm vcm ibv vdd 0 bilrot_vcm",
             "vsig sig 0 dc 0 ac 1", "ecm cmref 0 vcm 0 1",
             "edrvp drive_p cmref sig 0 0.5", "edrvn drive_n cmref sig 0 -0.5",
             "cacp drive_p dcp 1", "cacn drive_n dcn 1",
             "vinp dcp inp dc 0", "vinn dcn inn dc 0",
             "rdcp out_p inn 1g", "rdcn out_n inp 1g",
             "cloadp out_p 0 2p", "cloadn out_n 0 2p",
             f"cwop out_p 0 {loads['out_p']:.4g}", f"cwon out_n 0 {loads['out_n']:.4g}", f"cwvcm vcm 0 {loads['vcm']:.4g}"]

    # Feedback legs into a summing node held at vcm
    for side in ("p", "n"):
        for unit in (1, 2):
            leg = f"leg{side}{unit}"
            lines.append(f"xrf{side}{unit} out_{side} {leg} " + " ".join(resistor.split()[2:]).replace("vss", "0", 1))
            lines.append(f"xmf{side}{unit} {leg} vdd cmref 0 " + " ".join(switch.split()[4:]))
    control = temperature_lines(temp)
    for freq in [GAIN_FREQ, *freqs]:
        control.append(f"ac lin 1 {freq:g} {freq:g}")
        control += sim.echo_point("gain", "real((v(out_p)-v(out_n))/(v(inp)-v(inn)))",
                                  "imag((v(out_p)-v(out_n))/(v(inp)-v(inn)))")
        control += echo_admittance("input", "vinp")
        control.append("destroy all")
    return lines, control


def two_pole(freqs, gain, gbw, pole2):
    return [gain / ((1 + 1j * f * gain / gbw) * (1 + 1j * f / pole2)) for f in freqs]


def fit_two_pole(freqs, responses, gain, iterations=40):
    """gbw and pole2 of gain / ((1 + s gain / gbw)(1 + s / pole2)), by Gauss-Newton on the log of the response."""
    target = numpy.log(numpy.array(responses))
    params = numpy.log(numpy.array([abs(responses[0]) * freqs[0], 10 * freqs[-1]]))
    for _ in range(iterations):
        model = numpy.log(numpy.array(two_pole(freqs, gain, *numpy.exp(params))))
        jacobian = []
        for index in range(2):
            nudged = params.copy()
            nudged[index] += 1e-6
            moved = numpy.log(numpy.array(two_pole(freqs, gain, *numpy.exp(nudged))))
            jacobian.append((moved - model) / 1e-6)
        jacobian = numpy.array(jacobian).T
        residual = target - model
        stacked = numpy.vstack([jacobian.real, jacobian.imag])
        step = numpy.linalg.lstsq(stacked, numpy.concatenate([residual.real, residual.imag]), rcond=None)[0]
        params += step
        if max(abs(step)) < 1e-9:
            break
    else:
        raise sim.SimulationError("the two-pole fit of the amplifier did not settle")
    gbw, pole2 = numpy.exp(params)
    return float(gbw), float(pole2)


def fit_amplifier(conditions, vdd, temp=None, label="model"):
    """DC gain, gain-bandwidth and second pole of the loaded amplifier, and its input capacitance."""
    circuit, control = amplifier_deck(vdd, FIT_FREQS, temp)
    output = sim.run(conditions, f"{label}_amplifier", sim.deck(conditions, "amplifier open loop", circuit, control,
                                                              options="reltol=1e-4"))
    found = admittances(output, "gain", 1 + len(FIT_FREQS))
    gain = abs(found[0])
    if found[0].real <= 0:
        raise sim.SimulationError(f"the amplifier's gain at {GAIN_FREQ:g} Hz is {found[0]:.4g}, not positive")
    gbw, pole2 = fit_two_pole(FIT_FREQS, found[1:], gain)
    fitted = two_pole(FIT_FREQS, gain, gbw, pole2)
    worst = max(abs(cmath.phase(a / b)) for a, b in zip(found[1:], fitted))
    print(f"model fit: amplifier gain {gain:.1f}, gbw {gbw / 1e6:.2f} MHz, second pole {pole2 / 1e6:.2f} MHz, "
          f"worst phase residual {math.degrees(worst):.3f} deg", flush=True)
    inputs = admittances(output, "input", 1 + len(FIT_FREQS))[1:]
    c_input = numpy.mean([y.imag / (2 * math.pi * f) for y, f in zip(inputs, FIT_FREQS)])
    return {"gain": gain, "gbw": gbw, "pole2": pole2, "c_ota_in": float(c_input)}


# The whole model

def fit_with_trim(conditions):
    """Parameters at the corner, and at the trim's 27 C and 1.8 V (the same fit where they coincide)."""
    params = fit(conditions, conditions.vdd)
    if (conditions.temp, conditions.vdd) == (sim.TRIM_TEMP, sim.TRIM_VDD):
        return params, params
    return params, fit(conditions, sim.TRIM_VDD, sim.TRIM_TEMP, label="trim")


def fit(conditions, vdd, temp=None, label="model"):
    """Every model parameter at this corner's process, at supply vdd and temperature temp (default the corner's)."""
    network = fit_network(conditions, vdd, temp, label)
    dac = fit_dac(conditions, vdd, temp, label)
    amplifier = fit_amplifier(conditions, vdd, temp, label)
    loads = core_wire_loads()
    params = {key: network[key] for key in ("r_lp", "r_hp", "c_lp_fixed", "c_lp_step", "c_hp_fixed", "c_hp_step",
                                            "c_in_fixed", "c_in_step")}
    params |= {key: dac[key] for key in dac if key.startswith(("r_", "legs_", "fill_"))}
    params |= {key: amplifier[key] for key in ("gain", "gbw", "pole2")}
    params["c_q_step"] = network["c_q_step"]

    # Node capacitances: the DACs' own, the wiring, and at the summing node the amplifier input
    params["c_i"] = dac["c_dac_in"] + loads["i_p"]
    params["c_q"] = dac["c_dac_in"] + loads["q_p"] + network["c_q_network"]
    params["c_sum"] = 2 * dac["c_dac_sum"] + loads["sum_p"] + amplifier["c_ota_in"]
    for key, value in params.items():
        if not math.isfinite(value):
            raise sim.SimulationError(f"model parameter {key} is {value}")
    return params


def model_circuit(params, vdd, trim_code=trim.MEASURE_TRIM_CODE, signal="dc 0 ac 1", code_sources=True):
    """The model between the bench's source and loads, its trim pins held by sources.

    With code_sources, sources also hold its weight pins at code 0; otherwise the deck drives them.
    """
    if not MODEL.is_file():
        raise sim.SimulationError(f"{MODEL} is missing: run make model")
    device = "nrot in_p in_n out_p out_n vcm " + " ".join(sim.TRIM_PINS + sim.CODE_PINS) + " vdd 0 bilrot"
    levels = sim.trim_levels(trim_code, vdd) | (sim.code_levels(0, vdd) if code_sources else {})
    lines = sim.surroundings(vdd, device, signal, 0.0)
    lines.append(".model bilrot bilrot_model " + " ".join(f"{key}={value:.8g}" for key, value in params.items()))
    lines += [f"v{pin} {pin} 0 dc {level:.4g}" for pin, level in levels.items()]
    return lines


def model_deck(title, circuit, control, options="reltol=1e-6"):
    lines = [f"* {title}", ".control", f"pre_osdi {MODEL}", ".endc", *circuit]
    if options:
        lines.append(f".options {options}")
    lines += [".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_sweeps(conditions, name, params, codes, trim_codes, vdd):
    """Complex gains of the model at 2 MHz, as {trim code: responses}, like sim.ac_sweeps."""
    control = [line for _, lines in sim.sweep_blocks(codes, trim_codes, vdd) for line in lines]
    output = sim.run(conditions, name, model_deck(name, model_circuit(params, vdd), control))
    return sim.block_responses(output, codes, trim_codes)


def model_trim(conditions, params):
    """The trim procedure on the model die: codes 0 and 8 at the middle trim code, as a tester measures them."""
    found = model_sweeps(conditions, "model_trim", params, [0, 8], [trim.MEASURE_TRIM_CODE], sim.TRIM_VDD)
    return sim.pick_trim(*found[trim.MEASURE_TRIM_CODE], "model trim")
