import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# plain pytest puts tests/ on the path, not the project root
sys.path.insert(0, str(ROOT))
from measure.__main__ import main  # noqa: E402

PERIOD = 250e-9
EDGE = 0.2e-9
RAMP = 10e-9
SUPPLY = 1.8
SENSITIVITY = 0.040e-3


# synthetic waveforms

def chop(time):
    """Low for the first half of each period, rising at 125 ns, as in phase 0 of the sequencer."""
    phase = np.mod(time, PERIOD)
    rise = np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    fall = 1 - np.clip(phase / EDGE, 0, 1)
    return SUPPLY * np.where(phase >= PERIOD / 2, rise, fall)


def short(time):
    """High for the first 15.625 ns (slot 0) of every half period."""
    phase = np.mod(time, PERIOD / 2)
    slot = PERIOD / 16
    return SUPPLY * (np.clip(phase / EDGE, 0, 1) - np.clip((phase - slot) / EDGE, 0, 1))


def triangle(time, peak_to_peak):
    """Zero-mean 4 MHz triangle whose peaks fall on the chop edges."""
    return peak_to_peak * (np.abs(2 * np.mod(time, PERIOD) / PERIOD - 1) - 0.5)


def field_knots(schedule):
    """Corner times and values of a field that holds each (mT, seconds) pair, with 10 ns ramps."""
    times, values = [0.0], [schedule[0][0]]
    now = 0.0
    for (value, duration), (following, _) in zip(schedule, schedule[1:]):
        now += duration
        times += [now, now + RAMP]
        values += [value, following]
    now += schedule[-1][1]
    times.append(now)
    values.append(schedule[-1][0])
    return np.array(times), np.array(values)


def time_grid(duration, breaks=(), seed=7):
    """Non-uniform grid, dense while chop is high and sparse while it is low, with every edge corner.

    The density follows the chop phase, so a sample mean instead of a time
    integral gives a visibly wrong average.
    """
    rng = np.random.default_rng(seed)
    fine = np.cumsum(rng.uniform(0.3e-9, 0.7e-9, int(duration / 0.5e-9) + 100))
    fine = fine[fine < duration]
    low = np.mod(fine, PERIOD) < PERIOD / 2
    keep = ~low | (np.arange(fine.size) % 7 == 0)

    starts = np.arange(0.0, duration, PERIOD / 2)
    slot = PERIOD / 16
    corners = np.concatenate((starts, starts + EDGE, starts + slot, starts + slot + EDGE))
    grid = np.concatenate(([0.0, duration], fine[keep], corners, np.asarray(breaks, dtype=float)))
    # round to 1 ps so that no two times print alike at ten digits
    grid = np.unique(np.round(grid * 1e12) / 1e12)
    return grid[(grid >= 0) & (grid <= duration)]


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments="")


def field_table(schedule, output, seed=7, extra=None):
    """Columns time, b, vd and chop for a field schedule, with vd = output(time, b)."""
    knots, values = field_knots(schedule)
    time = time_grid(knots[-1], knots, seed)
    field = np.interp(time, knots, values)
    table = {"time": time, "b": field, "vd": output(time, field), "chop": chop(time)}
    if extra:
        table.update(extra(time, field))
    return table


def cut(table, end):
    keep = table["time"] <= end
    return {name: values[keep] for name, values in table.items()}


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"bad figure line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def run(bench, folder, capsys, *options):
    code = main([bench, "--dir", str(folder), *options])
    captured = capsys.readouterr()
    return code, parse(captured.out), captured.err


def assert_fails(bench, folder, capsys, reason, *options):
    code = main([bench, "--dir", str(folder), *options])
    captured = capsys.readouterr()
    error = captured.err
    assert code != 0
    assert captured.out == ""
    assert error.count("\n") == 1
    assert reason in error
    return error


# function

def enable(time, at):
    return SUPPLY * np.clip((time - at) / EDGE, 0, 1)


