# Design notes

Each entry is a design failure met while the circuit was brought up, with its cause and its fix.

## PFD reset pulse of 230 ps

The first phase detector reset both edge flops through two NAND gates and the flops' own output inverters. Each gate took 40 to 50 ps with its loads at typ, so both pump switches stayed on for 230 ps at lock, and any source-to-sink mismatch was multiplied by that width. The flops were changed to dynamic (TSPC) edge flops whose reset device is driven by a NOR of their inverted outputs, which removes two gates from the loop, and the reset devices were widened. The reset pulse is now about 120 ps at typ (scratch run of pfd_cp and sequencer at typ).

## ref arming raced the next ref edge

The ref input of the PFD was first armed on the falling edge of the first gated ref pulse. The static arming flop and its inverter took 200 ps, and the flop's dynamic node then needed 110 ps to precharge through three series PMOS devices, so the arming landed on the next rising ref edge and left the flop half set. Arming now happens on the first rising ref edge, which is itself not compared, so the flop has a whole low phase to precharge before edge 2.

## vctrl reset too weak or too leaky

The reset of vctrl at supply-up and after a stall first used two stacked NMOS switches into a diode-connected NMOS, meant to stop at the fast end of the line. It moved vctrl by only 0.1 V in the 8-cycle wait (lean loop from vctrl at vdd, typ). A wide PMOS to vss was strong but stopped at its threshold, near 0.5 V, where the line is 2.25 T long at typ, so the stall detector fired again and again. The reset is now a wide NMOS whose far end is driven by an inverter: at vss while resetting, at vdd otherwise. Off, its gate at vss lies below both of its ends by at least vctrl, so it leaks almost nothing into the held charge. At typ the line is 520 ps long at vctrl = 0 (cold_lock from vss, schematic), so the loop starts on the right side.

## Pump offset of 30 to 70 ps

The first pump switched its current sources at the drain. The PMOS source's drain node charged to vdd while the switch was off and dumped that charge into vctrl at every turn-on, and the sink's node did the same toward vss, with less charge. The loop settled with the line 43 ps long (phase_error at typ, schematic). Switching the sources at their source terminals removed the sharing, but the PMOS source then kept conducting while its source node fell by its overdrive, which left the line 73 ps long. A 20 fF MIM on the sink's source node now delivers the matching charge. A scratch run of pfd_cp alone, with fixed vbn and ideal edges, puts the zero-charge point at 0.2 ps at typ and 6 ps at fast_hot. The compensation is a ratio of a MIM to junctions and does not track well over corners, so a current-steering pump is the better fix.

## Unequal loads on fb and ref

With the pump offset removed, the loop still settled with the line 38 ps long (phase_error at typ, schematic). The dummy converter's output ref drove the PFD and three sequencer flops, and the line's converter output fb drove the PFD and one flop, so ref arrived late. The sequencer now takes ref and fb through two equal inverters each, so both converters see the PFD input and one inverter. The static phase error at typ dropped to 1.4 ps.

## The whole macro simulated without its supply

The first whole-circuit runs showed every internal node near 0 V with enable low, and a supply current of 1.3 pA at fast_hot. ngspice renames a node that carries the name of a parameter when it appears on an instance line of more than about 100 nodes, and every deck defines the parameter vdd. The top's 332-port instance and the 132-port capture array instance both passed a node named vdd, which became a separate floating node named {vdd}. The top's supply port and every node inside it are now named vpwr, and the whole-circuit testbenches name their supply node vpwr too. A 120-port test subcircuit reproduces the fault with the node named vdd and not with vsup.

## One logic co-simulation a run

A first power-down testbench held two copies of the whole macro, one with the clock parked high and one parked low. ngspice's Icarus co-simulation refuses a second instance of the same compiled logic in one run, so the two parked levels are now two testbenches, powerdown and powerdown_low. ngspice also lowers trtol to 1 when a run holds XSPICE devices, which makes the whole-circuit runs take smaller steps than the loop runs.

## Near window wider than 10 ps

The lock flag rose 28 cycles after the phase error settled within 10 ps at typ (function testbench), where four windows of 8 cycles need 32. The near decision flags a pump pulse longer than the fourth inverter of a six-inverter chain, which is about the reset pulse plus more than 10 ps. The tap must move to a delay that exceeds the reset path by 10 ps, or the window must be set from the line's own stage delay. The own row lock_flag stays open until then.

## Function events in three groups

The function testbench sends one event every 4 ns plus 53.7 ps. Since 4 ns is 6.25 periods, each event moves 21.4 bins, and the twelve events fall near three codes only. An event period of seven clock periods plus the step would move one step a time and cover the circle. The change waits for a run that can be checked.

## Capture register slow at slow_cold

With data within about 0.15 ps of the decision point, clock-to-q reaches 940 ps at slow_cold against about 450 ps at typ (capture_tb, run with ngspice directly at slow_cold because it takes 44 minutes). Stronger master and slave latches did not help. The encoder reads q about 2 ns after the event, so the code still settles, but the 1 ns decision target is missed there.

## Logic ports of at most 32 bits

The Icarus co-simulation keeps each Verilog port in one 32-bit word, and a 68-bit test port read its upper bits as 0. The logic wrapper therefore takes q in two 32-bit halves and the controls in a third port, while the SPICE instance still packs one input list and one output list.

## Lighter loop loads did not shorten cold_lock

The loop testbenches now load the cell outputs with copies of the ladder driver's input stage instead of the whole ladder and the 64 tap-buffer inputs. cold_lock at typ still took 25.9 CPU minutes for its two 70 ns copies (`signoff sim signoff/siadel.toml cold_lock --corner typ`, schematic), as before, with the same 75 cycles and loop gain of 0.148. The run time is set by the number of time points, which the two free-running lines and the pump edges fix, and not by the passive ladder. The figures did not move, so the lighter load is kept, and the record length is the next lever.

## Replica loop outside its window

bias_stability and startup now sweep vctrl over the window of the pump and the replica, from 0.2 V to vdd − 0.2 V in five steps. At typ the replica loop has less than unity gain at both ends, so no phase margin exists there, and at 0.8 V the margin is below 45° (`signoff sim signoff/siadel.toml bias_stability --corner typ`, schematic). Start-up from enable takes 12.6 ns at 0.8 V and 12.9 ns at 1.0 V, against 2.6 to 2.9 ns from 0.2 V to 0.6 V (`signoff sim signoff/siadel.toml startup --corner typ`, schematic). The amplifier works with an NMOS pair above about 0.6 V and a PMOS pair below about 0.7 V, and the failures lie in the upper part, but the cause has not been analysed yet. The first cut was judged at one vctrl a corner and never saw this. The amplifier must be reworked together with the line's new window.

## Line too slow at slow_cold, first study

The first-cut line is 2.38 T at vctrl 0.35 V at slow_cold and 1.47 T at its fastest (vctrl 0.055 V), so the loop cannot lock there. Three candidates were timed at slow_cold on the line with its replica, gate, splitter, converter, ladder drivers and tap-buffer inputs (the study decks of the line, schematic). Reaching down to vctrl 0.25 V gave 1.58 T. Ladder-driver inputs of 0.5 µm instead of 1 µm gave 2.16 T at 0.35 V. The complementary symmetric-load cell (PMOS pair, NMOS loads) gave 1.90 T at 0.75 V, and 1.79 T with the lighter driver inputs. An NMOS carries only 1.6 to 1.8 times the current of a PMOS of the same width at the gate voltages of the cell at ss and −40 °C, and the wider PMOS pair that the cell needs costs most of that back, while its swing is capped near 0.73 V as the first cut's is. The complementary cell was dropped.

## Line too slow at slow_cold, second study

With separate scale factors for the loads, the input pair and the tail, the first cut turned out to be limited by its NMOS side at low vctrl. At 0.1 V the replica's output settles 0.35 V above vctrl because the 0.8 µm pair and 4 µm tail cannot pull the output down to it. Once the pair and tail are strong, the cell's own capacitance limits. Loads 3 times, pair 5 times and tail 8 times the first cut, with ladder-driver inputs of 0.3 µm, give 0.883 T at vctrl 0.15 V at slow_cold and 0.862 T at ss, 1.08 V, 85 °C, but draw about 8.2 mW in the line at typ at lock (vctrl near 0.49 V), against a budget near 6 mW. Loads 2 times, pair 3 times and tail 12 times give 0.908 T at 0.15 V for about two thirds of the power. The 0.9 T rule at the lower compliance plus 0.15 V cannot be met by either, since it would need a lower compliance of 0 V. The replica's start-up kick, which fires while vbn is below an NMOS threshold, clamped vbn at 0.35 V at fast_hot and 0.42 V at typ with the wide tail, so the kick must sense the replica output near vdd instead (study decks of the line, schematic). The resizing is not carried into the circuit yet, because it takes the power further over the limit.

## Tap buffer power, first attempts

The tap buffer draws 197.5 µW at code 16 and 221.5 µW at code 31 at typ, and 249 µW at code 16 at fast_hot (trim testbench, schematic), against at most 100 µW. Smaller devices alone broke the trim: the restore of the trimmed node was too slow to reach vdd before the next edge, so the steps shrank with the code and turned negative. A stage that detects the trimmed node against a current set from the bias put the threshold too deep, with steps from 0.6 to 2.4 ps. In the trimmed stage the restore PMOS and the starved pull-down conduct together while x moves, so the stage draws more than its switched capacitance.

## Tap buffer power, second attempts

