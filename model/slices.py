"""Margin sweeps, low-bitline levels and read SNM on the model's slices."""

import math
import re
from pathlib import Path

import numpy as np

from spice import FAILURE, SimulationError, bit_cell, half_cell, row_driver

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SWEEP_SLOPE, APPROACH_SLOPE, APPROACH = 200, 10, 0.004   # as in gen_slice.py
SWEEP_LOW = -0.45           # V, lowest bitline level swept
FINE_STEP = 0.00025         # V, bitline step in the fine window
FINE_ABOVE = 0.008          # V, window above the expected flip
FINE_BELOW = 0.008          # V
COARSE_STEP = 0.02          # V, bitline step of the search sweep
ARM = 0.6                   # V above VDD where each sweep starts, past the arming ramp
CELL_Q, CELL_QB = "v(xcut.q)", "v(xcut.qb)"
DEVICES = ("pu_t", "pd_t", "pg_t", "pu_c", "pd_c", "pg_c")   # _t drives Q on BL, _c drives QB on BLB
PASS_GATE = "pg_t"          # pass gate on the swept bitline, the one the draw weakens
READ_SWEEP = (-2.0, 2.0, 0.002)
# A window that misses the flip leaves its measure without a crossing; the caller moves the window.
EXPECTED = re.compile(r"meas|checkvalid|gmin stepping failed|no such vector|flip", re.I)


def write_parts(netlist_path, directory):
    """The shiftable half cell, the cell and the row driver, taken from the run's netlist."""
    netlist = Path(netlist_path).read_text()
    half, devices = half_cell(netlist)
    lines = ["* Made by the yield model bench from the run's netlist"] + half
    lines += bit_cell((ROOT / "cells/peat_bitcell.spice").read_text()) + row_driver(netlist)
    path = Path(directory) / "model_parts.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, devices


def top_deck(directory, name, title, header, netlist, parts, body, stepgen=False, extra=()):
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'cells/peat_bitcell.spice'}"]
    if stepgen:
        lines.append(f".include {ROOT / 'cells/peat_stepgen.spice'}")
    lines += [f".include {parts}", f".include {ROOT / 'model' / body}", *(f".include {path}" for path in extra), ".end"]
    path = Path(directory) / f"{name}.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


class Circuit:
    """One circuit of the shared session; every analysis first makes it current."""

    def __init__(self, session, path):
        self.session = session
        session.run([f"source {path}"])
        session.circuits.insert(0, self)
        self.shifts = {}

    @property
    def index(self):
        """ngspice numbers its circuits from the newest."""
        return self.session.circuits.index(self) + 1

    def select(self, temp):
        self.session.run([f"setcirc {self.index}", f"option temp={temp:g}"])

    def alter(self, **sources):
        self.session.run([f"setcirc {self.index}"] + [f"alter {name} dc={value:.6g}" for name, value in sources.items()])

    def shift(self, shifts):
        """Set every device shift (V, positive weakens); devices left out go to 0."""
        commands = []
        for device in DEVICES:
            value = shifts.get(device, 0.0)
            if self.shifts.get(device) != value:
                commands.append(f"alter vs{device} dc={value:.6g}")
                self.shifts[device] = value
        if commands:
            self.session.run([f"setcirc {self.index}"] + commands)


