Design review
=============

The plan was reviewed before design work by readers who had only the
requirements and the plan. Each finding below was fixed in the plan before
circuits were drawn. The last column names the bench or run that covers the
fix in this tree, or says "not yet" where that part is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 1
     - The kit's skew sections are named by their own parameters, so the
       corners meant as weakest write and weakest read were the easiest ones.
     - serious
     - Corners fs_cold (weakest write) and sf_hot (weakest read); tracking is
       judged at both skew sections.
     - Locked corners; pattern, access and read_snm at fs_cold and sf_hot;
       bitcell runs at fs and sf.
   * - 2
     - A code fixed at tt mistracks at the skews and at ss when the cold loss
       differs there and one wordline step moves the margin by s < 1.
     - serious
     - Cold loss and s measured at tt, fs, sf and ss before sizing the cell.
     - bitcell bench (README design notes), tracking bench.
   * - 3
     - A plain NMOS pair under a PMOS mirror is in triode with its inputs near
       VDD, so buffer_n has no gain.
     - serious
     - Folded-cascode NMOS-input first stage.
     - loop bench (DC loop gain), step bench.
   * - 4
     - An output stage loaded only by leakage has a pole that moves by 10^4
       over corners and a rail that settles through leakage.
     - serious
     - Current-source load on each output stage, switched with the mode.
     - loop bench, screen bench (settling).
   * - 5
     - Flipped cells draw current from a raised VBLL, which an NMOS output
       can only sink, so VBLL collapses and weak cells escape.
     - serious
     - buffer_p's load sources the whole flipped word; VBLL is loaded with a
       whole-word write in the step bench.
     - step bench, tracking bench, screen bench.
   * - 6
     - WM_N(25 C) - V_low(k) counts the write path's own drop, so the pull-up
       code comes out about two steps low.
     - serious
     - WM_PU = WM_N(25 C) - [V_low(k) - V_low(0)], both levels with the cell
       attached.
     - tracking and codes benches; tests/test_codes.py checks that a large
       path drop does not move the code.
   * - 7
     - The step budget gave mean + 3 sigma near 12 mV against 8 mV.
     - serious
     - Systematic 3.5 mV, random 1.3 mV; sized input pairs and ladder units.
     - step_mismatch (20 samples).
   * - 8
     - No bench ran the screen in time; rail dips from wordline and write
       charge were never shown to recover.
     - serious
     - screen bench in transient at the fixed codes, project rows on its
       figures, wordline held for the whole high phase in test, rail
       decoupling in inversion.
     - screen bench, rows screen_errors and screen_rail.
   * - 9
     - Checkerboard words are 0x00 or 0xFF, so stuck address bits and swapped
       data bits pass.
     - serious
     - Walking-one words and their inverses in the pattern; unique words in
       the access bench.
     - pattern and access benches; planted swapped data bit.
   * - 10
     - The buffers closed their loop inside the cell, so no loop probe could
       be placed.
     - serious
     - INN port on each buffer, tied to OUT in peat_stepgen.
     - loop bench.
   * - 11
     - Flip-flops, clock and a full-phase wordline exceeded 100 uA.
     - serious
     - Self-timed wordline in normal mode, DIN flip-flops clocked on writes
       only.
     - supply bench and its breakdown.
   * - 12
     - The locked runs were near 30 to 37 minutes of CI and the pattern near
       ngspice's time limit.
     - minor
     - Short mismatch runs, timed pattern, faults on short benches.
     - CI wall time recorded with each landing.
   * - 13
     - A minimum cell leaks about 9 nA at ff_hot, over the 2 uA stretch.
     - minor
     - Longer pull-up and wordline-driver PMOS channels.
     - standby bench (stretch row).
   * - 14
     - A PMOS ladder enable switch at mid-supply stays off.
     - minor
     - NMOS or transmission-gate middle switch.
     - step bench.
   * - 15
     - SAE was timed at ss_cold, but the sense margin is least at fs_cold.
     - minor
     - SAE timed at fs_cold; access_mismatch at tt and fs_cold.
     - access, access_mismatch.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 16
     - V_low taken with the measured cell already flipped makes the cell draw
       current at code k but not at code 0, which understates the step. At tt
       the tracking run gave a step of 41.9 mV with the cell flipped against
       46.7 mV with it held at its flip point (code 3), so the case held,
       smaller than the 20 mV first estimated.
     - serious
     - V_low is taken at both codes with the other seven bits written and the
       measured cell's storage node held at its flip-point voltage, so its
       bitline carries the current of a cell still deciding at both codes.
       Holding the voltage, not the current, makes that current larger than at
       the flip point, because the bitline is lower there.
     - tracking and codes benches (both values printed).
   * - 17
     - Input setup and hold were undefined, and a DIN clock gated after the
       edge could take the next word from same-edge flip-flops.
     - serious
     - Setup 0.8 ns and hold 0.3 ns in the port table. The DIN clock is gated
       by a latch that is transparent while CLK is low, so DIN is taken one
       gate after CLK, and its measured hold is negative (-26 ps at ss_cold).
       The pattern and access benches change inputs at the setup limit on odd
       cycles and at the hold limit on even cycles.
     - control_timing bench (setup and hold by bisection at tt and ss_cold),
       pattern and access benches.

