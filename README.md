# PEAT

PEAT is a 32-word by 8-bit single-port 6T SRAM hard macro on SKY130 for the
packet buffer of a 2.4 GHz radio. Its special feature is a pseudo-low-temperature
write screen. At 25 C and 1.8 V a tester weakens every write by a small step,
either by lowering the wordline supply (pass-gate test) or by raising the
write drivers' low bitline level (pull-up test), so that a cell that would fail
to write at -40 C already fails on a room-temperature tester. The technique
follows Cost-effective Test Screening Circuits for High-reliable Embedded SRAMs
(K. Nii, Y. Yokoyama, K. Kobayashi), Section 2.

Every block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8 and
res_high_po devices. The supply range is 1.62 to 1.98 V and the temperature
range -40 to 125 C.

## Block diagram

```
 CLK CE WE A[4:0] DIN[7:0]                  TPG TPU TCODE[2:0]
          |                                         |
     peat_control  PCB WLEN SAE WDEN           peat_stepgen
          |        RDB WR D[7:0]               ladder, tap muxes,
          | RA[4:1]                            buffer_n -> VWL
     peat_decoder -- WL[15:0], sourced from VWL buffer_p -> VBLL
          |                                        |      |
     peat_array  16 x 16 cells, precharge row <----+      |
          | BL/BLB[15:0]                                  |
     peat_colmux x8 (2:1) -- peat_sense x8 -- DOUT[7:0]   |
          |                                               |
     peat_write_driver x8, low rail VBLL <----------------+
```

Columns 2b and 2b+1 hold data bit b, so A0 selects the column and A[4:1] the
row. The cells are in `cells/`, one subcircuit a file. `peat_core` is the macro
body with one supply port for each block group, so that the supply and standby
testbenches can meter them, and `peat_macro` ties those ports to VDD.

## Results

The figures below are from the CI run of 23 December 2026 on a fresh clone of
commit 9e56662 (`bash .ci/run`, which calls `make test`); the run on commit
3640e41, whose decks are the same, gave the same figures. Every bench that
holds the array simulated the extracted array (the drawn layout with its wire
capacitance), and the periphery is the schematic. The right-hand column is the
same tree with the schematic array, which carries no wire capacitance at all
(`signoff sim signoff/peat.toml pattern access tracking step screen supply standby loop read_snm --schematic --samples 0 -j 5 --out build/signoff/schematic`
on commit cb681ae, whose circuits are those of 3640e41; its access bench
still had an idle cycle before the first write, its screen bench took a 10 ns
step, and its tracking bench waited out the real test-mode entry). Mismatch rows were not run on the schematic array.
Benches that hold no array (read SNM, step, loop, screen) give the same figure
in both columns.

| Row | Limit | Extracted array, worst corner | Schematic array, no wires |
|---|---|---|---|
| Pattern bit errors, every corner | 0 | 0 at all five corners (166 cycles) | 0 at all five corners |
| Clock to valid DOUT | at most 6 ns | 3.51 ns (ss_cold), 2.15 ns at tt | 3.17 ns (ss_cold), 1.90 ns at tt |
| Read errors, access bench and 20 mismatch samples | 0 | 0 | 0 (nominal corners only) |
| Split at SAE, access bench | at least 100 mV (plan) | 418 mV (ss_cold); 409 mV worst of 20 samples (fs_cold) | 330 mV (sf_hot) |
| Read SNM | at least 120 mV | 226.6 mV (sf_hot) | same bench |
| Read SNM, mean - 3 sigma, 30 samples | at least 60 mV | 148.5 mV (sf_hot) | same bench |
| Step error, every code and buffer | at most 8 mV | 0.23 mV (fs_cold, 25 C, 1.8 V) | same bench |
| Step error, mean + 3 sigma, 20 samples | at most 8 mV | 4.48 mV (tt) | same bench |
| Phase margin, pass-gate buffer, real rail load | at least 45 deg | 61.0 deg (ff_hot) | same bench |
| Phase margin, pull-up buffer, real rail load | at least 45 deg | 57.8 deg (ff_hot) | same bench |
| DC loop gain, codes 1 and 7 | at least 60 dB (plan) | 61.7 dB (sf_hot) | same bench |
| Supply current, 50 MHz | at most 100 uA | 96.1 uA (tt) | 74.8 uA |
| Standby leakage (stretch) | at most 2 uA | 1.07 uA (ff_hot) | 1.07 uA |
| Screen errors, both modes, weak cells caught | 0, 2 | 0, 2 (tt) | same bench |
| Test rail against its nominal level | at most 2 mV | 0.16 mV (tt) | 0.15 mV (10 ns step) |
| Tracking, pass-gate test, k_PG = 2 | within 40 mV | 7.07 mV (sf_hot), and 8.77 mV at ss_cold outside the row | 7.07 mV (sf_hot) |
| Tracking, pull-up test, k_PU = 2 | within 40 mV | 6.17 mV (ss_cold) | 6.24 mV (ss_cold) |
| Bitline capacitance, array alone | at most 25 fF | 15.82 fF (ss_cold), 15.45 fF at tt | no wires |
| Yield model agreement, signed difference, overscreen | 15 mV, 3 mV, 2 % | 0.52 mV (ss_cold), 0.74 mV (ss_cold), 0 % at k_PG = k_PU = 2 (model bench on the schematic, `make model` on commit d862cc5, 23 December 2026) | same bench |
| March C- controller, bench, flow | | not built | not built |

