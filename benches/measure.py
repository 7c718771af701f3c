"""Figures computed from what the benches print or write.

The decks print raw quantities (per-state emitter voltages, count bits, the integrator residue) and each bench's
post step turns them into the figures that the sign-off rows judge. Run as
    python3 benches/measure.py bias|frontend|ripple_paths|conversion
from the project root after a deck has run; it reads the run folder named by SIGNOFF_DIR.
    python3 benches/measure.py spread FOLDER
reads the frontend bench's mismatch samples under FOLDER and prints the spread of the averaged and the
unrotated dVBE, and
    python3 benches/measure.py summary FOLDER
prints the result of one conversion run in a few plain lines.
"""

import glob
import math
import os
import re
import statistics
import sys

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
LN3 = math.log(3.0)
ALPHA = 20          # alpha bank size in unit capacitors (pintherm_sampler)
CINT_OVER_CU = 4    # integrating capacitor in unit capacitors (pintherm_sampler)
COUNT_BITS = 14     # count[13:0], enough for 16384 cycles
CONVERSION_COLUMNS = ["p2v", "p2a", "int_rst", "done"]
PHASE_WINDOW_NS = 200  # a cycle's phi2d phases fall within this time after its window opens
MAX_REFERENCE_DRIFT_UV = 20  # a settled reference state, 0.07 % of dVBE at 27 C
STARTUP_WINDOW_S = 100e-6  # the bias bench's final value is taken here
STARTUP_BAND = 0.01        # within 1 % of the final value
STARTED_A = 0.2e-6         # a tenth of the 2 uA unit current: below this the bias has not started

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
CYCLE_LINE = re.compile(r"^cycle\s")


class MeasureError(Exception):
    """A figure can't be computed from what the run left."""