A non-overlap stage (the pull-down switch gated by a NOR of a delayed input and the output) removed the overlap of the restore and the pull-down in the waveforms, but the restore current stayed at 67 µA at code 16, so the crowbar current was small and the charge of the trimmed node is the cost. That node carries about 37 fF at code 16, of which only 17 fF are switched-on trim units. A stop of the discharge once the output fires saved nothing, because the output PMOS only trips with the node near 0.2 V. The best variant drew 182.7 µW at typ and 210 µW at fast_hot (trim testbench, schematic) and was not kept. A trip point within about 0.3 V of vdd, for example a capacitively coupled PMOS reset to bp each cycle, is the next thing to try.

## Drawn line and ladder too heavily wired

The first layout of the line and ladder is clean in DRC and matches its schematic, but its extraction puts 10.5 to 12.3 fF on each cell output against the 1.5 fF estimated, and 6 to 9 fF on the mirror nodes of the ladder drivers and converters against 0.3 fF. The extracted line is 1.96 T at vctrl 0.35 V at typ, so it cannot lock, and the drivers' bleeders cannot release their mirror nodes within a half period, so no tap switches (`signoff sim signoff/line_ladder.toml ladder_taps --corner typ`, extracted). Schematic runs with added load show the line tolerates only about 2 fF per output (0.71 T with none, 1.01 T with 3 fF, 1.31 T with 6 fF). The 19.5 µm stage pitch, set by the width of a ladder segment, and every pin taken to a channel track make the wires long. On the way, 0.19 µm via pads broke V1.c and M1.d in the first DRC run (0.21 µm pads fixed it), the dummy converter first sat far from its splitter and gave d0 5 to 7 fF more than s0 (it now mirrors the line side), and the three interpolated taps of a segment carried 1.65, 1.13 and 0.59 fF until the shorter straps were widened. Compact stages with local first-metal wiring and driver bleeders sized for real node capacitance are needed before the extracted block can replace the schematic.

## Pump offset across the vctrl window

The pump alone, with vbn from the replica bias, ref and fb through 50 Ω and the pulse limiter off, was run with fb 6 ps early and 6 ps late and its charge integrated over four cycles (a scratch pump testbench, schematic). Its zero-charge point is +1.7 ps at the typ lock point (0.42 V) and −1.6 ps at the fast_hot lock point (0.69 V), but +47 ps at vctrl 0.2 V and −66 ps at vdd − 0.2 V at typ, and at slow_cold at 0.2 V its gain has the wrong sign. The source and the sink leave their compliance at the ends of the window, so the MIM charge matching holds only near the lock point. A current-steering draft, whose sources never turn off and whose dump node is held by NMOS and PMOS followers, came out at −14.8 ps at typ: the dump node sat 26 mV above the pump node because the source and sink differed by 7.9 µA and the followers could not absorb it, and its 2 µm steering switches dropped 0.5 V. It was not kept. Wider steering switches, a source and sink matched within about 1 µA and a follower offset under about 2 mV are needed before the loop runs are repeated.

## Whole-circuit runs twice as slow on a loaded machine

The whole circuit took about 0.9 CPU minutes a nanosecond where it was developed, but 1.8 CPU minutes a nanosecond here with eight simulations side by side, and a 12.5 ns record with three events did not finish within its 30-minute time-out (function testbench at typ, schematic). Two runs of 1.2 ns showed KLU about 13% faster than the default sparse solver, and a maximum step of 20 ps instead of 5 ps changed nothing, since the step is set by truncation error near 3 ps. Without the logic the same 1.2 ns took 116 s of analysis against 194 s, because ngspice lowers trtol to 1 with XSPICE devices and rejects more time points. The function testbench therefore converts two events, half a period apart, and the sign-off's time-outs are doubled (patience = 2), since CI runs every testbench side by side.

## Tap bias settles slowly after enable

In the first shortened function run, started from enable at 0.3 ns, the codes of events 4 ns apart moved by 22 and 17 bins instead of 16. The likely cause, not yet checked in a run of its own, is the tap bias: each group holds its node on a 0.6 pF MIM fed by about a quarter of a cell's tail current, about 40 µA, which needs some 7 ns to charge it by 0.5 V, and every tap-buffer delay drifts with it. The function testbench now starts from the running state, with every node at its operating point. The wake-up time of the conversion, not only of the loop, must be measured for the datasheet.

## Static phase error under mismatch

Over five fixed seeds at typ the static phase error reached 4.3 ps against 3 ps in one seed, and two seeds failed to be measured because the line output crossed zero while the bias started, before the gate opened (phase_error with five samples, schematic). The measurement now pairs edges only from the time the gate opens. In the whole sign-off the five seeds then gave 4.8 ps and 1.0 ps, and in the other three the line ended 36.5 ps and 18 ps off, and in one the error was still growing past 50 ps at the end of the 40 ns record (phase_error with five samples, schematic). Offsets this large point at the pump's mirrors and at the devices of the fb and ref paths, which no run has yet separated. They wait for the pump rework.

## Crossed corners

Each block's shortest testbench was run once at the crossings that the specification's ranges allow, outside CI, on a scratch configuration with six more corners: ss at 1.32 V and −40 °C, ss at 1.08 V and 85 °C, ff at 1.32 V and −40 °C, ff at 1.08 V and 85 °C, ss with bcs passives at 1.08 V and −40 °C, and ff with wcs passives at 1.32 V and 85 °C (line_range, bias_stability, startup and trim, schematic). Most results follow the three locked corners: the line misses line_range_low at both slow 1.08 V crossings (1.77 T and 2.28 T), and bias_stability and startup miss in the upper part of the vctrl window everywhere. One failure is new. At both −40 °C crossings where the line locks (ss and ff at 1.32 V) the trim testbench finds its lock point but then has no operating point once trim switches are on, for every code set at ss and for codes 14 to 31 at ff. The likely cause, not yet analysed, is the trim units' middle nodes, which are held only by MIMs and off devices. The same failure may lie behind the missing operating point of the trim testbench at slow_cold. At ff, 1.08 V and 85 °C the trim holds (0.669 to 0.812 ps, 22.9 ps) and the line reaches 0.85 T at 0.35 V. The case stays listed in `signoff/pending` until the trim units have a defined DC path.

## Near window from a quarter stage, first attempt

Each converter was given a second delay cell, a ladder driver on each cell and a graded segment between the two driven nodes, so that the first interpolated node trails the converter output by a quarter stage, and two NAND arbiters in the PFD decided fb against the late ref and ref against the late fb, with a flop capturing the result each cycle (a branch of the circuit, schematic). In cold_lock the window came out 9.1 and 9.6 ps at typ but 13.9 and 12.7 ps at fast_hot, so the start from vss missed 13 ps, and at fast_hot the loop settled 5.9 ps off zero, which pulled the loop-gain fit down to 0.043. With a single segment the first driven node was slowed and the second speeded up, so they ended only 12.7 ps apart, and even with a return segment the two outputs differ by 12.5 ps because the interpolated node's slower edge adds delay in its buffer. The longer converter also made ref arrive 155 ps later, so the stall detector saw the stage-4 tap still high at lock and reset the loop, and a delay of four inverters in its path over-corrected. The change adds about 0.73 mW at typ. It was not kept. A driven node ahead of the first one, so that both ends of the segment are balanced, and a stall detector timed from the same converter are needed first.

## Converter spread under mismatch

The three seeds of static_phase_error_mismatch that fail hold the loop 18 ps to over 50 ps off, with vctrl steady, so the loop is balanced at a large offset between the fb and ref paths. With the line open at the typ lock point, the fb converter took 246 to 280 ps from the last cell's crossing and the ref converter 241 to 291 ps over five seeds, and their difference spread by 15 ps rms, while the two splitters differed by 2 ps rms (a scratch skew testbench of the line, schematic). Eight copies of the converter's mirror stage on one differential source with the cell's swing, in two seeds, gave delays near 235 ps and a spread of 16 to 18 ps rms on the rising output edge and 6 to 12 ps on the falling edge (a scratch converter testbench, schematic). The rising edge is the slow one: the mirror diode lets its node fall only through its own shrinking current, so the pull-down keeps fighting the pull-up for about 100 ps, and the 0.3 µm diode's threshold then sets the crossing. A mirror twice as wide and long, 2 µm inputs and a bleeder gated by the input cut the spread to about 5 ps rms, still five times the 1 ps that the budget allows, and a self-biased complementary amplifier of minimum devices was as slow. The ladder drivers are the same circuit, so every tap carries a spread of this size too. A converter and driver whose delay is a small multiple of a stage delay, with a stage that never turns its mirror off, are needed before the static phase error and the tap errors can hold under mismatch.

## Trim steps under mismatch

The trim testbench now counts the trim word of one buffer from 0 to 31, one code every two periods, and times each code in its second period, so that every step is taken on the same devices. Without mismatch it gives 0.67 to 0.94 ps at typ, the steps falling steadily with the code, against 0.668 to 0.859 ps from the eight copies of the former testbench. Over five seeds one buffer's steps ran from 0.33 to 0.55 ps at the low end and up to 0.909 ps (trim_mismatch with five samples, schematic). The whole profile of steps moves with the seed rather than single steps, which points at the starved current of the buffer, set by a 0.5 µm by 0.13 µm diode in each group and a 12.5 µm starver, and not at the MIM units.

## Replica kick holds vbn in the upper window

The replica's start-up kick releases once vbn rises above about 0.42 V, but at typ the line needs a lower vbn from vctrl near 0.75 V upward (0.36 V at 0.8 V, 0.17 V at 1.0 V). The kick's 100 µA then overrides the amplifier, the loop has a DC gain of −40 dB, and in a transient at vctrl 0.8 V the kick toggles every 2.5 ns with vbn between 0.31 and 0.52 V (diagnostic replica decks, schematic). The 12.6 to 13 ns start-up figures near the top of the window are this oscillation. At the very top the half-cell copy carries nanoamperes (4 nA at 1.0 V at typ, 11 pA at 0.88 V at slow_cold), so rep cannot settle in 5 ns, and at the bottom a half cell cannot pull rep down to vctrl at 0.2 V at any corner. A floor current into rep made the loop linear but left it with two integrators and 1° to 15° of margin. Folding both input pairs into one output mirror and narrowing the PMOS pair from 8 µm to 2 µm raised the mid-window margin to at least 56.7° at every corner, but start-up at 0.2 V at typ grew from 2.6 to 5.55 ns (bias_stability and startup, schematic).