class Slice(Circuit):
    """A one-column slice: the bitline write margin and the low-bitline level of its cell."""

    def __init__(self, session, path, vdd=1.8):
        super().__init__(session, path)
        self.vdd = vdd

    @staticmethod
    def _source(top, level):
        """Swept source value that puts the bitline at a level above the window top."""
        near = APPROACH * APPROACH_SLOPE
        if level - top <= near:
            return top + (level - top) / APPROACH_SLOPE
        return top + APPROACH + (level - top - near) / SWEEP_SLOPE

    def _sweep(self, top, bottom, step):
        """One DC sweep from above VDD (arming the cell) into [bottom, top]; the flip or None."""
        start = self._source(top, self.vdd + ARM)
        arm_end = self._source(top, self.vdd)
        lines = self.session.run([
            f"setcirc {self.index}", f"option temp={self.temp:g}", f"alter vtop dc={top:.6f}",
            f"dc vx {start:.6f} {bottom:.6f} {-step:.6g}",
            f"meas dc q_armed find {CELL_Q} at={arm_end:.6f}",
            f"let q_end = {CELL_Q}[length({CELL_Q}) - 1]",
            f"meas dc flip find v(sweep) when {CELL_Q}={CELL_QB} cross=last",
            "print q_armed", "print q_end", "print flip"], check=False)
        self.session.sweeps += 1
        values = {}
        for line in lines:
            words = line.replace("=", " ").split()
            if len(words) == 2 and words[0] in ("q_armed", "q_end", "flip"):
                values[words[0]] = float(words[1])
            elif FAILURE.search(line) and not EXPECTED.search(line):
                raise SimulationError(f"ngspice: {line.strip()}")
        if "q_armed" not in values or "q_end" not in values:
            raise SimulationError("margin sweep gave no cell state")
        if values["q_armed"] < self.vdd / 2:
            raise SimulationError(f"cell did not take its 1 before the sweep (q = {values['q_armed']:.3f} V)")
        if values["q_end"] > self.vdd / 2:
            return None
        return values.get("flip")

    def margin(self, temp, expected=None):
        """Bitline write margin (V): the fine window around the expected flip, found first if need be."""
        self.temp = temp
        above = below = FINE_ABOVE
        for _ in range(4):
            if expected is None:
                coarse = self._sweep(SWEEP_LOW, SWEEP_LOW, COARSE_STEP / SWEEP_SLOPE)
                if coarse is None:
                    return SWEEP_LOW
                expected, above, below = coarse, COARSE_STEP + 0.002, COARSE_STEP + 0.002
            top = expected + above
            flip = self._sweep(top, max(expected - below, SWEEP_LOW), FINE_STEP)
            if flip is None:
                if expected - below <= SWEEP_LOW:
                    return SWEEP_LOW
                expected = None
                continue
            if flip > top:
                expected, above, below = flip, COARSE_STEP + 0.002, COARSE_STEP + 0.002
                continue
            return flip
        raise SimulationError("margin sweep found no flip window")

    def flip_storage(self, margin):
        """Storage node voltage 2 mV above the flip, from the sweep just run."""
        values = self.session.values([f"meas dc q_flip find {CELL_Q} at={margin + 0.002:.6f}", "print q_flip"])
        if "q_flip" not in values:
            raise SimulationError("no flip-point storage voltage")
        return values["q_flip"]

    def low_level(self, temp, storage):
        """Low bitline level (V) written through the multiplexer and driver, the cell held at its flip point."""
        self.select(temp)
        self.session.run([f"setcirc {self.index}", "alter rsweep 1e9", "alter rhold 1", f"alter vhold dc={storage:.6f}",
                          f"alter vx dc={SWEEP_LOW - 0.1}", f"alter vwden dc={self.vdd:.6g}", f"alter vwr0 dc={self.vdd:.6g}"])
        values = self.session.values(["op", "let low_level = v(bl0)", "print low_level"])
        self.session.sweeps += 1
        self.session.run(["alter rsweep 1", "alter rhold 1e9", "alter vwden dc=0", "alter vwr0 dc=0"])
        if "low_level" not in values:
            raise SimulationError("no low bitline level")
        return values["low_level"]


class RailsSlice(Slice):
    def rails(self, vdd, vwl=None, vbll=0.0):
        self.vdd = vdd
        self.alter(vdd=vdd, vwlset=vdd if vwl is None else vwl, vbllset=vbll)


SEGMENT_POINTS = 100        # DC points for each cell of a table sweep, 64 of them in its window
TABLE_WINDOW = 0.018        # V, first window, from 10 mV above the model's margin
TABLE_ABOVE = 0.010
WINDOW_START = 0.36         # part of each cell's unit of U where its window starts
CLEAR = 3.0                 # V added to the window top while the cell is set, which VDD clamps
TABLE_MODES = ("n_m40", "n_25", "pg")


def pwl(points):
    """A B-source pwl() of V(U), continued over several lines."""
    pairs = [f"{u:.6g}, {value:.6g}" for u, value in points]
    lines, line = [], "pwl(V(U)"
    for pair in pairs:
        if len(line) > 90:
            lines.append(line + ",")
            line = "+ " + pair
        else:
            line += ", " + pair
    return lines + [line + ")"]


def source(name, node, expression_lines):
    first = f"B{name} {node} 0 V = " + expression_lines[0]
    return [first] + expression_lines[1:]


