# PEAT datasheet

PEAT is a synchronous single-port SRAM of 32 words by 8 bits on SKY130, built
from hand-written transistor netlists, with a pseudo-low-temperature write
screen. A tester at 25 C and 1.8 V weakens every write by a step of k VDD/96,
either by lowering the wordline supply (pass-gate test) or by raising the
write drivers' low bitline level (pull-up test), so that a cell which would
fail to write at -40 C at the tester's supply already fails on the warm
tester. The step comes from a res_high_po ladder and one of two Miller
buffers, which are off in normal mode.

The macro holds a 16 by 16 array of 6T cells with a precharge row and a
replica column, a row decoder with its wordline drivers on VWL, eight 2:1
column multiplexers with latch sense amplifiers, eight write drivers on VBLL,
the control logic and the step generator. Columns 2b and 2b+1 hold bit b, A0
selects the column and A4..A1 the row. The array is drawn, and every figure of
a testbench that holds the array comes from its extracted netlist (wire
capacitance only). The periphery is the transistor-level schematic with
estimated junction areas and wire loads.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | The rising edge samples every input and starts the access. CLK must be low at power-up. |
| CE | in | Access enable. With CE low the cycle does nothing and the bitlines stay precharged. |
| WE | in | 1 writes, 0 reads |
| A4..A0 | in | Word address. A0 selects the column, A4..A1 the row. |
| DIN7..DIN0 | in | Write data, taken on writes only |
| DOUT7..DOUT0 | out | Read data, held until the next read |
| TPG | in | Pass-gate test, static. It wins over TPU. |
| TPU | in | Pull-up test, static |
| TCODE2..TCODE0 | in | Step code k, static. The step is k VDD/96. |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Timing

All inputs are sampled at the rising edge of CLK. The testbenches drive every
input through a kit buffer (sky130_fd_sc_hd__buf_2) and change it at the setup
limit on odd cycles and at the hold limit on even cycles, so every read and
write of the pattern and access runs is made at one of the two limits.

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Clock period, normal mode | 20 | | ns |
| Clock high and low time, normal mode | 10 | | ns |
| Setup of every input before CLK rises | 0.8 | | ns |
| Hold of every input after CLK rises | 0.3 | | ns |
| Clock to valid DOUT, worst corner | | 6 | ns |
| Clock high and low time, test modes | 1 | | us |
| TPG or TPU high to the first test write | 7 | | us |

Clock to valid DOUT, from CLK at half VDD to the last DOUT bit at half VDD,
on two reads that flip every bit, one with its inputs at the setup limit and
one with them changing 0.3 ns after the edge before, with each DOUT on the D
input of a flip-flop (sky130_fd_sc_hd__dfxtp_1) clocked by CLK (access
testbench, CI run of commit 9200408, 24 December 2026):

| Corner | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| Clock to DOUT | 2.14 ns | 3.52 ns | 1.52 ns | 2.72 ns | 2.58 ns |

The hold limit is shorter than the clock-to-output delay of a flip-flop on the
same clock (about 0.4 ns), so the macro can be driven from flip-flops on CLK.
The control timing testbench measured the setup and hold of each input by
bisection, with CLK high and low for 10 ns (`signoff sim signoff/peat.toml
control_timing --corner C`, commit ea77ad3, 24 December 2026, ff at -40 C with
`--corner ff_hot --at vdd=1.62 --at temp=-40`). A positive hold is a time the
input must stay after CLK, and a negative one means it may change before CLK.

