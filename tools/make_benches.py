#!/usr/bin/env python3
"""Write the generated testbench files: the loop fixture, the whole-circuit, phase-error, relock, power-down and trim testbenches."""

import pathlib

TAPS = 64
GROUP = 8

# Whole-circuit events: two, half a period apart in phase, which is what a run of 25 CPU minutes
# holds on a loaded machine. The first event's delay after a clock edge puts its code in the wrap
# bins 60 to 63 and 0: it gave codes 60 at typ and 61 at fast_hot with the tap buffers at code 16
# (function, schematic, runs of `signoff sim` at each corner with the ladder drivers' 3.5 um hold).
FIRST_EVENT = {"typ": "0.74n + 0.57n", "slow_cold": "0.74n + 0.57n", "fast_hot": "0.74n + 0.535n"}
EVENTS = 2
SPACING = "{4n + period/4}"

# Sequencer flops set at the operating point of the whole-circuit run, as after wake-up:
# running, with ref not yet armed, no fb edge seen, the stall counters clear and no restart.
RUNNING = {"xrun": "run", "xsync": "xseq.en_sync"}
CLEAR = {"xres": "xseq.restart", "xcold": "xseq.cold", "xarm": "arm_ref", "xseen": "xseq.fb_seen",
         "xc1": "xseq.c1", "xc2": "xseq.c2", "xc3": "xseq.stall_a", "xs1": "xseq.s1", "xs2": "xseq.stall_b"}

# vctrl at lock for each corner, where phase_error on the loop fixture ends (schematic); the whole
# circuit starts from the same point
LOCK_VCTRL = {"typ": 0.4428, "slow_cold": 0.2, "fast_hot": 0.6956}
WHOLE_VCTRL = {"typ": 0.4428, "slow_cold": 0.2, "fast_hot": 0.6956}

# vctrl window in which the pump and the replica bias must work, as expressions of the supply
VCTRL_WINDOW = ("0.2", "vdd - 0.2")

# Static phase error record: about 40 cycles, enough for a mismatch offset of 40 ps to settle at a
# loop gain of 0.1 and leave 16 cycles to average
PHASE_ERROR_RECORD = "28n"

# Relock: cycles that the loops run from their lock point before enable falls
RELOCK_CYCLES = 22

# Power-down testbenches: cycles run from the lock point before enable falls, and the window after
# enable falls in which the current is averaged
POWERDOWN_CYCLES = 3
POWERDOWN_WINDOW = ("0.3u", "0.4u")

# Pieces of the trim testbenches
TRIM_SOURCE = r"""* Ladder driver into two rppd units and the rest of a ladder node, which
* gives the tap node a 60 to 80 ps (20-80%) edge
.subckt ladder_source ck tap vdd vss
XM1 ckb ck vss vss sg13_lv_nmos w=1u l=0.13u
XM2 ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u
XM3 drv ckb vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4 drv ckb vdd vdd sg13_lv_pmos w=3u l=0.13u
XR1 drv mid vss rppd w=0.5u l=3.6u
XR2 mid tap vss rppd w=0.5u l=3.6u
XCW1 tap vss cparasitic c=8f
.ends ladder_source

"""

TRIM_LINE_CLOCK = r"""* Line clock, 1.5625 GHz through 50 ohm
Vclk clks 0 pulse(0 {vdd} 100p 30p 30p 290p 640p)
Rclk clks clk 50
Xline clk run vbn vbp ck ref fb
+ o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n
+ o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n o16p o16n
+ vdd 0 delay_line

"""

TRIM_TAP_CLOCK = r"""* Tap clock, same timing as the line clock
Vtck tcks 0 pulse(0 {vdd} 100p 30p 30p 290p 640p)
Rtck tcks tck 50

"""