## Replica regulated to a clamp level

A replica with one PMOS pair and a third device beside the vctrl input, whose gate sits on a clamp level made by a diode equal to a replica load, regulates rep to the lower of vctrl and that level (0.666 V at typ, 0.498 V at slow_cold, 0.836 V at fast_hot). Its kick senses rep near vdd instead of vbn, a 1:3 output mirror and 0.4 pF on vbn keep its loop single-pole, and nothing oscillates at any vctrl. The upper window has 59.7° to 66.3° of margin at every corner, and start-up near the top fell from 12.9 ns to 5.3 ns at typ (bias_stability and startup, schematic). On the way, a kick sensor of 1 µm against a 0.3 µm by 2 µm pull-down sat half on at the clamp and fed vbn, a 1:4 mirror without compensation fell below 45°, 0.8 pF on vbn slowed start-up to 11 ns, mixed channel lengths at the pair drains shifted rep by 40 mV, and a clamp device of a quarter width left the copy at 3 µA with 27° of margin. Each was corrected on the way. The bottom of the window still failed: a half cell cannot pull rep down to vctrl at 0.2 V at any corner or at 0.43 V at fast_hot, so vbn creeps to the rail, no unity-gain crossing exists, and start-up takes 6.1 to 9.6 ns. At slow_cold from 0.54 V up the copy's tail conducts only above vbn of about 0.55 V, so the kick overshoots and start-up takes 8 to 9 ns. line_range_low at typ moved from 0.8607 T to 0.8623 T, because the amplifier's offset puts rep about 35 mV above vctrl. In cold_lock at typ the DLL with this replica overshot: the error came up from −121 ps, crossed zero and reached +16.4 ps, then decayed at about 0.06 a cycle, and the loop-gain fit found no first-order decay (cold_lock, schematic). The 0.4 pF on vbn puts a pole of the bias inside the DLL's loop, which the loop_gain row, met at typ and fast_hot before, cannot accept, so the change was taken out again. A replica whose bandwidth stays well above the DLL's, for example compensated at the amplifier's own node rather than on vbn, is the next thing to try.

## Tap buffer power, third attempts

A PMOS on the trimmed node with its gate at bp, meant to stop the discharge by itself, limited the current from the start: at the bp current density a 2 µm device passes about 78 µA against the 0.4 mA that a 0.8 ps step needs. A PMOS coupled to the node through a MIM and reset to bp each cycle, with a NOR stopping the pull-down, only fired with the node near 0.3 V, because the coupling ratio was about 0.5 and its output node was slow, so nothing was saved (190 to 196 µW, scratch tap-buffer testbench, schematic). What was kept is the trim unit's DC path. The former unit had its switch between the two MIMs, so the joined middle node was held only by an off leaker, and the operating point failed at ss, 1.32 V, −40 °C once switches were on. Each unit is now two MIMs in series grounded through its switch, with an off leaker on both capacitor nodes. That unit has more off capacitance, so the step fell to 0.44 to 0.50 ps until the starver was narrowed from 12.5 µm to 8 µm. The buffer now draws 188.8 µW at code 16 at typ with steps of 0.79 to 0.93 ps (trim, schematic), and the trim testbench runs at ss, 1.32 V, −40 °C (0.824 to 0.892 ps, 26.8 ps, on the former eight-copy testbench). At ff, 1.32 V, −40 °C the lock search of the trim testbench still finds no operating point, at vctrl 0.669 V with every switch off, and a testbench without the line converges, so the cause lies in the line or the bias at that corner. A trip near vdd needs a sharp detector with no standing current, for example a regenerative second stage enabled only while the input is high.

## Shorter loop records

The loop testbenches were the largest part of CI's CPU time. cold_lock at reltol 1e-3 gave the same 57.96 and 74.96 cycles and loop gain of 0.148 at typ as at 1e-4, in 13.3 CPU minutes instead of 23 to 26 (cold_lock, schematic). At the looser tolerance ngspice took some steps shorter than the nine digits that wrdata prints, so the waveform loader now drops repeated times and still fails on a time that goes back. relock and phase_error now start in the running state at the lock point, with the sequencer flops set as in the function testbench, which removes the first wake-up from their records. relock at fast_hot then took 17.5 CPU minutes at reltol 1e-4 (13.77 cycles, as before) and 8.4 minutes at 1e-3 (11.79 cycles, the error crossing 10 ps two cycles sooner, a shift of about a picosecond against a limit of 32 cycles), and phase_error at typ 5.4 minutes for 28 ns (1.36 ps). phase_error keeps reltol 1e-4, since its figure is a fraction of its 3 ps limit. The power-down testbenches start running as well and average the current 0.3 to 0.4 µs after enable falls, 6.6 µA at fast_hot against 5.7 µA after 1 µs, an upper bound of the settled current (powerdown, schematic).

## Compact layout of the line and ladder

The line and ladder were redrawn in compact stages: rows paired around short channels, neighbouring stages mirrored so that each output runs one pitch to the next cell, wide devices fingered, diodes and neighbouring terminals joined on first metal, and each ladder segment folded into two tiers of ten units in bands outside the rows. The stage pitch fell from 19.5 µm to 9.4 µm, and the block is 138.5 µm by 96.3 µm, clean in DRC and matched in LVS. Extraction now puts 4.2 to 6.3 fF on each cell output and 4.4 to 8.6 fF on the mirror nodes of the drivers and converters, and the extracted line is 1.13 T at vctrl 0.35 V at typ against 1.96 T before. It still does not lock: at the fast end fb never follows ref by one period, and at fast_hot the mirror nodes drop an edge before the line reaches T (`signoff sim signoff/line_ladder.toml ladder_taps`, extracted, 2.9 CPU minutes at typ and 22.7 at fast_hot). Schematic runs with fixed loads added show the limits: 2 fF on each output and 1 fF on each mirror node lock with a tap error of 2.45 ps, 3 fF and 4 fF lock with 2.98 ps, and 4 fF on the outputs or 7 fF on the mirror nodes do not lock. Halving the bleeder lengths let the line lock with 7 fF on the mirror nodes but gave a tap error of 22.1 ps. About 1 fF of each output is the next cell's gate-to-drain coupling inside the PCells, so 2 fF is out of reach with this cell. On the way, doubled strap vias left 0.02 µm notches, supply tie tracks shorted vpwr to vss and vbn to vpwr, PMOS at the 1.4 µm pitch broke pSD.b, mirrored and plain devices merged their actives, the PMOS PCell's duplicate metal strips were taken for separate fingers, and paired metal 5 runs 1 µm apart left t0 and t32 3 fF lighter than the other driven taps. Each was fixed in the script. Neighbouring stages still differ by up to 1.5 fF on their outputs, because the PCell's gate column is always on one side.

## Near window of the present pump

cold_lock now prints the near window as the error at which the pump's wide flag stops firing as the loop settles. At typ it is 92.7 ps from the start at vss and 93.4 ps from the start at vdd (cold_lock, schematic), against 10 ± 3 ps. The wide flag rises about 460 ps after the line's input edge and lasts about 30 ps while the error is beyond about 100 ps, and never once the error is smaller, because the pulse must outlast a six-inverter tap on top of the PFD's reset time. Once near is set, the limiter also cuts pulses longer than its own tap, and whether wide can then fire again has not been checked. The lock flag therefore means that the loop is within about 90 ps, not 10 ps. The window taken from the line's own delay (finding W5) is still to be built, and the measurement will judge it unchanged.

## Converter and ladder driver with grounded NMOS inputs

A converter and ladder driver were tried that compare the two cell outputs on a pair of NMOS inputs with grounded sources, so the output node switches near the differential crossing. One input's current is mirrored through a PMOS diode, four times over, to pull the output up, and that branch runs only until the output has switched: a cut device driven from the output closes it, a weak keeper then holds the output, and a footer on vbn limits the branch and turns it off in power-down. Eight copies on a source with the cell's swing give 80 ps rising and 92 ps falling for the converter at typ, with a spread of 1.9 to 4.5 ps rms over two seeds, and 160 ps for the ladder driver into 20 fF, with 1.8 to 4.4 ps rms, against 221 ps and 6.4 to 10.2 ps for the converter before (converter study, schematic). With 0.5 µm inputs the line is 0.8245 T at vctrl 0.35 V at typ against 0.8607 T before, and the five seeds of static_phase_error_mismatch now all settle, at 6.15, 3.59, 8.02, 3.46 and 4.00 ps, against 18 ps to over 50 ps (phase_error with five samples, schematic). At fast_hot the low level of the cell swing, 0.69 V, half opens the NMOS inputs, so the converter's edges differ (37 ps and 67 ps) and each copy draws 105 µA instead of 67 µA. Tried on the way: a symmetric amplifier on a vbn tail, whose PMOS diode dropped 0.7 V and pushed the pair out of saturation (241 to 301 ps), PMOS inputs over a cross-coupled NMOS pair, which never switched because the NMOS is about seven times stronger, and a tail-limited amplifier whose output could not fall below the tail node. Two inverters after the comparator cost 75 to 85 ps, so the converter drove its output inverter straight from the comparator. Inputs of 0.8 µm made line_range_low 0.883 T. In the whole sign-off of commit bee7d50 the stage broke three things at fast_hot: the trim testbench's lock search saw fb early at every vctrl up to 0.81 V and timed the trim there (steps of 1.11 to 1.33 ps), relock took 25.8 cycles against 11.8 before, and the function testbench had no settled line (next section). The stage was taken out again. It needs its inputs raised above the low level of the swing at fast_hot, and its start from the operating point understood, before it can return.

