#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.waves import MeasureError, average, last_band_exit, moving_average  # noqa: E402

SENSITIVITY = 0.040e-3
FULL_SCALE = 0.4
FULL_SCALE_MT = {400: 25.0, 100: 100.0}
CHOP_NS = 250.0
SPIN_NS = 500.0
BAND = 0.001 * FULL_SCALE
LINEAR_LIMIT = 0.01 * FULL_SCALE
WAVE_COLUMNS = ["time", "field", "range", "range_s", "chop", "vd"]


class RecordError(Exception):
    pass


# reading

def read_rows(path, width):
    """Rows of numbers from a record of the bench, which must end with its '# end' line."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    if not lines or lines[-1].strip() != "# end":
        raise RecordError(f"{path}: no '# end' line, the simulation stopped early")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != width:
            raise RecordError(f"{path}: line {number} has {len(fields)} fields, {width} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}: line {number} holds a field that is not a number") from None
    if len(rows) < 10:
        raise RecordError(f"{path}: {len(rows)} rows, at least 10 needed")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise RecordError(f"{path}: a value is not finite")
    return data


def read_wave(path):
    data = read_rows(path, len(WAVE_COLUMNS))
    wave = {name: data[:, index] for index, name in enumerate(WAVE_COLUMNS)}
    if np.any(np.diff(wave["time"]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return wave


# figures

def settled_value(wave, start, end, periods=2):
    """Average over the last whole spinning periods before end."""
    begin = end - periods * SPIN_NS
    if begin < start:
        raise RecordError(f"segment from {start:.0f} ns to {end:.0f} ns is shorter than {periods} spinning periods")
    return average(wave["time"], wave["vd"], begin, end)


def settle_time(wave, change, end, final, band=BAND):
    """Time from change until the trailing one-chop-period average stays within final +/- band.

    The trailing window adds up to one chopping period to the figure.
    """
    time = wave["time"]
    at = time[(time >= change) & (time <= end) & (time >= time[0] + CHOP_NS)]
    if at.size < 2:
        raise RecordError(f"no samples between {change:.0f} ns and {end:.0f} ns")
    try:
        leave = last_band_exit(at, moving_average(time, wave["vd"], CHOP_NS, at), final, band)
    except MeasureError:
        raise RecordError(f"output outside {final * 1e3:.2f} +/- {band * 1e3:.2f} mV at {end:.0f} ns") from None
    if leave is None:
        return 0.0
    return leave - change


def segments(values, time):
    """(value, start, end) for each stretch where values hold still."""
    cuts = np.flatnonzero(np.diff(values) != 0) + 1
    starts = np.concatenate(([0], cuts))
    ends = np.concatenate((cuts, [values.size]))
    return [(values[s], time[s], time[e - 1]) for s, e in zip(starts, ends)]


def plate_sensitivity(path):
    """S I of the model's plate, in V/mT, from its parameter file."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    for line in lines:
        name, equals, value = line.partition("=")
        if equals and not line.lstrip().startswith("#"):
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise RecordError(f"{path}: '{value.strip()}' for {name.strip()} is not a number") from None
    try:
        sensitivity = values["plate_s_v_per_at"] * values["plate_current_a"] * 1e-3
    except KeyError as missing:
        raise RecordError(f"{path}: no value for {missing}") from None
    if not sensitivity > 0:
        raise RecordError(f"{path}: plate sensitivity {sensitivity} V/mT is not positive")
    return sensitivity


