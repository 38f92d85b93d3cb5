#!/usr/bin/env python3
"""Run the yield model bench at the five corners, two at a time, and print its figures by corner."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")
VALUE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?|inf)$")
ROWS = ("k_pg", "k_pu", "zero_shift_mv", "draw_sigma_mv", "draw_density_per_v", "density_pct_per_mv",
        "cold_fail_pct", "underscreen_pg_pct", "overscreen_pg_pct", "guard_pg_mv",
        "underscreen_pg_milder_pct", "overscreen_pg_milder_pct", "guard_pg_milder_mv",
        "underscreen_pu_pct", "overscreen_pu_pct", "guard_pu_mv",
        "underscreen_pu_milder_pct", "overscreen_pu_milder_pct", "guard_pu_milder_mv",
        "guardband_mv", "overscreen_conventional_pct", "guard_conventional_mv",
        "overscreen_ratio_pg", "overscreen_ratio_pu", "cold_fail_1v62_pct",
        "underscreen_1v62_pg_pct", "underscreen_1v62_pg_tester_1v62_pct",
        "underscreen_1v62_pu_pct", "underscreen_1v62_pu_tester_1v62_pct",
        "read_fail_pct", "read_snm_nominal_mv", "read_snm_mean_mv", "read_snm_sigma_mv",
        "wm_error_mv", "signed_error_mv", "sweeps", "cpu_s")


def out(corner):
    return ROOT / "build/signoff" / f"model_{corner}"


def run(corner):
    result = subprocess.run(["signoff", "sim", "signoff/peat.toml", "model", "--corner", corner,
                             "--out", str(out(corner).relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    return corner, result.returncode, result.stdout + result.stderr


def figures(corner):
    log = out(corner) / "spec/model" / corner / "command.log"
    if not log.is_file():
        return None
    values = {}
    for line in log.read_text().splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def main():
    failed = []
    if "--read" not in sys.argv:
        with ThreadPoolExecutor(max_workers=2) as pool:
            for corner, code, text in pool.map(run, CORNERS):
                if code != 0 or "exited with" in text:
                    failed.append(corner)
                    print(f"{corner}: model bench failed\n{text}", file=sys.stderr)
    table = {corner: figures(corner) for corner in CORNERS}
    missing = [corner for corner, values in table.items() if not values or "wm_error_mv" not in values]
    print("| figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for row in ROWS:
        cells = []
        for corner in CORNERS:
            value = (table[corner] or {}).get(row)
            cells.append("" if value is None else f"{value:.4g}")
        print(f"| {row} | " + " | ".join(cells) + " |")
    if failed or missing:
        sys.exit(f"no model figures at {', '.join(sorted(set(failed + missing)))}")


if __name__ == "__main__":
    main()