## Whole circuit at fast_hot with the faster drivers

With the trial converter and ladder drivers the function testbench at fast_hot, started running at the loop fixture's lock point, sees the line swing from −1 ps to −19 ps in its first three cycles and recover to −8.6 ps by the end of the record, so no event falls after the line has settled and no code is judged (function, schematic). Before the change the line was within 10 ps from 0.93 ns there. The likely cause, not yet checked, is the drivers' start from their operating point: at fast_hot the low level of the cell swing half opens their NMOS inputs, each copy draws about 50% more than at typ, and the sixteen vbn footers load the bias as the drivers begin to switch. At typ the same testbench converted with codes 0 and 32 (0.00 LSB).

## Testbench timing after the running start and the slower tap buffer

Two testbench failures followed the changes of this round. relock's script first failed with "not 1 rises and 1 falls", because enable and run are now high from the first point of the record and have no rising crossing there; `measure.rises` now counts the record's start as a rise when the signal starts high, with a test of both cases. The tap buffer with the grounded trim units is about 17 ps slower at code 16, so the function testbench's codes moved down by two bins: at fast_hot the first event gave code 58, outside the wrap bins, and the run failed its wrap check (function, schematic). The first event was moved 20 ps later at every corner, which gave codes 63 and 32 at typ and 61 and 31 at fast_hot in the whole sign-off. The lock points in `tools/make_benches.py` must likewise follow any change of the line or the bias: with the clamp-level replica the function testbench at typ started 25 ps off and did not settle within its record.

## Trim testbench at a bias the loop never has

The trim testbench found its lock point on a line without the ladder drivers' input load, so the line was faster and locked at vctrl 0.473 V at typ, where the loop locks at 0.4187 V (cold_lock, schematic). The tap bias follows the line's tail current, so the testbench timed the steps at a lower starved current and read 0.79 to 0.93 ps, while at the loop's lock point the same buffer gave 0.56 to 0.82 ps (trim_mismatch without mismatch, schematic). Part of that spread was the testbench's own: with a maximum time step of 10 ps, the crossing times moved by about 0.1 ps from code to code, and with 2 ps the steps were a smooth 0.66 to 0.73 ps. Every cell output of the trim testbench's line now carries a copy of the ladder driver's input stage, as in the loop testbenches, and the other tap-bias groups load the replica as in the circuit, so the lock search finds 0.4176 V at typ and 0.6836 V at fast_hot. The starver was then narrowed from 8 µm to 7 µm to centre the steps near 0.8 ps: 0.73 to 0.81 ps at typ and 0.70 to 0.81 ps at fast_hot, and 0.63 to 0.85 ps over the five mismatch seeds (trim and trim_mismatch, schematic), where the former testbench had shown 0.40 to 0.95 ps.

## Crossed corners with the corrected trim testbench

With the trim testbench's line loaded as the loop's and the starver at 7 µm, the trim holds at all four crossings where the line locks: 0.73 to 0.87 ps and 25.9 ps at ss, 1.32 V, −40 °C, 0.75 to 0.78 ps and 23.7 ps at ff, 1.32 V, −40 °C, 0.67 to 0.79 ps and 22.0 ps at ff, 1.08 V, 85 °C, and 0.85 to 0.98 ps and 27.4 ps at ff with wcs passives, 1.32 V, 85 °C (trim on a scratch configuration with the six crossings, schematic). The lock search that had no operating point at ff, 1.32 V, −40 °C now converges, since the line is stopped once its lock point is found. At both slow 1.08 V crossings the line does not lock, as at slow_cold, so no trim figure is printed there.

## Pump matching that tracks the corner, second and third attempts

The pump's zero-charge point at the lock point is +1.75 ps at typ and −1.64 ps at fast_hot (a scratch testbench of the pump alone, schematic), because the 20 fF MIM on the sink's switched node matches the source's turn-off charge at typ only. Two ways of making the match track the corner were tried on that testbench, and neither was kept.

Sizing the sink for the source's overdrive and gate area (10 µm by 0.63 µm instead of 6 µm by 0.4 µm, no MIM) gave +21.2 ps at typ and +21.0 ps at fast_hot, so the residual tracked, but a MIM that cancels it does not: 10 fF gave +6.0 and +1.8 ps, 20 fF −7.8 and −14.9 ps, because the MIM's charge scales with the NMOS overdrive alone.

A replica pump at half scale, pulsed by the overlap of up and dn (the pulse pair of zero error), with an amplifier that trims the sink mirror until the replica's net charge is zero, did not settle within 30 cycles at typ. Three causes were found. The replica's sink device shares the sink gate, and its switch closing pulls that gate down by 70 mV, which weakens both sinks (a 0.15 pF MIM on the gate cut this). The replica's output node must hold about 0.7 pF at half scale to keep its ripple under 10 mV, or the replica leaves compliance during each pulse and stops copying the main pump. With that capacitance and the gain of a five-transistor amplifier, the trim settles in hundreds of cycles, while the phase_error testbench records 44. A faster trim needs a two-stage amplifier with a bounded output and a replica at a smaller scale, and the dump node of a current-steering pump needs a follower of under 2 mV offset, so both remain open.

## Where the compact layout's wiring lay

The compact layout's extraction (Magic, as `signoff extract signoff/line_ladder.toml line_ladder` runs it) was split by layer in proportion to each layer's area and fringe capacitance, and by the net at the other end. About 0.8 fF of each cell output, 0.4 fF of each mirror node and 0.5 fF of each switching node lie inside the kit's PCells, on the metal 1 strips and gate poly of the devices' own terminals, and cannot be drawn away.

| Node | Total | Metal 1 | Metal 2 | Metal 3 | Metal 4 | To vss and substrate | To vpwr | To other signals |
|---|---|---|---|---|---|---|---|---|
| o1p | 4.23 fF | 1.27 fF, 8.7 µm | 0.91 fF, 7.3 µm | 1.22 fF, 11.0 µm | 0.83 fF, 8.1 µm | 0.72 fF | 0.83 fF | 2.67 fF |
| o1n | 4.55 fF | 1.28 fF, 8.7 µm | 1.52 fF, 12.1 µm | 1.41 fF, 12.7 µm | 0.34 fF, 3.3 µm | 0.94 fF | 0.76 fF | 2.85 fF |
| o2n | 6.00 fF | 1.63 fF, 8.7 µm | 1.42 fF, 8.9 µm | 2.09 fF, 14.7 µm | 0.86 fF, 6.5 µm | 0.77 fF | 0.74 fF | 4.49 fF |
| xd1.mid | 4.77 fF | 0.70 fF, 4.9 µm | 1.05 fF, 8.6 µm | 1.15 fF, 10.6 µm | 1.87 fF, 18.8 µm | 1.00 fF | 0.49 fF | 3.28 fF |
| xd1.sw | 6.04 fF | 0.96 fF, 5.6 µm | 1.41 fF, 9.7 µm | 1.36 fF, 10.5 µm | 2.30 fF, 19.2 µm | 0.85 fF | 0.87 fF | 4.32 fF |

The outputs carried about 25 µm of wire each beyond their devices, a third of it in the metal 4 and metal 2 stubs to the channel tracks, and two thirds of their capacitance went to other signals rather than to ground. The largest single couplings were between neighbouring channel tracks at a 0.6 µm gap (0.4 to 0.8 fF each, o2n to o3p 0.84 fF) and from each output to its driver's mirror and switching nodes (0.4 fF each). The mirror and switching nodes crossed from the cell pair to the driver pair on metal 4 columns of 19 µm, because the bleeders and the inverter sat two rows away, and the switching node also coupled 1.2 fF to its own driven tap.

## Third layout of the line and ladder

The line and ladder were redrawn as identical stage tiles of 10 µm (README, Layout), with every cell output on one metal 1 track reached by straight metal 2 stubs, and the driver's mirror and switching nodes each on one straight metal 2 column through its four rows. Extraction now puts 3.40 to 3.68 fF on the p outputs, 4.15 to 4.62 fF on the n outputs, 2.71 to 2.81 fF on the mirror nodes and 2.45 to 2.51 fF on the switching nodes, and the extracted line is 0.994 T at vctrl 0.35 V at typ against 1.13 T in the compact layout (`signoff sim signoff/line_ladder.toml ladder_taps --corner typ`, extracted). Three steps mattered more than the totals suggest. Metal 2 stubs 0.45 µm apart coupled 0.9 to 1.2 fF between an output and the mirror or switching node beside it, until the driver's input pair moved so that its gate stubs stand 0.96 µm from the columns. Tracks of the p and n outputs of one stage side by side coupled 0.8 to 1 fF, which counts twice because the two swing apart, and the line stayed at 1.16 T until the track order kept them apart. Tiles drawn in two alternating variants, which balanced the p and n outputs, gave each stage's driver a mirror node coupled to the opposite output and left every other segment of the ladder 8 to 10 ps short, a tap error of 10.2 ps, so every tile is now drawn alike and the n output, which reaches half a pitch further, carries about 1 fF more than the p output in every stage.

The extracted block locks in ladder_taps at typ at vctrl 0.355 V, with a tap error of 1.93 ps and bins between 8.43 and 10.60 ps (14.4 CPU minutes). Before the dummy splitter's input stage was drawn as the exact mirror image of the line's, the clock coupled 2.1 fF into the line splitter's transmission-gate output against 1.4 fF into the dummy's, the loop locked the line about 5 ps short of T, and the wrap segment of the ladder came out 45 ps long, a tap error of 3.30 ps.