def function_table(gain=400.0):
    def output(time, field):
        return gain * SENSITIVITY * field + 3e-3 + triangle(time, 0.3)

    def common(time, field):
        return {"vc": 0.8 + 0.01 * np.sign(np.mod(time, PERIOD) - PERIOD / 2), "en": enable(time, 2.5e-6)}

    schedule = [(0.0, 2e-6), (10.0, 6e-6), (-10.0, 6e-6)]
    return field_table(schedule, output, extra=common)


SEGMENT = 8e-6


def enable_table(tau, enable_at, gain=400.0):
    """+10 mT from the start, en rising at enable_at, the output leaving 0 V with time constant tau, then -10 mT settled."""
    step = gain * SENSITIVITY * 10.0

    def output(time, field):
        settling = np.where(time < enable_at, -step, -step * np.exp(-np.maximum(time - enable_at, 0.0) / tau))
        settled = np.where(time <= SEGMENT, step + settling, gain * SENSITIVITY * field)
        return settled + 3e-3 + triangle(time, 0.3)

    def common(time, field):
        return {"vc": np.full(time.size, 0.8), "en": enable(time, enable_at)}

    return field_table([(10.0, SEGMENT), (-10.0, 6e-6)], output, extra=common)


def expected_enable(tau, enable_at, gain=400.0, band=4e-3, periods=16):
    """Time after en at which the one-period mean of the settling enters the band around the window's mean."""
    step = abs(gain * SENSITIVITY * 10.0)
    end = np.floor((SEGMENT - PERIOD / 2) / PERIOD) * PERIOD + PERIOD / 2 + EDGE / 2
    start = end - periods * PERIOD
    left = step * tau * (math.exp(-(start - enable_at) / tau) - math.exp(-(end - enable_at) / tau)) / (end - start)
    mean = tau / PERIOD * math.expm1(PERIOD / tau)
    return tau * math.log(step * mean / (band + left))


def test_function_reads_back_field(tmp_path, capsys):
    write_table(tmp_path / "function.txt", function_table(gain=380.0))
    code, figures, _ = run("function", tmp_path, capsys)
    assert code == 0
    assert figures["field_mt"] == pytest.approx(9.5, rel=1e-3)
    assert figures["vcm_v"] == pytest.approx(0.8, abs=2e-4)


@pytest.mark.parametrize("tau, enable_at, gain", [(0.5e-6, 0.6e-6, 400.0), (0.5e-6, 1.4e-6, 400.0),
                                                 (0.25e-6, 1.0e-6, 400.0), (0.5e-6, 1.0e-6, -400.0)])
def test_enable_to_settled(tmp_path, capsys, tau, enable_at, gain):
    write_table(tmp_path / "function.txt", enable_table(tau, enable_at, gain))
    code, figures, _ = run("function", tmp_path, capsys)
    assert code == 0
    assert figures["enable_us"] == pytest.approx(expected_enable(tau, enable_at, gain) * 1e6, abs=0.01)
    assert figures["field_mt"] == pytest.approx(10.0 * gain / 400.0, rel=1e-3)


def test_enable_band_option(tmp_path, capsys):
    write_table(tmp_path / "function.txt", enable_table(0.5e-6, 1.0e-6))
    code, figures, _ = run("function", tmp_path, capsys, "--band", "8")
    assert code == 0
    assert figures["enable_us"] == pytest.approx(expected_enable(0.5e-6, 1.0e-6, band=8e-3) * 1e6, abs=0.01)


def test_enable_unsettled_segment_fails(tmp_path, capsys):
    write_table(tmp_path / "function.txt", enable_table(3e-6, 1.0e-6))
    assert_fails("function", tmp_path, capsys, "at the end of the +10 mT segment")


def test_enable_without_a_rise_fails(tmp_path, capsys):
    table = enable_table(0.5e-6, 1.0e-6)
    table["en"] = np.full(table["time"].size, SUPPLY)
    write_table(tmp_path / "function.txt", table)
    assert_fails("function", tmp_path, capsys, "en does not rise")


