# PEAT datasheet

PEAT is a synchronous single-port SRAM of 32 words by 8 bits with a
pseudo-low-temperature write screen. Every figure below comes from the
transistor-level schematic with estimated junction areas and wire loads. The
array is not drawn yet, so no figure is from an extracted layout.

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
| Clock high time, test modes | 2 | | us |

The hold limit is shorter than the clock-to-output delay of a flip-flop on the
same clock (about 0.4 ns), so the macro can be driven from flip-flops on CLK.
The control testbench measured the setup and hold of each input by bisection
(`signoff sim signoff/peat.toml control_timing`), with these worst values:

| Input | Setup tt | Setup ss_cold | Hold tt | Hold ss_cold |
|---|---|---|---|---|
| CE | 156 ps | 293 ps | -43 ps | -68 ps |
| WE | 186 ps | 302 ps | -161 ps | -264 ps |
| A4..A0 | 86 ps | 226 ps | -23 ps | -39 ps |
| DIN7..DIN0 | 73 ps | 201 ps | -11 ps | -26 ps |

## Normal operation

At the rising edge the input flip-flops take CE, WE and the address. The DIN
flip-flops are clocked only on writes, through a clock gate whose latch is
transparent while CLK is low, so DIN is taken one gate delay after CLK. The
precharge then ends and the selected wordline rises. On a read, SAE fires from
a delay chain, the read switches open, the latch sense amplifier resolves and
the output latch follows it while SAE is high. The wordline ends shortly after
SAE. On a write, the write driver pulls the zero-side bitline of the selected
column to VBLL, and a second delay ends the wordline. Precharge returns after
the wordline falls.

## Test modes

| TPG | TPU | Mode | Wordline supply VWL | Write low level VBLL |
|---|---|---|---|---|
| 0 | 0 | Normal | VDD through a header | VSS through a footer |
| 1 | x | Pass-gate test | VDD (1 - k/96) from buffer_n | VSS through the footer |
| 0 | 1 | Pull-up test | VDD through the header | k VDD/96 from buffer_p |

The test pins must be set before clocking starts and held. At code 0 the header
or footer stays on. In either test mode the wordline stays high for the whole
high phase of CLK, so that a write is judged as the DC margin judges it. The
screen runs at 25 C and 1.8 V with the fixed codes below and a slow clock.

| Code | Value | Chosen by |
|---|---|---|
| k_PG | 2 | `make codes` at tt, 1.8 V |
| k_PU | 3 | `make codes` at tt, 1.8 V |

## Measured figures

All figures are from the schematic with estimated junction areas and wire
loads. Each row names the `signoff sim signoff/peat.toml` bench and corners
that made it (`--samples 0` unless samples are given).

| Figure | Condition | Value | Run |
|---|---|---|---|
| Clock to valid DOUT | ss_cold (worst) | 2.41 ns | access, five corners |
| Clock to valid DOUT | tt | 1.72 ns | access, tt |
| Pattern bit errors | every corner | 0 | pattern, five corners |
| Supply current, alternating write and read at 50 MHz | tt | 98.25 uA | supply, tt |
| Standby current, clock stopped | ff_hot | 16.6 uA | standby, ff_hot |
| Read SNM | sf_hot (worst) | 226.6 mV | read_snm, five corners |
| Read SNM, mean - 3 sigma | sf_hot, 30 samples | 148.5 mV | read_snm |
| Step error, every code and both buffers | 25 C, 1.8 V, worst section ss | 0.18 mV | step, five corners |
| Step error, mean + 3 sigma | tt, 20 samples | 4.08 mV | step |
| Phase margin, pass-gate and pull-up buffers | worst corner | 87.3 and 58.1 deg | loop, five corners |
| DC loop gain, pass-gate and pull-up buffers | worst corner | 64.3 and 62.5 dB | loop, five corners |
| Test rail settling after TPG or TPU rises | tt, fixed codes | 0.65 us | screen, tt |
| Test rail error before the wordline falls | tt, 4 us test clock | 0.07 mV | screen, tt |
| Step generator current, normal mode | tt | 0.008 uA | step, tt |
| Step generator current, pass-gate and pull-up tests | tt | 76 and 842 uA | step, tt |

## Plots

![Write margin against test code](plots/screen_codes.png)

The margins at every code come from the codes testbench at tt and 1.8 V
(`make codes`, which also draws this plot with `scripts/plot_codes.py`). The
dashed line is the normal margin at -40 C. The pass-gate margin falls by about
16.7 mV a code and the pull-up margin by about 16.2 mV a code, so the nearest
codes are k_PG = 2 (5.4 mV above the cold margin) and k_PU = 3 (8.1 mV below
it, against 8.2 mV above it at code 2).