With the extraction in the loop fixture the loop holds lock at typ with a static phase error of 2.61 ps at vctrl 0.356 V (`signoff sim signoff/siadel.toml phase_error --corner typ --samples 0 --out build/signoff/pe_ext`, 5.9 CPU minutes), once the testbench starts at the drawn line's lock point. Started at the schematic's lock point of 0.419 V, the loop first pulled vctrl to 0 and had not settled after 28 ns. cold_lock at typ does not yet give a figure (`signoff sim signoff/siadel.toml cold_lock --corner typ --out build/signoff/cl_ext`, 23.0 CPU minutes): from both starts the phase error falls steadily from −42 ps to −5.3 ps and −4.6 ps and vctrl climbs to 0.346 V, but the error reaches 10 ps only 10 edges before the end of the record. The extracted line's delay changes by only 14 ps between vctrl 0.05 V and 0.24 V, so the loop crosses that range slowly, and the records, sized for the schematic line, are too short. At fast_hot the extracted line locks at vctrl 0.624 V, but 60 of the 65 tap edges are missing: t0 switches and the drivers of stages 2 to 16 do not (`signoff sim signoff/line_ladder.toml ladder_taps --corner fast_hot`, extracted, 14.0 CPU minutes). The schematic block without any wiring fails the same way at fast_hot: it locks at vctrl 0.727 V and no tap switches at all (`signoff sim signoff/line_ladder.toml ladder_taps --corner fast_hot --schematic`, 11.2 CPU minutes), so the ladder drivers do not work on the line's swing at lock at fast_hot whatever the wiring, and the layout is not the cause. At slow_cold the extracted line gives no fourth fb edge within 5 ns even at the fast end of the vctrl window (`signoff sim signoff/line_ladder.toml ladder_taps --corner slow_cold`, extracted, 3.3 CPU minutes), as the schematic line, whose line_range_low is 2.38 T at slow_cold, already fails to reach T there.

The extraction was then kept out of the macro's testbenches. With it in the loop fixture and the loop started at the schematic's fast_hot lock point of 0.69 V, phase_error at fast_hot had not settled after 28 ns (`signoff sim signoff/siadel.toml phase_error --corner fast_hot --samples 0`, extracted line and ladder, schematic pump), and the fast_hot and slow_cold lock points of the drawn line, the longer cold_lock records that it needs and the silent drivers at fast_hot are all still open. The same drivers switch at fast_hot in a testbench of one driver alone, on a swing from vdd down to 0.62 V or 0.69 V with 40 ps edges and the extracted 2.8 fF and 2.5 fF on its mirror and switching nodes (a scratch driver testbench, schematic), and the whole circuit with the schematic line converts at fast_hot, so what silences them in the tap testbench is not yet understood.

## Two-stage replica bias

The replica amplifier is now two stages: a PMOS pair into an NMOS mirror, and a common-source stage that drives vbn, compensated by a Miller capacitor with a series resistor from the first stage's output to vbn, so nothing is added on vbn itself. rep is regulated to the lower of vctrl and a clamp level, a second pair holds vbn below a tap of the reference resistor at the bottom of the window, and the kick senses rep near vdd. bias_stability now holds 63.0°, 66.7° and 50.7° at worst at typ, slow_cold and fast_hot, and startup takes at most 3.80, 4.57 and 3.34 ns (bias_stability and startup, schematic). cold_lock at typ gives 76.96 cycles and a loop gain of 0.161, line_range_low 0.8571 T at typ, and the static phase error is 0.88 ps at typ and 2.61 ps at fast_hot at lock points of 0.4251 V and 0.6971 V (cold_lock, line_range and phase_error, schematic). The replica draws about 1.32 mW at typ, against 0.95 mW before (an operating-point testbench of the replica, schematic).

Failures met on the way. A 32 µm single-finger PMOS carried 32 µA where four 8 µm fingers carry about 150 µA, which starved the second stage, so wide devices are drawn as fingers. A third input device beside the pair, meant to limit rep, reached vctrl only in triode and needed vbn above the supply, so the bottom clamp became a separate pair against the resistor tap. With the tap at 0.88 V vbn fell far enough to worsen line_range_low, so the tap was raised twice. The first start-up took 11 to 12.6 ns, because the first stage's output floated in power-down and the Miller capacitor dragged it with vbn, so it is now tied to the mirror diode while kicking. The first two-stage version had 0.12 pF of Miller capacitance at 20 µA and crossed at only 120 to 185 MHz near the typ lock point, which put a pole inside the DLL's loop: cold_lock gave a loop gain of 0.239 and crept past zero. A 40 µA first stage, a 180 µA second stage and a zero resistor near the second pole raised the crossing to 296 MHz at 0.4187 V, and the loop gain came back to 0.16. Halving the Miller capacitor alone left 27° at 0.6 V, and a zero resistor above about 3 kΩ pushed the crossing past 1 GHz with 26°. Start-up at slow_cold was held up by a slow pbias reference, a slow clamp pair and a vbp buffer that settled with a time constant of 1.5 ns, mended by a 40 µA reference branch, a 40 µA clamp and a vbp buffer of two half cells drawn as fingers, which adds about 0.18 mW. A narrower input pair for slew leaves rep 21 mV below vctrl at the fast_hot lock point.

## Near window from the line's own delay, second and third attempts

A detector of its own now takes ref and fb where the PFD does, so the PFD's paths and the static phase error are left alone. In the second attempt each path had a splitter and three full copies of the line cell, whose last two drove the ends of a 16-unit rppd segment through copies of the ladder driver, and the nodes five and eleven units in were raced by two arbiters. On its own it held ±10.0 ps at typ and fast_hot, but in cold_lock the window was 11.7 to 12.3 ps at typ and 30.3 to 33.5 ps at fast_hot, and it drew 1.80 mW (near_window and cold_lock, schematic). fb reached the detector 4.6 ps (typ) to 15 ps (fast_hot) narrower than ref, the ladder-driver copies' delay depended on the previous pulse, and near the fast_hot lock point their driven nodes stopped reaching the rail. On the way, a first cell fed rail to rail gave its driver sharper edges than the second (fixed by a third cell in front), a cross-coupled arbiter flipped when its first input fell (fixed by flagging only once both edges are in), ladder-sized units left the inner nodes' spacing dependent on the threshold, and nodes 3/8 and 5/8 of an 8-unit segment gave ±6.5 ps because the later node steepens after its midpoint. With the detector, cold_lock at reltol 1e-3 stopped at 32.42 ns with a time step too small in every run, so cold_lock runs at 1e-4.

The third attempt uses two quarter-width cell copies a path, segment ends driven by a PMOS on the cell output whose node is cleared by an NMOS after every edge, so nothing carries over from one pulse to the next, and a 28-unit segment with taps nine and nineteen units in. It draws 0.48 mW at typ. On its own it gives ±8.5 ps at typ and ±11.5 ps at fast_hot, where it widens with vctrl (±10.0 ps at 0.66 V, −14.5 and +13.5 ps at 0.72 V), and in cold_lock 7.82 and 8.21 ps at typ and 14.0 and 14.55 ps at fast_hot against 7 to 13 ps (near_window and cold_lock, schematic). cold_lock gives 74.96 cycles and a loop gain of 0.151 at typ and 79.87 and 0.112 at fast_hot, and the static phase error at typ 1.38 ps. The two tap nodes still differ in shape, and their slopes through the tap inverters differ with the corner, so the squared window is about 1.35 times wider at fast_hot alone and 1.8 times in the loop. A ramp whose current comes from vbp, so that its slope tracks the stage and both tap nodes keep one shape, is the next thing to try. On the way, a one-shot of long stages never fired at typ, an inverter on a cell output never switched at fast_hot because the cell's low level follows vctrl, a quarter-size ladder-driver mirror reached only 0.23 V at fast_hot, an 8 kΩ segment tied its ends together, a weak splitter drive compressed the window to 15 ps, and tap inverters of fan-out four lost 4 ps of window and skewed the paths by 2 ps.

## Crossed corners with the two-stage replica

The two-stage replica bias was run at the six crossings outside CI (bias_stability and startup on a scratch configuration, schematic). It holds 46.9° to 78.3° and starts within 3.6 to 4.8 ns at four of them, but at ff, 1.32 V, −40 °C its worst phase margin is 36.4°, and at ss, 1.08 V, 85 °C its slowest start-up is 5.05 ns. Both stay listed until the amplifier is compensated for the fast cold crossing and the slow hot start is understood.

With the two-stage replica, cold_lock at slow_cold no longer reaches its transient: the loop fixture's operating point fails after gmin and source stepping, with a time step too small (cold_lock in the whole sign-off, schematic). The function testbench's operating point at slow_cold still converges, and the line cannot reach T at slow_cold in any case, so the row stays listed with that reason until the line is mended.

## Whole CI just over its CPU aim

The clean-clone CI of 6ca86c8 took 240.8 CPU minutes against the 240-minute aim (README, Run time). Three changes added to it: the drawn block's extracted tap testbench now locks and runs its full record (15.3 minutes, where the earlier layout stopped early), the trim testbench's line now carries the ladder-driver loads and times its codes on a 2 ps step (6.3 minutes a corner, rerun by its planted fault), and cold_lock holds the near-window detector at reltol 1e-4 (22.4 and 23.1 minutes after its records were cut to 54 and 64 ns). The next cut is the tap testbench's record and the trim testbench's lock search, which can start from the lock-point table.

## Line too slow at typical transistors, 1.08 V and −40 °C

With typical transistors at 1.08 V and −40 °C the first-cut line is 1.14 T at vctrl 0 and 1.136 T at 0.15 V (line_range at that crossing, schematic), so the loop drives vctrl to vss and never locks there. The replica's bottom clamp holds vbn at 0.90 V, and rep stays at 0.74 V with vctrl at 0, because the 0.8 µm pair and 4 µm tail cannot pull the output down. No testbench had run this crossing, which lies inside the specified supply and temperature ranges. The own row line_range_low_cold now times the line at vctrl 0.15 V there.

