#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings and write doc/crossings.md."""

import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings.toml"
WORKERS = 3
CROSSINGS = {
    "ff_hot_low": "ff, 1.62 V, 125 C",
    "ff_cold_high": "ff, 1.98 V, -40 C",
    "ff_res_high": "ff, 1.8 V, 25 C, resistors high",
    "ss_res_low": "ss, 1.8 V, 25 C, resistors low",
}
BENCHES = {
    "bitcell": "bitcell",
    "read_snm": "bitcell",
    "column": "precharge, column mux, sense amplifier, write driver",
    "control": "control and decoder",
    "step": "ladder, buffers and step generator",
    "loop": "step buffers",
}


def table_rows(path):
    """Row, limit, worst and status from the table that signoff sim writes."""
    rows = []
    if not path.exists():
        return rows
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            rows.append((cells[0], cells[1], f"{cells[2]} {cells[3]}".strip(), cells[7]))
    return rows


UNITS = ("_mv", "_ns", "_deg", "_db", "_ua", "_errors", "wrong_wl")


def named_figures(text):
    """The figures that carry a unit in their name; the raw measures are left out."""
    kept = [item for item in text.split(", ") if item.split("=")[0].endswith(UNITS)]
    return ", ".join(kept) or text


def run_bench(bench):
    """One bench at every crossing in turn, since a bench's runs share one folder."""
    results = {}
    for corner in CROSSINGS:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        figures = None
        for line in done.stdout.splitlines():
            head, _, tail = line.partition(": ")
            # a row with an `at` adds its conditions after the corner
            if head == f"{bench} {corner}" or head.startswith(f"{bench} {corner} "):
                figures = tail
        table = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec" / "table.md"
        results[corner] = (done.returncode, figures, table_rows(table))
        print(f"{bench} {corner}: exit {done.returncode}, {figures}", flush=True)
    return bench, results


def main():
    lines = ["# Crossings", "",
             "Each block's shortest testbench is run on the schematic at the crossings of the specification's",
             "ranges that the locked corners leave out. The rows are the locked rows that these benches feed and",
             "the block rows of the crossings configuration. This file is written by scripts/crossings.py",
             f"(`make crossings`), run of {datetime.date.today().isoformat()}. The step row is locked at 1.8 V and",
             "25 C, so at ff_hot_low and ff_cold_high the step bench runs at ff, 1.8 V and 25 C.", "",
             "| Crossing | Conditions |", "|---|---|"]
    lines += [f"| {name} | {words} |" for name, words in CROSSINGS.items()]
    lines += ["", "| Bench | Block | Crossing | Rows | Figures |", "|---|---|---|---|---|"]
    failures = 0
    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = dict(pool.map(run_bench, BENCHES))
    for bench, block in BENCHES.items():
        for corner, (code, figures, rows) in outcomes[bench].items():
            if figures is None:
                failures += 1
                lines.append(f"| {bench} | {block} | {corner} | FAILED: no figures (signoff sim exit {code}) | |")
                continue
            failures += sum(1 for row in rows if not row[3].startswith("met"))
            text = "; ".join(f"{about}: {worst} ({limit}), {status}" for about, limit, worst, status in rows) or "no row"
            lines.append(f"| {bench} | {block} | {corner} | {text} | {named_figures(figures)} |")
    lines += ["", f"Rows missed or runs failed: {failures}.", ""]
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines))
    print(f"crossings: {failures} rows missed or runs failed, table in doc/crossings.md")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