def test_enable_rising_inside_the_window_fails(tmp_path, capsys):
    write_table(tmp_path / "function.txt", enable_table(0.1e-6, 5.0e-6))
    assert_fails("function", tmp_path, capsys, "en does not rise")


def test_enable_without_its_column_fails(tmp_path, capsys):
    table = enable_table(0.5e-6, 1.0e-6)
    del table["en"]
    write_table(tmp_path / "function.txt", table)
    assert_fails("function", tmp_path, capsys, "missing column en")


def test_function_truncated_in_last_segment_fails(tmp_path, capsys):
    write_table(tmp_path / "function.txt", cut(function_table(), 11e-6))
    assert_fails("function", tmp_path, capsys, "whole chopping periods")


def test_function_missing_segment_fails(tmp_path, capsys):
    table = field_table([(0.0, 2e-6), (10.0, 6e-6), (-9.0, 6e-6)], lambda time, field: 0.016 * field,
                        extra=lambda time, field: {"vc": np.full(time.size, 0.8), "en": enable(time, 2.5e-6)})
    write_table(tmp_path / "function.txt", table)
    assert_fails("function", tmp_path, capsys, "no constant-field segment at -10 mT")


# offset and ripple

def offset_table(offset, ripple):
    return field_table([(0.0, 8e-6)], lambda time, field: offset + triangle(time, ripple))


@pytest.mark.parametrize("ripples", [(0.5, 0.3), (0.3, 0.5)])
def test_offset_and_worst_ripple(tmp_path, capsys, ripples):
    write_table(tmp_path / "offset_g400.txt", offset_table(400 * 15e-6, ripples[0]))
    write_table(tmp_path / "offset_g100.txt", offset_table(100 * -8e-6, ripples[1]))
    code, figures, _ = run("offset", tmp_path, capsys)
    assert code == 0
    assert figures["g400_uv"] == pytest.approx(15.0, abs=0.05)
    assert figures["g100_uv"] == pytest.approx(-8.0, abs=0.05)
    assert figures["ripple_mvpp"] == pytest.approx(500.0, rel=1e-3)


def test_offset_window_ends_on_last_rising_edge(tmp_path, capsys):
    # a steady drift moves the average by half a period if the window sits on falling edges
    drift = 0.04e6
    write_table(tmp_path / "offset_g400.txt", field_table([(0.0, 8e-6)], lambda time, field: drift * time))
    write_table(tmp_path / "offset_g100.txt", offset_table(0.0, 0.1))
    code, figures, _ = run("offset", tmp_path, capsys)
    assert code == 0
    centre = 5.875e-6 + EDGE / 2
    assert figures["g400_uv"] == pytest.approx(drift * centre / 400 * 1e6, abs=0.05)


def test_offset_truncated_record_fails(tmp_path, capsys):
    write_table(tmp_path / "offset_g400.txt", offset_table(6e-3, 0.5))
    write_table(tmp_path / "offset_g100.txt", cut(offset_table(-0.8e-3, 0.3), 3e-6))
    assert_fails("offset", tmp_path, capsys, "offset_g100.txt")


# gain

def gain_table(gain, field, inverted=False):
    def output(time, b):
        return gain * SENSITIVITY * b - 2e-3 + triangle(time, 0.4)

    def sense(time, b):
        sign = 1 - 2 * chop(time) / SUPPLY
        plate = 2e-3 + SENSITIVITY * b * sign
        columns = {"vs": plate * (1 - short(time) / SUPPLY), "short": short(time)}
        if inverted:
            columns["chop"] = SUPPLY - chop(time)
        return columns

    return field_table([(field, 6e-6), (-field, 6e-6)], output, extra=sense)


