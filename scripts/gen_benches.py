#!/usr/bin/env python3
"""Write the whole-macro testbenches (pattern, access, supply, standby, screen) from one stimulus model."""

import random
from dataclasses import dataclass
from pathlib import Path

import gen_array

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
    checked: bool = True


def idle():
    return Access(False, 0, enable=False)


def checkerboard_word(address, invert):
    row, column = address >> 1, address & 1
    ones = (row + column) % 2 == 1
    return 0xFF if ones != invert else 0x00


def checkerboard_reads(invert):
    """Every address once, alternating between the 0x00 and the 0xFF words."""
    groups = {False: [], True: []}
    for address in range(32):
        groups[checkerboard_word(address, False) == 0xFF].append(address)
    order = [a for pair in zip(groups[not invert], groups[invert]) for a in pair]
    return [Access(False, a, checkerboard_word(a, invert)) for a in order]


def walk_partner(address):
    """An address outside the walk that holds the inverse word, as far away in address bits as the walk allows."""
    partner = address ^ 0b11111
    return {0: 0b01110, 31: 0b10001}.get(address, partner)


def pattern_accesses():
    """Checkerboard, inverse and walking-one words, ordered so that no checked read repeats the read before it.

    DOUT holds the last read, so a read that never fires would pass if it
    expected the same word as the one before. Every checked read therefore
    expects the complement of the word read before it, in every bit, and an
    unchecked read of a known word is put in front where no such order exists."""
    accesses = [idle(), idle()]
    for invert in (False, True):
        accesses += [Access(True, a, checkerboard_word(a, invert)) for a in range(32)]
        reads = checkerboard_reads(invert)
        if invert:
            accesses += reads
        else:
            accesses += [Access(False, reads[1].address, reads[1].word, checked=False)] + reads
    words = [1 << j for j in range(len(WALK_ADDRESSES))]
    accesses += [Access(True, a, w) for a, w in zip(WALK_ADDRESSES, words)]
    accesses += [Access(True, walk_partner(a), w ^ 0xFF) for a, w in zip(WALK_ADDRESSES, words)]
    for a, w in zip(WALK_ADDRESSES, words):
        accesses += [Access(False, walk_partner(a), w ^ 0xFF, checked=False), Access(False, a, w),
                     Access(False, walk_partner(a), w ^ 0xFF)]
    return accesses


# Unique words whose neighbouring bits differ, at addresses that differ in every bit.
ACCESS_WORDS = ((0b10110, 0x35), (0b01001, 0xCA))


