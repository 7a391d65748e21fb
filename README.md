# Siadel

Siadel is a time-to-digital converter hard macro on IHP SG13G2 for the phase path of an all-digital PLL in a duty-cycled 2.4 GHz radio. A delay-locked loop holds 16 differential Maneatis stages at one period of the 1.5625 GHz reference (T = 640 ps, 40 ps a stage). A passive rppd ring ladder splits each stage into four bins, so the line gives 64 taps 10 ps apart. Each tap drives a tap buffer with a 5-bit cap_cmim delay trim, 64 master-slave capture registers sample the buffered taps on the rising edge of the event, and a bubble-corrected encoder turns the circular thermometer code into a six-bit bin number. Because the loop locks the line to the clock period, the bins track T at every corner, and only the residue of each tap is trimmed once in production. With enable low the line stops and the loop-filter charge is held, so the loop relocks shortly after wake-up.

```
clk ─50Ω─► receiver ─► clock gate ─┬─► splitter ─► [16 × Maneatis cell] ─► converter ─► fb ─┐
                                   └─► dummy splitter ─────────────────► dummy converter ─► ref ─┤
enable ──► sequencer ──► run, arm, hold, vctrl reset                                           ▼
                                                    PFD ─► charge pump ─► vctrl (C_lf) ──► replica bias ─► vbn, vbp
16 taps ─► ladder drivers ─► rppd ring ladder (64 nodes) ─► 64 tap buffers (5-bit trim) ─► d[63:0]
event ─50Ω─► receiver ─► balanced tree ─► 64 capture registers ─► q[63:0] ─► encoder ─► code[5:0]
clk_div, near ─► lock counter ─► lock
```

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice, Icarus Verilog, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`.

To run the macro's main job, the whole circuit at transistor level converting events at the typical corner:

```
make function
```

To run the tests and the whole sign-off of both configurations, `signoff/siadel.toml` for the macro and `signoff/line_ladder.toml` for the drawn line and ladder, as CI does:

```
make test
```

## Results

Every figure in the table comes from the whole sign-off of CI (`make test`) on a clean clone of commit 2235810, printed by `tools/results_table.py` from its run folders, unless the text names another run. The macro's own rows are simulated on the schematic, with estimated wire loads. The drawn line and ladder are judged alone, extracted, in their own configuration. Limits are the specification's, except line_range_low, line_range_high, line_range_low_cold, lock_flag, near_window_alone, the three mismatch rows and tap_error, which are the project's own, and the stretch rows, which gate nothing. A row marked pending is listed with its reason in `signoff/pending`. line_range_low_cold is run at typical transistors with the supply at 1.08 V and −40 °C, and its figure stands in the typ column.

| Row | Limit | Unit | typ | slow_cold | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_typ | ≤ 1 | LSB | 0.5 | not run | not run | schematic | met |
| function | ≤ 1 | LSB | 0.5 | no value | 0.4999 | schematic | pending |
| power | ≤ 18 | mW | 24.42 | not run | not run | schematic | pending |
| cold_lock | ≤ 200 | cycles | 69.97 | no value | 74.88 | schematic | pending |
| loop_gain | ≥ 0.05 and ≤ 0.2 | per cycle | 0.181 | no value | 0.1525 | schematic | pending |
| relock | ≤ 32 | cycles | not run | not run | 11.8 | schematic | met |
| static_phase_error | ≤ 3 | ps | 1.113 | no value | 2.065 | schematic | pending |
| bias_stability | ≥ 45 | deg | 56.58 | 58.3 | 51.15 | schematic | met |
| bias_startup | ≤ 5 | ns | 4.101 | 5.213 | 4.41 | schematic | pending |
| trim_step_min | ≥ 0.6 | ps | 0.72 | no value | 0.62 | schematic | pending |
| trim_step_max | ≤ 1 | ps | 0.787 | no value | 0.72 | schematic | pending |
| trim_range | ≥ 18 | ps | 23.55 | no value | 19.89 | schematic | pending |
| dnl_after_trim | ≤ 0.5 | LSB | no value | not run | not run | schematic | pending |
| dnl_before_trim | printed | LSB | no value | not run | not run | schematic | stretch |
| precision | ≤ 5 | ps | no value | not run | not run | schematic | pending |
| inl_after_trim | ≤ 0.6 | LSB | no value | not run | not run | schematic | stretch |
| model_agreement | ≤ 1 | ps | no value | no value | no value | schematic | pending |
| powerdown_current | ≤ 20 | uA | not run | not run | 8.385 | schematic | stretch |
| logic_bench | ≤ 0 | count | no value | not run | not run | schematic | pending |
| logic_reset | ≤ 0 | count | no value | not run | not run | schematic | pending |
| logic_slack | ≥ 0 | ns | no value | not run | not run | schematic | pending |
| logic_route | ≤ 0 | count | no value | not run | not run | schematic | pending |
| line_range_low | ≤ 0.9 | T | 0.7559 | 2.191 | 0.4492 | schematic | pending |
| line_range_high | ≥ 1.3 | T | 7.485 | 17.21 | 3.321 | schematic | met |
| line_range_low_cold | ≤ 0.9 | T | 0.8491 | not run | not run | schematic | met |
| cold_lock_fast_cold | ≤ 200 | cycles | not run | not run | 58.87 | schematic | met |
| ladder_taps_fast_cold | ≤ 0 | count | not run | not run | 0 | schematic | met |
| near_window_alone | ≥ 7 and ≤ 13 | ps | 8.531 | no value | 11 | schematic | pending |
| lock_flag | ≥ 7 and ≤ 13 | ps | 7.421 | no value | 11.65 | schematic | pending |
| powerdown_current_low | ≤ 20 | uA | not run | not run | 8.31 | schematic | stretch |
| static_phase_error_mismatch | ≤ 3 | ps | no value in 4 of 5 seeds | not run | not run | schematic | pending |
| trim_step_min_mismatch | ≥ 0.6 | ps | 0.63 to 0.9 (5 seeds) | not run | not run | schematic | met |
| trim_step_max_mismatch | ≤ 1 | ps | 0.705 to 0.99 (5 seeds) | not run | not run | schematic | met |
| tap_error | ≤ 3 | ps | 4.327 | not run | not run | extracted | pending |

The function testbench starts the whole circuit in its running state at the corner's lock point and converts two events half a period apart, the first placed in the wrap bins. At typ they gave codes 60 and 29 and at fast_hot 61 and 30, 0.50 LSB at both (function, schematic). At slow_cold the line does not settle. Linearity over all codes is left to the model.

The trim testbench counts the trim word of one tap buffer from 0 to 31, one code every two periods, and times each code in its second period on a 2 ps time step, so every step is taken on the same devices. trim runs it at the lock point that it finds on a line whose cells are loaded as in the loop, and trim_mismatch at the lock-point table's vctrl over five mismatch seeds. cold_lock prints the near window as the error at which the near-window detector stops flagging pairs outside while the loop settles, and near_window sweeps fb against ref, one picosecond a cycle, on the detector alone at the lock point's bias and prints both window edges and the detector's current.

The macro does not yet meet its specification. The line cannot reach T at slow_cold at any vctrl, so every loop row there is open, and three resizings of the line have not closed it within the power limit (doc/design_notes.md). With typical transistors at 1.08 V and −40 °C, inside the specified ranges, the line is 0.849 T at vctrl 0.15 V (line_range_low_cold, schematic), and the loop locked there at vctrl 0.283 V with a static phase error of 3.1 ps with the PFD and replica clamp before their present changes (cold_lock at that crossing, schematic, outside CI, not rerun since). With fast transistors at 1.32 V and −40 °C the line is one period long at vctrl 0.661 V, and every tap switches there (ladder_taps_fast_cold, schematic). The macro draws about 24.4 mW at typ (function, schematic), mostly in its tap buffers, after three rounds on the buffer. Under mismatch the fb and ref converters spread by 16 to 18 ps rms, so four of five seeds of the static phase error do not settle within their record, and the fifth settles 7.67 ps off. The drawn line and ladder lock when extracted at typ, but with a tap error of 4.33 ps against the architecture's 3 ps (ladder_taps, extracted), and the macro's testbenches still simulate the schematic line (section Layout).

### Power by block at typ

The whole circuit drew 24.4 mW at trim code 16 and 25.3 mW at code 31, over whole clock periods with two events converted (function testbench at typ, schematic, in the whole sign-off of CI). The blocks, each from its own testbench at typ on the schematic, add up to the whole within 10%:

| Block | Power | Run |
|---|---|---|
| Delay line | 4.87 mW | line_tune at lock, vctrl 0.442 V, outside CI |
| Replica bias, with the tap-bias sources | 1.80 mW | line_tune at lock, outside CI |
| Interpolator | 2.23 mW | line_tune at lock, outside CI |
| 64 tap buffers | 11.9 mW (185.8 µW each) | trim, `trim.power_uw` at code 16 |
| Capture array and event tree | 1.42 mW | capture_tb |
| Near-window detector | 0.54 mW | near_window, `near_window.power_uw` |
| PFD, pump and sequencer | not measured alone | |
| Sum of the measured blocks | 22.8 mW | |

### Run time

Each testbench runs ngspice on one thread. The table gives the elapsed time that ngspice reports for each run of the whole sign-off, in minutes, which is its CPU time when the run has a core of its own. CI runs every testbench side by side on the machine's cores, so a run there takes longer than it would alone.

| Bench | typ | slow_cold | fast_hot |
|---|---|---|---|
| siadel bias_stability | 0.3 | 0.2 | 0.2 |
| siadel cold_lock | 16.2 | 14.6 | 17.5, 15.7 at temp -40 |
| siadel function | 8.3 | 6.4 | 10.5 |
| siadel ladder_taps | not run | not run | not run, 7.5 at temp -40 |
| siadel line_range | 1.8, 2.0 at temp -40 vdd 1.08 | 1.8 | 1.9 |
| siadel near_window | 1.1 | 1.1 | 0.9 |
| siadel phase_error | 3.9, 20.0 for 5 seeds | 3.5 | 3.9 |
| siadel powerdown | not run | not run | 4.8 |
| siadel powerdown_low | not run | not run | 3.9 |
| siadel relock | not run | not run | 7.7 |
| siadel startup | 2.2 | 2.2 | 2.2 |
| siadel trim | 4.2 | 4.2 | 4.3 |
| siadel trim_mismatch | not run, 3.8 for 5 seeds | not run | not run |
| line_ladder ladder_taps | 10.0 | not run | not run |

The whole CI run on a clean clone of that commit with an empty HOME took 43.8 minutes of wall time on 8 cores and 198.9 minutes of CPU time (user time of `.ci/run`), within the 240-minute aim, and the ngspice runs in the table report 189 minutes between them. The two rows at fast transistors, 1.32 V and −40 °C add 23.2 minutes. line_range_low_cold reruns line_range at typical transistors with the supply at 1.08 V and −40 °C, which the table shows beside the typ run. The longest single run is cold_lock at fast_hot, 17.5 minutes. The same benches took up to twice as long in the CI of 04bdd36 on this machine (cold_lock at fast_hot 25.3 minutes), so the times vary with the machine's load. The drawn line and ladder's own sign-off is open on its listed tap error, with its extracted tap testbench locking at typ.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | Reference, 1.5625 GHz, rail to rail, from a 50 Ω driver with 30 ps edges |
| event | input | 1 | Measured on its rising edge, high and low for at least 2 ns |
| enable | input | 1 | Asynchronous. High runs the macro. Low stops the line, holds the loop-filter charge and resets the logic |
| trim | input | 320 | Static. Word k is trim[5k+4:5k] and sets tap buffer k. Code 0 adds no capacitance. Change it only while enable is low |
| code | output | 6 | Bin of the last event, registered on the event's falling edge |
| lock | output | 1 | High after four consecutive windows of 8 cycles with every compared pair inside the near window, about ±7.4 ps at typ and ±11.7 ps at fast_hot (lock_flag, schematic) |
| vdd, vss | supply | | 1.08 V to 1.32 V, −40 °C to 85 °C |

Code c means that the event fell between the edges of taps c and c+1, up to a constant offset that the PLL absorbs.

## Wake-up

Enable turns the bias on at once, without the clock, and a one-flop synchroniser and a divide-by-8 counter then wait about nine reference cycles before the clock gate opens. The PFD's fb input is armed when the gate opens, with the line flushed, and its ref input on the first gated ref edge, which is not compared. Line edge n is then compared with ref edge n+1 for every line delay from the line's fastest end up to 2T: the PFD takes an fb edge from 180 ps after the ref edge before it with fast transistors at 1.32 V and −40 °C and from 260 ps at typ, where the line's fastest ends are 264 and 405 ps (the PFD alone and the line alone, schematic, outside CI).

A stall restarts the wake-up with vctrl reset to vss, the fast end of the line. A stall is no fb edge within three clock edges of the gate opening, or the stage-4 tap still high at a ref edge, which means a line longer than 2T. A wake-up with the line near or above one period can also stall, when the first edges through the flushed line are too small to register at fb; the acquisition then restarts from vss. The same reset is applied at supply-up.

The near flag is set at the end of a window of 8 cycles in which no compared pair of edges lay more than a quarter stage apart, 10 ps at lock. The near-window detector (`circuits/near_window.spice`) takes ref and fb where the PFD does. Each passes an input buffer, a splitter and two quarter-width copies of the line cell on vbn and vbp, whose outputs drive the two ends of a segment of 32 equal rppd units through drivers that are cleared after every edge, so the driven ends lie one stage of the copies apart at every corner and no driver remembers the previous pulse. The nodes ten and twenty-two units in, buffered, lie a quarter stage apart. One arbiter races fb's early node against ref's late node and the other ref's early node against fb's late node, and the detector's outside output, which sets the far latch, rises once both edges of a race are in and the late edge won. It rises 0.6 to 0.8 ns after the ref edge of its pair, so it marks the pair one cycle after the pump has acted on it.

Once the near flag is set, each pump pulse is cut at the end of a six-inverter delay. An unpaired fb edge, left when the clock stops before enable falls, can then move the held delay by the loop gain times that width at most.

## Layout

The delay line and the interpolator are drawn as one block, `line_ladder`, by `layout/line_ladder.py` with the kit's PCells. Its schematic is `circuits/line_ladder.spice`, the two circuits joined without their estimated wire loads. To draw it into `build/gds/line_ladder.gds`, and to check it alone:

```
make layout
signoff run signoff/line_ladder.toml --only drc,lvs
signoff extract signoff/line_ladder.toml line_ladder
```

The macro's own testbenches still simulate the schematic line and interpolator with their estimated wire loads, for the reasons given at the end of this section.

![line_ladder](doc/line_ladder.png)

Stages 1 to 8 run left to right in the upper half and stages 16 to 9 right to left in the lower half, so the ladder folds at both ends and every segment, the wrap included, has the same length. Every stage is drawn as the same tile, 10 µm wide, mirrored in the lower half. Each half holds four rows, stacked outward from the ground rail that both halves share:

| Row | Devices |
|---|---|
| 1, NMOS | Cell input pair with the four-finger tail between its halves, and the driver's mirror |
| 2, PMOS | Driver input pair, then the cell loads |
| 3, PMOS | Driver inverter and output PMOS, sharing the supply rail of row 2 |
| 4, NMOS | Driver output NMOS, bleeders and inverter |

The cell outputs are the only nets in the channel between rows 1 and 2. Each runs on one metal 1 track, 0.21 µm wide, from its cell to the next cell's input gate, and every pin reaches its track on a straight metal 2 stub. The n output of each stage leaves from the far side of its cell and reaches half a pitch further than the p output, so neighbouring n outputs alternate between the two tracks nearest row 1, and the p outputs share one track two pitches further out, so that no output runs beside the other half of its pair. The tracks lie 1 µm apart, and the pins of the two outputs of one stage at least 1.6 µm apart. The driver's mirror node and switching node each run up one straight column, on metal 2 except where it crosses the output channel on metal 3: the mirror diode and the input PMOS drain in rows 1 and 2 and the bleeder in row 4 line up under the mirror column, and the mirror output, the second input drain, both inverter gates and the second bleeder under the switching column. The outputs of stage 8 drop through the middle rail straight onto the input gates of stage 9. The remaining nets of the drivers run on metal 3 tracks in the channel between rows 3 and 4, reached on metal 2 from row 4 and on metal 4 from row 3. vbn, vbp and the bleeders' gate supply run on metal 3 over or beside the rails, reached from gate contacts on the rail side of their devices.

The clock gate's output inverter and both splitters' input stages sit in rows 1 and 2 between the two split cells, the dummy side drawn as the mirror image of the line side. The receiver, the run latch and the gate's NAND have their own pair of rows left of the supply straps, and the NAND's output reaches the inverter on metal 5 over the dummy tiles. The splitters' and converters' tails take vbnf, which a metal 3 line carries from the bias filter left of the lower tiles. The filter's rppd lies between the two lower rows there, its cmim sits below them with its plate on the vss strap, and the bypass gate's NMOS and PMOS, four fingers each, share the lower half's inner rails. Every transistor is drawn from the schematic, and the delay cell from `circuits/delay_cell.spice`.

The ladder lies in two bands outside the rows. Each segment is folded into two tiers of ten rppd units of 0.5 µm by 5.4 µm, drawn upright, with a dummy at both ends of each tier. The near tier holds the seven a–b units and the d–e unit, so both driven taps face the drivers, and the far tier holds the five b–c and three c–d units. Every driven tap has one metal 5 run across the whole block, and the runs at the two folds close the ring. A vss shield on metal 5 runs 0.6 µm from each side of every tap run, and a metal 4 strip, hung from a shield, runs under it, so that a run couples neither to its neighbours nor to the half of the block that it crosses. Each driver reaches its tap through one metal 3 jog of 6.3 µm along the band, to the left in the upper half and to the right in the lower half, so that every driven tap carries the same wiring.

The block is clean in DRC and matches its schematic. Its extracted wiring is given below (`signoff extract signoff/line_ladder.toml line_ladder`, capacitance to every other net summed).

| Node | Wiring |
|---|---|
| Cell outputs o1p to o16p | 4.13 to 4.35 fF, 4.22 fF on average |
| Cell outputs o1n to o16n | 5.01 to 5.55 fF, 5.39 fF on average |
| Mirror node mid of the drivers, loads and converters | 2.76 to 3.21 fF |
| Switching node sw of the drivers, loads and converters | 2.56 to 2.88 fF |
| Cell tail | 3.32 to 3.41 fF |
| Driven taps | 14.9 to 15.4 fF |
| Interpolated taps | 1.76 to 2.38 fF |
| vbn and vbnf | 34.8 fF and 17.7 fF |

The block is 155.2 µm by 77.8 µm. Extracted, it locks in its own tap testbench at typ: fb follows ref by one period at vctrl 0.412 V, the largest tap error is 4.33 ps and the bins lie between 8.43 and 11.43 ps (ladder_taps in `signoff run signoff/line_ladder.toml`). This misses the 3 ps budget, because the ladder drivers' delay of about 145 ps from the cell to their switching node spreads by 6.5 ps across the stages (a probe of the extracted block at its lock point, outside CI; design notes, Ladder drivers at fast transistors, 1.32 V and −40 °C), and it is listed in `signoff/pending`.

With the present drawing at typ, a wake-up at its lock point stalls and restarts the acquisition from vss. The loop then locks, with a static phase error within 3 ps (a wake-up with the extracted line_ladder in the loop and the schematic pump and bias, extracted, outside CI, with the PFD and replica clamp before their present changes). With the first cut's drawing in the loop fixture, in runs outside CI, the static phase error at typ was 2.61 ps at vctrl 0.356 V (`signoff sim signoff/siadel.toml phase_error --corner typ --samples 0` with the block's extracted netlist named in the configuration). cold_lock at typ gave no figure, because the loop, though converging from both starts, settled within 10 ps too near the end of its records, which cannot grow within the 25-minute limit of a run. With that drawing at fast_hot, a wake-up near its lock point stalled and restarted the acquisition from vss, so relock and static_phase_error failed with the drawn line there, and the block's own tap testbench found the ladder drivers silent at lock at fast_hot, in the schematic block as well (design notes, Third layout of the line and ladder). cold_lock, relock and the runs at fast_hot have not been repeated on the present drawing. So `signoff/siadel.toml` does not yet name the extraction, and the integration is listed in `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and the top `siadel.spice` (written by `tools/make_top.py`) |
| layout/ | Layout script of the delay line and ladder, and the script of its snapshot in doc/ |
| rtl/ | Encoder and lock counter in SystemVerilog, run in ngspice through d_cosim on Icarus |
| benches/ | ngspice testbenches and the Python scripts that read their waveforms |
| siadel/ | Waveform measurements |
| signoff/ | Sign-off configuration, the copy of the locked limits, and the list of open items |
| doc/ | Design review table and design notes |
| tests/ | Tests of the measurements, and the planted faults in tests/faults/ |
| tools/ | Generators of the top netlist and of the long testbenches, and the results table |