Supply at tt is 96.1 uA: control 41.2 uA, array and precharge 28.5 uA, write
drivers 10.7 uA, sense and output 6.6 uA, wordline rail and step generator
4.6 uA, and decoder 4.4 uA. The wires of the drawn array cost 21 uA against the
schematic array (74.8 uA), most of it in the bitlines (13.6 against 28.5 uA in
the array group). Reads still take every bitline of the row to near 0 V,
because the wordline needs about 400 ps to fall after the replica trips while
a bitline falls at about 5.5 mV/ps. The architecture's target of 85 uA is not
reached. Standby leakage at ff_hot is 1.07 uA: control 0.32 uA, sense
0.25 uA, step generator 0.22 uA, write drivers 0.11 uA, array 0.09 uA and
decoder 0.09 uA.

On entering a test mode the rail passes its final level by 0.01 mV (pass-gate)
and 0.47 mV (pull-up) and settles to 2 mV in 4.57 and 4.67 us at tt (screen
bench, 50 ns step). At code 7 the pass-gate rail passes its level by 20.7 mV at
ff_hot (hand run on the step bench loads), against 20 mV, so that case is open.

The tracking bench was also run with 20 mismatch samples at tt outside CI,
on the tree of 22 December, with its 5 ns sweep step and the real test-mode entry
(`signoff sim signoff/peat.toml tracking --corner tt --samples 20 -j 3 --out build/signoff/tracking_mc`,
22 December 2026). track_pg is 6.53 +- 1.18 mV (4.63 to 8.83 mV), set by the
marginal cell in every sample. track_pu is 10.05 +- 8.33 mV (4.68 to
34.56 mV), set by the nominal cell in every sample: with mismatch the nominal
cell's cold loss ranges from -3.3 to 37.6 mV (mean 31.9, sd 12.9), so where it
is small the pull-up test over-stresses that cell, while the marginal cell's
cold loss stays at 38.6 +- 0.4 mV. Every sample is within the 40 mV row. The
yield model has to carry the nominal cell's cold loss as a random quantity,
not a constant. (An earlier run of 14 samples on the 2 ns step gave the same
picture.)

The crossings of the specification's ranges that the locked corners leave out
are in `doc/crossings.md` (`make crossings`).

## Commands

The main job writes and reads the whole pattern through the macro at the
typical corner:

    make pattern

The tests, as CI runs them, are the unit tests, the whole sign-off run and the
list of open items:

    make test

The project needs these tools on PATH: `signoff` (the sign-off command, which
judges every row of the specification), `ngspice` 45, Magic, netgen and
KLayout for the array, Icarus Verilog and Verilator for the March C-
controller's testbench, Yosys and OpenROAD with OpenROAD-flow-scripts at
`$FLOW_HOME` for its flow, `python3` with pytest and numpy, and the SKY130
kit under `$PDK_ROOT`. The plots also need matplotlib. `signoff run` prints
one verdict as its last line, and only SIGNOFF PASS is signed off. While rows
are still open, the expected verdict is SIGNOFF OPEN, and `signoff/pending`
lists each open row with its measured value and reason.

