"""Read current of one cell against each cause, the split it builds by SAE, and its read verdict."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slices import DEVICES, PASS_GATE, Circuit
from spice import SimulationError, half_cell

CAUSES = ("pass_gate", "bitline_contact", "node_contact")
NO_DEFECT = 1e-3            # Ohm, a contact resistor whose cause is absent
OFFSET_SIGMAS = 6           # of the sense amplifier's offset, for eight amplifiers a macro at the ppm level
# Split (V) of the nominal cell at SAE, access bench with the extracted array, by corner and its supply
# and temperature: tt, ss_cold and fs_cold from the CI run of commit 47da46b, ff_hot and sf_hot from
# `signoff sim signoff/peat.toml access --corner ff_hot,sf_hot --samples 0` on commit 724ae99.
SPLIT_AT_SAE = {"tt": (1.8, 25, 0.584), "ss_cold": (1.62, -40, 0.418), "fs_cold": (1.62, -40, 0.529),
                "ff_hot": (1.98, 125, 0.623), "sf_hot": (1.62, 125, 0.488)}
# Where each cause's search for the failing value starts and ends: a pass-gate shift in V,
# a contact resistance in decades of Ohm.
SEARCH = {"pass_gate": (0.0, 1.6), "bitline_contact": (1.0, 8.0), "node_contact": (1.0, 8.0)}
GRID = {"pass_gate": (-0.3, -0.15, -0.08, -0.04, 0.0, 0.04, 0.08, 0.15, 0.3),
        "bitline_contact": (-1.0, -0.5, -0.2, -0.1, 0.0, 0.1, 0.2, 0.5, 1.0),
        "node_contact": (-1.0, -0.5, -0.2, -0.1, 0.0, 0.1, 0.2, 0.5, 1.0)}


class InputError(ValueError):
    pass


def nominal_split(corner, vdd, temp):
    """The nominal cell's split at SAE (V) at a corner, only at the supply and temperature it was measured at."""
    if corner not in SPLIT_AT_SAE:
        raise InputError(f"no split at SAE for corner {corner}")
    supply, temperature, split = SPLIT_AT_SAE[corner]
    if split is None or abs(supply - vdd) > 1e-6 or abs(temperature - temp) > 1e-6:
        raise InputError(f"no split at SAE for {corner} at {vdd:g} V and {temp:g} C")
    return split


def needed_split(offsets, sigmas=OFFSET_SIGMAS):
    """Split (V) that the sense amplifier needs: its mean offset plus sigmas of its spread, either sign."""
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size < 8 or not np.all(np.isfinite(offsets)):
        raise InputError("the sense amplifier's offsets are missing or not finite")
    return float(abs(np.mean(offsets)) + sigmas * np.std(offsets, ddof=1))


def cell_split(current, nominal_current, split):
    """Split (V) that a cell builds by SAE. The replica sets the time, so the split scales with the read current."""
    current = np.asarray(current, float)
    if not (nominal_current > 0 and split > 0) or not np.all(np.isfinite(current)):
        raise InputError("read currents or the nominal split are missing")
    return np.maximum(current, 0.0) / nominal_current * split


def parts(netlist_path, directory):
    """The half cell with its pass gate's storage-side terminal on a port of its own (PGQ)."""
    lines, _ = half_cell(Path(netlist_path).read_text())
    ports = lines[0].split()
    if ports[:2] != [".subckt", "model_half"] or ports[3] != "OUT":
        raise SimulationError(f"unexpected half cell: {lines[0]}")
    out = [" ".join([".subckt", "read_half"] + ports[2:8] + ["PGQ"] + ports[8:])]
    found = 0
    for line in lines[1:-1]:
        words = line.split()
        if words[0].upper() == "XPG":
            if words[3] != "OUT":
                raise SimulationError(f"pass gate does not meet OUT: {line}")
            words[3] = "PGQ"
            found += 1
        out.append(" ".join(words))
    if found != 1:
        raise SimulationError("half cell has no single pass gate")
    path = Path(directory) / "model_read_parts.spice"
    path.write_text("\n".join(["* Made by the yield model bench from the run's netlist"] + out + [".ends read_half"]) + "\n")
    return path