Eleven sizings of the cell were timed at that crossing on the line with its replica, splitter, converters, ladder-driver inputs and tap-buffer inputs (a study copy of line_range at vctrl 0, 0.15, 0.35 and 0.5 V, schematic). The replica's half-cell copy and vbp buffer were scaled with the cell. Sizes are multiples of the first cut, and the power is the whole study fixture's (line, replica, interpolator and tap inputs) at typ and vctrl 0.35 V, where it was run. A figure at a fixed vctrl overstates the cost, since a faster cell locks at a lower current.

| Loads | Pair | Tail | Line at 0.15 V, tt, 1.08 V, −40 °C | Fixture at typ, 0.35 V |
|---|---|---|---|---|
| 1 | 1 | 1 | 1.136 T | 7.30 mW |
| 1 | 1.5 | 3 | 0.935 T | not run |
| 1.5 | 1.5 | 3 | 0.919 T | not run |
| 1 | 2 | 4 | 0.897 T | 7.45 mW |
| 1.5 | 1.5 | 6 | 0.892 T | not run |
| 1.25 | 2 | 5 | 0.847 T | not run |
| 1.5 | 2 | 4 | 0.841 T | 10.53 mW |
| 1.5 | 2 | 6 | 0.825 T | not run |
| 2 | 2 | 6 | 0.826 T | 13.70 mW |
| 2 | 2.5 | 8 | 0.773 T | not run |
| 2 | 3 | 12 | 0.742 T | 13.16 mW |

The first attempt carried the cell of loads 1.5, pair 2 and tail 4 times the first cut (loads 2.25 µm, pair 1.6 µm, tail 16 µm in four fingers) through the circuit, and was not kept. At the crossing it locked at vctrl 0.2846 V with bins of 9.40 to 11.50 ps (line_tune at that crossing, schematic), and at slow_cold it reached 1.105 T at 0.15 V against the first cut's 1.47 T at its fastest. At typ it locked at 0.4418 V with 2.39 ps/mV, and the line drew 4.88 mW against 3.79 mW, the bias 1.45 against 1.31 mW (line_tune, schematic). With the tap-bias source cut to a fifth of the tail, the pump's vbn leg set to 8.4 µm for the former loop gain, the near-window copies scaled and the lock points moved, the whole circuit converted at typ and fast_hot with 0.50 LSB and drew 24.0 mW at typ against 22.9 mW (function, schematic), the trim steps held (0.76 to 0.83 ps at typ, 0.67 to 0.77 ps at fast_hot, 0.63 to 0.81 ps over five seeds), static phase error was 2.26 and 1.83 ps and the near window alone 7.53 and 10.0 ps (trim, trim_mismatch, phase_error and near_window, schematic). On the way, the function testbench's first event gave code 58 at typ, outside the wrap bins, and code 1 at fast_hot once moved, because the wider cell shifted the taps against the event path by about 40 ps at typ and hardly at all at fast_hot, so the first event had to move 40 ps later at typ and 10 ps at fast_hot. Two rows that held before were lost, though.

The replica loop drives four times the gate area on vbn, and the copy's gain from vbn to rep rose. bias_stability fell to 42.6°, −75.3° and 35.7° at typ, slow_cold and fast_hot, and startup took 5.00, 12.8 and 5.22 ns (bias_stability and startup, schematic), so the amplifier needs a new compensation and a stronger second stage before the cell can return. A retune for the wider cell (second stage of 357 µA at typ with a 0.15 µm mirror, Miller capacitor of 0.1 pF with a 2.6 kΩ zero resistor, a kick of three times the width and a kick sensor of 3 µm) held 58.8°, 58.9° and 52.3° and started in 4.30, 8.64 and 4.36 ns, with a crossing at 592 MHz at the typ lock point and 0.15 mW more in the replica (bias_stability and startup on the attempt's circuit, schematic). The 1 µm kick sensor had left the kick half on at the top of the window at slow_cold, which gave the −75.3°. The bottom of the window at slow_cold stayed slow: the wide copy pulls rep to within 30 mV of vctrl at 0.2 V, so vbn settles at 0.82 V where neither the amplifier nor the clamp is strong, and after the kick vbn climbs at the first stage's current over the Miller capacitor, about 0.04 V/ns. Every faster variant tried (a weak pull-down on x, a faster reference, a smaller Miller capacitor, a resized clamp) moved vbn at 0.2 V by 3 to 40 mV or lost margin at fast_hot, so a new bottom operating point or a faster reference start is needed.

The drawn block, redrawn for the cell with the tail in four fingers and the driver's columns taken across a taller output channel on metal 3, stayed clean in DRC and LVS at 155.2 µm by 77.8 µm, but its tap error at typ rose from 2.13 to 5.39 ps (ladder_taps, extracted, 11.1 CPU minutes). The four-bin segments varied from 36.9 to 43.9 ps in a pattern of about eight stages, half a period, while the cells' own crossings stayed even within 0.5 ps. The ladder drivers follow the cells' low level, which moves with vbn. In the line tune testbench the new cell shows the same pattern (segments 38.6 to 41.4 ps, against 39.3 to 40.4 ps for the first cut), and an ideal 10 pF on vbn removes it while 10 pF on vbp does not (line_tune with scratch changes, schematic). The ripple comes mostly from the two splitters and two converters, whose tails sit outside the uniform line and kick vbn at each clock edge. Feeding those four tails through a shared 11 kΩ rppd and 0.15 pF MIM cut the extracted tap error to 3.33 ps (3.42 ps with a filter for each), and an ideal 10 pF on vbn to 2.76 ps (ladder_taps on edited copies of the extraction). The rest comes from the driven taps' metal 5 runs, which cross the other half of the block, where the edges that meet in one column lie (18 − 2k) stages apart. With those couplings grounded, the shared filter gave 2.43 ps. A shared filter on the splitters and converters, shielded metal 5 tap runs and a recompensated replica were the second attempt.

The second attempt kept that cell and mended those causes, and was not kept either. The splitters' and converters' tails took their bias from vbnf, behind a 20 µm rppd of about 11 kΩ and a 10 µm by 10 µm cmim of about 0.15 pF. With the filter alone the splitters reached their threshold only 5 to 8 ns after enable at slow_cold, and the line's cells, settling their state then, kicked vbp out of its 1% band, so a transmission gate bypassed the filter while the clock gate was shut. A gate of a 0.5 µm NMOS and a 1 µm PMOS left the start at vctrl 0.37 V at 5.3 ns, and one of 4 µm and 8 µm brought it to 3.9 ns (startup at slow_cold, schematic). In the drawn block, vss shields on metal 5 beside every driven tap run and a 0.6 µm metal 4 strip under each run, hung from its near shield, cut the couplings between the runs and into the half that each crosses. The block kept its 155.2 µm by 77.8 µm and stayed clean in DRC and LVS. Its extracted tap error at typ was 3.43 ps with the filter alone, 3.12 ps with the metal 5 shields, 2.53 ps with the metal 4 strips and 2.79 ps with the wide bypass gate drawn (ladder_taps, extracted, the attempt's runs of `signoff/line_ladder.toml`). The replica kept the retune above, with the bottom clamp's tail doubled to 80 µA, so that vbn stops at the clamp without overshoot at typ and fast_hot, and the first stage's tail widened from 4 to 6 µm for more current where it sits in triode at slow_cold. The near-window detector's scaled copies gave a lock flag of 6.12 ps at typ, so its segment taps moved from ten of 28 units to twelve of 32.

A whole sign-off of the attempt outside CI, with the narrow bypass gate and before the first stage was widened (`signoff run` on four cores, schematic), met line_range_low_cold at 0.855 T. Before the bypass gate and the replica's two changes, the loop locked at the crossing at vctrl 0.286 V with a static error of 4.2 ps after an overshoot to 19.5 ps (cold_lock at the crossing, schematic, whose fit gave no loop gain because of the overshoot). lock_flag was met at both corners (7.06 ps at typ, 11.82 ps at fast_hot), near_window_alone gave 8.53 and 11.0 ps, cold_lock 73.0 and 78.9 cycles with loop gains of 0.142 and 0.123, relock 11.8 cycles at fast_hot, static_phase_error 2.10 and 1.63 ps, trim steps 0.76 to 0.83 ps at typ and 0.67 to 0.77 ps at fast_hot (0.62 to 0.81 ps over five seeds), function 0.50 LSB at typ and fast_hot, and bias_stability 60.7, 63.6 and 58.5°. The macro drew 24.2 mW at typ against 22.9 mW for the first cut (function). Under mismatch none of the five seeds of static_phase_error_mismatch settled, against two of five before.

bias_startup at slow_cold, which the first cut meets at 4.57 ns, rose to 7.10 ns in that sign-off (6.76 ns with the wide bypass gate and the wider first stage), at vctrl 0.2 V with enable rising on a steady supply. There the wide copy settles rep at 0.24 V, 40 mV above vctrl, so the amplifier is saturated and the clamp sets vbn at 0.774 V. After the kick ends at about 3.5 ns, vbn climbs at about 0.06 V/ns, because the first stage's error current is only about 6 µA on the 0.1 pF Miller capacitor. It passes the clamp level and returns by 9 ns, since the clamp mirror's node qa is coupled above the supply while x rises and starts falling only at 5.5 ns. Steering the clamp out of the pb mirror diode instead of through qa settled every point at slow_cold within 3.5 to 4.7 ns, but raised vbn at the bottom of the window at typ by 55 mV and slowed its start to 6.55 ns. Bleeders on qa (standing, switched by the kick or by vbr, cancelled by a sink or by a matched mirror), a sharper or shorter clamp, precharging qa in power-down, a raised vref, a smaller Miller capacitor and a first stage 3 to 5 times wider each left the point above 5 ns or cost the margin at fast_hot or the start at the top of the window (startup and bias_stability on scratch copies of the replica, schematic). Since a row that held was lost, the circuit stayed at the first cut. A later change on the same branch keeps the clamp mirror on with a standing bleed of about 3 µA from qa, cancelled by a matched sink out of x, and pulls qa to its working level during the kick. It brought the start to 4.88, 3.84 and 4.02 ns at slow_cold, typ and fast_hot and 4.25 ns at the crossing, with phase margins of at least 50.7°, but its mirror copies the bleed at 1.70 times instead of 1.5 at fast_hot, which moved vbn by up to 26 mV in mid-window there (startup and bias_stability, schematic). A sink that tracks the mirror's drain voltage is where the third attempt started, with the rest of this attempt as it stands.

