"""Threshold sigmas of the cell devices and the sense amplifier's offset, from the kit's own mismatch draw."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slices import DEVICES, Circuit, pelgrom_sigma
from spice import SimulationError, subckt

SEED = 2612
COPIES = 32                 # of each cell device
AMPLIFIERS = 64
GATE_WINDOW = 0.3           # V either side of the gate bias
GATE_STEP = 0.004
OFFSET_RANGE = 0.15         # V of forced split either side of zero
OFFSET_STEP = 0.003
ROLES = {"pu": "PU", "pd": "PD", "pg": "PG"}


@dataclass
class KitDraw:
    sigma: dict             # device (pu_t ...) -> gate shift sigma equivalent to the kit's draw at its read bias, V
    spread: dict            # PU, PD, PG -> spread of the copies' equivalent gate shifts, V
    scale: dict             # PU, PD, PG -> gate shift per volt of the kit's threshold offset
    draw: dict              # PU, PD, PG -> equivalent gate shift of every copy, V
    delvto: dict            # PU, PD, PG -> the kit's own threshold draw of every copy, V
    offsets: np.ndarray     # sense amplifier input offset of every copy, V (SL - SLB at balance)
    bias: dict              # PU, PD, PG -> (gate, drain, source) in V


def read_bias(read, temp, vdd, path):
    """Storage levels where the nominal cell's larger read lobe touches its butterfly.

    Returns (x, y, other_x, other_y): x is the input and y the output of the half cell
    whose pull-down sits near its trip point, other_x and other_y those of the other half."""
    read.snm(temp, vdd)
    read.session.run([f"setcirc {read.index}", f"wrdata {path} v(shift) v(xt) v(yt) v(yc) v(xc)"])
    data = np.loadtxt(path)
    shift, xt, yt, yc, xc = data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    inside = (xt >= 0) & (xt <= vdd) & (yc >= 0) & (yc <= vdd)
    side = (yt - xc + shift) * inside
    k = int(np.argmax(side))
    if not side[k] > 0:
        raise SimulationError("read sweep has no lobe")
    return float(xt[k]), float(yt[k]), float(yc[k]), float(xc[k])


def device_lines(netlist_text):
    """Instance lines of the half cell's PU, PD and PG, as the netlist gives them."""
    _, body = subckt(netlist_text, "peat_halfcell")
    found = {}
    for line in body:
        words = line.split()
        name = words[0][1:].upper()
        if name in ROLES.values():
            found[name] = words
    if sorted(found) != ["PD", "PG", "PU"]:
        raise SimulationError("peat_halfcell is not a PU, PD and PG half cell")
    return found


def latch(netlist_text):
    """The devices of peat_sense that carry current into SL, SLB and the latch's tail.

    The rest of the amplifier loads SL and SLB with gates alone, which draw no current in DC,
    and a netlist of 64 whole amplifiers takes ngspice about 25 s to read."""
    ports, body = subckt(netlist_text, "peat_sense")
    if ports[:2] != ["SL", "SLB"]:
        raise SimulationError(f"peat_sense has ports {ports}")
    lines = [".subckt kit_latch " + " ".join(ports)]
    for line in body:
        words = line.split()
        if words[0].upper().startswith("X") and {words[1].upper(), words[3].upper()} & {"SL", "SLB", "TAIL"}:
            lines.append(line)
    if len(lines) < 6:
        raise SimulationError("peat_sense has no latch on SL and SLB")
    return lines + [".ends kit_latch"]


def mismatch_header(text, seed):
    """The header's lines with MC_MM_SWITCH at 1 and its seed replaced.

    ngspice keeps the first seed option it reads, so a second one after the header is ignored."""
    lines, switched, seeded = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".param"] and any(word.upper().startswith("MC_MM_SWITCH=") for word in words):
            words = [".param", "MC_MM_SWITCH=1"] + [w for w in words[1:] if not w.upper().startswith("MC_MM_SWITCH=")]
            switched += 1
        if words[:1] == [".option"] and any(word.lower().startswith("seed=") for word in words):
            words = [".option", f"seed={seed}"] + [w for w in words[1:] if not w.lower().startswith("seed=")]
            seeded += 1
        lines.append(" ".join(words))
    if switched != 1 or seeded != 1:
        raise SimulationError("the run's header does not set MC_MM_SWITCH and the seed exactly once")
    return lines


