import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import noise_table  # noqa: E402
import sample_compare  # noqa: E402
import speed_check  # noqa: E402
import variant  # noqa: E402


def detail(path, order):
    lines = {"gain_at_4mhz": "gain_at_4mhz = 2.000000e+01",
             "total": "onoise_spectrum = 5.000000e-07",
             "big": "onoise_m.x1.xm1a.msky130_fd_pr__pfet_01v8_lvt = 4.000000e-07",
             "small": "onoise_r.x1.xrs.rbody = 1.000000e-07",
             "part": "onoise_r.x1.xrs.rbody_thermal = 1.000000e-07"}
    path.write_text("\n".join(lines[key] for key in order) + "\n")
    return path


@pytest.mark.parametrize("order", [("gain_at_4mhz", "total", "big", "small", "part"),
                                   ("part", "small", "big", "total", "gain_at_4mhz")])
def test_noise_table_refers_to_the_input_largest_first(tmp_path, order):
    text = noise_table.table(detail(tmp_path / "detail.txt", order), 5)
    lines = text.splitlines()
    assert "total 25.00 nV/rtHz" in lines[0]
    assert "xm1a" in lines[1] and lines[1].rstrip().endswith("20.00 nV/rtHz")
    assert "xrs.rbody" in lines[2] and lines[2].rstrip().endswith("5.00 nV/rtHz")
    assert len(lines) == 3


def test_noise_table_refuses_a_file_without_the_gain(tmp_path):
    path = detail(tmp_path / "detail.txt", ("total", "big"))
    with pytest.raises(SystemExit, match="not a noise detail file"):
        noise_table.table(path, 5)


def test_variant_reads_only_its_bench_and_corner():
    text = ("gain tt: g400=397.68, g100=100.55\n"
            "offset tt: g400_uv=3.3287, g100_uv=-3.1939, ripple_mvpp=66.014\n"
            "offset ss_hot: g400_uv=9.5\n"
            "row offset_g400, met on the schematic\n")
    assert variant.figures(text, "offset", "tt") == {"g400_uv": 3.3287, "g100_uv": -3.1939, "ripple_mvpp": 66.014}
    assert variant.figures(text, "offset", "ff_cold") == {}


def test_speed_check_counts_the_runs_of_a_whole_signoff_run():
    data, rows = speed_check.specs(speed_check.ROOT / "signoff/hall_fe.toml")
    runs = speed_check.runs_per_bench(data, rows)
    assert runs["offset"] == 40
    assert runs["function"] == 5
    assert runs["supply"] == 1
    assert runs["linearity"] == 4


def test_speed_check_window_of_one_and_two_sided_rows():
    assert speed_check.window({"min": -40.0, "max": 40.0}) == 80.0
    assert speed_check.window({"min": 60.0}) == 60.0
    assert speed_check.window({"max": 0.5}) == 0.5


def test_speed_check_reads_the_summary_line_at_tt_only(tmp_path):
    path = tmp_path / "gain.out"
    path.write_text("gain ss_hot: g400=368.1\n"
                    "gain tt: g400=396.94, g100=100.42\n"
                    "row gain_g400, met on the schematic: 396.941 V/V (at least 392, at most 408) at tt\n")
    assert speed_check.figures(path, "gain") == {"g400": 396.94, "g100": 100.42}
    assert speed_check.figures(path, "offset") == {}


def write_samples(folder, prefix, values):
    for sample, (g400, ripple) in enumerate(values, start=1):
        run = folder / f"{prefix}_sample_{sample}"
        run.mkdir()
        (run / "post.log").write_text(f"g400_uv = {g400}\nripple_mvpp = {ripple}\n")
    return str(folder / prefix)


def test_sample_compare_takes_differences_sample_by_sample(tmp_path, capsys):
    first = write_samples(tmp_path, "ss_cold_settle_1.0", [(-11.5, 18.5), (10.5, 122.6)])
    second = write_samples(tmp_path, "ss_cold_settle_2.0", [(-11.1, 18.4), (10.4, 122.7)])
    verdict = sample_compare.main([first, second, "--samples", "2", "--figure", "g400_uv:1", "--figure", "ripple_mvpp"])
    lines = capsys.readouterr().out.splitlines()
    assert verdict == 0
    assert "   1    -11.5000    -11.1000    +0.4000" in lines
    assert "g400_uv: largest difference +0.4000 (under 1)" in lines
    assert any(line.startswith("ripple_mvpp: largest difference") and "under" not in line for line in lines)


def test_sample_compare_fails_a_missing_sample_or_a_large_difference(tmp_path, capsys):
    first = write_samples(tmp_path, "a", [(1.0, 1.0), (2.0, 1.0)])
    second = write_samples(tmp_path, "b", [(2.5, 1.0)])
    assert sample_compare.main([first, second, "--samples", "1", "--figure", "g400_uv:1"]) == 1
    assert "NOT under 1" in capsys.readouterr().out
    assert sample_compare.main([first, second, "--samples", "2", "--figure", "g400_uv"]) == 1
    assert "   2  missing" in capsys.readouterr().out