| Input | tt | ss_cold | ff_hot | ff, 1.62 V, -40 C | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| Setup CE | 198 ps | 376 ps | 133 ps | 214 ps | 225 ps | 241 ps |
| Setup WE | 179 ps | 297 ps | 127 ps | 182 ps | 193 ps | 235 ps |
| Setup A4..A0 | 116 ps | 272 ps | 51 ps | 132 ps | 118 ps | 148 ps |
| Setup DIN7..DIN0 | 91 ps | 234 ps | 39 ps | 107 ps | 81 ps | 123 ps |
| Hold CE | -60 ps | -76 ps | -46 ps | -51 ps | -62 ps | -66 ps |
| Hold WE | -129 ps | -222 ps | -77 ps | -120 ps | -143 ps | -148 ps |
| Hold A4..A0 | -29 ps | -34 ps | -14 ps | -7 ps | -43 ps | -10 ps |
| Hold DIN7..DIN0 | -16 ps | -22 ps | -1.3 ps | -7 ps | -31 ps | 2.5 ps |

The worst hold is DIN at sf_hot, 2.5 ps, and the worst setup is CE at
ss_cold, 376 ps, both well inside the limits of the table above.

## Normal operation

At the rising edge the input flip-flops take CE, WE and the address. The DIN
flip-flops are clocked only on writes, through a clock gate whose latch is
transparent while CLK is low and precharge is on, so DIN is taken one gate
delay after CLK. The precharge then ends and the selected wordline rises. The
read switches are open between reads, and the sense nodes are held at VDD by
their own pull-ups while PCB is low. On a read the selected column's switch closes as the wordline
rises, a replica row raises RWL with the wordline, and four replica cells pull
the replica bitline down. When it trips a skewed inverter, the selected switch
opens again, SAE fires, the read wordline ends in its row driver, and the
output latch follows the sense amplifier while SAE is high. On a write, the write driver pulls the zero-side bitline of the
selected column to VBLL, and a delay chain ends the wordline. Precharge returns
after the wordline falls.

## Test modes

| TPG | TPU | Mode | Wordline supply VWL | Write low level VBLL |
|---|---|---|---|---|
| 0 | 0 | Normal | VDD through a header | VSS through a footer |
| 1 | x | Pass-gate test | VDD (1 - k/96) from buffer_n | VSS through the footer |
| 0 | 1 | Pull-up test | VDD through the header | k VDD/96 from buffer_p |

The test pins must be set before clocking starts and held, and TCODE should
be set before TPG or TPU rises. A mode is entered at code 0 with the header or
footer still on. About 2 us after TPG or TPU rises the header or footer lets
go, and about 2.2 us later the rail steps to its code. At code 0 the header or
footer stays on. In either test mode the wordline stays high for the whole
high phase of CLK, so that a write is judged as the DC margin judges it. The
screen runs at 25 C and 1.8 V with the fixed codes below and a 2 us test
clock.

| Code | Value | Chosen by |
|---|---|---|
| k_PG | 4 | `make codes` at tt, 1.8 V |
| k_PU | 3 | `make codes` at tt, 1.8 V |

The first test write must come at least 7 us after TPG or TPU rises. On entry
the rail passes its final level by at most 6.1 mV at the codes in
use and settles to within 2 mV of it in at most 6.64 us (entry
testbench on the step testbench's loads, every corner at its own supply and
temperature, CI run of commit f55ee38, 23 December 2026). At code 7, the largest step, the pass-gate rail passes
its level by up to 20.6 mV and the pull-up rail by up to
22.5 mV at ff_hot, against the 20 mV that the design allows. The screen
does not use code 7, and that case is open.

## The screen

The codes are k_PG = 4 and k_PU = 3, chosen once at tt and 1.8 V from the
codes testbench. k_PU is the lowest code at which the pull-up test is at least
as harsh as the cold for the nominal cell and a weak-pass-gate cell. k_PG is
then the lowest code at which every cause's marginal cell (weak pass gate,
255.3 kOhm bitline contact, 414.4 kOhm storage-node contact, each near +9 mV
at -40 C at tt) fails at least one of the two tests, without moving a locked
tracking row past 40 mV. The signed difference, test margin minus -40 C
margin (negative is harsher), pass-gate test and pull-up test, is the guard
window this costs (tracking testbench at 1.8 V, `signoff sim signoff/peat.toml tracking` on the tree of commit 27f4d8d, 23 December 2026, the same as the CI run of commit f55ee38 at the three locked corners):

