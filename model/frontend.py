"""Eight-state VBE and dVBE of the front end over temperature, from operating points of the transistors."""

import os
import subprocess

import numpy as np
from scipy.interpolate import CubicSpline

from model.errors import ModelError

STATES = 8
TEMPS_C = np.arange(-40.0, 125.1, 15.0)  # 12 operating points

# steer inputs of each DEM state: one-hot at p for p < 4, one-cold at p - 4 after
STEER = [[int(bit == state % 4) ^ int(state >= 4) for bit in range(4)] for state in range(STATES)]


def frontend_deck(header, temps=TEMPS_C):
    """One bias and front end, swept over temperature in each DEM state in turn.

    The steer pins follow VDD through controlled sources whose gain is switched between the sweeps, so one ngspice
    process serves all eight states. The DC sweep starts from the bias's started state and stays in it.
    """
    step = float(temps[1] - temps[0])
    if len(temps) < 2 or not np.allclose(np.diff(temps), step):
        raise ModelError("the front end's temperatures must be evenly spaced")
    body = list(header) + [
        "Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd vddf bp bpc bn bnc cm pintherm_bias",
        "Xfront vddf 0 bp bpc s0 s1 s2 s3 e1 e2 pintherm_frontend",
        ".nodeset v(bn)=0.63 v(bnc)=0.8 v(bp)=0.8 v(bpc)=0.6 v(cm)=0.6",
    ]
    body += [f"Es{bit} s{bit} 0 vdd 0 0" for bit in range(4)]
    body += [".option num_threads=1", ".control", "set num_threads=1", "set wr_singlescale"]
    for state, steer in enumerate(STEER):
        body += [f"alter es{bit} gain={steer[bit]}" for bit in range(4)]
        body += [f"dc temp {temps[0]:g} {temps[-1]:g} {step:g}", f"wrdata frontend_s{state}.txt v(e1) v(e2)"]
    body += [".endc", ".end"]
    return "\n".join(body) + "\n"


def read_sweep(path, temps):
    """Columns temperature, V(e1), V(e2) of one state's sweep."""
    if not os.path.exists(path):
        raise ModelError(f"{path} is missing: the front-end sweep did not finish")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path} is garbled: {error}") from error
    if data.shape != (len(temps), 3) or not np.allclose(data[:, 0], temps) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path} does not hold the {len(temps)} temperatures of the sweep")
    return data[:, 1], data[:, 2]


class FrontEnd:
    """VBE (the lower emitter) and dVBE of each DEM state, shape (8, temperatures), in volts."""

    def __init__(self, temps, vbe, dvbe):
        self.temps = np.asarray(temps, dtype=float)
        self.vbe = np.asarray(vbe, dtype=float)
        self.dvbe = np.asarray(dvbe, dtype=float)
        if self.vbe.shape != (STATES, len(self.temps)) or self.dvbe.shape != self.vbe.shape:
            raise ModelError("the front end needs eight states at every temperature")
        if np.any(self.dvbe <= 0):
            raise ModelError("a state's dVBE is not positive: the emitters are swapped")
        self._vbe = CubicSpline(self.temps, self.vbe, axis=1)
        self._dvbe = CubicSpline(self.temps, self.dvbe, axis=1)

    def at(self, temps):
        """Interpolated (vbe, dvbe), each (8, len(temps))."""
        temps = np.atleast_1d(np.asarray(temps, dtype=float))
        if temps.min() < self.temps[0] - 1e-9 or temps.max() > self.temps[-1] + 1e-9:
            raise ModelError("a temperature lies outside the simulated range")
        return self._vbe(temps), self._dvbe(temps)

    def levels(self, state, temp):
        """(e_lo, e_hi) of one state at a simulated temperature."""
        index = int(np.argmin(np.abs(self.temps - temp)))
        if abs(self.temps[index] - temp) > 1e-9:
            raise ModelError(f"{temp} C is not one of the simulated temperatures")
        low = self.vbe[state, index]
        return low, low + self.dvbe[state, index]


def simulate_frontend(header, temps=TEMPS_C, folder="."):
    temps = np.asarray(temps, dtype=float)
    deck = os.path.join(folder, "frontend_model.sp")
    with open(deck, "w") as handle:
        handle.write(frontend_deck(header, temps))
    with open(os.path.join(folder, "frontend_model.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "frontend_model.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} on the front-end sweep")
    vbe = np.zeros((STATES, len(temps)))
    dvbe = np.zeros((STATES, len(temps)))
    for state in range(STATES):
        e1, e2 = read_sweep(os.path.join(folder, f"frontend_s{state}.txt"), temps)
        # The single device Q1 sits on e1 in states 0 to 3 and on e2 after the swap.
        low, high = (e1, e2) if state < 4 else (e2, e1)
        vbe[state] = low
        dvbe[state] = high - low
    return FrontEnd(temps, vbe, dvbe)
