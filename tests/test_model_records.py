import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_records as records  # noqa: E402

TAU = 1000.0
STEP = 0.3
START = 5000.0


def write_wave(path, time, field, range_pin, vd, end=True):
    lines = ["# loop_tau_us g400 1.0 g100 0.25"]
    lines += [f"{t:.2f} {f:.4f} {int(r)} {int(r)} 0 {v:.7f}" for t, f, r, v in zip(time, field, range_pin, vd)]
    if end:
        lines.append("# end")
    path.write_text("\n".join(lines) + "\n")


def step_wave(rising=True):
    time = np.arange(0.0, 30000.0, 1.0)
    after = time >= START
    level = np.where(after, STEP * (1 - np.exp(-(time - START) / TAU)), 0.0)
    if not rising:
        level = STEP - level
    field = np.where(after, 20.0, 0.0) if rising else np.where(after, 0.0, 20.0)
    return {"time": time, "field": field, "range": np.zeros_like(time),
            "range_s": np.zeros_like(time), "chop": np.zeros_like(time), "vd": level}


def expected_settle(band):
    # trailing one-period average of a decaying exponential
    window = TAU / records.CHOP_NS * (math.exp(records.CHOP_NS / TAU) - 1)
    return TAU * math.log(STEP * window / band)


# settling

@pytest.mark.parametrize("rising", [True, False])
def test_settle_time_of_a_known_step(rising):
    wave = step_wave(rising)
    final = wave["vd"][-1]
    found = records.settle_time(wave, START, wave["time"][-1], final)
    assert found == pytest.approx(expected_settle(records.BAND), rel=0.01)


def test_settle_time_fails_when_never_settled():
    wave = step_wave()
    with pytest.raises(records.RecordError):
        records.settle_time(wave, START, 8000.0, STEP)


