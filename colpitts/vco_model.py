"""Behavioural model fit"""

import math
from dataclasses import dataclass, asdict

import numpy as np

from colpitts import budget

# Start each fit from the kit varactor's own transition slopes
SLOPES = (0.21875, 0.125)


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Varactor:
    """C(V) = cv + a1 tanh((V - v1)/s1) + a2 tanh((V - v2)/s2), V from gate to well."""

    cv: float
    a1: float
    v1: float
    s1: float
    a2: float
    v2: float
    s2: float

    def capacitance(self, volts):
        volts = np.asarray(volts, dtype=float)
        return self.cv + self.a1 * np.tanh((volts - self.v1) / self.s1) + self.a2 * np.tanh((volts - self.v2) / self.s2)

    def charge(self, volts):
        volts = np.asarray(volts, dtype=float)
        return self.cv * volts + self.a1 * self.s1 * lncosh((volts - self.v1) / self.s1) + self.a2 * self.s2 * lncosh((volts - self.v2) / self.s2)

    def parameters(self):
        return asdict(self)


def lncosh(x):
    """log(cosh(x)) without overflow, as model/vco.va writes it."""
    x = np.abs(np.asarray(x, dtype=float))
    return x + np.log1p(np.exp(-2 * x)) - math.log(2)


def check_curve(volts, values, name):
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if volts.ndim != 1 or volts.shape != values.shape:
        raise FitError(f"{name}: {volts.size} voltages and {values.size} values")
    if volts.size < 12:
        raise FitError(f"{name}: {volts.size} points, 12 or more needed")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
        raise FitError(f"{name}: NaN or infinite entries")
    if np.any(np.diff(volts) <= 0):
        raise FitError(f"{name}: voltages do not rise at every point")
    if np.any(values <= 0):
        raise FitError(f"{name}: a capacitance that is not positive")
    return volts, values


def fit_varactor(volts, capacitance, tolerance=0.01):
    """Fit two tanh steps to a C-V curve and return a Varactor.

    The four shape parameters are fitted by Levenberg-Marquardt, with the three
    amplitudes solved linearly at each step. The fit fails when its largest
    error exceeds tolerance times the largest capacitance.
    """
    volts, capacitance = check_curve(volts, capacitance, "C-V")
    scale = float(np.max(capacitance))
    target = capacitance / scale

    def amplitudes(shape):
        v1, s1, v2, s2 = shape
        basis = np.column_stack([np.ones_like(volts), np.tanh((volts - v1) / s1), np.tanh((volts - v2) / s2)])
        solved, *_ = np.linalg.lstsq(basis, target, rcond=None)
        return solved, basis @ solved - target

    # Start the steps at the steepest part of the curve
    slope = np.gradient(target, volts)
    centre = float(volts[int(np.argmax(np.abs(slope)))])
    best = None
    for offset in (-0.3, -0.1, 0.0, 0.1, 0.3):
        shape = np.array([centre + offset, SLOPES[0], centre - offset, SLOPES[1]])
        damping = 1e-3
        _, residual = amplitudes(shape)
        cost = float(residual @ residual)
        for _ in range(200):
            jacobian = np.empty((volts.size, 4))
            for k in range(4):
                step = np.zeros(4)
                step[k] = 1e-6
                jacobian[:, k] = (amplitudes(shape + step)[1] - residual) / 1e-6
            normal = jacobian.T @ jacobian
            move = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), jacobian.T @ residual)
            trial = shape + move
            trial[1] = max(trial[1], 0.02)
            trial[3] = max(trial[3], 0.02)
            _, trial_residual = amplitudes(trial)
            trial_cost = float(trial_residual @ trial_residual)
            if trial_cost < cost:
                shape, residual, cost = trial, trial_residual, trial_cost
                damping = max(damping / 3, 1e-9)
                if np.max(np.abs(move)) < 1e-9:
                    break
            else:
                damping *= 4
                if damping > 1e9:
                    break
        if best is None or cost < best[0]:
            best = (cost, shape)

    shape = best[1]
    (cv, a1, a2), residual = amplitudes(shape)
    error = float(np.max(np.abs(residual)))
    if not np.isfinite(error) or error > tolerance:
        raise FitError(f"C-V fit is off by {error * 100:.2f}% of the largest capacitance, {tolerance * 100:.2f}% allowed")
    v1, s1, v2, s2 = (float(value) for value in shape)
    return Varactor(cv * scale, a1 * scale, v1, s1, a2 * scale, v2, s2)


