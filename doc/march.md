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
