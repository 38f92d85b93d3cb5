# Design failures

Each entry is a failure met while designing, with its cause and the fix taken.

## Step generator

- buffer_n had 14 degrees of phase margin at code 7. The right-half-plane zero of the Miller capacitor sat against a weak output transconductance. We added a 6 kOhm nulling resistor and raised the output load current.
- Loop gain at code 1 was 55 dB at the hot corners. The output PMOS was in strong-inversion triode with 19 mV across it, so the second stage lost 17 dB. The device was widened to 600/0.35 so that it runs near weak inversion with a 20 uA load.
- The wide output device then cut the code-7 phase margin to 30 to 40 degrees, because its gate capacitance weakened the pole splitting. The pair current was halved and the Miller capacitor raised to 3 pF.
- First-stage gain fell to 70 dB after the pair current was halved. The cascode bias branch moved with it and pushed the bottom mirror into triode. The bias branch and its resistor (80 kOhm) were resized.
- buffer_n lost gain at ff_hot because the PMOS cascode left saturation. Wider top sources and cascodes lowered their saturation voltage.
- buffer_p had 54 dB of loop gain at sf_hot, because the fold current sinks were near saturation. They were lengthened to 24/8 with 16/2 cascodes.
- The step was 0.86 mV low at code 7. The ladder's middle transmission gate (4/8 um) had about 1.9 kOhm on-resistance with only 0.9 V of drive. It was widened to 24/48 um.
- A bench parameter named `ln` clashed with ngspice's ln() function and was renamed.
- The first entry sequencer released the rail 135 ns after entry, and VWL still dipped to 1.25 V. Larger gate capacitors and three long PMOS in series slowed each stage to about 2 us.
- With the header held at code 0, buffer_n's gate node only reaches 1.4 V, so an abrupt header release let the 20 uA load pull VWL to 1.45 V. The header gate now rises slowly.
- STEP arrived while the header was still letting go, and the rail dipped by 28 mV at code 2 and 216 mV at code 7. The STEP stage was slowed.
- At fs_cold the footer let go before buffer_p was up, and VBLL passed its level by 232 mV. The footer now releases slowly and RELEASE comes later.
- Devices of 0.42 x 20 um fail the kit's model check (negative PCLM) at ss and -40 C, which voided every bench with the step generator at ss_cold. Every long device is now 0.55 x 20 um.
- A 60 um output device in buffer_n left 56.8 dB of loop gain at sf_hot, so it is 150 um. A 1 pF Miller capacitor then gave 35 to 40 deg at code 7, so it is 26 x 26 um with a 12 um nulling resistor.
- At code 7 the pass-gate rail still passes its final level by 20.7 mV at ff_hot on entry, because buffer_n's gate node sits at its floor at code 0. A slow STEP edge (fs_cold then 20.9 mV) and a 1 pF filter on buffer_n's input (ff_hot 23.5 mV) were tried and taken out. The codes in use pass by 0.1 mV at most, and the case is listed as open.
- The sequencer first reused the names of the tap-select inverters, and was renamed.

## Bitcell and column

- With a minimum-length pull-up the cell wrote more easily at -40 C than at 25 C (cold loss -7.5 mV at tt), so there was nothing for the screen to track. A 0.42/2 pull-up gives a cold loss of 37 mV. With a pull-up this weak the flip is set by the ratio of the opposite pull-down to its pass gate, so the loss is the same at every process section.
- The first write-margin deck had no VDD source, so its numbers meant nothing. The source was added.
- The rotated read-SNM curves read points outside the butterfly, where the forced input lay beyond the rails, and SNM was not monotonic in pull-down width. Points whose forced input leaves 0 to VDD are now masked.
- bitcell.sp failed because a result vector cannot be created in another plot after an analysis. The result vectors are made in the first plot.
- In column.sp the DOUT fall measure found nothing at ff_hot, because DOUT fell before its window. The output latch gets an initial condition and the windows open at the clock edges.
- SAE 1.3 ns after the edge gave a 1.85 V split, and 0.55 ns left ss_cold at 68 mV. The column bench uses 0.65 ns.

## Control and decoder

