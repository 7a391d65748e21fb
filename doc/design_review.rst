Design review
=============

The plan was reviewed by reading, before any circuit was designed, and a second
set of cases was found later by reading the plan and the specification again.
Every case below was worked through the plan. The table keeps the failing
case, its severity, the fix, the testbench or run that covers it, and the
result of that run on the current schematic (the runs named in the README).
A case marked open is listed in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 22 16 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status now
   * - R1
     - The clock gate sat in the fb path only, so the 16 cells locked to T
       minus the gate delay. The wrap bins came out 17 ps wide and the static
       phase error was about 30 ps.
     - serious
     - The gate is placed ahead of the branch to the line and to the dummy
       ref path, and both splitters carry the same load.
     - ``phase_error`` at every corner, ``function`` (the events cover the
       wrap bins 60 to 63 and 0)
     - Met at typ: static phase error 1.4 ps, and the function run converts an event in the wrap bins (code 62) with a code error of 0.50 LSB. Open at slow_cold, where the line cannot reach T. See the README for fast_hot.
   * - R2
     - Arming one cycle after the first edge left a pairing window of one
       period. At fast_hot from vctrl at vss the line paired edge r+1 with ref
       r+1 and pinned the line at its fast rail.
     - serious
     - The fb input is armed when the gate opens with the line flushed, and
       the ref input on the first gated ref edge, which itself is not
       compared. Line edge n then pairs with ref edge n+1 for every delay
       from the line's fastest end up to 2T (see M11).
     - ``cold_lock`` from vctrl at vss, at every corner
     - Met at typ and fast_hot: lock in 58 and 63 cycles from vss. Open at slow_cold.
   * - R3
     - From vctrl at vdd the tail current is zero, the pump mirrored from vbn
       gives nanoamps, and a line above 2T locks at D = 2T.
     - serious
     - A stall detector restarts the wake-up with vctrl pulled to vss when no
       fb edge comes within three clock edges of run, or when the stage-4 tap
       is still high at a ref edge (a line over 2T). vctrl is also pulled to
       vss at supply-up, and the pump has a floor current.
     - ``cold_lock`` from vctrl at vdd, at every corner
     - Met at typ and fast_hot: lock in 75 and 80 cycles from vdd, after one restart. Open at slow_cold.
   * - R4
     - A minimum MIM unit needs an inv_8-class trimmed stage, and 64 tap
       buffers would draw about 12 mW, taking the macro over 18 mW.
     - serious
     - The trim unit is two minimum MIMs in series (about 1.07 fF), and the
       trim flow centres codes on 16.
     - ``function`` power at code 16 and at code 31
     - Not measured yet: the first function run's power measures failed. The tap buffers alone draw about 12.9 mW at code 16, so power is open.
   * - R5
     - A stage starved from vbn tracks the line current, but its step also
       follows its threshold over the line's overdrive, which moves the step
       from 0.8 ps to 0.60 and 0.98 ps over corners.
     - serious
     - The trimmed stage's drive and threshold both follow the replica bias.
     - ``trim`` at typ, slow_cold and fast_hot
     - Met at typ (0.67 to 0.86 ps, 23.8 ps) and fast_hot (0.62 to 0.67 ps, 19.9 ps). Open at slow_cold, where the line and bias do not converge.
   * - R6
     - The line range was stated at vctrl = vss, where the slow_cold lock point
       fell below the replica's range and the sink's compliance.
     - serious
     - The range is stated inside the compliance.
     - ``line_range`` at every corner and at ss, 1.08 V, 85 C
     - Open: 0.86 T at typ and 0.57 T at fast_hot meet 0.9 T, but slow_cold gives 2.38 T and ss, 1.08 V, 85 C gives 1.76 T. The upper end meets 1.3 T everywhere.
   * - R7
     - Leakage through the hold switch and the gates on vctrl droops the held
       charge by more than 20 mV in 20 us at fast_hot.
     - serious
     - T-switch, small gate area on vctrl, stacked reset devices, droop toward
       the fast side.
     - ``relock`` at fast_hot, which prints the droop
     - Met: relock in 13.8 cycles at fast_hot, droop of -0.9 mV toward the fast side.
   * - R8
     - A whole-circuit run of 64 events at one every 16 cycles takes 70 to 140
       CPU minutes.
     - serious
     - The function testbench starts near lock and judges a shorter train of
       events. Every testbench records its CPU time.
     - CPU time in the results table of the README
     - Recorded: the whole run without the function testbench took 26.5 min on 8 cores, and one function run at typ 71 min.
   * - R9
     - Model rows seemed to run at every corner.
     - not a fault
     - A row with samples runs at the typical corner unless it names corners.
     - none needed
     - none needed
   * - R10
     - A bias wait of 6 cycles was shorter than the 5 ns start-up limit.
     - minor
     - The bias wait is 8 cycles.
     - ``startup``, ``relock``
     - Open: with vctrl swept over the whole window (W6), start-up near the top of the window takes about 13 ns at every corner. Near each lock point it stays under 5 ns.
   * - R11
     - At g = 0.05, relock from 45 ps takes 30 cycles after an 8-cycle
       wake-up.
     - minor
     - g of at least 0.08 at fast_hot.
     - ``relock``
     - Met: loop gain 0.117 at fast_hot, relock in 13.8 cycles.
   * - R12
     - A missing-clock guard timed 1.5T from the last ref edge lets an
       unpaired fb edge pump for 0.5T.
     - minor
     - Once the near flag is set, every pump pulse is cut after six inverter delays, so
       an unpaired edge moves the line by at most g times that width.
     - ``relock`` case a (clock stopped two cycles before enable falls)
     - Met: relock case a (clock stopped high two cycles before enable fell) relocks in 13.8 cycles.
   * - R13
     - A code-density histogram cannot record the code offset.
     - minor
     - Codes are judged relative to the median of the events.
     - ``function``
     - In place in the function measurement.
   * - R14
     - The ladder drivers were missing from the random budget.
     - minor
     - Budget of 2.2 ps rms with the drivers, codes centred on 16.
     - model (not built yet)
     - Open: the model is not built yet.
   * - R15
     - 64 mirror legs on the tap-buffer bias slow the replica's start-up.
     - minor
     - The bias is sent as a current to a diode in each group of 8 taps.
     - ``startup`` with all loads
     - Open: with vctrl swept over the whole window (W6), start-up near the top of the window takes about 13 ns at every corner, with the eight tap-bias diodes as load.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 22 16 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status now
   * - S1
     - With clk parked high the clock gate never sees a low phase, so a bias
       turned off behind the gate stays on through power-down.
     - serious
     - The bias follows enable directly, without the clock.
     - ``powerdown`` and ``relock`` with clk parked high and parked low
     - Met: 5.7 uA with clk parked high and 5.5 uA parked low at fast_hot, and relock in 13.8 cycles in both orders.
   * - S2
     - Trim codes set at typ are never judged at the other corners, where the
       step and the untrimmed error both move.
     - serious
     - A make target trims each seed at typ and judges the same draw at
       slow_cold and fast_hot.
     - model (not built yet)
     - Open: not built yet, listed in signoff/pending.
   * - S3
     - One histogram cannot trim two taps that are out of order, because the
       bubble correction sorts their edges.
     - serious
     - The trim flow repeats the density test with the new codes until the
       widths meet the limit, and the model's histogram goes through the
       encoder.
     - trim flow and model (not built yet)
     - Open: not built yet, listed in signoff/pending.
   * - S4
     - No run compared the lock output with the real phase error, so a near
       flag stuck low or high passed every row.
     - serious
     - The function testbench compares lock with the measured phase error.
     - ``function`` (own row ``lock_flag``)
     - Open: at typ lock rose 28 cycles after the phase error settled within 10 ps, so the near window is wider than 10 ps (W5). The function record is now too short for four windows, so the near window must be judged in cold_lock and the counting in the logic's testbench.
   * - S5
     - The static phase error was a signed mean held to an upper limit only,
       so a line 12 ps short passed.
     - serious
     - The figure is the magnitude of the mean.
     - ``phase_error``, with tests of a short and a long line
     - Met: the measurement's tests cover a line 12 ps short and 12 ps long.