TRIM_BUFFER = r"""* One buffer on its group's tap bias, loaded by a register. Its trim word
* counts up from 0 to 31, one code every two periods, so that every step is
* taken on the same devices, also under mismatch. The code changes 420 ps
* after a rising clock edge, after the output has fired.
.param period=640p warm=2 hold={2*period} tcode={520p + warm*period} tedge=30p
Xtb tb0 bn bp vdd 0 tap_bias
Xsrc tck tap vdd 0 ladder_source
Vsup vdd vbuf 0
Xbuf tap q b0 b1 b2 b3 b4 bn bp vbuf 0 tap_buffer
Xreg q 0 r vdd 0 capture_register

* Count the trim word up, bit k toggling every 2^k codes
Vb0 b0 0 pulse(0 {vdd} {tcode + hold} {tedge} {tedge} {hold - tedge} {2*hold})
Vb1 b1 0 pulse(0 {vdd} {tcode + 2*hold} {tedge} {tedge} {2*hold - tedge} {4*hold})
Vb2 b2 0 pulse(0 {vdd} {tcode + 4*hold} {tedge} {tedge} {4*hold - tedge} {8*hold})
Vb3 b3 0 pulse(0 {vdd} {tcode + 8*hold} {tedge} {tedge} {8*hold - tedge} {16*hold})
Vb4 b4 0 pulse(0 {vdd} {tcode + 16*hold} {tedge} {tedge} {16*hold - tedge} {32*hold})

"""

TRIM_SEARCH = r"""* Find vctrl where fb edge 1 meets ref edge 2, so the 16 cells span T.
* The bracket [lo, hi] narrows by regula falsi once both ends have a
* measured lateness, by halving before that; a line too slow to give fb
* counts as late. A lateness of 1 s marks an end that has none.
let lo = 0.2
let hi = 0.95
let llo = 1
let lhi = 1
let hiset = 0
let nvalid = 0
let va = 0
let la = 0
let vb = 0
let lb = 0
let n = 0
while n < 5
  let vnow = (lo + hi)/2
  if llo < 0.5
    if lhi < 0.5
      let vnow = lo - llo*(hi - lo)/(lhi - llo)
    end
  end
  alter vctl dc = vnow
  tran 2p 1.5n
  let half = vddv/2
  let lock_fb = 0
  let lock_ref = 0
  meas tran lock_fb when v(fb)=half rise=1
  meas tran lock_ref when v(ref)=half rise=2
  let lnow = lock_fb - lock_ref
  if lock_fb = 0
    let lnow = 1
  else
    let vb = va
    let lb = la
    let va = vnow
    let la = lnow
    let nvalid = nvalid + 1
  end
  if lnow > 0
    let hi = vnow
    let lhi = lnow
    let hiset = 1
  else
    let lo = vnow
    let llo = lnow
  end
  echo lock try $&n vctrl $&vnow fb_late_s $&lnow
  destroy all
  let n = n + 1
end

* Take the secant through the last two measured tries, kept inside the
* bracket. Without a try on each side the line did not lock, and the trim
* is measured at the nearest vctrl that was simulated (lock_found = 0).
let lock_found = 0
let vctrl_v = hi
if hiset > 0.5
  if llo < 0.5
    let lock_found = 1
    let vctrl_v = (lo + hi)/2
    if nvalid > 1.5
      let vctrl_v = va - la*(va - vb)/(la - lb)
    end
    if vctrl_v < lo
      let vctrl_v = lo
    end
    if vctrl_v > hi
      let vctrl_v = hi
    end
  end
else
  let vctrl_v = lo
end


"""

