import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import codes  # noqa: E402


def sweep(normal_25=300.0, cold=240.0, pg_slope=12.0, pu_step=18.75, offset=4.0):
    values = {"wm_n_25_mv": normal_25, "wm_n_m40_mv": cold, "vlow_k0_mv": offset}
    for k in range(1, 8):
        values[f"wm_pg_k{k}_mv"] = normal_25 - pg_slope * k
        values[f"vlow_k{k}_mv"] = offset + pu_step * k
    return values


def test_known_codes():
    # 60 mV of cold loss: 5 pass-gate steps of 12 mV, 3.2 pull-up steps of 18.75 mV.
    k_pg, k_pu, pass_gate, pull_up, _ = codes.choose(sweep())
    assert (k_pg, k_pu) == (5, 3)
    assert pull_up[0] == pytest.approx(300.0)
    assert pull_up[3] == pytest.approx(300.0 - 56.25)


def test_write_path_drop_cancels():
    # A large drop at every code must not move the pull-up code.
    assert codes.choose(sweep(offset=40.0))[1] == 3


def test_sign_of_loss():
    # A margin that grows when cold gives code 0, never a high code.
    assert codes.choose(sweep(cold=330.0))[:2] == (0, 0)


def test_closest_in_both_orders():
    assert codes.closest_code({1: 10.0, 2: 30.0}, 12.0) == 1
    assert codes.closest_code({2: 30.0, 1: 10.0}, 12.0) == 1
    assert codes.closest_code({1: 30.0, 2: 10.0}, 12.0) == 2
    assert codes.closest_code({2: 10.0, 1: 14.0}, 12.0) == 1


def test_missing_value_fails():
    values = sweep()
    del values["vlow_k4_mv"]
    with pytest.raises(ValueError):
        codes.choose(values)


def test_garbled_log_fails():
    values = codes.read_values("wm_n_25_mv = failed\nwm_n_m40_mv = 12x\n")
    with pytest.raises(ValueError):
        codes.choose(values)


def test_log_reading():
    values = codes.read_values("junk\nwm_n_25_mv = 3.1e+02\n  vlow_k0_mv = -1.5\n")
    assert values == {"wm_n_25_mv": 310.0, "vlow_k0_mv": -1.5}