def transfer_figures(data, sensitivity=SENSITIVITY):
    """Gain from the plate's sense terminals, offset, nonlinearity over full scale and linear range."""
    figures, rows = {}, []
    for gain in (400, 100):
        points = data[data[:, 0] == gain]
        if points.shape[0] < 101:
            raise RecordError(f"gain {gain}: {points.shape[0]} fields, at least 101 needed")
        field, output = points[:, 1], points[:, 2]
        scale = FULL_SCALE_MT[gain]
        if field.min() > -2 * scale + 1e-6 or field.max() < 2 * scale - 1e-6:
            raise RecordError(f"gain {gain}: fields {field.min():g} to {field.max():g} mT do not reach twice full scale")

        inside = np.abs(field) <= scale * (1 + 1e-9)
        slope, intercept = np.polyfit(field[inside], output[inside], 1)
        error = output - (slope * field + intercept)
        figures[f"g{gain}_slope_mv_per_mt"] = slope * 1e3
        figures[f"g{gain}_gain"] = slope / sensitivity
        figures[f"g{gain}_offset_uv"] = intercept / slope * sensitivity * 1e6
        figures[f"g{gain}_nonlinearity_pct_fs"] = np.abs(error[inside]).max() / FULL_SCALE * 100

        # linear range: the widest field on each side whose points all stay within 1 %FS of the line
        for side, name in ((1, "high"), (-1, "low")):
            order = np.argsort(side * field)
            order = order[side * field[order] >= 0]
            bad = np.flatnonzero(np.abs(error[order]) > LINEAR_LIMIT)
            edge = order[bad[0] - 1] if bad.size else order[-1]
            figures[f"g{gain}_linear_{name}_mt"] = field[edge]
        figures[f"g{gain}_points_off_line"] = int(np.sum(np.abs(error) > LINEAR_LIMIT))
        figures[f"g{gain}_out_at_minus_2fs_v"] = output[np.argmin(field)]
        figures[f"g{gain}_out_at_plus_2fs_v"] = output[np.argmax(field)]
        rows += [(gain, f, v, v - e, e / FULL_SCALE * 100) for f, v, e in zip(field, output, error)]
    return figures, rows


def range_figures(wave):
    """Glitch and settling time for each edge of the range pin."""
    time, vd = wave["time"], wave["vd"]
    held = segments(wave["range"], time)
    if len(held) < 3:
        raise RecordError(f"{len(held) - 1} range edges, both directions needed")
    figures = {}
    for before, after in zip(held[:-1], held[1:]):
        direction = "to_g100" if after[0] else "to_g400"
        edge, end = after[1], after[2]
        old = settled_value(wave, before[1], edge)
        new = settled_value(wave, edge, end)
        lowest, highest = min(old, new), max(old, new)

        # raw excursion beyond what the settled ripple spans on either side
        window_old = (time >= edge - 2 * SPIN_NS) & (time < edge)
        window_new = (time >= end - 2 * SPIN_NS) & (time <= end)
        band_low = min(vd[window_old].min(), vd[window_new].min())
        band_high = max(vd[window_old].max(), vd[window_new].max())
        moving = (time >= edge) & (time <= end)
        raw = max(vd[moving].max() - band_high, band_low - vd[moving].min(), 0.0)
        at = time[moving & (time >= time[0] + CHOP_NS)]
        mean = moving_average(time, vd, CHOP_NS, at)
        overshoot = max(mean.max() - highest, lowest - mean.min(), 0.0)

        taken = time[(time >= edge) & (np.abs(np.diff(wave["range_s"], prepend=wave["range_s"][0])) > 0)]
        if not taken.size:
            raise RecordError(f"range_s never follows the range edge at {edge:.0f} ns")
        figures[f"{direction}_taken_ns"] = taken[0] - edge
        figures[f"{direction}_settle_us"] = settle_time(wave, edge, end, new) / 1000
        figures[f"{direction}_average_overshoot_mv"] = overshoot * 1e3
        figures[f"{direction}_raw_glitch_mv"] = raw * 1e3
        figures[f"{direction}_from_v"] = old
        figures[f"{direction}_to_v"] = new
    return figures


def step_figures(wave, label_of):
    """Settling time, 10-90 % time and overshoot of each field step."""
    time = wave["time"]
    figures, responses = {}, []
    held = segments(wave["field"], time)
    for before, after in zip(held[:-1], held[1:]):
        label = label_of(before, after)
        if label is None:
            continue
        change, end = after[1], after[2]
        old = settled_value(wave, before[1], change)
        new = settled_value(wave, change, end)
        at = time[(time >= change) & (time <= end)]
        mean = moving_average(time, wave["vd"], CHOP_NS, at)
        fraction = (mean - old) / (new - old)
        try:
            rise = at[np.flatnonzero(fraction >= 0.9)[0]] - at[np.flatnonzero(fraction >= 0.1)[0]]
        except IndexError:
            raise RecordError(f"{label}: the output never crosses 10 % and 90 % of its step") from None
        figures[f"{label}_settle_us"] = settle_time(wave, change, end, new) / 1000
        figures[f"{label}_rise_10_90_us"] = rise / 1000
        figures[f"{label}_overshoot_pct"] = max(fraction.max() - 1, 0.0) * 100
        responses.append((label, change, end))
    return figures, responses