def table(cells, tops, holds, window):
    """Table sources for a sweep of VU over every cell, one unit of U each.

    Within cell j the bitline rises to VDD, the other bitline falls and writes a 1
    while the shifts and the window move to cell j, the other bitline returns to VDD,
    and from j + WINDOW_START the bitline walks the window down. tops[mode][j] is the window top."""
    count = len(cells)
    lines = ["* Made by the yield model bench: the tail cells of this run, one unit of U each"]
    rel, arm = [], []
    for j in range(count):
        # A cell near its fold loses its 1 to a large bitline step, so the last 60 mV
        # above the window are walked in steps of about 3 mV.
        rel += [(j, -window), (j + 0.05, CLEAR), (j + 0.20, CLEAR), (j + 0.21, 1.9), (j + 0.24, 0.06),
                (j + WINDOW_START, 0.0)]
        arm += [(j + 0.07, 1.0), (j + 0.10, 0.0), (j + 0.17, 0.0), (j + 0.20, 1.0)]
    # pwl() in a B-source extends its last segment, so every table ends flat.
    rel += [(count, -window), (count + 0.5, -window)]
    arm.append((count + 0.5, 1.0))
    lines += source("REL", "REL", pwl(rel)) + source("ARM", "ARMED", pwl(arm))

    def steps(values):
        points = []
        for j, value in enumerate(values):
            points += [(j + 0.11, value), (j + 1.10, value)]
        return points

    for device in DEVICES:
        lines += source(f"S{device}", f"S{device}", pwl(steps([cell.get(device, 0.0) for cell in cells])))
    lines += source("HOLDLEVEL", "HOLD", pwl(steps(holds)))
    for mode in TABLE_MODES:
        lines += source(f"TOP_{mode}", f"TOP_{mode}", pwl(steps([top for top in tops[mode]])))
        lines.append(f"VSEL_{mode} SEL_{mode} 0 dc 0")
    lines.append("BTOP TOP 0 V = " + " + ".join(f"V(SEL_{mode})*V(TOP_{mode})" for mode in TABLE_MODES))
    lines.append("BSWEEP SWEEP 0 V = min(V(VDD), V(TOP) + V(REL))")
    lines.append("BOTHER OTHER 0 V = V(VDD) * V(ARMED)")
    return lines