Review of the first whole circuit
---------------------------------

The first whole circuit was read as netlists and testbenches, its whole
sign-off was run on a clean clone, and the line was timed at slow_cold with
its cell scaled. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 22 16 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status now
   * - W1
     - At slow_cold the line is 2.38 T at vctrl 0.35 V and 1.53 T at 0.2 V,
       so no loop row can lock there. Scaling the cell by 2 or 3 cannot reach
       0.9 T.
     - serious
     - Raise the cell's speed per unit of capacitance. Candidates timed at
       slow_cold: the complementary symmetric-load cell, a window down to
       0.1 V, lighter ladder-driver inputs, and a resizing with separate
       factors for loads, pair and tail.
     - ``line_range`` at every corner and at ss, 1.08 V, 85 °C; every loop
       row at slow_cold
     - Open after three recorded attempts (scaling, complementary cell,
       resizing with a lower window, in the design notes). The best line is
       0.883 T at 0.15 V at slow_cold, for about 8.2 mW at typ, which the
       review of that change (C1 to C17) rejects. The slow_cold rows stay in
       ``signoff/pending`` with their figures.
   * - W2
     - At typ the line draws 3.79 mW, the replica 0.81 mW, the interpolator
       2.28 mW and each tap buffer about 200 µW at code 16, so the macro is
       near 21 mW against 18 mW.
     - serious
     - A tap buffer of at most 100 µW at code 16, and a table of power by
       block at typ whose sum agrees with the function testbench within 10%.
     - ``function`` power at typ at codes 16 and 31, ``trim`` power of one
       buffer, the README's block table
     - Open after three recorded rounds. The buffer draws 185.8 µW at code
       16 with steps of 0.72 to 0.79 ps at typ, and the macro 24.4 mW with
       the near-window detector, the two-stage replica and the wider line
       cell (trim and function, schematic; design notes).
   * - W3
     - The whole sign-off took 442 CPU minutes and the function testbench was
       ended by its time-out on a clean clone.
     - serious
     - The function testbench starts from the running state at the
       corner's lock point and converts three events. The loop testbenches
       load the cells with ladder-driver input copies and run their cases one
       after the other. The power-down testbenches run without the logic.
     - CPU time of each testbench in the README, wall time of the whole CI
     - Open, just over. phase_error, relock and the power-down testbenches
       start running at the lock point, the loop fixture carries ladder-driver
       input copies, and trim counts one buffer through its codes. With the
       near-window detector, the two-stage replica and the extracted tap
       testbench of the drawn block, the whole CI of 6ca86c8 took 240.8 CPU
       minutes and 48 minutes of wall time on 8 cores, and no run took more
       than 23.1 minutes (README).
   * - W4
     - Twelve events 21.4 bins apart fell near three codes only, never in the
       wrap bins.
     - serious
     - Events a third of a period apart in phase, one placed in the wrap bins
       60 to 63 or 0, each code printed. The testbench fails when no code
       falls in the wrap bins.
     - ``function`` at every corner
     - Met at typ and fast_hot: codes 60 and 29 at typ and 61 and 30 at
       fast_hot, 0.50 LSB at both (function, schematic, CI of 2235810).
   * - W5
     - The lock flag rose 28 cycles after the error settled within 10 ps, so
       the near window is wider than 10 ps and tracks neither the line nor
       the corner.
     - serious
     - A near window taken from the line's own delay, 10 ± 3 ps at every
       corner, judged where the loop runs long enough.
     - own row ``lock_flag`` at every corner
     - Met at typ and fast_hot, open at slow_cold. A detector of two
       quarter-width cell copies and a 32-unit rppd segment a path, drawing
       0.54 mW, gives 7.34 ps at typ and 12.92 ps at fast_hot in cold_lock
       (schematic, CI of bfcf9cd), where the pump's wide flag had given 93.4
       and 65.7 ps. slow_cold does not lock (W1).
   * - W6
     - bias_stability and startup took vctrl from the supply value, which
       goes stale, while acquisition sweeps the whole window.
     - moderate
     - Both testbenches sweep vctrl from 0.2 V to vdd − 0.2 V in five steps
       and report the worst.
     - ``bias_stability`` and ``startup`` at every corner
     - Met. With the two-stage replica (M3, M4) the worst phase margin
       over the sweep is 63.0°, 66.7° and 50.7° at typ, slow_cold and
       fast_hot, and the slowest start-up 3.80, 4.57 and 3.34 ns
       (bias_stability and startup, schematic).
   * - W7
     - The pump matches charge with a 20 fF MIM against junctions, 0.2 ps of
       offset at typ but 6 ps at fast_hot.
     - moderate
     - Charge matching that tracks the corner, shown on the extracted line.
     - ``phase_error`` at every corner and its mismatch row over 5 seeds
     - Open after three recorded attempts (a current-steering pump, a sink
       sized for the source's overdrive, a replica-trimmed sink; design
       notes). The pump alone balances at +1.75 ps at typ and −1.64 ps at
       fast_hot, and the static phase error is 0.88 ps at typ and 2.61 ps at
       fast_hot (phase_error, schematic). The mismatch row stays open with
       M1.
   * - W8
     - The whole circuit's operating point did not converge at slow_cold.
     - moderate
     - The function testbench sets the sequencer flops to their running
       state and vctrl to the lock point at the operating point.
     - ``function`` at slow_cold
     - Done for the function testbench, whose operating point converges at
       slow_cold; the conversion itself waits for W1. With the two-stage
       replica the loop fixture of cold_lock has no operating point at
       slow_cold (whole sign-off), which is listed with the slow_cold rows.
   * - W9
     - relock powered down after 50 cycles from vdd/2 without checking that
       the loop had locked.
     - minor
     - The loop starts at its lock point, and the run fails when the error
       over the last 8 cycles before power-down exceeds 10 ps.
     - ``relock``
     - Done. Met at fast_hot: 10.79 cycles (relock, schematic, whole
       sign-off of 6ca86c8).
   * - W10
     - The README said the vctrl reset stops at an NMOS threshold, while the
       pump pulls vctrl to vss, and lock/ duplicated the locked limits.
     - minor
     - One statement taken from the netlist, and the duplicate folder
       removed (the lock check passes without it).
     - reading
     - Done.

