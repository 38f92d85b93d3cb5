#!/usr/bin/env python3
"""Tracking bench at each tester supply with marginal cells sized at that supply; writes doc/supply_range.md."""

import datetime
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/peat.toml"
SUPPLIES = (1.62, 1.8, 1.98)
CORNERS = ("tt", "fs_cold", "sf_hot", "ss_cold")
CAUSES = ("pass_gate", "bitline_contact", "node_contact")
CELLS = ("nominal",) + CAUSES
TARGET = 9.0            # mV, normal margin of a marginal cell at -40 C
NOMINAL = {"shift_pass_gate": 0.99, "r_bitline_contact": 255.3e3, "r_node_contact": 414.4e3}
PARAMETER = {"pass_gate": "shift_pass_gate", "bitline_contact": "r_bitline_contact", "node_contact": "r_node_contact"}

# Two sizing points a supply around the expected size, from earlier tt runs at each
# supply. A resistive cell's margin moves by hundreds of mV over the supply range, so the
# straight line is checked and, when the check misses by more than TOLERANCE, stepped once.
SIZING = {
    1.62: [{"shift_pass_gate": 0.82, "r_bitline_contact": 360e3, "r_node_contact": 650e3},
           {"shift_pass_gate": 0.86, "r_bitline_contact": 400e3, "r_node_contact": 750e3}],
    1.98: [{"shift_pass_gate": 1.10, "r_bitline_contact": 150e3, "r_node_contact": 200e3},
           {"shift_pass_gate": 1.16, "r_bitline_contact": 190e3, "r_node_contact": 280e3}],
}
TOLERANCE = 4.0         # mV
FLOOR = -200.0          # mV, below this a cell did not flip within the sweep
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)
SLOTS = threading.Semaphore(3)
REUSE = "--reuse" in sys.argv     # keep finished run folders of an interrupted run


