#!/usr/bin/env python3
"""Tracking bench at each tester supply with marginal cells sized at that supply; writes doc/supply_range.md."""

import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/peat.toml"
CORNERS = ("tt", "fs_cold", "sf_hot", "ss_cold")
CAUSES = ("pass_gate", "bitline_contact", "node_contact")
CELLS = ("nominal",) + CAUSES
TARGET = 9.0            # mV, normal margin of a marginal cell at -40 C
NOMINAL = {"shift_pass_gate": 0.99, "r_bitline_contact": 255.3e3, "r_node_contact": 414.4e3}
PARAMETER = {"pass_gate": "shift_pass_gate", "bitline_contact": "r_bitline_contact", "node_contact": "r_node_contact"}

# Two sizing points a supply, bracketing the expected size. A resistive cell writes
# better at a lower supply, so its points move up in resistance there.
SIZING = {
    1.62: [{"shift_pass_gate": 0.90, "r_bitline_contact": 255.3e3, "r_node_contact": 414.4e3},
           {"shift_pass_gate": 0.99, "r_bitline_contact": 285e3, "r_node_contact": 460e3}],
    1.98: [{"shift_pass_gate": 0.99, "r_bitline_contact": 230e3, "r_node_contact": 375e3},
           {"shift_pass_gate": 1.08, "r_bitline_contact": 255.3e3, "r_node_contact": 414.4e3}],
}
FIGURE = re.compile(r"\b([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


def run(name, corner, vdd, sizes):
    """One tracking run in its own folder; the figures it printed, by name."""
    command = ["signoff", "sim", CONFIG, "tracking", "--corner", corner, "--samples", "0", "-j", "1",
               "--out", f"build/signoff/supply_{name}", "--at", f"vdd={vdd}"]
    command += [f"--at={parameter}={value:.6g}" for parameter, value in sizes.items()]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {key: float(value) for key, value in FIGURE.findall(done.stdout)}
    missing = [f"wm_n_m40_{cell}_mv" for cell in CELLS if f"wm_n_m40_{cell}_mv" not in figures]
    if done.returncode or missing:
        sys.exit(f"supply_{name}: exit {done.returncode}, missing {missing}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    print(f"supply_{name}: " + ", ".join(f"{key}={value:.6g}" for key, value in sizes.items())
          + ", " + ", ".join(f"{cause} {figures[f'wm_n_m40_{cause}_mv']:.2f} mV" for cause in CAUSES), flush=True)
    return figures


def sized(vdd, points):
    """Each cause's size for the target margin, by straight lines through the sizing points."""
    sizes = {}
    for cause in CAUSES:
        parameter = PARAMETER[cause]
        (x0, y0), (x1, y1) = [(point[parameter], figures[f"wm_n_m40_{cause}_mv"]) for point, figures in points]
        sizes[parameter] = x0 + (TARGET - y0) * (x1 - x0) / (y1 - y0)
    return sizes


def main():
    results = {}
    with ThreadPoolExecutor(3) as pool:
        sizing = {vdd: [pool.submit(run, f"size_{vdd}_{n}", "tt", vdd, point) for n, point in enumerate(points)]
                  for vdd, points in SIZING.items()}
        runs = {(1.8, corner): pool.submit(run, f"1.8_{corner}", corner, 1.8, NOMINAL) for corner in CORNERS}
        sizes = {1.8: NOMINAL}
        for vdd, futures in sizing.items():
            sizes[vdd] = sized(vdd, [(point, future.result()) for point, future in zip(SIZING[vdd], futures)])
            runs |= {(vdd, corner): pool.submit(run, f"{vdd}_{corner}", corner, vdd, sizes[vdd]) for corner in CORNERS}
        results = {key: future.result() for key, future in runs.items()}
        points = {vdd: [(point, future.result()) for point, future in zip(SIZING[vdd], futures)]
                  for vdd, futures in sizing.items()}

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = ["# Tracking across the tester supply", "",
             "This file is written by scripts/supply_range.py (`make supply_range`), run of "
             f"{datetime.date.today().isoformat()} on commit {commit}. Each run is `signoff sim signoff/peat.toml tracking",
             "--corner C --at vdd=V` with the marginal cells below, in build/signoff/supply_V_C. At each supply the",
             "marginal cell of every cause is sized at tt so that its normal margin at -40 C is near +9 mV, from two",
             "sizing runs at tt (build/signoff/supply_size_V_N) and a straight line through them. The tt run at that",
             "supply is the check. The 1.8 V cells are those of the tracking bench. Codes are k_PG = "
             f"{results[(1.8, 'tt')]['k_pg']:.0f} and k_PU = {results[(1.8, 'tt')]['k_pu']:.0f} at every supply.", "",
             "## Marginal cells", "",
             "| Supply | Pass-gate source | Bitline contact | Node contact | WM_N(-40 C) at tt, mV (pass gate, bitline, node) |",
             "|---|---|---|---|---|"]
    for vdd in (1.62, 1.8, 1.98):
        size = sizes[vdd]
        margins = ", ".join(f"{results[(vdd, 'tt')][f'wm_n_m40_{cause}_mv']:.1f}" for cause in CAUSES)
        lines.append(f"| {vdd} V | {size['shift_pass_gate']:.4f} V | {size['r_bitline_contact'] / 1e3:.1f} kOhm "
                     f"| {size['r_node_contact'] / 1e3:.1f} kOhm | {margins} |")
    lines += ["", "Sizing runs at tt, normal margin at -40 C:", "",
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