Review of the resized line
--------------------------

A resizing of the line for slow_cold (loads 3 times, pair 5 times and tail 8
times the first cut, ladder-driver inputs of 0.3 µm, a vctrl window down to
0.15 V and a start-up kick that senses the replica output) was reviewed by
reading before any design, with the specification, the plan and the study's
figures. The change was not carried into the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 22 16 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status now
   * - C1
     - Power at typ: 8.2 mW of line and a larger replica give 20.5 to 21.2 mW
       even with 100 µW tap buffers, and the lighter sizing leaves no margin.
     - serious
     - Choose the cell against power and range together. Line and replica
       must stay near 5.2 mW at typ, and the tap buffer must reach 100 µW
       first.
     - ``function`` power at typ, README block table
     - Open. The change was not made.
   * - C2
     - The range rule is judged at the lower compliance plus 0.15 V, 0.30 V
       for a 0.15 V window, where the resized line is over 0.9 T.
     - serious
     - Measure at 0.30 V, or show the lock point clear of compliance at
       slow_cold and at ss, 85 °C with static error and loop gain in their
       rows.
     - ``line_range``, ``phase_error`` and ``cold_lock`` at slow_cold
     - Open.
   * - C3
     - A one-stage replica amplifier with a PMOS pair at 0.15 V cannot drive
       vbn to 0.79 V.
     - serious
     - A folded-cascode or two-stage amplifier, with stability and start-up
       shown again.
     - ``line_range`` in closed loop, ``bias_stability`` over the window
     - Open.
   * - C4
     - At vctrl 0.15 V the tail and the pump sink are in triode, so the
       mirrors no longer track and a sink deficit adds static error.
     - serious
     - A low-Vdsat sink or a pump with a matching amplifier, and mirrors from
       a replica at the tail's drain voltage.
     - ``phase_error`` and ``trim`` at slow_cold
     - Open.
   * - C5
     - The loop gain is not re-derived: a pump mirrored as today gives g near
       0.03 to 0.05, and one scaled with the tail gives up to 0.39.
     - serious
     - Measure K_DL at each corner's lock point and set I_cp over C_lf for g
       near 0.1 at the centre of the spread.
     - ``cold_lock`` and ``relock`` at every corner
     - Open.
   * - C6
     - With K_DL near 4 to 5.5 ps/mV, 20 mV of droop is 80 to 110 ps, and
       relock takes 34 to 38 cycles.
     - serious
     - Budget the droop in ps and scale C_lf with K_DL at fast_hot.
     - ``relock`` at fast_hot
     - Open.
   * - C7
     - About 1.3 pF on vbn makes the replica start in about 6.8 ns at
       slow_cold.
     - serious
     - Size the kick's charge with an end condition, or a class-AB output.
     - ``startup`` at every corner
     - Open.
   * - C8
     - A wider cell input leaves the splitter, the converters and stage 16
       with unequal loads, about 10 ps of static error.
     - serious
     - Load the dummy splitter and stage 16 with copies of the new input
       pair.
     - ``phase_error`` on the extracted line
     - Open.
   * - C9
     - A tap bias kept at a quarter of the new tail halves the trim step to
       about 0.37 ps.
     - serious
     - Size the mirror for the tap current the buffer was designed for.
     - ``trim`` at every corner
     - Open.
   * - C10
     - The fast_hot and typ figures were taken with the old kick clamping
       vbn.
     - moderate
     - Rerun the study with the new kick at every corner.
     - ``line_range``
     - Open.
   * - C11
     - A kick that senses the replica near vdd can fire during normal
       regulation near the top of the window at fast_hot.
     - moderate
     - Sense rep − vctrl, and limit the kick's duration.
     - ``startup`` and ``bias_stability`` over the window
     - Open.
   * - C12
     - Ladder-driver inputs of 0.3 µm raise the random tap error to about
       2.7 ps rms.
     - moderate
     - Re-budget and show the code spread over 20 seeds, or keep a wider
       pair.
     - model over 20 seeds
     - Open.
   * - C13
     - Pump mirrors near moderate inversion at fast_hot mismatch by 10 to 20%.
     - moderate
     - Larger, longer mirrors or a matched pump.
     - static phase error mismatch row
     - Open.
   * - C14
     - The function testbench needs its start within a few mV of the lock
       point.
     - minor
     - Start from the corner's measured lock point and print the error at
       the first event.
     - ``function``
     - Done for the present line: the function testbench prints the line
       error and fails unless it settles within 10 ps.
   * - C15
     - Wider tails and pairs leak more in power-down at fast_hot.
     - minor
     - Measure it.
     - ``powerdown``
     - Open.
   * - C16
     - More gate area on vctrl leaks pA, far below the 2 nA budget.
     - not a fault
     - None.
     - ``relock`` droop
     - None needed.
   * - C17
     - A larger vbn load moves the replica's dominant pole down, which helps
       its margin.
     - not a fault
     - See C3 and C7.
     - ``bias_stability``
     - None needed.

