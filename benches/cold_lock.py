"""Cold lock cycles, loop gain and near window from the cold_lock waveforms."""

import os
import sys

sys.path.insert(0, os.getcwd())
from siadel import measure  # noqa: E402

STARTS = ["vss", "vdd"]

# The outside flag for line edge n rises about two periods after it: one period to the ref edge it is
# paired with, then 0.6 to 0.8 ns through the converter and the near-window detector.
FLAG_DELAY = 2 * measure.PERIOD


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    cycles, gains, windows = {}, {}, {}
    for start in STARTS:
        print(f"cold_lock: start from vctrl at {start}")
        wave = measure.load(os.path.join(folder, f"cold_lock_{start}.txt"), ["line_in", "line_out", "run", "enable", "outside"])
        time = wave["time"]
        level = 0.5 * wave["enable"].max()
        enable = measure.crossings(time, wave["enable"], level)[0]

        # pair edges from the last time the gate opened, after any restart
        runs = measure.crossings(time, wave["run"], level)
        if len(runs) == 0:
            raise measure.MeasureError(f"start from {start}: the gate never opened")
        print(f"cold_lock: start from {start} opened the gate {len(runs)} times, last at {runs[-1] * 1e9:.4g} ns")
        after = time >= runs[-1]
        edges, errors = measure.line_errors(time[after], wave["line_in"][after], wave["line_out"][after])
        cycles[start] = measure.lock_cycles(edges, errors, enable)
        gains[start] = measure.loop_gain(errors, high=30e-12)
        print(f"cycles_{start} = {cycles[start]:.4g}")
        print(f"loop_gain_{start} = {gains[start]:.4g}")

        # find the error at which the detector stops flagging pairs outside as the loop settles
        inside = measure.window_decisions(edges, time[after], wave["outside"][after], delay=FLAG_DELAY)
        windows[start], last = measure.near_window(errors, inside)
        for index in range(max(0, last - 3), min(len(inside), last + 4)):
            mark = "inside" if inside[index] else "outside"
            print(f"cold_lock: start from {start} edge {index} error {errors[index] * 1e12:7.2f} ps {mark}")
        print(f"near_window_{start}_ps = {windows[start] * 1e12:.4g}")
    measure.report(cycles=max(cycles.values()), loop_gain=gains["vss"],
                   near_window_ps=measure.farthest(windows.values(), 10e-12) * 1e12)


if __name__ == "__main__":
    main()
