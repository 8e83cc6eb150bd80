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


# Highest degree of the varactor polynomial that model/vco.va holds
DEGREE_LIMIT = 16


@dataclass(frozen=True)
class Polynomial:
    """C(V) = sum of coefficients[k] x^k, x = (2V - low - high)/(high - low), held at its end values outside low to high."""

    low: float
    high: float
    coefficients: tuple

    def normalized(self, volts):
        return (np.asarray(volts, dtype=float) - (self.high + self.low) / 2) / ((self.high - self.low) / 2)

    def capacitance(self, volts):
        held = np.clip(self.normalized(volts), -1, 1)
        return np.polynomial.polynomial.polyval(held, self.coefficients)

    def charge(self, volts):
        x = self.normalized(volts)
        held = np.clip(x, -1, 1)
        integral = np.polynomial.polynomial.polyint(self.coefficients)
        half = (self.high - self.low) / 2
        return half * (np.polynomial.polynomial.polyval(held, integral) + self.capacitance(volts) * (x - held))

    def parameters(self):
        padded = list(self.coefficients) + [0.0] * (DEGREE_LIMIT + 1 - len(self.coefficients))
        return {"cv_low": self.low, "cv_high": self.high, **{f"cv{k}": float(value) for k, value in enumerate(padded)}}


def fit_polynomial(volts, capacitance, low, high, tolerance=0.01):
    """Fit the lowest-degree polynomial C(V) over low to high that meets tolerance.

    The fit is a least-squares Chebyshev series, turned into powers of the
    normalized voltage. It fails when no degree up to DEGREE_LIMIT keeps its
    largest error within tolerance times the largest capacitance, or keeps C
    positive over the whole range.
    """
    volts, capacitance = check_curve(volts, capacitance, "C-V")
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise FitError(f"C-V range {low!r} to {high!r} V is empty")
    if volts[0] > low or volts[-1] < high:
        raise FitError(f"C-V sweep from {volts[0]} to {volts[-1]} V does not cover {low:.3f} to {high:.3f} V")
    inside = (volts >= low) & (volts <= high)
    if np.count_nonzero(inside) < 12:
        raise FitError(f"C-V: {np.count_nonzero(inside)} points from {low:.3f} to {high:.3f} V, 12 or more needed")
    x = (volts[inside] - (high + low) / 2) / ((high - low) / 2)
    target = capacitance[inside]
    largest = float(np.max(target))
    dense = np.linspace(-1, 1, 2001)
    best = math.inf
    for degree in range(2, min(DEGREE_LIMIT, x.size // 2) + 1):
        series = np.polynomial.chebyshev.chebfit(x, target, degree)
        coefficients = np.polynomial.chebyshev.cheb2poly(series)
        error = float(np.max(np.abs(np.polynomial.polynomial.polyval(x, coefficients) - target))) / largest
        best = min(best, error)
        if error <= tolerance and np.min(np.polynomial.polynomial.polyval(dense, coefficients)) > 0:
            return Polynomial(float(low), float(high), tuple(float(value) for value in coefficients))
    raise FitError(f"C-V polynomial is off by {best * 100:.2f}% of the largest capacitance at best, {tolerance * 100:.2f}% allowed, or its C is not positive")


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


def fit_varactor(volts, capacitance, tolerance=0.01, bounded=False):
    """Fit two tanh steps to a C-V curve and return a Varactor.

    The four shape parameters are fitted by Levenberg-Marquardt, with the three
    amplitudes solved linearly at each step. bounded keeps both steps inside
    the sweep and no wider than it. The fit fails when its largest error
    exceeds tolerance times the largest capacitance.
    """
    volts, capacitance = check_curve(volts, capacitance, "C-V")
    scale = float(np.max(capacitance))
    target = capacitance / scale
    span = float(volts[-1] - volts[0]) if bounded else math.inf
    low, high = (float(volts[0]), float(volts[-1])) if bounded else (-math.inf, math.inf)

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
            trial[1] = min(max(trial[1], 0.02), span)
            trial[3] = min(max(trial[3], 0.02), span)
            trial[0] = min(max(trial[0], low), high)
            trial[2] = min(max(trial[2], low), high)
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


# Node order of a side's admittance matrices: tank, source, gate
TANK, SOURCE, GATE = 0, 1, 2
ELEMENTS = {"t": (TANK, TANK), "s": (SOURCE, SOURCE), "g": (GATE, GATE), "ts": (TANK, SOURCE), "tg": (TANK, GATE), "sg": (SOURCE, GATE)}


@dataclass(frozen=True)
class PairCurrent:
    """Id = ilimit (1 + tanh((vgs - vt)/vs))/2, from gate to source."""

    ilimit: float
    vt: float
    vs: float

    def current(self, vgs):
        return self.ilimit * (1 + np.tanh((np.asarray(vgs, dtype=float) - self.vt) / self.vs)) / 2

    def transconductance(self, vgs):
        return float(self.ilimit / (2 * self.vs) / np.cosh((vgs - self.vt) / self.vs) ** 2)

    def parameters(self):
        return asdict(self)


def least_squares(residual, start, steps=400):
    """Levenberg-Marquardt on a residual vector, with a forward-difference Jacobian."""
    point = np.array(start, dtype=float)
    values = residual(point)
    cost = float(values @ values)
    damping = 1e-3
    for _ in range(steps):
        jacobian = np.empty((values.size, point.size))
        for k in range(point.size):
            step = np.zeros(point.size)
            step[k] = 1e-7 * max(1.0, abs(point[k]))
            jacobian[:, k] = (residual(point + step) - values) / step[k]
        normal = jacobian.T @ jacobian
        move = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), jacobian.T @ values)
        trial = point + move
        trial_values = residual(trial)
        trial_cost = float(trial_values @ trial_values)
        if np.isfinite(trial_cost) and trial_cost < cost:
            point, values, cost = trial, trial_values, trial_cost
            damping = max(damping / 3, 1e-12)
            if np.max(np.abs(move)) < 1e-10:
                break
        else:
            damping *= 4
            if damping > 1e12:
                break
    return point, values