def series_remainder(total, part):
    """Admittance of what lies in series with `part` to make `total`, both complex admittances."""
    return 1 / (1 / np.asarray(total) - 1 / np.asarray(part))


def coil_admittance(omega, inductance, resistance):
    return 1 / (resistance + 1j * omega * inductance)


def branch_admittance(omega, varactor_capacitance, tank, ground):
    """One varactor half: its MIM in series with the varactor, its wiring and its bias resistor."""
    inner = 1j * omega * (varactor_capacitance + tank["cwire"] + ground) + 1 / tank["rbias"]
    return 1 / (1 / (1j * omega * tank["cmim"]) + 1 / inner)


def known_admittance(omega, tank, varactor, bias_volts):
    """Admittance of one side from the inductor half and both varactor halves, the parts that are not fitted here."""
    capacitance = float(varactor.capacitance(bias_volts))
    halves = sum(branch_admittance(omega, capacitance, tank, tank[ground]) for ground in ("csuba", "csubb"))
    return coil_admittance(omega, tank["l"], tank["rs"]) + halves


def fit_tank(tank, varactor, bias_volts, passive, active):
    """Fixed capacitance, pair capacitance, parallel loss and transconductance of one side.

    passive and active are (resonance in Hz, differential admittance there)
    from the passive-tank .ac and the running circuit's .ac. A side's admittance
    is twice the differential one. The passive tank fixes what stays with the
    pair off, and the running circuit adds what the pair brings with its gm.
    Both of the pair's parts sit between the tank nodes, so each shows twice
    over on a side.
    """
    for name, (frequency, admittance) in (("passive", passive), ("active", active)):
        if not (math.isfinite(frequency) and frequency > 0 and np.isfinite(admittance)):
            raise FitError(f"{name} resonance {frequency!r} Hz with admittance {admittance!r}")

    # Take the loss and the fixed capacitance from the passive tank
    frequency, admittance = passive
    omega = 2 * math.pi * frequency
    rest = known_admittance(omega, tank, varactor, bias_volts)
    loss = 2 * admittance.real - rest.real
    if loss <= 0:
        raise FitError(f"parallel loss {loss * 1e3:.4f} mS is not positive")
    fixed = (2 * admittance.imag - rest.imag) / omega
    if fixed <= 0:
        raise FitError(f"fixed capacitance {fixed * 1e12:.4f} pF is not positive")

    # Take the pair's transconductance and capacitance from the running circuit
    frequency, admittance = active
    omega = 2 * math.pi * frequency
    rest = known_admittance(omega, tank, varactor, bias_volts)
    running = (2 * admittance.imag - rest.imag) / omega
    gm = (rest.real + loss - 2 * admittance.real) / 2
    if gm <= 0:
        raise FitError(f"transconductance {gm * 1e3:.4f} mS is not positive, the circuit would not start")
    return {"c0": fixed, "cpair": (running - fixed) / 2, "gp": loss, "gm": gm}


def side_loss(omega, tank, varactor, bias_volts, loss):
    """Parallel conductance of one side of the model at omega."""
    return float(known_admittance(omega, tank, varactor, bias_volts).real + loss)


def quality(frequency, side_conductance, inductance):
    """Loaded tank Q from a side's conductance, against the whole differential inductor."""
    differential = 2 / side_conductance
    return differential / (2 * math.pi * frequency * 2 * inductance)


def phase_noise(offsets, carrier, tank_q, noise_factor_db, power, temperature, in_loop=None):
    """Single-sideband phase noise in dBc/Hz at each offset.

    Without in_loop it is the free-running Leeson curve. With it, the locked
    curve that the integrated phase assumes: flat at the in-loop level up to
    the crossover, then the free-running 1/f² part.
    """
    offsets = np.asarray(offsets, dtype=float)
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    curve = np.array([budget.leeson(offset, carrier, tank_q, noise_factor_db, power, temperature) for offset in offsets])
    if in_loop is None:
        return curve
    corner = budget.crossover(carrier, tank_q, noise_factor_db, power, in_loop, temperature)
    falling = in_loop + 20 * np.log10(corner / offsets)
    return np.where(offsets <= corner, in_loop, falling)