def test_step_figures_rise_time_and_labels():
    wave = step_wave()
    figures, responses = records.step_figures(wave, lambda before, after: "up")
    assert figures["up_rise_10_90_us"] * 1000 == pytest.approx(TAU * math.log(9), rel=0.02)
    assert figures["up_settle_us"] * 1000 == pytest.approx(expected_settle(records.BAND), rel=0.01)
    assert figures["up_overshoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert len(responses) == 1


# transfer curve

def transfer_data(cubic=0.0, clip=None):
    rows = []
    for gain in (400, 100):
        scale = records.FULL_SCALE_MT[gain]
        for field in np.linspace(-2 * scale, 2 * scale, 101):
            x = field / scale
            vd = gain * records.SENSITIVITY * field + cubic * (x ** 3 - 0.6 * x)
            if clip is not None:
                vd = float(np.clip(vd, -clip, clip))
            rows.append((gain, field, vd))
    return np.array(rows)


def test_transfer_of_a_straight_line():
    figures, rows = records.transfer_figures(transfer_data())
    assert figures["g400_gain"] == pytest.approx(400.0)
    assert figures["g100_gain"] == pytest.approx(100.0)
    assert figures["g400_nonlinearity_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    assert figures["g400_linear_high_mt"] == pytest.approx(50.0)
    assert figures["g400_linear_low_mt"] == pytest.approx(-50.0)
    assert len(rows) == 202


def test_transfer_nonlinearity_of_a_cubic():
    # x^3 - 0.6 x over -1..1 is odd, so the fitted line takes its linear part;
    # the largest residual of the sampled curve is found by brute force here
    cubic = 0.004
    figures, _ = records.transfer_figures(transfer_data(cubic=cubic))
    x = np.linspace(-1, 1, 51)
    curve = cubic * (x ** 3 - 0.6 * x)
    slope, intercept = np.polyfit(x, curve, 1)
    worst = np.abs(curve - slope * x - intercept).max()
    assert figures["g100_nonlinearity_pct_fs"] == pytest.approx(worst / records.FULL_SCALE * 100, rel=1e-6)
    assert figures["g100_nonlinearity_pct_fs"] > 0.1


def test_transfer_clipping_sets_the_linear_range():
    figures, _ = records.transfer_figures(transfer_data(clip=0.6))
    # gain 400 reaches 0.6 V at 37.5 mT, so the point at 38 mT is 8 mV short of the line
    assert figures["g400_linear_high_mt"] == pytest.approx(37.0)
    assert figures["g400_linear_low_mt"] == pytest.approx(-37.0)
    assert figures["g100_linear_high_mt"] == pytest.approx(148.0)
    assert figures["g400_points_off_line"] == 2 * 13
    assert figures["g400_out_at_plus_2fs_v"] == pytest.approx(0.6)


def test_transfer_needs_101_fields_to_twice_full_scale():
    data = transfer_data()
    with pytest.raises(records.RecordError):
        records.transfer_figures(data[1:])
    narrow = data.copy()
    narrow[:, 1] *= 0.5
    with pytest.raises(records.RecordError):
        records.transfer_figures(narrow)


def test_gain_from_the_plate_sensitivity(tmp_path):
    data = transfer_data()
    data[:, 2] *= 1.025
    figures, _ = records.transfer_figures(data, sensitivity=records.SENSITIVITY * 1.025)
    assert figures["g400_gain"] == pytest.approx(400.0)
    assert figures["g400_slope_mv_per_mt"] == pytest.approx(16.4)


def test_plate_sensitivity_from_the_parameter_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# generated\nplate_s_v_per_at = 100\nplate_current_a = 0.0004\n")
    assert records.plate_sensitivity(path) == pytest.approx(40e-6)
    path.write_text("plate_s_v_per_at = 100\n")
    with pytest.raises(records.RecordError, match="plate_current_a"):
        records.plate_sensitivity(path)
    path.write_text("plate_s_v_per_at = 100\nplate_current_a = x\n")
    with pytest.raises(records.RecordError):
        records.plate_sensitivity(path)


def test_ripple_of_a_known_triangle():
    time = np.arange(0.0, 5000.0, 0.25)
    chop = (np.mod(time, records.CHOP_NS) >= records.CHOP_NS / 2).astype(float)
    phase = np.mod(time, records.CHOP_NS / 2) / (records.CHOP_NS / 2)
    vd = 0.1 + 0.02 * np.where(chop > 0.5, 1 - 2 * phase, 2 * phase - 1)
    wave = {"time": time, "vd": vd, "chop": chop}
    peak, period_time, period_vd, period_chop = records.ripple(wave, 0.0, 4999.75)
    assert peak == pytest.approx(0.04, rel=1e-3)
    assert period_time[-1] - period_time[0] == pytest.approx(records.SPIN_NS - 0.25)
    assert period_chop[0] == 0 and np.mod(period_time[0], records.CHOP_NS) == 0
    assert period_vd.mean() == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(records.RecordError):
        records.ripple(wave, 4000.0, 4999.75)


# range switching

def range_wave(first_range):
    time = np.arange(0.0, 40000.0, 1.0)
    edges = (3000.0, 20000.0)
    pin = np.where((time >= edges[0]) & (time < edges[1]), 1 - first_range, first_range)
    target = {0: 0.16, 1: 0.04}
    vd = np.full_like(time, target[first_range])
    for index, edge in enumerate(edges):
        old = target[first_range if index == 0 else 1 - first_range]
        new = target[1 - first_range if index == 0 else first_range]
        after = time >= edge + 200.0
        vd = np.where(after, new + (old - new) * np.exp(-(time - edge - 200.0) / TAU), vd)
    vd = vd + np.where((time >= edges[0] + 200.0) & (time < edges[0] + 205.0), 0.2, 0.0)
    wave = {"time": time, "field": np.full_like(time, 10.0), "range": pin.astype(float),
            "chop": np.zeros_like(time), "vd": vd}
    wave["range_s"] = np.interp(time - 200.0, time, wave["range"])
    return wave


@pytest.mark.parametrize("first_range", [0, 1])
def test_range_figures_in_both_orders(first_range):
    figures = records.range_figures(range_wave(first_range))
    first = "to_g100" if first_range == 0 else "to_g400"
    second = "to_g400" if first_range == 0 else "to_g100"
    assert figures[f"{first}_taken_ns"] == pytest.approx(200.0, abs=1.0)
    assert figures[f"{first}_raw_glitch_mv"] > 40.0
    assert figures[f"{second}_raw_glitch_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures[f"{second}_settle_us"] * 1000 == pytest.approx(
        200.0 + TAU * math.log(0.12 * TAU / records.CHOP_NS * (math.exp(records.CHOP_NS / TAU) - 1) / records.BAND),
        rel=0.01)


def test_range_figures_need_both_directions():
    wave = range_wave(0)
    keep = wave["time"] < 15000.0
    with pytest.raises(records.RecordError):
        records.range_figures({name: values[keep] for name, values in wave.items()})


# reading

def test_truncated_record_fails(tmp_path):
    wave = step_wave()
    path = tmp_path / "steps.txt"
    write_wave(path, wave["time"][:100], wave["field"][:100], wave["range"][:100], wave["vd"][:100], end=False)
    with pytest.raises(records.RecordError, match="# end"):
        records.read_wave(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "steps.txt"
    wave = step_wave()
    write_wave(path, wave["time"][:100], wave["field"][:100], wave["range"][:100], wave["vd"][:100])
    text = path.read_text().replace("0.0000000", "nan", 1)
    path.write_text(text)
    with pytest.raises(records.RecordError):
        records.read_wave(path)
    path.write_text(path.read_text().replace("nan", "x.y", 1))
    with pytest.raises(records.RecordError):
        records.read_wave(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_wave(tmp_path / "none.txt")


def test_round_trip(tmp_path):
    wave = step_wave()
    path = tmp_path / "steps.txt"
    write_wave(path, wave["time"], wave["field"], wave["range"], wave["vd"])
    read = records.read_wave(path)
    assert read["vd"][-1] == pytest.approx(wave["vd"][-1], abs=1e-7)
    assert read["time"].size == wave["time"].size