- The control bench stopped with "timestep too small" on the clock edge after an idle cycle. A series shunt did not help, and the cause was not found. The step is capped at 10 ps in that bench.
- CLK to PCB was 0.49 ns and CLK to the wordline at 90 % was 1.19 ns at tt, because the PCB driver (PMOS 3 um) was too weak for 150 fF. The driver is now 8/2 um with wider NOR pull-downs, and the wordline driver and NAND2 were widened. CLK to the wordline is now 0.93 ns.
- WE setup was 337 ps, because the CE and WE latch node drove three gates through a minimum PMOS stack and fell back when CLK rose. An inverter now buffers the storage node and the latch pull-ups are 0.64 um. CE falling setup had the same cause and fix.
- WLEN to SAE was 0.94 ns, short of the planned 1.0 to 1.2 ns. The chain capacitor was widened from 1.2 to 1.5 um.
- The control bench generated one instance name twice, read "11 -1" as 10 in a `compose`, and lost vectors made after an analysis. Each was fixed in the bench.
- With the read switches gated by ACC the selected column glitched off, because A0Q settles after ACC, and reads failed. They are gated by XEN, which opens both columns for the access.
- Gated by WLEN, the read switches reconnected after a write wordline had ended and shorted two columns through the sense nodes, a 58 uA draw after each write. XEN follows PCB on writes.
- The read switches closed before SAE fell, until ACC was added to the SAE gate.
- An internal node named xen was the same net as XEN, because SPICE ignores case. It was renamed.
- The first replica row led the wordline by 370 ps at ss_cold, so the split fell to 80 to 117 mV and eight reads failed. A quarter-size replica row driver gives 227 mV there.
- Reads still cost about 0.76 pC each with the replica timing, because the wordline needs about 300 ps to fall after the trip while a cell pulls its bitline at about 5 mV/ps. The supply row was missed at 101.8 uA.
- With the replica timing both read-switch lines (16 switch gates and 90 um of wire each, about 3 uA each at 50 MHz) swung on every access, reads and writes alike, because the switches were closed between accesses so that the precharged bitlines would recharge the sense nodes. The switches now stay open between reads, only the selected column's closes on a read (from XEN to DET), and two PMOS on PCB precharge each sense amplifier's nodes. Supply at tt fell to 96.1 uA (supply bench). A draft that gated the new pull-ups with SAE was dropped before it was run, since they would have pulled against the cell through the closed switch until SAE; they follow PCB, which is high for the whole access.

## Integration

