# PEAT

PEAT is a 32-word by 8-bit single-port 6T SRAM hard macro on SKY130 for the
packet buffer of a 2.4 GHz radio. Its special feature is a pseudo-low-temperature
write screen. At 25 C and 1.8 V a tester weakens every write by a small step,
either by lowering the wordline supply (pass-gate test) or by raising the
write drivers' low bitline level (pull-up test), so that a cell that would fail
to write at -40 C at the tester's supply already fails on a room-temperature
tester. The technique follows Cost-effective Test Screening Circuits for
High-reliable Embedded SRAMs (K. Nii, Y. Yokoyama, K. Kobayashi), Section 2.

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

The figures below are from the CI run of 24 December 2026 on a fresh clone of
commit 9200408 (`bash .ci/run`, which calls `make test`), with nothing else
running on the machine: SIGNOFF PASS for the array configuration and SIGNOFF
OPEN for the macro, with only the two rows of the open list failing
(screen_errors and tracking_escape at ss_cold), in 42.3 minutes and 252.0
CPU-minutes on 8 cores. That is over the 35 minutes and 220 CPU-minutes that
CI must fit (open list). Every bench that
holds the array simulated the extracted array (the drawn layout with its wire
capacitance), and the periphery is the schematic. The model's figures are the
yield model's, with its inputs from transistor sweeps on a one-column slice at
the same corner.