`make test` builds the array layout first (`make layout`, which needs Magic
and the kit's Magic setup), runs the array configuration
(`signoff run signoff/array.toml`: DRC, LVS, extraction, the bitline
capacitance row and the planted layout fault) and then the macro's, which
also runs the controller's testbench (`make march`), its flow (`make flow`)
and the yield model's bench.

Other targets, none of them run in CI: `make codes` reruns the typical-corner
sweeps and rewrites `benches/screen_codes.sp`, `make crossings` runs each
block's shortest bench at the crossings and writes `doc/crossings.md`,
`make layout_plot` draws `doc/plots/array_layout.png` and
`doc/plots/cell_closeup.png`, `make plots` draws the datasheet's other curves
from fresh bench runs, and `make netlists` regenerates the array, the macro
body and the generated testbenches.

## Design notes

### Bitcell and the cold loss

The screen needs a cell that writes worse at -40 C than at 25 C. With a
minimum-length pull-up the kit's devices give the opposite (a cold loss of
-7.5 mV at tt), so the pull-up is 0.42/2 um. The cell then flips when the
pull-down of its low side can no longer hold against that side's pass gate,
which is an NMOS ratio, and the cold loss comes out the same at every process
section. The pull-down is 1.0/0.15 um and the pass gate 0.42/0.15 um.

The first bitcell runs sweep one cell with a wordline driver on VWL, DC, at
1.8 V (`signoff sim signoff/peat.toml bitcell --corner C --at vdd=1.8 --samples 0`
at tt, fs_cold, sf_hot and ss_cold, which give the kit sections tt, fs, sf and
ss; the deck sets 25 C and -40 C itself):

| Section | WM_N(25 C) | WM_N(-40 C) | Cold loss | s = dWM_PG/dVWL | Predicted k_PG, k_PU |
|---|---|---|---|---|---|
| tt | 871.8 mV | 834.8 mV | 37.0 mV | 0.907 | 3, 2 |
| fs | 762.3 mV | 725.3 mV | 37.0 mV | 0.907 | 3, 2 |
| sf | 981.8 mV | 944.8 mV | 37.0 mV | 0.907 | 3, 2 |
| ss | 802.8 mV | 765.8 mV | 37.0 mV | 0.900 | 3, 2 |

The bench predicts each code by the rule below with an ideal pull-up step of
VDD/96 (18.75 mV) and no write path. It was rerun with that rule on
23 December 2026 at each section.

Every sizing we tried with a positive cold loss gave 35 to 56 mV, so the codes
sit at the low end of the planned range of 2 to 6. Since the loss does not move
with the section, the code chosen at tt tracks at the skews and at ss, which is
what the tracking rows judge. The margins are high (0.76 to 0.98 V), because a
weak pull-up is easy to overpower. The cost is a read that relies on the pull-down
alone, and the read SNM is still 227 mV at sf_hot.

On the whole write path the tracking runs give cold losses of 38.7 mV (tt),
36.0 mV (fs_cold), 40.2 mV (sf_hot) and 37.6 mV (ss_cold), all at 1.8 V, so
the same codes serve every section.

The codes come from `make codes` at tt (see the plot in the datasheet). Each
is the lowest code at which the 25 C test margin is at or below the -40 C
normal margin, both for the nominal cell and for a marginal one whose pass gate
carries a 0.99 V series source, so that its normal margin at -40 C is 8.9 mV.
The test is then at least as harsh as the cold for both, and no cell that fails
to write at -40 C writes in its test mode. The marginal cell is the one the
screen exists for. It flips with its bitline near 0 V and draws a different
current through the write path than the nominal cell, which flips near 0.87 V.
Both codes are 3 (k_PG = 3, k_PU = 3, codes run of 23 December 2026 on commit
ccc01d9, 853 CPU seconds). The rule first used took the code nearest to the
cold margin in either direction, 2 and 2, and left every test 0.5 to 8.8 mV
milder than the cold at the judged corners, so a cell whose -40 C margin was
-2.2 mV wrote in both test modes and escaped.

The price of the harsher code is a guard window: a cell whose -40 C margin
lies within a few millivolts above zero fails its test and would have written
at -40 C. The window is the signed difference below, test margin minus cold
margin (negative is harsher), from the tracking bench at each corner:

| Corner | Pass-gate, nominal | Pass-gate, marginal | Pull-up, nominal | Pull-up, marginal |
|---|---|---|---|---|
| tt | -13.7 mV | -9.1 mV | -9.3 mV | -13.9 mV |
| fs_cold | -14.0 mV | -9.4 mV | -9.6 mV | -18.0 mV |
| sf_hot | -13.8 mV | -9.0 mV | -9.7 mV | -9.8 mV |
| ss_cold | -13.7 mV | -6.6 mV | -10.1 mV | -14.7 mV |