| Corner | Nominal | Weak pass gate | Bitline contact | Storage-node contact |
|---|---|---|---|---|
| tt | -30.7 / -9.6 mV | -24.8 / -14.0 mV | -21.2 / +31.2 mV | -46.5 / -16.8 mV |
| fs_cold | -30.9 / -9.6 mV | -24.8 / -18.0 mV | -6.7 / +53.1 mV | -22.7 / +20.9 mV |
| sf_hot | -30.7 / -9.8 mV | -24.9 / -9.8 mV | -35.6 / +10.5 mV | -68.9 / -50.6 mV |
| ss_cold | -30.5 / -10.1 mV | -21.8 / -14.6 mV | +0.54 / +48.6 mV | -12.8 / +10.0 mV |

Every marginal cell fails at least one test at tt, fs_cold and sf_hot. At
ss_cold the bitline contact's harsher test is 0.54 mV milder than its cold,
and no fixed pair of codes that keeps the locked rows catches it (k_PG = 5
puts the nominal cell's pass-gate test 47.4 mV from the cold). This is an
open item.

Every cell that these tests are aimed at also fails reads. A cell's bitline
split at SAE must exceed the sense amplifier's offset plus six sigma (77.7 mV
at tt), and a weak pass gate fails that from 867 mV of shift, a bitline
contact from 86 kOhm and a storage-node contact from 36 kOhm, all well short
of the defects that stop a write at -40 C. The normal read test at 25 C
therefore rejects them at four corners. At ff_hot the read threshold lies
above the write threshold, and the screen acts on cells that read. The yield model, on an accelerated population of 4,000 weak-pass-gate
cells, gives (CI run of commit f55ee38, 23 December 2026):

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

Each test is judged against -40 C at the tester's own supply, so a cell that
fails to write at -40 C only at a lower supply can pass both write tests at
1.8 V, as 0.65 % of the model's cells do at tt and 4.3 to 4.8 % at ff_hot
(the 1.62 V rows of the table above).

The tester supply is treated in the README (section Tester supply) and in
`doc/supply_range.md`. In short, at 1.62 V every cause's harsher test is at or
below its own cold margin at every judged corner, at 1.98 V both resistive
contacts escape by 9 to 68 mV, and the causes move in opposite directions
with the supply, so no single tester supply covers a radio that runs cold
anywhere from 1.62 to 1.98 V for the resistive causes. These cells fail reads
at every supply.

## March C- controller

The screen is run by peat_march, a synthesisable SystemVerilog controller on
the 50 MHz system clock. It runs March C- over the 32 words, first on the
background 0x00 and then on 0x55:

{up w0; up r0,w1; up r1,w0; down r0,w1; down r1,w0; up r0}

w0 writes the background and w1 its inverse, so every run makes 640 accesses.
The controller drives every macro pin from its own registers, including CLK,
which it divides from the system clock.

### Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | System clock, 50 MHz |
| rst_n | in | Synchronous reset, active low. Every output is 0 after it. |
| start | in | Starts a run when sampled high while busy is low |
| test_pg, test_pu | in | Mode, sampled with start. Both low is normal mode, test_pg wins over test_pu. |
| busy | out | High from start to done |
| done | out | Set at the end of a run and held until the next start |
| pass | out | Set at start and cleared by the first miscompare. Valid while done is high. |
| fail_address[4:0] | out | Word of the first miscompare |
| fail_bit[2:0] | out | Lowest failing bit of that word |
| macro_clk | out | Macro CLK |
| macro_ce, macro_we, macro_a[4:0], macro_din[7:0] | out | Macro CE, WE, A4..A0 and DIN7..DIN0 |
| macro_dout[7:0] | in | Macro DOUT7..DOUT0 |
| macro_tpg, macro_tpu, macro_tcode[2:0] | out | Macro TPG, TPU and TCODE2..TCODE0 |