| Row | Limit | Worst corner, extracted array |
|---|---|---|
| Pattern bit errors, every corner | 0 | 0 at all five corners (166 cycles) |
| Clock to valid DOUT | at most 6 ns | 3.52 ns (ss_cold), 2.14 ns at tt, on reads that flip every bit, each DOUT on a flip-flop's D input |
| Read errors, access bench and 20 mismatch samples | 0 | 0 |
| Split at SAE, access bench | at least 100 mV (plan) | 422 mV (ss_cold), 409 mV worst of 20 samples (fs_cold) |
| Read SNM | at least 120 mV | 226.6 mV (sf_hot) |
| Read SNM, mean - 3 sigma, 30 samples | at least 60 mV | 148.5 mV (sf_hot) |
| Step error, every code and buffer | at most 8 mV | 0.23 mV (fs_cold, 25 C, 1.8 V) |
| Step error, mean + 3 sigma, 20 samples | at most 8 mV | 4.48 mV (tt) |
| Phase margin, pass-gate buffer, real rail load | at least 45 deg | 61.0 deg (ff_hot) |
| Phase margin, pull-up buffer, real rail load | at least 45 deg | 57.8 deg (ff_hot) |
| DC loop gain, codes 1 and 7 | at least 60 dB (plan) | 61.7 dB (sf_hot) |
| Supply current, 50 MHz | at most 100 uA | 96.59 uA (tt, random words at random addresses each written and read back, the larger of the two input timings, each DOUT on a flip-flop's D input) |
| Standby leakage (stretch) | at most 2 uA | 1.08 uA (ff_hot) |
| Tracking, pass-gate test, k_PG = 4 | within 40 mV | 30.87 mV (fs_cold), 30.70 mV (sf_hot) |
| Tracking, pull-up test, k_PU = 3 | within 40 mV | 14.62 mV (ss_cold) |
| Harsher test minus cold, every cause's marginal cell | at most 0 mV (own row) | +0.54 mV (ss_cold, open), -6.67 mV (fs_cold), -24.88 mV (sf_hot), -21.2 mV (tt) |
| Screen errors, both modes, at tt | 0 | 1 (open), with all three weak cells caught and both good cells written |
| Test rail against its nominal level, 2 us test clock | at most 2 mV | 0.12 mV (tt) |
| Rail past its final level on entry, codes in use | at most 20 mV (plan) | 6.10 mV (ff_hot) |
| Model against transistors, each margin of 8 tail cells | at most 15 mV | 0.59 mV (ss_cold) |
| Model against transistors, signed test-minus-cold difference | at most 3 mV | 0.56 mV (sf_hot) |
| Overscreened fraction (stretch), model | at most 2 % | 0 at fs_cold and sf_hot (1.33 % at ff_hot) |
| March C- bench failures, reset test unknown outputs | 0, 0 | 0, 0 |
| Controller flow: violations, setup slack, hold slack | 0, at least 0, at least 0 | 0, 9.93 ns, 0.16 ns |
| Bitline capacitance, array alone | at most 25 fF | 15.82 fF (ss_cold), 15.45 fF at tt |

The four planted faults (a swapped data bit in the access bench, a dropped via
in the replica column of the layout, TCODE1 and TCODE2 swapped in the step
generator's decode, and a March down element that skips word 0) were each
caught in the same run.

The supply testbench writes eight random words at random addresses, drawn with
a fixed seed, and reads each back at once, with each DOUT on the D input of a
flip-flop (sky130_fd_sc_hd__dfxtp_1), and averages the supplies over those 16
accesses. It makes the same accesses twice in one run, first with each write's
inputs at the setup limit (0.8 ns) and each read's 0.3 ns after the edge
before, then with every input changing 0.3 ns after the edge before, as
flip-flops on CLK drive them, and the row takes the larger. At tt they draw
96.59 and 92.13 uA (CI run above, and the same in `signoff sim
signoff/peat.toml supply --corner tt` on commit ea77ad3). The first splits into control 41.73 uA,
array and precharge 28.52 uA, write drivers 10.59 uA, sense and output 6.69
uA, wordline rail and step generator 4.64 uA, and decoder 4.42 uA. Reads still
take every bitline of the row to near 0 V, because the wordline needs about
400 ps to fall after the replica trips while a bitline falls at about 5.5
mV/ps. The architecture's target of 85 uA is not reached. Standby leakage at
ff_hot is 1.08 uA (CI run above): control 0.33 uA, sense 0.25 uA, step
generator 0.22 uA, write drivers 0.11 uA, array 0.09 uA and decoder 0.09 uA.

The same tree with the schematic array, which carries no wire capacitance at
all, was last run on commit cb681ae (`signoff sim signoff/peat.toml pattern access tracking step screen supply standby loop read_snm --schematic --samples 0 -j 5 --out build/signoff/schematic`,
before the codes moved to 3, which the normal-mode benches do not use): 0 pattern errors at every corner,
clock to DOUT 3.17 ns at ss_cold and 1.90 ns at tt, supply 74.8 uA (the
supply bench of that tree, which made only the pass with writes at the setup
limit) and standby 1.07 uA. The wires of the drawn array cost 21 uA of supply, most of
it in the bitlines (13.6 against 28.5 uA in the array group).

The tracking bench was also run with 20 mismatch samples at tt outside CI,
on the tree of 22 December, at the codes then in use (2 and 2), with its 5 ns sweep step and the real test-mode entry
(`signoff sim signoff/peat.toml tracking --corner tt --samples 20 -j 3 --out build/signoff/tracking_mc`,
22 December 2026). track_pg is 6.53 +- 1.18 mV (4.63 to 8.83 mV), set by the
marginal cell in every sample. track_pu is 10.05 +- 8.33 mV (4.68 to
34.56 mV), set by the nominal cell in every sample: with mismatch the nominal
cell's cold loss ranges from -3.3 to 37.6 mV (mean 31.9, sd 12.9), so where it
is small the pull-up test over-stresses that cell, while the marginal cell's
cold loss stays at 38.6 +- 0.4 mV. Every sample is within the 40 mV row. The
yield model carries that spread through each cell's sensitivities to the
other five devices. (An earlier run of 14 samples on the 2 ns step gave the same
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

A cold write failure has more than one cause, and the screen must catch each.
The tracking and codes testbenches therefore carry the nominal cell and three
marginal cells on the same bitline and wordline, each put near +9 mV of
normal margin at -40 C at tt by one defect:

| Cause | Defect | -40 C margin at tt |
|---|---|---|
| Weak pass gate | 0.99 V in series with the BL-side pass gate's gate | 9.0 mV |
| Bitline contact | 255.3 kOhm between BL and the pass gate | 9.1 mV |
| Storage-node contact | 414.4 kOhm between the pass gate and the storage node | 8.8 mV |

The defect resistors are testbench resistors with no temperature coefficient.
The causes do not lose the same margin in the cold. From 25 C to -40 C the
weak pass gate loses 38 mV, the bitline contact 87 mV and the storage-node
contact 39 mV at tt (codes table below).

The codes come from `make codes` at tt (see the plot in the datasheet). k_PU
is the lowest code at which the pull-up test is at least as harsh as the cold
(25 C test margin at or below the -40 C normal margin) for the nominal and
weak-pass-gate cells. k_PG is then the lowest code at which, for the marginal
cell of every cause, the harsher of its two test margins is at or below its
-40 C margin. A pair that would move a locked tracking row past 40 mV is
refused, since a low k_PG with a high k_PU can meet the cause rule and break
the pull-up row. The codes are k_PG = 4 and k_PU = 3 (codes run of
23 December 2026 on the tree of commit ca6658b, 930 CPU seconds). The
bitline contact is what moved k_PG from 3 to 4. Its pull-up test is milder
than the cold at every code that the pull-up row allows, so only its
pass-gate test can catch it. The earlier rules took the nearest code (2 and 2)
and then the lowest code on the weak pass gate alone (3 and 3), and each let
some cells that fail at -40 C write in both tests.

The price of the harsher code is a guard window. The signed difference below
is the test margin minus the -40 C margin (negative is harsher), pass-gate
test and pull-up test, from the tracking bench at each corner at 1.8 V with
both temperatures inside the bench (`signoff sim signoff/peat.toml tracking
--corner tt,fs_cold,sf_hot,ss_cold --at vdd=1.8`, tree of commit 27f4d8d,
23 December 2026):

| Corner | Nominal | Weak pass gate | Bitline contact | Storage-node contact | Escape (harsher test, worst cause) |
|---|---|---|---|---|---|
| tt | -30.7 / -9.6 mV | -24.8 / -14.0 mV | -21.2 / +31.2 mV | -46.5 / -16.8 mV | -21.2 mV |
| fs_cold | -30.9 / -9.6 mV | -24.8 / -18.0 mV | -6.7 / +53.1 mV | -22.7 / +20.9 mV | -6.7 mV |
| sf_hot | -30.7 / -9.8 mV | -24.9 / -9.8 mV | -35.6 / +10.5 mV | -68.9 / -50.6 mV | -24.9 mV |
| ss_cold | -30.5 / -10.1 mV | -21.8 / -14.6 mV | +0.54 / +48.6 mV | -12.8 / +10.0 mV | +0.54 mV |

At tt, fs_cold and sf_hot every marginal cell fails at least one test. At
ss_cold the bitline-contact cell's pass-gate test is 0.54 mV milder than its
cold, so a contact cell within about half a millivolt below zero at -40 C
would pass both tests there. Code 5 catches it (-24.9 mV) but puts the
pass-gate test 47.4 mV harsher than the cold for the nominal cell, past the
locked 40 mV row, and k_PU = 4 does not help because that cell's pull-up test
stays more than 30 mV milder than its cold. The row tracking_escape therefore
stays open at ss_cold with these three attempts. The locked rows, on the
nominal and weak-pass-gate cells, are met (track_pg at most 30.9 mV, track_pu
at most 18.0 mV).

Note that every marginal cell in this table also fails reads, at every
temperature. A weak pass gate that fails to write at -40 C draws about 5 uA
of read current against 152 uA for the nominal cell, and a bitline contact
above about 86 kOhm or a storage-node contact above about 36 kOhm cannot
build the sense amplifier's needed split before the replica trips (read-current
runs of the model's read side at tt on commit 92dd588, 23 December 2026; the
pass-gate figure is also printed by the model bench in CI). For this cell the normal read test at 25 C already rejects
every cell of these causes that the write screen is aimed at.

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

Each device's threshold sigma is the kit's matching term scaled by the gate
shift that one volt of the kit's own threshold offset amounts to at the
device's bias in the read. The bench finds that scale on a seeded draw of the
kit (32 copies of each cell device with the kit's mismatch switched on), and
it is 1.25 for the pass gate and about 1.0 for the pull-down and the pull-up.
A series gate source and the kit's threshold offset are not the same shift,
which is why Pelgrom terms from W and L alone gave 13.8 mV of read-SNM spread
at sf_hot. With the scale the model matches the kit draw by draw (17.96
against 18.06 mV over seeds 1 to 250 at sf_hot), but its own population gives
15.8 mV against the 20.9 mV of the read_snm bench's 30-sample run, whose
seeds happen to make a wide draw (18.1 mV over 250 samples). That item is
open with its three attempts.

The model also counts read failures. The sense amplifier's needed split is
its offset mean plus six sigma over 64 seeded copies (77.7 mV at tt), and a
cell's split at SAE is the access bench's nominal split scaled by the cell's
read current over the nominal cell's. At tt the weak screen cell (1.02 V
series source) draws 5.36 uA against 151.7 uA and builds 20.6 mV, so it fails
reads, as it did in the screen bench. A pass-gate shift above 867 mV fails
reads, and the zero-margin shift at -40 C is 1000 mV, so every cell of the
accelerated population that fails to write at -40 C also fails reads at every
temperature. The model counts such a cell as a read failure, caught by the
normal read test and by the screen's reads in every mode, and not as an
escape or an overscreen.

At the codes in use (4 and 3) and one step milder (3 and 2), the model bench
of the CI run of commit f55ee38 gives:

| Figure | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| Cells failing to write at -40 C, 1.8 V | 9.9 % | 9.85 % | 9.95 % | 10.0 % | 9.75 % |
| Of those, also failing reads | 9.9 % | 9.85 % | 7.68 % | 10.0 % | 9.75 % |
| Cells failing reads | 15.3 % | 29.9 % | 7.68 % | 27.3 % | 22.3 % |
| Pass-gate shift that fails reads / fails writes at -40 C | 867 / 1000 mV | 575 / 925 mV | 1140 / 1067 mV | 579 / 873 mV | 824 / 1127 mV |
| Under / over, pass-gate test, k = 4 | 0 / 0 | 0 / 0 | 0 / 1.33 % | 0 / 0 | 0 / 0 |
| Under / over, pull-up test, k = 3 | 0 / 0 | 0 / 0 | 0 / 0.83 % | 0 / 0 | 0 / 0 |
| Guard window, pass-gate / pull-up, k = 4 and 3 | 25.0 / 13.9 mV | 22.6 / 12.6 mV | 26.4 / 15.0 mV | 25.7 / 14.0 mV | 24.5 / 13.9 mV |
| Guard window one step milder, k = 3 and 2 | 9.0 / -3.2 mV | 6.9 / -4.5 mV | 10.7 / -2.3 mV | 9.7 / -3.0 mV | 8.6 / -3.4 mV |
| Under, pull-up test, k = 2 | 0 | 0 | 0.10 % | 0 | 0 |
| Conventional VDD drop to catch every write-only cold failure, its overscreen | none needed | none needed | 52.6 mV, 0 | none needed | none needed |
| Cells failing at -40 C, 1.62 V | 16.0 % | 16.5 % | 15.6 % | 17.0 % | 15.0 % |
| Underscreened against 1.62 V, screen at 1.8 V, PG / PU | 0.65 / 0.65 % | 0 / 0 | 4.3 / 4.8 % | 0 / 0 | 0 / 0 |
| Underscreened against 1.62 V, screen at 1.62 V | 0 | 0 | 0 | 0 | 0 |
| Density at the zero-margin shift | 0.043 %/mV | 0.047 %/mV | 0.039 %/mV | 0.049 %/mV | 0.038 %/mV |
| Read SNM sigma, model | 15.4 mV | 14.9 mV | 16.2 mV | 16.4 mV | 15.8 mV |
| Model against transistors, worst margin / signed difference | 0.51 / 0.46 mV | 0.59 / 0.55 mV | 0.33 / 0.50 mV | 0.50 / 0.50 mV | 0.45 / 0.56 mV |

The draw is half-normal (weaker pass gates only), scaled so that about one
cell in ten fails to write at -40 C at every corner. At four corners every
such cell also fails reads, so neither screen underscreens or overscreens any
cell there and no conventional drop is needed. At ff_hot the read threshold
(1140 mV of shift) lies above the write threshold (1067 mV), 2.3 % of the
cells fail to write cold and still read, and the screen acts on them: the
pass-gate test overscreens 1.33 % and the pull-up test 0.83 %, with no escape.
A conventional screen needs 52.6 mV of VDD drop at ff_hot, with no
overscreen. The guard windows say where each test stands for a cell that
reads. At k = 4 and 3 they are positive (the test is harsher than the cold),
and one step milder the pull-up window is negative, so k_PU = 2 lets 0.10 % of
the cells escape at ff_hot. The reference talk's 140 mV and 3.0 % against
10 mV and 0.7 % (conventional against PLT, at SF) has no counterpart on this
cell: at sf the cells that the write screen is aimed at already fail reads.
Against -40 C at 1.62 V the screen at 1.8 V misses 0.65 % at tt and 4.3 to
4.8 % at ff_hot, and the same codes run at 1.62 V miss none. The model by
cause, with populations for the bitline and storage-node contacts and a
conventional drop held from tt, is not built in this tree yet (open list).
The plot below is from the model run of commit f9c0c39 at the earlier codes
(3 and 3), before the read verdict, and was not redrawn.

![Yield model](doc/plots/model_margins.png)

### Tester supply

The screen is set at 25 C and 1.8 V, while the radio runs cold anywhere from
1.62 to 1.98 V. `make supply_range` runs the tracking testbench at 1.62, 1.8
and 1.98 V at the four judged corners, with each cause's marginal cell sized
at tt at that supply for +9 mV at -40 C, and writes `doc/supply_range.md`
(`python3 scripts/supply_range.py --reuse` on commit 7fb7bcc, 23 December
2026, of which six of the 18 runs were kept from an interrupted run of the
same decks on commit 9c08e8e). The harsher test minus the cold at the same
supply, worst cause (mV):

| Corner | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| tt | -20.0 | -21.2 | +33.1 |
| fs_cold | -19.8 | -6.7 | +56.4 |
| sf_hot | -20.8 | -24.9 | +13.1 |
| ss_cold | -16.4 | +0.5 | +68.4 |

At 1.62 V every cause's harsher test is at or below its own cold margin at
every judged corner. At 1.98 V both resistive contacts escape at every
corner, because their cold loss rises with the supply (24, 87 and 142 mV for
the bitline contact at tt) faster than the step, which is k VDD/96. The weak
pass gate tracks at every supply (-16 to -30 mV).

This testbench compares test and cold at one supply. The causes move in
opposite directions with the supply: the weak pass gate's -40 C margin falls
as VDD falls (the 0.99 V cell is -108 mV at 1.62 V and +132 mV at 1.98 V),
while a resistive contact's rises (the 255.3 kOhm cell is about +245 mV at
1.62 V). These figures are from tracking runs at tt with the 1.8 V cells, the
first sizing runs of scripts/supply_range.py on commit 9c08e8e. So a tester at 1.62 V passes contact cells that fail at -40 C at
1.8 or 1.98 V, and a tester at 1.98 V misses contact cells even against a
cold 1.98 V. At codes 4 and 3 no single tester supply, and no pair, covers a
radio that runs cold anywhere from 1.62 to 1.98 V for the resistive causes.
For the weak pass gate alone the yield model finds that the codes run at 1.62 V miss no cell against -40 C at 1.62 V, while the screen at 1.8 V misses up to 4.8 % (ff_hot), so the tester should run the screen at 1.62 V. Every
resistive cell in these runs (186.9 to 701.5 kOhm) is far above the 86 and
36 kOhm at which the contacts start to fail reads at tt, so on this cell the
normal read test rejects them at any supply.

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
the schematic periphery and the extracted array, writes at the setup limit,
the same in the CI run above).

