#!/usr/bin/env python3
"""Write the whole-macro testbenches (pattern, access, supply, standby, screen) from one stimulus model."""

import random
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEED = 2612

# INPUT TIMING, ns
PERIOD = 20.0
SETUP = 0.8             # inputs of odd cycles arrive this long before the edge
HOLD = 0.3              # inputs of even cycles change this long after the previous edge
EDGE = 0.1              # source ramp into the kit buffers
START = 4.0             # first rising edge
CAPTURE = 5.0           # DOUT flops are read this long after the edge that follows a read

BITS = 8
ADDRESS_BITS = 5
WALK_ADDRESSES = (0, 1, 2, 4, 8, 16, 31)
CLOCK_PINS = "CLK"
PIN_ORDER = (["CLK", "CE", "WE"] + [f"A{n}" for n in reversed(range(ADDRESS_BITS))]
             + [f"DIN{n}" for n in reversed(range(BITS))])


@dataclass
class Access:
    write: bool
    address: int
    word: int = 0
    enable: bool = True


def idle():
    return Access(False, 0, enable=False)


def checkerboard_word(address, invert):
    row, column = address >> 1, address & 1
    ones = (row + column) % 2 == 1
    return 0xFF if ones != invert else 0x00


def pattern_accesses():
    accesses = [idle(), idle()]
    for invert in (False, True):
        accesses += [Access(True, a, checkerboard_word(a, invert)) for a in range(32)]
        accesses += [Access(False, a, checkerboard_word(a, invert)) for a in range(32)]
    for invert in (False, True):
        words = [(1 << j) ^ (0xFF if invert else 0) for j in range(len(WALK_ADDRESSES))]
        accesses += [Access(True, a, w) for a, w in zip(WALK_ADDRESSES, words)]
        accesses += [Access(False, a, w) for a, w in zip(WALK_ADDRESSES, words)]
    return accesses


# Unique words whose neighbouring bits differ, at addresses that differ in every bit.
ACCESS_WORDS = ((0b10110, 0x35), (0b01001, 0xCA))


def access_accesses():
    (first, one), (second, two) = ACCESS_WORDS
    return [idle(), Access(True, first, one), Access(True, second, two),
            Access(False, first, one), Access(False, second, two), Access(False, first, one)]


def supply_accesses(rng):
    accesses = [idle(), Access(True, 3, 0x5A), Access(False, 3, 0x5A)]
    for _ in range(8):
        address, word = rng.randrange(32), rng.randrange(256)
        accesses += [Access(True, address, word), Access(False, address, word)]
    return accesses


def edge_time(cycle):
    return START + cycle * PERIOD


def change_time(cycle):
    """When the inputs of a cycle are applied: at the hold limit of the edge before, or at the setup limit."""
    if cycle == 0:
        return 0.5
    return edge_time(cycle - 1) + HOLD if cycle % 2 == 0 else edge_time(cycle) - SETUP


def levels(access, rng):
    values = {"CE": int(access.enable), "WE": int(access.write)}
    address = access.address if access.enable else rng.randrange(32)
    values |= {f"A{n}": (address >> n) & 1 for n in range(ADDRESS_BITS)}
    # Reads carry random data on DIN to show that it is not taken.
    word = access.word if access.write else rng.randrange(256)
    values |= {f"DIN{n}": (word >> n) & 1 for n in range(BITS)}
    return values


def pwl(points):
    text, column = "", 0
    for time, level in points:
        item = f" {time:.3f}n {{{level}*vdd}}"
        if column + len(item) > 100:
            text += "\n+"
            column = 0
        text += item
        column += len(item)
    return text


def sources(accesses, rng, tail_cycles=2):
    """PWL sources for every input, as the lines of a deck."""
    waves = {pin: [(0.0, 0)] for pin in PIN_ORDER}
    stop = edge_time(len(accesses) + tail_cycles)
    for cycle, access in enumerate(accesses):
        moment = change_time(cycle)
        for pin, level in levels(access, rng).items():
            last = waves[pin][-1][1]
            if level != last:
                waves[pin] += [(moment, last), (moment + EDGE, level)]
    for cycle in range(len(accesses) + tail_cycles):
        rise = edge_time(cycle)
        waves["CLK"] += [(rise, 0), (rise + EDGE, 1), (rise + PERIOD / 2, 1), (rise + PERIOD / 2 + EDGE, 0)]
    lines = ["* INPUT SOURCES AND KIT BUFFERS"]
    for pin in PIN_ORDER:
        lines.append(f"V{pin} SRC_{pin} 0 PWL(" + pwl(waves[pin]) + ")")
        lines.append(f"Xbuf{pin} SRC_{pin} 0 0 VDD VDD {pin} sky130_fd_sc_hd__buf_2")
    return lines, stop