On the way, the line tune testbench read a line of 530 ps at vctrl 0.666 V at typ. The wider line no longer passes a running clock above about 0.6 V at typ, and the ripple on its dead last cell crossed zero. The testbench now times the first edge through the flushed line and counts a last cell that swings less than 0.1 V as slow.

The third attempt keeps the second attempt's circuit and mends the clamp mirror's standing bleed, and it is the circuit now. The branch that held the second attempt was not kept, so its circuit was rebuilt from these notes, and the rebuild gave the same bias_startup of 6.76 ns at slow_cold and the same near window of 8.53 and 11.0 ps (startup and near_window, schematic). The clamp mirror is now 2.8 µm and 4.3 µm at 0.18 µm, kept on by a standing bleed from qa. With a 3 µA bleed cancelled by an NMOS sink from the reference, at fast_hot and vctrl 0.43 V the mirror copied 5.7 µA of bleed as 10.1 µA, 1.77 times, because its output drain at x sits 0.4 V below qa, while the sink took 7.1 µA. So 3 µA went into x, rep sat 10 mV above vctrl and vbn 19 mV low (a probe of the startup testbench's end point, schematic). A dummy of the clamp mirror with its own bleed, whose output fed pb, cancelled the current within 0.3 µA but lifted pb by 27 mV, which offset the input pair by 6 mV through its drain voltage. The dummy's output now feeds an NMOS diode near the voltage of x, which sinks the copy from x, and vbn then stays within 1.2 mV of the replica without a bleed at that point.

The bleed also sets how fast qa and the dummy's node leave their power-down level after enable. At slow_cold the start took 7.96 ns with a 3 µA bleed, 5.97 ns with 20 µA bleeds on both nodes during the kick, 5.6 to 6.2 ns with a sink on x during the kick as well, 5.78 ns with 6 µA, 4.90 ns with 9 µA and 4.76 ns with 12 µA (startup at slow_cold, schematic). Precharging both nodes in power-down with a 2 µA bleed gave 10.7 ns. A bleed switched off by a timer some nanoseconds after enable would leave the cancellation's residue as a later step, 5 mV at the top of the window at fast_hot, beyond its 1% band of 2.9 mV, and a clamp mirror at 0.4 µm lost the clamp at fast_hot. The bleed is therefore 12 µA at typ. It lifts the clamp level at the bottom of the window by 25 mV at fast_hot (vbn 1.035 V against 1.010 V at vctrl 0.2 V) and by 2 to 6 mV at typ and slow_cold, and it moves vbn by at most 2 mV in mid-window.

The wider circuit places more devices ahead of the tap buffer in the trim_mismatch testbench, so its fixed seeds draw other mismatch for the buffer. Sample 1 then gave a largest step of 1.02 ps, and 1.07 ps with the bleed switched off, so the draw and not the bleed sets it, and the nominal steps were unchanged from the first cut. The tap-bias source was widened from 3.2 µm to 3.4 µm, which centres the steps between the limits: 0.63 to 0.974 ps over the five seeds, 0.72 to 0.793 ps at typ and 0.62 to 0.72 ps at fast_hot (trim_mismatch and trim, schematic).

At the crossing the line is 0.849 T at vctrl 0.15 V (line_range_low_cold, schematic), and the loop locks there at vctrl 0.283 V from both starts, after about 46 cycles and an overshoot to 9 ps, with a static error of 3.10 ps (cold_lock at the crossing, schematic, 16 CPU minutes, whose near-window measure gave no figure because the error approached zero from both sides). The bias starts there in 4.30 ns (startup at the crossing, schematic). In the whole sign-off of CI of bfcf9cd the circuit kept every row that holds with the first cut, and lock_flag now holds at fast_hot too: start-up 3.89, 4.76 and 4.36 ns, phase margins of 57.5°, 59.0° and 51.6°, cold_lock 70.97 and 76.88 cycles with loop gains of 0.169 and 0.152, static phase error 1.74 and 1.02 ps at lock points of 0.4428 and 0.6956 V, lock_flag 7.34 and 12.92 ps, near window alone 8.53 and 11.0 ps, relock 11.8 cycles, and function 0.00 LSB at typ and 0.50 LSB at fast_hot (schematic). The macro draws 24.4 mW at typ against 22.9 mW for the first cut (function, whole sign-off of CI of bfcf9cd). At the typ lock point the line draws 4.87 mW, the replica with the tap-bias sources 1.80 mW and the interpolator 2.23 mW, with bins of 9.76 to 10.55 ps and 2.33 ps/mV (line_tune at typ, schematic, on a scratch configuration).

The drawn block carries the same cell, filter and bypass gate, with vss shields on metal 5 0.6 µm beside every driven tap run and a metal 4 strip under each run. The filter, the gate and their resistor and capacitor sit in the free area left of the lower tiles, and the bypass devices are drawn as four fingers each on the lower half's inner rails. The block stays 155.2 µm by 77.8 µm and clean in DRC and LVS, and its extracted tap error at typ is 2.51 ps at vctrl 0.413 V with bins of 8.19 to 11.12 ps (`signoff run signoff/line_ladder.toml`, SIGNOFF PASS, 6.3 CPU minutes for ladder_taps). Shields 0.3 µm from their runs had raised each driven tap to 22 fF, and at 0.6 µm it carries 15 fF. The first drawing of the bypass devices failed DRC (V1.c1) at their outer vias, which now stand on a metal 1 pad. KLayout's `Region.with_area` with an open upper bound returned nothing and dropped every shield and strip without an error, so the script filters the pieces by their area itself. Before the replica was scaled, the block's tap testbench ran the wide line on the first-cut replica, whose half-cell copy no longer matched the cell, and gave 5.64 ps on the schematic and 4.45 ps extracted, with four-bin segments alternating short and long (ladder_taps on the attempt's first drawing).

## Replica start with vctrl at vss

The sequencer holds vctrl at vss through a supply ramp, and the startup testbench swept vctrl only from 0.2 V, so it never ran there. It does now. With vctrl at vss the replica amplifier is saturated and the clamp alone sets vbn. The clamp pair's drain sat at qa = 0.51 V, 23 mV above its source (DC operating point at typ, schematic), because the 2.8 µm mirror diode needed 0.69 V of gate drive for the whole tail. The pair could then not steer, and vbn sat at 1.07 V against vref at 0.957 V and crept toward it for nanoseconds. The bias took 5.04 ns at typ and 6.06 ns at slow_cold (startup, schematic, the 2 ns supply ramp).

Three attempts, each run with the startup testbench at slow_cold and at typ or fast_hot (schematic, outside CI):
- A mirror diode three or two times wider, so the pair stays in saturation with the whole tail. vbn then stops within 10 mV of vref at every corner and at typ, 1.08 V and −40 °C and fast transistors, 1.32 V and −40 °C. The start at typ fell to 3.9 ns, but at slow_cold the wider diode and its dummy start more slowly after enable, and the stiffer clamp pulls vbn down by 4 to 30 mV at vctrl 0.2 V, where the regulated approach overshoots by about 1.2%. The slowest start at slow_cold was 5.2 to 6.0 ns. A 16 µm clamp pair, a stronger second stage (33 µm), a narrower kick sensor, a 12 to 24 µA bleed and a smaller Miller capacitor moved the slowest point between vss, 0.2 V and the top of the window without bringing all three under 5 ns.
- The mirror at twice the ratio with a 4.2 µm diode, and the clamp tap raised by 3% (vref 0.991 V at typ) so that the clamp intrudes less at 0.2 V. This is the circuit now: 4.10, 5.21 and 4.41 ns at typ, slow_cold and fast_hot, its slowest point at slow_cold being the start from enable at vss, and bias_stability 56.6, 58.3 and 51.1° (startup and bias_stability, schematic). line_range_low_cold stays at 0.849 T.
- x held at vss instead of at the mirror diode during the kick, so that the output stage does not fight the kick. The amplifier then had to lift x from vss after the kick, and the start took 5.1 to 11.6 ns at slow_cold.

