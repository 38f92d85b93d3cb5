#!/usr/bin/env python3
"""Draw the datasheet's curves from bench runs (make plots).

Each plot starts from a signoff sim run of a project bench. The waveform and
butterfly plots rerun that run's own deck, in its folder, with more nodes saved.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import codes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/plots"
PLOTS = ROOT / "doc/plots"
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")


def simulate(bench, corner, extra=()):
    """One signoff sim run; returns its run folder."""
    folder = OUT / f"{bench}_{corner}"
    command = ["signoff", "sim", "signoff/peat.toml", bench, "--corner", corner, "--samples", "0",
               "--out", str(folder.relative_to(ROOT)), *extra]
    done = subprocess.run(command, cwd=ROOT, text=True, capture_output=True)
    runs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if done.returncode != 0 or not runs:
        sys.exit(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    return runs[0].parent


def values(folder):
    return codes.read_values((folder / "run.log").read_text())


def rerun(folder, name, edit):
    """Run a copy of the folder's deck, changed by edit, and return the columns it wrote."""
    deck = edit((folder / "run.sp").read_text())
    (folder / f"{name}.sp").write_text(deck)
    # signoff's own start-up file, without which the kit's models read other values
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parents[2] / "spice"))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True, capture_output=True,
                          env=environment)
    data = folder / f"{name}.txt"
    if done.returncode != 0 or not data.is_file():
        sys.exit(f"ngspice {name}.sp in {folder} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    rows = [[float(x) for x in line.split()] for line in data.read_text().splitlines() if line.strip()]
    return list(zip(*rows))


def save(figure, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(PLOTS / name)
    plt.close(figure)
    print(f"wrote doc/plots/{name}")


# WRITE MARGIN AGAINST TEMPERATURE
def margin_temperature():
    """Normal margin of the bitcell bench over temperature, with the codes run's test margins at 25 C."""
    cell = values(simulate("bitcell", "tt", ["--at", "vdd=1.8"]))
    points = sorted(int(name[4:-2]) for name in cell if re.fullmatch(r"temp\d+_c", name))
    if not points:
        sys.exit("the bitcell run printed no temperature points")
    temps = [cell[f"temp{n}_c"] for n in points]
    margins = [cell[f"wm_n_temp{n}_mv"] for n in points]
    if not codes.LOG.is_file():
        sys.exit(f"no codes run at {codes.LOG}; run make codes first")
    k_pg, k_pu, pass_gate, pull_up, cold = codes.choose(codes.read_values(codes.LOG.read_text()))
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    axis.plot(temps, margins, "o-", label="normal mode")
    axis.plot([25], [pass_gate["nominal"][k_pg]], "v", markersize=8, label=f"pass-gate test, k = {k_pg}, 25 C")
    axis.plot([25], [pull_up["nominal"][k_pu]], "^", markersize=8, label=f"pull-up test, k = {k_pu}, 25 C")
    axis.axhline(cold["nominal"], color="k", linestyle="--", linewidth=1, label="normal, -40 C, codes run")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("bitline write margin (mV)")
    axis.set_title("nominal cell, tt, 1.8 V", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "margin_temperature.png")


# STEP ERROR AGAINST CODE
def step_error():
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=110, sharey=True)
    for corner in CORNERS:
        figures = values(simulate("step", corner))
        for axis, buffer in zip(axes, ("pg", "pu")):
            errors = [figures[f"err_{buffer}{k}_mv"] for k in range(1, 8)]
            axis.plot(range(1, 8), errors, "o-", label=corner)
    for axis, title in zip(axes, ("buffer_n, VWL (pass-gate test)", "buffer_p, VBLL (pull-up test)")):
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("code k")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("step error at 25 C, 1.8 V (mV)")
    axes[1].legend(fontsize=8)
    save(figure, "step_error.png")


# READ ACCESS
ACCESS_NODES = ("v(CLK)", "v(xdut.xcore.wl11)", "v(xdut.xcore.bl0)", "v(xdut.xcore.blb0)",
                "v(xdut.xcore.sae)", "v(DOUT0)")
ACCESS_PANELS = (("CLK", (0,)), ("WL11", (1,)), ("BL0, BLB0", (2, 3)), ("SAE", (4,)), ("DOUT0", (5,)))
READ_EDGE = 44.0        # ns, the first read of the access bench (word 0x35 at address 22)


def read_access():
    folder = simulate("access", "tt")

    def edit(deck):
        deck = re.sub(r"^save .*$", "save " + " ".join(ACCESS_NODES), deck, count=1, flags=re.M)
        deck = re.sub(r"^(tran \S+) \S+n", rf"\1 {READ_EDGE + 8:.0f}n", deck, count=1, flags=re.M)
        return re.sub(r"^(tran .*)$", r"\1\nwrdata waveform.txt " + " ".join(ACCESS_NODES), deck, count=1, flags=re.M)

    columns = rerun(folder, "waveform", edit)
    figure, axes = plt.subplots(len(ACCESS_PANELS), 1, figsize=(5.5, 5.2), dpi=110, sharex=True)
    for axis, (label, nodes) in zip(axes, ACCESS_PANELS):
        for n in nodes:
            times = [t * 1e9 for t in columns[2 * n]]
            axis.plot(times, columns[2 * n + 1], linewidth=1)
        axis.set_ylabel(label, fontsize=8)
        axis.set_xlim(READ_EDGE - 1, READ_EDGE + 6)
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("read of a 1 on bit 0, extracted array, tt", fontsize=10)
    axes[-1].set_xlabel("time (ns)")
    save(figure, "read_access.png")


# READ SNM BUTTERFLY
def butterfly():
    folder = simulate("read_snm", "tt")

    def edit(deck):
        head = deck[:deck.index(".include cells.spice") + len(".include cells.spice")]
        supply = re.search(r"^\.param vdd=(\S+)", deck, flags=re.M)[1]
        return head + f"""
VDD VDD 0 {supply}
VWL WL 0 {supply}
VBL BL 0 {supply}
VIN IN 0 0
XHALF IN OUT BL WL VDD 0 peat_halfcell
.control
dc VIN 0 {supply} 0.005
wrdata butterfly.txt v(out)
.endc
.end
"""

    columns = rerun(folder, "butterfly", edit)
    inputs, outputs = columns[0], columns[1]
    figure, axis = plt.subplots(figsize=(3.8, 3.8), dpi=110)
    axis.plot(inputs, outputs, label="QB from Q")
    axis.plot(outputs, inputs, label="Q from QB")
    snm = values(folder)["snm_mv"]
    axis.set_title(f"read butterfly, tt, 1.8 V (SNM {snm:.0f} mV)", fontsize=10)
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_aspect("equal")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "read_butterfly.png")


PLOTTERS = {"margin": margin_temperature, "step": step_error, "access": read_access, "butterfly": butterfly}


def main():
    """Every plot, or those named on the command line."""
    OUT.mkdir(parents=True, exist_ok=True)
    names = sys.argv[1:] or list(PLOTTERS)
    unknown = [name for name in names if name not in PLOTTERS]
    if unknown:
        sys.exit(f"unknown plots {unknown}; choose from {list(PLOTTERS)}")
    for name in names:
        PLOTTERS[name]()


if __name__ == "__main__":
    main()
