"""Relock cycles and hold droop from the relock waveforms."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from siadel import measure  # noqa: E402

CASES = {"a": "clock stopped high before enable fell", "b": "clock stopped low after enable fell"}


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "relock.txt")
    names = [f"{case}_{part}" for case in CASES for part in ("in", "out", "vctrl", "run")]
    wave = measure.load(path, [*names, "enable"])
    time = wave["time"]
    level = 0.5 * wave["enable"].max()
    falls = measure.crossings(time, wave["enable"], level, "fall")
    rises = measure.rises(time, wave["enable"], level)
    if len(falls) != 1 or len(rises) != 2:
        raise measure.MeasureError(f"enable should rise, fall and rise again, not {len(rises)} rises and {len(falls)} falls")
    off, on = falls[0], rises[1]
    cycles, droops, before = {}, {}, {}
    for case, words in CASES.items():
        print(f"relock: case {case}, {words}")
        runs = measure.rises(time, wave[f"{case}_run"], level)

        # the loop must be locked before it powers down, or the figure measures acquisition
        if len(runs) == 0 or runs[0] > off:
            raise measure.MeasureError(f"case {case}: the loop never ran before power-down")
        ahead = (time >= runs[0]) & (time <= off)
        edges, errors = measure.line_errors(time[ahead], wave[f"{case}_in"][ahead], wave[f"{case}_out"][ahead])
        before[case] = measure.locked_before(errors)
        print(f"error_before_{case}_ps = {before[case] * 1e12:.4g}")
        runs = runs[runs > on]
        if len(runs) == 0:
            raise measure.MeasureError(f"case {case}: the loop never ran after wake-up")
        after = time >= runs[0]
        edges, errors = measure.line_errors(time[after], wave[f"{case}_in"][after], wave[f"{case}_out"][after])
        print(f"relock: case {case} first error {errors[0] * 1e12:+.1f} ps")
        cycles[case] = measure.lock_cycles(edges, errors, on)
        held = np.interp([off + 2e-9, on], time, wave[f"{case}_vctrl"])
        droops[case] = 1e3 * (held[1] - held[0])
        print(f"cycles_{case} = {cycles[case]:.4g}")
        print(f"droop_{case}_mv = {droops[case]:.4g}")
    worst = max(droops, key=lambda case: abs(droops[case]))
    measure.report(cycles=max(cycles.values()), droop_mv=droops[worst])


if __name__ == "__main__":
    main()