def read_figures(text):
    """Return the 'name = number' lines of a run log as a dict; the last value of a name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def need(figures, name):
    if name not in figures:
        raise MeasureError(f"the run printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return value


def ideal_dvbe(temp_c):
    """(kT/q) ln 3 at temp_c, in volts."""
    if temp_c < -273.15:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN_OVER_Q * (temp_c + 273.15) * LN3


def dvbe_ratio(state_dvbe_v, temp_c):
    """Eight-state averaged dVBE as a share of (kT/q) ln 3."""
    if len(state_dvbe_v) != 8:
        raise MeasureError(f"{len(state_dvbe_v)} DEM states instead of 8")
    if any(value <= 0 for value in state_dvbe_v):
        raise MeasureError("a state's dVBE is not positive: e_hi and e_lo are swapped")
    return (sum(state_dvbe_v) / 8.0) / ideal_dvbe(temp_c)


def dvbe_pct(sample_dvbe_v, nominal_dvbe_v, temp_c):
    """Mismatch-induced shift of the eight-state averaged dVBE, in percent of (kT/q) ln 3.

    The sample and the nominal pass are the same circuit, with and without this run's mismatch.
    """
    return 100.0 * (dvbe_ratio(sample_dvbe_v, temp_c) - dvbe_ratio(nominal_dvbe_v, temp_c))


def ripple_shift_pct(reference_v, phase_means_v):
    """Worst shift over the ripple phases, in percent of the average without ripple."""
    if not phase_means_v:
        raise MeasureError("no ripple phase was run")
    if reference_v <= 0:
        raise MeasureError("the average dVBE without ripple is not positive")
    return max(abs(value - reference_v) for value in phase_means_v) / reference_v * 100.0


def decode_bits(bit_voltages, vdd):
    """Unsigned integer from output voltages, least significant bit first; an undecided level fails."""
    value = 0
    for index, voltage in enumerate(bit_voltages):
        if voltage > 0.8 * vdd:
            value |= 1 << index
        elif voltage >= 0.2 * vdd:
            raise MeasureError(f"bit {index} sits at {voltage:.3f} V, between the logic levels")
    return value


def ideal_count(cycles, vbe, dvbe, alpha=ALPHA):
    """N times the bitstream mean alpha dVBE / (alpha dVBE + VBE)."""
    if vbe <= 0 or dvbe <= 0:
        raise MeasureError("VBE and dVBE must be positive")
    return cycles * alpha * dvbe / (alpha * dvbe + vbe)


def fine_count(count, residue_v, vbe, dvbe, alpha=ALPHA, cint_over_cu=CINT_OVER_CU):
    """The count with the integrator's final residue V(outp) - V(outn) added as a fraction of a count.

    A dVBE cycle moves the residue down by alpha dVBE / 4 and a VBE cycle moves it up by VBE / 4, so after N cycles
    with n VBE cycles the residue is (n VBE - (N - n) alpha dVBE) / 4 and N mu = n - residue * 4 / (alpha dVBE + VBE).
    """
    return count - residue_v * cint_over_cu / (alpha * dvbe + vbe)


def read_cycles(text, cycles):
    """The per-cycle lines of the conversion bench, numbered 1 to cycles, as tuples of floats."""
    rows = {}
    for line in text.splitlines():
        if not CYCLE_LINE.match(line):
            continue
        fields = line.split()
        if len(fields) != 8:
            raise MeasureError(f"garbled cycle line: {line!r}")
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise MeasureError(f"garbled cycle line: {line!r}") from error
        if not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"cycle line with a value that is not a number: {line!r}")
        number = int(numbers[0])
        if number in rows:
            raise MeasureError(f"cycle {number} is printed twice")
        rows[number] = tuple(numbers[1:])
    missing = [number for number in range(1, cycles + 1) if number not in rows]
    if missing or len(rows) != cycles:
        raise MeasureError(f"{len(rows)} cycle lines for {cycles} cycles (first missing: {missing[:1]})")
    return [rows[number] for number in range(1, cycles + 1)]


def strobe_margin_ns(cycle_rows):
    """Least time from the fall of the cycle's active phi2d phase to the strobe rise.

    Exactly one of p2a and p2v must fall inside the cycle's window, and the strobe must rise inside it too.
    """
    margins = []
    for number, (fall_a, fall_v, strobe, *_rest) in enumerate(cycle_rows, 1):
        falls = [fall for fall in (fall_a, fall_v) if 0 <= fall < PHASE_WINDOW_NS]
        if len(falls) != 1:
            raise MeasureError(f"cycle {number}: {len(falls)} phi2d phases fell in the window instead of one")
        if not 0 <= strobe < PHASE_WINDOW_NS:
            raise MeasureError(f"cycle {number}: the strobe did not rise in the window")
        margins.append(strobe - falls[0])
    if not margins:
        raise MeasureError("no cycle to measure")
    return min(margins)


def settling_error_uv(samples_v, settled_v):
    """Largest distance of the samples from the settled value, in microvolts."""
    if not samples_v:
        raise MeasureError("no cycle was sampled")
    return max(abs(sample - settled_v) for sample in samples_v) * 1e6


def rising_edges(times, values, threshold, start=None, stop=None):
    """Times at which values cross threshold upwards, inside [start, stop)."""
    if len(times) != len(values):
        raise MeasureError("time and value columns differ in length")
    edges = []
    for index in range(1, len(values)):
        if values[index - 1] < threshold <= values[index]:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
            if (start is None or crossing >= start) and (stop is None or crossing < stop):
                edges.append(crossing)
    return edges


def read_columns(path, names):
    """Read a wrdata file (pairs of time and value columns) into a dict of lists keyed by names."""
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    columns = {name: [] for name in names}
    times = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasureError(f"{path}:{number} has {len(fields)} fields, expected {2 * len(names)}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from error
            times.append(numbers[0])
            for position, name in enumerate(names):
                columns[name].append(numbers[2 * position + 1])
    if not times:
        raise MeasureError(f"{path} holds no data")
    columns["time"] = times
    return columns


def startup_us(times, currents, window_s=STARTUP_WINDOW_S):
    """Time at which the current last enters the 1 % band about its value at the end of the window.

    A bias whose final current is under STARTED_A has not started and reads the whole window.
    """
    if len(times) != len(currents) or len(times) < 2:
        raise MeasureError("the current has fewer than two samples")
    if times[-1] < window_s:
        raise MeasureError(f"the run ends at {times[-1] * 1e6:.1f} us, before the {window_s * 1e6:.0f} us window")
    magnitudes = [abs(current) for current in currents]
    end = next(index for index, time in enumerate(times) if time >= window_s)
    if end == 0:
        final = magnitudes[0]
    else:
        share = (window_s - times[end - 1]) / (times[end] - times[end - 1])
        final = magnitudes[end - 1] + share * (magnitudes[end] - magnitudes[end - 1])
    if final < STARTED_A:
        return window_s * 1e6
    band = STARTUP_BAND * final
    outside = [index for index in range(end) if abs(magnitudes[index] - final) > band]
    if not outside:
        return times[0] * 1e6
    last = outside[-1]
    before, after = magnitudes[last] - final, magnitudes[last + 1] - final
    edge = band if before > 0 else -band
    share = (before - edge) / (before - after) if before != after else 1.0
    return (times[last] + share * (times[last + 1] - times[last])) * 1e6


def frontend_figures(figures):
    temp_c = need(figures, "temp_c")
    sample = [need(figures, f"dvbe_s{state}_mv") * 1e-3 for state in range(8)]
    nominal = [need(figures, f"nom_s{state}_mv") * 1e-3 for state in range(8)]
    result = {"dvbe_pct": dvbe_pct(sample, nominal, temp_c), "dvbe_ratio": dvbe_ratio(nominal, temp_c)}

    # the same shift without rotation: one state alone, and the four states of one swap position
    ideal = ideal_dvbe(temp_c)
    for state in range(8):
        result[f"state{state}_pct"] = 100.0 * (sample[state] - nominal[state]) / ideal
    for half in range(2):
        states = range(4 * half, 4 * half + 4)
        shift = sum(sample[state] - nominal[state] for state in states) / 4.0
        result[f"swap{half}_pct"] = 100.0 * shift / ideal
    return result


SPREAD_FIGURES = ["dvbe_pct"] + [f"swap{half}_pct" for half in range(2)] + [f"state{state}_pct" for state in range(8)]


def three_sigma(values):
    """Three sample standard deviations about the mean."""
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples, at least 2 needed for a spread")
    return 3.0 * statistics.stdev(values)


def spread_figures(samples):
    """3 sigma over mismatch samples of the eight-state, four-state and single-state shifts, in percent.

    samples is a list of figure dicts, one a sample, as the frontend post step prints them.
    """
    columns = {name: [need(figures, name) for figures in samples] for name in SPREAD_FIGURES}
    states = [three_sigma(columns[f"state{state}_pct"]) for state in range(8)]
    swaps = [three_sigma(columns[f"swap{half}_pct"]) for half in range(2)]
    return {
        "samples": len(samples),
        "eight_state_3sigma_pct": three_sigma(columns["dvbe_pct"]),
        "swap_3sigma_worst_pct": max(swaps),
        "swap_3sigma_least_pct": min(swaps),
        "state_3sigma_worst_pct": max(states),
        "state_3sigma_least_pct": min(states),
    }


def read_samples(folder):
    """The post-step figures of every mismatch sample of a frontend run folder."""
    paths = sorted(glob.glob(os.path.join(folder, "*_sample_*", "post.log")))
    if not paths:
        raise MeasureError(f"no sample under {folder}")
    samples = []
    for path in paths:
        with open(path) as handle:
            samples.append(read_figures(handle.read()))
    return samples


# The ripple bench's runs: an edge of each sense x before p1 falls, tagged with x in tenths of a nanosecond. The
# near runs, 0.5 ns apart up to 2.5 ns, find an edge just before the top plates open; the far ones cover the rest
# of the ripple's period, because a rising edge x before p1 is a falling edge x + 100 ns before it.
RIPPLE_NEAR_TENTHS = (0, 5, 10, 15, 20, 25)
RIPPLE_FAR_TENTHS = (50, 250, 750)
RIPPLE_NEAR = tuple(f"{sense}{tenths}" for sense in ("rise", "fall") for tenths in RIPPLE_NEAR_TENTHS)
RIPPLE_FAR = tuple(f"{sense}{tenths}" for sense in ("rise", "fall") for tenths in RIPPLE_FAR_TENTHS)
RIPPLE_TAGS = RIPPLE_NEAR + RIPPLE_FAR


def ripple_figures(figures, near_only=False):
    """Worst shift over every ripple run of the dVBE that the banks hold when the top plates open in p1
    (bank_shift_pct) and of the mean dVBE step at the OTA's outputs, which the p2 transfer adds to
    (output_shift_pct); shift_pct is the worse of the two, and near_shift_pct and far_shift_pct the same over the
    runs with an edge at most 2.5 ns before p1 falls and over the others. The emitters' own dVBE
    (emitters_shift_pct) is printed beside them. With near_only, only the near runs are read and there is no
    far_shift_pct."""
    result = {}
    near_worst = []
    far_worst = []
    for prefix, name in (("dvbe", "bank_shift_pct"), ("output", "output_shift_pct"),
                         ("emitters", "emitters_shift_pct")):
        reference = need(figures, f"{prefix}_quiet_mv")
        near = ripple_shift_pct(reference, [need(figures, f"{prefix}_{tag}_mv") for tag in RIPPLE_NEAR])
        worst = near
        if not near_only:
            far = ripple_shift_pct(reference, [need(figures, f"{prefix}_{tag}_mv") for tag in RIPPLE_FAR])
            worst = max(near, far)
        result[name] = worst
        if prefix != "emitters":
            near_worst.append(near)
            if not near_only:
                far_worst.append(far)
    result["shift_pct"] = max(result["bank_shift_pct"], result["output_shift_pct"])
    result["near_shift_pct"] = max(near_worst)
    if not near_only:
        result["far_shift_pct"] = max(far_worst)
    return result


def counted_cycles(figures):
    """The number of counted cycles that the deck measured on its waveforms; a fraction or nothing fails."""
    cycles = need(figures, "cycles")
    if cycles != int(cycles) or cycles < 1:
        raise MeasureError(f"cycles {cycles} is not a whole number of counted cycles")
    return int(cycles)


def checked_count(count, cycles):
    """The count, which the forced first decision keeps below the number of counted cycles."""
    if count != int(count) or not 0 <= count < min(cycles, 1 << COUNT_BITS):
        raise MeasureError(f"count {count} does not fit {cycles} counted cycles and {COUNT_BITS} bits")
    return int(count)


RIPPLE_PATHS = ("units", "kick", "gates")


def phase_shifts_pct(figures, prefix):
    """Signed shift of each ripple phase against the run without ripple, in percent, by phase number."""
    reference = need(figures, f"{prefix}_quiet_mv")
    if reference <= 0:
        raise MeasureError(f"{prefix}_quiet_mv is not positive")
    pattern = re.compile(re.escape(prefix) + r"_phase(\d+)_mv")
    shifts = {}
    for name in figures:
        match = pattern.fullmatch(name)
        if match:
            shifts[int(match.group(1))] = (need(figures, name) - reference) / reference * 100.0
    if len(shifts) < 8:
        raise MeasureError(f"{len(shifts)} ripple phases printed for {prefix}, at least 8 needed")
    return shifts


def ripple_path_figures(figures):
    """Worst shift of every variant, and what each path adds to the real shift.

    A path adds the real shift less the shift with that path made ideal, phase by phase. The paths peak at
    different phases, so each is given worst over the phases (path_) and at the real run's worst phase
    (share_). The rest is what is left with all three ideal.
    """
    real = phase_shifts_pct(figures, "dvbe_real")
    worst = max(real, key=lambda phase: abs(real[phase]))
    result = {"shift_real_pct": abs(real[worst]), "worst_phase": worst}
    for variant in RIPPLE_PATHS + ("none",):
        shifts = phase_shifts_pct(figures, f"dvbe_{variant}")
        if set(shifts) != set(real):
            raise MeasureError(f"{variant} ran other ripple phases than the real run")
        result[f"shift_{variant}_pct"] = max(abs(value) for value in shifts.values())
        if variant == "none":
            result["share_rest_pct"] = shifts[worst]
        else:
            result[f"path_{variant}_pct"] = max(abs(real[phase] - shifts[phase]) for phase in real)
            result[f"share_{variant}_pct"] = real[worst] - shifts[worst]
    quiet = need(figures, "vddf_real_quiet_mv")
    result["vddf_ripple_mv"] = need(figures, f"vddf_real_phase{worst}_mv") - quiet
    return result


def drawn_ratios(cells_path):
    """(alpha, Cint / Cu) of the sampler in the run's netlist, its extraction once it is drawn, with the wiring in
    parallel with its units."""
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    from model.errors import ModelError
    from model.netlist import drawn_ratios as netlist_ratios

    if not os.path.exists(cells_path):
        raise MeasureError(f"{cells_path} is missing")
    with open(cells_path) as handle:
        text = handle.read()
    try:
        return netlist_ratios(text)
    except ModelError as error:
        raise MeasureError(str(error)) from error


def conversion_figures(figures, cycle_rows, waves, vdd, alpha=ALPHA, cint_over_cu=CINT_OVER_CU):
    cycles = counted_cycles(figures)
    count = checked_count(decode_bits([need(figures, f"count{bit}_v") for bit in range(COUNT_BITS)], vdd), cycles)
    drift = max(need(figures, f"static_s{state}_drift_uv") for state in range(8))
    if drift > MAX_REFERENCE_DRIFT_UV:
        raise MeasureError(f"the reference states moved {drift:.1f} uV in their last 10 us: not settled")
    vbe = sum(need(figures, f"static_s{state}_vbe_mv") for state in range(8)) / 8.0 * 1e-3
    dvbe = sum(need(figures, f"static_s{state}_dvbe_mv") for state in range(8)) / 8.0 * 1e-3
    ideal = ideal_count(cycles, vbe, dvbe, alpha)
    dvbe_cycles = [row[4] for row in cycle_rows if row[3] < vdd / 2.0]
    vbe_cycles = [row[5] for row in cycle_rows if row[3] >= vdd / 2.0]
    settle_dvbe = settling_error_uv(dvbe_cycles, dvbe)
    settle_vbe = settling_error_uv(vbe_cycles, vbe)
    fine = fine_count(count, need(figures, "residue_mv") * 1e-3, vbe, dvbe, alpha, cint_over_cu)

    half = vdd / 2.0
    done = rising_edges(waves["time"], waves["done"], half)
    if not done:
        raise MeasureError("done never rose")
    reset_end = [t for t in _falling(waves["time"], waves["int_rst"], half) if t < done[0]]
    if not reset_end:
        raise MeasureError("the reset cycle never ended before done")
    vbe_transfers = len(rising_edges(waves["time"], waves["p2v"], half, reset_end[-1], done[0]))
    dvbe_transfers = len(rising_edges(waves["time"], waves["p2a"], half, reset_end[-1], done[0]))
    return {
        "count": count,
        "alpha_drawn": alpha,
        "cint_drawn": cint_over_cu,
        "reference_drift_uv": drift,
        "ideal_count": ideal,
        "count_error": abs(count - ideal),
        "count_fine": fine,
        "fine_error": abs(fine - ideal),
        "vbe_transfers": vbe_transfers,
        "transfer_mismatch": abs(vbe_transfers - count),
        "dvbe_transfers": dvbe_transfers,
        "strobe_margin_ns": strobe_margin_ns(cycle_rows),
        "settle_dvbe_uv": settle_dvbe,
        "settle_vbe_uv": settle_vbe,
    }


def _falling(times, values, threshold):
    return rising_edges(times, [-value for value in values], -threshold)


def transfer_temperature(count, cycles, coefficients):
    """The datasheet's transfer function T = c0 + c1 mu + c2 mu^2 at mu = count / cycles, before trim."""
    mu = count / cycles
    return coefficients[0] + coefficients[1] * mu + coefficients[2] * mu * mu


