import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .fit import fit_step
from .waves import (
    FIELD_TOLERANCE,
    MeasureError,
    average,
    chop_edges,
    clip,
    crossings,
    demodulate,
    find_segment,
    last_band_exit,
    last_periods,
    moving_average,
    read_table,
    segments,
    threshold,
)

SENSITIVITY = 0.040e-3
FULL_SCALE = 0.4


def settle_after(path, time, output, period, origin, final, band, end, where):
    """Time from origin until the trailing one-period mean of output last leaves final +/- band, 0 if it never does."""
    at = time[(time >= time[0] + period) & (time <= end)]
    try:
        leave = last_band_exit(at, moving_average(time, output, period, at), final, band)
    except MeasureError:
        raise MeasureError(f"{path}: vd is outside its final value +/- {band * 1e3:g} mV at the end of {where}") from None
    if leave is None:
        return 0.0
    return max(leave - origin, 0.0)


def function(args):
    path = args.dir / "function.txt"
    table = read_table(path, ["b", "vd", "vc", "chop", "en"])
    time = table["time"]
    edges, period = chop_edges(path, table)
    found = segments(time, table["b"], period)

    outputs, commons, windows = [], [], []
    for field in (10.0, -10.0):
        segment = find_segment(path, found, field)
        start, end = last_periods(path, edges, segment, args.periods)
        outputs.append(average(time, table["vd"], start, end))
        commons.append(average(time, table["vc"], start, end))
        windows.append((segment, start))

    # enable to settled at +10 mT: en must rise inside that segment, before its window
    (_, begin, finish), window = windows[0]
    rises = crossings(time, table["en"], threshold(table["en"]), rising=True)
    rises = rises[(rises >= begin) & (rises < window)]
    if not rises.size:
        raise MeasureError(f"{path}: en does not rise in the +10 mT segment before its window")
    enable = settle_after(path, time, table["vd"], period, rises[-1], outputs[0], args.band * 1e-3, finish,
                          "the +10 mT segment")

    return {
        "field_mt": (outputs[0] - outputs[1]) / 2 / (400 * SENSITIVITY),
        "vcm_v": np.mean(commons),
        "enable_us": enable * 1e6,
    }


def offset(args):
    figures, ripple = {}, []
    for gain in (400, 100):
        path = args.dir / f"offset_g{gain}.txt"
        table = read_table(path, ["b", "vd", "chop"])
        time = table["time"]
        edges, period = chop_edges(path, table)
        found = segments(time, table["b"], period)
        if not found:
            raise MeasureError(f"{path}: no constant-field segment")
        if abs(found[-1][0]) > FIELD_TOLERANCE:
            raise MeasureError(f"{path}: last segment is at {found[-1][0]:+g} mT, not 0 mT")

        start, end = last_periods(path, edges, found[-1], args.periods)
        figures[f"g{gain}_uv"] = average(time, table["vd"], start, end) / gain * 1e6
        output = clip(time, table["vd"], start, end)[1]
        ripple.append(output.max() - output.min())

    figures["ripple_mvpp"] = max(ripple) * 1e3
    return figures


def gain(args):
    figures = {}
    for nominal, field in ((400, 12.5), (100, 50.0)):
        path = args.dir / f"gain_g{nominal}.txt"
        table = read_table(path, ["b", "vd", "vs", "chop", "short"])
        time = table["time"]
        edges, period = chop_edges(path, table)
        found = segments(time, table["b"], period)

        outputs, halls = [], []
        for value in (field, -field):
            start, end = last_periods(path, edges, find_segment(path, found, value), args.periods)
            outputs.append(average(time, table["vd"], start, end))
            halls.append(demodulate(path, time, table["vs"], table["chop"], table["short"], start, end))
        if halls[0] == halls[1]:
            raise MeasureError(f"{path}: demodulated vs is the same at both fields")
        figures[f"g{nominal}"] = (outputs[0] - outputs[1]) / (halls[0] - halls[1])
    return figures


def bandwidth(args):
    figures = {}
    for nominal in (400, 100):
        path = args.dir / f"bandwidth_g{nominal}.txt"
        table = read_table(path, ["b", "vd", "chop"])
        time = table["time"]
        edges, period = chop_edges(path, table)
        found = segments(time, table["b"], period)
        if len(found) < 2 or abs(found[-2][0]) > FIELD_TOLERANCE:
            raise MeasureError(f"{path}: expected a segment at 0 mT followed by the step segment")

        # fit over the step segment on a uniform grid, so that dense ngspice steps carry no extra weight
        last_periods(path, edges, found[-1], args.periods)
        _, start, end = found[-1]
        at = np.arange(start, end, period / 16)
        mean = moving_average(time, table["vd"], period, at)
        step_guess = 0.5 * (found[-2][2] + start)
        tau = fit_step(path, at, mean, period, step_guess, end - start)
        figures[f"g{nominal}_khz"] = 0.35 / (np.log(9) * tau) / 1e3
    return figures


def linearity(args):
    figures = {}
    for nominal in (400, 100):
        path = args.dir / f"linearity_g{nominal}.txt"
        table = read_table(path, ["b", "vd", "chop"])
        time = table["time"]
        edges, period = chop_edges(path, table)
        found = segments(time, table["b"], period)
        if len(found) != 9:
            raise MeasureError(f"{path}: {len(found)} constant-field segments, exactly 9 needed")

        fields, outputs = [], []
        for segment in found:
            start, end = last_periods(path, edges, segment, args.periods)
            fields.append(segment[0])
            outputs.append(average(time, table["vd"], start, end))
        fields, outputs = np.array(fields), np.array(outputs)
        slope, intercept = np.polyfit(fields, outputs, 1)
        residual = outputs - (slope * fields + intercept)
        figures[f"g{nominal}_pct"] = np.abs(residual).max() / FULL_SCALE * 100
    return figures


def settle_time(path, periods, band):
    table = read_table(path, ["vdd", "vd", "chop"])
    time, supply, output = table["time"], table["vdd"], table["vd"]
    edges, period = chop_edges(path, table)

    ramp = crossings(time, supply, 0.999 * supply.max(), rising=True)
    ramp_end = ramp[0] if ramp.size else time[0]
    start, end = last_periods(path, edges, (None, time[0], time[-1]), periods, "record")
    final = average(time, output, start, end)
    return settle_after(path, time, output, period, ramp_end, final, band, time[-1], "the record")


def startup(args):
    settle = [settle_time(args.dir / name, args.periods, args.band * 1e-3)
              for name in ("startup_zero.txt", "startup_high.txt")]
    return {"settle_us": max(settle) * 1e6}


BENCHES = {
    "function": function,
    "offset": offset,
    "gain": gain,
    "bandwidth": bandwidth,
    "linearity": linearity,
    "startup": startup,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure", description="Waveform figures of the Hall front end benches.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or "."),
                        help="folder with the wrdata files (default $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--periods", type=int, default=16, help="whole chopping periods averaged (default 16)")
    parser.add_argument("--band", type=float, default=4.0, help="settling band of startup and enable_us in mV (default 4)")
    args = parser.parse_args(argv)
    if args.periods < 1:
        parser.error("--periods must be at least 1")
    if args.band <= 0:
        parser.error("--band must be positive")

    # print nothing unless every figure of the bench is good
    try:
        figures = BENCHES[args.bench](args)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
