"""Charge moved by the transistor integrator in one dVBE and one VBE cycle, its leak and its drift, at several
temperatures.

One ngspice process runs the bias and the integrator through a short transient at each temperature in turn. The
emitters are ideal sources at the caller's levels behind 10 kohm, about the PNPs' own small-signal impedance at
the unit current, in place of the bias and front end. Each transient resets the integrator, then runs a cycle
without a transfer, a dVBE cycle, another cycle without a transfer, a VBE cycle and a last cycle without a
transfer, and we read V(outp) - V(outn) after each. The holds after the dVBE and the VBE cycle sit VBE/4 apart,
so their drifts split a leak proportional to the output from a constant drift a cycle, such as a mismatched
switch's injection.
"""

from .errors import ModelError
from .ngspice import INTEGRATOR_NETLIST, KIT_CELLS, check_header, kit_file, need, read_figures, run_deck, subcircuit, temperature_tag

ALPHA = 20          # alpha bank in unit capacitors (pintherm_sampler)
CINT_OVER_CU = 4    # integrating capacitor in unit capacitors (pintherm_sampler)
SOURCE_OHMS = 10e3

# Cycles of 1 us. The reset lets the common-mode feedback settle from the DC solution, in which its node floats
# and the OTA's outputs sit at the rail. The banks sample in every reset cycle, and the last one runs a VBE
# transfer under reset so that the unit pair starts joined as in a conversion. A hold cycle samples nothing
# (p1da stays low), so its drift is the integrator's own leak and drift. The first hold keeps the reset
# switches' release out of the dVBE step: a mismatched pair leaves up to about 1 mV on Cint there, once a
# conversion, which read as part of the step was 1 % of it at -40 C.
CYCLE_NS = 1000
PLAN = ["reset", "reset", "reset", "reset_vbe", "hold", "dvbe", "hold", "vbe", "hold"]
BIAS_PORTS = ["vbn", "vbnc", "vbp", "vbpc", "vcm"]
ANCHOR_RELEASE_NS = 1300

# Phase edges in ns after clk rises, as the clock generator makes them (benches/integrator.sp)
P1_ON, P1_OFF = 60, 502
P1D_ON, P1D_OFF = 62.2, 504.2
P2_ON, P2_OFF = 508, 1002
P2X_ON, P2X_OFF = 510.2, 1004.2
DL_EDGE = 45.2
RESET_OFF = 3
EDGE_NS = 0.2
READ_NS = 1        # after clk rises, while the last p2 is still closed
MAX_STEP_NS = 20


def _ns(value):
    return f"{value:.10g}n"


def _pwl(high):
    """PWL of a phase that is high over each (start, stop) in ns; a stop of None holds it high to the end."""
    points = ["0 0"]
    for start, stop in high:
        points += [f"{_ns(start)} 0", f"{_ns(start + EDGE_NS)} {{vdd}}"]
        if stop is not None:
            points += [f"{_ns(stop)} {{vdd}}", f"{_ns(stop + EDGE_NS)} 0"]
    return "pwl(" + " ".join(points) + ")"


def _pulse(on, off):
    return f"pulse(0 {{vdd}} {_ns(on)} {_ns(EDGE_NS)} {_ns(EDGE_NS)} {_ns(off - on - EDGE_NS)} {_ns(CYCLE_NS)})"