def macro(test="0 0 0 0 0", core=False):
    ports = " ".join(PIN_ORDER) + " " + " ".join(f"DOUT{n}" for n in reversed(range(BITS)))
    if core:
        return [f"Xdut {ports} {test} VDD_ARRAY VDD_DEC VDD_CTL VDD_SENSE VDD_WD VDD_STEP 0 peat_core"]
    return [f"Xdut {ports} {test} VDD 0 peat_macro"]


def capture_flops():
    lines = ["* DOUT LOADS"]
    for n in range(BITS):
        lines.append(f"Xcapture{n} CLK DOUT{n} 0 0 VDD VDD Q{n} sky130_fd_sc_hd__dfxtp_1")
    return lines


def error_count(accesses, name):
    """Control lines that compare every read word with what was written."""
    lines = ["meas tran supply_level avg v(VDD) from=1n to=3n", "let half = supply_level / 2", f"let {name} = 0"]
    for cycle, access in enumerate(accesses):
        if access.enable and not access.write:
            moment = edge_time(cycle + 1) + CAPTURE
            for n in range(BITS):
                expected = (access.word >> n) & 1
                lines.append(f"meas tran q_c{cycle}_b{n} find v(Q{n}) at={moment:.3f}n")
                lines.append(f"let {name} = {name} + ((q_c{cycle}_b{n} gt half) ne {expected})")
    return lines


def save(*nodes):
    """Only what the measures read is kept, which cuts a whole-macro run's memory several times."""
    return ["save " + " ".join(nodes)]


OUTPUTS = ["v(CLK)", "v(VDD)"] + [f"v(DOUT{n})" for n in range(BITS)] + [f"v(Q{n})" for n in range(BITS)]


def header(title, maker):
    return [f"* {title}", f"* Generated by scripts/gen_benches.py ({maker}); edit the script, not this deck.",
            ".include ../cells/peat_macro.spice", ".include ../cells/peat_core.spice",
            ".include ../cells/peat_array.spice", ".include ../cells/peat_bitcell.spice",
            ".include ../cells/peat_replica.spice", ".include ../cells/peat_stepgen.spice", ".include ../cells/peat_control.spice", ""]


def write(name, lines):
    (ROOT / "benches" / f"{name}.sp").write_text("\n".join(lines) + "\n.end\n")


def pattern():
    rng = random.Random(SEED)
    accesses = pattern_accesses()
    stimulus, stop = sources(accesses, rng)
    lines = header("PEAT pattern: checkerboard, inverse and walking-one words at 50 MHz", "pattern")
    lines += [f"VDD VDD 0 {POWER_UP}", *macro(), *capture_flops(), *stimulus, "",
              ".control", *save(*OUTPUTS), f"tran 0.05n {stop:.1f}n 0 0.5n uic", *error_count(accesses, "bit_errors"),
              'echo "bit_errors = $&bit_errors"', f'echo "pattern_cycles = {len(accesses)}"', ".endc"]
    write("pattern", lines)


def access():
    rng = random.Random(SEED + 1)
    accesses = access_accesses()
    stimulus, stop = sources(accesses, rng)
    lines = header("PEAT access: clock to data out on reads that flip every bit", "access")
    lines += [f"VDD VDD 0 {POWER_UP}", *macro(), *capture_flops(), *stimulus, "",
              ".control", *save(*OUTPUTS), f"tran 0.01n {stop:.1f}n 0 0.05n uic", *error_count(accesses, "read_errors"),
              "let t_access_ns = 0"]
    for cycle in (4, 5):
        edge = edge_time(cycle)
        lines.append(f"meas tran clock_c{cycle} when v(CLK)=$&half rise=1 from={edge - 1:.3f}n to={edge + 1:.3f}n")
        for n in range(BITS):
            name = f"dout_c{cycle}_b{n}"
            lines.append(f"meas tran {name} when v(DOUT{n})=$&half cross=1 from={edge:.3f}n to={edge + PERIOD / 2:.3f}n")
            lines.append(f"let t_access_ns = max(t_access_ns, ({name} - clock_c{cycle}) * 1e9)")
    lines += ['echo "t_access_ns = $&t_access_ns"', 'echo "read_errors = $&read_errors"', ".endc"]
    write("access", lines)


