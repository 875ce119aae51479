import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).parent.parent / "bench" / "stability.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# synthetic loop gains in ngspice's and numpy's notation, with f the frequency in Hz
TWO_POLE = ("1e4 / ((1 + j(f / 3)) * (1 + j(f / 3e3)))",
            lambda f: 1e4 / ((1 + 1j * f / 3) * (1 + 1j * f / 3e3)))
THREE_CROSSINGS = ("5e2 / (1 + j(f)) * (1 + j(f / 1.5e3) - (f / 3e3)^2) / (1 + j(f / 1.5e4) - (f / 3e3)^2) / (1 + j(f / 3e7))",
                   lambda f: 5e2 / (1 + 1j * f) * (1 + 1j * f / 1.5e3 - (f / 3e3) ** 2) / (1 + 1j * f / 1.5e4 - (f / 3e3) ** 2)
                   / (1 + 1j * f / 3e7))
CONDITIONAL = "1e10 * (1 + j(f / 1e3))^2 / ((1 + j(f / 10))^3 * (1 + j(f / 1e7)))"
RIGHT_HALF_PLANE = "1e4 / ((1 - j(f / 3)) * (1 + j(f / 3e3)))"
BELOW_ONE = "0.5 / (1 + j(f / 10))"
FLAT = "1e3 / (1 + j(f / 1e12))"
POSITIVE = "-1e4 / ((1 + j(f / 3)) * (1 + j(f / 3e3)))"


def margin_block():
    text = BENCH.read_text()
    return text[text.index("foreach name g400 g100 cm"):text.index(".endc")]


def run_deck(tmp_path, loops, operating_mv=(0.0, 0.0, 0.0)):
    names = ("g400", "g100", "cm")
    lines = ["stability margins on synthetic loops", "rdummy a 0 1", "vdummy a 0 dc 0 ac 1", ".control", "op"]
    lines += [f"let op_vd_{name}_mv = {value}" for name, value in zip(names, operating_mv)]
    lines += ["ac dec 100 1 10g", "let f = frequency"]
    lines += [f"let loop_{name} = {loop}" for name, loop in zip(names, loops)]
    deck = tmp_path / "margins.spice"
    deck.write_text("\n".join(lines) + "\n" + margin_block() + ".endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "rror" not in log, log
    figures, reasons = {}, {}
    for line in log.splitlines():
        match = re.match(rf"\s*(pm_\w+_deg|least_phase_\w+_deg)\s*=\s*({NUMBER})\s*$", line)
        if match:
            figures[match[1]] = float(match[2])
        match = re.match(r"stability: (pm_\w+_deg) is 0 because (.*)", line)
        if match:
            reasons[match[1]] = match[2]
    return figures, reasons


def expected_margin(loop):
    f = np.logspace(0, 10, 100001)
    gain = loop(f)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    edges = np.nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1))[0]
    return min(180 + phase[i] for i in edges), len(edges)


def test_two_pole_and_three_crossings(tmp_path):
    figures, reasons = run_deck(tmp_path, (TWO_POLE[0], THREE_CROSSINGS[0], TWO_POLE[0]))
    assert not reasons
    margin, _ = expected_margin(TWO_POLE[1])
    assert figures["pm_g400_deg"] == pytest.approx(margin, abs=0.2)
    margin, crossings = expected_margin(THREE_CROSSINGS[1])
    assert crossings == 3
    assert figures["pm_g100_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["least_phase_cm_deg"] < -90


def test_undefined_margins_are_zero_with_a_reason(tmp_path):
    figures, reasons = run_deck(tmp_path, (CONDITIONAL, RIGHT_HALF_PLANE, BELOW_ONE))
    assert figures["pm_g400_deg"] == 0 and "conditionally stable" in reasons["pm_g400_deg"]
    assert figures["least_phase_g400_deg"] < -180
    assert figures["pm_g100_deg"] == 0 and "right-half-plane" in reasons["pm_g100_deg"]
    assert figures["pm_cm_deg"] == 0 and "not above one" in reasons["pm_cm_deg"]


def test_gate_flat_gain_and_positive_feedback(tmp_path):
    figures, reasons = run_deck(tmp_path, (TWO_POLE[0], FLAT, POSITIVE), operating_mv=(-41.0, 0.0, 0.0))
    assert figures["pm_g400_deg"] == 0 and "40 mV or more" in reasons["pm_g400_deg"]
    assert figures["pm_g100_deg"] == 0 and "never falls to one" in reasons["pm_g100_deg"]
    assert figures["pm_cm_deg"] == 0 and "positive feedback" in reasons["pm_cm_deg"]
