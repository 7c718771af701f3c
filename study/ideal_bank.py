"""Integrator bench with ideal switches for the four dVBE bank input gates: ideal_bank.py OUT_FOLDER"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BANK_GATES = ("Xsa_hi", "Xsa_lo", "Xsx_hi", "Xsx_lo")
SWITCH_MODEL = ".model bank_switch sw vt=0.8 vh=0.1 ron=200 roff=1e12"


class IdealBankError(Exception):
    pass


def ideal_sampler(text):
    lines = []
    replaced = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt" and words[1] == "pintherm_sampler":
            words[1] = "pintherm_sampler_ideal_bank"
            lines.append(" ".join(words))
            lines.append(SWITCH_MODEL)
            continue
        if words and words[0] == ".ends":
            line = ".ends pintherm_sampler_ideal_bank"
        name = words[0] if words else ""
        if name.endswith("_p") and name[:-2] in BANK_GATES:
            replaced += 1
            continue
        if name.endswith("_n") and name[:-2] in BANK_GATES:
            plate, gate, emitter = words[1], words[2], words[3]
            lines.append(f"S{name[1:-2]} {plate} {emitter} {gate} VSS bank_switch")
            replaced += 1
            continue
        lines.append(line)
    if replaced != 2 * len(BANK_GATES):
        raise IdealBankError(f"found {replaced} of the {2 * len(BANK_GATES)} bank gate halves")
    return "\n".join(lines) + "\n"


def ideal_integrator(text):
    body = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    joined = "\n".join(body) + "\n"
    if not re.search(r"^\.subckt pintherm_integrator ", joined, re.M) or " pintherm_sampler\n" not in joined:
        raise IdealBankError("pintherm_integrator or its sampler instance not found")
    joined = re.sub(r"^\.subckt pintherm_integrator ", ".subckt pintherm_integrator_ideal_bank ", joined, flags=re.M)
    joined = joined.replace(" pintherm_sampler\n", " pintherm_sampler_ideal_bank\n")
    return re.sub(r"^\.ends.*$", ".ends pintherm_integrator_ideal_bank", joined, flags=re.M)


def ideal_deck(text):
    lines = text.splitlines()
    lines[0] = lines[0] + ", ideal bank input switches"
    out = []
    for line in lines:
        if line.startswith(".include") and "pintherm_integrator" in line:
            continue
        if line.startswith("Xint ") and line.rstrip().endswith(" pintherm_integrator"):
            line = line.rstrip() + "_ideal_bank"
        out.append(line)
    if not any(line.endswith("pintherm_integrator_ideal_bank") for line in out):
        raise IdealBankError("the integrator bench has no Xint instance")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: ideal_bank.py OUT_FOLDER", file=sys.stderr)
        return 2
    jobs = [
        ("analog/pintherm_sampler.spice", "pintherm_sampler_ideal_bank.spice", ideal_sampler),
        ("analog/pintherm_integrator.spice", "pintherm_integrator_ideal_bank.spice", ideal_integrator),
        ("benches/integrator.sp", "bank_injection.sp", ideal_deck),
    ]
    try:
        os.makedirs(argv[1], exist_ok=True)
        for source, target, convert in jobs:
            with open(os.path.join(ROOT, source)) as handle:
                text = convert(handle.read())
            with open(os.path.join(argv[1], target), "w") as handle:
                handle.write(text)
    except (OSError, IdealBankError) as error:
        print(f"ideal_bank: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