GROUPS = (("ARRAY", "array"), ("DEC", "decoder"), ("CTL", "control"), ("SENSE", "sense"),
          ("WD", "driver"), ("STEP", "step"))


# Whole-macro runs start from a supply ramp with uic: an operating point from scratch
# leaves the 256 latches metastable and costs gmin stepping.
POWER_UP = "PWL(0 0 1n {vdd})"


def group_sources():
    return [f"V{group} VDD_{group} 0 {POWER_UP}" for group, _ in GROUPS] + [f"VDD VDD 0 {POWER_UP}"]


def group_currents(prefix, start, stop):
    lines = [f"let {prefix}_ua = 0"]
    for group, name in GROUPS:
        lines.append(f"meas tran i_{name} avg i(V{group}) from={start:.3f}n to={stop:.3f}n")
        lines.append(f"let {prefix}_{name}_ua = -i_{name} * 1e6")
        lines.append(f"let {prefix}_ua = {prefix}_ua + {prefix}_{name}_ua")
        lines.append(f'echo "{prefix}_{name}_ua = $&{prefix}_{name}_ua"')
    lines.append(f'echo "{prefix}_ua = $&{prefix}_ua"')
    return lines


def supply():
    rng = random.Random(SEED + 2)
    accesses = supply_accesses(rng)
    stimulus, stop = sources(accesses, rng, tail_cycles=1)
    start = edge_time(3)
    lines = header("PEAT supply: alternating write and read at 50 MHz, current of each block group", "supply")
    lines += [*group_sources(), *macro(core=True), *capture_flops(), *stimulus, "",
              ".control", *save("v(VDD)", *(f"i(V{group})" for group, _ in GROUPS)), f"tran 0.05n {stop:.1f}n 0 0.5n uic",
              *group_currents("idd", start, start + 16 * PERIOD),
              ".endc"]
    write("supply", lines)


def standby():
    rng = random.Random(SEED + 3)
    accesses = [idle(), Access(True, 5, 0xA5), Access(False, 5, 0xA5), idle()]
    stimulus, _ = sources(accesses, rng, tail_cycles=0)
    settle = edge_time(len(accesses)) + 200.0
    lines = header("PEAT standby: leakage with the clock stopped", "standby")
    lines += [*group_sources(), *macro(core=True), *capture_flops(), *stimulus, "",
              ".control", *save("v(VDD)", *(f"i(V{group})" for group, _ in GROUPS)), f"tran 0.1n {settle + 100:.1f}n 0 1n uic",
              *group_currents("leak", settle, settle + 100),
              ".endc"]
    write("standby", lines)


# SCREEN, us
TEST_PERIOD = 4.0
SETTLE_WINDOW = 8.0
TEST_PINS = ("TPG", "TPU", "TCODE2", "TCODE1", "TCODE0")


def screen_accesses():
    return [Access(True, 6, 0x00), Access(True, 25, 0xFF), Access(False, 6, 0x00), Access(False, 25, 0xFF),
            Access(True, 6, 0xFF), Access(True, 25, 0x00), Access(False, 6, 0xFF), Access(False, 25, 0x00), idle()]