def check_sweep(gate_volts, drain_volts, current, bias):
    """Refuse a DC sweep of the pair transistor that is garbled, too short, or holds no current beyond its bias."""
    gate_volts, drain_volts = np.asarray(gate_volts, dtype=float), np.asarray(drain_volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.shape != (drain_volts.size, gate_volts.size):
        raise FitError(f"pair sweep: {current.shape} currents for {drain_volts.size} drain and {gate_volts.size} gate voltages")
    if gate_volts.size < 12 or drain_volts.size < 2:
        raise FitError(f"pair sweep: {gate_volts.size} gate and {drain_volts.size} drain voltages, 12 and 2 or more needed")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(gate_volts)) and np.all(np.isfinite(drain_volts))):
        raise FitError("pair sweep: NaN or infinite entries")
    if np.any(np.diff(gate_volts) <= 0) or np.any(np.diff(drain_volts) <= 0):
        raise FitError("pair sweep: voltages do not rise at every point")
    vgs0, vds0, id0 = (float(value) for value in bias)
    if not (id0 > 0 and np.all(np.isfinite([vgs0, vds0]))):
        raise FitError(f"pair bias: {id0!r} A at vgs {vgs0!r} V and vds {vds0!r} V")
    if not (drain_volts[0] <= vds0 <= drain_volts[-1] and gate_volts[0] <= vgs0 <= gate_volts[-1]):
        raise FitError(f"pair bias at vgs {vgs0:.3f} V and vds {vds0:.3f} V lies outside the sweep")
    if np.max(current) < 2 * id0 or np.any(np.diff(current[:, -1]) < -1e-3 * np.max(current)):
        raise FitError("pair sweep: the current neither reaches twice the bias current nor rises with drain voltage")
    return gate_volts, drain_volts, current, (vgs0, vds0, id0)


def fit_pair_current(gate_volts, drain_volts, current, bias, tolerance=0.1):
    """Fit the tanh current to a DC sweep of the pair transistor at its running vds, then scale it to the tail current at its bias.

    current holds one row for each drain voltage, over the gate voltages. bias
    is (vgs, vds, current) of the running circuit's operating point. The row
    at the running vds is interpolated between the sweep's rows. The fit
    weighs each point's error by its current plus half the bias current, and
    fails when the weighted error exceeds tolerance, RMS.
    """
    gate_volts, drain_volts, current, (vgs0, vds0, id0) = check_sweep(gate_volts, drain_volts, current, bias)
    row = np.array([np.interp(vds0, drain_volts, column) for column in current.T])
    weight = np.abs(row) + 0.5 * id0

    def build(point):
        return PairCurrent(math.exp(min(point[0], 50.0)), point[1], math.exp(min(point[2], 50.0)))

    def residual(point):
        return (build(point).current(gate_volts) - row) / weight

    # Start from the top of the sweep and a spread of 0.1 V
    point, _ = least_squares(residual, [math.log(float(np.max(row))), float(gate_volts[-1]), math.log(0.1)])
    fitted = build(point)
    error = float(np.sqrt(np.mean(residual(point) ** 2)))
    if not np.isfinite(error) or error > tolerance:
        raise FitError(f"pair current fit is off by {error * 100:.1f}% RMS, {tolerance * 100:.1f}% allowed")
    scale = id0 / float(fitted.current(vgs0))
    return PairCurrent(fitted.ilimit * scale, fitted.vt, fitted.vs)


def output_conductance(matrix):
    """The transistor's drain-source conductance from its admittance over tank, source and gate."""
    conductance = float(np.asarray(matrix)[TANK, TANK].real)
    if not (np.isfinite(conductance) and conductance > 0):
        raise FitError(f"pair output conductance {conductance!r} S is not positive")
    return conductance


