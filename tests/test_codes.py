import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import codes  # noqa: E402


def sweep(normal_25=300.0, cold=240.0, pg_slope=12.0, pu_step=18.75, offset=4.0, marginal_shift=250.0,
          marginal_pg_slope=None):
    """A codes log for two cells; the marginal one sits marginal_shift lower with its own slope."""
    values = {}
    for cell, shift, slope in (("nominal", 0.0, pg_slope), ("marginal", marginal_shift, marginal_pg_slope or pg_slope)):
        values |= {f"wm_n_25_{cell}_mv": normal_25 - shift, f"wm_n_m40_{cell}_mv": cold - shift,
                   f"vlow_{cell}_k0_mv": offset}
        for k in range(1, 8):
            values[f"wm_pg_k{k}_{cell}_mv"] = normal_25 - shift - slope * k
            values[f"vlow_{cell}_k{k}_mv"] = offset + pu_step * k
    return values


def test_known_codes():
    # 60 mV of cold loss: 5 pass-gate steps of 12 mV, 3.2 pull-up steps of 18.75 mV.
    k_pg, k_pu, pass_gate, pull_up, _ = codes.choose(sweep())
    assert (k_pg, k_pu) == (5, 3)
    assert pull_up["nominal"][0] == pytest.approx(300.0)
    assert pull_up["nominal"][3] == pytest.approx(300.0 - 56.25)
    assert pass_gate["marginal"][5] == pytest.approx(300.0 - 250.0 - 60.0)


def test_write_path_drop_cancels():
    # A large drop at every code must not move the pull-up code.
    assert codes.choose(sweep(offset=40.0))[1] == 3


def test_code_serves_both_cells():
    # Nominal alone wants 5 (60 / 12); the marginal cell at 20 mV a step wants 3.
    # Code 4 is 12 mV from the nominal target and 20 mV from the marginal one, the least worst.
    k_pg = codes.choose(sweep(marginal_pg_slope=20.0))[0]
    assert k_pg == 4


def test_closest_code_tie_and_order():
    targets = {"nominal": 12.0}
    assert codes.closest_code({"nominal": {1: 14.0, 2: 10.0}}, targets) == 1
    assert codes.closest_code({"nominal": {2: 10.0, 1: 14.0}}, targets) == 1
    assert codes.closest_code({"nominal": {1: 20.0, 2: 13.0}}, targets) == 2
    assert codes.closest_code({"nominal": {2: 13.0, 1: 20.0}}, targets) == 2


def test_missing_value_fails():
    values = sweep()
    del values["vlow_marginal_k4_mv"]
    with pytest.raises(ValueError):
        codes.choose(values)


def test_garbled_log_fails():
    values = codes.read_values("wm_n_25_mv = failed\nwm_n_m40_mv = 12x\n")
    with pytest.raises(ValueError):
        codes.choose(values)


def test_log_reading():
    values = codes.read_values("junk\nwm_n_25_mv = 3.1e+02\n  vlow_k0_mv = -1.5\n")
    assert values == {"wm_n_25_mv": 310.0, "vlow_k0_mv": -1.5}
