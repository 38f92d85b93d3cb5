import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import kit_sigma  # noqa: E402
import read_current as rc  # noqa: E402
import spice  # noqa: E402

HALF_CELL = (ROOT / "cells/peat_halfcell.spice").read_text()
SENSE = (ROOT / "cells/peat_sense.spice").read_text()


# EQUIVALENT GATE SHIFTS
def exponential_currents(gate, shifts, pfet):
    """Subthreshold-like currents, 80 mV a decade; a positive shift weakens the device."""
    drive = (gate[:, None] - shifts[None, :]) if not pfet else (1.8 - gate[:, None] - shifts[None, :])
    return 1e-6 * np.exp(drive / 0.035)


@pytest.mark.parametrize("pfet", [False, True])
def test_equivalent_shifts_recover_known_offsets_with_their_sign(pfet):
    gate = np.arange(0.3, 1.5, 0.004)
    shifts = np.array([0.0, 0.030, -0.020, 0.055, 0.0])
    found = kit_sigma.equivalent_shifts(gate, exponential_currents(gate, shifts, pfet), 0.9, pfet)
    # The median copy (shift 0) sets the operating current.
    assert np.allclose(found, shifts, atol=2e-4)


def test_equivalent_shifts_refuse_a_copy_outside_the_window():
    gate = np.arange(0.6, 1.2, 0.004)
    shifts = np.array([0.0, 0.0, 0.5])
    with pytest.raises(spice.SimulationError):
        kit_sigma.equivalent_shifts(gate, exponential_currents(gate, shifts, False), 0.9, False)


# SENSE AMPLIFIER BALANCE
def test_balance_points_in_either_order_of_copies():
    split = np.arange(-0.15, 0.1501, 0.003)
    offsets = np.array([0.012, -0.021])
    for order in ([0, 1], [1, 0]):
        currents = -2e-4 * (split[:, None] - offsets[order][None, :])
        assert np.allclose(kit_sigma.balance_points(split, currents), offsets[order], atol=1e-9)


def test_balance_points_refuse_a_copy_without_a_single_crossing():
    split = np.arange(-0.15, 0.1501, 0.003)
    with pytest.raises(spice.SimulationError):
        kit_sigma.balance_points(split, (split[:, None] - 0.2) * 1e-4)
    with pytest.raises(spice.SimulationError):
        kit_sigma.balance_points(split, ((split ** 2) - 0.001)[:, None])


# DECKS FROM THE NETLIST
def test_latch_keeps_the_devices_on_the_sense_nodes_and_tail():
    names = sorted(line.split()[0] for line in kit_sigma.latch(SENSE)[1:-1])
    assert names == ["XLN", "XLNB", "XLP", "XLPB", "XPSL", "XPSLB", "XTAIL"]


def test_latch_and_devices_refuse_a_netlist_without_them():
    with pytest.raises(spice.SimulationError):
        kit_sigma.latch(HALF_CELL)
    with pytest.raises(spice.SimulationError):
        kit_sigma.device_lines(HALF_CELL.replace("XPG", "XAG"))
    assert sorted(kit_sigma.device_lines(HALF_CELL)) == ["PD", "PG", "PU"]


def test_read_half_moves_the_pass_gate_off_the_storage_node(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HALF_CELL)
    lines = rc.parts(netlist, tmp_path).read_text().splitlines()
    assert lines[1].split()[:9] == [".subckt", "read_half", "IN", "OUT", "BL", "WL", "VDD", "VSS", "PGQ"]
    gate = next(line.split() for line in lines if line.startswith("XPG"))
    assert gate[1] == "BL" and gate[3] == "PGQ"
    netlist.write_text(HALF_CELL.replace("XPG BL WL OUT", "XPG BL WL IN"))
    with pytest.raises(spice.SimulationError):
        rc.parts(netlist, tmp_path)


# NEEDED SPLIT AND A CELL'S SPLIT
@pytest.mark.parametrize("sign", [1, -1])
def test_needed_split_is_the_mean_offset_plus_six_sigma_of_either_sign(sign):
    offsets = sign * 0.002 + np.array([0.010, -0.010] * 8)
    spread = np.std(offsets, ddof=1)
    assert spread == pytest.approx(0.010 * math.sqrt(16 / 15))
    assert rc.needed_split(offsets) == pytest.approx(0.002 + 6 * spread)


def test_needed_split_refuses_missing_or_garbled_offsets():
    with pytest.raises(rc.InputError):
        rc.needed_split([0.01, -0.01])
    with pytest.raises(rc.InputError):
        rc.needed_split([0.01] * 9 + [float("nan")])