class ReadCurrentCell(Circuit):
    """Current that the cell storing 0 on BL draws from its bitline, in A."""

    def current(self, temp, vdd, shifts=None, cause=None, value=0.0):
        shifts = dict(shifts or {})
        resistors = {"rbitline": NO_DEFECT, "rnode": NO_DEFECT}
        if cause == "pass_gate":
            shifts[PASS_GATE] = shifts.get(PASS_GATE, 0.0) + value
        elif cause == "bitline_contact":
            resistors["rbitline"] = value
        elif cause == "node_contact":
            resistors["rnode"] = value
        elif cause is not None:
            raise InputError(f"unknown cause {cause}")
        self.shift(shifts)
        self.select(temp)
        self.session.run([f"setcirc {self.index}"] + [f"alter {name} {ohms:.6g}" for name, ohms in resistors.items()])
        self.alter(vdd=vdd, vwl=vdd, vbl=vdd, vblb=vdd)
        values = self.session.values(["op", "let read_current = -i(vbl)", "let read_q = v(q)",
                                      "print read_current", "print read_q"])
        self.session.sweeps += 1
        if "read_current" not in values or "read_q" not in values:
            raise SimulationError("read current operating point gave no values")
        return values["read_current"], values["read_q"] > vdd / 2


@dataclass
class ReadModel:
    """Read verdict of every cell of one cause's population."""
    cause: str
    values: np.ndarray          # grid of cause values: V, or decades of Ohm for a contact
    log_currents: np.ndarray    # natural log of the read current on the grid, other devices nominal
    sensitivity: dict           # device -> d ln(current) / d shift at the failing value
    nominal_current: float      # A, no defect and no mismatch
    split: float                # V, nominal cell at SAE
    needed: float               # V
    failing_value: float        # where the split meets the needed split, grid units

    def coordinate(self, value, mismatch):
        value = np.asarray(value, float)
        if self.cause == "pass_gate":
            return value + np.asarray(mismatch.get(PASS_GATE, 0.0), float)
        if np.any(value <= 0):
            raise InputError("contact resistances must be positive")
        return np.log10(value)

    def current(self, value, mismatch):
        """Read current (A) of cells with a cause value and their device shifts (V, positive weakens)."""
        for device in self.sensitivity:
            if device not in mismatch:
                raise InputError(f"no shift of {device}")
        x = self.coordinate(value, mismatch)
        log = np.interp(x, self.values, self.log_currents)
        below, above = x < self.values[0], x > self.values[-1]
        slope_low = (self.log_currents[1] - self.log_currents[0]) / (self.values[1] - self.values[0])
        slope_high = (self.log_currents[-1] - self.log_currents[-2]) / (self.values[-1] - self.values[-2])
        log = np.where(below, self.log_currents[0] + slope_low * (x - self.values[0]), log)
        log = np.where(above, self.log_currents[-1] + slope_high * (x - self.values[-1]), log)
        for device, slope in self.sensitivity.items():
            log = log + slope * np.asarray(mismatch[device], float)
        return np.exp(log)

    def cell_split(self, value, mismatch):
        return cell_split(self.current(value, mismatch), self.nominal_current, self.split)

    def read_fail(self, value, mismatch):
        """True for a cell that cannot build the needed split by SAE."""
        return self.cell_split(value, mismatch) < self.needed


def cause_value(cause, x):
    return 10.0 ** x if cause != "pass_gate" else x


