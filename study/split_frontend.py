"""Extracted front end with its steering drivers on a supply pin of their own: split_frontend.py IN OUT

The drivers are the regular-Vt PMOS. The low-Vt unit sources, cascodes and steering switches keep vddf.
"""

import re
import sys

DRIVER_PMOS = "sky130_fd_pr__pfet_01v8"
DRIVER_NET = re.compile(r"^(g[12]_\d|g[12]m\d|sb\d|steer\d)$")


class SplitError(Exception):
    pass


def split(text):
    lines = []
    header_done = False
    drivers = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1] != "pintherm_frontend" or "vddf" not in words:
                raise SplitError("the netlist does not define pintherm_frontend with a vddf pin")
            words[1] = "pintherm_frontend_split"
            words.insert(words.index("vddf") + 1, "vddf_drv")
            line = " ".join(words)
            header_done = True
        elif words and words[0].upper().startswith("X") and DRIVER_PMOS in words:
            words = ["vddf_drv" if word == "vddf" else word for word in words]
            line = " ".join(words)
            drivers += 1
        elif words and words[0].upper().startswith("C") and len(words) >= 4 and "vddf" in words[1:3]:
            other = words[2] if words[1] == "vddf" else words[1]
            if DRIVER_NET.match(other):
                words = ["vddf_drv" if word == "vddf" else word for word in words[:3]] + words[3:]
                line = " ".join(words)
        lines.append(line)
    if not header_done:
        raise SplitError("no .subckt line")
    if drivers == 0:
        raise SplitError("no driver PMOS found")
    return "\n".join(lines) + "\n", drivers


def main(argv):
    if len(argv) != 3:
        print("usage: split_frontend.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text, drivers = split(handle.read())
    except (OSError, SplitError) as error:
        print(f"split_frontend: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    print(f"{drivers} driver PMOS moved to vddf_drv")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