def test_cell_split_scales_with_the_read_current():
    assert float(rc.cell_split(15.2e-6, 152e-6, 0.584)) == pytest.approx(0.0584)
    assert float(rc.cell_split(-1e-9, 152e-6, 0.584)) == 0.0
    with pytest.raises(rc.InputError):
        rc.cell_split(15.2e-6, 0.0, 0.584)


def test_nominal_split_only_at_its_own_supply_and_temperature():
    assert rc.nominal_split("tt", 1.8, 25) == pytest.approx(0.584)
    assert rc.nominal_split("ss_cold", 1.62, -40) == pytest.approx(0.418)
    with pytest.raises(rc.InputError):
        rc.nominal_split("tt", 1.62, 25)
    with pytest.raises(rc.InputError):
        rc.nominal_split("typical", 1.8, 25)


# READ VERDICT
def model(cause="pass_gate"):
    # ln I falls by 4 a volt of pass-gate shift; weakening the pull-down by 1 V lowers it by 2.
    values = np.array([0.0, 0.5, 1.0])
    logs = math.log(150e-6) - 4 * values
    return rc.ReadModel(cause, values, logs, {"pd_t": -2.0}, 150e-6, 0.584, 0.0657, 0.0)


def test_read_fail_at_a_known_pass_gate_shift():
    failing = -math.log(0.0657 / 0.584) / 4        # 0.546 V
    reading = model()
    shifts = np.array([failing - 0.01, failing + 0.01, 0.3, 0.3])
    mismatch = {"pd_t": np.zeros(4), "pg_t": np.array([0.0, 0.0, failing - 0.29, failing - 0.31])}
    assert reading.read_fail(shifts, mismatch).tolist() == [False, True, True, False]
    assert float(reading.cell_split(np.array([0.0]), {"pd_t": np.zeros(1)})[0]) == pytest.approx(0.584)


def test_a_weaker_pull_down_lowers_the_split():
    reading = model()
    splits = reading.cell_split(np.array([0.5, 0.5]), {"pd_t": np.array([0.05, -0.05])})
    assert splits[0] / splits[1] == pytest.approx(math.exp(-0.2))


def test_read_verdict_refuses_missing_shifts_and_bad_resistances():
    with pytest.raises(rc.InputError):
        model().read_fail(np.array([0.5]), {"pg_t": np.zeros(1)})
    with pytest.raises(rc.InputError):
        model("bitline_contact").read_fail(np.array([0.0]), {"pd_t": np.zeros(1)})


# SCREEN FRACTIONS WITH READ FAILURES
def test_read_failures_are_neither_escapes_nor_overscreen():
    cold = np.array([-0.01, -0.01, 0.02, 0.02, 0.05])
    test = np.array([0.01, 0.01, -0.01, -0.01, 0.04])
    read_fail = np.array([True, False, True, False, False])
    under, over = rc.screen_fractions(cold, test, read_fail)
    assert under == pytest.approx(20.0)
    assert over == pytest.approx(20.0)
    under, over = rc.screen_fractions(cold, test, np.zeros(5, bool))
    assert (under, over) == (pytest.approx(40.0), pytest.approx(40.0))


def test_screen_fractions_refuse_missing_verdicts():
    with pytest.raises(rc.InputError):
        rc.screen_fractions(np.zeros(3), np.zeros(3), np.zeros(2, bool))
    with pytest.raises(rc.InputError):
        rc.screen_fractions(np.zeros(3), np.zeros(3), np.zeros(3))


# SEEDED MISMATCH HEADER
HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 klu\n.temp 25\n"


def test_mismatch_header_switches_the_draw_on_and_replaces_the_seed():
    lines = kit_sigma.mismatch_header(HEADER, 2612)
    assert ".param MC_MM_SWITCH=1" in lines and ".param MC_PR_SWITCH=0" in lines
    assert ".option seed=2612 klu" in lines
    assert not any("seed=1 " in line or line.endswith("seed=1") for line in lines)


def test_mismatch_header_refuses_a_header_without_switch_or_seed():
    with pytest.raises(spice.SimulationError):
        kit_sigma.mismatch_header(HEADER.replace(".option seed=1 klu", ".option klu"), 2612)
    with pytest.raises(spice.SimulationError):
        kit_sigma.mismatch_header(HEADER.replace("MC_MM_SWITCH=0", "MC_XX=0"), 2612)
