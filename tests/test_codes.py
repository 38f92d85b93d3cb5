import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import codes  # noqa: E402

# Cells of a codes log: 25 C normal margin, -40 C normal margin, pass-gate loss a code,
# V_low rise a code (mV). The nominal and weak-pass-gate cells need pull-up code 4
# (18.75 mV a code against 60 mV of cold loss). The bitline contact loses 90 mV in
# the cold and needs pass-gate code 5, and the node contact needs code 4.
CELLS = {"nominal": (300.0, 240.0, 12.0, 18.75), "pass_gate": (50.0, -10.0, 12.0, 18.75),
         "bitline_contact": (100.0, 10.0, 20.0, 10.0), "node_contact": (60.0, 10.0, 15.0, 12.0)}


def sweep(offset=4.0, **changes):
    """A codes log; each keyword replaces one cell's row of CELLS."""
    values = {}
    for cell, (normal_25, cold, pg_slope, pu_step) in (CELLS | changes).items():
        values |= {f"wm_n_25_{cell}_mv": normal_25, f"wm_n_m40_{cell}_mv": cold, f"vlow_{cell}_k0_mv": offset}
        for k in range(1, 8):
            values[f"wm_pg_k{k}_{cell}_mv"] = normal_25 - pg_slope * k
            values[f"vlow_{cell}_k{k}_mv"] = offset + pu_step * k
    return values


# CHOICE OF BOTH CODES
def test_known_codes():
    k_pg, k_pu, pass_gate, pull_up, cold = codes.choose(sweep())
    assert (k_pg, k_pu) == (5, 4)
    assert pull_up["nominal"][0] == pytest.approx(300.0)
    assert pull_up["nominal"][3] == pytest.approx(300.0 - 56.25)
    assert pass_gate["bitline_contact"][5] == pytest.approx(0.0)
    assert cold["node_contact"] == pytest.approx(10.0)


def test_write_path_drop_cancels():
    # A large drop at every code must not move either code.
    assert codes.choose(sweep(offset=40.0))[:2] == (5, 4)


def test_pull_up_code_ignores_contact_cells():
    # A contact cell whose pull-up test is mild at every code leaves k_PU where the
    # locked cells put it.
    assert codes.choose(sweep(node_contact=(60.0, 10.0, 15.0, 0.5)))[1] == 4


def test_pull_up_code_serves_both_locked_cells():
    # The weak pass gate at 15 mV a code needs pull-up code 4 (60 mV), the nominal one at
    # 25 mV a code only 3. The other way round, the nominal cell at 10 mV a code needs 6
    # and the weak pass gate at 12 mV a code 5.
    assert codes.choose(sweep(nominal=(300.0, 240.0, 12.0, 25.0), pass_gate=(50.0, -10.0, 12.0, 15.0)))[1] == 4
    assert codes.choose(sweep(nominal=(300.0, 240.0, 12.0, 10.0), pass_gate=(50.0, -10.0, 12.0, 12.0)))[1] == 6


def test_harsher_test_either_order():
    # With its pull-up test harsh enough at k_PU, the bitline contact no longer needs
    # the pass-gate test, and the node contact sets k_PG at 4.
    assert codes.choose(sweep(bitline_contact=(100.0, 10.0, 20.0, 23.0)))[0] == 4
    # And the other way round: the node contact's pull-up test catches it, the bitline
    # contact's pass-gate test still needs code 5.
    assert codes.choose(sweep(node_contact=(60.0, 10.0, 15.0, 13.0)))[0] == 5
    # Both caught by the pull-up test: k_PG falls to the lowest code that keeps the
    # nominal cell's pass-gate test within 40 mV of its cold (code 2, 36 mV milder).
    both = sweep(bitline_contact=(100.0, 10.0, 20.0, 23.0), node_contact=(60.0, 10.0, 15.0, 13.0))
    assert codes.choose(both)[0] == 2


def test_harsher_margins():
    pass_gate = {"bitline_contact": {3: 30.0, 4: 5.0}}
    pull_up = {"bitline_contact": {3: 12.0}}
    assert codes.harsher_margins(pass_gate, pull_up, 3, ["bitline_contact"]) == {"bitline_contact": {3: 12.0, 4: 5.0}}