TRIM_SWEEP = r"""tran 1p 43n 0 2p
let half = vddv/2

* Time each code in the second period that it holds. Period n of the tap
* starts at rise n + 1, and code c first holds in full from period 2c + 3.
let delay = vector(32)
let c = 0
while c < 32
  let n = 2*c + 5
  meas tran tin when v(tap)=half rise=$&n
  meas tran tout when v(q)=half rise=$&n
  let delay[c] = tout - tin
  let c = c + 1
end
let step = vector(31)
let c = 0
while c < 31
  let step[c] = delay[c+1] - delay[c]
  let c = c + 1
end

* Take the power of the buffer over the first full period of codes 16 and 31
meas tran tp16a when v(tap)=half rise=36
meas tran tp16b when v(tap)=half rise=37
meas tran isup16 avg i(vsup) from=tp16a to=tp16b
meas tran tp31a when v(tap)=half rise=66
meas tran tp31b when v(tap)=half rise=67
meas tran isup31 avg i(vsup) from=tp31a to=tp31b
let power_uw = isup16*vddv*1e6
let power_code31_uw = isup31*vddv*1e6

* Take the edge of the tap node
meas tran tap20 when v(tap)='vddv*0.2' rise=5
meas tran tap80 when v(tap)='vddv*0.8' rise=5

let step_min_ps = vecmin(step)*1e12
let step_max_ps = vecmax(step)*1e12
let range_ps = (delay[31] - delay[0])*1e12
let delay_code0_ps = delay[0]*1e12
let delay_code31_ps = delay[31]*1e12
let tap_edge_ps = (tap80 - tap20)*1e12
print lock_found vctrl_v delay_code0_ps delay_code31_ps tap_edge_ps
print power_uw power_code31_uw

* Print the figures only from a locked line with every step measured
if lock_found > 0.5
  if vecmin(delay) > 0
    print step_min_ps step_max_ps range_ps
  else
    echo "trim: a code was not timed, so no trim figure is printed"
  end
else
  echo "trim: the line does not lock at this corner, so no trim figure is printed"
end

* Log every step
let step_ps = step*1e12
let c = 0
while c < 31
  let s = step_ps[c]
  echo step from code $&c $&s ps
  let c = c + 1
end
rusage
.endc

.end
"""


def driver_loads(ground, skip=()):
    """Copies of the ladder driver's input stage on the line's cell outputs, but for the stages in skip."""
    return [f"Xload{stage} o{stage}p o{stage}n vdd {ground} dl_driver_load" for stage in range(1, 17) if stage not in skip]


