"""Static phase error from the phase_error waveforms."""

import os
import sys

sys.path.insert(0, os.getcwd())
from siadel import measure  # noqa: E402


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "phase_error.txt")
    wave = measure.load(path, ["line_in", "line_out", "vctrl", "run"])
    time = wave["time"]

    # pair edges from the time the gate opened, since the line output can cross while the bias starts
    runs = measure.rises(time, wave["run"], 0.5 * wave["run"].max())
    if len(runs) == 0:
        raise measure.MeasureError("the gate never opened")
    after = time >= runs[-1]
    edges, errors = measure.line_errors(time[after], wave["line_in"][after], wave["line_out"][after])
    settled = measure.settled_index(errors, 10e-12)
    print(f"phase_error: {len(errors)} edges, settled from edge {settled}")
    print(f"mean_ps = {1e12 * errors[-16:].mean():.4g}")
    print(f"vctrl_v = {wave['vctrl'][-1]:.4g}")
    measure.report(static_ps=1e12 * measure.static_error(errors))


if __name__ == "__main__":
    main()