Third reading
-------------

The first cut was read again with short single-corner runs on a copy of the
tree. Findings 18 to 28 and the fixes taken are below. A covering run names
the bench and corner, and the figures it gave are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 18
     - With the bit slice at 10 um and the 92 um PCB wire entered, supply at
       tt was 102.9 uA against 100. SAE fired 0.72 ns after the wordline was
       half up and the wordline stayed up 0.83 ns after SAE, so every read
       discharged all 16 bitlines to near 0 V.
     - serious
     - Reads end on a replica bitline: a quarter-size replica row driver
       raises RWL with the wordline on reads, four replica cells pull RBL, and
       a skewed inverter (DET) on RBL opens the selected read switch, fires SAE
       and pulls ROWEN low, which ends the read wordline inside every row
       driver. Every control wire, PCB included, is entered over the 10 um
       slice. The read switches (0.6 um), their drivers (1 um) and the output
       latch's enables (1 um) were narrowed. That left the supply at
       101.8 uA (tt, extracted array): the replica trips when the bitlines
       are 0.25 V down, but the wordline needs about 400 ps more to fall while
       a bitline falls at 5.5 mV/ps, so every read bitline still goes near
       0 V, and a faster stop (wider row gates, a pull-down on each wordline)
       saved under 1 uA. Both read-switch lines also swung on every access.
       They now stay open between reads: only the selected column's switch
       closes on a read, from XEN to DET, and two PMOS on PCB precharge each
       sense amplifier's nodes. The PCB driver went from 9.6 to 6 um and the
       sense tails and SAE driver from 2 to 1.4 um. Supply is 96.1 uA at tt (CI run of commit 4c9af40, extracted array).
     - supply bench at tt (row supply), access at every corner and
       access_mismatch at tt and fs_cold (split at SAE printed), pattern at
       every corner.
   * - 19
     - Standby at ff_hot was 16.6 uA against the 2 uA stretch row, nearly all
       in minimum-length PMOS that are off with the full supply across them.
     - serious
     - Every periphery PMOS moved from L = 0.15 to 0.18 um, and the large
       drivers were widened to keep their edges (PCB driver 9.6 um, ACC, WCK,
       SAE, WDEN and predecode drivers 2 um). The buffers' bias switches and
       the ladder's middle PMOS are 1 um long. The standby bench now gives
       1.09 uA at ff_hot, of which the step generator draws 0.22 uA.
     - standby bench at ff_hot (stretch row).
   * - 20
     - The screen bench held only nominal cells, with 870 mV of margin against
       steps of 34 and 56 mV, wrote two addresses, and compared the rail with
       its own value 0.2 us earlier, so a stuck header or a wrong code passed.
     - serious
     - The bench builds its own array with one weak cell for each mode (a
       1.02 V source in series with the BL-side pass gate's gate, a normal
       margin of 17.3 mV at 25 C and tt). Each is written 1 and then 0 at
       code 0, where it must write, and 1 and then 0 in its own test mode,
       where the 0 must fail. screen_errors counts every bit that differs from
       its expected value, and weak_caught counts the two expected failures.
       The rail is judged against VDD(1 - k/96) or k VDD/96. A cell with this
       shift also reads a 0 wrongly with the replica timing (13 mV at SAE
       with the first read switching, and still wrong with the present one
       in a hand run of the screen bench), so the bench lifts the shift on
       read cycles and the source is not DC throughout. That read failure is
       listed as open.
     - screen bench at tt (rows screen_errors and screen_rail).
   * - 21
     - The tracking and codes benches never drove PCB, so the precharge and
       equaliser pulled BLB0 toward the swept BL0, and the margin read 12.7 mV
       below a DC sweep with BLB at VDD (859.1 against 871.8 mV at tt).
     - serious
     - PCB is held high, BLB0 is held at VDD through its write driver, and a
       second, marginal cell sits beside the nominal one. The 1 mV/ns ramp
       still read 7 mV low, because the cell slows near its flip point, so each
       flip is found by the coarse ramp and then swept again at 0.025 mV/ns
       over 18 mV around it. On the bitcell bench netlist at tt that reads
       0.6 mV below the DC sweep (871.30 against 871.92 mV at 25 C, 834.11
       against 834.72 mV at -40 C), and the tracking bench gives 871.36 and
       834.16 mV on the whole array.
     - tracking bench (all its corners), codes bench, run by hand against a
       DC sweep at tt.
   * - 22
     - DOUT holds until the next read, and 30 of 78 checkerboard reads
       expected the word read just before, so a read that never fired passed.
     - moderate
     - Reads are ordered so that every checked read expects the complement of
       the word read before it in every bit. The checkerboard, its inverse and
       the walking words are kept (166 cycles).
     - pattern bench at every corner.
   * - 23
     - Entering a test mode released the header, the buffer's output node and
       every bias node at once, so VWL fell from 1.80 to 0.88 V at code 2 and
       settled in 0.64 us, and VBLL overshot to 0.49 V at code 3.
     - moderate
     - The tap multiplexer sees code 0 until a STEP signal rises. Two slow
       stages (three 0.55/20 um PMOS into a 10 x 10 um gate capacitor each)
       release the header or footer about 2 us after entry, once the buffer
       is up at -40 C, and step to the code about 2.2 us later. Header and
       footer gates move slowly, and all of it resets at once when the mode
       ends. At the codes in use the rail passes its final level by 0.0 mV
       (pass-gate) and 0.1 mV (pull-up), and settles to 2 mV in 4.6 and
       4.7 us at tt.
     - screen bench at tt (overshoot and settle time in both modes). Hand
       runs at code 7 on the step bench loads at every corner.
   * - 24
     - A bound on the rail from the release itself failed at codes of 3 and
       up, and a saturated loop settled through its load current.
     - moderate
     - As 23. The bound is on the overshoot past the final level, at most
       20 mV. At code 7 the pass-gate rail passes its level by 20.7 mV at
       ff_hot (hand run), because buffer_n's gate node sits at its floor at
       code 0. That case is listed as open.
     - screen bench at tt; the code-7 case by hand only.
   * - 25
     - buffer_n's 600 um output PMOS gained little with 19 mV across it and
       forced a 3 pF Miller capacitor of about 1,500 um2.
     - moderate
     - Output PMOS 150/0.35 um and a 26 x 26 um Miller capacitor (about
       1.35 pF) with a 12 um nulling resistor. A 60 um device gave 56.8 dB at
       sf_hot, hence 150 um. This saves 806 um2 of capacitor and 158 um2 of
       gate, and the entry sequencer costs about 510 um2 of it back.
     - loop bench at every corner (gain at least 60 dB, phase margin at least
       45 deg).
   * - 26
     - The loop bench omitted the rail decoupling, the rail wire, the header
       and footer junctions and WL0's load. With them the pass-gate phase
       margin at code 7 fell from 93 to 77 deg at tt.
     - moderate
     - The rail parts are their own subcircuit, peat_stepgen_rails, and the
       loop bench instantiates it, with row 0's cells and wire on VWL.
     - loop bench at every corner.
   * - 27
     - CI needed 267 CPU-minutes, and on a shared machine the pattern and
       tracking runs passed their time limits.
     - serious
     - The access and pattern benches take their step from the sources'
       breakpoints (bypass, trtol = 1, TMAX 0.5 ns for access, ended after
       the last capture), the step bench alters its pin sources instead of
       resetting, and the tracking bench sweeps both fine windows in one
       transient. With the extracted array in every bench that holds it, CI
       on a fresh clone then took 199.7 CPU-minutes and 35.0 minutes here.
       The step bench's operating points go straight to gmin stepping and its
       pull-up test writes a half-ones word (15 operating points in place of
       22), the tracking sweeps take a 5 ns step in place of 2 ns and wait
       3 us in place of 8 us for the code-0 levels, and
       the screen a 2 us test clock and a 20 ns step in place of 4 us and
       10 ns, each shown at tt to move no figure by more than 0.5 mV or 1 %
       on the same netlist (the tracking step at its three corners too).
       CI on a fresh clone of commit 4c9af40 then took 180.9 CPU-minutes
       and 28.7 minutes here, still 0.9 CPU-minutes over the budget (pattern
       94.9, access 42.1, step 16.6, tracking 14.2 and screen 5.8
       CPU-minutes). The access bench then lost its idle cycle before the
       first write and deselects the macro after the last read, the tracking
       bench starts each test mode already stepped (its entry sequencer's
       timing capacitors charged) and sweeps after 3 us, the screen takes a
       50 ns step and the step bench a 1 us normal-mode transient. By
       iteration counts that is 11 % less for access at tt, 30 % less for
       tracking at fs_cold and 21 % less for the screen, with every figure
       within 1 % or 0.3 mV at the corners run. CI on a fresh clone of
       commit 3640e41 took 200.6 CPU-minutes and 31.3 minutes on a slower
       host (the unchanged pattern bench took 109.8 against 94.9
       CPU-minutes). On commit 9e56662, with the same decks, it took 171.2
       CPU-minutes and 25.9 minutes (pattern 96.1, access 37.3, step 15.9,
       tracking 11.1, screen 4.0 and supply 2.8 CPU-minutes). That meets
       the budget with 5 % to spare, not the aim of 150, and a host as slow
       as the first run's would exceed it again.
     - CI's CPU table in the closing note of the issue.
   * - 28
     - The codes were chosen on the nominal cell, which flips with its bitline
       near 0.87 V. A cell near zero margin at -40 C flips near 0 V and draws
       a different current through the write path, and it is the cell that
       the screen must catch.
     - moderate
     - The tracking and codes benches carry a marginal cell (its pass gate's
       threshold raised by a 0.99 V series source, WM_N(-40 C) = 8.9 mV at tt)
       and print its tracking in both modes. Each code is the one whose worst
       distance from both cells' cold margins is least. The codes did not
       move (k_PG = 2, k_PU = 2). Finding 29 replaced that rule.
     - codes bench (make codes), tracking bench.

