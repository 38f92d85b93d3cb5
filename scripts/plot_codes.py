#!/usr/bin/env python3
"""Plot the test margins against code from the last codes run (doc/plots/screen_codes.png)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import codes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    if not codes.LOG.is_file():
        sys.exit(f"no codes run at {codes.LOG}; run make codes first")
    k_pg, k_pu, pass_gate, pull_up, cold = codes.choose(codes.read_values(codes.LOG.read_text()))
    steps = list(codes.CODES)
    figure, grid = plt.subplots(2, 2, figsize=(8.0, 6.4), dpi=110)
    axes = grid.flat
    for axis, cell in zip(axes, codes.CELLS):
        axis.plot(steps, [pass_gate[cell][k] for k in steps], "o-", label="pass-gate test, 25 C")
        axis.plot(steps, [pull_up[cell][k] for k in steps], "s-", label="pull-up test, 25 C")
        axis.axhline(cold[cell], color="k", linestyle="--", linewidth=1, label="normal, -40 C")
        axis.annotate(f"k_PG = {k_pg}", (k_pg, pass_gate[cell][k_pg]), textcoords="offset points", xytext=(6, 8))
        axis.annotate(f"k_PU = {k_pu}", (k_pu, pull_up[cell][k_pu]), textcoords="offset points", xytext=(6, -14))
        axis.set_xlabel("code k")
        axis.set_title(f"{codes.NAMES[cell]} cell, tt, 1.8 V", fontsize=10)
        axis.grid(True, linewidth=0.3)
    for axis in grid[:, 0]:
        axis.set_ylabel("bitline write margin (mV)")
    grid[0, 0].legend(fontsize=8)
    figure.tight_layout()
    target = ROOT / "doc/plots/screen_codes.png"
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