def deck(path, header, netlist, vdd, seed=SEED, copies=COPIES, amplifiers=AMPLIFIERS):
    """Copies of each cell device and of the sense amplifier's latch with the kit's mismatch on."""
    text = Path(netlist).read_text()
    devices = device_lines(text)
    lines = ["PEAT yield model, kit mismatch draw of the cell devices and the sense amplifier",
             "* The run's header with the kit's mismatch switched on and seeded, as signoff does for a sample row.",
             *mismatch_header(Path(header).read_text(), seed), f".include {netlist}", "",
             "* CELL DEVICES", f"VDD VDD 0 dc {vdd:g}"]
    for name, words in devices.items():
        lines += [f"VG{name} G{name} 0 dc 0", f"VD{name} D{name} 0 dc 0", f"VS{name} S{name} 0 dc 0"]
        body = "VDD" if "pfet" in words[5] else "0"
        for i in range(copies):
            lines.append(" ".join([f"X{name}{i}", f"D{name}{i}", f"G{name}", f"S{name}", body] + words[5:]))
            lines.append(f"VI{name}{i} D{name} D{name}{i} dc 0")
    lines += ["", "* SENSE AMPLIFIERS", *latch(text),
              "* Each amplifier's SL is held at its SLB plus the swept split, so the latch cannot regenerate,",
              "* and its offset is the split at which no current flows between the two nodes.",
              f"VSAE SAE 0 dc {vdd:g}", f"VPCB PCB 0 dc {vdd:g}", "VSPLIT SPLIT 0 dc 0"]
    for i in range(amplifiers):
        lines += [f"XSA{i} SL{i} SLB{i} SAE PCB DOUT{i} VDD 0 kit_latch",
                  f"ESA{i} SL{i} M{i} SPLIT 0 1", f"VSA{i} M{i} SLB{i} dc 0"]
    lines.append(".end")
    Path(path).write_text("\n".join(lines) + "\n")
    return devices


def equivalent_shifts(gate, currents, gate_bias, pfet):
    """Gate shift of each copy (V, positive weakens) that matches the median copy's current at the bias.

    gate is the swept gate voltage, currents one column a copy."""
    magnitude = np.log(np.maximum(np.abs(currents), 1e-18))
    k = int(np.argmin(np.abs(gate - gate_bias)))
    target = np.median(magnitude[k])
    shifts = []
    for column in magnitude.T:
        rising = column if not pfet else column[::-1]
        levels = gate if not pfet else gate[::-1]
        if np.any(np.diff(rising) <= 0) or not rising[0] < target < rising[-1]:
            raise SimulationError("a device copy's current is not monotonic or leaves the gate window")
        crossing = float(np.interp(target, rising, levels))
        shifts.append(crossing - gate[k] if not pfet else gate[k] - crossing)
    return np.array(shifts)


def thresholds(session, names):
    """The kit's own threshold offset (delvto) of each named device, V."""
    found = {}
    for line in session.run([f"print {name}" for name in names]):
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            found[words[0].strip()] = float(words[1])
    if len(found) != len(names):
        raise SimulationError("the kit's threshold draw is missing devices")
    return np.array([found[name] for name in names])


def balance_points(split, currents):
    """Split (V) at which each amplifier's forced-node current crosses zero."""
    offsets = []
    for column in currents.T:
        signs = np.sign(column)
        crossings = np.flatnonzero(signs[:-1] * signs[1:] < 0)
        if crossings.size != 1:
            raise SimulationError(f"a sense amplifier copy has {crossings.size} balance points in the split window")
        k = crossings[0]
        share = column[k] / (column[k] - column[k + 1])
        offsets.append(split[k] + share * (split[k + 1] - split[k]))
    return np.array(offsets)


