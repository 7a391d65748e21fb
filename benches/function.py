"""Code error and power from the whole-circuit waveforms."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from siadel import measure  # noqa: E402

LINE = ["v(xdut.xanalog.xcore.xline.s0p)", "v(xdut.xanalog.xcore.xline.s0n)", "v(xdut.xanalog.xcore.o16p)", "v(xdut.xanalog.xcore.o16n)"]
NAMES = ["v(clk)", "v(event)", "v(en)", "v(tr0)", *[f"v(code{bit})" for bit in range(6)], *LINE, "v(vpwr)", "supply"]
SAMPLE = 2.5e-9
EVENTS = 2


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "function.txt")
    wave = measure.load(path, NAMES)
    time = wave["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", wave["v(en)"].max()))

    # phase error of the line, edge by edge
    line_in = wave[LINE[0]] - wave[LINE[1]]
    line_out = wave[LINE[2]] - wave[LINE[3]]
    edges, errors = measure.line_errors(time, line_in, line_out)
    settled = edges[measure.settled_index(errors, 10e-12, after=8)]
    print(f"function: line within 10 ps from {settled * 1e9:.4g} ns, last error {errors[-1] * 1e12:+.2f} ps")

    # codes of the events, each read once the encoder has registered it
    clocks = measure.crossings(time, wave["v(clk)"], vdd / 2)
    events = measure.crossings(time, wave["v(event)"], vdd / 2)
    events = events[(events > settled) & (events + SAMPLE < time[-1])]
    if len(events) < EVENTS:
        raise measure.MeasureError(f"only {len(events)} events after the line settled, {EVENTS} needed")
    bits = np.array([np.interp(events + SAMPLE, time, wave[f"v(code{bit})"]) > vdd / 2 for bit in range(6)])
    codes = (bits * (1 << np.arange(6))[:, None]).sum(axis=0)
    errors_lsb = measure.code_errors(events, clocks, codes)
    for event, code, error in zip(events, codes, errors_lsb):
        print(f"function: event at {event * 1e9:.4f} ns code {code:2d} error {error:+.2f} LSB")
    measure.wrap_covered(codes)
    measure.report(code_error_lsb=float(np.max(np.abs(errors_lsb))), events_judged=len(events))

    # power over whole periods at trim code 16 from the first event, and at code 31 at the end
    power = wave["v(vpwr)"] * wave["supply"]
    switch = measure.crossings(time, wave["v(tr0)"], vdd / 2)
    if len(switch) != 1:
        raise measure.MeasureError(f"{len(switch)} trim switches in the record, 1 expected")
    periods_16 = int((switch[0] - events[0]) / measure.PERIOD)
    periods_31 = int((time[-1] - switch[0] - 0.5e-9) / measure.PERIOD)
    if periods_16 < 6 or periods_31 < 2:
        raise measure.MeasureError(f"{periods_16} periods at code 16 and {periods_31} at code 31 are too few")
    measure.report(power_mw=1e3 * measure.average(time, power, events[0], events[0] + periods_16 * measure.PERIOD),
                   power_31_mw=1e3 * measure.average(time, power, time[-1] - periods_31 * measure.PERIOD, time[-1]))


if __name__ == "__main__":
    main()
