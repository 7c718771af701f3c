"""Integrator bench with ideal switches for one group of the sampler's gates: ideal_switches.py OUT_FOLDER GROUP...

bank: the four dVBE bank input gates, for their injection. plate, reset and cds: the Cint plate switches, the
reset switches and the offset-sampling switches, for the leak at the hot crossings.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# each group's transmission gates, by the name that their two halves share
GROUPS = {
    "bank": ("Xsa_hi", "Xsa_lo", "Xsx_hi", "Xsx_lo"),
    "plate": ("Xtp", "Xtn"),
    "reset": ("Xrp", "Xrn"),
    "cds": ("Xfp", "Xfn"),
}
SWITCH_MODEL = ".model study_switch sw vt=0.8 vh=0.1 ron=200 roff=1e12"


class IdealSwitchError(Exception):
    pass


def ideal_sampler(text, group):
    """The sampler as pintherm_sampler_ideal_GROUP, with each gate of the group an ideal switch on its NMOS half's
    gate."""
    gates = GROUPS[group]
    name = f"pintherm_sampler_ideal_{group}"
    lines = []
    nmos = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt" and words[1] == "pintherm_sampler":
            words[1] = name
            lines += [" ".join(words), SWITCH_MODEL]
            continue
        if words and words[0] == ".ends":
            line = f".ends {name}"
        device = words[0] if words else ""
        if device[-2:] in ("_n", "_p") and device[:-2] in gates:
            if device.endswith("_n"):
                nmos += 1
                lines.append(f"S{device[1:-2]} {words[1]} {words[3]} {words[2]} VSS study_switch")
            continue
        lines.append(line)
    # a gate is its NMOS half, and a PMOS half where it has one
    if nmos != len(gates):
        raise IdealSwitchError(f"found {nmos} of the {len(gates)} {group} gates' NMOS halves")
    return "\n".join(lines) + "\n"


def ideal_integrator(text, group):
    body = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    joined = "\n".join(body) + "\n"
    if not re.search(r"^\.subckt pintherm_integrator ", joined, re.M) or " pintherm_sampler\n" not in joined:
        raise IdealSwitchError("pintherm_integrator or its sampler instance not found")
    joined = re.sub(r"^\.subckt pintherm_integrator ", f".subckt pintherm_integrator_ideal_{group} ", joined,
                    flags=re.M)
    joined = joined.replace(" pintherm_sampler\n", f" pintherm_sampler_ideal_{group}\n")
    return re.sub(r"^\.ends.*$", f".ends pintherm_integrator_ideal_{group}", joined, flags=re.M)


def ideal_deck(text, group):
    lines = text.splitlines()
    lines[0] = lines[0] + f", ideal {group} switches"
    out = []
    for line in lines:
        if line.startswith(".include") and "pintherm_integrator" in line:
            continue
        if line.startswith("Xint ") and line.rstrip().endswith(" pintherm_integrator"):
            line = line.rstrip() + f"_ideal_{group}"
        out.append(line)
    if not any(line.endswith(f"pintherm_integrator_ideal_{group}") for line in out):
        raise IdealSwitchError("the integrator bench has no Xint instance")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 3 or any(group not in GROUPS for group in argv[2:]):
        print(f"usage: ideal_switches.py OUT_FOLDER GROUP... ({', '.join(GROUPS)})", file=sys.stderr)
        return 2
    try:
        os.makedirs(argv[1], exist_ok=True)
        for group in argv[2:]:
            jobs = [
                ("analog/pintherm_sampler.spice", f"pintherm_sampler_ideal_{group}.spice", ideal_sampler),
                ("analog/pintherm_integrator.spice", f"pintherm_integrator_ideal_{group}.spice", ideal_integrator),
                ("benches/integrator.sp", f"integrator_ideal_{group}.sp", ideal_deck),
            ]
            for source, target, convert in jobs:
                with open(os.path.join(ROOT, source)) as handle:
                    text = convert(handle.read(), group)
                with open(os.path.join(argv[1], target), "w") as handle:
                    handle.write(text)
    except (OSError, IdealSwitchError) as error:
        print(f"ideal_switches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