- The tracking bench first swept BL0 with a DC sweep over the whole array. The operating point left the 256 latches at their metastable point, with or without `.nodeset`, and every sweep step then took gmin stepping (45 s a step). A source of 1 mOhm in series with one of 1 TOhm also made the matrix ill-conditioned. The sweep is now a slow transient ramp (1 mV/ns) from cells set by `.ic`, and the series elements are 1 Ohm and 1 GOhm.
- The tracking deck lost its supply level and margins between analyses, because each analysis opens a new plot. Results that later analyses need are kept as control variables.
- The first tt pattern run was killed after 36 minutes at 4.9 GB. It kept every node of the macro and, with no TMAX, ngspice capped its step at the 50 ps TSTEP. The whole-macro benches now save only the nodes that their measures read, give TMAX (0.5 ns for the pattern), start from a supply ramp with `uic` instead of an operating point that needed gmin stepping, and use KLU. The tt pattern then took 19 minutes and 2.3 GB.
- The first `make codes` run timed out after 60 minutes. It ran nine 1.85 us margin ramps on the whole array with the default solver while four other runs shared the machine, and the pass-gate ramps at the higher codes took 7 to 11 minutes each. The codes bench now runs with KLU and may take 120 minutes, which suits a make target that CI does not run.
- `make codes` reported a failed run after a complete one, because scripts/codes.py looked for the log under `codes/tt/` while signoff names the folder after the corner and the row's supply (`codes/tt_vdd_1.8/`). The path was corrected, and the script now fails only on a missing log or value, not on signoff's exit code alone.
- With precharge off, the 1 mV/ns ramp still read the flip 7.0 mV (25 C) and 6.5 mV (-40 C) below a DC sweep of BL0 on the bitcell bench netlist at tt (864.9 against 871.9 mV), because the cell slows near its flip point and the ramp has moved on before the storage node crosses half VDD. Slower ramps closed the gap (0.1 mV/ns 1.6 mV, 0.05 mV/ns 1.0 mV, 0.025 mV/ns 0.6 mV low), and the tran step (1, 2 and 5 ns) moved the result by under 0.07 mV. A whole sweep at 0.025 mV/ns would take 35 us, so the benches now find each cell's flip with the coarse ramp and then sweep 15 mV above to 3 mV below it at 0.025 mV/ns.
- LVS refused the first array schematic because it held ideal wire capacitors. Extraction now supplies them, and the generator writes none.
- The screen bench's own array, named peat_array, was replaced by the drawn one as soon as the array got a layout, so the weak cells vanished. The bench now names its array, core and macro screen_array, screen_core and screen_macro, and gives its array the extracted wire capacitances.
- After the entry sequencer went in, the tracking bench measured the test modes before they had stepped (VWL 1.796 V at code 2, tracking 35 and 37 mV at tt), because it waited 1 us. It now waits 7.5 us, and both cells' fine windows share one transient so that the wait is paid once a mode.
- Hand runs of decks copied out of signoff's run folders, without signoff's start-up file (`set ngbehavior=hsa`), spent 180 s expanding the macro instead of 7 s and gave other figures (the step bench's worst error at tt, sample 1, read 1.59 against 0.82 mV). Hand runs now point SPICE_USERINIT_DIR at the .spiceinit that signoff writes.
- Each of the step bench's 22 operating points starts cold, fails plain Newton with the loop closed, and took about 2.5 s in gmin stepping. Starting each code from the last through a DC sweep of a coded source fell into gmin stepping at every point and moved the levels by up to 0.6 mV. Source stepping (`gminsteps=0`) matched gmin stepping at tt, sample 1, but in the CI run of commit 2ad3071 it failed in 5 of 25 runs and ngspice fell back to its transient operating point, which signoff flagged. Rerun by hand at ff_hot, that fallback gave 0.18 mV against 0.11 mV with gmin stepping, and 0.53 and 1.33 mV with 10 gmin steps or 20 source steps, so an operating point reached that way may not be settled. Source stepping was dropped. The bench now goes straight to gmin stepping (`noopiter`, same figures at every corner), and the pull-up test writes a word of four zeros and four ones, so that each operating point loads VBLL through both bitline sides and 7 operating points replace 14.
- Most of a tracking run was spent in the 7.5 us entry of each test mode at a 2 ns step, twice a mode. A 5 ns step moved no margin or tracking figure by more than 0.5 mV at tt and 0.2 mV at fs_cold, sf_hot and ss_cold, and cut the run by about 40 %; a 10 ns step moved the 25 C margin by 26 mV and was not taken.
- CI on a fresh clone took 180.9 and then 186.2 CPU-minutes on two runs of the same circuits, over its 180. Iteration counts (`rusage`) on hand runs showed where the time went. The access bench spent a tenth of its run on an idle cycle before the first write and on a read that the edge capturing the last read started, and the tracking bench spent most of each test-mode transient waiting out the step generator's 4 us entry, twice a mode, at a 5 ns step. The access bench now writes at the first edge and deselects the macro after the last read (6,235 against 6,981 iterations at tt), and the tracking bench starts with the entry sequencer's timing capacitors charged (15,345 against 21,887 at fs_cold). Tried and not taken: trtol 1.5 and 2 in the access bench (the fs_cold split moved by 1.5 % and the fs_cold access time by 1.0 %), TMAX 1 ns there (2.7 % fewer iterations), TMAX 5 ns in the pattern (0.4 %), gminfactor 2 and node sets on the rails in the step bench (1.8 % fewer and none), itl4 from 5 to 100 (no change), and input sources as B-source PWLs without breakpoints, which merged the hold-time input changes into the clock edge and gave 12 read errors. The next CI then took 200.6 CPU-minutes on a host that ran the unchanged pattern 16 % slower, and a later one with the same decks 171.2 CPU-minutes and 25.9 minutes.
- Holding the tracking bench's entry sequencer stepped through a 1 Ohm resistor from its timing capacitors to VDD, switched by `alter` between analyses, stopped the transient at 0.7 ns with "timestep too small" on a body node of the step generator, and through 1 kOhm it ran past five minutes without finishing. The capacitors now start charged by `.ic`, which acts in every analysis, so the normal-mode sweeps see the sequencer reset in their first nanoseconds. Their margins moved by at most 0.17 mV.
- The codes nearest to the cold margin in either direction (2 and 2) left every test 0.5 to 8.8 mV milder than the cold at fs_cold, sf_hot and ss_cold, so a cell with WM_N(-40 C) = -2.2 mV still wrote in both test modes and escaped the screen. Each code is now the lowest at which both cells' 25 C test margin is at or below their -40 C normal margin (3 and 3), and the tracking bench prints the signed difference.
- The screen bench's first good pull-up cell (series source 0.973 V) failed to write in its test mode. Its shift had been set from a slope of 1 mV of margin a mV of shift, taken between 0.99 and 1.02 V at 25 C, but near 0.97 V the slope is 0.8 at both temperatures, and a real write also sees the write path's own drop at code 0 (7.8 mV), so the cell had 1.5 mV between its bitline level in the test and its flip level. The tracking bench was run by hand with the marginal cell at each trial shift, and the good cells now sit at 0.974 and 0.968 V.
- The first entry bench entered code 7 after the codes in use in one transient and read 14.9 mV of overshoot at tt against 19.4 mV from power-up, because an entry soon after another one starts with the buffer's nodes part-way up. Each set of entries now starts from its own operating point (`alterparam` and `reset`). Setting TCODE before TPU, as a tester does, raised the code-7 pull-up overshoot at ff_hot from 19.3 to 22.5 mV, so the bench sets it 0.1 us ahead of each mode pin.
- A hand run of the entry at code 7 without signoff's start-up file gave 20.7 mV at ff_hot against 20.0 mV with it, the same trap as the step bench's hand runs above.
- The entry bench's first loop over its two sets compared the loop variable with a word (`if $tag eq code7`), which ngspice reads as a vector name, so the code-7 pass silently repeated the codes in use and printed their figures twice. The loop now runs over the numbers 0 and 1.
- The first butterfly plot failed because a `dc` line inside `.control` gave its stop value as `{vdd}`, which only the netlist parser evaluates, and the reruns of run folders did not load signoff's start-up file. The plot script now writes the supply as a number and points SPICE_USERINIT_DIR at signoff's file.

## March C- controller and flow

- Icarus (12 and 13) returns 1 from `$isunknown` on a concatenation of known bits, so the macro model flagged an unknown input at every CLK edge (627 failures on a clean run). It now tests the reduction XOR against `1'bx`.
- The reset test stopped compiling with "break statements not supported" under the older Icarus in /usr/bin. The wait loop is now a `while` loop.
- Icarus refused a ternary that mixed a string and `$sformatf` in a `$display`. The text is now built with if and else.
- The kit's KLayout layer colours draw nwell and met2 in the same magenta and licon1 near white, so the layers of the cell close-up could not be told apart. The plot uses colours of its own, with poly hatched so that the diffusion under each gate shows.
- The close-up script failed on `Layout.top_cell()` once the close-up cell made a second top cell. The array's top cell is now taken before the close-up cell is made.
- ORFS read the SDC's 20 ns period as 20 ps for ABC, so ABC_CLOCK_PERIOD_IN_PS is set to 20000 in the flow's configuration.

## Yield model

- Under signoff's start-up file (`ngbehavior=hsa`) the slice's behavioural bitline sources were not evaluated as written, the deck's `.option` line was ignored, and nearly every DC point fell into gmin stepping (10 s a margin instead of 0.2 s). The model bench unsets the mode in its own ngspice session, and its margins agree with the other mode's within 5 uV.
- A DC operating point of peat_stepgen in a test mode needed true gmin stepping from scratch, about 4 s each time. The slice now takes node sets from an operating point of the step generator alone, each buffer's nodes from its own mode.
- The idle buffer's floating nodes made DC continuation fail at many points at sf_hot, and the bench took 132 CPU seconds there. A gmin of 1e-10 and 100 pS from every node to ground, which move a margin by under 2 uV, brought it to 82 to 88 s.
- Large bitline steps near the fold (190 mV, then 17 mV) threw cells to the written state early, up to 150 mV off. The sweeps walk the last 40 to 60 mV above each window in steps of about 3 mV.
- ngspice's `pwl()` in a B-source extends its last segment, so the other bitline of the last tail cell went to 19 V. Every table now ends flat.
- A slip in the step path moves a tail cell's margin out of its first window, so the bench searches again in a wide window and then a fine one, rather than failing the run.
- Adding k VDD/96 to V_low(0) overstated the pull-up level by 2.3 mV at code 2 (the write path passes 35.2 of a 37.5 mV step), most of the 3 mV budget of the signed row. The model measures V_low(k) with the bench setting VBLL at k VDD/96 instead.

## Causes of cold write failure

- Hand sizing decks for the contact cells, run on ngspice's own sky130 library file, put the cells 33 to 43 mV below the tracking bench (bitline contact of 255.3 kOhm at -24.0 against +9.1 mV, storage-node contact of 414.4 kOhm at -34.1 against +8.8 mV at -40 C, tt), while the weak pass gate agreed within 1 mV. signoff simulates the kit's combined model set, and a single cell on the model includes of a signoff run folder agreed with the tracking bench within 0.6 mV. The marginal cells were sized with the tracking bench itself (`--at r_bitline_contact=...`, `--at r_node_contact=...`).
- A DC sweep of eleven single cells in one deck fell into gmin stepping at the first flip and gave every cell the same level (832.9 mV). The hand checks use slow transient ramps, one ramp per deck where cells interact.
- The weak bitline-contact cell of the screen bench (263 kOhm, -15.8 mV at -40 C and +72.9 mV at 25 C in the tracking bench) did not take its 0 at code 0 with TPG high at tt. For the whole 1 us wordline its node Q sat at 1.378 V, the contact node at 0.87 V and BL12 at 5 mV, because BLB12, which no driver holds during a write, fell to 0.65 V and the complement pass gate no longer helped the flip. The tracking and codes benches hold BLB0 at VDD through 1 Ohm, and a single cell with BLB at VDD flipped in 8 ns. Not fixed, and listed as open.
- At k_PG = 4 the good pass-gate cell of the screen bench (0.974 V series source) no longer wrote in its test mode (screen_errors 2, good_written 1, tt). Its source is now 0.954 V, and both good cells write (good_written 2, screen bench, tt).

## Read side of the yield model

- The model's read SNM spread at sf_hot was 13.8 mV against 20.9 mV in the read_snm bench's 30-sample mismatch run. The kit's threshold draw (delvto) matches its matching constants, but a series gate source is not the same shift: at the bias where the read lobe touches the butterfly, one volt of the kit's threshold offset moves the pass gate's current as 1.25 V of gate source would, while the pull-down near its trip point and the pull-up move as about 1.0 V would (64 latches and 32 copies of each device in one seeded netlist). Each sigma is now the kit's matching term times that factor. On the kit's own draws of seeds 1 to 250 the model then gives 17.96 mV against 18.06 mV (paired slope 1.004). Its own 4,000 cells give 15.8 mV, because the 30 seeds of the CI row are a wide draw (blocks of 30 of the 250 give 12.3 to 21.1 mV).
- A second `.option seed` after the run's header was ignored, since ngspice keeps the first one it reads, so the kit draw stayed at seed 1 whatever the deck asked. The deck now carries the header's lines with its seed replaced, and fails if the header sets no seed.
- The first kit deck held 64 whole sense amplifiers and took ngspice 27 to 41 s to read, which grows faster than the number of instances. It now holds only the latch devices that carry current into SL, SLB and the tail, which alone set the DC offset, and reads in about 3 s.
- The kit deck's DC sweeps first named their sources in capitals (vgPD), which ngspice's `dc` command did not find. They are given in lower case.
- With read failures counted, the first model run stopped in the conventional screen with "no cell fails at -40 C", because every cell of the pass-gate population that fails to write cold also fails reads at tt and sf_hot. The drop is now 0 mV when no cell outside the read failures needs one.

## Input timing

- At ss_cold the control timing testbench gave 842 ps of setup for WE rising (a read followed by a write), over the 0.8 ns the macro is driven with. Within 0.6 ns of the edge at the source the access resolved as a read, as a read and a write together, or as a write whose WDEN was still rising at the end of the 4 ns window that the bench judges. We widened the NAND of CE and WE (0.42 to 0.84 um), the latch's input PMOS (0.64 to 1.26 um) and the RD pull-down (0.42 to 0.84 um) on a copy of the tree, and the ss_cold run gave 841 ps. The cause was the testbench. Its CLK was low for 2 ns between the two edges, against the 10 ns minimum, and at ss_cold PCB falls about 2.2 ns after CLK, so the first read had not finished when the second edge came. Every offset of the search failed, and 842 ps is the bound of its window. The testbench now runs CLK high and low for 10 ns, and the same circuit gives 379 ps there (control timing testbench of commit ea77ad3 on the control of commit 7105796, ss_cold).
- With every input changing 0.3 ns after the edge before, as flip-flops on CLK drive them, the supply testbench drew 100.67 uA at tt against 96.08 uA with each write's inputs at the setup limit. WE rose during a read, and the CE and WE latch, open from the falling edge of CLK, raised LW about 0.4 ns after CLK fell, while the read still held WLEN. WDEN, which is WLD2 and LW, then rose to 1.66 V after every read that preceded a write, and every write driver pulled one output to VBLL and charged it back (hand run of the supply deck at tt with WDEN saved). The benches that changed inputs just after an edge did not measure supply current. The latch now runs on LCK, which is CLK or PCB, so it opens only once precharge is back, about 1.4 ns after CLK falls at tt, and LW and RD hold for the whole access. WDEN now stays below 1 mV in every read, no read of either timing returns a wrong bit (hand run of the supply deck at tt), and the supply bench gives 96.59 and 92.13 uA for the two timings (supply at tt, commit ea77ad3). A first cut kept CLK on the latch and put PCB-gated devices in series with its input stack. That cost about 100 ps of WE setup at ss_cold (hand scan in 50 ps steps), and 63 ps with the series devices widened to 4 and 2 um (control timing at ss_cold), so it was not kept. The LCK latch closes one NOR and one inverter after CLK, which moves WE's setup earlier by 21 to 82 ps and its hold later by 46 to 83 ps over the six corners of the timing table, and the worst hold is now DIN at sf_hot (2.5 ps).

## Tracking across the supply

- The first sizing points at each supply were the 1.8 V cells' sizes moved by about 10 %, and they were far off. At 1.62 V and tt the 255.3 kOhm bitline contact had +244.8 mV and the 414.4 kOhm node contact +509.6 mV at -40 C, and the 0.90 V pass-gate source -38.0 mV. At 1.98 V the 230 kOhm and 375 kOhm contacts did not flip within the sweep (-212.4 mV) and the 0.99 V source had +132.2 mV. The sizing points of scripts/supply_range.py were moved to bracket +9 mV from these runs.
- scripts/supply_range.py first read the figures from the output of `signoff sim`, which holds only the bench's printed figure and its rows, and it stopped after the first sizing runs. It reads each run's ngspice log instead.
- `signoff sim` exits 1 when a row of the bench is not met, and at 1.98 V the escape row was (+15.8 and +35.1 mV in the two sizing runs), so the script took the exit code for a crash and stopped. It now fails only on a missing log or figure.
- The March bench gave 7 failures after the codes moved to 4 and 3, because the controller's default K_PG was still 3 and the bench checks that the controller drives the chosen codes. The default is now 4. The guard did its job, and it is kept.
- Under the planted TCODE1 and TCODE2 swap, code 4 becomes the milder code 2, and one tail cell was thrown across its fold by the approach step, flipped 0.22 V above its wide window, and then found nothing in the narrow pass around that level. The model bench stopped with an error instead of a figure, so the fault was not counted as caught. The transistor-side search now runs wide and narrow twice before it gives up (model_agreement 36.0 mV with the fault at tt).