def phase_sources(plan):
    """Source lines of the integrator's phases for a list of cycle kinds."""
    starts = [index * CYCLE_NS for index in range(len(plan))]
    sample = [(start + P1D_ON, start + P1D_OFF) for start, kind in zip(starts, plan) if kind != "hold"]
    dvbe = [(start + P2X_ON, start + P2X_OFF) for start, kind in zip(starts, plan) if kind == "dvbe"]
    vbe = [(start + P2X_ON, start + P2X_OFF) for start, kind in zip(starts, plan) if kind in ("reset_vbe", "vbe")]

    # dl picks the transfer of its own cycle and settles before phi1d; a hold cycle keeps the last value
    decision, rise = [], None
    for start, kind in zip(starts, plan):
        wants_vbe = kind in ("reset_vbe", "vbe") or (kind == "hold" and rise is not None)
        if wants_vbe and rise is None:
            rise = start + DL_EDGE
        elif not wants_vbe and rise is not None:
            decision.append((rise, start + DL_EDGE))
            rise = None
    if rise is not None:
        decision.append((rise, None))

    reset_cycles = [kind.startswith("reset") for kind in plan]
    if not reset_cycles[0] or reset_cycles.count(True) != reset_cycles.index(False):
        raise ModelError(f"the plan must start with its reset cycles: {plan}")
    reset_end = reset_cycles.index(False) * CYCLE_NS + RESET_OFF

    # p1 and p2 go through kit buffers as in the clock generator, because their edges set the switches'
    # injection and with it the leak. The sampler and the reset rebuild their own drives, so ideal edges do.
    return [
        f"Vp1  p1s  0 {_pulse(P1_ON, P1_OFF)}",
        f"Vp2  p2s  0 {_pulse(P2_ON, P2_OFF)}",
        "Xb1  p1s  0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2",
        "Xb2  p2s  0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2",
        f"Vp1d p1da 0 {_pwl(sample)}",
        "Vp1x p1dx 0 0",
        f"Vdl  dl   0 {_pwl(decision)}",
        f"Vp2a p2a  0 {_pwl(dvbe)}",
        f"Vp2v p2v  0 {_pwl(vbe)}",
        f"Vrst rst  0 pwl(0 {{vdd}} {_ns(reset_end)} {{vdd}} {_ns(reset_end + EDGE_NS)} 0)",
    ]


def _read_time(cycle):
    """Time at which the output left by the p2 of a cycle is read, in s."""
    return ((cycle + 1) * CYCLE_NS + READ_NS) * 1e-9


def check_levels(levels):
    if not levels:
        raise ModelError("no temperatures given")
    for temp, pair in levels.items():
        temperature_tag(temp)
        try:
            e_lo, e_hi = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise ModelError(f"levels at {temp} C must be (e_lo, e_hi) in volts, not {pair!r}") from None
        if not 0 < e_lo < e_hi < 1.2:
            raise ModelError(f"levels at {temp} C are not 0 < e_lo < e_hi < 1.2 V: {pair!r}")


def integrator_deck(header, levels):
    """ngspice deck that runs the integrator at each temperature of levels {temp C: (e_lo V, e_hi V)}."""
    lines = check_header(header)
    check_levels(levels)
    first = PLAN.index("dvbe")
    stop_ns = len(PLAN) * CYCLE_NS + 2 * READ_NS
    first_lo, first_hi = next(iter(levels.values()))

    deck = ["* pintherm_integrator: charge per dVBE and VBE cycle and leak, at each temperature"] + lines[1:]
    # The header already defines the OTA and the sampler, so only the integrator's own body is copied. The
    # header may define the kit buffer too, and ngspice then keeps the first definition.
    deck += subcircuit(INTEGRATOR_NETLIST, "pintherm_integrator") + [""]
    deck += subcircuit(kit_file(KIT_CELLS), "sky130_fd_sc_hd__buf_2")
    deck += [
        "",
        "* Supplies and bias",
        "Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd vddf vbp vbpc vbn vbnc vcm pintherm_bias",
        ".nodeset v(vbn)=0.63 v(vbnc)=0.8 v(vbp)=0.8 v(vbpc)=0.6 v(vcm)=0.6",
        "",
        "* Bias anchors",
        # The first p1 and p2 pull the OTA's outputs off the rail and kick the bias ports, which then took
        # eight cycles to recover, and the dVBE step moved by up to 0.3 % over them. Ideal switches hold each
        # port on 1 nF, charged to its DC value, through the first cycle and then let go.
        *(f"Sanchor_{port} {port} anchor_{port} anchor 0 anchor" for port in BIAS_PORTS),
        *(f"Canchor_{port} anchor_{port} 0 1n" for port in BIAS_PORTS),
        f"Vanchor anchor 0 pwl(0 1 {_ns(ANCHOR_RELEASE_NS)} 1 {_ns(ANCHOR_RELEASE_NS + EDGE_NS)} 0)",
        ".model anchor sw vt=0.5 vh=0.1 ron=1 roff=1e15",
        "",
        "* Emitters, e_lo on e1 (no swap)",
        f"Ve1 e1s 0 dc {float(first_lo)}",
        f"Ve2 e2s 0 dc {float(first_hi)}",
        f"Re1 e1s e1 {SOURCE_OHMS:g}",
        f"Re2 e2s e2 {SOURCE_OHMS:g}",
        "",
        "* Phases",
        *phase_sources(PLAN),
        "",
        "* Integrator",
        # The comparator is left out. Its kickback falls while the result is held, and it moved the steps by
        # less than 10 uV but added a tenth to the run time.
        "Xint vdd 0 vddf e1 e2 vcm vbn vbnc p1 p2 p1da p1dx dl p2a p2v rst outp outn pintherm_integrator",
        "",
        # Gear integration: with the trapezoidal rule and the default charge tolerance the hold drift grew
        # threefold as the time step went from 5 ns to 0.25 ns, while Gear stayed within 15 uV.
        ".option num_threads=1 klu method=gear",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn)",
    ]

    reads = {"start": first - 1, "dvbe": first, "hold": first + 1, "vbe": first + 2, "hold_vbe": first + 3}
    if PLAN[first - 1] != "hold":
        raise ModelError(f"the dVBE cycle must follow a hold cycle: {PLAN}")
    for temp, (e_lo, e_hi) in levels.items():
        tag = temperature_tag(temp)
        deck += [
            "",
            f"* {temp} C",
            f"option temp={temp}",
            f"alter ve1 dc={float(e_lo)}",
            f"alter ve2 dc={float(e_hi)}",
            f"tran 1n {_ns(stop_ns)} 0 {_ns(MAX_STEP_NS)}",
            "let vd = v(outp) - v(outn)",
            *(f"meas tran out_{name} find vd at={_read_time(cycle):.10g}" for name, cycle in reads.items()),
            f"let step_dvbe_{tag} = out_dvbe - out_start",
            f"let drift_hold_{tag} = out_hold - out_dvbe",
            f"let step_vbe_{tag} = out_vbe - out_hold",
            f"let drift_vbe_{tag} = out_hold_vbe - out_vbe",
            f"let level_{tag} = out_dvbe",
            f"let level_vbe_{tag} = out_vbe",
            f"let reset_{tag} = out_start",
            f"print step_dvbe_{tag} drift_hold_{tag} step_vbe_{tag} drift_vbe_{tag} level_{tag} level_vbe_{tag}"
            f" reset_{tag}",
        ]
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def split_drift(level_a, drift_a, level_b, drift_b):
    """(leak, drift) from the drifts of two hold cycles at two output levels.

    A hold cycle moves the output by drift - leak * level: leak is the fraction of the output lost towards zero in
    a cycle, and drift a constant step in volts, the same at every level.
    """
    if abs(level_b - level_a) < 1e-3:
        raise ModelError(f"the two hold levels {level_a} and {level_b} V are too close to split leak from drift")
    leak = -(drift_b - drift_a) / (level_b - level_a)
    return leak, drift_a + leak * level_a