| Parameter | Default | Meaning |
|---|---|---|
| K_PG | 4 | Code driven on TCODE in the pass-gate test |
| K_PU | 3 | Code driven on TCODE in the pull-up test |
| TEST_HALF_CYCLES | 50 | Test-mode CLK high and low time, in system cycles (1 us) |
| SETTLE_CYCLES | 350 | Wait after TPG or TPU rises, in system cycles (7 us) |

The default codes must be the ones that `make codes` chose. The testbench reads
the chosen codes and fails if TCODE differs from them.

### A screen run

In normal mode the macro CLK runs at 25 MHz (40 ns period, 20 ns high and low).
In either test mode it runs at the 2 us test period with 1 us high and low.
CE, WE, A and DIN change on the falling edge of the macro CLK, so they meet
the 0.8 ns setup and 0.3 ns hold with half a macro period to spare. DOUT of a
read is compared at the next falling edge, 20 ns or 1 us after the rising
edge, well after the 6 ns clock-to-output limit. On reads DIN carries the
expected word, which the macro ignores.

A test-mode run goes as follows:

- TCODE is set when start is taken, and TPG or TPU rises one cycle later, so
  the code is static when the mode is entered.
- The controller waits SETTLE_CYCLES with CLK low, sets up the first write and
  raises CLK half a test period later. The first write is therefore 7.98 us
  after TPG or TPU rises.
- The 640 accesses follow, one a CLK period. The first miscompare latches
  fail_address and fail_bit, and the run continues to the end.
- CE falls with the last falling edge, TPG and TPU fall one cycle later, and
  done rises. TCODE keeps its value until the next start.

A normal-mode run is the same without TCODE, TPG, TPU and the wait.

| Mode | System cycles, start to done | Duration |
|---|---|---|
| Normal | 1,283 | 25.7 us |
| Pass-gate or pull-up test | 64,352 | 1.287 ms |

The cycle counts are printed by the testbench (`bash tb/run.sh`, log in
build/march/bench.log). A full screen of both test modes takes 2.57 ms.

### Verification

The testbench (`make march`) runs the controller against a behavioural model
of the macro at 25 C and at -40 C. The model flags every setup or hold
violation, a clock high or low time below the normal-mode or test-mode
minimum, a write less than 7 us after TPG or TPU rose, a test pin that moves
while CLK is high and a TCODE change in a test mode. Its DOUT is unknown from
each read edge until 6 ns later. A checker compares every access with March
C- element by element (operation, address order and write data), because an
address counter that skips a word in a down element passes a clean memory and
every cell fault. The model's cells can be set to fail to write only in the
pass-gate test, only in the pull-up test or only at -40 C, or to stick at 0 or
1. A cell that fails to write keeps its old value.

| Case | Normal, 25 C | Pass-gate | Pull-up | Normal, -40 C |
|---|---|---|---|---|
| Clean memory | pass | pass | pass | pass |
| Pass-gate-only cell, word 12 bit 3 | pass | 12, bit 3 | pass | not run |
| Pull-up-only cell, word 19 bit 6 | pass | pass | 19, bit 6 | not run |
| Cold-only cell, word 5 bit 1 | pass | not run | not run | 5, bit 1 |
| Marginal cell (all three), word 26 bit 4 | pass | 26, bit 4 | 26, bit 4 | 26, bit 4 |
| Stuck at 0, word 31 bit 0 | 31, bit 0 | 31, bit 0 | 31, bit 0 | not run |
| Stuck at 1, word 0 bit 7 | 0, bit 7 | 0, bit 7 | 0, bit 7 | not run |
| Stuck cells at 9.1, 9.6 and 20.3 | 9, bit 1 | not run | not run | not run |

