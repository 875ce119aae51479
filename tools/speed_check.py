#!/usr/bin/env python3
"""Compare the figures and CPU time of every bench at tt between two sets of signoff sim runs."""
import argparse
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"([A-Za-z_]\w*)=([-+0-9.eE]+|nan|inf)")
TIME = re.compile(r"^cpu_(user|sys)_s = ([0-9.]+)$", re.M)


def specs(config):
    """Rows of the configuration and the files it includes, by name; corners from the first that has them."""
    data = tomllib.loads(config.read_text())
    rows = list(data.get("spec", []))
    for name in data.get("include", []):
        included = tomllib.loads((ROOT / name).read_text())
        rows += included.get("spec", [])
        if not data.get("corner"):
            data["corner"] = included.get("corner", [])
    return data, {row["name"]: row for row in rows}


def window(row):
    """Width of the limit window; a one-sided row takes the size of its limit."""
    if "min" in row and "max" in row:
        return row["max"] - row["min"]
    return abs(row.get("min", row.get("max")))


def figures(path, bench):
    """The figures of the line "BENCH tt: a=1, b=2" that signoff sim prints."""
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith(f"{bench} tt:"):
            found.update((name, float(value)) for name, value in FIGURE.findall(line.split(":", 1)[1]))
    return found


def cpu_seconds(path):
    text = path.read_text()
    parts = dict(TIME.findall(text))
    if set(parts) != {"user", "sys"}:
        raise SystemExit(f"{path}: no CPU time")
    return float(parts["user"]) + float(parts["sys"])


def time_points(path):
    """Transient time points from the line "No. of Data Rows : N" of ngspice's log, if it was kept."""
    if not path.exists():
        return None
    match = re.search(r"No. of Data Rows : (\d+)", path.read_text())
    return int(match[1]) if match else None


def runs_per_bench(data, rows):
    """Runs of each bench in a whole signoff run: its rows' corners times their samples, plus faults."""
    every = [corner["name"] for corner in data["corner"]]
    corners, samples = {}, {}
    for row in rows.values():
        bench = row["figure"].split(".")[0]
        corners.setdefault(bench, set()).update(row.get("corners", every))
        samples[bench] = max(samples.get(bench, 1), row.get("samples", 1))
    runs = {bench: len(corners[bench]) * samples[bench] for bench in corners}
    for fault in data.get("fault", []):
        kind, _, name = fault["fails"].partition(":")
        if kind == "spec":
            row = rows[name]
            bench = row["figure"].split(".")[0]
            runs[bench] += len(row.get("corners", every)) * row.get("samples", 1)
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", type=Path, required=True, help="folder of BENCH.out, BENCH.time and BENCH.points")
    parser.add_argument("--after", type=Path, required=True, help="folder of BENCH.out, BENCH.time and BENCH.points")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/hall_fe.toml")
    parser.add_argument("--reference", type=float,
                        help="CPU minutes of a whole signoff run before the change, on an idle machine")
    args = parser.parse_args()
    data, rows = specs(args.config)
    benches = [bench["name"] for bench in data["bench"] if "deck" in bench]

    # figures
    print("| Bench | Row | Figure | Before | After | Change | Share of window |")
    print("|---|---|---|---|---|---|---|")
    for bench in benches:
        before = figures(args.before / f"{bench}.out", bench)
        after = figures(args.after / f"{bench}.out", bench)
        for name, row in rows.items():
            owner, _, figure = row["figure"].partition(".")
            if owner != bench:
                continue
            if figure not in before or figure not in after:
                print(f"| {bench} | {name} | {figure} | {before.get(figure, 'none')} | "
                      f"{after.get(figure, 'none')} | | |")
                continue
            change = after[figure] - before[figure]
            share = abs(change) / window(row) * 100
            print(f"| {bench} | {name} | {figure} | {before[figure]:.6g} | {after[figure]:.6g} | "
                  f"{change:+.3g} | {share:.3f} % |")

    # time
    runs = runs_per_bench(data, rows)
    total_before = total_after = total_by_points = 0.0
    print()
    print("| Bench | CPU s before | CPU s after | After / before | Time points before | Time points after "
          "| Runs in a signoff run | CPU s before, all runs | CPU s after, all runs |")
    print("|---|---|---|---|---|---|---|---|---|")
    for bench in benches:
        before = cpu_seconds(args.before / f"{bench}.time")
        after = cpu_seconds(args.after / f"{bench}.time")
        points = [time_points(folder / f"{bench}.points") for folder in (args.before, args.after)]
        count = runs.get(bench, 0)
        total_before += before * count
        total_after += after * count
        total_by_points += before * count * (points[1] / points[0] if all(points) else after / before)
        print(f"| {bench} | {before:.1f} | {after:.1f} | {after / before:.2f} | "
              f"{points[0] or ''} | {points[1] or ''} | {count} | {before * count:.0f} | {after * count:.0f} |")
    print()
    print(f"total_cpu_min_before = {total_before / 60:.1f}")
    print(f"total_cpu_min_after = {total_after / 60:.1f}")
    ratio = total_after / total_before
    print(f"ratio = {total_after / 60:.1f} / {total_before / 60:.1f} = {ratio:.3f}")
    # time points do not depend on the machine's load; benches without them keep their CPU ratio
    by_points = total_by_points / total_before
    print(f"ratio_by_time_points = {total_by_points / 60:.1f} / {total_before / 60:.1f} = {by_points:.3f}")
    if args.reference:
        print(f"estimate_cpu_min = {args.reference:g} * {ratio:.3f} = {args.reference * ratio:.1f}")
        print(f"estimate_cpu_min_by_time_points = {args.reference:g} * {by_points:.3f} = {args.reference * by_points:.1f}")

if __name__ == "__main__":
    main()