def build(cell, cause, temp, vdd, sigma, split, needed):
    """Failing value of one cause (other devices nominal), the current around it, and the other devices' slopes there."""
    if cause not in CAUSES:
        raise InputError(f"unknown cause {cause}")
    nominal, flipped = cell.current(temp, vdd)
    if flipped or not nominal > 0:
        raise SimulationError("the nominal cell does not hold its 0 while read")
    target = math.log(nominal * needed / split)

    def log_current(x, shifts=None):
        current, flipped = cell.current(temp, vdd, shifts, cause, cause_value(cause, x))
        # A cell that loses its 0 while read fails as surely as one that reads slowly.
        return math.log(max(current, 1e-15)) if not flipped else math.log(1e-15)

    # FAILING VALUE
    low, high = SEARCH[cause]
    if log_current(high) >= target:
        raise SimulationError(f"{cause}: the cell still reads at the end of the search")
    for _ in range(14):
        middle = 0.5 * (low + high)
        if log_current(middle) >= target:
            low = middle
        else:
            high = middle
    failing = 0.5 * (low + high)

    # GRID AND SLOPES
    values = np.array([failing + offset for offset in GRID[cause]])
    if cause == "pass_gate":
        values = values[values > 0]
        values = np.concatenate([[0.0], values])
    else:
        values = np.concatenate([[math.log10(NO_DEFECT)], values[values > math.log10(NO_DEFECT)]])
    logs = np.array([log_current(x) for x in values])
    if np.any(np.diff(logs) >= 0):
        raise SimulationError(f"{cause}: read current does not fall along the grid")
    sensitivity = {}
    for device in DEVICES:
        if cause == "pass_gate" and device == PASS_GATE:
            continue
        ends = [log_current(failing, {device: sign * sigma[device]}) for sign in (1, -1)]
        sensitivity[device] = (ends[0] - ends[1]) / (2 * sigma[device])
    cell.shift({})
    return ReadModel(cause, values, logs, sensitivity, nominal, split, needed, failing)


def screen_fractions(cold, test, read_fail):
    """Underscreened and overscreened fractions (%) of the whole population.

    A cell that fails reads is caught by the screen's reads in every mode, so it is neither."""
    cold, test, read_fail = np.asarray(cold, float), np.asarray(test, float), np.asarray(read_fail)
    if cold.shape != test.shape or cold.shape != read_fail.shape or cold.size == 0 or read_fail.dtype != bool:
        raise InputError("screen margins or read verdicts are missing")
    if not (np.all(np.isfinite(cold)) and np.all(np.isfinite(test))):
        raise InputError("screen margins are not finite")
    under = np.count_nonzero((cold < 0) & (test >= 0) & ~read_fail)
    over = np.count_nonzero((test < 0) & (cold >= 0) & ~read_fail)
    return 100.0 * under / cold.size, 100.0 * over / cold.size


WEAK_SHIFT = 1.02           # V on the BL-side pass gate, the screen bench's weak cells


def figures(cell, model, read_fail, cold, temp, vdd):
    """The nominal and weak cells' read currents and verdicts, and the population's read failures."""
    found = {"split_sae_mv": model.split * 1e3, "needed_split_mv": model.needed * 1e3,
             "read_current_nominal_ua": model.nominal_current * 1e6}
    if model.cause == "pass_gate":
        found["read_fail_shift_mv"] = model.failing_value * 1e3
    weak, flipped = cell.current(temp, vdd, {}, "pass_gate", WEAK_SHIFT)
    cell.shift({})
    weak_split = float(cell_split(weak, model.nominal_current, model.split))
    found["weak_read_current_ua"] = weak * 1e6
    found["weak_split_mv"] = weak_split * 1e3
    found["weak_read_fail"] = float(flipped or weak_split < model.needed)
    found["read_current_fail_pct"] = 100.0 * np.count_nonzero(read_fail) / read_fail.size
    found["cold_fail_read_fail_pct"] = 100.0 * np.count_nonzero(read_fail & (np.asarray(cold) < 0)) / read_fail.size
    return found
