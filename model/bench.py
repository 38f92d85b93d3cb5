#!/usr/bin/env python3
"""Yield model bench: block simulations on the one-column slices, the accelerated population, the screens' fractions and the agreement with the transistors."""

import json
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import kit_sigma  # noqa: E402
import read_current as rc  # noqa: E402
import slices  # noqa: E402
import yieldmodel as ym  # noqa: E402
from spice import Session, SimulationError  # noqa: E402

ROOT = HERE.parent
NOMINAL, LOW, HIGH = 1.8, 1.62, 1.98
TAIL_CELLS = 8
OTHERS = [device for device in slices.DEVICES if device != slices.PASS_GATE]
# Grid of pass-gate shifts, as offsets from the zero-margin shift at -40 C, dense where
# the screens decide at 1.8 V and 1.62 V.
GRID_OFFSETS = (-0.24, -0.14, -0.07, -0.03, 0.0, 0.03, 0.08, 0.2)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ym.InputError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


class Expect:
    """Next expected value of each margin along the grid, extrapolated from the last two."""

    def __init__(self):
        self.points = {}

    def __call__(self, name, shift):
        known = self.points.get(name, [])
        if not known:
            return None
        if len(known) == 1:
            return known[-1][1] - 0.87 * (shift - known[-1][0])
        (x0, y0), (x1, y1) = known[-2:]
        return y1 + (y1 - y0) / (x1 - x0) * (shift - x1)

    def add(self, name, shift, value):
        points = self.points.setdefault(name, [])
        if points and points[-1][0] == shift:
            points.pop()
        points.append((shift, value))


def zero_shift(rails, expect, k_pg):
    """Pass-gate shift (V) that puts the -40 C normal margin at zero, by secant steps."""
    rails.rails(NOMINAL)
    points, shift, expected = [], 0.0, None
    for _ in range(8):
        rails.shift({slices.PASS_GATE: shift})
        margin = rails.margin(-40, expected)
        points.append((shift, margin))
        if shift == 0.0:
            seed(expect, margin, k_pg)
        if abs(margin) < 0.004:
            return shift
        if len(points) == 1:
            shift += margin / 0.87
        else:
            (x0, y0), (x1, y1) = points[-2:]
            shift = x1 - y1 * (x1 - x0) / (y1 - y0)
        expected = 0.0
    raise SimulationError("no zero-margin shift found")


# Rough offsets from the nominal cell's -40 C margin (V), and the margin lost for each
# pass-gate code, which only place the first fine windows; a margin outside its window
# is searched for again.
SEEDS = {"n_m40": 0.0, "n_25": 0.037, "n_m40_1v62": -0.128, "n_25_1v62": -0.091,
         "n_m40_1v98": 0.132, "n_25_1v98": 0.169}
CODE_LOSS = 0.017


def seed(expect, cold, k_pg):
    for name, offset in SEEDS.items():
        expect.add(name, 0.0, cold + offset)
    expect.add("pg_k", 0.0, cold + 0.037 - CODE_LOSS * k_pg)
    expect.add("pg_km1", 0.0, cold + 0.037 - CODE_LOSS * (k_pg - 1))
    expect.add("pg_k_1v62", 0.0, cold - 0.091 - CODE_LOSS * 0.9 * k_pg)


def grid_margins(rails, shift, codes, expect, vlows):
    """Every margin of the model at one pass-gate shift, all other devices nominal."""
    k_pg, k_pu = codes
    found = {}

    def margin(name, temp, supply, vwl=None):
        rails.rails(supply, vwl=vwl)
        value = rails.margin(temp, expect(name, shift))
        expect.add(name, shift, value)
        found[name] = value
        return value

    rails.shift({slices.PASS_GATE: shift})
    for supply, tag in ((NOMINAL, ""), (LOW, "_1v62"), (HIGH, "_1v98")):
        margin("n_m40" + tag, -40, supply)
        warm = margin("n_25" + tag, 25, supply)
        if supply == HIGH:
            continue
        storage = rails.flip_storage(warm)
        codes_pu = (k_pu, k_pu - 1) if supply == NOMINAL else (k_pu,)
        base = rails.low_level(25, storage)
        for k in codes_pu:
            rails.rails(supply, vbll=k * supply / 96)
            level = rails.low_level(25, storage)
            suffix = "k" if k == k_pu else "km1"
            vlows.setdefault(f"vlow_{suffix}{tag}", []).append(level - base)
            found[f"pu_{suffix}{tag}"] = warm - (level - base)
        vlows.setdefault(f"vlow0{tag}", []).append(base)
        codes_pg = (k_pg, k_pg - 1) if supply == NOMINAL else (k_pg,)
        for k in codes_pg:
            suffix = "k" if k == k_pg else "km1"
            margin(f"pg_{suffix}{tag}", 25, supply, vwl=supply * (1 - k / 96))
    return found