def access_accesses():
    """Two writes, then three reads. The second and third read each flip every bit of
    DOUT. The first write takes the first edge, 3 ns after the supply ramp."""
    (first, one), (second, two) = ACCESS_WORDS
    return [Access(True, first, one), Access(True, second, two),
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


def schedule(accesses, rng):
    """When each cycle's inputs change, and to what."""
    return [(change_time(cycle), levels(access, rng)) for cycle, access in enumerate(accesses)]


def sources(accesses, rng, tail_cycles=2, deselect=False, plan=None):
    """PWL sources for every input, as the lines of a deck.

    With deselect, CE falls for the tail cycles and the other pins hold, so
    the edge that captures the last read starts no access of its own. A plan
    from schedule() may be given in place of the accesses' own timing."""
    plan = plan or schedule(accesses, rng)
    waves = {pin: [(0.0, 0)] for pin in PIN_ORDER}
    stop = edge_time(len(plan) + tail_cycles)
    for moment, values in plan:
        for pin, level in values.items():
            last = waves[pin][-1][1]
            if level != last:
                waves[pin] += [(moment, last), (moment + EDGE, level)]
    if deselect and waves["CE"][-1][1] == 1:
        moment = change_time(len(plan))
        waves["CE"] += [(moment, 1), (moment + EDGE, 0)]
    for cycle in range(len(plan) + tail_cycles):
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
        if access.enable and not access.write and access.checked:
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


def last_capture(accesses):
    """The run ends just after the DOUT flops have taken the last read."""
    return edge_time(len(accesses)) + CAPTURE + 1.0


# Step control, chosen on the access and pattern benches: bypass skips the idle
# cells, and the tighter trtol keeps the access figure while TMAX is relaxed.
PATTERN_OPTIONS = ".option bypass=1"
ACCESS_OPTIONS = ".option bypass=1 trtol=1"


def pattern():
    rng = random.Random(SEED)
    accesses = pattern_accesses()
    stimulus, _ = sources(accesses, rng, tail_cycles=1)
    stop = last_capture(accesses)
    lines = header("PEAT pattern: checkerboard, inverse and walking-one words at 50 MHz", "pattern")
    lines += [f"VDD VDD 0 {POWER_UP}", *macro(), *capture_flops(), *stimulus, "", PATTERN_OPTIONS, "",
              ".control", *save(*OUTPUTS), f"tran 0.05n {stop:.1f}n 0 2n uic", *error_count(accesses, "bit_errors"),
              'echo "bit_errors = $&bit_errors"', f'echo "pattern_cycles = {len(accesses)}"', ".endc"]
    write("pattern", lines)


def access():
    rng = random.Random(SEED + 1)
    accesses = access_accesses()
    stimulus, _ = sources(accesses, rng, tail_cycles=1, deselect=True)
    stop = last_capture(accesses)
    lines = header("PEAT access: clock to data out on reads that flip every bit", "access")
    lines += [f"VDD VDD 0 {POWER_UP}", *macro(), *capture_flops(), *stimulus, "", ACCESS_OPTIONS, "",
              ".control", *save(*OUTPUTS, *SENSE_NODES), f"tran 0.01n {stop:.1f}n 0 0.5n uic",
              *error_count(accesses, "read_errors"), "let t_access_ns = 0"]
    for cycle in (3, 4):
        edge = edge_time(cycle)
        lines.append(f"meas tran clock_c{cycle} when v(CLK)=$&half rise=1 from={edge - 1:.3f}n to={edge + 1:.3f}n")
        for n in range(BITS):
            name = f"dout_c{cycle}_b{n}"
            lines.append(f"meas tran {name} when v(DOUT{n})=$&half cross=1 from={edge:.3f}n to={edge + PERIOD / 2:.3f}n")
            lines.append(f"let t_access_ns = max(t_access_ns, ({name} - clock_c{cycle}) * 1e9)")
    lines += split_at_sense(accesses)
    lines += ['echo "t_access_ns = $&t_access_ns"', 'echo "read_errors = $&read_errors"',
              'echo "split_mv = $&split_mv"', ".endc"]
    write("access", lines)


SENSE_NODES = ["v(xdut.xcore.sae)"] + [f"v(xdut.xcore.{side}{n})" for n in range(BITS) for side in ("sl", "slb")]


def split_at_sense(accesses):
    """Smallest sense-node split over every bit of every read, taken as SAE passes a tenth of VDD.

    The read switches are open by then, so this is the split that the latch
    resolves. A read whose SAE never rises leaves the figure at 0."""
    lines = ["let tenth = supply_level / 10", "let split_mv = 10000", "let fired = 0"]
    for cycle, access in enumerate(accesses):
        if not (access.enable and not access.write):
            continue
        edge = edge_time(cycle)
        lines.append(f"let sense_c{cycle} = 0")
        lines.append(f"meas tran sense_c{cycle} when v(xdut.xcore.sae)=$&tenth rise=1 from={edge:.3f}n to={edge + PERIOD / 2:.3f}n")
        lines.append(f"let fired = fired + (sense_c{cycle} gt 0)")
        for n in range(BITS):
            lines.append(f"meas tran sl_c{cycle}_b{n} find v(xdut.xcore.sl{n}) at=$&sense_c{cycle}")
            lines.append(f"meas tran slb_c{cycle}_b{n} find v(xdut.xcore.slb{n}) at=$&sense_c{cycle}")
            lines.append(f"let split_mv = min(split_mv, abs(sl_c{cycle}_b{n} - slb_c{cycle}_b{n}) * 1000)")
    reads = sum(1 for a in accesses if a.enable and not a.write)
    lines.append(f"if split_mv > 5000 | fired < {reads}")
    lines += ["  let split_mv = 0", "end"]
    return lines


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
    """The same words twice in one run, first with each write's inputs at the setup
    limit, then, after one repeat of the last read, with every input changing just
    after the edge before, as flip-flops on CLK drive them. The row takes the larger
    current of the two."""
    rng = random.Random(SEED + 2)
    accesses = supply_accesses(rng)
    setup_plan = schedule(accesses, rng)
    repeat = [(change_time(len(setup_plan)), setup_plan[-1][1])]
    held = len(setup_plan) + 1
    flop_plan = [(edge_time(held + cycle - 1) + HOLD, values) for cycle, (_, values) in enumerate(setup_plan)]
    stimulus, stop = sources(accesses, rng, tail_cycles=1, plan=setup_plan + repeat + flop_plan)
    lines = header("PEAT supply: alternating write and read at 50 MHz, current of each block group", "supply")
    lines += [*group_sources(), *macro(core=True), *capture_flops(), *stimulus, "",
              ".control", *save("v(VDD)", *(f"i(V{group})" for group, _ in GROUPS)), f"tran 0.05n {stop:.1f}n 0 0.5n uic"]
    for prefix, first in (("idd_setup", 0), ("idd_flop", held)):
        start = edge_time(first + 3)
        lines += group_currents(prefix, start, start + 16 * PERIOD)
    lines += ["let idd_ua = max(idd_setup_ua, idd_flop_ua)", 'echo "idd_ua = $&idd_ua"', ".endc"]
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
# Test clock period. The wordline stays up for the high phase, and the rail is back
# within 0.15 mV of its level 50 ns before the wordline falls at 2 us, as it was at
# 4 us (screen bench, tt), so the shorter test clock is taken.
TEST_PERIOD = 2.0
SETTLE_WINDOW = 6.0
TEST_PINS = ("TPG", "TPU", "TCODE2", "TCODE1", "TCODE0")
NOMINAL_WORDS = ((6, 0x00, 0xFF), (25, 0xFF, 0x00))

# Weak cells exist in this bench only. The source in series with the gate of the
# pass gate on BL gives a normal write margin of 17.3 mV at 25 C and tt, against 37.5 mV
# steps at code 2, and -14.6 mV with the pass-gate test on. The other side is nominal, so
# writing a 1 always works and sets a known state before the weak 0 is written.
# A normal-mode wordline pulse (about 2 ns) is far too short for a cell this close to
# its flip point, so the weak cells are first written with TPG high at code 0, where
# the wordline is held for the clock's high phase and the rails are those of normal mode.
# The shift is lifted for read cycles. With it the cell reads a 0 at 5.4 uA instead of
# 152 uA, and SAE, timed by the replica for nominal cells, finds about 13 mV on the sense
# nodes, which the latch does not resolve reliably. The screen is for cells that read
# well and write poorly, so the weak cells are weak in writes only.
WEAK_SHIFT = 1.02       # V
SHIFT_EDGE = 0.05       # us, ramp of the shift, in the clock's low phase
WEAK_CELLS = {"pg": (12, 3, 0xAA, 0x55), "pu": (19, 5, 0x75, 0x8A)}

# Good cells pay for the harsher codes. Each must write at -40 C and in its own test
# mode, and a screen that rejects it counts as a screen error. A real write sees the
# write path's drop at code 0 (7.5 to 7.8 mV for these cells), so each shift is set to
# leave about 5 mV between the cell's bitline level in its test and its flip level. At
# 0.978 V the pass-gate cell had 2.0 mV and wrote, and at 0.973 V the pull-up cell had
# 1.5 mV and did not (tracking bench with the marginal cell's shift changed, by hand,
# tt); both margins move about 0.8 mV a mV of shift. At k_PG = 4 the pass-gate cell at
# 0.974 V no longer wrote in its test (screen bench, tt), so its shift was lowered by the
# 16 mV that one code step costs, over that slope, to 0.954 V, without a tracking run.
GOOD_SHIFTS = {"pg": 0.954, "pu": 0.968}        # V
GOOD_CELLS = {"pg": (17, 2, 0x3C, 0xC3), "pu": (10, 3, 0x4B, 0xB4)}

# The weak bitline-contact cell has a resistor between BL and its pass gate that puts its
# normal margin at -40 C 10 to 20 mV below zero at tt (tracking bench, bitline contact at
# this resistance). It writes in normal mode at 25 C, and both test modes together must
# reject it: screen_errors counts it only if it writes in both. Such a cell also draws
# little read current, so a bench switch closes across the resistor on read cycles, when
# the weak cells' shift is lifted, and the bench judges its writes alone.
CONTACT_CELL = (28, 6, 0x4E, 0xB1)
CONTACT_RESISTANCE = "263k"     # Ohm, no temperature coefficient


def shifted_cell(name, level, shift_wave):
    """A bitcell whose pass gate on BL has its threshold raised by level, except while the wave is 0."""
    points = " ".join(f"{time * 1e3:.0f}n {level * on:.3f}" for time, on in shift_wave)
    return [f".subckt {name} BL BLB WL VDD VSS",
            "XTRUE QB Q BL GATE VDD VSS peat_halfcell",
            f"VSHIFT WL GATE PWL({points})",
            "XCOMP Q QB BLB WL VDD VSS peat_halfcell",
            f".ends {name}"]


def contact_cell(shift_wave):
    """A bitcell with a resistive contact between BL and its pass gate, bypassed while the wave is 0."""
    points = " ".join(f"{time * 1e3:.0f}n {1 - on}" for time, on in shift_wave)
    return [".subckt contact_cell BL BLB WL VDD VSS",
            "XTRUE QB Q CONTACT WL VDD VSS peat_halfcell",
            f"RCONTACT BL CONTACT {CONTACT_RESISTANCE} tc1=0 tc2=0",
            "SBYPASS BL CONTACT READ 0 bypass",
            f"VREAD READ 0 PWL({points})",
            "XCOMP Q QB BLB WL VDD VSS peat_halfcell",
            ".model bypass sw vt=0.5 vh=0.1 ron=1 roff=1e12",
            ".ends contact_cell"]


def shifted_cells():
    """Every cell type of the screen array, with its name and place."""
    cells = [("weak_cell", WEAK_SHIFT, address, bit) for address, bit, _, _ in WEAK_CELLS.values()]
    cells += [(f"good_{mode}_cell", GOOD_SHIFTS[mode], address, bit) for mode, (address, bit, _, _) in GOOD_CELLS.items()]
    cells.append(("contact_cell", None, CONTACT_CELL[0], CONTACT_CELL[1]))
    return cells


# The drawn array replaces any subcircuit named peat_array in a deck, so the bench
# renames its own array, and the core and macro above it, to keep the weak cells.
# Its wires are the extracted ones at tt (array configuration, bitline and wordline).
SCREEN_WIRES = {"BL": 10.8e-15, "BLB": 10.8e-15, "WL": 21.1e-15}
SCREEN_REPLICA_WIRES = {"RBL": 10.8e-15, "RWL": 7.9e-15}


def screen_array():
    """The macro's array with the weak and good cells in place of four of its cells."""
    text = gen_array.netlist().replace("peat_array", "screen_array")
    for name, _, address, bit in shifted_cells():
        row, column = address >> 1, 2 * bit + (address & 1)
        cell = f"XCELL_{row}_{column} BL{column} BLB{column} WL{row} VDD VSS "
        assert cell + "peat_bitcell" in text
        text = text.replace(cell + "peat_bitcell", cell + name)
    lines = text.splitlines()
    end = max(n for n, line in enumerate(lines) if line.startswith(".ends"))
    wires = ["* WIRES"]
    for name, farads in SCREEN_WIRES.items():
        wires += [f"C{name}{n} {name}{n} VSS {farads * 1e15:.1f}f" for n in range(16)]
    wires += [f"C{name} {name} VSS {farads * 1e15:.1f}f" for name, farads in SCREEN_REPLICA_WIRES.items()]
    return lines[:end] + wires + lines[end:]


def screen_body():
    """peat_core and peat_macro with the screen's own array in them."""
    core = (ROOT / "cells" / "peat_core.spice").read_text()
    body = (ROOT / "cells" / "peat_macro.spice").read_text()
    core = core.replace("peat_array", "screen_array").replace("peat_core", "screen_core")
    body = body.replace("peat_core", "screen_core").replace("peat_macro", "screen_macro")
    return core.splitlines() + body.splitlines()


@dataclass
class Check:
    moment: float       # us
    expected: int
    weak_bit: int = -1  # bit of a weak cell whose write is expected to fail
    written: int = 0
    good_bit: int = -1  # bit of a good cell whose test-mode 0 must be written
    contact_bit: int = -1   # bit of the weak contact cell, judged over both modes
    mode: str = ""


def reference_accesses():
    """Each weak and good cell takes a 1 and then the weak 0 at code 0."""
    cells = list(WEAK_CELLS.values()) + list(GOOD_CELLS.values()) + [CONTACT_CELL]
    accesses = [Access(True, address, one) for address, _, one, _ in cells]
    accesses += [Access(True, address, zero) for address, _, _, zero in cells]
    accesses += [Access(False, address, zero) for address, _, _, zero in cells]
    return accesses + [idle()]


def test_accesses(mode):
    """Nominal words both ways, the weak cell of the mode with a 1 that holds and a 0 that
    fails, and the good cell of the mode, whose 0 must be written.

    The good cell's read follows the weak cell's, whose word has a 1 in the good bit,
    so a read that never fires leaves that bit wrong."""
    address, bit, one, zero = WEAK_CELLS[mode]
    good, _, good_one, good_zero = GOOD_CELLS[mode]
    contact, contact_bit, contact_one, contact_zero = CONTACT_CELL
    (first, first_a, first_b), (second, second_a, second_b) = NOMINAL_WORDS
    accesses = [Access(True, first, first_a), Access(True, second, second_a), Access(True, address, one),
                Access(True, good, good_one), Access(True, contact, contact_one),
                Access(False, first, first_a), Access(False, second, second_a),
                Access(True, first, first_b), Access(True, second, second_b), Access(True, address, zero),
                Access(True, good, good_zero), Access(True, contact, contact_zero),
                Access(False, second, second_b), Access(False, first, first_b),
                Access(False, address, zero | (1 << bit)), Access(False, good, good_zero),
                Access(False, contact, contact_zero | (1 << contact_bit)), idle()]
    return accesses, (address, bit, zero)


def screen():
    """The weak and good cells at code 0, then both test modes at the fixed codes, all at the test clock."""
    rng = random.Random(SEED + 4)
    waves = {pin: [(0.0, "0")] for pin in PIN_ORDER + list(TEST_PINS)}

    def step(pin, moment_us, level):
        last = waves[pin][-1][1]
        if level != last:
            waves[pin] += [(moment_us * 1e3, last), (moment_us * 1e3 + EDGE, level)]

    checks = []
    shift_wave = [(0.0, 1)]

    def clock(accesses, first_edge, weak=None, good=None, mode=""):
        for cycle, access in enumerate(accesses):
            edge = first_edge + cycle * TEST_PERIOD
            for name, level in levels(access, rng).items():
                step(name, edge - TEST_PERIOD / 2, str(level))
            shift = 0 if access.enable and not access.write else 1
            if shift != shift_wave[-1][1]:
                moment = edge - TEST_PERIOD / 4
                shift_wave.extend([(moment, shift_wave[-1][1]), (moment + SHIFT_EDGE, shift)])
            step("CLK", edge, "1")
            step("CLK", edge + TEST_PERIOD / 2, "0")
            if access.enable and not access.write:
                check = Check(edge + TEST_PERIOD, access.word)
                if weak and access.address == weak[0]:
                    check.weak_bit, check.written = weak[1], (weak[2] >> weak[1]) & 1
                if good and access.address == good[0]:
                    check.good_bit = good[1]
                if mode and access.address == CONTACT_CELL[0]:
                    check.contact_bit, check.mode = CONTACT_CELL[1], mode
                checks.append(check)
        return first_edge + len(accesses) * TEST_PERIOD

    begin = 0.5
    step("TPG", begin, "1")
    end = clock(reference_accesses(), begin + TEST_PERIOD) + 0.5
    step("TPG", end, "0")
    end += 0.5
    entries = []
    for pin, code, mode in (("TPG", "k_pg", "pg"), ("TPU", "k_pu", "pu")):
        begin = end
        step(pin, begin, "1")
        for bit, weight in zip(("TCODE2", "TCODE1", "TCODE0"), (4, 2, 1)):
            step(bit, begin, f"(floor({code}/{weight})-2*floor({code}/{2 * weight}))")
        accesses, weak = test_accesses(mode)
        first_edge = begin + SETTLE_WINDOW
        entries.append((mode, begin, first_edge, len(accesses)))
        end = clock(accesses, first_edge, weak, GOOD_CELLS[mode], mode) + 0.5
        step(pin, end, "0")
        for bit in ("TCODE2", "TCODE1", "TCODE0"):
            step(bit, end, "0")
        end += 0.5
    stop_us = end

    lines = header("PEAT screen: weak cells at code 0, then both test modes at the fixed codes and the test clock",
                   "screen")
    for name in ("peat_array", "peat_core", "peat_macro"):
        lines.remove(f".include ../cells/{name}.spice")
    lines.insert(2, ".include screen_codes.sp")
    lines += ["* ARRAY WITH WEAK AND GOOD CELLS"]
    for name, level in [("weak_cell", WEAK_SHIFT)] + [(f"good_{mode}_cell", GOOD_SHIFTS[mode]) for mode in GOOD_CELLS]:
        lines += shifted_cell(name, level, shift_wave)
    lines += contact_cell(shift_wave)
    lines += [*screen_array(), "", *screen_body(), ""]
    dut = [line.replace("peat_macro", "screen_macro") for line in macro(" ".join(TEST_PINS))]
    lines += [f"VDD VDD 0 {POWER_UP}", *dut, *capture_flops(), "* INPUT SOURCES AND KIT BUFFERS"]
    for pin in PIN_ORDER + list(TEST_PINS):
        points = " ".join(f"{time:.3f}n {{{level}*vdd}}" for time, level in waves[pin])
        lines.append(f"V{pin} SRC_{pin} 0 PWL({points})")
        lines.append(f"Xbuf{pin} SRC_{pin} 0 0 VDD VDD {pin} sky130_fd_sc_hd__buf_2")
    release = "xdut.xcore.xstepgen.release"
    lines += ["", ".csparam kpg = {k_pg}", ".csparam kpu = {k_pu}", "", ".control",
              *save(*OUTPUTS, "v(xdut.xcore.VWL)", "v(xdut.xcore.VBLL)", f"v({release})"),
              # Steps of up to 50 ns moved the settle times by at most 19 ns, the overshoot by
              # 0.30 mV and the rail error by 0.1 uV against 20 ns at tt, for a fifth fewer
              # iterations (23,186 against 29,511, run side by side).
              f"tran 20n {stop_us * 1e3:.0f}n 0 50n uic"]

    # READ CHECKS
    lines += ["meas tran supply_level avg v(VDD) from=0.1u to=0.4u", "let half = supply_level / 2",
              "let screen_errors = 0", "let weak_caught = 0", "let good_written = 0"]
    for index, check in enumerate(checks):
        for n in range(BITS):
            name = f"q_r{index}_b{n}"
            lines.append(f"meas tran {name} find v(Q{n}) at={check.moment + 0.5:.3f}u")
            if n == check.contact_bit:
                lines.append(f"let contact_written_{check.mode} = {name} lt half")
                continue
            lines.append(f"let screen_errors = screen_errors + (({name} gt half) ne {(check.expected >> n) & 1})")
            if n == check.weak_bit:
                lines.append(f"let weak_caught = weak_caught + (({name} gt half) ne {check.written})")
            if n == check.good_bit:
                lines.append(f"let good_written = good_written + ({name} lt half)")
    lines += ["let contact_escaped = contact_written_pg * contact_written_pu",
              "let screen_errors = screen_errors + contact_escaped", "let weak_caught = weak_caught + 1 - contact_escaped",
              'echo "contact_written_pg = $&contact_written_pg"', 'echo "contact_written_pu = $&contact_written_pu"']

    # ENTRY AND RAIL
    # Overshoot is how far the rail passes its final level after the header or footer is
    # released, and the settle time runs from the mode pin to the last entry into 2 mV.
    lines.append("let rail_error_mv = 0")
    for mode, begin, first_edge, cycles in entries:
        rail = "v(xdut.xcore.VWL)" if mode == "pg" else "v(xdut.xcore.VBLL)"
        nominal = "supply_level * (1 - kpg / 96)" if mode == "pg" else "supply_level * kpu / 96"
        quiet = first_edge - 0.2
        lines += [f"let nominal_{mode} = {nominal}",
                  f"meas tran final_{mode} find {rail} at={quiet:.3f}u",
                  f"meas tran release_{mode} when v({release})=$&half rise=1 from={begin:.3f}u",
                  f"meas tran low_{mode} min {rail} from=$&release_{mode} to={quiet:.3f}u",
                  f"meas tran high_{mode} max {rail} from=$&release_{mode} to={quiet:.3f}u"]
        if mode == "pg":
            lines.append(f"let overshoot_{mode}_mv = max(0, final_{mode} - low_{mode}) * 1e3")
        else:
            lines.append(f"let overshoot_{mode}_mv = max(0, high_{mode} - final_{mode}) * 1e3")
        # A rail that never leaves the band on one side has no crossing there, so the last
        # time outside the band is taken from the vectors instead of a measure.
        lines += [f"let outside_{mode} = (abs({rail} - final_{mode}) gt 2m) * (time ge {begin:.3f}u) * (time le {quiet:.3f}u)",
                  f"let settle_{mode}_ns = (vecmax(outside_{mode} * time) - {begin:.3f}u) * 1e9",
                  f'echo "overshoot_{mode}_mv = $&overshoot_{mode}_mv"', f'echo "settle_{mode}_ns = $&settle_{mode}_ns"']
        for cycle in range(cycles):
            late = first_edge + cycle * TEST_PERIOD + TEST_PERIOD / 2 - 0.05
            lines.append(f"meas tran rail_{mode}_c{cycle} find {rail} at={late:.3f}u")
            lines.append(f"let rail_error_mv = max(rail_error_mv, abs(rail_{mode}_c{cycle} - nominal_{mode}) * 1e3)")
    lines += ['echo "rail_error_mv = $&rail_error_mv"', 'echo "weak_caught = $&weak_caught"', 'echo "good_written = $&good_written"',
              'echo "screen_errors = $&screen_errors"', ".endc"]
    write("screen", lines)


# TRACKING
MEASURED_ROW = 5
MEASURED_CELL = "xarray.xcell_5_0"      # row 5, column 0: bit 0 with A0 low
STORAGE_NODE = MEASURED_CELL + ".q"     # the node on BL0, high before the write
SWEEP_LOW = -0.4        # V, below ground so that a cell with a negative margin still reads
RAMP_RATE = 1.0         # mV/ns, coarse ramp that finds the flip window
FINE_RATE = 0.025       # mV/ns, within 0.7 mV of a DC sweep on the bitcell
FINE_ABOVE = 0.015      # V, window above the coarse flip level
FINE_BELOW = 0.003      # V
SWEEP_STEP = "5n"       # largest time step of the sweeps
NORMAL_START = 100.0    # ns, rails up from the supply ramp
# The entry sequencer's two timing capacitors start charged (state_ic), so a test mode
# releases its rail and steps at once instead of after about 4 us. The rail dips while
# the buffer comes up, which the real entry avoids and the screen bench covers. It is
# settled by 1.5 us at fs_cold (25 C), and at 3 us VWL, VBLL and the low bitline at
# codes 0 and k matched their levels after the real entry at fs_cold, sf_hot and ss_cold.
TEST_START = 3000.0     # ns, test rail settled after entering its mode
LEVEL_TIME = 3000.0     # ns, write path and pull-up rail settled
# MARGINAL CELLS
# One marginal cell of each cause of cold write failure sits beside the array's own cell,
# each sized at tt, 1.8 V for a normal margin near +9 mV at -40 C. The contact resistances
# and the weak pass gate's source are deck parameters, so that `signoff sim ... --at
# r_bitline_contact=V1,V2` sweeps them. The source reaches .control through .csparam.
MARGINAL = ("pass_gate", "bitline_contact", "node_contact")
SHIFT = 0.99            # V, series gate source of the weak pass gate
GATE_ON = {"pass_gate": "$shift", "bitline_contact": 0.0, "node_contact": 0.0}  # V, series gate source
CONTACTS = {"bitline_contact": "255.3k", "node_contact": "414.4k"}               # Ohm
SHIFT_OFF = 2.5         # V, holds a marginal pass gate off at any wordline level
STATIC = ["TPG", "TPU", "TCODE2", "TCODE1", "TCODE0", "WLEN", "RA4", "RA3", "RA2", "RA1",
          "PCB", "WDEN", "WR0", "WR1", "RDB0", "RDB1"] + [f"D{n}" for n in range(BITS)]
CELLS = (("nominal", STORAGE_NODE),) + tuple((cause, f"x{cause}.q") for cause in MARGINAL)
LOCKED_CELLS = ("nominal", "pass_gate")         # the cells of the locked tracking rows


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


def ramp(start):
    stop = start + (1.8 - SWEEP_LOW) * 1e3 / RAMP_RATE
    return start, stop


def margin_sweep(tag, start, hold_levels=False):
    """BL0 ramped down from VDD with both cells holding a 1: the level at which each flips.

    A slow transient from initial conditions stands in for the DC sweep: a DC
    operating point of 256 latches beside the idle step buffers falls into gmin
    stepping at every point, about a hundred times the cost. A cell near its flip
    point slows down, so a 1 mV/ns ramp reads about 7 mV low. The coarse ramp
    only finds the window, and a second ramp at 0.025 mV/ns through that window
    gives the margin within 1 mV of a DC sweep. Steps of up to 5 ns (0.125 mV of
    the fine ramp) moved no figure by more than 0.5 mV against 2 ns at tt, and
    take about 40 % less time, most of it in the test modes' entry."""
    begin, stop = ramp(start)
    lines = [f"alter @VSWEEP[pwl] = [ 0 $vsup {begin:.0f}n $vsup {stop:.0f}n {SWEEP_LOW} ]",
             f"tran {SWEEP_STEP} {stop:.0f}n uic"]
    for cell, node in CELLS:
        lines += [f"meas tran coarse_{cell} find v(SWEEP) when v({node})=$half fall=1",
                  *keep(f"coarse_{cell}", f"coarse_{cell}")]
    lines += fine_windows(begin)
    for cell, node in CELLS:
        name = f"wm_{tag}_{cell}"
        lines += [f"meas tran {name}_v find v(SWEEP) when v({node})=$half fall=1",
                  *keep(name, f"{name}_v * 1e3"), f'echo "{name}_mv = ${name}"']
        if hold_levels:
            lines += [f"let flip_at = {name}_v + 0.002",
                      f"meas tran flip_{cell}_v find v({node}) when v(SWEEP)=$&flip_at", *keep(f"flip_{cell}", f"flip_{cell}_v")]
    return lines


def fine_windows(begin):
    """One transient through every cell's fine window, the windows sorted by level at run time.

    Several marginal cells flip within a few millivolts of each other, in an order
    that changes with corner and mode, so the coarse levels are sorted (highest
    first) and each window starts no higher than the end of the one before. Where
    windows overlap, the ramp runs on at the fine rate without its 100 ns hold."""
    count = len(CELLS)
    lines = [f"let level{n} = $coarse_{cell}" for n, (cell, _) in enumerate(CELLS)]

    # sort, highest first
    for last in range(count - 1, 0, -1):
        for n in range(last):
            lines += [f"let higher = max(level{n}, level{n + 1})", f"let level{n + 1} = min(level{n}, level{n + 1})",
                      f"let level{n} = higher"]

    lines += [f"let moment = {begin * 1e-9:.4e}", "let bound = 10"]
    points = [f"0 $vsup {begin:.0f}n $vsup"]
    for n in range(count):
        lines += [f"let top = level{n} + {FINE_ABOVE}", f"let low{n} = level{n} - {FINE_BELOW}",
                  "let apart = top lt bound", f"let top{n} = min(top, bound)",
                  f"let jump{n} = moment + 0.5e-9 + 49.5e-9 * apart", f"let hold{n} = moment + 1e-9 + 149e-9 * apart",
                  f"let finish{n} = hold{n} + max((top{n} - low{n}) / {FINE_RATE * 1e6:.0f}, 1e-9)",
                  f"let moment = finish{n}", f"let bound = low{n}"]
        points.append(f"$&jump{n} $&top{n} $&hold{n} $&top{n} $&finish{n} $&low{n}")
    lines += [f"alter @VSWEEP[pwl] = [ {' '.join(points)} ]", f"tran {SWEEP_STEP} $&moment uic"]
    return lines


def state_ic():
    """A checkerboard in every cell but the measured ones, which hold a 1, and the
    entry sequencer's timing capacitors charged."""
    lines = []
    for row in range(16):
        values = []
        for column in range(2 * BITS):
            high = 1 if (row, column) == (MEASURED_ROW, 0) else (row + column) % 2
            cell = f"xarray.xcell_{row}_{column}"
            values.append(f"v({cell}.q)={{{high}*vdd}} v({cell}.qb)={{{1 - high}*vdd}}")
        lines.append(".ic " + " ".join(values[:8]))
        lines.append(".ic " + " ".join(values[8:]))
    for cause in MARGINAL:
        contact = f" v(x{cause}.contact)={{vdd}}" if cause in CONTACTS else ""
        lines.append(f".ic v(x{cause}.q)={{vdd}} v(x{cause}.qb)=0{contact}")
    lines.append(".ic v(xstepgen.q1)={vdd} v(xstepgen.q2)={vdd}")
    return lines


def marginal_cell(cause):
    """The bitcell of the array drawn as devices, with the defect of one cause on its BL side.

    The gate source of the BL-side pass gate gives the threshold shift of a weak pass
    gate, or holds any marginal cell off. A contact defect is a plain bench resistor
    with no temperature coefficient, since it is a fault and not a kit device."""
    pfet = "sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    pull_down = "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    pass_gate = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    drain, source = {"pass_gate": ("BL", "Q"), "bitline_contact": ("CONTACT", "Q"),
                     "node_contact": ("BL", "CONTACT")}[cause]
    lines = [f".subckt {cause}_cell BL BLB WL GATE VDD VSS",
             f"XPU Q QB VDD VDD {pfet}", f"XPD Q QB VSS VSS {pull_down}", f"XPG {drain} GATE {source} VSS {pass_gate}",
             f"XPUB QB Q VDD VDD {pfet}", f"XPDB QB Q VSS VSS {pull_down}", f"XPGB BLB WL QB VSS {pass_gate}"]
    if cause == "bitline_contact":
        lines.append("RCONTACT BL CONTACT {r_bitline_contact} tc1=0 tc2=0")
    if cause == "node_contact":
        lines.append("RCONTACT CONTACT Q {r_node_contact} tc1=0 tc2=0")
    return lines + [f".ends {cause}_cell"]


def keepers():
    """Bench resistors to VDD on every node that precharge-off leaves floating.

    With only leakage on them, the idle bitlines, the sense nodes and RBL make
    each DC point fall into gmin stepping. At 10 MOhm they sit within a few
    millivolts of VDD, as after precharge, and a write driver overrides them."""
    nodes = [f"BL{c}" for c in range(1, 2 * BITS)] + [f"BLB{c}" for c in range(1, 2 * BITS)]
    nodes += [f"SL{b}" for b in range(BITS)] + [f"SLB{b}" for b in range(BITS)] + ["RBL"]
    return [f"RKEEP_{node} {node} VDD 10meg" for node in nodes]


def pull_up_levels(codes, tag_of):
    lines = []
    for code in codes:
        tag = tag_of(code)
        level_time = LEVEL_TIME
        lines += set_code(code) + [f"tran 10n {level_time:.0f}n uic",
                                   f"meas tran vlow_{tag}_v avg v(BL0) from={level_time - 100:.0f}n to={level_time:.0f}n",
                                   f"meas tran vbll_{tag}_v avg v(VBLL) from={level_time - 100:.0f}n to={level_time:.0f}n",
                                   *keep(f"vlow_{tag}", f"vlow_{tag}_v * 1e3"), *keep(f"vbll_{tag}", f"vbll_{tag}_v * 1e3"),
                                   f'echo "vlow_{tag}_mv = $vlow_{tag}"', f'echo "vbll_{tag}_mv = $vbll_{tag}"']
    return lines


def hold_cell(cell, codes, all_codes):
    """V_low at each code with one measured cell held at its flip point and the other marginal cells off."""
    lines = [f"alter VGATE_{cause} dc = {GATE_ON[cause] if cause == cell else SHIFT_OFF}" for cause in MARGINAL]
    lines += [f"alter RHOLD_{other} resistance = {1 if other == cell else '1G'}" for other, _ in CELLS]
    lines += [f"alter RISO resistance = {'1G' if cell == 'nominal' else 1}", f"alter VHOLD_{cell} dc = $flip_{cell}"]
    return lines + pull_up_levels(codes, lambda code: f"{cell}_k{code}" if all_codes or code == 0 else f"{cell}_k")


def tracking_figures():
    """Signed and absolute test-minus-cold differences of every cell, and the locked and project figures."""
    lines = []
    for cell, _ in CELLS:
        lines += [*keep(f"wm_pu_k_{cell}", f"$wm_n_25_{cell} - ($vlow_{cell}_k - $vlow_{cell}_k0)"),
                  *keep(f"cold_loss_{cell}", f"$wm_n_25_{cell} - $wm_n_m40_{cell}"),
                  *keep(f"signed_pg_{cell}", f"$wm_pg_k_{cell} - $wm_n_m40_{cell}"),
                  *keep(f"signed_pu_{cell}", f"$wm_pu_k_{cell} - $wm_n_m40_{cell}"),
                  *keep(f"harsher_{cell}", f"min($signed_pg_{cell}, $signed_pu_{cell})"),
                  *keep(f"track_pg_{cell}", f"abs($signed_pg_{cell})"),
                  *keep(f"track_pu_{cell}", f"abs($signed_pu_{cell})"),
                  f'echo "wm_pu_k_{cell}_mv = $wm_pu_k_{cell}"', f'echo "cold_loss_{cell}_mv = $cold_loss_{cell}"',
                  f'echo "signed_pg_{cell}_mv = $signed_pg_{cell}"', f'echo "signed_pu_{cell}_mv = $signed_pu_{cell}"',
                  f'echo "harsher_{cell}_mv = $harsher_{cell}"',
                  f'echo "track_pg_{cell}_mv = $track_pg_{cell}"', f'echo "track_pu_{cell}_mv = $track_pu_{cell}"']

    # The locked figures are absolute and stay on the nominal and weak-pass-gate cells. The
    # signed ones say on which side of the cold each test lies, and a positive harsher
    # difference on a marginal cell lets a cell that fails at -40 C write in both test modes.
    first, second = LOCKED_CELLS
    for figure in ("track_pg", "track_pu", "signed_pg", "signed_pu"):
        lines += keep(figure, f"max(${figure}_{first}, ${figure}_{second})")
    escape = f"$harsher_{MARGINAL[0]}"
    for cause in MARGINAL[1:]:
        escape = f"max({escape}, $harsher_{cause})"
    lines += keep("escape", escape)
    return lines + ['echo "signed_pg_mv = $signed_pg"', 'echo "signed_pu_mv = $signed_pu"',
                    'echo "k_pg = $kpg"', 'echo "k_pu = $kpu"',
                    'echo "track_pg_mv = $track_pg"', 'echo "track_pu_mv = $track_pu"', 'echo "escape_mv = $escape"']


def tracking(all_codes):
    """Bitline write margins at -40 C and 25 C on the array, decoder, step generator and write path.

    The array's own cell and one marginal cell of each cause are measured side by
    side on BL0 and WL5, so that the codes are judged on the cells that the screen
    exists to catch."""
    title = "PEAT codes: margins at every code" if all_codes else "PEAT tracking: test margins at 25 C against the normal margin at -40 C"
    lines = [f"* {title}", f"* Generated by scripts/gen_benches.py ({'codes' if all_codes else 'tracking'}); edit the script, not this deck.",
             ".include ../cells/peat_array.spice", ".include ../cells/peat_bitcell.spice",
             ".include ../cells/peat_replica.spice", ".include ../cells/peat_stepgen.spice"]
    if not all_codes:
        lines += [".include screen_codes.sp", ".csparam kpg = {k_pg}", ".csparam kpu = {k_pu}"]
    row = {f"RA{n}": (MEASURED_ROW >> (n - 1)) & 1 for n in range(1, 5)}
    high = {"WLEN", "PCB", "RDB0", "RDB1"} | {pin for pin, level in row.items() if level}
    lines += ["", "VDD VDD 0 {vdd}", "", "* STATIC CONTROLS THROUGH KIT BUFFERS",
              "* Precharge is off and the read switches are open throughout; row 5 is selected."]
    for pin in STATIC:
        level = "{vdd}" if pin in high else "0"
        lines += [f"V{pin} SRC_{pin} 0 dc {level}", f"Xbuf{pin} SRC_{pin} 0 0 VDD VDD {pin} sky130_fd_sc_hd__buf_2"]
    words = " ".join(f"WL{r}" for r in range(16))
    lines += ["", "* WRITE PATH",
              "Xstepgen TPG TPU TCODE2 TCODE1 TCODE0 VWL VBLL VDD 0 peat_stepgen",
              f"Xdecoder RA4 RA3 RA2 RA1 WLEN 0 VDD {words} RWL VWL VDD 0 peat_decoder",
              "Xarray " + " ".join(f"BL{c} BLB{c}" for c in range(2 * BITS)) + f" {words} PCB 0 RBL VDD 0 peat_array"]
    for b in range(BITS):
        lines += [f"Xmux{b} BL{2 * b} BLB{2 * b} BL{2 * b + 1} BLB{2 * b + 1} SL{b} SLB{b} W{b} WB{b} RDB0 RDB1 WR0 WR1 VDD 0 peat_colmux",
                  f"Xdriver{b} D{b} WDEN W{b} WB{b} VBLL VDD 0 peat_write_driver"]
    lines += ["", "* MARGINAL CELLS", ".param " + " ".join(f"r_{cause}={value}" for cause, value in CONTACTS.items()),
              f".param shift_pass_gate={SHIFT}", ".csparam shift_pass_gate = {shift_pass_gate}"]
    for cause in MARGINAL:
        lines += [*marginal_cell(cause), f"X{cause} BL0 BLB0 WL{MEASURED_ROW} GATE_{cause} VDD 0 {cause}_cell",
                  f"VGATE_{cause} WL{MEASURED_ROW} GATE_{cause} dc {SHIFT_OFF}"]
    lines += ["", "* MARGIN SWEEP, OTHER BITLINE AND FLIP-POINT HOLDS",
              "* The hold sources keep a measured cell at its flip point while V_low is taken, so",
              "* the bitline carries the current of a cell that is still deciding, as at code 0.",
              "* EISO makes the nominal cell's pass gate carry no current while a marginal one is held.",
              "VSWEEP SWEEP 0 PWL(0 {vdd} 1 {vdd})", "RSWEEP SWEEP BL0 1",
              "VOTHER OTHER 0 dc {vdd}", "ROTHER OTHER BLB0 1",
              *keepers()]
    for cell, node in CELLS:
        lines += [f"VHOLD_{cell} HOLD_{cell} 0 dc 0", f"RHOLD_{cell} HOLD_{cell} {node} 1G"]
    lines += ["EISO ISO 0 BL0 0 1", f"RISO ISO {STORAGE_NODE} 1G",
              *state_ic(), "", ".control",
              *save("v(VDD)", "v(SWEEP)", *(f"v({node})" for _, node in CELLS), "v(VWL)", "v(BL0)", "v(VBLL)"),
              "tran 1n 2n uic", *keep("vsup", "v(VDD)[0]"), *keep("half", "v(VDD)[0] / 2"),
              *keep("shift", "shift_pass_gate")]
    if not all_codes:
        lines += [*keep("kpg", "kpg"), *keep("kpu", "kpu")]

    # normal margins, both temperatures
    lines += [f"alter VGATE_{cause} dc = {GATE_ON[cause]}" for cause in MARGINAL]
    lines += ["option temp=-40", *margin_sweep("n_m40", NORMAL_START), "option temp=25", *margin_sweep("n_25", NORMAL_START, True)]

    # pass-gate test
    lines += set_pins(TPG=1)
    codes = range(1, 8) if all_codes else ["$kpg"]
    for code in codes:
        tag = f"pg_k{code}" if all_codes else "pg_k"
        lines += set_code(code) + margin_sweep(tag, TEST_START)
        lines += [f"meas tran vwl_{tag}_v find v(VWL) at={TEST_START - 10:.0f}n", *keep(f"vwl_{tag}", f"vwl_{tag}_v * 1e3"),
                  f'echo "vwl_{tag}_mv = $vwl_{tag}"']
    lines += set_pins(TPG=0)

    # pull-up test levels, one measured cell at a time at its flip point
    lines += ["alter RSWEEP resistance = 1G"]
    lines += set_pins(WDEN=1, WR0=1, TPU=1)
    pu_codes = ([0] + list(range(1, 8))) if all_codes else [0, "$kpu"]
    for cell, _ in CELLS:
        lines += hold_cell(cell, pu_codes, all_codes)
    if not all_codes:
        lines += tracking_figures()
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