def test_tie_counts_as_caught():
    # The bitline contact's pass-gate margin at code 4 equals its cold margin.
    assert codes.choose(sweep(bitline_contact=(100.0, 20.0, 20.0, 10.0)))[0] == 4


def test_no_pass_gate_code_fails():
    with pytest.raises(ValueError):
        codes.choose(sweep(bitline_contact=(100.0, 10.0, 5.0, 10.0)))


def test_no_pull_up_code_fails():
    with pytest.raises(ValueError):
        codes.choose(sweep(pass_gate=(50.0, -10.0, 12.0, 5.0)))


# LOCKED TRACKING ROWS
def test_locked_pass_gate_row_refuses_code():
    # The bitline contact needs code 7, where the nominal cell's pass-gate test is 52 mV
    # harsher than its cold, past the 40 mV of the locked row.
    with pytest.raises(ValueError, match="pass-gate"):
        codes.choose(sweep(nominal=(300.0, 240.0, 16.0, 18.75), bitline_contact=(100.0, 10.0, 13.0, 10.0)))


def test_pair_zero_five_refused():
    # Pull-up code 5 puts the nominal cell 44 mV and the weak pass gate 55 mV below their
    # cold margins; code 0 of the pass-gate test keeps its row (35 mV milder).
    values = sweep(nominal=(275.0, 240.0, 12.0, 15.8), pass_gate=(25.0, -10.0, 12.0, 18.0))
    _, _, pass_gate, pull_up, cold = codes.choose(values)
    broken = codes.refusals(pass_gate, pull_up, cold, 0, 5)
    assert len(broken) == 2
    assert all("pull-up test at code 5" in line for line in broken)
    assert "-44.0 mV" in broken[0] and "-55.0 mV" in broken[1]


def test_chosen_pair_breaks_no_row():
    k_pg, k_pu, pass_gate, pull_up, cold = codes.choose(sweep())
    assert codes.refusals(pass_gate, pull_up, cold, k_pg, k_pu) == []


# LOWEST HARSH CODE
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
    targets = {"nominal": 12.0, "pass_gate": 2.0}
    forward = {"nominal": {1: 20.0, 2: 11.0, 3: 3.0}, "pass_gate": {1: 9.0, 2: 4.0, 3: -6.0}}
    backward = {"pass_gate": {3: -6.0, 2: 4.0, 1: 9.0}, "nominal": {3: 3.0, 2: 11.0, 1: 20.0}}
    assert codes.harsh_code(forward, targets) == 3
    assert codes.harsh_code(backward, targets) == 3


def test_no_code_harsh_enough_fails():
    with pytest.raises(ValueError):
        codes.harsh_code({"nominal": {1: 20.0, 2: 15.0}}, {"nominal": 12.0})


# LOG
def test_missing_value_fails():
    values = sweep()
    del values["wm_pg_k4_node_contact_mv"]
    with pytest.raises(ValueError):
        codes.choose(values)


def test_missing_cause_fails():
    values = {name: value for name, value in sweep().items() if "bitline_contact" not in name}
    with pytest.raises(ValueError):
        codes.choose(values)


def test_garbled_log_fails():
    values = codes.read_values("wm_n_25_nominal_mv = failed\nwm_n_m40_nominal_mv = 12x\n")
    with pytest.raises(ValueError):
        codes.choose(values)


def test_garbled_value_fails():
    text = "\n".join(f"{name} = {value}" for name, value in sweep().items())
    text = text.replace("vlow_pass_gate_k4_mv = 79.0", "vlow_pass_gate_k4_mv = 7 9.0")
    with pytest.raises(ValueError):
        codes.choose(codes.read_values(text))


def test_log_reading():
    values = codes.read_values("junk\nwm_n_25_mv = 3.1e+02\n  vlow_k0_mv = -1.5\n")
    assert values == {"wm_n_25_mv": 310.0, "vlow_k0_mv": -1.5}


def test_deck_text():
    text = codes.deck_text(*codes.choose(sweep()))
    assert text.startswith("* Generated by scripts/codes.py")
    assert ".param k_pg=5\n.param k_pu=4\n" in text
    assert "bitline contact: pass-gate -10.0, pull-up 50.0, harsher -10.0" in text