def screen():
    """Both test modes in one run: settle after the mode pin rises, then clock slowly."""
    accesses = screen_accesses()
    cycles = len(accesses)
    mode_us = SETTLE_WINDOW + cycles * TEST_PERIOD + 1.0
    rng = random.Random(SEED + 4)
    waves = {pin: [(0.0, "0")] for pin in PIN_ORDER + list(TEST_PINS)}

    def step(pin, moment_us, level):
        last = waves[pin][-1][1]
        if level != last:
            waves[pin] += [(moment_us * 1e3, last), (moment_us * 1e3 + EDGE, level)]

    reads = []
    for mode, (pin, code) in enumerate((("TPG", "k_pg"), ("TPU", "k_pu"))):
        begin = 0.5 + mode * mode_us
        step(pin, begin, "1")
        for bit, weight in zip(("TCODE2", "TCODE1", "TCODE0"), (4, 2, 1)):
            step(bit, begin, f"(floor({code}/{weight})-2*floor({code}/{2 * weight}))")
        for cycle, access in enumerate(accesses):
            edge = begin + SETTLE_WINDOW + cycle * TEST_PERIOD
            for name, level in levels(access, rng).items():
                step(name, edge - TEST_PERIOD / 2, str(level))
            step("CLK", edge, "1")
            step("CLK", edge + TEST_PERIOD / 2, "0")
            if not access.write:
                reads.append((edge + TEST_PERIOD, access))
        step(pin, begin + mode_us - 0.5, "0")
    stop_us = 2 * mode_us + 0.5
    lines = header("PEAT screen: both test modes at the fixed codes and the test clock", "screen")
    lines.insert(2, ".include screen_codes.sp")
    lines += [f"VDD VDD 0 {POWER_UP}", *macro(" ".join(TEST_PINS)), *capture_flops(), "* INPUT SOURCES AND KIT BUFFERS"]
    for pin in PIN_ORDER + list(TEST_PINS):
        points = " ".join(f"{time:.3f}n {{{level}*vdd}}" for time, level in waves[pin])
        lines.append(f"V{pin} SRC_{pin} 0 PWL({points})")
        lines.append(f"Xbuf{pin} SRC_{pin} 0 0 VDD VDD {pin} sky130_fd_sc_hd__buf_2")
    lines += ["", ".control", *save(*OUTPUTS, "v(xdut.xcore.VWL)", "v(xdut.xcore.VBLL)"), f"tran 10n {stop_us * 1e3:.0f}n 0 10n uic"]
    lines += ["meas tran supply_level avg v(VDD) from=0.1u to=0.4u", "let half = supply_level / 2", "let screen_errors = 0"]
    for index, (moment, access) in enumerate(reads):
        for n in range(BITS):
            name = f"q_r{index}_b{n}"
            lines.append(f"meas tran {name} find v(Q{n}) at={moment + 0.5:.3f}u")
            lines.append(f"let screen_errors = screen_errors + (({name} gt half) ne {(access.word >> n) & 1})")
    lines.append("let rail_error_mv = 0")
    lines.append("let settle_us = 0")
    for mode, (rail, name) in enumerate((("xdut.xcore.VWL", "pg"), ("xdut.xcore.VBLL", "pu"))):
        begin = 0.5 + mode * mode_us
        quiet = begin + SETTLE_WINDOW - 0.2
        lines.append(f"meas tran settled_{name} find v({rail}) at={quiet:.3f}u")
        lines.append(f"let upper_{name} = settled_{name} + 2m")
        lines.append(f"let lower_{name} = settled_{name} - 2m")
        # The rail is settled once it enters the 2 mV band for the last time before clocking.
        lines.append(f"meas tran enter_{name} when v({rail})=$&lower_{name} cross=last from={begin:.3f}u to={quiet:.3f}u")
        lines.append(f"meas tran enter_high_{name} when v({rail})=$&upper_{name} cross=last from={begin:.3f}u to={quiet:.3f}u")
        lines.append(f"let settle_{name}_us = (max(enter_{name}, enter_high_{name}) - {begin:.3f}u) * 1e6")
        lines.append(f'echo "settle_{name}_us = $&settle_{name}_us"')
        lines.append(f"let settle_us = max(settle_us, settle_{name}_us)")
        for cycle in range(cycles):
            late = begin + SETTLE_WINDOW + cycle * TEST_PERIOD + TEST_PERIOD / 2 - 0.05
            lines.append(f"meas tran rail_{name}_c{cycle} find v({rail}) at={late:.3f}u")
            lines.append(f"let rail_error_mv = max(rail_error_mv, abs(rail_{name}_c{cycle} - settled_{name}) * 1e3)")
    lines += ['echo "settle_us = $&settle_us"', 'echo "rail_error_mv = $&rail_error_mv"',
              'echo "screen_errors = $&screen_errors"', ".endc"]
    write("screen", lines)


# TRACKING
MEASURED_ROW = 5
MEASURED_CELL = "xarray.xcell_5_0"      # row 5, column 0: bit 0 with A0 low
STORAGE_NODE = MEASURED_CELL + ".q"     # the node on BL0, high before the write
RAMP_START = 50.0       # ns, after the rails settle
RAMP_END = 1850.0       # 1 mV/ns, slow against the cell's own response
STATIC = ["TPG", "TPU", "TCODE2", "TCODE1", "TCODE0", "WLEN", "RA4", "RA3", "RA2", "RA1",
          "PCB", "WDEN", "WR0", "WR1", "RDB0", "RDB1"] + [f"D{n}" for n in range(BITS)]