With both TPG and TPU requested, the pass-gate-only cell is found as in the
pass-gate test. The bench prints `failures`, the sum of wrong reports, stream
errors and model violations. The reset test starts Icarus with every signal
unknown, applies the reset, runs one screen in each mode and prints
`unknown_outputs`, the number of output bits that are X or Z in any cycle
after the first reset edge. Both are 0 with the codes at k_PG = 4 and k_PU = 3
(`signoff sim signoff/peat.toml march --corner tt`).

## Measured figures

The figures come from the CI run of commit 9200408, 24 December 2026 (`bash .ci/run`), with the
extracted array in every testbench that holds it, unless another run is named.

| Figure | Condition | Value | Run |
|---|---|---|---|
| Pattern bit errors | every corner | 0 | pattern, five corners |
| Clock to valid DOUT | ss_cold (worst), reads that flip every bit, each DOUT on a flip-flop's D input | 3.52 ns | access, five corners |
| Split at SAE | ss_cold (worst corner), 20 mismatch samples | 422 mV, 409 mV | access |
| Read errors | 20 mismatch samples at tt and fs_cold | 0 | access |
| Supply current, alternating write and read at 50 MHz | tt, random words at random addresses each written and read back, the larger of the two input timings, each DOUT on a flip-flop's D input | 96.59 uA | supply, tt |
| Standby current, clock stopped | ff_hot | 1.08 uA | standby, ff_hot |
| Read SNM | sf_hot (worst) | 226.6 mV | read_snm, five corners |
| Read SNM, mean - 3 sigma | sf_hot, 30 samples | 148.5 mV | read_snm |
| Step error, every code and both buffers | 25 C, 1.8 V, worst section fs | 0.23 mV | step, five corners |
| Step error, mean + 3 sigma | tt, 20 samples | 4.48 mV | step |
| Phase margin, pass-gate and pull-up buffers, real rail load | ff_hot (worst) | 61.0 and 57.8 deg | loop, five corners |
| DC loop gain, pass-gate and pull-up buffers | sf_hot (worst) | 61.7 and 61.8 dB | loop, five corners |
| Tracking, pass-gate test at 25 C against normal at -40 C | fs_cold (worst), 1.8 V | 30.87 mV | tracking |
| Tracking, pull-up test at 25 C against normal at -40 C | ss_cold, 1.8 V | 14.62 mV | tracking |
| Harsher test minus cold, worst marginal cell of every cause | ss_cold (worst), 1.8 V | +0.54 mV (open) | tracking, four corners |
| Screen errors, weak cells caught, good cells written | tt, 2 us test clock | 1 (open), 3, 2 | screen, tt |
| Test rail against its nominal level before the wordline falls | tt, 2 us test clock | 0.12 mV | screen, tt |
| Rail past its final level on entry, codes in use | ff_hot (worst) | 6.10 mV | entry, five corners |
| Settling to 2 mV after TPG or TPU rises, codes in use | sf_hot (slowest) | 6.64 us | entry, five corners |
| Rail past its final level on entry, code 7 | ff_hot (worst) | 20.6 and 22.5 mV | entry, five corners |
| Model against transistors, each margin | ss_cold (worst) | 0.59 mV | model, five corners |
| Model against transistors, signed difference | sf_hot (worst) | 0.56 mV | model, five corners |
| Overscreened fraction, model | fs_cold and sf_hot (judged), ff_hot | 0, 0, 1.33 % | model |
| Bitline capacitance, array alone | ss_cold (worst) | 15.82 fF | array configuration |
| March C- bench failures and unknown outputs after reset | RTL | 0 and 0 | march |
| Controller flow violations, setup and hold slack | slow and fast Liberty, 5 % derate | 0, 9.93 ns, 0.16 ns | flow |
| Step generator current, normal mode | tt | 0.0003 uA | step, tt |
| Step generator current, pass-gate and pull-up tests | tt | 74 and 816 uA | step, tt |