def loop_fixture():
    """The loop of siadel_core with its cell outputs loaded by copies of the ladder driver's input stage.

    The loop benches run long, so the ladder and the 64 tap inputs are left out. Stage 4 keeps a real
    ladder driver, because the stall detector samples its ladder node.
    """
    cells = " ".join(f"o{stage}p o{stage}n" for stage in range(1, 17))
    banks = " ".join(f"tb{group}" for group in range(TAPS // GROUP))
    text = [
        "* Loop fixture",
        "* Generated by tools/make_benches.py; edit that script, not this file.",
        "",
        ".subckt loop_core clk enable clk_div near vdd vss",
        f"Xline clk run vbn vbp ck ref fb {cells} vdd vss delay_line",
        f"Xbias vctrl bias_en vbn vbp {banks} vdd vss replica_bias",
        "Xpump ref fb arm_ref run hold vrst near vbn vctrl wide vdd vss pfd_cp",
        "Xnear ref fb vbn vbp outside vdd vss near_window",
        "Xseq ck enable ref fb t12 outside bias_en run hold arm_ref vrst near clk_div vdd vss sequencer",
        "",
        "* load each cell output as its ladder driver does",
    ]
    text += driver_loads("vss", skip=(4,))
    text += [
        "Xdriver4 o4p o4n t12 vdd vss ip_driver",
        "XCT12 t12 vss cparasitic c=20f ; ladder node, four units and a tap buffer",
        "",
        "* tap-bias diodes as the current sources' load",
    ]
    text += [f"Xbias{group} tb{group} bn{group} bp{group} vdd vss tap_bias" for group in range(TAPS // GROUP)]
    text += [
        ".ends loop_core",
        "",
        ".subckt loop_fixture clk enable clk_div near vdd vss",
        "Xcore clk enable clk_div near vdd vss loop_core",
        ".ends loop_fixture",
        "",
    ]
    pathlib.Path("benches/loop_fixture.spice").write_text("\n".join(text))


def lock_point():
    """vctrl at lock for each corner, told apart by the supply, and the window of vctrl."""
    text = [
        "* vctrl at lock",
        "* Generated by tools/make_benches.py; edit that script, not this file.",
        f".param vlock={{vdd < 1.1 ? {LOCK_VCTRL['slow_cold']} : (vdd > 1.3 ? {LOCK_VCTRL['fast_hot']} : {LOCK_VCTRL['typ']})}}",
        f".param vwhole={{vdd < 1.1 ? {WHOLE_VCTRL['slow_cold']} : (vdd > 1.3 ? {WHOLE_VCTRL['fast_hot']} : {WHOLE_VCTRL['typ']})}}",
        f".param vclow={{{VCTRL_WINDOW[0]}}} vchigh={{{VCTRL_WINDOW[1]}}}",
        "",
    ]
    pathlib.Path("benches/lock_point.spice").write_text("\n".join(text))


def running_ic(core):
    """.ic lines that put the sequencer flops of one core in their running state."""
    lines = []
    for flop, q in RUNNING.items():
        lines.append(f".ic v({core}.{q})={{vdd}} v({core}.xseq.{flop}.s)=0")
    for flop, q in CLEAR.items():
        lines.append(f".ic v({core}.{q})=0 v({core}.xseq.{flop}.s)={{vdd}}")
    return lines


def function_deck():
    """The whole-circuit testbench: the top with its 320 trim inputs on five bench nets."""
    trims = [f"tr{bit}" for _ in range(TAPS) for bit in range(5)]
    codes = " ".join(f"code{bit}" for bit in range(6))
    trim_lines = ["+ " + " ".join(trims[index:index + 20]) for index in range(0, len(trims), 20)]
    text = [
        "Whole Siadel circuit converting events from its lock point",
        "* Generated by tools/make_benches.py; edit that script, not this file.",
        ".include $ROOT/circuits/siadel.spice",
        ".param period=640p edge=37.5p",
        f".param first={{vdd < 1.1 ? {FIRST_EVENT['slow_cold']} : (vdd > 1.3 ? {FIRST_EVENT['fast_hot']} : {FIRST_EVENT['typ']})}}",
        f".param events={EVENTS}",
        f".param spacing={SPACING}",
        ".param last={first + (events - 1) * spacing} switch={last + 0.5n} stop={last + 2.6n}",
        ".include $ROOT/benches/lock_point.spice",
        "Vdd vpwr 0 {vdd}",
        "",
        "* clock and event through 50 ohm, 30 ps 10-90 edges",
        "Vclk clks 0 pulse(0 {vdd} 0.1n {edge} {edge} {period/2-edge} {period})",
        "Rclk clks clk 50",
        "Vev evs 0 pulse(0 {vdd} {first} {edge} {edge} {spacing/2 - edge} {spacing} {events})",
        "Rev evs event 50",
        "Ven en 0 {vdd}",
        "",
        "* every trim word at 16, then at 31 once the last event is captured",
        "Vtr0 tr0 0 pwl(0 0 {switch} 0 {switch + 50p} {vdd})",
        "Vtr1 tr1 0 pwl(0 0 {switch} 0 {switch + 50p} {vdd})",
        "Vtr2 tr2 0 pwl(0 0 {switch} 0 {switch + 50p} {vdd})",
        "Vtr3 tr3 0 pwl(0 0 {switch} 0 {switch + 50p} {vdd})",
        "Vtr4 tr4 0 {vdd}",
        "",
        "Xdut clk event en",
        *trim_lines,
        f"+ {codes} lock vpwr 0 siadel",
        "",
        "* start running at the corner's own lock point, so that no time goes to wake-up or acquisition",
        "* (cold_lock and relock cover those)",
        ".ic v(xdut.xanalog.xcore.vctrl)={vwhole}",
        *running_ic("xdut.xanalog.xcore"),
        "",
        "* KLU solves this large matrix faster than the default solver",
        ".options klu",
        ".tran 5p {stop}",
        ".save v(vpwr) v(clk) v(event) v(en) v(tr0) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdd)",
        "+ v(xdut.xanalog.xcore.xline.s0p) v(xdut.xanalog.xcore.xline.s0n) v(xdut.xanalog.xcore.o16p) v(xdut.xanalog.xcore.o16n)",
        "",
        ".control",
        "run",
        "let supply = -i(vdd)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata function.txt v(clk) v(event) v(en) v(tr0) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)"
        " v(xdut.xanalog.xcore.xline.s0p) v(xdut.xanalog.xcore.xline.s0n) v(xdut.xanalog.xcore.o16p) v(xdut.xanalog.xcore.o16n) v(vpwr) supply",
        "rusage",
        ".endc",
        ".end",
        "",
    ]
    pathlib.Path("benches/function.sp").write_text("\n".join(text))


def phase_error_deck():
    """Static phase error: the loop fixture started running at its lock point."""
    text = [
        "Static phase error at lock",
        "* Generated by tools/make_benches.py; edit that script, not this file.",
        ".include $ROOT/circuits/siadel.spice",
        ".include $ROOT/benches/loop_fixture.spice",
        ".param period=640p edge=37.5p",
        "Vdd vdd 0 {vdd}",
        "",
        "* clock through 50 ohm, 30 ps 10-90 edges",
        "Vclk clks 0 pulse(0 {vdd} 0.1n {edge} {edge} {period/2-edge} {period})",
        "Rclk clks clk 50",
        "Ven en 0 {vdd}",
        "",
        "* start running at the lock point, so that no time goes to wake-up",
        "Xdut clk en div near vdd 0 loop_fixture",
        ".include $ROOT/benches/lock_point.spice",
        ".ic v(xdut.xcore.vctrl)={vlock}",
        *running_ic("xdut.xcore"),
        "",
        f".tran 5p {PHASE_ERROR_RECORD}",
        ".save v(xdut.xcore.xline.s0p) v(xdut.xcore.xline.s0n) v(xdut.xcore.o16p) v(xdut.xcore.o16n) v(xdut.xcore.vctrl)"
        " v(xdut.xcore.run)",
        ".control",
        "run",
        "let line_in = v(xdut.xcore.xline.s0p) - v(xdut.xcore.xline.s0n)",
        "let line_out = v(xdut.xcore.o16p) - v(xdut.xcore.o16n)",
        "let vctrl = v(xdut.xcore.vctrl)",
        "let run = v(xdut.xcore.run)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata phase_error.txt line_in line_out vctrl run",
        "rusage",
        ".endc",
        ".end",
        "",
    ]
    pathlib.Path("benches/phase_error.sp").write_text("\n".join(text))


def relock_deck():
    """Relock after a 20 us power-down, two loops started running at their lock point."""
    stop_a = RELOCK_CYCLES - 1
    stop_b = RELOCK_CYCLES + 3
    text = [
        "Relock after a 20 us power-down with the clock stopped",
        "* Generated by tools/make_benches.py; edit that script, not this file.",
        ".include $ROOT/circuits/siadel.spice",
        ".include $ROOT/benches/loop_fixture.spice",
        ".param period=640p edge=37.5p",
        f".param off={{0.1n + {RELOCK_CYCLES + 0.4}*period}} on={{off + 20u}}",
        "Vdd vdd 0 {vdd}",
        "",
        "* a: clock stops high two cycles before enable falls",
        f"Vrun_a clka_r 0 pulse(0 {{vdd}} 0.1n {{edge}} {{edge}} {{period/2-edge}} {{period}} {stop_a})",
        f"Vpark_a clka_p clka_r pwl(0 0 {{0.1n + {stop_a}*period}} 0 {{0.1n + {stop_a}*period + edge}} {{vdd}}"
        " {on} {vdd} {on + edge} 0)",
        "Vwake_a clka_s clka_p pulse(0 {vdd} {on + period/2} {edge} {edge} {period/2-edge} {period} 60)",
        "Rclka clka_s clka 50",
        "",
        "* b: clock stops low two cycles after enable falls",
        f"Vrun_b clkb_r 0 pulse(0 {{vdd}} 0.1n {{edge}} {{edge}} {{period/2-edge}} {{period}} {stop_b})",
        "Vwake_b clkb_s clkb_r pulse(0 {vdd} {on + period/2} {edge} {edge} {period/2-edge} {period} 60)",
        "Rclkb clkb_s clkb 50",
        "",
        "* enable low for 20 us, back together with the clock",
        "Ven en 0 pwl(0 {vdd} {off} {vdd} {off + edge} 0 {on} 0 {on + edge} {vdd})",
        "Xa clka en diva neara vdd 0 loop_fixture",
        "Xb clkb en divb nearb vdd 0 loop_fixture",
        "",
        "* start both loops running at the lock point, so that no time goes to the first wake-up",
        ".include $ROOT/benches/lock_point.spice",
        ".ic v(xa.xcore.vctrl)={vlock} v(xb.xcore.vctrl)={vlock}",
        *running_ic("xa.xcore"),
        *running_ic("xb.xcore"),
        "",
        "* the long hold needs a large maximum step, the active phases are held by truncation error",
        "* Loosen reltol for this long run, as cold_lock does, since the figures are whole cycles",
        ".options reltol=1e-3",
        ".tran 10p {on + 32n} 0 10n",
        ".save v(xa.xcore.xline.s0p) v(xa.xcore.xline.s0n) v(xa.xcore.o16p) v(xa.xcore.o16n)",
        "+ v(xb.xcore.xline.s0p) v(xb.xcore.xline.s0n) v(xb.xcore.o16p) v(xb.xcore.o16n)",
        "+ v(xa.xcore.vctrl) v(xb.xcore.vctrl) v(xa.xcore.run) v(xb.xcore.run) v(en)",
        ".control",
        "run",
    ]
    for case in "ab":
        text += [
            f"let {case}_in = v(x{case}.xcore.xline.s0p) - v(x{case}.xcore.xline.s0n)",
            f"let {case}_out = v(x{case}.xcore.o16p) - v(x{case}.xcore.o16n)",
        ]
    text += [
        "let a_vctrl = v(xa.xcore.vctrl)",
        "let b_vctrl = v(xb.xcore.vctrl)",
        "let a_run = v(xa.xcore.run)",
        "let b_run = v(xb.xcore.run)",
        "let enable = v(en)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata relock.txt a_in a_out b_in b_out a_vctrl b_vctrl a_run b_run enable",
        "rusage",
        ".endc",
        ".end",
        "",
    ]
    pathlib.Path("benches/relock.sp").write_text("\n".join(text))


def powerdown_deck(park):
    """Supply current of the whole macro with enable low and the clock parked at one level."""
    trims = [f"tr{bit}" for _ in range(TAPS) for bit in range(5)]
    trim_lines = ["+ " + " ".join(trims[index:index + 20]) for index in range(0, len(trims), 20)]
    level = "{vdd}" if park == "high" else "0"
    name = "powerdown" if park == "high" else "powerdown_low"
    text = [
        f"Supply current with enable low and the clock parked {park}",
        "* Generated by tools/make_benches.py; edit that script, not this file.",
        ".include $ROOT/circuits/siadel.spice",
        f".param period=640p edge=37.5p cycles={POWERDOWN_CYCLES} stop={{1n + cycles*period}}",
        "Vdd vpwr 0 {vdd}",
        "Vev event 0 0",
        "Vtr0 tr0 0 0",
        "Vtr1 tr1 0 0",
        "Vtr2 tr2 0 0",
        "Vtr3 tr3 0 0",
        "Vtr4 tr4 0 {vdd}",
        "",
        f"* clock runs for a few cycles, then stops {park}",
        "Vclk clk_s 0 pulse(0 {vdd} 0.1n {edge} {edge} {period/2-edge} {period} {cycles})",
        f"Vpark clk_p clk_s pwl(0 0 {{0.1n + cycles*period}} 0 {{0.1n + cycles*period + edge}} {level})",
        "Rclk clk_p clk 50",
        "",
        "* enable falls about one cycle after the last rising clock edge",
        "Ven en 0 pwl(0 {vdd} {stop} {vdd} {stop + edge} 0)",
        "Xdut clk event en", *trim_lines,
        "+ " + " ".join(f"q{tap}" for tap in range(TAPS)) + " evb div near vpwr 0 siadel_analog",
        "",
        "* start running at the corner's own lock point, as the function testbench does",
        ".include $ROOT/benches/lock_point.spice",
        ".ic v(xdut.xcore.vctrl)={vwhole}",
        *running_ic("xdut.xcore"),
        "",
        "* The current still falls slowly as the held nodes leak, so the figure taken",
        f"* {POWERDOWN_WINDOW[0][:-1]} us after enable falls is an upper bound of the settled current.",
        f".tran 10p {{stop + {POWERDOWN_WINDOW[1]}}} 0 1n",
        ".save i(vdd)",
        ".csparam stop={stop}",
        ".control",
        "run",
        f"let from_s = stop + {POWERDOWN_WINDOW[0].replace('u', 'e-6')}",
        f"let to_s = stop + {POWERDOWN_WINDOW[1].replace('u', 'e-6')}",
        "meas tran current avg i(vdd) from=$&from_s to=$&to_s",
        "let current_ua = -current * 1e6",
        "print current_ua",
        "rusage",
        ".endc",
        ".end",
        "",
    ]
    pathlib.Path(f"benches/{name}.sp").write_text("\n".join(text))


def trim_deck(mismatch):
    """The trim testbench: one tap buffer whose word counts through every code.

    trim.sp finds the lock point of the line first. trim_mismatch.sp takes vctrl from the lock-point
    table instead, because it runs once for every mismatch sample and only the buffer's own devices
    matter to its steps.
    """
    name = "trim_mismatch" if mismatch else "trim"
    title = ("Trim steps of one tap buffer under mismatch, at the lock point" if mismatch
             else "Trim steps of the tap buffer at the locked line bias")
    text = [title, "* Generated by tools/make_benches.py; edit that script, not this file.", ""]
    if not mismatch:
        text.append(".include $ROOT/circuits/delay_line.spice")
    text += [
        ".include $ROOT/circuits/replica_bias.spice",
        ".include $ROOT/circuits/tap_buffer.spice",
        ".include $ROOT/circuits/capture_register.spice",
    ]
    if mismatch:
        text.append(".include $ROOT/benches/lock_point.spice")
    text += ["", TRIM_SOURCE.rstrip("\n"), "", "* Supplies and bias", "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}"]
    if mismatch:
        text += ["Vctl vctrl 0 {vlock}", ".csparam vlock={vlock}"]
    else:
        text += ["Vrun run 0 {vdd}", "Vctl vctrl 0 0.6"]
    text += ["Xbias vctrl en vbn vbp tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vdd 0 replica_bias", "",
             "* The other tap-bias groups as the current sources' load"]
    text += [f"Xtbl{group} tb{group} bnl{group} bpl{group} vdd 0 tap_bias" for group in range(1, TAPS // GROUP)]
    text += [""]
    if not mismatch:
        text += [TRIM_LINE_CLOCK.rstrip("\n"), "",
                 "* Load each cell output as its ladder driver does, so the line locks where the loop does"]
        text += driver_loads("0") + [""]
    text += [TRIM_TAP_CLOCK.rstrip("\n"), "", TRIM_BUFFER.rstrip("\n"), ""]
    text += [".control", "save i(vsup) v(tap) v(q)" if mismatch else "save i(vsup) v(fb) v(ref) v(tap) v(q)",
             "", "let vddv = @vdd[dc]", ""]
    if mismatch:
        text += ["* Sweep the codes at the lock point", "let lock_found = 1", "let vctrl_v = vlock"]
    else:
        text += [TRIM_SEARCH.rstrip("\n"), "",
                 "* Sweep the codes with the line stopped, since only its bias is needed",
                 "reset", "alter vctl dc = vctrl_v", "alter vrun dc = 0"]
    text += [TRIM_SWEEP.rstrip("\n"), ""]
    pathlib.Path(f"benches/{name}.sp").write_text("\n".join(text))


if __name__ == "__main__":
    lock_point()
    loop_fixture()
    function_deck()
    phase_error_deck()
    relock_deck()
    powerdown_deck("high")
    powerdown_deck("low")
    trim_deck(False)
    trim_deck(True)
