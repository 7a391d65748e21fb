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

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`.

To run the macro's main job, the whole circuit at transistor level converting events at the typical corner:

```
make function
```

To run the tests and the whole sign-off, as CI does:

```
make test
```

## Results

Every figure below comes from a schematic simulation in ngspice: no extracted block is simulated yet. The whole-circuit rows (function_typ, function and lock_flag) come from `signoff sim signoff/siadel.toml function --corner typ` on the committed circuit. That run's own power measures failed, so `benches/function.py` was run by hand on its waveforms for the code error and the lock flag, and the power rows have no value yet. The testbench now measures power in `benches/function.py`. The run took 71 minutes, against the 30-minute budget of the architecture, partly because ngspice lowers trtol to 1 when a run holds the XSPICE logic. Its twelve events step the phase by 21.4 bins, so they fall in three groups near codes 10, 31 and 52 and do not yet cover every bin. The run at fast_hot had not finished when this table was made. The whole sign-off without the function testbench took 26.5 minutes on 8 cores, so a whole CI run with the three function runs is expected to take about 80 minutes, over the 40-minute aim. Shortening the function testbench comes first. Every other figure comes from one whole `signoff run signoff/siadel.toml` of the same circuit on a fresh clone. Limits are the specification's, except line_range_low, line_range_high and lock_flag, which are the project's own rows, and the stretch rows, which gate nothing. A row marked pending is listed with its reason in `signoff/pending`. Run time is the wall time of one run on one thread while the other runs shared the 8 cores, so it reads somewhat above the CPU time.

| Row | Limit | Unit | typ | slow_cold | fast_hot | Status | Run time |
|---|---|---|---|---|---|---|---|
| function_typ | ≤ 1 | LSB | 0.985 | not run | not run | met | 71.1 min at typ |
| function | ≤ 1 | LSB | 0.985 | no value | no value | pending | 71.1 min at typ |
| power | ≤ 18 | mW | no value | not run | not run | pending | 71.1 min at typ |
| cold_lock | ≤ 200 | cycles | 74.96 | no value | 79.87 | pending | 22.2 min at typ |
| loop_gain | ≥ 0.05 and ≤ 0.2 | per cycle | 0.1474 | no value | 0.1166 | pending | 22.2 min at typ |
| relock | ≤ 32 | cycles | not run | not run | 13.77 | met | 19.1 min at fast_hot |
| static_phase_error | ≤ 3 | ps | 1.374 | no value | 2.111 | pending | 8.4 min at typ |
| bias_stability | ≥ 45 | deg | 77.29 | 67.03 | 56.41 | met | 0.0 min at typ |
| bias_startup | ≤ 5 | ns | 2.841 | 3.9 | 1.9 | met | 0.4 min at typ |
| trim_step_min | ≥ 0.6 | ps | 0.6679 | no value | 0.621 | pending | 2.7 min at typ |
| trim_step_max | ≤ 1 | ps | 0.8588 | no value | 0.6725 | pending | 2.7 min at typ |
| trim_range | ≥ 18 | ps | 23.84 | no value | 19.94 | pending | 2.7 min at typ |
| dnl_after_trim | ≤ 0.5 | LSB | no value | no value | no value | pending | none |
| dnl_before_trim | printed | LSB | no value | no value | no value | stretch | none |
| precision | ≤ 5 | ps | no value | no value | no value | pending | none |
| inl_after_trim | ≤ 0.6 | LSB | no value | no value | no value | stretch | none |
| model_agreement | ≤ 1 | ps | no value | no value | no value | pending | none |
| powerdown_current | ≤ 20 | uA | not run | not run | 5.744 | stretch | 10.0 min at fast_hot |
| logic_bench | ≤ 0 | count | no value | not run | not run | pending | none |
| logic_reset | ≤ 0 | count | no value | not run | not run | pending | none |
| logic_slack | ≥ 0 | ns | no value | not run | not run | pending | none |
| logic_route | ≤ 0 | count | no value | not run | not run | pending | none |
| line_range_low | ≤ 0.9 | T | 0.8607 | 2.376 | 0.5736 | pending | 2.6 min at typ |
| line_range_high | ≥ 1.3 | T | 9.903 | 31.15 | 4.282 | met | 2.6 min at typ |
| lock_flag | ≤ 0 | count | 1 | no value | no value | pending | 71.1 min at typ |
| powerdown_current_low | ≤ 20 | uA | not run | not run | 5.501 | stretch | 7.4 min at fast_hot |

The table is printed by `tools/results_table.py` from the run folders.

Two budgets of the architecture are not met on this first cut. The line cannot reach T at slow_cold at any vctrl: its fastest point is 1.47 T at vctrl 0.055 V (line_tune at slow_cold), because the Maneatis loads have too little overdrive at 1.08 V and -40 °C. Every loop row at slow_cold therefore fails, and the whole-circuit operating point does not converge there either. At typ the lock point (vctrl 0.42 V) sits close to the fast end of the line, with line_range_low at 0.86 T against 0.9 T. The tap buffers draw 197 µW each at code 16 and 221 µW at code 31 at typ (trim testbench), against the 100 µW a buffer that the 6.4 mW budget allows.

The trim step comes from `benches/trim.sp`, which finds the vctrl that locks the real line at each corner and measures one group of eight tap buffers, each with a capture register as load, at every code. It also prints the power of one buffer at code 16 (power_uw) and at code 31 (power_code31_uw), taken as the average of that buffer's own supply current over one period of its input, times vdd. The register is not included. The figures at typ and fast_hot are listed below.

| Corner | Smallest step | Largest step | Range | Power at code 16 | Power at code 31 |
|---|---|---|---|---|---|
| typ | 0.668 ps | 0.859 ps | 23.8 ps | 197 µW | 221 µW |
| slow_cold | not measured | not measured | not measured | not measured | not measured |
| fast_hot | 0.621 ps | 0.673 ps | 19.9 ps | 249 µW | 283 µW |

The line delay at the lower compliance plus 0.15 V (vctrl 0.35 V) is 1.77 T at ss, 1.08 V and 85 °C (`signoff sim signoff/siadel.toml line_range --corner slow_cold --at temp=85`), against at most 0.9 T, and 20.0 T at the upper compliance minus 0.15 V.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | Reference, 1.5625 GHz, rail to rail, from a 50 Ω driver with 30 ps edges |
| event | input | 1 | Measured on its rising edge, high and low for at least 2 ns |
| enable | input | 1 | Asynchronous. High runs the macro. Low stops the line, holds the loop-filter charge and resets the logic |
| trim | input | 320 | Static. Word k is trim[5k+4:5k] and sets tap buffer k. Code 0 adds no capacitance. Change it only while enable is low |
| code | output | 6 | Bin of the last event, registered on the event's falling edge |
| lock | output | 1 | High after four consecutive windows of 8 cycles with the phase error within ±10 ps |
| vdd, vss | supply | | 1.08 V to 1.32 V, −40 °C to 85 °C |

Code c means that the event fell between the edges of taps c and c+1, up to a constant offset that the PLL absorbs.

## Wake-up

Enable turns the bias on at once, without the clock, and a one-flop synchroniser and a divide-by-8 counter then wait about nine reference cycles before the clock gate opens. The PFD's fb input is armed when the gate opens, with the line flushed, and its ref input on the first gated ref edge, which is not compared. Line edge n is then always compared with ref edge n+1, for any line delay between 0 and 2T.

A stall restarts the wake-up with vctrl reset to the fast end of the line. A stall is no fb edge within three clock edges of the gate opening, or the stage-4 tap still high at a ref edge, which means a line longer than 2T. The same reset is applied at supply-up. The reset pulls vctrl to an NMOS threshold and not to vss, because the line slows down again below about 0.3 V.

Once the near flag is set, each pump pulse is cut at the end of a six-inverter delay. An unpaired fb edge, left when the clock stops before enable falls, can then move the held delay by the loop gain times that width at most.

## Layout

The delay line and the interpolator are drawn as one block, `line_ladder`, by `layout/line_ladder.py` with the kit's PCells. Its schematic is `circuits/line_ladder.spice`, the two circuits joined without their estimated wire loads. To draw it into `build/gds/line_ladder.gds`, and to check it alone:

```
make layout
signoff run signoff/line_ladder.toml --only drc,lvs
signoff extract signoff/line_ladder.toml line_ladder
```

![line_ladder](doc/line_ladder.png)

Stages 1 to 8 run left to right in the upper rows and stages 16 to 9 below them. Each stage is drawn above or below its own ladder junction, and the two ladder bands between the rows hold the 16 graded segments, their driven sides facing each other, so the two fold junctions are no longer than the others. Every unit is an rppd of 0.5 um by 5.4 um, drawn upright, and each segment has a dummy at both ends. The two shorter tap straps of each segment are widened to bring their wiring near that of the longest. The clock gate sits between the two splitters, the dummy side drawn as the mirror image of the line side. Every transistor is drawn from the schematic, each of its pins is taken to a channel track of its net, and the delay cell is drawn from `circuits/delay_cell.spice`, so a changed cell needs no change to the script.

The block is clean in DRC and matches its schematic, but the extracted block does not run yet (`signoff sim signoff/line_ladder.toml ladder_taps --corner typ`). The routed wiring puts about 11 fF on each cell output and 6 to 9 fF on the mirror nodes of the ladder drivers and converters, against 1.5 fF and 0.3 fF estimated, so the line is 1.96 T long at vctrl 0.35 V and no ladder driver or converter switches.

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
| tests/ | Tests of the measurements |
| tools/ | Generators of the top netlist and of the long testbenches, and the results table |
