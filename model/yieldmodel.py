"""Write and read margins of an accelerated cell population, and the screens' fractions."""

import math
import re
from dataclasses import dataclass, field

import numpy as np

CELLS = 4000
SEED = 2612
TAIL_FRACTION = 0.10        # cells below zero -40 C margin that the draw aims at
HALF_NORMAL_QUANTILE = 1.6448536269514722   # P(|z| > q) = 0.10
CODE = re.compile(r"^\s*\.param\s+(k_pg|k_pu)\s*=\s*(\S+)\s*$", re.I | re.M)


class InputError(ValueError):
    pass


def read_codes(text):
    """k_pg and k_pu from the text of benches/screen_codes.sp."""
    found = {}
    for name, value in CODE.findall(text):
        if name.lower() in found:
            raise InputError(f"{name} is set twice")
        if not re.fullmatch(r"[0-7]", value):
            raise InputError(f"{name} = {value} is not a code from 0 to 7")
        found[name.lower()] = int(value)
    for name in ("k_pg", "k_pu"):
        if name not in found:
            raise InputError(f"no {name} in the screen codes")
    return found["k_pg"], found["k_pu"]


def pchip(x, y):
    """Monotone cubic through (x, y), extended linearly beyond the ends."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.size < 2 or x.size != y.size or np.any(np.diff(x) <= 0):
        raise InputError("interpolation needs at least two points in increasing order")
    if not np.all(np.isfinite(y)):
        raise InputError("interpolation points are not all finite")
    h, delta = np.diff(x), np.diff(y) / np.diff(x)
    slope = np.zeros_like(y)
    if x.size == 2:
        slope[:] = delta[0]
    else:
        for k in range(1, x.size - 1):
            if delta[k - 1] * delta[k] > 0:
                w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
                slope[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
        slope[0], slope[-1] = delta[0], delta[-1]

    def evaluate(points):
        points = np.asarray(points, float)
        k = np.clip(np.searchsorted(x, points) - 1, 0, x.size - 2)
        t = (points - x[k]) / h[k]
        inner = ((2 * t**3 - 3 * t**2 + 1) * y[k] + (t**3 - 2 * t**2 + t) * h[k] * slope[k]
                 + (-2 * t**3 + 3 * t**2) * y[k + 1] + (t**3 - t**2) * h[k] * slope[k + 1])
        below = y[0] + slope[0] * (points - x[0])
        above = y[-1] + slope[-1] * (points - x[-1])
        return np.where(points < x[0], below, np.where(points > x[-1], above, inner))

    return evaluate


def zero_crossing(x, y):
    """The x at which an interpolated, falling y crosses zero."""
    curve = pchip(x, y)
    if y[0] <= 0 or y[-1] >= 0:
        raise InputError("the margin does not cross zero inside the grid")
    low, high = x[0], x[-1]
    for _ in range(100):
        middle = 0.5 * (low + high)
        if curve(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@dataclass
class Inputs:
    """Block simulations of one corner. Margins in V against the pass-gate shift (V)."""
    shifts: np.ndarray
    margins: dict                       # name -> margin at each grid shift
    sensitivity: dict                   # name -> {device: dWM/dVth}
    sigma: dict                         # device -> threshold sigma, V
    pass_gate: str
    read_lobes: tuple                   # (true, comp) read SNM lobes of the nominal cell, V
    read_sensitivity: dict = field(default_factory=dict)   # device -> (dtrue, dcomp)/dVth

    def check(self, names):
        if np.any(np.diff(self.shifts) <= 0):
            raise InputError("grid shifts are not increasing")
        for name in names:
            if name not in self.margins:
                raise InputError(f"no margin {name}")
            values = np.asarray(self.margins[name], float)
            if values.shape != self.shifts.shape or not np.all(np.isfinite(values)):
                raise InputError(f"margin {name} is missing points")
        for name, table in self.sensitivity.items():
            for device, value in table.items():
                if device not in self.sigma or not math.isfinite(value):
                    raise InputError(f"bad sensitivity of {name} to {device}")
        if self.pass_gate not in self.sigma or any(not s > 0 for s in self.sigma.values()):
            raise InputError("device sigmas are missing")


@dataclass
class Population:
    draw: np.ndarray        # accelerated pass-gate shift of each cell, V
    mismatch: dict          # device -> threshold shift of each cell, V
    draw_sigma: float       # scale of the half-normal draw, V
    gate: str               # device that takes the draw

    @property
    def pass_gate_shift(self):
        return self.draw + self.mismatch[self.gate]


def draw_population(sigma, pass_gate, zero_shift, cells=CELLS, seed=SEED):
    """Kit mismatch on every device, plus a half-normal draw on the pass gate.

    The draw's scale puts its 90th percentile at the zero-margin shift, so about one
    cell in ten fails at -40 C."""
    rng = np.random.default_rng(seed)
    mismatch = {device: rng.standard_normal(cells) * sigma[device] for device in sorted(sigma)}
    scale = zero_shift / HALF_NORMAL_QUANTILE
    draw = np.abs(rng.standard_normal(cells)) * scale
    return Population(draw, mismatch, scale, pass_gate)


def draw_density(population, shift):
    """Density of the half-normal draw at a shift, per V."""
    scale = population.draw_sigma
    return 2.0 / (scale * math.sqrt(2 * math.pi)) * math.exp(-0.5 * (shift / scale) ** 2)


def margins(inputs, population, name, sensitivity_name=None):
    """Margin of every cell (V): the grid curve at its pass-gate shift plus its other devices' terms."""
    curve = pchip(inputs.shifts, inputs.margins[name])
    values = curve(population.pass_gate_shift)
    for device, slope in inputs.sensitivity.get(sensitivity_name or name, {}).items():
        if device != inputs.pass_gate:
            values = values + slope * population.mismatch[device]
    return values


