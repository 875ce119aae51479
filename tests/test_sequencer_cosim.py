import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sequencer_cosim_check.spice"
VDD = 1.8
HALF = VDD / 2
PERIOD = 15.625e-9
OUTPUTS = [
    "bias0", "bias1", "bias2", "bias3",
    "sense0", "sense1", "sense2", "sense3",
    "fb400_0", "fb400_1", "fb100_0", "fb100_1",
    "shorted", "chop", "range_s",
]
COLUMNS = ["clk", "en", "range"] + OUTPUTS

# bridge and d_cosim delays plus half the 0.2 ns output edge
DELAY_MIN = 0.05e-9
DELAY_MAX = 1.0e-9

# the bridges start at 0 V and reach the reset levels within this time
SETTLE = 1e-9


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the co-simulation check cannot run")
    return path


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    work = tmp_path_factory.mktemp("sequencer_cosim")
    (work / "build").mkdir()
    (work / "spice").mkdir()

    subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(work / "build" / "sequencer.vvp"),
         str(ROOT / "rtl" / "sequencer.sv"), str(ROOT / "rtl" / "sequencer_cosim.sv")],
        check=True,
    )

    # the decks name the project root as $ROOT
    view = (ROOT / "spice" / "sequencer_cosim.spice").read_text()
    (work / "spice" / "sequencer_cosim.spice").write_text(view.replace("$ROOT", str(work)))
    deck = work / DECK.name
    deck.write_text(DECK.read_text().replace("$ROOT", str(work)))

    run = subprocess.run(
        [tool("ngspice"), "-b", deck.name], cwd=work,
        capture_output=True, text=True, timeout=600,
    )
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    data = np.loadtxt(work / "sequencer_cosim_check.txt", skiprows=1)
    assert data.shape[1] == len(COLUMNS) + 1
    assert data[-1, 0] > 1.1e-6
    waves = {name: data[:, index + 1] for index, name in enumerate(COLUMNS)}
    waves["time"] = data[:, 0]
    return waves


def crossings(time, value, rising):
    above = value > HALF
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    start, stop = value[index], value[index + 1]
    when = time[index] + (HALF - start) / (stop - start) * (time[index + 1] - time[index])
    return when[when > SETTLE]


def level(waves, name, at):
    return np.interp(at, waves["time"], waves[name]) > HALF


def reference(waves):
    """Expected outputs after every clock edge, from the sequencing rules."""
    time = waves["time"]
    rising = crossings(time, waves["clk"], True)
    falling = crossings(time, waves["clk"], False)
    edges = sorted([(t, True) for t in rising] + [(t, False) for t in falling])

    k = 0
    running = stopped = parked = False
    sync = [None, None]
    state = dict.fromkeys(OUTPUTS)
    expected = []
    for when, is_rising in edges:
        enabled = level(waves, "en", when)
        if not enabled:
            running = False
            k = 0
        if is_rising:
            old_sync = sync[1]
            sync = [bool(level(waves, "range", when)), sync[0]]
            if enabled and (running or parked):
                running = True
                k = (k + 1) % 32
                if k == 0:
                    state["range_s"] = old_sync
                phase, slot = k // 8, k % 8
                selected = [slot != 0 and c == phase % 2 for c in range(2)]
            else:
                # count held at zero: sense open, shorts closed, phase-0 feedback kept
                state["range_s"] = old_sync
                phase, slot = 0, 0
                selected = [True, state["fb400_1"] or state["fb100_1"] or False]
                if not enabled:
                    selected[1] = False
            for h in range(4):
                state[f"sense{h}"] = slot != 0 and h == phase
            for c in range(2):
                if state["range_s"] is None:
                    state[f"fb400_{c}"] = state[f"fb100_{c}"] = None
                else:
                    state[f"fb400_{c}"] = selected[c] and not state["range_s"]
                    state[f"fb100_{c}"] = selected[c] and state["range_s"]
            state["shorted"] = slot == 0
            state["chop"] = phase % 2 == 1
        else:
            # bias holds one falling edge after the count stops, then returns to phase 0
            parked = state["bias0"] is True and not any(state[f"bias{h}"] for h in range(1, 4))
            if running:
                for h in range(4):
                    state[f"bias{h}"] = h == k // 8
            elif stopped:
                for h in range(4):
                    state[f"bias{h}"] = h == 0
            stopped = not running
        expected.append((when, is_rising, dict(state)))
    return expected


def transitions(waves, name):
    return crossings(waves["time"], waves[name], None)


def test_outputs_follow_reference(waves):
    expected = reference(waves)
    assert len(expected) > 140
    mismatches = []
    for when, _, state in expected[8:]:
        at = when + PERIOD / 4
        if at > waves["time"][-1]:
            break
        for name, value in state.items():
            if value is None or level(waves, name, at) != value:
                mismatches.append((round(at * 1e9, 2), name, value))
    assert not mismatches, mismatches[:20]


