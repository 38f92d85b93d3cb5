import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import slices  # noqa: E402
import spice  # noqa: E402
import yieldmodel as ym  # noqa: E402


# SCREEN FRACTIONS
def test_ten_of_a_hundred_fail_cold():
    cold = np.full(100, 0.05)
    cold[:10] = -0.01
    test = cold - 0.002
    test[95:] = -0.001          # five good cells fail the screen
    test[0] = 0.001             # one failing cell escapes it
    under, over = ym.screen_fractions(cold, test)
    assert np.count_nonzero(cold < 0) == 10
    assert under == pytest.approx(1.0)
    assert over == pytest.approx(5.0)


def test_fractions_refuse_mismatched_or_missing_margins():
    with pytest.raises(ym.InputError):
        ym.screen_fractions(np.zeros(3), np.zeros(4))
    with pytest.raises(ym.InputError):
        ym.screen_fractions(np.array([0.1, np.nan]), np.array([0.1, 0.1]))
    with pytest.raises(ym.InputError):
        ym.screen_fractions(np.array([]), np.array([]))


# WORST DIFFERENCE
def test_worst_difference_in_both_orders():
    assert ym.worst_difference([0.010, 0.002], [0.001, 0.002]) == pytest.approx(0.009)
    assert ym.worst_difference([0.002, 0.010], [0.002, 0.001]) == pytest.approx(0.009)
    assert ym.worst_difference([0.0, 0.0], [0.004, -0.007]) == pytest.approx(0.007)
    assert ym.worst_difference([0.0, 0.0], [-0.007, 0.004]) == pytest.approx(0.007)


def test_worst_difference_refuses_unpaired_values():
    with pytest.raises(ym.InputError):
        ym.worst_difference([0.0], [0.0, 0.1])
    with pytest.raises(ym.InputError):
        ym.worst_difference([0.0, np.inf], [0.0, 0.1])


# CONVENTIONAL GUARDBAND
def test_guardband_is_set_by_the_hardest_failing_cell_in_either_order():
    # 25 C margin = 0.7 * (VDD - 1.8) + offset; cells with a negative cold margin need VDD below 1.8 - offset / 0.7.
    offsets = np.array([0.070, 0.035, 0.200])
    cold = np.array([-0.001, -0.002, 0.150])
    for order in ([0, 1, 2], [1, 0, 2]):
        coefficients = np.stack([np.zeros(3), np.full(3, 0.7), offsets[order] - 0.7 * 1.8])
        drop = ym.conventional_guardband(cold[order], coefficients)
        assert drop == pytest.approx(0.1, abs=1e-6)


def test_guardband_needs_a_failing_cell():
    with pytest.raises(ym.InputError):
        ym.conventional_guardband(np.array([0.1, 0.2]), np.zeros((3, 2)))


# INTERPOLATION AND POPULATION
def test_pchip_passes_its_points_and_extends_linearly():
    x, y = np.array([0.0, 0.5, 1.0, 1.2]), np.array([0.8, 0.4, 0.0, -0.2])
    curve = ym.pchip(x, y)
    assert np.allclose(curve(x), y)
    assert float(curve(1.4)) == pytest.approx(-0.4)
    assert ym.zero_crossing(x, y) == pytest.approx(1.0, abs=1e-9)


def test_pchip_refuses_unordered_or_missing_points():
    with pytest.raises(ym.InputError):
        ym.pchip([0.0, 0.0, 1.0], [1.0, 0.5, 0.0])
    with pytest.raises(ym.InputError):
        ym.pchip([0.0, 1.0], [1.0, np.nan])


def test_draw_puts_one_cell_in_ten_beyond_the_zero_shift():
    sigma = {device: 0.0 for device in slices.DEVICES}
    sigma = {device: 1e-9 for device in sigma}
    population = ym.draw_population(sigma, slices.PASS_GATE, 1.0, cells=40000)
    assert np.mean(population.draw > 1.0) == pytest.approx(0.10, abs=0.005)
    assert np.all(population.draw >= 0)
    density = ym.draw_density(population, 1.0)
    assert density == pytest.approx(2 * 0.10313 / population.draw_sigma, rel=1e-3)


# SCREEN CODES
def test_codes_are_read_from_the_screen_codes_file():
    assert ym.read_codes(".param k_pg=3\n.param k_pu=2\n") == (3, 2)
    assert ym.read_codes((ROOT / "benches/screen_codes.sp").read_text())


@pytest.mark.parametrize("text", [".param k_pg=3\n", ".param k_pg=3\n.param k_pu=x\n",
                                  ".param k_pg=3\n.param k_pu=9\n", ".param k_pg=3\n.param k_pg=2\n.param k_pu=2\n"])
def test_missing_or_garbled_codes_fail(text):
    with pytest.raises(ym.InputError):
        ym.read_codes(text)


# INPUTS
def test_inputs_refuse_a_missing_margin():
    inputs = ym.Inputs(np.array([0.0, 1.0]), {"n_m40": np.array([0.8, -0.1])}, {}, {"pg_t": 0.05}, "pg_t", (0.3, 0.3))
    inputs.check(["n_m40"])
    with pytest.raises(ym.InputError):
        inputs.check(["n_m40", "pg_k"])
    inputs.margins["n_m40"] = np.array([0.8])
    with pytest.raises(ym.InputError):
        inputs.check(["n_m40"])


# NETLIST PARTS AND TABLES
def test_half_cell_takes_a_shift_source_on_every_gate():
    netlist = (ROOT / "cells/peat_halfcell.spice").read_text()
    lines, devices = spice.half_cell(netlist)
    assert sorted(device.name for device in devices) == ["PD", "PG", "PU"]
    assert "EPG WL GPG SPG 0 1" in lines
    assert "EPU GPU IN SPU 0 1" in lines


def test_half_cell_refuses_a_garbled_netlist():
    with pytest.raises(spice.SimulationError):
        spice.half_cell(".subckt peat_halfcell IN OUT BL WL VDD VSS\nR1 IN OUT 1k\n.ends\n")
    with pytest.raises(spice.SimulationError):
        spice.half_cell(".subckt other A B\n.ends\n")


def test_pelgrom_sigma_of_the_pass_gate():
    device = spice.Device("PG", "nfet", 0.42, 0.15)
    assert slices.pelgrom_sigma(device) == pytest.approx(55.4e-3, rel=0.01)
    assert slices.pelgrom_sigma(spice.Device("PU", "pfet", 0.42, 2.0)) == pytest.approx(6.39e-3, rel=0.01)


def test_flips_find_each_cell_and_report_a_miss():
    points = slices.SEGMENT_POINTS
    u = np.arange(0.05, 2.0, 1.0 / points)
    sweep = np.where((u % 1) < slices.WINDOW_START, 1.8, 0.02 - 0.02 * (u % 1))
    q = np.full(u.size, 1.8)
    qb = np.full(u.size, 0.1)
    flipped = (u >= 0.5) & (u < 1.0)
    q[flipped], qb[flipped] = 0.0, 1.8
    q[u < 0.2] = 0.0
    result = slices.flips(u, sweep, q, qb, 2, 1.8)
    assert result[0] == pytest.approx(0.02 - 0.02 * 0.5, abs=0.02 / points * 2)
    assert result[1] == ("below", None)


def test_flips_refuse_a_cell_that_never_took_its_one():
    u = np.arange(0.05, 1.0, 1.0 / slices.SEGMENT_POINTS)
    with pytest.raises(spice.SimulationError):
        slices.flips(u, np.zeros(u.size), np.zeros(u.size), np.full(u.size, 1.8), 1, 1.8)