def set_pins(**levels):
    return [f"alter V{pin} dc = {'$vsup' if level else '0'}" for pin, level in levels.items()]


def keep(name, expression):
    """A result that later analyses can read: each analysis opens a new plot, so vectors are lost."""
    return [f"let result = {expression}", f"set {name} = $&result"]


def set_code(code):
    """Control lines that put a code (a number or a kept variable) on the TCODE pins."""
    lines = []
    for bit, weight in (("TCODE2", 4), ("TCODE1", 2), ("TCODE0", 1)):
        lines.append(f"let level = $vsup * (floor({code} / {weight}) - 2 * floor({code} / {2 * weight}))")
        lines.append(f"alter V{bit} dc = $&level")
    return lines


def margin_sweep(name):
    """BL0 ramped down from VDD with the cell holding a 1: the level at which it flips.

    The sweep is a slow transient ramp, because a DC operating point of the whole
    array leaves its latches at their metastable point and every step then needs
    gmin stepping."""
    return [f"tran 1n {RAMP_END:.0f}n",
            f"meas tran {name}_v find v(SWEEP) when v({STORAGE_NODE})=$half fall=1",
            *keep(name, f"{name}_v * 1e3"), f'echo "{name}_mv = ${name}"']


def state_ic():
    """A checkerboard in every cell but the measured one, which holds a 1."""
    lines = []
    for row in range(16):
        values = []
        for column in range(2 * BITS):
            high = 1 if (row, column) == (MEASURED_ROW, 0) else (row + column) % 2
            cell = f"xarray.xcell_{row}_{column}"
            values.append(f"v({cell}.q)={{{high}*vdd}} v({cell}.qb)={{{1 - high}*vdd}}")
        lines.append(".ic " + " ".join(values[:8]))
        lines.append(".ic " + " ".join(values[8:]))
    return lines