@pytest.mark.parametrize("inverted", [False, True])
def test_gain_from_demodulated_plate_voltage(tmp_path, capsys, inverted):
    write_table(tmp_path / "gain_g400.txt", gain_table(396.0, 12.5, inverted))
    write_table(tmp_path / "gain_g100.txt", gain_table(101.0, 50.0, inverted))
    code, figures, _ = run("gain", tmp_path, capsys)
    assert code == 0
    sign = -1 if inverted else 1
    assert figures["g400"] == pytest.approx(sign * 396.0, rel=3e-3)
    assert figures["g100"] == pytest.approx(sign * 101.0, rel=3e-3)


# bandwidth

def step_table(tau, size=0.04):
    step = 3e-6 + RAMP / 2

    def output(time, field):
        if tau == 0:
            response = (time > step).astype(float)
        else:
            response = -np.expm1(-np.maximum(time - step, 0.0) / tau)
        return 0.05 + size * response + triangle(time, 0.1)

    return field_table([(0.0, 3e-6), (2.5, 15e-6)], output)


@pytest.mark.parametrize("taus", [(1.5e-6, 0.4e-6), (0.4e-6, 1.5e-6)])
def test_bandwidth_of_known_step(tmp_path, capsys, taus):
    write_table(tmp_path / "bandwidth_g400.txt", step_table(taus[0]))
    write_table(tmp_path / "bandwidth_g100.txt", step_table(taus[1], size=-0.01))
    code, figures, _ = run("bandwidth", tmp_path, capsys)
    assert code == 0
    assert figures["g400_khz"] == pytest.approx(1e-3 / (2 * math.pi * taus[0]), rel=0.02)
    assert figures["g100_khz"] == pytest.approx(1e-3 / (2 * math.pi * taus[1]), rel=0.02)


def test_bandwidth_unresolved_step_fails(tmp_path, capsys):
    write_table(tmp_path / "bandwidth_g400.txt", step_table(1.5e-6))
    write_table(tmp_path / "bandwidth_g100.txt", step_table(0.0))
    assert_fails("bandwidth", tmp_path, capsys, "bandwidth_g100.txt")


def test_bandwidth_without_step_fails(tmp_path, capsys):
    write_table(tmp_path / "bandwidth_g400.txt", step_table(1.5e-6))
    write_table(tmp_path / "bandwidth_g100.txt", field_table([(0.0, 3e-6), (2.5, 15e-6)],
                                                              lambda time, field: 0.05 + triangle(time, 0.1)))
    assert_fails("bandwidth", tmp_path, capsys, "bandwidth_g100.txt")


def test_bandwidth_truncated_step_fails(tmp_path, capsys):
    write_table(tmp_path / "bandwidth_g400.txt", cut(step_table(1.5e-6), 5e-6))
    write_table(tmp_path / "bandwidth_g100.txt", step_table(0.4e-6))
    assert_fails("bandwidth", tmp_path, capsys, "whole chopping periods")


# linearity

def linearity_table(full_scale, bow):
    fields = np.linspace(-full_scale, full_scale, 9)

    def output(time, field):
        return 0.4 * field / full_scale + bow(field / full_scale) + triangle(time, 0.3)

    return field_table([(value, 6e-6) for value in fields], output)


# least-squares residuals on nine points x = -1 .. 1: x**2 peaks at 7/12, x**3 at 0.2625
QUADRATIC_PEAK = 7 / 12
CUBIC_PEAK = 0.2625


def test_linearity_of_known_bow(tmp_path, capsys):
    write_table(tmp_path / "linearity_g400.txt",
                linearity_table(25.0, lambda x: 1.2e-3 / QUADRATIC_PEAK * x**2))
    write_table(tmp_path / "linearity_g100.txt",
                linearity_table(100.0, lambda x: 2.0e-3 / CUBIC_PEAK * x**3))
    code, figures, _ = run("linearity", tmp_path, capsys)
    assert code == 0
    assert figures["g400_pct"] == pytest.approx(0.3, rel=0.01)
    assert figures["g100_pct"] == pytest.approx(0.5, rel=0.01)