These come from `signoff sim signoff/peat.toml tracking` at each corner on
commit ccc01d9 (23 December 2026), at 1.8 V with both temperatures inside the
bench. Every value is negative, so at every judged corner the test is harsher
than the cold for both cells. The yield model turns the window into an
overscreened fraction.

### Margin measurement

The tracking and codes testbenches measure margins on the array itself, with
its decoder, step generator, column multiplexers and write drivers. Precharge
is held off and the other bitline of the swept column is held at VDD by its
write driver. The low bitline is ramped down in a transient from cells set by
`.ic`, because a DC operating point of 256 latches lands on their metastable
point. A cell near its flip point slows down, so a 1 mV/ns ramp reads about
7 mV below a DC sweep. The benches therefore find each cell's flip with that
coarse ramp and sweep again from 15 mV above to 3 mV below it at 0.025 mV/ns.
On the bitcell bench netlist at tt the fine sweep reads 0.6 mV below the DC
sweep (871.30 against 871.92 mV at 25 C). In a test mode the benches start
with the entry sequencer's two timing capacitors charged, so the step generator
releases its rail and steps at once rather than after about 4 us, and the sweep
starts 3 us later. The rail dips while its buffer comes up, which the real entry
avoids, and has settled by 1.5 us at fs_cold (hand run of the tracking deck);
VWL at 2.99 us matches its level after the real entry at all three corners.
Against the real entry with a 6.5 us wait, no margin or level moved by more
than 0.17 mV at fs_cold, sf_hot and ss_cold (`signoff sim signoff/peat.toml
tracking` on commits a4df0e7 and 3640e41). The screen bench runs the real
entry.

The pull-up margin is WM_N(25 C) - [V_low(k) - V_low(0)], with V_low taken
while the other seven bits are written and the measured cell is held at its
flip-point storage voltage, so that its bitline carries the current of a cell
still deciding at both codes.

### Yield model

The yield model (`model/`, numpy only) is one command bench, `model`, with one ngspice
session a corner. Its inputs come from DC sweeps on a one-column slice (one row driver,
the cell under test among 15 neighbours with their wordlines low, the column
multiplexer and the write driver) on which the bench sets VWL and VBLL itself: WM_N at
25 C and -40 C, WM_PG at VWL = VDD (1 - k/96), and V_low with the cell held at its flip
point at VBLL = 0 and k VDD/96, each on a grid of pass-gate shifts around the shift
that puts WM_N(-40 C) at zero, and again at 1.62 V and 1.98 V. The sensitivities to
the other five devices are central differences of one kit sigma at that shift. Each
device's sigma is the kit's Pelgrom term from its W and L.

The population is 4,000 cells at seed 2612 with the kit's mismatch on every device and
a half-normal draw on the pass gate on BL, scaled so that its 90th percentile is the
zero-margin shift. The agreement runs the eight cells nearest zero -40 C margin through
a second slice on peat_stepgen, with the pins driven and the codes from
`benches/screen_codes.sp`, all cells of one mode in one DC sweep. `make model` runs the
five corners and draws `doc/plots/model_margins.png`.

![Yield model](doc/plots/model_margins.png)

### Read timing from the replica bitline

A read ends on a replica of the bitline, not on a delay chain. The replica
column beside column 15 holds 16 cells whose storage is tied so that they always
pull RBL down. Four of them sit on RWL, which a seventeenth row driver in the
decoder raises with the selected wordline on reads only. That driver is a
quarter of a real row driver, so RWL leads the wordline a little (150 ps at tt,
265 ps at ss_cold) and the trip comes early rather than late at the slow
corners. RBL falls about four times faster than a data bitline, and a skewed
inverter (DET) trips near 0.6 VDD.

The read switches are open between reads, and two PMOS on PCB hold each
sense amplifier's nodes at VDD meanwhile. On a read only the selected column's
switch closes, as the wordline rises (through XEN), so its sense nodes follow
its bitlines from VDD. DET does three things. It opens that switch again, it
fires SAE once both read switches are open, and it pulls ROWEN low, which ends
the read wordline inside every row driver. The stop path is two gates long and does not go back through WLEN and
the predecoder. Writes keep their delay chain, because a write must last until
the cell has flipped, and leave both read switches open.

