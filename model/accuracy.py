"""Full conversions over temperature, the transfer function, the one-point trim and the error after it."""

import numpy as np

from model.loop import Integrator, convert, fine_count

TEMP_MIN_C = -40.0
TEMP_MAX_C = 125.0
TRIM_TEMP_C = 27.0
GRID_STEP_C = 0.05
# A 1024-cycle count steps about every 0.6 C, so trim temperatures spread over +-0.4 C cover every phase of the
# trim count's quantisation. Shorter conversions step more and get a wider spread.
TRIM_PHASES_C = np.linspace(-0.4, 0.4, 17)


def trim_phases(cycles):
    return TRIM_PHASES_C * max(1.0, 1024 / cycles)


def grid(step=GRID_STEP_C):
    count = int(round((TEMP_MAX_C - TEMP_MIN_C) / step)) + 1
    return np.linspace(TEMP_MIN_C, TEMP_MAX_C, count)


class Sensor:
    """One part at one corner: front end, drawn ratios, integrator gains, leak and drift, and noise over temperature."""

    def __init__(self, frontend, alpha, cint, integrator=None, noise=None):
        self.frontend = frontend
        self.alpha = alpha
        self.cint = cint
        self.integrator = integrator or {}
        self.noise = noise or {}

    def _fit(self, table, key, temps, default):
        """Quadratic through the integrator deck's temperatures, or the default where no deck was run."""
        if not table:
            return np.full(len(temps), default)
        points = sorted(table)
        values = [table[temp][key] for temp in points]
        return np.polyval(np.polyfit(points, values, min(2, len(points) - 1)), temps)

    def gains(self, temps):
        """(gain_dvbe, gain_vbe, leak, drift) at each temperature, from the integrator deck's steps."""
        table = {}
        for temp, result in self.integrator.items():
            low, high = result["levels"]
            # Each step holds one cycle of leak and drift from the level it started at, which the loop applies
            # itself: the dVBE cycle starts from the hold after the reset and the VBE cycle from the next hold's.
            leak, drift = result["leak"], result["drift_v"]
            dvbe_step = result["step_dvbe_v"] + leak * result["reset_v"] - drift
            vbe_step = result["step_vbe_v"] + leak * result["hold_level_v"] - drift
            table[temp] = {
                "gain_dvbe": -dvbe_step * self.cint / (self.alpha * (high - low)),
                "gain_vbe": vbe_step * self.cint / low,
                "leak": leak,
                "drift": drift,
            }
        return (self._fit(table, "gain_dvbe", temps, 1.0), self._fit(table, "gain_vbe", temps, 1.0),
                self._fit(table, "leak", temps, 0.0), self._fit(table, "drift", temps, 0.0))

    def noise_at(self, temps):
        return (self._fit(self.noise, "dvbe_noise_v", temps, 0.0), self._fit(self.noise, "vbe_noise_v", temps, 0.0))

    def convert(self, temps, cycles, seed=None):
        """(count, fine count) of one conversion at each temperature; noise only with a seed."""
        temps = np.asarray(temps, dtype=float)
        vbe, dvbe = self.frontend.at(temps)
        gain_dvbe, gain_vbe, leak, drift = self.gains(temps)
        noise_dvbe, noise_vbe = self.noise_at(temps) if seed is not None else (0.0, 0.0)
        rng = np.random.default_rng(seed) if seed is not None else None
        integrator = Integrator(vbe, dvbe, self.alpha, self.cint, gain_dvbe, gain_vbe, leak,
                                noise_dvbe, noise_vbe, rng, drift)
        count, residue, _ = convert(integrator, cycles)
        # The fine count divides by what a VBE plus a dVBE cycle moves in this part.
        vbe_step = gain_vbe * np.mean(vbe, axis=0)
        dvbe_step = gain_dvbe * self.alpha * np.mean(dvbe, axis=0)
        fine = count - residue * self.cint / (vbe_step + dvbe_step)
        return count, fine


class Transfer:
    """Temperature from the bitstream mean: T = c0 + c1 mu + c2 mu^2, rising with mu over the sensor's range."""

    def __init__(self, coefficients):
        self.coefficients = tuple(float(value) for value in coefficients)
        if len(self.coefficients) != 3:
            raise ValueError("the transfer function has three coefficients")

    def __call__(self, mu):
        c0, c1, c2 = self.coefficients
        return c0 + c1 * mu + c2 * mu * mu

    def mu_at(self, temp):
        """The transfer function's own mu at a temperature, the root on its rising branch."""
        c0, c1, c2 = self.coefficients
        temp = np.asarray(temp, dtype=float)
        if c2 == 0:
            return (temp - c0) / c1
        root = np.sqrt(c1 * c1 - 4 * c2 * (c0 - temp))
        # (-c1 + root) / (2 c2) rewritten so that it keeps its digits as c2 goes to zero
        return 2 * (temp - c0) / (c1 + root)

    @classmethod
    def fit(cls, mu, temps):
        c2, c1, c0 = np.polyfit(mu, temps, 2)
        return cls((c0, c1, c2))