def test_linearity_truncated_in_last_segment_fails(tmp_path, capsys):
    write_table(tmp_path / "linearity_g400.txt", linearity_table(25.0, lambda x: 0 * x))
    write_table(tmp_path / "linearity_g100.txt", cut(linearity_table(100.0, lambda x: 0 * x), 51e-6))
    assert_fails("linearity", tmp_path, capsys, "linearity_g100.txt")


def test_linearity_needs_nine_segments(tmp_path, capsys):
    write_table(tmp_path / "linearity_g400.txt", linearity_table(25.0, lambda x: 0 * x))
    write_table(tmp_path / "linearity_g100.txt", cut(linearity_table(100.0, lambda x: 0 * x), 48.1e-6))
    assert_fails("linearity", tmp_path, capsys, "8 constant-field segments, exactly 9 needed")


# startup

RAMP_TIME = 10e-6


def startup_table(tau, size=0.3, seed=7):
    duration = 36e-6
    time = time_grid(duration, [RAMP_TIME], seed)
    supply = SUPPLY * np.clip(time / RAMP_TIME, 0, 1)
    ramp_end = 0.999 * RAMP_TIME
    elapsed = np.maximum(time - ramp_end, 0.0)
    settling = np.where(time < ramp_end, size, size * np.exp(-elapsed / tau))
    output = 0.02 + settling + triangle(time, 0.2)
    return {"time": time, "vdd": supply, "vd": output, "chop": chop(time)}


def expected_settle(tau, size=0.3, band=4e-3):
    """Time after the ramp end at which the one-period average of size * exp(-t/tau) enters the band."""
    gain = tau / PERIOD * math.expm1(PERIOD / tau)
    return tau * math.log(size * gain / band)


@pytest.mark.parametrize("taus", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_startup_picks_later_settling(tmp_path, capsys, taus):
    write_table(tmp_path / "startup_zero.txt", startup_table(taus[0]))
    write_table(tmp_path / "startup_high.txt", startup_table(taus[1], size=-0.3, seed=8))
    code, figures, _ = run("startup", tmp_path, capsys)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(expected_settle(2e-6) * 1e6, abs=0.01)


def test_startup_band_option(tmp_path, capsys):
    write_table(tmp_path / "startup_zero.txt", startup_table(1e-6))
    write_table(tmp_path / "startup_high.txt", startup_table(1e-6, size=0.0))
    code, figures, _ = run("startup", tmp_path, capsys, "--band", "8")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(expected_settle(1e-6, band=8e-3) * 1e6, abs=0.01)


def test_startup_settled_at_ramp_end_is_zero(tmp_path, capsys):
    write_table(tmp_path / "startup_zero.txt", startup_table(1e-6, size=0.0))
    write_table(tmp_path / "startup_high.txt", startup_table(1e-6, size=0.0, seed=8))
    code, figures, _ = run("startup", tmp_path, capsys)
    assert code == 0
    assert figures["settle_us"] == 0.0


def test_startup_unsettled_record_fails(tmp_path, capsys):
    write_table(tmp_path / "startup_zero.txt", startup_table(1e-6))
    write_table(tmp_path / "startup_high.txt", startup_table(20e-6))
    assert_fails("startup", tmp_path, capsys, "end of the record")


# broken inputs

def test_missing_file_fails_from_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure", "function", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "function.txt: file not found" in result.stderr


def test_signoff_dir_is_the_default(tmp_path, monkeypatch):
    write_table(tmp_path / "function.txt", function_table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure", "function"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert parse(result.stdout)["field_mt"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("case, reason", [
    ("measure_garbled_field.txt", "is not a number"),
    ("measure_header_only.txt", "0 data rows"),
    ("measure_missing_column.txt", "missing column vc"),
    ("measure_short_row.txt", "has 4 fields"),
    ("measure_time_reversed.txt", "time does not increase"),
    ("measure_nan_value.txt", "not finite"),
])
def test_broken_table_fails(tmp_path, capsys, case, reason):
    shutil.copy(CASES / case, tmp_path / "function.txt")
    error = assert_fails("function", tmp_path, capsys, reason)
    assert "function.txt" in error
