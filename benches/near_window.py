"""Near window edges and detector current from the near_window sweep."""

import os
import sys

sys.path.insert(0, os.getcwd())
from siadel import measure  # noqa: E402

# The outside flag rises 0.9 to 1.1 periods after the ref edge of its pair at typ and fast_hot
FLAG_DELAY = 0.75 * measure.PERIOD

# Average the current after the bias has settled and before the sweep ends
CURRENT_WINDOW = (5e-9, 25e-9)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    wave = measure.load(os.path.join(folder, "near_window.txt"), ["ref", "fb", "outside", "current"])
    time = wave["time"]
    level = 0.5 * wave["ref"].max()
    refs = measure.crossings(time, wave["ref"], level)
    fbs = measure.crossings(time, wave["fb"], level)
    print(f"near_window: {len(refs)} ref edges, {len(fbs)} fb edges")

    # read the two window edges from the sweep of fb against ref
    early, late = measure.offset_window(refs, fbs, time, wave["outside"], delay=FLAG_DELAY)
    current = measure.average(time, wave["current"], *CURRENT_WINDOW)
    supply = float(os.environ["SIGNOFF_VDD"])
    measure.report(window_early_ps=early * 1e12, window_late_ps=late * 1e12,
                   window_half_ps=0.5 * (late - early) * 1e12, current_ua=current * 1e6,
                   power_uw=current * supply * 1e6)


if __name__ == "__main__":
    main()