With the clamp working, vbn at vctrl = vss is 0.96, 0.88 and 1.05 V at typ, slow_cold and fast_hot, against 1.07, 0.92 and 1.17 V before (DC sweep of the startup testbench's circuit, schematic), so the line at the bottom of the window is slower than before.

## Detector pairing at the line's fast end

With fast transistors at 1.32 V and −40 °C the line's fastest end is 264 ps, 0.41 T, from vctrl at vss to 0.3 V (line timed through the loaded line, schematic, outside CI); it is 285 ps at fast_hot and 405 ps at typ. The fb flop of the PFD could only take an fb edge after its node a had precharged, and a precharged through three series PMOS, one of them gated by the reset, so only after the reset had ended, about 190 ps after the ref edge that started it. A fresh fb edge then needed a further 60 to 80 ps. cold_lock at that crossing, added as the row cold_lock_fast_cold, never settled from vss: after three correct comparisons the fb flop missed an edge, and from then on each fb edge was compared with the ref edge of its own clock edge, which reads the short line as long (cold_lock at fast_hot with −40 °C, schematic).

The PFD alone, with 40 ps edges and fb a fixed delay D after each ref edge and the ref input armed late, shows the smallest D at which line edge n still pairs with ref edge n+1 (scratch testbench of pfd_cp, schematic, outside CI). Before: about 255 ps at that crossing and 370 ps at typ, close to the line's 264 and 405 ps. Wider reset pull-downs and a wider precharge alone moved it by 30 ps. Precharging a through two series PMOS gated by ck and the arming input only, so that it starts while the reset is still held and the reset NMOS outweighs it, gives 180 ps at that crossing, 190 ps at fast_hot, 260 ps at typ and at fast transistors, 1.08 V and −40 °C, and 320 ps at typical transistors, 1.08 V and −40 °C, where the line's fastest ends are 264, 285, 405, 414 and about 520 ps.

A narrower clear device on qb (2 µm) and a wider clock-to-q pair (2.5 µm) lowered those figures by another 20 ps, but lengthened the pulses at lock from 125 to 149 ps, and the static phase error at typ rose to 4.69 ps, so they were not kept. With the wider pair alone, lock_flag at typ fell to 6.29 ps, because the figure is the mean of the last error outside the window and the first inside, and so moves with the settling trajectory by up to a loop step; it is 7.22 ps with the pair kept at 1.5 µm (cold_lock, schematic).

With the circuit now, cold_lock_fast_cold locks in 58.9 cycles, but the loop gain there is 0.34 per cycle, because the line's delay is steep in vctrl just below T at that crossing (cold_lock at fast_hot with −40 °C, schematic). At typ and fast_hot: cold_lock 68.97 and 74.88 cycles, loop gain 0.182 and 0.156, lock_flag 7.22 and 11.58 ps, static phase error 1.30 and 1.83 ps, relock 11.8 cycles (cold_lock, phase_error, relock, schematic).

## Ladder drivers at fast transistors, 1.32 V and −40 °C

At that crossing the line reaches T only near vctrl 0.64 V, where the cells swing from 1.33 V down to about 0.63 V. The ladder drivers, and the fb and ref converters built the same way, take the cell outputs on two PMOS whose sources sit at vdd, with an NMOS mirror three times its diode pulling the switching node sw down. With a low level of 0.63 V the 1 µm PMOS gave sw too little current to reach the inverter's threshold within half a period: sw rose to 1.02 V at vctrl 0.62 V but to 0.90 V at 0.64 V, and the taps stayed below 0.7 V there. The converters failed the same way from 0.65 V, so the line passed no fb edge above that. ladder_taps at that crossing, added as the row ladder_taps_fast_cold, found no vctrl where fb followed ref by one period: 594 ps at 0.6443 V and no fb edge at 0.6465 V (schematic).

On the drivers alone at that crossing (ladder_taps' circuit with one variant of the driver, schematic, outside CI), the inverter's NMOS at 1 µm and the mirror at twice its diode each moved the failure by about 10 mV of vctrl. The input stage at 1.5 times its width, 1.5 µm PMOS, a 0.45 µm diode and a 1.5 µm mirror, kept the taps switching to vctrl 0.66 V and the converters to about 0.66 V.

The first attempt carried that input stage into the drivers, the converters and the drivers' load copies, in the schematic and the drawn block, and is not kept yet. At the crossing the line was then one period long at vctrl 0.651 V with every tap switching (ladder_taps at that crossing, schematic). The drawn block kept its outline and stayed clean in DRC and LVS, and extracted at typ it locked at vctrl 0.401 V with a tap error of 1.43 ps (line_ladder sign-off of a scratch copy). Each cell output carries about 1 fF more, so at typical transistors, 1.08 V and −40 °C the line at vctrl 0.15 V became 0.893 T against 0.849 T, and the lock points moved to 0.4261 V at typ and 0.6792 V at fast_hot (phase_error, schematic), with the function testbench's first events 60 and 85 ps earlier. function gave codes 0 and 32 at typ and 60 and 28 at fast_hot, trim 0.69 to 0.761 ps at typ and 0.60 to 0.69 ps at fast_hot, and near_window_alone 8.53 and 10.0 ps, but cold_lock at typ gave a lock_flag of 6.44 ps against at least 7, with a loop gain of 0.187 (all schematic, scratch copy). lock_flag is the mean of the last error outside the window and the first inside, so it moves with the settling trajectory by up to a loop step, and it had also fallen to 6.29 ps with one of the PFD variants above.

The second attempt left the load on the cell outputs as it was and worked inside the drivers and converters. On the drivers alone at the crossing (a scratch copy of ladder_taps' circuit at four vctrl values, schematic, outside CI), much of XM2's current went into the power-down hold XM10, a 0.15 by 2 µm NMOS with its gate at vdd, which is strong at fast transistors and cold. With the hold 4 µm long every tap and both converters switched up to vctrl 0.68 V, and at 8 µm up to 0.72 V, but the drawn tile takes no more than 3.5 µm: at 4 µm the block failed DRC and LVS. A bleed of 0.3 µm or 0.5 µm length and a mirror at twice its diode each failed DRC in the drawn tile as well. Once the converters switch, the line at the crossing is one period long at vctrl 0.661 to 0.662 V, not 0.646 V, since the failing converters had delayed fb.

With the 3.5 µm hold in the drivers, the converters and the load copies, ladder_taps at the crossing found T at vctrl 0.6614 V with no tap missing (ladder_taps at fast_hot with −40 °C, schematic), the function testbench at typ gave codes 60 and 29, 0.50 LSB, with its first event 30 ps earlier (function, schematic), and the drawn block stayed clean in DRC and LVS. But extracted at typ its tap error rose to 4.33 ps against 2.36 ps (line_ladder sign-off of a scratch copy), so it was not kept. With the sw inverter's PMOS also cut to 0.5 µm, as wide as its NMOS, the taps switched to 0.68 V with margin and cold_lock at typ gave lock_flag 10.76 ps and a loop gain of 0.175 (schematic), but the extracted tap error was 5.84 ps. The block's schematic without wire loads gives 9.20 ps of tap error at typ as it stands, 6.00 ps with the longer hold and 4.42 ps with both changes (ladder_taps on the line_ladder schematic, outside CI), so the schematic does not predict the drawn tap error, and a change to the driver's edges has to be judged extracted. The cause of the extracted error is not found yet: with the longer hold, neighbouring stages alternate by 2 to 3 ps and the taps bow by up to 5.8 ps along the line (ladder_taps, extracted, scratch copy), where the present drawing's tap errors stay within 2.4 ps (ladder_taps, extracted, CI of b67a1ba).

The third attempt keeps the 3.5 µm hold alone, in the drivers, the converters and the load copies, and it is the circuit now. The crossing lies inside the specification's supply and temperature ranges, while the 3 ps budget for the drawn tap error is the architecture's, and the trim's 18 ps of range takes the larger error. At the crossing fb follows ref by one period at vctrl 0.6614 V with every tap switching (ladder_taps at fast_hot with −40 °C, schematic), and every tap still rises above 1.13 V at 0.675 V, 14 mV higher, and above 0.71 V at 0.68 V (the same circuit at fixed vctrl, schematic, outside CI). The rows of the specification held in runs of this circuit before the whole sign-off (`signoff sim` of each bench, schematic): cold_lock 69.97 and 74.88 cycles with loop gains of 0.181 and 0.153 at typ and fast_hot, and 58.87 cycles at the crossing; relock 11.8 cycles; static phase error 1.11 and 2.06 ps; trim steps 0.72 to 0.787 ps with 23.5 ps of range at typ and 0.62 to 0.72 ps with 19.9 ps at fast_hot; function 0.50 LSB at both, with the first event at typ 30 ps earlier so that its code stays in the wrap bins; and the line at typical transistors, 1.08 V and −40 °C 0.849 T at vctrl 0.15 V. lock_flag is 7.42 ps at typ and 11.65 ps at fast_hot. The whole sign-off of CI of 2235810 gave the same figures. Extracted at typ the block locks at vctrl 0.412 V with a tap error of 4.33 ps and bins of 8.43 to 11.43 ps (ladder_taps in `signoff run signoff/line_ladder.toml`), so tap_error stays listed in `signoff/pending`. The error bows along the line, from +2.6 ps near tap 25 to −4.3 ps at tap 60, and the driven taps 4, 12, 28, 44, 52 and 60 lie 0.5 to 1.6 ps earlier than their interpolated neighbours. Its cause is the drivers' input stage. With the extracted block held at its lock point at typ and every cell output, sw node and driven tap recorded (a scratch copy of ladder_taps' extracted run, outside CI), the stage delays stay within 39.4 to 40.6 ps with either hold, but the delay from a cell's differential crossing to its driver's sw crossing spreads over 141.0 to 147.5 ps with the 3.5 µm hold, against 147.3 to 150.2 ps with the 2 µm hold, alternating by about 2 ps between neighbouring stages of the upper half and falling along the lower half to stage 16. The drivers' own wiring is the same in every stage within 0.1 fF, so the spread comes from how the slow sw node, some 145 ps behind the cell, responds to the small differences in each cell's output edges; which difference sets it is not found. The fix is the one the converter study already asks for: a driver whose delay is a small multiple of a stage delay, so that the same differences move its output by a fraction of a picosecond.

## Function event at fast_hot after the PFD change

The PFD's precharge change moved the static phase error at fast_hot from 1.02 to −1.83 ps, and the function testbench's first event there then fell one bin short of the wrap bins: codes 59 and 28, so the run gave no value (CI of b67a1ba, schematic). The first event now comes 10 ps later at fast_hot, and the run gives codes 60 and 29, 0.50 LSB (function at fast_hot alone, schematic, outside CI).