def sensitivities(rails, shift, sigma, codes, base):
    """dWM/dVth of each other device at the deciding cell, by central differences of one sigma."""
    k_pg, _ = codes
    result = {"n_m40": {}, "n_25": {}, "pg_k": {}}
    for device in OTHERS:
        ends = {}
        for sign in (1, -1):
            rails.shift({slices.PASS_GATE: shift, device: sign * sigma[device]})
            rails.rails(NOMINAL)
            ends[("n_m40", sign)] = rails.margin(-40, base["n_m40"])
            ends[("n_25", sign)] = rails.margin(25, base["n_25"])
            rails.rails(NOMINAL, vwl=NOMINAL * (1 - k_pg / 96))
            ends[("pg_k", sign)] = rails.margin(25, base["pg_k"])
        for name in result:
            result[name][device] = (ends[(name, 1)] - ends[(name, -1)]) / (2 * sigma[device])
    rails.rails(NOMINAL)
    rails.shift({})
    return result


def read_inputs(read, sigma, temp, supply):
    nominal = read.snm(temp, supply)
    slopes = {}
    for device in slices.DEVICES:
        ends = {}
        for sign in (1, -1):
            read.shift({device: sign * sigma[device]})
            ends[sign] = read.snm(temp, supply)
        slopes[device] = tuple((ends[1][side] - ends[-1][side]) / (2 * sigma[device]) for side in (0, 1))
    read.shift({})
    return nominal, slopes


WIDE_WINDOW = 0.3      # V, second pass for a cell that missed its first window
# A cell thrown across its fold by the approach step flips above a wide window, and
# the narrow pass around that level then finds nothing, so the search runs wide and
# narrow twice before it gives up.
SEARCH_ATTEMPTS = 5