Findings of the mismatch, window and crossed-corner runs
--------------------------------------------------------

These cases were found by runs rather than by reading: the mismatch rows over
five seeds, the bias testbenches swept over the vctrl window, and the
crossed-corner runs outside CI. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 22 16 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status now
   * - M1
     - The fb and ref converters and the 16 ladder drivers share one stage,
       PMOS inputs into an NMOS mirror with a 0.3 µm diode. It takes about
       235 ps, because the released mirror node decays through its own
       shrinking current, and eight copies under mismatch spread by 16 to
       18 ps rms on the rising edge. The loop then holds 18 ps to over 50 ps
       of static error in three of five seeds, and every tap carries the
       same spread against a budget of 1.0 ps rms.
     - serious
     - A stage whose delay is a small multiple of a stage delay and which
       never turns its mirror off, in the converters and the ladder
       drivers alike, with the layout following it.
     - ``phase_error`` with five samples; the model's tap errors
     - Open. A stage with grounded NMOS inputs and a cut mirror branch
       took 80 to 92 ps with 1.9 to 4.5 ps rms in the converter and brought
       the five seeds to 3.8 to 8.2 ps, but broke the trim lock search, the
       function start and relock at fast_hot, so it was not kept
       (schematic).
   * - M2
     - One buffer's trim steps move with the seed as a whole, by about 15%,
       and single steps at bits 0 to 2 by up to 0.25 ps, so the smallest
       step falls to 0.40 ps in the worst of five seeds.
     - serious
     - A starved current that matches within a few percent, for example a
       bias diode and starver of larger area, and the cause of the single
       steps found in a run of its own.
     - ``trim_mismatch`` with five samples
     - Met. The single steps scattered because the testbench timed its
       crossings on a 10 ps time step; on a 2 ps step, with the starver
       narrowed to centre the steps near 0.8 ps at the loop's lock point
       (M7), the five seeds give 0.63 to 0.85 ps (trim_mismatch, schematic).
       The level still moves by about 10% with the seed.
   * - M3
     - The replica's kick released only above vbn of 0.42 V, but above vctrl
       of about 0.75 V at typ the line needs a lower vbn, so the kick held
       vbn and oscillated with a period of 2.5 ns. That was the 12.9 ns
       start-up figure.
     - serious
     - Replica regulated to the lower of vctrl and a clamp level, the kick
       sensing the replica output, 0.4 pF on vbn.
     - ``bias_stability``, ``startup``
     - Done. The clamp-level replica with 0.4 pF on vbn made the DLL
       overshoot by 16 ps and was not kept. A two-stage amplifier compensated
       at its own node, crossing at 296 MHz at the typ lock point, keeps the
       clamp and the kick on rep, and cold_lock at typ gives 76.96 cycles and
       a loop gain of 0.161 with no overshoot (schematic).
   * - M4
     - A half cell cannot pull the replica output down to vctrl at 0.2 V at
       any corner, nor at 0.43 V at fast_hot, so vbn rails, the loop has no
       gain there, and start-up takes 6 to 10 ns.
     - serious
     - A lower clamp, or a window that starts where the copy regulates,
       decided together with the line for slow_cold (W1).
     - ``bias_stability``, ``startup``
     - Done. A second pair holds vbn below a tap of the amplifier's
       reference resistor, so the loop stays linear at the bottom of the
       window and line_range_low at typ is 0.8571 T (schematic).
   * - M5
     - The trim units' middle nodes were held only by MIMs and off devices,
       and the trim testbench had no operating point at ss, 1.32 V, −40 °C
       once switches were on.
     - moderate
     - Each unit grounded through its switch, with an off leaker on both
       capacitor nodes.
     - ``trim`` at the crossed corners, outside CI
     - Done. With the line stopped once the lock point is found, the trim
       testbench converges at all four crossings where the line locks, with
       steps of 0.67 to 0.98 ps (trim on a scratch configuration, schematic).
   * - M7
     - The trim testbench's line had no ladder-driver loads, so it locked at
       vctrl 0.473 V at typ where the loop locks at 0.4187 V, and the steps
       were timed at a starved current the circuit never has: 0.79 to
       0.93 ps there against 0.66 to 0.73 ps at the loop's lock point.
     - serious
     - Load the trim testbench's line as the loop fixture's, and centre the
       steps at the loop's lock point.
     - ``trim``, ``trim_mismatch``
     - Done. The lock search finds 0.4176 V at typ and 0.6836 V at
       fast_hot, and the steps are 0.73 to 0.81 ps and 0.70 to 0.81 ps with
       the starver at 7 µm (trim, schematic).
   * - M8
     - The drawn line and ladder lock extracted at typ, but in its own tap
       testbench at fast_hot the ladder drivers do not switch at lock, in the
       schematic block as well, and in the loop the extracted line needs
       longer cold_lock records than a 25-minute run holds.
     - serious
     - Find what silences the drivers at fast_hot (a driver alone switches
       there), calibrate the drawn line's lock points at every corner, and
       shorten acquisition through the flat low end of the line's range.
     - ``ladder_taps`` at every corner; the loop testbenches on the
       extraction
     - Open. The macro's testbenches simulate the schematic line meanwhile.
   * - M9
     - With typical transistors at 1.08 V and −40 °C the line was 1.14 T at
       its fastest, so the loop could never lock there.
     - serious
     - A faster cell, with the replica, splitter and converter bias and the
       drawn tap runs reworked for it.
     - ``line_range_low_cold``; ``cold_lock`` at that crossing, outside CI
     - Done. The wider cell reaches 0.849 T there, and the loop locks at
       vctrl 0.283 V.
   * - M6
     - The trim testbench took each code on another copy of the buffer, so
       under mismatch its steps mixed the copies' offsets (−5.4 to 7.9 ps).
     - minor
     - One buffer counts through every code, two periods a code.
     - ``trim``, ``trim_mismatch``
     - Done.
   * - M10
     - With vctrl at vss, where the sequencer holds it through a supply ramp,
       the clamp pair ran out of headroom, vbn sat 113 mV above vref and the
       bias took 5.04 ns at typ and 6.06 ns at slow_cold.
     - serious
     - A wider clamp mirror at twice the ratio.
     - ``startup`` from vss
     - Open at slow_cold, 5.21 ns.
   * - M11
     - At fast transistors, 1.32 V and −40 °C the line's fastest end is
       0.41 T, and the fb flop re-armed only after the reset, so it missed an
       edge and the loop stuck at the fast end.
     - serious
     - The flop precharges while the reset is held.
     - ``cold_lock_fast_cold``
     - Done, 58.9 cycles.
   * - M12
     - The README promised pairing for any line delay from 0 to 2T and said
       that no loop run had been made on the present drawing, though a
       wake-up near one period can stall, and does at typ on that drawing.
     - minor
     - Both statements narrowed to what the runs show.
     - reading
     - Done.
   * - M13
     - At fast transistors, 1.32 V and −40 °C the ladder drivers and
       converters stop switching once the cells' low level passes about
       0.63 V, just below the vctrl where the line is one period long.
     - serious
     - A 3.5 µm power-down hold in the drivers and converters, drawn.
     - ``ladder_taps_fast_cold``; ``tap_error`` of line_ladder
     - Done, no tap missing at vctrl 0.661 V; the extracted tap error at
       typ rose to 4.33 ps, listed.