class StepAlone(Circuit):
    """peat_stepgen by itself. A DC operating point of the step slice in a test mode takes
    true gmin stepping from scratch, about 4 s at every start, so the slice is given
    these points as nodesets: each buffer's nodes from its own mode, and the nodes
    that the two modes share."""

    def nodesets(self, codes, path, vdd=1.8):
        points = {}
        for mode, (tpg, tpu, code) in (("pg", (1, 0, codes[0])), ("pu", (0, 1, codes[1]))):
            levels = {"vtpg": vdd * tpg, "vtpu": vdd * tpu}
            for bit, pin in zip((4, 2, 1), StepSlice.PINS):
                levels["v" + pin] = vdd * ((code // bit) % 2)
            self.alter(**levels)
            self.select(25)
            dump = Path(path).with_suffix(f".{mode}.txt")
            self.session.run(["op", f"wrnodev {dump}"])
            points[mode] = {}
            for line in dump.read_text().splitlines():
                match = re.match(r"\.ic v\((xstepgen\.\S+)\) = (\S+)", line)
                if match:
                    points[mode][match[1]] = float(match[2])
        if not points["pg"] or points["pg"].keys() != points["pu"].keys():
            raise SimulationError("step generator operating points are missing nodes")
        lines = []
        for node, level in points["pg"].items():
            if ".xbufp." in node:
                level = points["pu"][node]
            elif ".xbufn." not in node and abs(level - points["pu"][node]) > 1e-3:
                continue
            lines.append(f".nodeset v({node})={level:.6g}")
        Path(path).write_text("\n".join(lines) + "\n")
        return path


class StepSlice(Circuit):
    """The slice on peat_stepgen: every tail cell in one DC sweep for each mode."""

    PINS = ("tcode2", "tcode1", "tcode0")

    def __init__(self, session, path, count, vdd=1.8):
        super().__init__(session, path)
        self.count, self.vdd = count, vdd

    def mode(self, tpg=0, tpu=0, code=0):
        levels = {"vtpg": self.vdd * tpg, "vtpu": self.vdd * tpu}
        for bit, pin in zip((4, 2, 1), self.PINS):
            levels["v" + pin] = self.vdd * ((code // bit) % 2)
        self.alter(**levels)

    def margins(self, temp, window, data_path):
        """Flip level of each cell (V), or None where it missed its window."""
        self.select(temp)
        self.alter(**{f"vsel_{mode}": float(mode == window) for mode in TABLE_MODES})
        step = 1.0 / SEGMENT_POINTS
        self.session.run([f"dc vu 0.05 {self.count:.6g} {step:.6g}",
                          f"wrdata {data_path} v(sweep) v(xcut.q) v(xcut.qb)"])
        self.session.sweeps += 1
        data = np.loadtxt(data_path)
        return flips(data[:, 0], data[:, 1], data[:, 3], data[:, 5], self.count, self.vdd)

    def low_levels(self, temp):
        """Low bitline level (V) of each cell held at its flip point."""
        self.select(temp)
        self.session.run([f"setcirc {self.index}", "alter rsweep 1e9", "alter rhold 1", f"alter vwden dc={self.vdd:.6g}",
                          f"alter vwr0 dc={self.vdd:.6g}"])
        lines = self.session.run([f"dc vu 0.5 {self.count - 0.5:.6g} 0.5", "print v(bl0)"])
        self.session.sweeps += 1
        self.session.run(["alter rsweep 1", "alter rhold 1e9", "alter vwden dc=0", "alter vwr0 dc=0"])
        levels = {}
        for line in lines:
            words = line.split()
            if len(words) == 3 and words[0].isdigit():
                levels[round(float(words[1]) * 2) / 2] = float(words[2])
        try:
            return [levels[j + 0.5] for j in range(self.count)]
        except KeyError:
            raise SimulationError("low bitline sweep is missing a cell")


def flips(u, sweep, q, qb, count, vdd):
    """Bitline level at the last fall of q below qb inside each cell's window.

    A cell that flips before its window gives ("above", level), one that never flips
    ("below", None)."""
    result = []
    for j in range(count):
        armed = np.flatnonzero((u >= j + 0.20) & (u < j + 0.21))
        if armed.size == 0 or q[armed[0]] < vdd / 2:
            raise SimulationError(f"table cell {j} did not take its 1")
        inside = np.flatnonzero((u >= j + 0.20) & (u < j + 1.0))
        difference = q[inside] - qb[inside]
        falls = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
        if falls.size == 0:
            result.append(("below", None))
            continue
        k = inside[falls[-1]]
        if u[k] < j + WINDOW_START:
            result.append(("above", float(sweep[k])))
            continue
        share = (q[k] - qb[k]) / ((q[k] - qb[k]) - (q[k + 1] - qb[k + 1]))
        result.append(sweep[k] + share * (sweep[k + 1] - sweep[k]))
    return result


class ReadCell(Circuit):
    """Read SNM of the broken-loop cell: both lobes, in V."""

    def snm(self, temp, vdd):
        self.select(temp)
        self.alter(vdd=vdd, vwl=vdd, vbl=vdd, vblb=vdd)
        start, stop, step = READ_SWEEP
        values = self.session.values([
            f"dc vshift {start} {stop} {step}",
            "let side = v(yt) - v(xc) + v(shift)",
            "let inside = (v(xt) ge 0) * (v(xt) le v(vdd)) * (v(yc) ge 0) * (v(yc) le v(vdd))",
            "let lobe_true = vecmax(side * inside)", "let lobe_comp = vecmax(-side * inside)",
            "print lobe_true lobe_comp"])
        self.session.sweeps += 1
        if "lobe_true" not in values or "lobe_comp" not in values:
            raise SimulationError("read sweep gave no lobes")
        return values["lobe_true"], values["lobe_comp"]


def pelgrom_sigma(device):
    """Threshold sigma (V) of one device from the kit's matching constants.

    The kit's continuous models draw sw_mm_vth0_sky130_fd_pr__nfet_01v8 (3.356 mV um) and
    sw_mm_vth0_sky130_fd_pr__pfet_01v8 (5.856 mV um) over sqrt(l*w) (models_global.spice),
    and the nfet_01v8 subcircuit scales that draw by its delvto geometry factor
    (models_fet.spice); the pfet_01v8 adds it outside its factor."""
    area = math.sqrt(device.l * device.w)
    if device.kind == "nfet":
        factor = (0.008 * 8 / device.l + 0.992) * (0.035 * 7 / device.w + 0.965) * (0.001 * 56 / (device.w * device.l) + 0.999)
        return 3.356e-3 * factor / area
    return 5.856e-3 / area