def transistor_side(session, env, parts, tails, model, codes, rails):
    """The tail cells through peat_stepgen and the write path, one table sweep per mode.

    A cell that misses its window around the model's margin, as under a slip in the
    step path, is found again in a wide window and then in a fine one."""
    k_pg, k_pu = codes
    directory = Path(env["SIGNOFF_DIR"])
    holds = []
    for cell, warm in zip(tails, model["n_25"]):
        rails.shift(cell)
        rails.rails(NOMINAL)
        holds.append(rails.flip_storage(rails.margin(25, warm)))
    rails.shift({})
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    alone = slices.StepAlone(session, slices.top_deck(directory, "model_stepgen", "PEAT yield model, step generator alone",
                                                      header, netlist, parts, "stepgen_alone.sp", stepgen=True))
    nodesets = alone.nodesets(codes, directory / "model_stepgen_nodesets.spice")

    modes = {"n_m40": (-40, (0, 0, 0)), "n_25": (25, (0, 0, 0)), "pg": (25, (1, 0, k_pg))}
    centre = {"n_m40": list(model["n_m40"]), "n_25": list(model["n_25"]), "pg": list(model["pg_k"])}
    found = {mode: [None] * len(tails) for mode in modes}
    window, low_levels = slices.TABLE_WINDOW, None
    for attempt in range(SEARCH_ATTEMPTS):
        pending = sorted({j for mode in modes for j in range(len(tails)) if found[mode][j] is None})
        if not pending:
            break
        cells = [tails[j] for j in pending]
        above = slices.TABLE_ABOVE if window == slices.TABLE_WINDOW else window / 2
        tops = {mode: [centre[mode][j] + above for j in pending] for mode in modes}
        table_path = directory / f"model_tail_table_{attempt}.spice"
        table_path.write_text("\n".join(slices.table(cells, tops, [holds[j] for j in pending], window)) + "\n")
        deck = slices.top_deck(directory, f"model_step_{attempt}", "PEAT yield model, tail cells through the step generator",
                               header, netlist, parts, "slice_step.sp", stepgen=True, extra=[nodesets, table_path])
        step = slices.StepSlice(session, deck, len(cells))
        for mode, (temp, (tpg, tpu, code)) in modes.items():
            if all(found[mode][j] is not None for j in pending):
                continue
            step.mode(tpg=tpg, tpu=tpu, code=code)
            results = step.margins(temp, mode, directory / f"tail_{mode}_{attempt}.txt")
            for j, result in zip(pending, results):
                if found[mode][j] is not None:
                    continue
                if not isinstance(result, tuple) and window == slices.TABLE_WINDOW:
                    found[mode][j] = result
                elif not isinstance(result, tuple):
                    centre[mode][j] = result
                elif result[0] == "above":
                    centre[mode][j] = result[1]
                else:
                    centre[mode][j] -= window / 2 + WIDE_WINDOW / 2
        if low_levels is None:
            step.mode(tpu=1, code=0)
            base = step.low_levels(25)
            step.mode(tpu=1, code=k_pu)
            raised = step.low_levels(25)
            low_levels = [high - low for high, low in zip(raised, base)]
        step.mode()
        window = WIDE_WINDOW if window == slices.TABLE_WINDOW and any(
            found[mode][j] is None for mode in modes for j in range(len(tails))) else slices.TABLE_WINDOW
    missing = [(mode, j) for mode in modes for j in range(len(tails)) if found[mode][j] is None]
    if missing:
        raise SimulationError(f"tail cells without a flip on the step slice: {missing}")
    result = {"n_m40": found["n_m40"], "n_25": found["n_25"], "pg_k": found["pg"]}
    result["pu_k"] = [warm - rise for warm, rise in zip(result["n_25"], low_levels)]
    result["vlow_step"] = low_levels
    return result


