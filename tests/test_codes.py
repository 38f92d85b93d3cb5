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
    # 60 mV of cold loss: 5 pass-gate steps of 12 mV, 3.2 pull-up steps of 18.75 mV, so 4.
    k_pg, k_pu, pass_gate, pull_up, _ = codes.choose(sweep())
    assert (k_pg, k_pu) == (5, 4)
    assert pull_up["nominal"][0] == pytest.approx(300.0)
    assert pull_up["nominal"][3] == pytest.approx(300.0 - 56.25)
    assert pass_gate["marginal"][5] == pytest.approx(300.0 - 250.0 - 60.0)


def test_write_path_drop_cancels():
    # A large drop at every code must not move the pull-up code.
    assert codes.choose(sweep(offset=40.0))[1] == 4


def test_code_serves_both_cells():
    # The marginal cell at 20 mV a step is harsh enough from code 3, the nominal one only from 5.
    assert codes.choose(sweep(marginal_pg_slope=20.0))[0] == 5
    # And the other way round: the marginal cell at 10 mV a step needs code 6.
    assert codes.choose(sweep(marginal_pg_slope=10.0))[0] == 6


def test_nearest_code_milder_than_cold():
    # Code 2 is nearest to the cold margin (1 mV milder), but only code 3 is harsher.
    targets = {"nominal": 12.0}
    margins = {"nominal": {1: 30.0, 2: 13.0, 3: -4.0}}
    assert codes.harsh_code(margins, targets) == 3
    assert codes.signed_tracking(margins, targets, 3) == {"nominal": pytest.approx(-16.0)}


def test_equal_counts_as_harsh():
    assert codes.harsh_code({"nominal": {1: 20.0, 2: 12.0, 3: 5.0}}, {"nominal": 12.0}) == 2


def test_harsh_code_order():
    # The answer must not depend on the order in which the codes or the cells come.
    targets = {"nominal": 12.0, "marginal": 2.0}
    forward = {"nominal": {1: 20.0, 2: 11.0, 3: 3.0}, "marginal": {1: 9.0, 2: 4.0, 3: -6.0}}
    backward = {"marginal": {3: -6.0, 2: 4.0, 1: 9.0}, "nominal": {3: 3.0, 2: 11.0, 1: 20.0}}
    assert codes.harsh_code(forward, targets) == 3
    assert codes.harsh_code(backward, targets) == 3


def test_no_code_harsh_enough_fails():
    with pytest.raises(ValueError):
        codes.harsh_code({"nominal": {1: 20.0, 2: 15.0}}, {"nominal": 12.0})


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