In the first form of this scheme both read-switch lines fell at the end of
every access and rose at the start of the next, and the sense nodes were
recharged through the precharged bitlines. Each line carries 16 switch gates
and 90 um of wire, about 3 uA at 50 MHz, so holding the switches open between
reads (one line swings on a read, none on a write) and precharging the sense
nodes from PCB cut the supply at tt from 101.8 to 96.1 uA (supply bench with
the schematic periphery and the extracted array; the same in the CI run above).

The split at SAE is 584 mV at tt, 418 mV at ss_cold and 529 mV at fs_cold, and
409 mV in the worst of ten mismatch samples at fs_cold (access bench, CI run
above). The bitline still swings further after SAE, because a cell pulls its
bitline at about 5 mV/ps at tt and the wordline needs about 300 ps to fall
after DET.

### Test-mode entry

A test mode is entered at code 0 with its buffer on and the header or footer
still holding the rail. Two slow stages, each three 0.55/20 um PMOS charging a
10 x 10 um gate capacitor, release the header or footer about 2 us after TPG or
TPU rises, once the buffer is up at -40 C, and move the tap multiplexer from
code 0 to the code about 2.2 us later. The loop then follows a step of
k VDD/96 from a rail it already holds. Everything resets at once when the mode
ends. The tester must wait 7 us after raising TPG or TPU before the first
write, which covers the settling at every corner at code 7.

### Screen timing

In the test modes the wordline stays up for the whole high phase. The screen
testbench holds two weak cells, one for each mode, made by a series source on
one pass gate (1.02 V, normal margin 17.3 mV at 25 C and about -21 mV at
-40 C at tt). They are written at code 0 and then in their own test mode,
where they must fail. It also holds two good cells that pay for the harsher
codes. Their sources (0.974 V for the pass-gate test, 0.968 V for the pull-up
test) put each about 5 mV of bitline level above its flip point in its own
test, so each writes at -40 C, lies just outside its mode's guard window, and
must write in its test mode. A screen that rejects one counts as a screen
error. Every other bit is written in both directions. Writes and reads run at
a 2 us test period. At tt the bench gives 0 screen errors, both weak cells
caught and both good cells written (`signoff sim signoff/peat.toml screen` on
commit 2dc43f2, 23 December 2026).

### The drawn array

`layout/peat_array.tcl` draws the array in Magic from the kit's device
generators (`make layout`, into `build/layout`). The bitcell is drawn once and
tiled with mirroring, so neighbours share bitline and supply contacts. The
precharge row sits on top, the replica column beside column 15, and tap rows
tie the wells and substrate. Every port is labelled on metal in the top cell.
The array configuration (`signoff run signoff/array.toml`) runs the kit's
KLayout DRC deck and Magic's full rules (0 errors in both), netgen LVS against
`cells/peat_array.spice` (1683 devices and 53 ports match) and a
capacitance-only extraction. Every bench of the macro that holds the array
simulates that extracted netlist.

| Item | Size | Area |
|---|---|---|
| Bitcell | 5.1 x 3.0 um | 15.3 um2 |
| 16 x 16 cells | 81.6 x 48.0 um | 3,917 um2 |
| Array with taps, replica column and precharge row | 89.73 x 53.82 um | 4,829 um2 |

| Net | Extracted wire | Schematic estimate before |
|---|---|---|
| Bitline, each | 10.8 fF | 13.4 fF |
| Wordline, each | 21.1 fF (5.4 fF of it to the bitlines) | 16.0 fF |
| RBL | 10.8 fF | 13.4 fF |
| RWL | 7.9 fF | 1.0 fF |

With the cells' junctions the array_bitline bench gives 15.45 fF a bitline at
tt (15.82 fF at ss_cold), where the schematic with its estimate gave 19.09 fF.
The bit slice is 10.2 um, and the control wires in `peat_core` are entered over
a 10 um slice. The planted layout fault drops the RWL via of one replica cell,
and LVS catches it.

![Array layout](doc/plots/array_layout.png)

The close-up shows columns 0 and 1 of rows 7 and 8 with the tap row between
them, drawn by `make layout_plot` from the layout of commit c6d1d29. One
bitcell is framed and its six devices are named. The pull-ups are the long
vertical gates (L = 2 um) in the nwell strip, and the substrate and well taps
sit on the shared column edges and under the supply line.

![Two by two bitcells and a tap row](doc/plots/cell_closeup.png)

## Documents

- `doc/datasheet.md`: ports, timing, modes and measured figures.
- `doc/design_review.rst`: the review findings and the tests that cover them.
- `doc/failures.md`: design failures met on the way, with cause and fix.
