import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "hall_plate_check.spice"

SENSITIVITY = 100.0
FIELD = 10e-3
BIAS = 0.4e-3
HALL_SIGN = {0: +1, 1: -1, 2: +1, 3: -1}

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
NOISE_FREQUENCY = 4e6
TERMINAL_CAPACITANCE = 0.3e-12

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hall_plate")
    run = subprocess.run(
        ["ngspice", "-b", str(DECK)],
        cwd=folder,
        capture_output=True,
        text=True,
    )
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    assert run.returncode == 0, f"ngspice exited with {run.returncode}:\n{log}"

    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(v(?:sense|noise)_\w+)\s*=\s*(\S+)", line)
        if match:
            name, text = match.groups()
            assert re.fullmatch(NUMBER, text), f"unparsable value for {name}: {text!r}"
            values[name] = float(text)
    return values


def value(results, name):
    assert name in results, f"{name} missing from the ngspice output"
    return results[name]


@pytest.mark.parametrize("phase", range(4))
def test_hall_voltage(results, phase):
    hall = value(results, f"vsense_h{phase}_b10") - value(results, f"vsense_h{phase}_b0")
    expected = HALL_SIGN[phase] * SENSITIVITY * FIELD * BIAS
    assert hall == pytest.approx(expected, rel=0.01), f"phase {phase}"


def test_offset(results):
    offsets = [value(results, f"vsense_h{phase}_b0") for phase in range(4)]
    for phase, offset in enumerate(offsets):
        assert 1.5e-3 <= abs(offset) <= 2.5e-3, f"phase {phase} offset {offset:.4e} V"
    signs = {math.copysign(1.0, offset) for offset in offsets}
    assert len(signs) == 1, f"offset changes sign between phases: {offsets}"


def parallel(first, second):
    return first * second / (first + second)


def thermal_density(resistance):
    # each sense terminal is its two arms in parallel, shunted by the terminal capacitance
    omega = 2 * math.pi * NOISE_FREQUENCY
    real_part = resistance / (1 + (omega * resistance * TERMINAL_CAPACITANCE) ** 2)
    return 4 * BOLTZMANN * TEMPERATURE * real_part


def test_noise(results):
    # phase 0 with pa and pc held, so pb sees pa-pb and pb-pc, pd sees pc-pd and pd-pa
    sense_b = parallel(2.02e3, 2e3)
    sense_d = parallel(2e3, 2e3)
    expected = math.sqrt(thermal_density(sense_b) + thermal_density(sense_d))
    assert value(results, "vnoise_h0_4meg") == pytest.approx(expected, rel=0.05)
