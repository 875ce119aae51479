import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import budget_cases  # noqa: E402
import offset_budget  # noqa: E402


@pytest.fixture(scope="module")
def kit():
    return offset_budget.Kit(offset_budget.kit_folder())


def mos_case(model, width, length, copies=2):
    part = budget_cases.Element("cell", "M1", f"sky130_fd_pr/{model}.sym", model, "mos", width, length, 1.0, 1, 0)
    return budget_cases.Case("pair", "a pair", copies, part)


# sigma from the kit

def test_pair_sigma_of_known_devices(kit):
    assert offset_budget.spread(kit, mos_case("nfet_01v8", 20, 2)).group_sigma == pytest.approx(0.75, abs=0.005)
    assert offset_budget.spread(kit, mos_case("pfet_01v8_lvt", 10, 1)).group_sigma == pytest.approx(4.87, abs=0.005)


def test_group_sigma_grows_with_the_root_of_its_elements(kit):
    pair = offset_budget.spread(kit, mos_case("nfet_01v8", 4, 0.15, copies=2))
    quad = offset_budget.spread(kit, mos_case("nfet_01v8", 4, 0.15, copies=4))
    assert quad.group_sigma == pytest.approx(pair.group_sigma * math.sqrt(2))
    assert pair.element_sigma == pytest.approx(pair.group_sigma / math.sqrt(2))


def test_unit_resistor_from_body_and_head(kit):
    nominal, changes = kit.resistance("res_high_po", 2.85, 7.5)
    assert nominal == pytest.approx(1000, rel=0.01)
    assert math.hypot(*changes) / nominal == pytest.approx(0.0058, rel=0.02)


def test_series_units_share_the_sigma(kit):
    part = budget_cases.Element("rstring", "Rfp[98:0]", "sky130_fd_pr/res_high_po.sym", "res_high_po", "res",
                                2.85, 7.5, 1.0, 99, 0)
    one = budget_cases.Element("rstring", "Rgp0", "sky130_fd_pr/res_high_po.sym", "res_high_po", "res",
                               2.85, 7.5, 1.0, 1, 0)
    string = offset_budget.spread(kit, budget_cases.Case("rf", "RF", 2, part))
    unit = offset_budget.spread(kit, budget_cases.Case("rg", "RG", 2, one))
    assert string.element_sigma == pytest.approx(unit.element_sigma / math.sqrt(99))
    assert string.shift == pytest.approx(unit.shift) and 0.8 < string.shift < 1.0


def test_mim_sigma_and_shift(kit):
    part = budget_cases.Element("out_stage", "Cca", "sky130_fd_pr/cap_mim_m3_1.sym", "cap_mim_m3_1", "cap",
                                17, 17, 1.0, 1, 0)
    found = offset_budget.spread(kit, budget_cases.Case("cc", "Miller", 2, part))
    assert found.element_sigma == pytest.approx(0.47 / 17.15, rel=0.01)
    assert found.shift == pytest.approx(17 / 17.15, rel=0.01)


def test_unknown_device_is_refused(kit):
    with pytest.raises(offset_budget.KitError):
        kit.vth_sigma("nfet_99v9", 1, 1)


# arithmetic and records

def spread(shift=2.0, sigma=1.0):
    return offset_budget.Spread("mV", shift, sigma / math.sqrt(2), sigma)


def test_root_sum_and_missing_terms():
    assert offset_budget.root_sum([3.0, 4.0]) == (5.0, 0)
    assert offset_budget.root_sum([3.0, None, 4.0]) == (5.0, 1)
    assert offset_budget.root_sum([None]) == (0.0, 1)


def test_sensitivity_and_contribution():
    line = offset_budget.Line("a", "A", "cell M1", spread(2.0, 1.5), {"g400_uv": 7.0, "g100_uv": -1.0})
    base = {"g400_uv": 3.0, "g100_uv": 3.0}
    assert line.sensitivity(base, "g400_uv") == pytest.approx(2.0)
    assert line.contribution(base, "g400_uv") == pytest.approx(9.0)
    assert line.contribution(base, "g100_uv") == pytest.approx(9.0)


def budget(lines, base, base_error="", measured=None):
    measured = measured if measured is not None else {"g400_uv": (1.0, 30.0, "test"), "g100_uv": (1.0, 30.0, "test")}
    return offset_budget.record(lines, base, base_error, measured, {"head": "abc", "describe": "abc"})


BASE = {"g400_uv": 3.0, "g100_uv": 3.0}


def test_complete_budget_is_not_a_failure():
    text, failed = budget([offset_budget.Line("a", "A", "cell M1", spread(), {"g400_uv": 5.0, "g100_uv": 5.0})], BASE)
    assert failed == 0
    assert "FAILED" not in text and "root-sum g400_uv: 3.0 uV" in text


def test_failed_run_is_recorded_as_failed_not_zero():
    good = offset_budget.Line("a", "A", "cell M1", spread(), {"g400_uv": 5.0, "g100_uv": 5.0})
    broken = offset_budget.Line("b", "B", "cell M2", spread(), {}, "offset at tt failed")
    text, failed = budget([good, broken], BASE)
    assert failed == 1
    assert "B" in text and "FAILED (offset at tt failed)" in text
    assert "INCOMPLETE (1 failed" in text


