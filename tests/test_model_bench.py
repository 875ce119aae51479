import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import model_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def test_settled_extrapolates_a_geometric_approach():
    values = [5.0 - 2.0 * 0.6 ** k for k in range(3)]
    assert model_bench.settled(values, "test") == pytest.approx(5.0, rel=1e-12)


def test_settled_extrapolates_a_falling_approach():
    values = [-1.0 + 0.8 * 0.3 ** k for k in range(3)]
    assert model_bench.settled(values, "test") == pytest.approx(-1.0, rel=1e-12)


def test_settled_takes_the_last_value_once_settled():
    assert model_bench.settled([2.0, 2.0001, 2.00009], "test") == 2.00009


@pytest.mark.parametrize("values", [[1.0, 1.2, 1.0], [1.0, 1.1, 1.3], [1.0, 1.1, 1.195]])
def test_settled_refuses_what_does_not_settle(values):
    with pytest.raises(model_bench.BenchError):
        model_bench.settled(values, "test")


def test_plate_values_of_the_bench_model():
    plate = model_bench.plate_values(ROOT / "bench" / "hall_plate.spice")
    assert plate["plate_r_ab_ohm"] == 2020.0
    assert plate["plate_r_bc_ohm"] == 2000.0
    assert plate["plate_s_v_per_at"] == 100.0


def test_cancelling_field_of_the_bench_model():
    plate = model_bench.plate_values(ROOT / "bench" / "hall_plate.spice")
    assert model_bench.cancelling_field_mt(plate) == pytest.approx(49.875, rel=1e-4)


def test_cancelling_field_changes_sign_with_the_arm():
    plate = {"plate_r_ab_ohm": 2000.0, "plate_r_bc_ohm": 2020.0, "plate_r_cd_ohm": 2000.0,
             "plate_r_da_ohm": 2000.0, "plate_s_v_per_at": 100.0}
    assert model_bench.cancelling_field_mt(plate) == pytest.approx(-49.875, rel=1e-4)


def test_plate_values_refuse_a_plate_without_arms(tmp_path):
    path = tmp_path / "plate.spice"
    path.write_text(".subckt hall_plate pa pb pc pd bfield params: s=100\n.ends\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.plate_values(path)


@pytest.mark.parametrize("text, value", [("2.02k", 2020.0), ("1meg", 1e6), ("10u", 1e-5), ("0.3p", 3e-13), ("100", 100.0)])
def test_spice_number(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_garble():
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("k2")


def test_raw_op_reads_voltages_only(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 3\nNo. Points: 1\n"
                    "Variables:\n\t0\tv(a)\tvoltage\n\t1\tb.c\tvoltage\n\t2\ti(v1)\tcurrent\n"
                    "Values:\n 0\t1.5\n\t-0.25\n\t2e-3\n")
    assert model_bench.read_raw_op(path) == {"v(a)": 1.5, "b.c": -0.25}


def test_raw_op_refuses_a_truncated_file(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("Title: t\nNo. Variables: 3\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tb\tvoltage\n\t2\tc\tvoltage\n"
                    "Values:\n 0\t1.5\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_raw_op(path)