The split at SAE is 584 mV at tt, 422 mV at ss_cold and 528 mV at fs_cold, and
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
write, which covers the settling to 2 mV at every corner, at the codes in use
(6.64 us at most, sf_hot, CI run of commit f55ee38) and at code 7 (6.59 us at most, ss_cold).

The entry testbench (benches/entry.sp, on the step testbench's loads) enters
both modes at the codes in use and again at code 7, each set from its own
operating point, with TCODE set ahead of the mode pin as a tester sets it.
At the codes in use (4 and 3) the rail passes its final level by at most
6.1 mV (pass-gate, ff_hot, CI run of commit f55ee38). At code 7 it passes by 20.6 mV (pass-gate) and 22.5 mV
(pull-up) at ff_hot, over the 20 mV that the design allows, and by 15.7 mV at
most at the other corners (`signoff sim signoff/peat.toml entry` at each
corner, 23 December 2026). Code 7 is not used by the screen, and the case is
listed as open.

### Screen timing

In the test modes the wordline stays up for the whole high phase. The screen
testbench holds two weak cells, one for each mode, made by a series source on
one pass gate (1.02 V, normal margin 17.3 mV at 25 C at tt, less than the
cell's cold loss of about 38 mV, so it fails to write at -40 C), and a third
weak cell with a 263 kOhm bitline contact (-15.8 mV at -40 C and +72.9 mV at
25 C in the tracking bench at tt). Each is written at code 0 and then in the
test modes, and must fail in at least one. The bench also holds two good cells
that pay for the harsher codes. Their sources (0.954 V for the pass-gate test
at k_PG = 4, 0.968 V for the pull-up test) put each a few millivolts of bitline
level above its flip point in its own test, by the slope of 0.8 mV a mV of
shift measured on trial shifts (tracking bench by hand at tt), so each writes
at -40 C, lies just outside its mode's guard window, and must write in its test
mode. A screen that rejects one counts as a screen error. Every other bit is
written in both directions. Writes and reads run at a 2 us test period. The
weak cells read their 0 as a 1 through the sense amplifier (they draw about
5 uA of read current), so on read cycles the bench lifts the pass-gate shift
and closes a bench switch across the contact resistor, and judges the writes
alone.

At tt the bench gives one screen error (CI run above, rail error
0.12 mV). All three weak cells are
caught and both good cells are written. The error is the contact cell's
write at code 0 with TPG high, which is a normal write with a 1 us wordline.
The write driver holds the high bitline only through the NMOS write switch,
and during that wordline the cell's own read current pulls BLB down to
0.65 V while the storage node stalls at 1.38 V. The tracking bench, which sets the codes, holds BLB at
VDD, and there the same cell flips in 8 ns. So in the test modes a slowly
flipping cell meets a weaker write than the DC margin measures, and the high
bitline needs a holder during test-mode writes. The case is open.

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
