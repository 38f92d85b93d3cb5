"""ngspice session in pipe mode, and the cell parts that the slices take from the netlist."""

import re
import subprocess
import time
from dataclasses import dataclass

MARK = "@@ready"
FAILURE = re.compile(r"error|failed|aborted|no such|not in the circuit|singular|timestep too small|"
                     r"too many iterations|unknown|cannot", re.I)
NUMBER = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_.\[\]]*)\s*=\s*" + NUMBER + r"\s*$", re.I)


class SimulationError(RuntimeError):
    pass


def subckt(text, name):
    """Device lines of one subcircuit of a netlist, with its port list."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body = []
            for inner in lines[start + 1:]:
                if inner.split() and inner.split()[0].lower() == ".ends":
                    return words[2:], body
                if inner.strip() and not inner.lstrip().startswith("*"):
                    body.append(inner.split(";")[0].split("$")[0].rstrip())
            break
    raise SimulationError(f"the netlist has no subcircuit {name}")


@dataclass
class Device:
    name: str           # as in the half cell: PU, PD, PG
    kind: str           # nfet or pfet
    w: float            # um
    l: float            # um


def parameter(words, key):
    for word in words:
        if word.lower().startswith(key + "="):
            return float(word.split("=", 1)[1])
    raise SimulationError(f"device line without {key}: {' '.join(words)}")


SHIFT_PORTS = ("SPU", "SPD", "SPG")


def half_cell(netlist):
    """peat_halfcell with a controlled source in series with each gate, set by a shift port.

    A positive shift weakens its device: it lowers an NMOS gate and raises a PMOS gate."""
    ports, body = subckt(netlist, "peat_halfcell")
    if ports != ["IN", "OUT", "BL", "WL", "VDD", "VSS"]:
        raise SimulationError(f"peat_halfcell has ports {ports}")
    lines, devices = [".subckt model_half IN OUT BL WL VDD VSS " + " ".join(SHIFT_PORTS)], []
    for line in body:
        words = line.split()
        if not words[0].upper().startswith("X") or len(words) < 6:
            raise SimulationError(f"unexpected half cell line: {line}")
        name, gate, model = words[0][1:].upper(), words[2], words[5]
        kind = "pfet" if "pfet" in model else "nfet" if "nfet" in model else None
        if kind is None or f"S{name}" not in SHIFT_PORTS:
            raise SimulationError(f"unexpected half cell device: {line}")
        words[2] = f"G{name}"
        lines.append(" ".join(words))
        if kind == "nfet":
            lines.append(f"E{name} {gate} G{name} S{name} 0 1")
        else:
            lines.append(f"E{name} G{name} {gate} S{name} 0 1")
        devices.append(Device(name, kind, parameter(words, "w"), parameter(words, "l")))
    if sorted(device.name for device in devices) != ["PD", "PG", "PU"]:
        raise SimulationError("peat_halfcell is not a PU, PD and PG half cell")
    lines.append(".ends model_half")
    return lines, devices


def bit_cell(bitcell):
    """peat_bitcell built from model_half, with the six shift ports of its devices."""
    ports, body = subckt(bitcell, "peat_bitcell")
    halves = [line.split()[0].lower() for line in body]
    if halves != ["xtrue", "xcomp"]:
        raise SimulationError(f"peat_bitcell has halves {halves}")
    shifts = {half: [f"{port}_{half[1]}" for port in SHIFT_PORTS] for half in halves}
    lines = [".subckt model_cell " + " ".join(ports + shifts["xtrue"] + shifts["xcomp"])]
    for line, half in zip(body, halves):
        words = line.split()
        if words[-1].lower() != "peat_halfcell":
            raise SimulationError(f"unexpected bitcell line: {line}")
        lines.append(" ".join(words[:-1] + shifts[half] + ["model_half"]))
    return lines + [".ends model_cell"]


def row_driver(netlist, row=5):
    """The final inverter of one row driver of peat_decoder, sourced from VWL."""
    _, body = subckt(netlist, "peat_decoder")
    pick = {f"XMW{row}P3": None, f"XMW{row}N3": None}
    for line in body:
        name = line.split()[0].upper()
        if name in pick:
            pick[name] = line.split()
    if any(words is None for words in pick.values()):
        raise SimulationError("peat_decoder has no final row driver stage")
    lines = [".subckt model_row_driver IN OUT VWL VDD VSS"]
    rename = {f"WL{row}": "OUT", f"WB{row}": "IN"}
    for words in pick.values():
        lines.append(" ".join([words[0]] + [rename.get(node, node) for node in words[1:5]] + words[5:]))
    return lines + [".ends model_row_driver"]


class Session:
    """One ngspice process in pipe mode. Every command batch ends at a marker line."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p"], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.sweeps = 0
        self.circuits = []
        # signoff's start-up file selects HSPICE compatibility, under which the slices'
        # behavioural bitline sources lose their derivatives and nearly every DC point
        # falls into gmin stepping. The decks are native ngspice, so that mode is dropped.
        self.run(["set num_threads=1", "set nomoremode", "unset ngbehavior"])

    def run(self, commands, check=True):
        began = time.time()
        for command in commands:
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f"echo {MARK}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError("ngspice ended unexpectedly")
            self.log.write(line)
            if line.strip() == MARK:
                break
            output.append(line.rstrip())
        self.log.write(f"* {time.time() - began:.3f} s\n")
        self.log.flush()
        if check:
            for line in output:
                if FAILURE.search(line) and "gmin stepping failed" not in line.lower():
                    raise SimulationError(f"ngspice: {line.strip()} (after: {commands[-1]})")
        return output

    def values(self, commands):
        found = {}
        for line in self.run(commands):
            match = VALUE.match(line)
            if match:
                found[match[1].lower()] = float(match[2])
        return found

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()
