# PEAT datasheet

PEAT is a synchronous single-port SRAM of 32 words by 8 bits with a
pseudo-low-temperature write screen. The array is drawn, and every figure of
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
precharge then ends and the selected wordline rises. The read switches are
open between reads, and the sense nodes are held at VDD by their own pull-ups
while PCB is low. On a read the selected column's switch closes as the wordline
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

The test pins must be set before clocking starts and held. A mode is entered
at code 0 with the header or footer still on. About 2 us after TPG or TPU rises
the header or footer lets go, and about 2.2 us later the rail steps to its code.
The first test write must come at least 7 us after TPG or TPU rises, which
covers the settling to 2 mV at code 7 at every corner (6.5 us at sf_hot). At
code 0 the header or footer stays on. In either test mode the wordline stays high for the whole
high phase of CLK, so that a write is judged as the DC margin judges it. The
screen runs at 25 C and 1.8 V with the fixed codes below and a slow clock.

| Code | Value | Chosen by |
|---|---|---|
| k_PG | 2 | `make codes` at tt, 1.8 V |
| k_PU | 2 | `make codes` at tt, 1.8 V |

## Measured figures

The figures come from the CI run of 23 December 2026 on a fresh clone of commit 9e56662
(`signoff run signoff/peat.toml`), with the extracted array in every
testbench that holds it, unless another run is named.

| Figure | Condition | Value | Run |
|---|---|---|---|
| Clock to valid DOUT | ss_cold (worst) | 3.51 ns | access, five corners |
| Clock to valid DOUT | tt | 2.15 ns | access, tt |
| Split at SAE | ss_cold (worst corner), 20 mismatch samples | 418 mV, 409 mV | access |
| Pattern bit errors | every corner | 0 | pattern, five corners |
| Supply current, alternating write and read at 50 MHz | tt | 96.1 uA | supply, tt |
| Standby current, clock stopped | ff_hot | 1.07 uA | standby, ff_hot |
| Read SNM | sf_hot (worst) | 226.6 mV | read_snm, five corners |
| Read SNM, mean - 3 sigma | sf_hot, 30 samples | 148.5 mV | read_snm |
| Step error, every code and both buffers | 25 C, 1.8 V, worst section fs | 0.23 mV | step, five corners |
| Step error, mean + 3 sigma | tt, 20 samples | 4.48 mV | step |
| Phase margin, pass-gate and pull-up buffers, real rail load | ff_hot (worst) | 61.0 and 57.8 deg | loop, five corners |
| DC loop gain, pass-gate and pull-up buffers | sf_hot (worst) | 61.7 and 61.8 dB | loop, five corners |
| Test rail overshoot on entry, codes in use | tt | 0.01 and 0.47 mV | screen, tt |
| Test rail settling to 2 mV after TPG or TPU rises | tt, codes in use | 4.57 and 4.67 us | screen, tt |
| Test rail settling to 2 mV, code 7 | sf_hot (slowest) | 6.5 us | hand runs on the step bench loads |
| Test rail against its nominal level before the wordline falls | tt, 2 us test clock | 0.16 mV | screen, tt |
| Step generator current, normal mode | tt | 0.0003 uA | step, tt (hand run) |
| Step generator current, pass-gate and pull-up tests | tt | 74 and 816 uA | step, tt (hand run) |

## Plots

![Write margin against test code](plots/screen_codes.png)

The margins at every code come from the codes testbench at tt and 1.8 V
(`make codes`, which also draws this plot with `scripts/plot_codes.py`), for the
nominal cell and for a marginal cell whose normal margin at -40 C is 8.9 mV.
The dashed lines are the normal margins at -40 C. The pass-gate margin falls by
about 17 mV a code and the pull-up margin by about 16 mV a code. At code 2 the
pass-gate margins lie 3.2 mV (nominal) and 6.6 mV (marginal) above the cold
margins, and the pull-up margins 6.8 and 3.8 mV above them, so k_PG = 2 and
k_PU = 2.