def trimmed_error(transfer, cycles, count_grid, temps, count_trim, trim_temps):
    """Worst error over the grid after an offset trim from each trim conversion.

    The trim reads the count of a part at 27 C. Trim conversions at 27 C plus each phase step stand for parts whose
    27 C count falls at every point of its quantisation step, and each is paired with every grid reading.
    Returns (worst error, temperature of the worst reading, error curve with the worst trim).
    """
    reading = transfer(count_grid / cycles) - temps
    trim = transfer(count_trim / cycles) - trim_temps
    high = reading.max() - trim.min()
    low = reading.min() - trim.max()
    if high >= -low:
        return high, temps[int(np.argmax(reading))], reading - trim.min()
    return -low, temps[int(np.argmin(reading))], reading - trim.max()


def inverse_trimmed_error(transfer, cycles, count_grid, temps, count_trim, trim_temps):
    """Worst error over the grid after the one-point trim in 1/mu, from each trim conversion.

    A spread of VBE proportional to absolute temperature is a constant in 1/mu = 1 + VBE/(alpha dVBE), so the trim
    stores kappa = 1/mu_ref - 1/mu_nom(T_ref) and a reading becomes T = f(1/(1/mu - kappa)). A part then reads its
    trim temperature exactly. Every trim conversion is paired with every grid reading, as in trimmed_error.
    Returns (worst error, temperature of the worst reading, error curve with the worst trim).
    """
    kappa = cycles / np.asarray(count_trim, dtype=float) - 1.0 / transfer.mu_at(trim_temps)
    inverse = cycles / np.asarray(count_grid, dtype=float)
    errors = transfer(1.0 / (inverse[np.newaxis, :] - kappa[:, np.newaxis])) - temps[np.newaxis, :]
    trim, reading = np.unravel_index(int(np.argmax(np.abs(errors))), errors.shape)
    return abs(errors[trim, reading]), temps[reading], errors[trim]


def widest_flat_step(temps, count):
    """Widest stretch of the grid over which the count does not change, as run length times the grid step."""
    temps = np.asarray(temps, dtype=float)
    count = np.asarray(count)
    if len(temps) < 2 or len(count) != len(temps):
        raise ValueError("a flat step needs a count at every grid temperature")
    edges = np.flatnonzero(np.diff(count) != 0)
    bounds = np.concatenate([[-1], edges, [len(count) - 1]])
    return float(np.diff(bounds).max() * (temps[1] - temps[0]))


def temperature_error(sensor, transfer, cycles=1024, seed=None, step=GRID_STEP_C):
    """Figures of one part at one resolution: the error after either trim, from the count and the fine count."""
    temps = grid(step)
    trim_temps = TRIM_TEMP_C + trim_phases(cycles)
    count, fine = sensor.convert(np.concatenate([temps, trim_temps]), cycles, seed)
    size = len(temps)
    worst, worst_temp, curve = trimmed_error(transfer, cycles, count[:size], temps, count[size:], trim_temps)
    inverse_worst, inverse_temp, inverse_curve = inverse_trimmed_error(transfer, cycles, count[:size], temps,
                                                                       count[size:], trim_temps)
    fine_worst, fine_temp, fine_curve = trimmed_error(transfer, cycles, fine[:size], temps,
                                                      fine[size + len(trim_temps) // 2:][:1],
                                                      trim_temps[len(trim_temps) // 2:][:1])
    return {
        "temp_error_c": worst,
        "worst_temp_c": worst_temp,
        "temp_error_fine_c": fine_worst,
        "temp_error_inv_c": inverse_worst,
        "worst_temp_inv_c": inverse_temp,
        "flat_step_c": widest_flat_step(temps, count[:size]),
        "trim_count": int(count[size + len(trim_temps) // 2]),
        "curve": curve,
        "inverse_curve": inverse_curve,
        "fine_curve": fine_curve,
        "temps": temps,
        "count": count[:size],
        "fine": fine[:size],
    }