def parse_integrator(text, levels):
    """{temp: figures} from the log of an integrator deck."""
    figures = read_figures(text)
    results = {}
    for temp, (e_lo, e_hi) in levels.items():
        tag = temperature_tag(temp)
        level = need(figures, f"level_{tag}")
        if abs(level) < 1e-3:
            raise ModelError(f"the dVBE cycle at {temp} C left only {level} V, so the leak can't be read")
        drift_hold = need(figures, f"drift_hold_{tag}")
        step_vbe = need(figures, f"step_vbe_{tag}")
        leak, drift = split_drift(level, drift_hold, need(figures, f"level_vbe_{tag}"),
                                  need(figures, f"drift_vbe_{tag}"))
        results[temp] = {
            "step_dvbe_v": need(figures, f"step_dvbe_{tag}"),
            "step_vbe_v": step_vbe,
            "leak": leak,
            "drift_v": drift,
            "level_v": level,
            "hold_level_v": level + drift_hold,
            "reset_v": need(figures, f"reset_{tag}"),
            "ideal_dvbe_v": -ALPHA * (e_hi - e_lo) / CINT_OVER_CU,
            "ideal_vbe_v": e_lo / CINT_OVER_CU,
        }
    return results


def measure_integrator(header, levels, folder):
    """Run the integrator deck in folder and return {temp: figures}.

    step_dvbe_v and step_vbe_v are the changes of V(outp) - V(outn) over the dVBE and over the VBE cycle, close
    to ideal_dvbe_v = -ALPHA (e_hi - e_lo) / 4 and ideal_vbe_v = e_lo / 4. The dVBE cycle starts from reset_v,
    where the hold after the reset's release left the output. The VBE cycle starts from hold_level_v,
    where the first hold left the output. Each cycle moves the output by drift_v - leak * level on top of its
    transfer, with leak positive towards zero. The CPU seconds of the run are left in folder/integrator.cpu.
    """
    text, _ = run_deck(integrator_deck(header, levels), folder, "integrator")
    return parse_integrator(text, levels)