def ripple(wave, start, end):
    """Peak-to-peak output over the last two spinning periods before end, and one period of it from a falling chop edge."""
    time, vd, chop = wave["time"], wave["vd"], wave["chop"]
    inside = (time >= end - 2 * SPIN_NS) & (time <= end)
    if inside.sum() < 100 or end - 2 * SPIN_NS < start:
        raise RecordError(f"segment ending at {end:.0f} ns holds less than two spinning periods")
    falling = time[1:][(chop[:-1] > 0.5) & (chop[1:] <= 0.5)]
    falling = falling[(falling >= end - 2 * SPIN_NS) & (falling <= end - SPIN_NS)]
    if not falling.size:
        raise RecordError(f"no falling chop_out edge in the segment ending at {end:.0f} ns")
    period = (time >= falling[0]) & (time < falling[0] + SPIN_NS)
    return vd[inside].max() - vd[inside].min(), time[period], vd[period] - vd[period].mean(), chop[period]


# records

def run_bench(args, record, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    command = [args.vvp_command, "-n", str(args.vvp), f"+record={record}", f"+out={out}",
               f"+model_params={args.params}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} exited {result.returncode}: {result.stdout}{result.stderr}".strip())


def write_csv(path, header, columns, rows):
    with open(path, "w") as handle:
        handle.write(header)
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def transfer(args, header):
    out = args.work / "transfer.txt"
    run_bench(args, "transfer", out)
    figures, rows = transfer_figures(read_rows(out, 3), plate_sensitivity(args.params))
    write_csv(args.runs / "model_transfer.csv", header,
              ["gain", "field_mt", "vd_v", "line_v", "error_pct_fs"], rows)
    return figures


def range_switch(args, header):
    out = args.work / "range.txt"
    run_bench(args, "range", out)
    return range_figures(read_wave(out))


def recovery(args, header):
    out = args.work / "recovery.txt"
    run_bench(args, "recovery", out)
    wave = read_wave(out)
    figures = {}
    for gain in (400, 100):
        part = {name: values[wave["range"] == (gain == 100)] for name, values in wave.items()}
        scale = FULL_SCALE_MT[gain]
        names = {(2.0, 0.4): "from_2fs", (0.4, 0.8): "step_up", (0.8, 0.4): "step_down"}

        def label_of(before, after):
            key = (round(before[0] / scale, 3), round(after[0] / scale, 3))
            return f"g{gain}_{names[key]}" if key in names else None

        found, _ = step_figures(part, label_of)
        if len(found) != 3 * len(names):
            raise RecordError(f"gain {gain}: {len(found) // 3} of the {len(names)} field changes found")
        figures.update(found)
        held = segments(part["field"], part["time"])
        overload = [segment for segment in held if abs(segment[0] - 2 * scale) < 1e-9]
        figures[f"g{gain}_out_at_2fs_v"] = settled_value(part, overload[0][1], overload[0][2])
    return figures


def steps(args, header):
    out = args.work / "steps.txt"
    run_bench(args, "steps", out)
    wave = read_wave(out)
    figures, step_rows, ripple_rows = {}, [], []
    for gain in (400, 100):
        part = {name: values[wave["range"] == (gain == 100)] for name, values in wave.items()}
        scale = FULL_SCALE_MT[gain]
        names = {(0.0, 0.8): "up", (0.8, -0.8): "down", (-0.8, 0.0): "to_zero"}
        count = {"index": 0}

        def label_of(before, after):
            key = (round(before[0] / scale, 3), round(after[0] / scale, 3))
            if key not in names:
                return None
            count["index"] += 1
            return f"g{gain}_step{count['index']}_{names[key]}"

        found, responses = step_figures(part, label_of)
        if len(responses) != 4:
            raise RecordError(f"gain {gain}: {len(responses)} field steps found, 4 expected")
        figures.update(found)

        # ripple of every settled segment, and one period of the last
        held = segments(part["field"], part["time"])
        worst = 0.0
        for value, start, end in held:
            peak, period_time, period_vd, period_chop = ripple(part, start, end)
            worst = max(worst, peak)
        figures[f"g{gain}_ripple_mvpp"] = worst * 1e3
        keep = np.arange(0, period_time.size, 2)
        ripple_rows += [(gain, t - period_time[0], int(c), v * 1e3)
                        for t, v, c in zip(period_time[keep], period_vd[keep], period_chop[keep])]

        # step response on a 20 ns grid
        at = np.arange(part["time"][0] + CHOP_NS, part["time"][-1], 20.0)
        mean = moving_average(part["time"], part["vd"], CHOP_NS, at)
        raw = np.interp(at, part["time"], part["vd"])
        field = np.interp(at, part["time"], part["field"])
        step_rows += [(gain, (t - at[0]) / 1000, f, r, m) for t, f, r, m in zip(at, field, raw, mean)]

    write_csv(args.runs / "model_steps.csv", header,
              ["gain", "time_us", "field_mt", "vd_v", "vd_chop_average_v"], step_rows)
    write_csv(args.runs / "model_ripple.csv", header,
              ["gain", "time_ns", "chop_out", "vd_minus_mean_mv"], ripple_rows)
    return figures


RECORDS = {"transfer": transfer, "range": range_switch, "recovery": recovery, "steps": steps}

NOTES = {
    "transfer": "101 fields from -2 to +2 full scale in each range, each held 10 loop time constants and averaged "
                "over 2 spinning periods; gain from the plate's S I; line fitted over full scale; off the line "
                "means more than 1 %FS (4 mV) from it; data in model_transfer.csv",
    "range": "range pin toggled at 10 mT; taken: pin edge to range_s; settle: from the pin edge until the "
             "trailing 250 ns average stays within 0.4 mV (0.1 %FS) of the final value; glitch: raw output beyond "
             "the settled ripple on either side; overshoot: of the 250 ns average",
    "recovery": "2 full scale, then 0.4 full scale, then steps between 0.4 and 0.8 full scale for comparison; "
                "settle as in the range record, from the field step",
    "steps": "field steps of 0.8 full scale; settle as in the range record; ripple: peak-to-peak differential "
             "output over the last 2 spinning periods of each step; data in model_steps.csv (20 ns grid) and "
             "model_ripple.csv (one spinning period from a falling chop_out edge)",
}


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown (not a git checkout)"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the Hall front end on the real-number model.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--vvp", type=Path, default=ROOT / "build" / "model_records.vvp")
    parser.add_argument("--vvp-command", default="vvp")
    parser.add_argument("--params", type=Path, default=ROOT / "tests" / "cases" / "model_params_tt.txt")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "model_records")
    parser.add_argument("--runs", type=Path, default=ROOT / "runs")
    args = parser.parse_args(argv)

    header = (f"# from the real-number model (model/hall_fe_model.sv, sequencer rtl/sequencer.sv in Icarus), "
              f"parameters {args.params.resolve().relative_to(ROOT) if args.params.resolve().is_relative_to(ROOT) else args.params}, "
              f"commit {commit()}\n")
    header += f"# {NOTES[args.record]}\n"
    record_path = args.runs / f"model_{args.record}.txt"
    args.runs.mkdir(parents=True, exist_ok=True)
    try:
        if not args.params.is_file():
            raise RecordError(f"{args.params}: no parameter file")
        figures = RECORDS[args.record](args, header)
    except RecordError as error:
        record_path.write_text(header + f"failed: {error}\n")
        print(record_path.read_text(), end="")
        return 1

    lines = [header.rstrip("\n")] + [f"{name} = {value:.6g}" for name, value in figures.items()]
    record_path.write_text("\n".join(lines) + "\n")
    print(record_path.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
