"""Drawn capacitor ratios and wiring, read from the netlists that the simulations use."""

import re

import numpy as np

from model.errors import ModelError

CAP_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
# cap_mim_m3_1's typical area capacitance (its model's sw_cap_mim_ca), which turns drawn areas into farads
MIM_F_PER_UM2 = 2.0e-15
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)")


def subckt_lines(text, name):
    """Logical lines of one subcircuit, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside = False
    body = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside:
            body.append(line)
    raise ModelError(f"the netlist holds no complete subcircuit {name}")


def capacitors(text, name):
    """(node, node, area in um2) of every MIM capacitor of a subcircuit."""
    result = []
    for line in subckt_lines(text, name):
        words = line.split()
        if not any(model in words for model in CAP_MODELS):
            continue
        sizes = dict(SIZE.findall(line))
        if "w" not in sizes or "l" not in sizes:
            raise ModelError(f"capacitor without w and l: {line.strip()}")
        result.append((words[1], words[2], float(sizes["w"]) * float(sizes["l"])))
    return result


def plate_area(caps, node):
    return sum(area for first, second, area in caps if node in (first, second))


def alpha_of(sampler_text):
    """Bank to unit ratio of pintherm_sampler: the dVBE banks against the unit pair's capacitor."""
    caps = capacitors(sampler_text, "pintherm_sampler")
    unit = plate_area(caps, "bot_a")
    high = plate_area(caps, "bot_hi")
    low = plate_area(caps, "bot_lo")
    if unit <= 0 or high <= 0:
        raise ModelError("pintherm_sampler has no unit pair or no dVBE bank")
    if abs(high - low) > 1e-9 * high:
        raise ModelError(f"the dVBE banks differ: {high} and {low} um2")
    return high / unit, unit


def cint_of(sampler_text, unit_area):
    """Integrating capacitor of one side of pintherm_sampler, in unit capacitors."""
    caps = capacitors(sampler_text, "pintherm_sampler")
    area = plate_area(caps, "ip")
    if area <= 0:
        raise ModelError("pintherm_sampler has no integrating capacitor on ip")
    if abs(area - plate_area(caps, "in")) > 1e-9 * area:
        raise ModelError("the two integrating capacitors differ")
    return area / unit_area


def sampler_capacitors(sampler_text):
    """Each of the sampler's capacitors in farads, its MIM units with the wiring that lies in parallel with them.

    An extraction adds capacitance beside the MIM units from a top-plate net to the same bottom-plate net (the
    units' fringe and the straps), which moves the ratios that the integrator sees. The schematic has none.
    """
    mims = capacitors(sampler_text, "pintherm_sampler")
    caps = couplings(sampler_text, "pintherm_sampler")
    result = {}
    for name, top, bottom in (("hi", "xp", "bot_hi"), ("lo", "xn", "bot_lo"), ("a", "xn", "bot_a"),
                              ("b", "xp", "bot_b"), ("ip", "ip", "outn"), ("in", "in", "outp")):
        area = sum(area for first, second, area in mims if {first, second} == {top, bottom})
        if area <= 0:
            raise ModelError(f"pintherm_sampler has no MIM capacitor from {top} to {bottom}")
        result[name] = area * MIM_F_PER_UM2 + coupling(caps, top, bottom)
    return result


def sampler_network(sampler_text):
    """{frozenset of two nets: farads} of the sampler's MIM units and wiring together."""
    network = couplings(sampler_text, "pintherm_sampler")
    for first, second, area in capacitors(sampler_text, "pintherm_sampler"):
        pair = frozenset((first, second))
        if len(pair) == 2:
            network[pair] = network.get(pair, 0.0) + area * MIM_F_PER_UM2
    return network


def transfer_step(network, start, floating):
    """V(outp) - V(outn) that one p2 transfer adds, for the bottom plates' levels at the end of p1 in start.

    The nets of start are joined in p2, the nets of floating follow through their couplings, xp, xn, ip and in sit
    at the virtual ground, and every other net holds still. The charge that leaves xp lands on Cint from ip to
    outn, and the same on the other side, with ideal switches and an ideal OTA.
    """
    floating = [net for net in floating if any(net in pair for pair in network)]
    size = 1 + len(floating)

    # each moving net's change over p2 as (coefficients over the unknowns, constant); the unknowns are the
    # joined level, then each floating net's change
    unit = np.eye(size)
    change = {net: (unit[0], -level) for net, level in start.items()}
    change.update({net: (unit[1 + k], 0.0) for k, net in enumerate(floating)})
    row = {net: 0 for net in start} | {net: 1 + k for k, net in enumerate(floating)}
    still = (np.zeros(size), 0.0)

    # charge kept on the joined node and on each floating net
    matrix = np.zeros((size, size))
    constant = np.zeros(size)
    for pair, farad in network.items():
        first, second = tuple(pair)
        for near, far in ((first, second), (second, first)):
            if near not in row or (near in start and far in start):
                continue
            (near_c, near_k), (far_c, far_k) = change[near], change.get(far, still)
            matrix[row[near]] += farad * (near_c - far_c)
            constant[row[near]] -= farad * (near_k - far_k)
    solution = np.linalg.solve(matrix, constant)
    moved = {net: float(coefficients @ solution + offset) for net, (coefficients, offset) in change.items()}

    def charge(top):
        others = ((next(iter(pair - {top})), farad) for pair, farad in network.items() if top in pair)
        return sum(farad * moved[other] for other, farad in others if other in moved)

    cint_p = network.get(frozenset(("ip", "outn")), 0.0)
    cint_n = network.get(frozenset(("in", "outp")), 0.0)
    if cint_p <= 0 or cint_n <= 0:
        raise ModelError("pintherm_sampler has no Cint from ip to outn or from in to outp")
    return charge("xp") / cint_p - charge("xn") / cint_n