The supply testbench writes eight random words at random addresses, drawn with
a fixed seed, and reads each back at once, with each DOUT on the D input of a
flip-flop (sky130_fd_sc_hd__dfxtp_1) clocked by CLK. The average is taken over
those 16 accesses. It makes the same accesses twice in one run. In the first
pass each write's inputs change 0.8 ns before its edge and each read's 0.3 ns
after the edge before. In the second every input changes 0.3 ns after the edge
before, as flip-flops on CLK drive them, and the row takes the larger of the
two. The table is from the CI run above, and the supply columns are the same in
the supply testbench at tt on commit ea77ad3.

| Group | Supply at 50 MHz, tt, writes at the setup limit | Supply at 50 MHz, tt, inputs from flip-flops | Standby, ff_hot |
|---|---|---|---|
| Control | 41.73 uA | 41.57 uA | 0.33 uA |
| Array and precharge | 28.52 uA | 26.85 uA | 0.09 uA |
| Write drivers | 10.59 uA | 8.02 uA | 0.11 uA |
| Sense and output | 6.69 uA | 6.63 uA | 0.25 uA |
| Step generator and wordline rail | 4.64 uA | 4.63 uA | 0.22 uA |
| Decoder | 4.42 uA | 4.44 uA | 0.09 uA |
| Total | 96.59 uA | 92.13 uA | 1.08 uA |

## Area

| Item | Size | Area |
|---|---|---|
| Bitcell | 5.1 x 3.0 um | 15.3 um2 |
| 16 x 16 cells | 81.6 x 48.0 um | 3,917 um2 |
| Array with taps, replica column and precharge row | 89.73 x 53.82 um | 4,829 um2 |
| March C- controller, placed and routed on sky130_fd_sc_hd | 7,377 um2 die | 3,423 um2 of cells (463 instances) |

The periphery is not drawn.

## Plots

![Write margin against temperature](plots/margin_temperature.png)

The normal-mode margin of the nominal cell rises with temperature, by 37 mV
from -40 C to 25 C at tt (bitcell testbench, `make plots`). At 25 C both test
modes at code 3 bring it below its -40 C value (dashed, from the codes run).
Code 3 is enough for the nominal and weak-pass-gate cells, and the
bitline-contact cell sets the pass-gate code in use, k_PG = 4.

![Write margin against test code](plots/screen_codes.png)

The margins at every code come from the codes testbench at tt and 1.8 V
(`make codes`, which also draws this plot), for the nominal cell and the
marginal cell of each cause. The dashed lines are the normal margins at
-40 C. The pass-gate margin falls by about 17 mV a code and the pull-up
margin by about 16 mV a code. Code 3 is the first at which the nominal and
weak-pass-gate cells' test margins lie below their cold margins in both
modes. The bitline-contact cell's pass-gate margin is still above its cold
margin at code 3 (15.2 against 9.1 mV), so that cell sets k_PG = 4.

![Step error against code](plots/step_error.png)

The step error of both buffers at every code and corner, at 25 C and 1.8 V
(step testbench, `make plots`).

![Read access](plots/read_access.png)

A read of a 1 on bit 0 at tt with the extracted array (access testbench,
`make plots`). The replica trips, SAE fires and DOUT follows about 2 ns after
CLK. The low bitline still falls to near 0 V because the wordline needs about
300 ps to fall after the trip.

![Read butterfly](plots/read_butterfly.png)

The two half-cell transfer curves under read conditions at tt (read_snm
testbench, `make plots`).

![Model margins at -40 C](plots/model_margins.png)

The -40 C normal margins of the model's 4,000 cells at tt, with the cells that
fail the pass-gate test at k = 3 marked (`make model`). The plot is from the
model run of commit f9c0c39 at the earlier codes 3 and 3, before the read
verdict, and was not redrawn.

![Array layout](plots/array_layout.png)

![Cell close-up](plots/cell_closeup.png)

A 2 x 2 block of cells and a tap row from the same GDS (`make layout_plot`).