def fit_pair_capacitance(volts, capacitance, name, tolerance=0.01):
    """Fit a capacitance of the pair transistor in the varactor's form, over its own voltage.

    Keep its steps inside the sweep, and refuse a fit whose amplitudes exceed
    ten times the largest capacitance, because the charge of steps that cancel
    each other is a small difference of large terms, which the transient
    cannot integrate.
    """
    volts, capacitance = check_curve(volts, capacitance, name)
    fitted = fit_varactor(volts, capacitance, tolerance, bounded=True)
    largest = float(np.max(capacitance))
    if max(abs(fitted.cv), abs(fitted.a1), abs(fitted.a2)) > 10 * largest:
        raise FitError(f"{name}: amplitudes beyond ten times the largest capacitance")
    return fitted


def device_matrix(gate_drive, drain_drive):
    """A transistor's admittance over tank (its drain), source and gate.

    gate_drive and drain_drive are the currents into drain, source and gate
    with 1 V on the gate and on the drain. The source column follows, since
    equal voltages on all three move no current.
    """
    matrix = np.zeros((3, 3), dtype=complex)
    matrix[:, GATE] = gate_drive
    matrix[:, TANK] = drain_drive
    matrix[:, SOURCE] = -(matrix[:, TANK] + matrix[:, GATE])
    return matrix


def pair_capacitances(matrix, omega):
    """Gate-source, gate-drain and drain-source capacitances from a transistor's admittance, each pair of entries averaged."""
    def between(a, b):
        return float(-(matrix[a, b] + matrix[b, a]).imag / (2 * omega))

    return {"cgs": between(GATE, SOURCE), "cgd": between(GATE, TANK), "cds": between(TANK, SOURCE)}


def add_element(matrix, a, b, admittance):
    """Add an admittance from node a to node b of a side, or to ground where a is b."""
    matrix[a, a] += admittance
    if a != b:
        matrix[b, b] += admittance
        matrix[a, b] -= admittance
        matrix[b, a] -= admittance


def pair_network(omega, network):
    """A side's C1, C2, coupling MIM and gate resistor, the MIM to the other side's tank taken in the differential mode."""
    matrix = np.zeros((3, 3), dtype=complex)
    add_element(matrix, TANK, SOURCE, 1j * omega * network["c1"])
    add_element(matrix, SOURCE, SOURCE, 1j * omega * network["c2"])
    add_element(matrix, GATE, GATE, 1 / network["rg"])
    coupling = 1j * omega * network["cc"]
    matrix[GATE, GATE] += coupling
    matrix[TANK, TANK] += coupling
    matrix[GATE, TANK] += coupling
    matrix[TANK, GATE] += coupling
    return matrix


def known_matrix(omega, tank, varactor, bias_volts, network, device):
    """A side's admittance over tank, source and gate from every part that is not fitted here, the transistor as device."""
    matrix = pair_network(omega, network) + device
    matrix[TANK, TANK] += known_admittance(omega, tank, varactor, bias_volts)
    return matrix


def fit_network(omega, measured, known):
    """The fixed capacitance and conductance of each shunt and branch of a side, from what the passive tank holds beyond the known parts."""
    for name, matrix in (("measured", measured), ("known", known)):
        matrix = np.asarray(matrix)
        if matrix.shape != (3, 3) or not np.all(np.isfinite(matrix)):
            raise FitError(f"{name} matrix {matrix!r} is not a finite 3 by 3")
    rest = np.asarray(measured) - np.asarray(known)
    scale = np.max(np.abs(measured))
    if np.max(np.abs(rest - rest.T)) > 0.02 * scale:
        raise FitError("the rest of the passive tank is not reciprocal, the node order or a sign is wrong")
    rest = (rest + rest.T) / 2
    fitted = {}
    for name, (a, b) in ELEMENTS.items():
        admittance = rest[a].sum() if a == b else -rest[a, b]
        fitted[f"c{name}"] = float(admittance.imag / omega)
        fitted[f"g{name}"] = float(admittance.real)
    if fitted["gt"] <= 0:
        raise FitError(f"tank loss {fitted['gt'] * 1e3:.4f} mS is not positive")
    return fitted


def fitted_matrix(omega, fitted):
    matrix = np.zeros((3, 3), dtype=complex)
    for name, (a, b) in ELEMENTS.items():
        add_element(matrix, a, b, fitted[f"g{name}"] + 1j * omega * fitted[f"c{name}"])
    return matrix


def side_loss(omega, tank, varactor, bias_volts, network, device, fitted):
    """Parallel conductance at a side's tank node with the pair off, its source and gate left to the network."""
    matrix = known_matrix(omega, tank, varactor, bias_volts, network, device) + fitted_matrix(omega, fitted)
    inner = matrix[1:, 1:]
    driving = matrix[TANK, TANK] - matrix[TANK, 1:] @ np.linalg.solve(inner, matrix[1:, TANK])
    return float(driving.real)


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
