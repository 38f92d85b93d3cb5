#!/usr/bin/env python3
"""Plot the -40 C write margins of the model's population with the screens' cuts (doc/plots/model_margins.png)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    record = ROOT / "build/signoff" / f"model_{corner}" / "spec/model" / corner / "model.json"
    if not record.is_file():
        sys.exit(f"no model run at {record}; run make model first")
    data = json.loads(record.read_text())
    cold = np.array(data["cold"]) * 1e3
    figures = data["figures"]
    pass_gate = np.array(data["pg_k"]) < 0
    bins = np.arange(-150, 151, 5)
    figure, axis = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    axis.hist([cold[~pass_gate], cold[pass_gate]], bins=bins, stacked=True, color=["#4c72b0", "#dd8452"],
              label=["passes the pass-gate test", "fails the pass-gate test"])
    axis.axvline(0, color="black", linewidth=1)
    axis.axvline(figures["guard_pg_mv"], color="#dd8452", linestyle="--", linewidth=1,
                 label=f"pass-gate cut, {figures['guard_pg_mv']:.1f} mV")
    axis.axvline(figures["guard_pu_mv"], color="#55a868", linestyle=":", linewidth=1,
                 label=f"pull-up cut, {figures['guard_pu_mv']:.1f} mV")
    axis.set_xlabel("WM_N at -40 C (mV)")
    axis.set_ylabel("cells of 4,000")
    axis.set_title(f"Yield model at {corner}, k_PG = {figures['k_pg']:.0f}, k_PU = {figures['k_pu']:.0f}", fontsize=10)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    path = ROOT / "doc/plots/model_margins.png"
    figure.savefig(path)
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