def measure(session, directory, header, netlist, read, temp, vdd, devices):
    """The kit's draw of each cell device at its read bias, and of the sense amplifier's offset.

    A sigma is the kit's own threshold sigma (its matching constant over the device's area)
    times the gate shift that one volt of the kit's threshold offset amounts to at the
    device's bias, fitted over the copies. The copies' own spread is kept as a check: with
    32 copies it is only known to about 13 %."""
    x, y, other_x, other_y = read_bias(read, temp, vdd, Path(directory) / "kit_read_sweep.txt")
    path = Path(directory) / "model_kit.cir"
    lines = deck(path, header, netlist, vdd)
    kit = Circuit(session, path)
    kit.select(temp)

    # BIAS AT THE READ LOBE
    # The pull-down and pull-up of the half at its trip point, and the other half's pass gate
    # holding its low node: the devices whose shifts move the lobe most.
    bias = {"PD": (x, y, 0.0), "PU": (x, y, vdd), "PG": (vdd, vdd, other_y)}
    draw, delvto = {}, {}
    for name, (gate, drain, source) in bias.items():
        pfet = "pfet" in lines[name][5]
        kit.alter(**{f"vd{name.lower()}": drain, f"vs{name.lower()}": source})
        table = Path(directory) / f"kit_{name.lower()}.txt"
        probes = " ".join(f"i(vi{name.lower()}{i})" for i in range(COPIES))
        session.run([f"setcirc {kit.index}", f"dc vg{name.lower()} {gate - GATE_WINDOW:.6g} {gate + GATE_WINDOW:.6g} {GATE_STEP:g}", f"wrdata {table} {probes}"])
        session.sweeps += 1
        values = np.loadtxt(table)
        if values.ndim != 2 or values.shape[1] != 2 * COPIES:
            raise SimulationError(f"kit draw of {name} is missing copies")
        draw[name] = equivalent_shifts(values[:, 0], values[:, 1::2], gate, pfet)
        kind = "pfet" if pfet else "nfet"
        delvto[name] = thresholds(session, [f"@m.x{name.lower()}{i}.msky130_fd_pr__{kind}_01v8[delvto]"
                                            for i in range(COPIES)])

    # SENSE AMPLIFIER OFFSET
    table = Path(directory) / "kit_sense.txt"
    probes = " ".join(f"i(vsa{i})" for i in range(AMPLIFIERS))
    session.run([f"setcirc {kit.index}", f"dc vsplit {-OFFSET_RANGE:g} {OFFSET_RANGE:g} {OFFSET_STEP:g}", f"wrdata {table} {probes}"])
    session.sweeps += 1
    values = np.loadtxt(table)
    if values.ndim != 2 or values.shape[1] != 2 * AMPLIFIERS:
        raise SimulationError("sense amplifier copies are missing")
    offsets = balance_points(values[:, 0], values[:, 1::2])

    # SIGMAS
    spread, scale = {}, {}
    for name in draw:
        offset = delvto[name] - np.mean(delvto[name])
        if not np.all(np.isfinite(offset)) or not np.std(offset) > 0:
            raise SimulationError(f"the kit drew no threshold offsets for {name}; is its mismatch on?")
        spread[name] = float(np.std(draw[name], ddof=1))
        scale[name] = float(np.polyfit(offset, draw[name], 1)[0])
    kit_sigma = {device.name: pelgrom_sigma(device) for device in devices}
    sigma = {device: abs(scale[ROLES[device[:2]]]) * kit_sigma[ROLES[device[:2]]] for device in DEVICES}
    return KitDraw(sigma, spread, scale, draw, delvto, offsets, bias)


def figures(kit):
    found = {}
    for name in ("PU", "PD", "PG"):
        key = name.lower()
        found[f"sigma_{key}_mv"] = kit.sigma[f"{key}_t"] * 1e3
        found[f"kit_spread_{key}_mv"] = kit.spread[name] * 1e3
        found[f"kit_scale_{key}"] = abs(kit.scale[name])
    found["sense_offset_mean_mv"] = float(np.mean(kit.offsets)) * 1e3
    found["sense_offset_sigma_mv"] = float(np.std(kit.offsets, ddof=1)) * 1e3
    return found