def run(name, corner, vdd, sizes):
    """One tracking run in its own folder; the figures its deck printed, by name."""
    out = ROOT / "build" / "signoff" / f"supply_{name}"
    command = ["signoff", "sim", CONFIG, "tracking", "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out.relative_to(ROOT)), "--at", f"vdd={vdd}"]
    command += [f"--at={parameter}={value:.6g}" for parameter, value in sizes.items()]
    if not (REUSE and finished(out, corner, vdd, sizes)):
        with SLOTS:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = list(out.glob("spec/tracking/*/run.log"))
    figures = {key: float(value) for log in logs for key, value in FIGURE.findall(log.read_text())}
    missing = [f"{figure}_{cell}_mv" for cell in CELLS for figure in ("wm_n_m40", "harsher")
               if f"{figure}_{cell}_mv" not in figures]
    # signoff sim exits 1 when a row is not met, which an escape at another supply may be
    if len(logs) != 1 or missing:
        raise RuntimeError(f"supply_{name}: {len(logs)} logs, missing {missing}")
    print(f"supply_{name}: " + ", ".join(f"{key}={value:.6g}" for key, value in sizes.items())
          + ", WM_N(-40 C) " + ", ".join(f"{cause} {figures[f'wm_n_m40_{cause}_mv']:.2f}" for cause in CAUSES), flush=True)
    return figures


def finished(out, corner, vdd, sizes):
    """A run folder of these conditions whose log is complete; signoff names the folder after them."""
    conditions = sorted({**{key: float(f"{value:.6g}") for key, value in sizes.items()}, "vdd": vdd}.items())
    log = out / "spec" / "tracking" / "_".join([corner] + [f"{key}_{value}" for key, value in conditions]) / "run.log"
    return log.exists() and "escape_mv = " in log.read_text()


def secant(points):
    """Each cause's size for the target margin, on the line through its two points nearest the target."""
    sizes = {}
    for cause in CAUSES:
        parameter = PARAMETER[cause]
        pairs = sorted(((point[parameter], figures[f"wm_n_m40_{cause}_mv"]) for point, figures in points
                        if figures[f"wm_n_m40_{cause}_mv"] > FLOOR), key=lambda pair: abs(pair[1] - TARGET))
        if len(pairs) < 2 or pairs[0][1] == pairs[1][1]:
            raise RuntimeError(f"{cause}: no two sizing points above the floor, {points}")
        (x0, y0), (x1, y1) = pairs[:2]
        sizes[parameter] = x0 + (TARGET - y0) * (x1 - x0) / (y1 - y0)
    return sizes


def supply(vdd):
    """Size the cells at tt, then run the other corners with them."""
    if vdd == 1.8:
        sizes, points = NOMINAL, []
        tt = run("1.8_tt", "tt", vdd, sizes)
    else:
        with ThreadPoolExecutor(2) as pool:
            points = list(zip(SIZING[vdd], pool.map(lambda item: run(f"size_{vdd}_{item[0]}", "tt", vdd, item[1]),
                                                     enumerate(SIZING[vdd]))))
        sizes = secant(points)
        tt = run(f"{vdd}_tt", "tt", vdd, sizes)
        if any(abs(tt[f"wm_n_m40_{cause}_mv"] - TARGET) > TOLERANCE for cause in CAUSES):
            points.append((sizes, tt))
            sizes = secant(points)
            tt = run(f"{vdd}_tt_step", "tt", vdd, sizes)
    with ThreadPoolExecutor(3) as pool:
        others = dict(zip(CORNERS[1:], pool.map(lambda corner: run(f"{vdd}_{corner}", corner, vdd, sizes), CORNERS[1:])))
    return sizes, points, {"tt": tt} | others


def main():
    with ThreadPoolExecutor(3) as pool:
        outcome = dict(zip(SUPPLIES, pool.map(supply, SUPPLIES)))
    sizes = {vdd: outcome[vdd][0] for vdd in SUPPLIES}
    points = {vdd: outcome[vdd][1] for vdd in SUPPLIES if outcome[vdd][1]}
    results = {(vdd, corner): figures for vdd in SUPPLIES for corner, figures in outcome[vdd][2].items()}

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = ["# Tracking across the tester supply", "",
             "This file is written by scripts/supply_range.py (`make supply_range`), run of "
             f"{datetime.date.today().isoformat()} on commit {commit}. Each run is `signoff sim signoff/peat.toml tracking",
             "--corner C --at vdd=V` with the marginal cells below, in build/signoff/supply_V_C. At each supply the",
             "marginal cell of every cause is sized at tt so that its normal margin at -40 C is near +9 mV. Two sizing",
             "runs at tt (build/signoff/supply_size_V_N) give a straight line for each cause, and the tt run with the",
             "sizes read off it is the check. Where the check missed by more than 4 mV, one more step on the line",
             "through the two points nearest the target gave the cells used (supply_V_tt_step is then the tt run). The",
             "1.8 V cells are those of the tracking bench. Codes are k_PG = "
             f"{results[(1.8, 'tt')]['k_pg']:.0f} and k_PU = {results[(1.8, 'tt')]['k_pu']:.0f} at every supply.", "",
             "## Marginal cells", "",
             "| Supply | Pass-gate source | Bitline contact | Node contact | WM_N(-40 C) at tt, mV (pass gate, bitline, node) |",
             "|---|---|---|---|---|"]
    for vdd in (1.62, 1.8, 1.98):
        size = sizes[vdd]
        margins = ", ".join(f"{results[(vdd, 'tt')][f'wm_n_m40_{cause}_mv']:.1f}" for cause in CAUSES)
        lines.append(f"| {vdd} V | {size['shift_pass_gate']:.4f} V | {size['r_bitline_contact'] / 1e3:.1f} kOhm "
                     f"| {size['r_node_contact'] / 1e3:.1f} kOhm | {margins} |")
    lines += ["", "Sizing and check runs at tt, normal margin at -40 C:", "",
              "| Supply | Pass-gate source | Bitline contact | Node contact | WM_N(-40 C), mV (pass gate, bitline, node) |",
              "|---|---|---|---|---|"]
    for vdd, pairs in points.items():
        for point, figures in pairs:
            margins = ", ".join(f"{figures[f'wm_n_m40_{cause}_mv']:.1f}" for cause in CAUSES)
            lines.append(f"| {vdd} V | {point['shift_pass_gate']:.3f} V | {point['r_bitline_contact'] / 1e3:.1f} kOhm "
                         f"| {point['r_node_contact'] / 1e3:.1f} kOhm | {margins} |")
    lines += ["", "## Signed differences", "",
              "Each figure is a test margin at 25 C minus the normal margin at -40 C at the same supply, in mV. PG is the",
              "pass-gate test, PU the pull-up test and harsher the smaller of the two. A positive harsher figure on a",
              "marginal cell is an escape: a cell that fails at -40 C could write in both test modes.", "",
              "| Corner | Cell | Cold loss 1.62 / 1.8 / 1.98 V | PG 1.62 / 1.8 / 1.98 V | PU 1.62 / 1.8 / 1.98 V | Harsher 1.62 / 1.8 / 1.98 V |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for cell in CELLS:
            columns = [" / ".join(f"{results[(vdd, corner)][f'{figure}_{cell}_mv']:+.1f}" for vdd in (1.62, 1.8, 1.98))
                       for figure in ("cold_loss", "signed_pg", "signed_pu", "harsher")]
            lines.append(f"| {corner} | {cell} | " + " | ".join(columns) + " |")
    lines += ["", "| Corner | escape_mv 1.62 V | escape_mv 1.8 V | escape_mv 1.98 V |", "|---|---|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | " + " | ".join(f"{results[(vdd, corner)]['escape_mv']:+.1f}" for vdd in (1.62, 1.8, 1.98)) + " |")
    (ROOT / "doc" / "supply_range.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