def test_missing_figure_is_a_failure():
    line = offset_budget.Line("a", "A", "cell M1", spread(), {"g400_uv": 5.0})
    text, failed = budget([line], BASE)
    assert failed == 1 and "FAILED (figures missing" in text


def test_failed_base_fails_every_group():
    line = offset_budget.Line("a", "A", "cell M1", spread(), {"g400_uv": 5.0, "g100_uv": 5.0})
    text, failed = budget([line], {}, base_error="make all failed")
    assert failed == 1
    assert "base run: FAILED" in text and "root-sum g400_uv: FAILED" in text


def test_missing_measured_spread_is_a_failure():
    line = offset_budget.Line("a", "A", "cell M1", spread(), {"g400_uv": 5.0, "g100_uv": 5.0})
    measured, reason = offset_budget.read_measured(None, "exit 2")
    text, _ = offset_budget.record([line], BASE, "", measured, {"head": "abc", "describe": "abc"}, reason)
    assert measured is None and "measured: FAILED (the mismatch run failed, exit 2)" in text
    measured, reason = offset_budget.read_measured(MISMATCH_RUN.replace("row offset_g100,", "row other,"), "exit 1")
    assert measured is None and "unread" in reason


MISMATCH_RUN = """offset tt mismatch: g400_uv=-22.577..33.715(sigma 20.3), g100_uv=-27.916..32.837(sigma 21.7)
row offset_g400, missed on the schematic: 67.68195 uV (at least -40, at most 40) at tt, 3sigma of 10 samples; 2 values from -54.145 to 67.682, 2 outside
row offset_g100, met on the schematic: 30.0 uV (at least -40, at most 40) at tt, 3sigma of 10 samples; 2 values from -30.0 to 30.0
row offset_g400_stretch, missed on the schematic: 67.68195 uV (at least -20, at most 20) at tt, 3sigma of 10 samples; 2 values from -1 to 1
"""


def test_measured_spread_from_the_rows():
    mean, spread3, extent = offset_budget.measured_spread(MISMATCH_RUN, "g400_uv")
    assert mean == pytest.approx(6.7685) and spread3 == pytest.approx(60.9135)
    assert extent == (-22.577, 33.715)
    assert offset_budget.measured_spread(MISMATCH_RUN, "g100_uv")[:2] == (0.0, 30.0)


def test_measured_spread_needs_its_row_and_every_sample():
    with pytest.raises(ValueError, match="no row"):
        offset_budget.measured_spread(MISMATCH_RUN.replace("row offset_g100,", "row other,"), "g100_uv")
    with pytest.raises(ValueError, match="no row"):
        offset_budget.measured_spread(MISMATCH_RUN.replace("row offset_g400, missed", "row offset_g400, failed"), "g400_uv")
    with pytest.raises(ValueError, match="9 samples"):
        offset_budget.measured_spread(MISMATCH_RUN.replace("3sigma of 10", "3sigma of 9"), "g400_uv")


# patches drawn from a schematic

SHEET = """v {xschem version=3.4.5 file_version=1.2}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Ma W=20 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=Ra[2:0] W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
T {a note} 830 -20 0 0 0.2 0.2 {}
""".splitlines()


def sheet_case(tmp_path, name, lines=SHEET):
    (tmp_path / "xschem").mkdir(exist_ok=True)
    (tmp_path / "xschem" / "cell.sch").write_text("\n".join(lines) + "\n")
    return budget_cases.Case("case", "group", 2, budget_cases.element("cell", name, tmp_path))


def test_gate_shift_relabels_the_gate_and_adds_a_source_far_away(tmp_path):
    case = sheet_case(tmp_path, "Ma")
    lines = budget_cases.shifted_lines(case, SHEET)
    assert "lab=budget_gate" in lines[4] and "lab=g}" in SHEET[4]
    assert lines[3] == SHEET[3] and lines[5] == SHEET[5]
    source, plus, minus = lines[-3:]
    assert "devices/vsource.sym" in source and "value=2m" in source
    assert plus.endswith("lab=budget_gate}") and minus.endswith("lab=g}")
    x = float(source.split()[2])
    assert x >= 830 + 1000


def test_resistor_shift_lengthens_every_unit_of_the_instance(tmp_path):
    case = sheet_case(tmp_path, "Ra[2:0]")
    assert case.element.units == 3
    lines = budget_cases.shifted_lines(case, SHEET)
    assert "L=7.575 " in lines[7] and "W=2.85 " in lines[7]
    assert len(lines) == len(SHEET)


def test_gate_without_a_label_is_refused(tmp_path):
    unlabelled = [line for line in SHEET if "name=l2 " not in line]
    case = sheet_case(tmp_path, "Ma", unlabelled)
    with pytest.raises(budget_cases.CaseError, match="0 labels on the gate"):
        budget_cases.shifted_lines(case, unlabelled)


def test_patch_says_what_it_is(tmp_path):
    case = sheet_case(tmp_path, "Ma")
    text = budget_cases.patch_text(case, tmp_path)
    assert text.startswith("Sensitivity case of the offset budget (group), not a product change")
    assert "Generated by tools/budget_cases.py" in text
    assert "--- a/xschem/cell.sch" in text and "+++ b/xschem/cell.sch" in text


def test_every_group_names_an_instance_of_the_schematics():
    keys = [case.key for case in budget_cases.cases()]
    assert len(keys) == len(set(keys)) == len(budget_cases.GROUPS)
