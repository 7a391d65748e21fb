"""Cold lock cycles and loop gain from the cold_lock waveforms."""

import os
import sys

sys.path.insert(0, os.getcwd())
from siadel import measure  # noqa: E402

STARTS = ["vss", "vdd"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    cycles, gains = {}, {}
    for start in STARTS:
        print(f"cold_lock: start from vctrl at {start}")
        wave = measure.load(os.path.join(folder, f"cold_lock_{start}.txt"), ["line_in", "line_out", "run", "enable"])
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
    measure.report(cycles=max(cycles.values()), loop_gain=gains["vss"])


if __name__ == "__main__":
    main()
