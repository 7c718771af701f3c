"""Drawn capacitor ratios, read from the netlists that the simulations use."""

import re

from model.errors import ModelError

CAP_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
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