Review after the corners work
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 22 16 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status now
   * - X1
     - At slow_cold the replica's half-cell copy cannot pull rep below about
       0.45 V and the pump sink works only down to 0.25 to 0.3 V, so
       line_range_low at a fixed 0.35 V timed the clamp, not the line.
     - serious
     - A faster cell carried through the replica copy, vbp buffer and pump,
       and line_range timing the line 0.15 V above the lowest rep it finds.
     - ``line_range`` and every loop row at slow_cold
     - Open. See line_range_low and the slow_cold rows in the README and
       ``signoff/pending``; the compliance search is not built.
   * - X2
     - The macro draws 22.9 mW at typ against 18 mW, most of it in the tap
       buffers.
     - serious
     - The block budget of the plan, with a tap buffer whose trimmed node no
       longer swings rail to rail.
     - ``function`` power at typ, the README's block table
     - Open. See the power row.
   * - X3
     - The fb and ref converters spread by 16 to 18 ps rms under mismatch.
     - serious
     - ref taken from s0 without the dummy splitter, and a converter stage
       sized for matching.
     - ``static_phase_error_mismatch`` over five seeds
     - Open. See that row.
   * - X4
     - The ladder drivers are silent at lock at fast_hot, drawn and
       schematic, because their bleeders are gated by vdd.
     - serious
     - Bleeders gated from vbn, in one driver and converter stage whose
       mirror never turns off.
     - ``ladder_taps`` at fast_hot; a missing-taps row of line_ladder at
       every corner
     - Open. The missing-taps row is not built; listed under layout in
       ``signoff/pending``.
   * - X5
     - The function testbench's two events and median offset let a 2 LSB
       error in one code, a stale code and a reversed code pass.
     - serious
     - Events and a judgement under which each of those fails, shown by tests
       of the measurement.
     - ``function`` at every corner, tests of the measurement
     - Open. Listed as function_judgement in ``signoff/pending``.
   * - X6
     - loop_gain fits the decay of the error toward zero rather than toward
       its settled value, and judges only the start from vss.
     - serious
     - Fit the error less its settled mean, judge the worse start, and test
       with a settled offset of ±2.5 ps.
     - ``cold_lock``, tests of the measurement
     - Open. Listed as loop_gain_fit in ``signoff/pending``.
   * - X7
     - The line_ladder sign-off passes with 60 of 65 tap edges missing at
       fast_hot, because its only row is at typ.
     - moderate
     - A row counting missing tap edges at every corner.
     - ``ladder_taps`` at every corner
     - Open, with X4.
   * - X8
     - static_phase_error is judged on the schematic line while its row names
       the extracted line.
     - moderate
     - The pending row says so until the drawn core runs in the loop.
     - reading, then ``phase_error`` on the extraction
     - Done for the pending row. The loop still runs the schematic line.
   * - X9
     - near_window_alone judges the half width, so a window from −4.5 to
       +15.5 ps passes.
     - moderate
     - Judge both window edges against 7 to 13 ps.
     - ``near_window``
     - Open.
   * - X10
     - phase_error starts at the lock point, so a dead pump passes while the
       lock point is right.
     - moderate
     - Start 20 mV away, settle, and bound the drift over the averaging
       window.
     - ``phase_error``
     - Open.
   * - X11
     - bias_stability and startup leave the pump mirror and the near-window
       tails off vbn.
     - minor
     - Load vbn as the macro does.
     - ``bias_stability``, ``startup``
     - Open.
   * - X12
     - The trim-bit fault is never counted, because trim_step_min fails at
       slow_cold without it.
     - minor
     - Aim it at a row that runs at typ alone.
     - the fault's own run
     - Open. Listed under the faults in ``signoff/pending``.
   * - X13
     - The whole CI took 240.8 CPU minutes, too much for a machine with two
       cores.
     - moderate
     - 240 CPU minutes as a ceiling, with cuts in the longest runs.
     - the README's run-time table and the wall time of the whole CI
     - See the README, Run time.
   * - X14
     - The status column copied figures that went stale, and the README read
       as a log of runs.
     - minor
     - Status points to the README's rows, and run-time notes move to doc/.
     - reading
     - Open for the older rows and the README.