Fourth reading
--------------

The tree with the drawn array and the corners was read again, with a
clean-clone CI run and a tracking run at tt with one changed source value on a
copy of the tree (findings 29 to 31). The revised plan for the yield model,
the controller and the CPU budget was then read by one reviewer who had only
the specification and the plan (findings 32 to 36). No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 29
     - At the codes nearest to the cold margin (2 and 2) every test was
       milder than the cold, by 0.5 to 8.8 mV at the judged corners. A cell
       with WM_N(-40 C) = -2.2 mV wrote in both test modes at 25 C and
       escaped the screen.
     - serious
     - Each code is the lowest at which both cells' 25 C test margin is at or
       below their -40 C normal margin at tt, now 3 and 3. The tracking bench
       prints the signed difference beside the absolute rows. The screen
       bench holds a good cell per mode just outside its guard window, which
       must write in its test mode. The model reports the under- and
       overscreen at these codes and one step milder.
     - codes bench (make codes), tracking bench at fs_cold, sf_hot and
       ss_cold (every signed value negative), screen bench at tt, model
       bench, tests/test_codes.py.
   * - 30
     - CI took 182.8 CPU-minutes before the model, its fault, the controller
       and the flow, and a model bench on the whole macro would have cost
       more than the pattern.
     - moderate
     - The model's transistor side runs on a one-column slice with the real
       step generator and write path, one ngspice session a corner. The flow
       runs within 10 CPU-minutes. No bench's content was cut.
     - CI run of commit 47da46b: 157.3 CPU-minutes and 26.3 minutes, the
       model bench 1.0 to 1.6 minutes a corner, the flow 1.8 minutes.
   * - 31
     - The layout plot showed the array as a texture, so no reader could see
       the cell.
     - minor
     - A close-up of a 2 x 2 block of cells and a tap row, layers and
       devices named, from the same GDS and script.
     - doc/plots/cell_closeup.png (make layout_plot).
   * - 32
     - The screen and the tracking rows judge -40 C at 1.8 V, but the radio
       runs cold down to 1.62 V, and the marginal cell has WM_N(-40 C) =
       +8.9 mV at 1.8 V and -108.4 mV at 1.62 V. The model had no supply
       input, so no conventional guardband could be computed.
     - serious
     - The codes and the locked rows stay at 1.8 V. The model takes margins
       against VDD at both temperatures and reports the underscreen against
       -40 C at 1.62 V, for the screen at 1.8 V and for the same codes run at
       1.62 V, so the datasheet states the tester supply that covers the
       range.
     - model bench, datasheet.
   * - 33
     - Model inputs taken through peat_stepgen on the agreement's own netlist
       would move with a planted step-path slip, so model_agreement could not
       fail, and swapping TCODE0 and TCODE1 leaves code 3 as it is.
     - serious
     - The model's inputs come from sweeps in which the bench sets VWL and
       the write low level itself, with the nominal step k VDD/96. Only the
       agreement's transistor side runs through peat_stepgen. The planted
       fault swaps TCODE1 and TCODE2 in the decode, which turns code 3 into 5.
     - model_agreement at every corner, its planted fault.
   * - 34
     - 182.8 plus about 25 CPU-minutes for the model, its fault and the flow
       exceeded the 200 first set, and about 50 sweeps a corner in separate
       ngspice sessions would spend 7 CPU-minutes a corner loading models.
     - serious
     - The cap is 220 CPU-minutes and 35 minutes here. The model bench is one
       ngspice session a corner and prints its sweep count (209 to 221
       sweeps, 61 to 96 CPU seconds).
     - CI run of commit 47da46b, CPU table in the closing note.
   * - 35
     - The decision is the signed test-minus-cold difference (-9 to -14 mV at
       code 3), which 15 mV on each margin does not pin down. The overscreen
       is the accelerated draw's density at the zero-margin shift times the
       guard window, which "one cell in ten below zero" does not fix.
     - serious
     - A row of the project's own holds the model's signed difference within
       3 mV of the transistors' for every tail cell at every corner. The
       draw is one-sided, its shape and density at the threshold are stated,
       guard windows are given in mV beside the percentages, and the read
       fraction comes from a mismatch-only population.
     - model bench (model_signed row).
   * - 36
     - An address counter that skips a word in a down element passes March
       C- on a clean memory, and every injected cell fault is still found in
       an up element, so such a planted fault would not be caught.
     - serious
     - The bench checks the controller's access stream against March C-
       element by element (operation, address order and data).
     - march_bench, the planted fault tests/faults/march_down_skip.patch.