def conversion_summary(figures, coefficients):
    """A few plain lines on one conversion: the count, the fine and ideal counts, the temperature that the count
    reads and the die temperature."""
    cycles = counted_cycles(figures)
    count = checked_count(need(figures, "count"), cycles)
    return "\n".join([
        f"count            {count} of {cycles} cycles",
        f"fine count       {need(figures, 'count_fine'):.3f}   (with the integrator's final residue)",
        f"ideal count      {need(figures, 'ideal_count'):.3f}   (from the settled eight-state VBE and dVBE)",
        f"reads            {transfer_temperature(count, cycles, coefficients):.1f} C   "
        "(the datasheet's transfer function, before trim)",
        f"die temperature  {need(figures, 'temp_c'):.1f} C",
    ])


def main(argv):
    if len(argv) == 3 and argv[1] == "summary":
        figures = {}
        try:
            for name in ("run.log", "post.log"):
                path = os.path.join(argv[2], name)
                if not os.path.exists(path):
                    raise MeasureError(f"{path} is missing: the conversion did not run")
                with open(path) as handle:
                    figures.update(read_figures(handle.read()))
            sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
            from model.transfer import COEFFICIENTS

            print(conversion_summary(figures, COEFFICIENTS))
        except MeasureError as error:
            print(f"measure: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) == 3 and argv[1] == "spread":
        try:
            result = spread_figures(read_samples(argv[2]))
        except (MeasureError, OSError) as error:
            print(f"measure: {error}", file=sys.stderr)
            return 1
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
        return 0
    if len(argv) != 2 or argv[1] not in ("bias", "frontend", "ripple_paths", "conversion"):
        print("usage: measure.py bias|frontend|ripple_paths|conversion, or measure.py spread FOLDER",
              file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = os.path.join(folder, "run.log")
    try:
        if not os.path.exists(log):
            raise MeasureError(f"{log} is missing")
        with open(log) as handle:
            text = handle.read()
        figures = read_figures(text)
        if argv[1] == "conversion":
            reference = os.path.join(folder, "reference.log")
            if not os.path.exists(reference):
                raise MeasureError(f"{reference} is missing")
            with open(reference) as handle:
                figures.update(read_figures(handle.read()))
        if argv[1] == "bias":
            current = read_columns(os.path.join(folder, "bias_current.txt"), ["current"])
            result = {"startup_us": startup_us(current["time"], current["current"])}
        elif argv[1] == "frontend":
            result = frontend_figures(figures)
        elif argv[1] == "ripple_paths":
            result = ripple_path_figures(figures)
        else:
            waves = read_columns(os.path.join(folder, "conversion_waves.txt"), CONVERSION_COLUMNS)
            rows = read_cycles(text, counted_cycles(figures))
            alpha, cint_over_cu = drawn_ratios(os.path.join(folder, "cells.spice"))
            result = conversion_figures(figures, rows, waves, float(os.environ["SIGNOFF_VDD"]), alpha, cint_over_cu)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