def test_outputs_change_just_after_their_edge(waves):
    time = waves["time"]
    rising = crossings(time, waves["clk"], True)
    falling = crossings(time, waves["clk"], False)
    late = []
    for name in OUTPUTS:
        edges = falling if name.startswith("bias") else rising
        for when in transitions(waves, name):
            before = edges[edges <= when]
            if before.size == 0 or not DELAY_MIN < when - before[-1] < DELAY_MAX:
                late.append((name, round(when * 1e9, 3)))
    assert not late, late


def test_sense_phase_order_and_non_overlap(waves):
    time = waves["time"]
    enable = crossings(time, waves["en"], True)[0]
    rises = sorted((t, h) for h in range(4)
                   for t in crossings(time, waves[f"sense{h}"], True))
    falls = sorted((t, h) for h in range(4)
                   for t in crossings(time, waves[f"sense{h}"], False))
    assert len(rises) >= 7 and len(falls) >= 7

    order = [h for _, h in rises]
    assert all(b == (a + 1) % 4 for a, b in zip(order, order[1:])), order
    assert rises[0][1] == 0 and falls[0][1] == 0
    assert enable < rises[0][0] < enable + PERIOD + DELAY_MAX

    # every fall is followed one clock later by the next phase's rise
    for (fall, h), (rise, g) in zip(falls, rises[1:]):
        assert g == (h + 1) % 4
        assert abs(rise - fall - PERIOD) < 0.1e-9, (fall, rise)

    # never two sense gates at once, and 7 clocks on per phase
    sense = sum((waves[f"sense{h}"] > HALF).astype(int) for h in range(4))
    assert sense.max() == 1
    for rise, h in rises:
        fall = [t for t, g in falls if g == h and t > rise]
        if fall:
            assert abs(fall[0] - rise - 7 * PERIOD) < 0.1e-9
    assert enable < falls[0][0]


def test_shorted_fills_the_gap(waves):
    time = waves["time"]
    short_rises = crossings(time, waves["shorted"], True)
    short_falls = crossings(time, waves["shorted"], False)
    sense_falls = np.sort(np.concatenate(
        [crossings(time, waves[f"sense{h}"], False) for h in range(4)]))
    sense_rises = np.sort(np.concatenate(
        [crossings(time, waves[f"sense{h}"], True) for h in range(4)]))
    assert len(short_rises) == len(sense_falls) >= 7
    assert np.allclose(short_rises, sense_falls, atol=20e-12)
    assert len(short_falls) == len(sense_rises)
    assert np.allclose(short_falls, sense_rises, atol=20e-12)
    assert level(waves, "shorted", 90e-9) == 1


def test_bias_rotates_without_gap_or_overlap(waves):
    time = waves["time"]
    # bias0 leaves the bridge's unknown level at the second falling edge of reset
    enable = crossings(time, waves["en"], True)[0]
    rises = sorted((t, h) for h in range(4)
                   for t in crossings(time, waves[f"bias{h}"], True) if t > enable)
    falls = sorted((t, h) for h in range(4)
                   for t in crossings(time, waves[f"bias{h}"], False))
    assert len(rises) == len(falls) >= 7
    for (fall, h), (rise, g) in zip(falls, rises):
        assert g == (h + 1) % 4
        assert abs(rise - fall) < 20e-12

    # bias turns over half a clock after the sense gates open the gap
    sense_falls = np.sort(np.concatenate(
        [crossings(time, waves[f"sense{h}"], False) for h in range(4)]))
    for fall, _ in falls:
        assert abs(fall - sense_falls[sense_falls < fall][-1] - PERIOD / 2) < 0.1e-9

    clock = crossings(time, waves["clk"], None)
    samples = clock[(clock > enable) & (clock < time[-1] - PERIOD / 4)] + PERIOD / 4
    count = sum(level(waves, f"bias{h}", samples).astype(int) for h in range(4))
    assert np.all(count == 1)


def test_chop_toggles_at_slot_zero(waves):
    time = waves["time"]
    toggles = transitions(waves, "chop")
    short_rises = crossings(time, waves["shorted"], True)
    assert len(toggles) == len(short_rises) >= 7
    assert np.allclose(toggles, short_rises, atol=20e-12)

    # chop_out is low in the phases of bias0 and bias2
    samples = short_rises + 3 * PERIOD
    chop = level(waves, "chop", samples)
    odd = level(waves, "bias1", samples) | level(waves, "bias3", samples)
    assert np.array_equal(chop, odd)


def test_range_s_changes_only_at_count_zero(waves):
    time = waves["time"]
    changes = transitions(waves, "range_s")
    toggle = crossings(time, waves["range"], None)
    assert len(toggle) == 1 and len(changes) == 1

    # k becomes 0 where sense3 closes
    cycle_starts = crossings(time, waves["sense3"], False)
    after = cycle_starts[cycle_starts > toggle[0] + 2 * PERIOD]
    assert abs(changes[0] - after[0]) < 20e-12
    assert level(waves, "fb100_0", changes[0] + 2 * PERIOD)
    assert not level(waves, "fb400_0", changes[0] + 2 * PERIOD)


def test_balanced_reset(waves):
    samples = np.arange(40e-9, 95e-9, PERIOD / 4)
    for name in OUTPUTS:
        wanted = name in ("bias0", "fb400_0", "shorted")
        assert np.all(level(waves, name, samples) == wanted), name