Fifth reading
-------------

The tree after the model, the controller and the flow was read with a
clean-clone CI run, random data through the macro at two more crossings, the
tracking bench on copies of the tree with one defect added, and single-cell
DC sweeps of three defect causes at the kit's five sections (findings 37 to
40). The revised plan for the screen across causes was then read by one
reviewer who had only the specification, the plan and those figures
(findings 41 to 44). No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 37
     - The codes were chosen on a weak pass gate alone. A resistive bitline
       contact loses 86 to 89 mV of write margin from 25 C to -40 C, against
       37 to 40 mV, so at codes 3 and 3 such a cell a few millivolts below
       zero at -40 C passed both tests.
     - serious
     - The tracking and codes benches carry a marginal cell of each cause
       (weak pass gate, bitline contact of 255.3 kOhm, storage-node contact
       of 414.4 kOhm, each near +9 mV at -40 C at tt), the codes are chosen
       across causes (now 4 and 3), and a row of the project's own,
       tracking_escape, holds the harsher test at or below the cold for every
       marginal cell at tt, fs_cold, sf_hot and ss_cold. The screen bench
       holds a bitline-contact cell 15.8 mV below zero at -40 C.
     - codes bench (make codes), tracking bench at four corners,
       tests/test_codes.py, screen bench. Open: at ss_cold the
       bitline-contact cell escapes by 0.54 mV with three attempts recorded,
       and the screen bench's contact cell does not write at code 0 (both in
       the open list).
   * - 38
     - The conventional screen was given a VDD drop chosen anew at each
       corner, and on one cause only. Resistive contacts write better at a
       lower VDD, so no drop catches them.
     - serious
     - The model draws a population for each cause, holds the conventional
       drop chosen at tt at every corner, and gives the single drop that
       covers every judged corner with its overscreen. Where no drop catches
       a cause the model says so.
     - Not yet: the model by cause does not yet run at every corner within
       its CPU budget (open list, model_causes). The model bench in this
       tree still draws the weak pass gate alone.
   * - 39
     - The model's read-SNM spread at sf_hot was 13.8 mV against 20.9 mV in
       the kit's mismatch run, and a weak cell that fails to write cold also
       fails to read, which the model counted nowhere.
     - moderate
     - Each device's sigma is the kit's matching term scaled by the gate
       shift that one volt of the kit's threshold offset amounts to at the
       read bias, fitted over a seeded draw of the kit (pass gate 1.25). A
       cell whose split at the replica trip is below the sense amplifier's
       offset plus six sigma counts as a read failure, caught by the reads
       in every mode.
     - model bench (read_snm_sigma_mv, needed split, read-failure
       fractions), tests/test_read_current.py. Open: the read-SNM spread is
       15.8 mV against 20.9 mV of the 30-sample run (18.1 mV in a 250-sample
       run), with three attempts recorded.
   * - 40
     - The datasheet's hold times came from tt and ss_cold, while hold is
       worst at the fast corners.
     - minor
     - control_timing runs at tt, ss_cold, ff_hot, ff at 1.62 V and -40 C,
       fs_cold and sf_hot.
     - Datasheet timing table, from control_timing with CLK high and low for
       10 ns.
   * - 41
     - "The lowest pair" that catches every cause is met by k_PG = 0 and
       k_PU = 5, which puts the pull-up test 44 to 55 mV harsher than the cold
       at ss, past the locked 40 mV row.
     - serious
     - k_PU is chosen first on the nominal and weak-pass-gate cells, then the
       lowest k_PG that covers every cause, and a pair that breaks a locked
       tracking row is refused.
     - tests/test_codes.py (the pair 0 and 5 is refused), tracking rows.
   * - 42
     - At 1.62 V a code is 16.9 mV and a resistive cell's margin rises as VDD
       falls, so a screen judged only against -40 C at its own supply can
       call itself complete while resistive cells pass.
     - serious
     - Each tester supply is judged for each cause against -40 C at 1.62,
       1.8 and 1.98 V in the model, and on the tracking bench with marginal
       cells chosen at each supply.
     - Not yet in the model (model_causes); the tracking target at 1.62 V
       and 1.98 V.
   * - 43
     - Three causes with the present sweeps would take the model bench to
       2.7 to 4.2 CPU-minutes a corner, and four tracking cells double that
       bench, which together can pass the 220 CPU-minute budget.
     - serious
     - One ngspice session for every cause a corner, the model bench's CPU
       time printed and held within 3 minutes a corner.
     - Not yet: the first cut of the model by cause took 340 to 418 CPU
       seconds a corner (model_causes).
   * - 44
     - The storage-node contact writes better cold at ff and fs, so its
       pull-up guard window was about 68 mV, and cells that already fail at
       25 C were to be counted as overscreened.
     - moderate
     - A cell is good only when it writes at -40, 25 and 125 C, and guard
       windows are given for each cause at every judged corner.
     - Not yet (model_causes).
   * - 45
     - WE raised during a read by flip-flops on CLK passed the CE and WE
       latch as CLK fell, while WLEN held, and pulsed WDEN (100.7 uA).
     - minor
     - The latch opens only once PCB is low.
     - supply bench, both input timings.
   * - 46
     - Two datasheet tables gave k_PG = 3, one step milder than the chosen 4,
       and the opening paragraphs claimed cold coverage at any supply.
     - minor
     - Both tables give 4, and the claim names the tester's supply.
     - Datasheet, README.