def drawn_ratios(sampler_text):
    """(alpha, Cint/Cu) as drawn: the gains of a dVBE and of a VBE transfer through the whole extracted network.

    A VBE transfer joins the unit pair's plates, one from VBE and one from its ground, and a dVBE transfer joins
    the banks' plates, from e_hi and e_lo, while the other pair floats. The VBE gain is Cu / Cint and the dVBE
    gain alpha Cu / Cint, so the wiring in parallel with the units, the plates' couplings to the other summing
    node and the floating pair's couplings all count.
    """
    _, unit_area = alpha_of(sampler_text)
    cint_of(sampler_text, unit_area)
    # every bank, unit and Cint must be there, each with its MIM
    sampler_capacitors(sampler_text)
    network = sampler_network(sampler_text)
    vbe_gain = transfer_step(network, {"bot_a": 1.0, "bot_b": 0.0}, ("bot_hi", "bot_lo"))
    dvbe_gain = -transfer_step(network, {"bot_hi": 0.5, "bot_lo": -0.5}, ("bot_a", "bot_b"))
    if vbe_gain <= 0 or dvbe_gain <= 0:
        raise ModelError(f"the drawn network gives transfer gains of {vbe_gain} and {dvbe_gain}")
    return dvbe_gain / vbe_gain, 1.0 / vbe_gain


# nets of the sampler's phases and their local drives, which must couple equally into xp and xn
PHASE_NETS = ("p1", "p2", "p1da", "p1dx", "dl", "p2a", "p2v", "rst", "p1b", "rstb", "da", "da_b", "dx", "dx_b",
              "ua", "ua_b", "ux", "ux_b", "a", "a_b", "v", "v_b", "d")
NUMBER = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}


def farads(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SUFFIX:
        raise ModelError(f"{text} is not a capacitance")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def couplings(text, name):
    """{frozenset of two nets: farads} of the plain capacitors of a subcircuit, such as an extraction's wiring."""
    result = {}
    for line in subckt_lines(text, name):
        words = line.split()
        if not words[0].upper().startswith("C") or len(words) < 4:
            continue
        pair = frozenset(words[1:3])
        if len(pair) == 2:
            result[pair] = result.get(pair, 0.0) + farads(words[3])
    return result


def coupling(caps, first, second):
    return caps.get(frozenset((first, second)), 0.0)


def wiring_figures(sampler_text):
    """Figures of the sampler's wiring: the leak that it adds a cycle and each phase net's coupling to xp and xn.

    In p1 xp, xn and the outputs are driven and the Cint plate ip floats; in p2 ip joins xp at the virtual
    ground. With the state s = (V(outp) - V(outn)) / 2, a coupling from xp to a net that lies s apart from it at
    the end of one phase and level with it at the end of the other moves C s of charge into Cint each cycle:
    ip and outn one way, outp and in the other (and the same on the xn side). So the wiring leaks
    (C(xp,ip) + C(xn,in) + C(xp,outn) + C(xn,outp) - C(xp,outp) - C(xn,outn) - C(xp,in) - C(xn,ip)) / 2 Cint
    a cycle.
    """
    caps = couplings(sampler_text, "pintherm_sampler")
    drawn = sampler_capacitors(sampler_text)
    cint = (drawn["ip"] + drawn["in"]) / 2
    plate = coupling(caps, "xp", "ip") + coupling(caps, "xn", "in")
    cross = coupling(caps, "xp", "outn") + coupling(caps, "xn", "outp")
    straight = coupling(caps, "xp", "outp") + coupling(caps, "xn", "outn")
    opposite = coupling(caps, "xp", "in") + coupling(caps, "xn", "ip")
    phases = {net: (coupling(caps, net, "xp"), coupling(caps, net, "xn")) for net in PHASE_NETS}
    return {"wiring_leak": (plate + cross - straight - opposite) / (2 * cint), "plate_f": plate, "cross_f": cross,
            "straight_f": straight, "opposite_f": opposite, "phases": phases}
