#!/usr/bin/env python3
"""Plots of the datasheet, drawn from the records under runs/."""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SIZE = (5.0, 3.2)
DPI = 90


class RecordError(RuntimeError):
    pass


def commented_csv(path):
    """Rows of a CSV whose leading # lines are comments."""
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def column(rows, name, path, select=None):
    values = []
    for row in rows:
        if select and any(row.get(key) != value for key, value in select.items()):
            continue
        try:
            values.append(float(row[name]))
        except (KeyError, TypeError, ValueError) as error:
            raise RecordError(f"{path}: bad {name} in {row}") from error
    if not values:
        raise RecordError(f"{path}: no {name} for {select}")
    return np.array(values)


def save(figure, name, out):
    figure.tight_layout()
    figure.savefig(out / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote {out / name}")


# residual offset over the mismatch samples

def offset(out):
    path = RUNS / "offset_samples.csv"
    rows = commented_csv(path)
    figure, axes = plt.subplots(figsize=SIZE)
    for shift, (name, label, marker) in enumerate((("g400_uv", "gain 400", "o"), ("g100_uv", "gain 100", "s"))):
        for index, corner in enumerate(CORNERS):
            values = column(rows, name, path, {"corner": corner})
            if len(values) != 10:
                raise RecordError(f"{path}: {len(values)} samples of {name} at {corner}, 10 expected")
            x = index + (shift - 0.5) * 0.25 + np.linspace(-0.06, 0.06, len(values))
            axes.plot(x, values, marker, markersize=3, color=f"C{shift}",
                      label=label if index == 0 else None)
    axes.axhline(40, color="k", linewidth=0.8)
    axes.axhline(-40, color="k", linewidth=0.8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("input-referred offset (uV)")
    axes.set_title("Residual offset, 10 mismatch samples a corner", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, "datasheet_offset.png", out)


# noise contributions at ss_hot

NOISE_LINE = re.compile(r"^\s+(\S+)\s+([0-9.]+) nV/rtHz$")


def noise(out):
    path = RUNS / "dr4.txt"
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = path.read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if "noise_g400_detail.txt: total" in line), None)
    if start is None:
        raise RecordError(f"{path}: no gain-400 noise table")
    total = float(re.search(r"total ([0-9.]+) nV/rtHz", lines[start])[1])
    parts = []
    for line in lines[start + 1:]:
        match = NOISE_LINE.match(line)
        if not match:
            break
        parts.append((match[1], float(match[2])))
    if len(parts) < 5:
        raise RecordError(f"{path}: {len(parts)} noise contributions read")
    parts = parts[:14]
    names = [re.sub(r"^[mr]\.xcore_g400\.(xopen\.)?|\.msky130_fd_pr__\w+|\.rbody$", "", name) for name, _ in parts]
    figure, axes = plt.subplots(figsize=(SIZE[0], 3.6))
    axes.barh(range(len(parts))[::-1], [value for _, value in parts], color="C0")
    axes.set_yticks(range(len(parts))[::-1], names, fontsize=6)
    axes.set_xlabel("input-referred noise at 4 MHz (nV/rtHz)")
    axes.set_title(f"Largest contributions, gain 400, ss_hot (total {total:.1f} nV/rtHz)", fontsize=9)
    save(figure, "datasheet_noise.png", out)


# model records

def both_gains(path, x_name, y_name, x_label, y_label, title, name, out):
    rows = commented_csv(path)
    figure, axes = plt.subplots(figsize=SIZE)
    for gain in ("400", "100"):
        axes.plot(column(rows, x_name, path, {"gain": gain}), column(rows, y_name, path, {"gain": gain}),
                  label=f"gain {gain}", linewidth=1)
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    save(figure, name, out)


def steps(out):
    both_gains(RUNS / "model_steps.csv", "time_us", "vd_chop_average_v", "time (us)",
               "vd averaged over a chopping period (V)", "Field steps (model)", "datasheet_steps.png", out)


def ripple(out):
    both_gains(RUNS / "model_ripple.csv", "time_ns", "vd_minus_mean_mv", "time (ns)", "vd less its mean (mV)",
               "Output ripple over one spinning period (model)", "datasheet_ripple.png", out)


def transfer(out):
    path = RUNS / "model_transfer.csv"
    rows = commented_csv(path)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=False)
    for gain, full_scale in (("400", 25.0), ("100", 100.0)):
        field = column(rows, "field_mt", path, {"gain": gain})
        output = column(rows, "vd_v", path, {"gain": gain})
        upper.plot(field / full_scale, output, label=f"gain {gain}", linewidth=1)
        inside = np.abs(field) <= full_scale * (1 + 1e-9)
        slope, intercept = np.polyfit(field[inside], output[inside], 1)
        error = (output[inside] - (slope * field[inside] + intercept)) / 0.4 * 100
        lower.plot(field[inside] / full_scale, error, label=f"gain {gain}", linewidth=1)
    upper.set_ylabel("vd (V)")
    upper.set_title("Transfer curve and nonlinearity (model)", fontsize=9)
    upper.legend(fontsize=7)
    lower.set_xlabel("field / full scale")
    lower.set_ylabel("error (%FS)")
    save(figure, "datasheet_transfer.png", out)


PLOTS = {"offset": offset, "noise": noise, "steps": steps, "ripple": ripple, "transfer": transfer}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    failed = []
    for name in args.plots or list(PLOTS):
        try:
            PLOTS[name](args.out)
        except RecordError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