def screen_fractions(cold, test):
    """Underscreened and overscreened fractions (%): fails cold and passes the test, and the reverse."""
    cold, test = np.asarray(cold, float), np.asarray(test, float)
    if cold.shape != test.shape or cold.size == 0 or not (np.all(np.isfinite(cold)) and np.all(np.isfinite(test))):
        raise InputError("screen margins are missing or not finite")
    under = np.count_nonzero((cold < 0) & (test >= 0))
    over = np.count_nonzero((test < 0) & (cold >= 0))
    return 100.0 * under / cold.size, 100.0 * over / cold.size


def worst_difference(model, transistor):
    """Largest |model - transistor| over paired values."""
    model, transistor = np.asarray(model, float), np.asarray(transistor, float)
    if model.shape != transistor.shape or model.size == 0:
        raise InputError("paired values differ in number")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise InputError("paired values are not all finite")
    return float(np.max(np.abs(model - transistor)))


def guard_window(inputs, test_name):
    """-40 C margin (V) of the nominal-mismatch cell whose test margin is zero."""
    shift = zero_crossing(inputs.shifts, inputs.margins[test_name])
    return float(pchip(inputs.shifts, inputs.margins["n_m40"])(shift))


def supply_curves(inputs, population, supplies, names):
    """Each cell's margin at each supply, as a quadratic in VDD through the three supplies."""
    values = np.stack([margins(inputs, population, name, "n_25") for name in names])
    return np.polyfit(np.asarray(supplies, float), values, 2)


def conventional_guardband(cold, coefficients, nominal=1.8, floor=1.2):
    """Smallest supply drop (V) at 25 C that fails every cell whose -40 C margin is negative.

    coefficients hold each cell's quadratic of 25 C margin against VDD."""
    failing = np.flatnonzero(np.asarray(cold) < 0)
    if failing.size == 0:
        raise InputError("no cell fails at -40 C")
    a, b, c = coefficients[:, failing]
    drops = np.zeros(failing.size)
    for index in range(failing.size):
        def margin(v):
            return a[index] * v * v + b[index] * v + c[index]
        if margin(nominal) < 0:
            continue
        low, high = floor, nominal
        if margin(low) > 0:
            raise InputError("a failing cell still writes at the lowest supply searched")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if margin(middle) < 0:
                low = middle
            else:
                high = middle
        drops[index] = nominal - low
    return float(np.max(drops))


def evaluate_quadratic(coefficients, supply):
    a, b, c = coefficients
    return a * supply * supply + b * supply + c


def read_margins(inputs, population):
    """Read SNM of every cell with the kit's mismatch alone (V): the smaller lobe."""
    true, comp = inputs.read_lobes
    true = np.full(population.draw.size, true, float)
    comp = np.full(population.draw.size, comp, float)
    for device, (slope_true, slope_comp) in inputs.read_sensitivity.items():
        true = true + slope_true * population.mismatch[device]
        comp = comp + slope_comp * population.mismatch[device]
    return np.minimum(true, comp)
