#!/usr/bin/env python3
"""Print the README results and run-time tables from finished sign-off runs."""

import pathlib
import re
import tomllib

CORNERS = ["typ", "slow_cold", "fast_hot"]
CONFIGS = {"build/signoff/siadel": ["signoff/siadel.limits.toml", "signoff/siadel.toml"],
           "build/signoff/line_ladder": ["signoff/line_ladder.toml"]}


def limits(paths):
    rows = {}
    for path in paths:
        for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) or "printed"


def figure(folder, name):
    """The value that one run printed under a figure's name, or None."""
    for log in ("post.log", "run.log"):
        path = folder / log
        if path.is_file():
            found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(errors="replace"))
            if found:
                return float(found[-1])
    return None


def cpu_minutes(folder):
    """ngspice's own elapsed time of a one-thread run, in minutes, or None."""
    log = folder / "run.log"
    if not log.is_file():
        return None
    found = re.findall(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)", log.read_text(errors="replace"))
    return float(found[-1]) / 60 if found else None


def results(run, rows, pending, netlist):
    for name, row in rows.items():
        bench, figure_name = row["figure"].split(".", 1)
        corners = row.get("corners", ["typ"] if row.get("samples") else CORNERS)
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("not run")
                continue
            # Take a row held at a crossing from the run folder named after it
            suffix = "".join(f"_{key}_{value:g}" for key, value in sorted(row.get("at", {}).items()))
            folders = [run / "spec" / bench / f"{corner}{suffix}"]
            if row.get("samples"):
                folders = sorted((run / "spec" / bench).glob(f"{corner}_sample_*"))
            values = [value for folder in folders if (value := figure(folder, figure_name)) is not None]
            if not values or len(values) < len(folders):
                cells.append(f"no value in {len(folders) - len(values)} of {len(folders)} seeds" if row.get("samples") and folders else "no value")
            elif row.get("samples"):
                cells.append(f"{min(values):.4g} to {max(values):.4g} ({len(values)} seeds)")
            else:
                cells.append(f"{values[0]:.4g}")
        status = "stretch" if row.get("stretch") else "pending" if name in pending else "met"
        print(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {' | '.join(cells)} | {netlist} | {status} |")


def run_times(run):
    total = 0.0
    for bench in sorted(path.name for path in (run / "spec").iterdir() if path.is_dir()):
        cells = []
        for corner in CORNERS:
            single = cpu_minutes(run / "spec" / bench / corner)
            samples = [cpu_minutes(folder) for folder in sorted((run / "spec" / bench).glob(f"{corner}_sample_*"))]
            samples = [value for value in samples if value is not None]
            text = "not run" if single is None else f"{single:.1f}"
            if samples:
                text += f", {sum(samples):.1f} for {len(samples)} seeds"
            total += (single or 0.0) + sum(samples)

            # Add the runs at crossings, named after their settings
            for folder in sorted((run / "spec" / bench).glob(f"{corner}_*")):
                minutes = cpu_minutes(folder)
                if "_sample_" in folder.name or minutes is None:
                    continue
                text += f", {minutes:.1f} at {folder.name[len(corner) + 1:].replace('_', ' ')}"
                total += minutes
            cells.append(text)
        print(f"| {run.name} {bench} | {' | '.join(cells)} |")
    return total


def main():
    keys = [line.split()[0] for line in pathlib.Path("signoff/pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    print("| Row | Limit | Unit | typ | slow_cold | fast_hot | Netlist | Status |")
    print("|---|---|---|---|---|---|---|---|")
    for folder, paths in CONFIGS.items():
        run = pathlib.Path(folder)
        config = run.name
        pending = {key.split(":")[-1] for key in keys if key.count(":") == 2 and key.split(":")[0] == config}
        results(run, limits(paths), pending, "extracted" if config == "line_ladder" else "schematic")
    print()
    print("| Bench | typ | slow_cold | fast_hot |")
    print("|---|---|---|---|")
    total = sum(run_times(pathlib.Path(folder)) for folder in CONFIGS if (pathlib.Path(folder) / "spec").is_dir())
    print()
    print(f"Simulation minutes in all: {total:.0f}")


if __name__ == "__main__":
    main()