def tracking(all_codes):
    """DC margins at -40 C and 25 C on the array, decoder, step generator and write path."""
    title = "PEAT codes: margins at every code" if all_codes else "PEAT tracking: test margins at 25 C against the normal margin at -40 C"
    lines = [f"* {title}", f"* Generated by scripts/gen_benches.py ({'codes' if all_codes else 'tracking'}); edit the script, not this deck.",
             ".include ../cells/peat_array.spice", ".include ../cells/peat_bitcell.spice",
             ".include ../cells/peat_replica.spice", ".include ../cells/peat_stepgen.spice"]
    if not all_codes:
        lines += [".include screen_codes.sp", ".csparam kpg = {k_pg}", ".csparam kpu = {k_pu}"]
    lines += ["", "VDD VDD 0 {vdd}", "", "* STATIC CONTROLS THROUGH KIT BUFFERS"]
    for pin in STATIC:
        lines += [f"V{pin} SRC_{pin} 0 dc 0", f"Xbuf{pin} SRC_{pin} 0 0 VDD VDD {pin} sky130_fd_sc_hd__buf_2"]
    words = " ".join(f"WL{r}" for r in range(16))
    lines += ["", "* WRITE PATH",
              "Xstepgen TPG TPU TCODE2 TCODE1 TCODE0 VWL VBLL VDD 0 peat_stepgen",
              f"Xdecoder RA4 RA3 RA2 RA1 WLEN {words} VWL VDD 0 peat_decoder",
              "Xarray " + " ".join(f"BL{c} BLB{c}" for c in range(2 * BITS)) + f" {words} PCB 0 RBL VDD 0 peat_array"]
    for b in range(BITS):
        lines += [f"Xmux{b} BL{2 * b} BLB{2 * b} BL{2 * b + 1} BLB{2 * b + 1} SL{b} SLB{b} W{b} WB{b} RDB0 RDB1 WR0 WR1 VDD 0 peat_colmux",
                  f"Xdriver{b} D{b} WDEN W{b} WB{b} VBLL VDD 0 peat_write_driver"]
    lines += ["", "* MARGIN SWEEP AND FLIP-POINT HOLD",
              "* The hold source keeps the measured cell at its flip point while V_low is taken, so",
              "* the bitline carries the current of a cell that is still deciding, as at code 0.",
              f"VSWEEP SWEEP 0 PWL(0 {{vdd}} {RAMP_START:.0f}n {{vdd}} {RAMP_END:.0f}n 0)", "RSWEEP SWEEP BL0 1",
              "VHOLD HOLD 0 dc 0", f"RHOLD HOLD {STORAGE_NODE} 1G",
              *state_ic(), "", ".control", *save("v(VDD)", "v(SWEEP)", f"v({STORAGE_NODE})", "v(VWL)", "v(BL0)", "v(VBLL)"), "op", *keep("vsup", "v(VDD)"), *keep("half", "v(VDD) / 2")]
    if not all_codes:
        lines += [*keep("kpg", "kpg"), *keep("kpu", "kpu")]
    row = {f"RA{n}": (MEASURED_ROW >> (n - 1)) & 1 for n in range(1, 5)}
    lines += set_pins(WLEN=1, RDB0=1, RDB1=1, **row)

    # normal margin, both temperatures
    lines += ["option temp=-40", *margin_sweep("wm_n_m40"), "option temp=25", *margin_sweep("wm_n_25")]
    lines += ["let flip_at = $wm_n_25 * 1e-3 + 0.002",
              f"meas tran flip_q find v({STORAGE_NODE}) when v(SWEEP)=$&flip_at", *keep("flip_q", "flip_q")]

    # pass-gate test
    lines += set_pins(TPG=1)
    codes = range(1, 8) if all_codes else ["$kpg"]
    for code in codes:
        tag = f"k{code}" if all_codes else "k"
        lines += set_code(code) + margin_sweep(f"wm_pg_{tag}")
        lines += [f"meas tran vwl_{tag}_v find v(VWL) at={RAMP_START - 10:.0f}n", *keep(f"vwl_{tag}", f"vwl_{tag}_v * 1e3"),
                  f'echo "vwl_{tag}_mv = $vwl_{tag}"']
    lines += set_pins(TPG=0)

    # pull-up test levels, first with the measured cell flipped as the old plan took them
    lines += ["alter RSWEEP resistance = 1G"]
    lines += set_pins(PCB=1, WDEN=1, WR0=1, TPU=1)
    if not all_codes:
        for code in (0, "$kpu"):
            tag = "k0" if code == 0 else "k"
            lines += set_code(code) + ["op", *keep(f"vlow_flipped_{tag}", "v(BL0) * 1e3"),
                                       f'echo "vlow_flipped_{tag}_mv = $vlow_flipped_{tag}"']
    lines += ["alter RHOLD resistance = 1", "alter VHOLD dc = $flip_q"]
    for code in ([0] + list(range(1, 8))) if all_codes else [0, "$kpu"]:
        tag = f"k{code}" if all_codes or code == 0 else "k"
        lines += set_code(code) + ["op", *keep(f"vlow_{tag}", "v(BL0) * 1e3"), *keep(f"vbll_{tag}", "v(VBLL) * 1e3"),
                                   f'echo "vlow_{tag}_mv = $vlow_{tag}"', f'echo "vbll_{tag}_mv = $vbll_{tag}"']
    if not all_codes:
        lines += [*keep("wm_pu_k", "$wm_n_25 - ($vlow_k - $vlow_k0)"),
                  *keep("wm_pu_flipped", "$wm_n_25 - ($vlow_flipped_k - $vlow_flipped_k0)"),
                  *keep("cold_loss", "$wm_n_25 - $wm_n_m40"),
                  *keep("track_pg", "abs($wm_pg_k - $wm_n_m40)"),
                  *keep("track_pu", "abs($wm_pu_k - $wm_n_m40)"),
                  'echo "wm_pu_k_mv = $wm_pu_k"', 'echo "wm_pu_flipped_mv = $wm_pu_flipped"',
                  'echo "cold_loss_mv = $cold_loss"', 'echo "k_pg = $kpg"', 'echo "k_pu = $kpu"',
                  'echo "track_pg_mv = $track_pg"', 'echo "track_pu_mv = $track_pu"']
    lines += [".endc"]
    write("codes" if all_codes else "tracking", lines)


if __name__ == "__main__":
    tracking(False)
    tracking(True)
    screen()
    pattern()
    access()
    supply()
    standby()
