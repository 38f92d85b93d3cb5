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

RESULTS_TABLE

## Commands

The main job writes and reads the whole pattern through the macro at the
typical corner:

    make pattern

The tests, as CI runs them, are the unit tests, the whole sign-off run and the
list of open items:

    make test

The project needs these tools on PATH: `signoff` (the sign-off command, which
judges every row of the specification), `ngspice` 45, `python3` with pytest,
and the SKY130 kit under `$PDK_ROOT`. `signoff run` prints one verdict as its
last line, and only SIGNOFF PASS is signed off. While rows are still open,
the expected verdict is SIGNOFF OPEN, and `signoff/pending` lists each open
row with its measured value and reason.

Other targets: `make codes` reruns the typical-corner sweeps and rewrites
`benches/screen_codes.sp` (not run in CI), and `make netlists` regenerates the
array, the macro body and the generated testbenches.

## Design notes

DESIGN_NOTES

## Documents

- `doc/datasheet.md`: ports, timing, modes and measured figures.
- `doc/design_review.rst`: the review findings and the tests that cover them.
- `doc/failures.md`: design failures met on the way, with cause and fix.