def main():
    env = environment()
    directory = Path(env["SIGNOFF_DIR"])
    codes = ym.read_codes((ROOT / "benches/screen_codes.sp").read_text())
    k_pg, k_pu = codes
    if min(codes) < 1:
        raise ym.InputError("the model compares each code with the one below it, so codes must be at least 1")
    parts, devices = slices.write_parts(env["SIGNOFF_NETLIST"], directory)
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    rails_deck = slices.top_deck(directory, "model_rails", "PEAT yield model, bench-set rails", header, netlist,
                                 parts, "slice_rails.sp")
    read_deck = slices.top_deck(directory, "model_read", "PEAT yield model, read cell", header, netlist,
                                parts, "read_cell.sp")
    current_deck = slices.top_deck(directory, "model_read_current", "PEAT yield model, read current", header, netlist,
                                   parts, "read_current.sp", extra=[rc.parts(netlist, directory)])
    read_temp, read_supply = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    session = Session(directory / "ngspice.log")
    try:
        rails = slices.RailsSlice(session, rails_deck)
        read = slices.ReadCell(session, read_deck)
        reads = rc.ReadCurrentCell(session, current_deck)
        kit = kit_sigma.measure(session, directory, header, netlist, read, read_temp, read_supply, devices)
        sigma = kit.sigma

        # GRID OF PASS-GATE SHIFTS
        expect, vlows, grid = Expect(), {}, {}
        zero = zero_shift(rails, expect, k_pg)
        shifts = np.array([max(0.0, zero + offset) for offset in GRID_OFFSETS])
        shifts = np.concatenate([[0.0, 0.45 * zero], shifts[shifts > 0.5 * zero]])
        for shift in shifts:
            for name, value in grid_margins(rails, shift, codes, expect, vlows).items():
                grid.setdefault(name, []).append(value)
        grid = {name: np.array(values) for name, values in grid.items()}
        deciding = {"n_m40": float(ym.pchip(shifts, grid["n_m40"])(zero)),
                    "n_25": float(ym.pchip(shifts, grid["n_25"])(zero)),
                    "pg_k": float(ym.pchip(shifts, grid["pg_k"])(zero))}
        sensitivity = sensitivities(rails, zero, sigma, codes, deciding)
        for name in ("pg_km1", "pg_k_1v62"):
            sensitivity[name] = sensitivity["pg_k"]
        for name in ("pu_k", "pu_km1", "n_25_1v62", "pu_k_1v62", "n_25_1v98"):
            sensitivity[name] = sensitivity["n_25"]
        for name in ("n_m40_1v62", "n_m40_1v98"):
            sensitivity[name] = sensitivity["n_m40"]
        read_nominal, read_slopes = read_inputs(read, sigma, read_temp, read_supply)

        inputs = ym.Inputs(shifts, grid, sensitivity, sigma, slices.PASS_GATE, read_nominal, read_slopes)
        inputs.check(["n_m40", "n_25", "pg_k", "pg_km1", "pu_k", "pu_km1", "n_m40_1v62", "n_25_1v62",
                      "pg_k_1v62", "pu_k_1v62", "n_m40_1v98", "n_25_1v98"])

        # POPULATION AND SCREENS
        population = ym.draw_population(sigma, slices.PASS_GATE, zero)
        cells = {name: ym.margins(inputs, population, name) for name in grid}
        split = rc.nominal_split(env["SIGNOFF_CORNER"], read_supply, read_temp)
        reading = rc.build(reads, "pass_gate", read_temp, read_supply, sigma, split, rc.needed_split(kit.offsets))
        read_fail = reading.read_fail(population.draw, population.mismatch)
        figures = {"k_pg": k_pg, "k_pu": k_pu, "cells": population.draw.size,
                   "zero_shift_mv": zero * 1e3, "draw_sigma_mv": population.draw_sigma * 1e3}
        slope = float(-(ym.pchip(shifts, grid["n_m40"])(zero + 0.005) - ym.pchip(shifts, grid["n_m40"])(zero - 0.005)) / 0.01)
        density = ym.draw_density(population, zero)
        figures["draw_density_per_v"] = density
        figures["density_pct_per_mv"] = 100 * density / slope * 1e-3
        figures["cold_fail_pct"] = 100 * np.count_nonzero(cells["n_m40"] < 0) / population.draw.size
        cold = cells["n_m40"]
        for mode in ("pg", "pu"):
            for suffix, tag in (("k", ""), ("km1", "_milder")):
                under, over = rc.screen_fractions(cold, cells[f"{mode}_{suffix}"], read_fail)
                figures[f"underscreen_{mode}{tag}_pct"] = under
                figures[f"overscreen_{mode}{tag}_pct"] = over
                figures[f"guard_{mode}{tag}_mv"] = ym.guard_window(inputs, f"{mode}_{suffix}") * 1e3
        figures["overscreen_pct"] = max(figures["overscreen_pg_pct"], figures["overscreen_pu_pct"])
        figures["underscreen_pct"] = max(figures["underscreen_pg_pct"], figures["underscreen_pu_pct"])

        # CONVENTIONAL SCREEN
        curves = ym.supply_curves(inputs, population, (LOW, NOMINAL, HIGH), ("n_25_1v62", "n_25", "n_25_1v98"))
        # Reads catch a cell that fails them, so only the others can need a drop.
        escapes = np.where(read_fail, np.inf, cold)
        guardband = ym.conventional_guardband(escapes, curves) if np.any(escapes < 0) else 0.0
        conventional = ym.evaluate_quadratic(curves, NOMINAL - guardband)
        _, over = rc.screen_fractions(cold, conventional, read_fail)
        figures["guardband_mv"] = guardband * 1e3
        figures["overscreen_conventional_pct"] = over
        figures["guard_conventional_mv"] = conventional_window(inputs, guardband) * 1e3
        # The ratio exists only where the screen overscreens at all.
        for mode in ("pg", "pu"):
            if figures[f"overscreen_{mode}_pct"] > 0:
                figures[f"overscreen_ratio_{mode}"] = over / figures[f"overscreen_{mode}_pct"]

        # SUPPLY RANGE
        cold_low = cells["n_m40_1v62"]
        figures["cold_fail_1v62_pct"] = 100 * np.count_nonzero(cold_low < 0) / population.draw.size
        for mode in ("pg", "pu"):
            figures[f"underscreen_1v62_{mode}_pct"] = rc.screen_fractions(cold_low, cells[f"{mode}_k"], read_fail)[0]
            figures[f"underscreen_1v62_{mode}_tester_1v62_pct"] = rc.screen_fractions(cold_low, cells[f"{mode}_k_1v62"],
                                                                                       read_fail)[0]

        # READ
        snm = ym.read_margins(inputs, ym.draw_population(sigma, slices.PASS_GATE, 0.0))
        figures["read_fail_pct"] = 100 * np.count_nonzero(snm < 0) / snm.size
        figures["read_snm_nominal_mv"] = min(read_nominal) * 1e3
        figures["read_snm_mean_mv"] = float(np.mean(snm)) * 1e3
        figures["read_snm_sigma_mv"] = float(np.std(snm)) * 1e3
        figures.update(kit_sigma.figures(kit))
        figures.update(rc.figures(reads, reading, read_fail, cold, read_temp, read_supply))

        # AGREEMENT ON THE TAIL CELLS
        order = np.argsort(np.abs(cold))[:TAIL_CELLS]
        tails = [{device: float(population.mismatch[device][i]) for device in slices.DEVICES} for i in order]
        for cell, i in zip(tails, order):
            cell[slices.PASS_GATE] += float(population.draw[i])
        model = {name: [float(cells[name][i]) for i in order] for name in ("n_m40", "n_25", "pg_k", "pu_k")}
        transistors = transistor_side(session, env, parts, tails, model, codes, rails)
        errors = [ym.worst_difference(model[name], transistors[name]) for name in ("pg_k", "pu_k", "n_m40")]
        figures["wm_error_mv"] = max(errors) * 1e3
        figures["wm_error_pg_mv"], figures["wm_error_pu_mv"], figures["wm_error_cold_mv"] = (e * 1e3 for e in errors)
        signed = []
        for mode in ("pg_k", "pu_k"):
            model_difference = np.array(model[mode]) - np.array(model["n_m40"])
            transistor_difference = np.array(transistors[mode]) - np.array(transistors["n_m40"])
            signed.append(ym.worst_difference(model_difference, transistor_difference))
        figures["signed_error_mv"] = max(signed) * 1e3
        figures["signed_error_pg_mv"], figures["signed_error_pu_mv"] = (e * 1e3 for e in signed)
        figures["tail_cells"] = len(tails)
        figures["sweeps"] = session.sweeps
    finally:
        session.close()

    record = {"figures": figures, "shifts": shifts.tolist(), "grid": {k: v.tolist() for k, v in grid.items()},
              "sensitivity": sensitivity, "sigma": sigma, "cold": cold.tolist(), "pg_k": cells["pg_k"].tolist(),
              "pu_k": cells["pu_k"].tolist(), "tails": {"model": model, "transistors": transistors}}
    (directory / "model.json").write_text(json.dumps(record, indent=1))
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ym.InputError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.3g}")


def conventional_window(inputs, guardband):
    """-40 C margin (V) of the nominal-mismatch cell that the lowered supply just fails."""
    supplies = np.array([LOW, NOMINAL, HIGH])
    test = []
    for k in range(inputs.shifts.size):
        coefficients = np.polyfit(supplies, [inputs.margins[name][k] for name in ("n_25_1v62", "n_25", "n_25_1v98")], 2)
        test.append(np.polyval(coefficients, NOMINAL - guardband))
    shift = ym.zero_crossing(inputs.shifts, np.array(test))
    return float(ym.pchip(inputs.shifts, inputs.margins["n_m40"])(shift))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ym.InputError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
