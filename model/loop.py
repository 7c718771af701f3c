"""First-order incremental loop of pintherm, cycle by cycle as the controller runs it."""

import numpy as np

STATES = 8


def state_values(table, state):
    """Pick each batch element's DEM state from a table of shape (8, *batch)."""
    state = np.broadcast_to(np.asarray(state, dtype=int), table.shape[1:])
    return np.take_along_axis(table, state[np.newaxis], axis=0)[0]


class Integrator:
    """Residue V(outp) - V(outn) of the switched-capacitor integrator, in volts.

    A dVBE cycle lowers the residue by gain_dvbe alpha dVBE / cint and a VBE cycle raises it by gain_vbe VBE / cint,
    where alpha and cint are the drawn capacitor ratios and the gains take up what the transistor integrator moves
    beyond them. In each cycle the residue loses the fraction leak of itself and gains the constant drift (volts).
    vbe and dvbe hold each DEM state's values along their first axis, and every other axis is a batch
    (temperatures, samples, trim phases).
    """

    def __init__(self, vbe, dvbe, alpha, cint, gain_dvbe=1.0, gain_vbe=1.0, leak=0.0,
                 noise_dvbe=0.0, noise_vbe=0.0, rng=None, drift=0.0):
        self.vbe = np.asarray(vbe, dtype=float)
        self.dvbe = np.asarray(dvbe, dtype=float)
        if self.vbe.shape != self.dvbe.shape or self.vbe.shape[0] != STATES:
            raise ValueError(f"vbe {self.vbe.shape} and dvbe {self.dvbe.shape} must both be (8, ...)")
        if alpha <= 0 or cint <= 0:
            raise ValueError("alpha and cint must be positive")
        self.alpha = alpha
        self.cint = cint
        self.gain_dvbe = np.asarray(gain_dvbe, dtype=float)
        self.gain_vbe = np.asarray(gain_vbe, dtype=float)
        self.leak = np.asarray(leak, dtype=float)
        self.drift = np.asarray(drift, dtype=float)
        self.noise_dvbe = noise_dvbe
        self.noise_vbe = noise_vbe
        if (np.any(noise_dvbe) or np.any(noise_vbe)) and rng is None:
            raise ValueError("noise needs a seeded generator")
        self.rng = rng
        self.residue = np.zeros(self.vbe.shape[1:])

    def decision(self):
        """Comparator: a VBE cycle (d = 1) when the residue is below zero."""
        return self.residue < 0

    def transfer(self, d, state):
        """One cycle: integrate VBE of the state where d is 1, alpha dVBE of the state where d is 0."""
        vbe = state_values(self.vbe, state)
        dvbe = state_values(self.dvbe, state)
        if self.rng is not None:
            vbe = vbe + self.noise_vbe * self.rng.standard_normal(vbe.shape)
            dvbe = dvbe + self.noise_dvbe * self.rng.standard_normal(dvbe.shape)
        step = np.where(d, self.gain_vbe * vbe, -self.gain_dvbe * self.alpha * dvbe) / self.cint
        self.residue = (1.0 - self.leak) * self.residue + self.drift + step


def convert(integrator, cycles):
    """Run one incremental conversion and return (count, residue, decisions).

    As in the controller, the first counted cycle is forced to dVBE and counts 0, the counter adds d of every
    other cycle, and the DEM pointer starts at state 0 and steps after each dVBE cycle.
    """
    if cycles < 2:
        raise ValueError("a conversion needs at least two cycles")
    shape = integrator.residue.shape
    state = np.zeros(shape, dtype=int)
    count = np.zeros(shape, dtype=int)
    decisions = np.zeros((cycles,) + shape, dtype=bool)
    for cycle in range(cycles):
        d = np.zeros(shape, dtype=bool) if cycle == 0 else integrator.decision()
        integrator.transfer(d, state)
        decisions[cycle] = d
        count += d
        state = np.where(d, state, (state + 1) % STATES)
    return count, integrator.residue.copy(), decisions


def ideal_mu(vbe, dvbe, alpha):
    """Bitstream mean alpha dVBE / (alpha dVBE + VBE) from the eight-state means."""
    vbe_mean = np.mean(vbe, axis=0)
    dvbe_mean = np.mean(dvbe, axis=0)
    return alpha * dvbe_mean / (alpha * dvbe_mean + vbe_mean)


def fine_count(count, residue, vbe, dvbe, alpha, cint):
    """The count with the final residue added as a fraction of a count, from the eight-state means."""
    vbe_mean = np.mean(vbe, axis=0)
    dvbe_mean = np.mean(dvbe, axis=0)
    return count - residue * cint / (alpha * dvbe_mean + vbe_mean)
