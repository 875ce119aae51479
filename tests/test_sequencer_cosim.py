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

    k = 31
    running = stopped = parked = crossed = False
    bias = None
    sync = [None, None]
    state = dict.fromkeys(OUTPUTS)
    expected = []
    for when, is_rising in edges:
        enabled = level(waves, "en", when)
        if not enabled:
            running = False
        if is_rising:
            # the count runs once bias is parked, and waits just ahead of 0 until then
            counting = running or parked
            k_next = (k + 1) % 32 if counting else 0
            leaving = enabled and parked and not running and k_next == 0
            old_sync = sync[1]
            sync = [bool(level(waves, "range", when)), sync[0]]
            if k_next == 0:
                state["range_s"] = old_sync
            phase, slot = k_next // 8, k_next % 8
            selected = [slot != 0 and c == phase % 2 for c in range(2)]
            crossed = parked and not running and not leaving
            for h in range(4):
                state[f"sense{h}"] = (running and slot != 0 and h == phase) or (crossed and h % 2 == 0)
            for c in range(2):
                if state["range_s"] is None:
                    state[f"fb400_{c}"] = state[f"fb100_{c}"] = None
                else:
                    state[f"fb400_{c}"] = selected[c] and not state["range_s"]
                    state[f"fb100_{c}"] = selected[c] and state["range_s"]
            state["shorted"] = slot == 0
            state["chop"] = phase % 2 == 1
            running = running or leaving
            k = k_next if counting else 31
        else:
            # bias holds one falling edge after the count stops, then returns to
            # phase 0, and is parked a falling edge after that
            parked = not running and stopped and bias == 0
            if running:
                bias = k // 8
            elif stopped:
                bias = 0
            stopped = not running
            for h in range(4):
                state[f"bias{h}"] = None if bias is None else h == bias
        expected.append((when, is_rising, dict(state)))
    return expected


def release_time(waves):
    """Where the crossed sense of reset opens, at the start of the first phase 0."""
    time = waves["time"]
    enable = crossings(time, waves["en"], True)[0]
    opens = crossings(time, waves["sense2"], False)
    opens = opens[opens > enable]
    assert opens.size, "the crossed sense never opens after en rises"
    return opens[0]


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
    release = release_time(waves)
    rises = sorted((t, h) for h in range(4)
                   for t in crossings(time, waves[f"sense{h}"], True) if t > release)
    falls = sorted((t, h) for h in range(4)
                   for t in crossings(time, waves[f"sense{h}"], False) if t > release)
    assert len(rises) >= 7 and len(falls) >= 7

    order = [h for _, h in rises]
    assert all(b == (a + 1) % 4 for a, b in zip(order, order[1:])), order
    assert rises[0][1] == 0 and falls[0][1] == 0
    assert abs(rises[0][0] - release - PERIOD) < 0.1e-9

    # every fall is followed one clock later by the next phase's rise
    for (fall, h), (rise, g) in zip(falls, rises[1:]):
        assert g == (h + 1) % 4
        assert abs(rise - fall - PERIOD) < 0.1e-9, (fall, rise)

    # never two sense gates at once, and 7 clocks on per phase
    sense = sum((waves[f"sense{h}"] > HALF).astype(int) for h in range(4))
    assert sense[time > release + DELAY_MAX].max() == 1
    for rise, h in rises:
        fall = [t for t, g in falls if g == h and t > rise]
        if fall:
            assert abs(fall[0] - rise - 7 * PERIOD) < 0.1e-9


def test_shorted_fills_the_gap(waves):
    time = waves["time"]
    release = release_time(waves)
    short_rises = crossings(time, waves["shorted"], True)
    short_falls = crossings(time, waves["shorted"], False)
    short_rises = short_rises[short_rises > release - DELAY_MAX]
    short_falls = short_falls[short_falls > release]
    sense_falls = np.sort(np.concatenate(
        [crossings(time, waves[f"sense{h}"], False) for h in (1, 3)]
        + [crossings(time, waves[f"sense{h}"], False)[1:] for h in (0, 2)]))
    sense_falls = np.concatenate([[release], sense_falls])
    sense_rises = np.sort(np.concatenate(
        [crossings(time, waves[f"sense{h}"], True) for h in range(4)]))
    sense_rises = sense_rises[sense_rises > release]
    assert len(short_rises) == len(sense_falls) >= 7
    assert np.allclose(short_rises, sense_falls, atol=20e-12)
    assert len(short_falls) == len(sense_rises)
    assert np.allclose(short_falls, sense_rises, atol=20e-12)


def test_bias_rotates_without_gap_or_overlap(waves):
    time = waves["time"]
    # bias0 leaves the bridge's unknown level at the second falling edge of reset
    release = release_time(waves)
    rises = sorted((t, h) for h in range(4)
                   for t in crossings(time, waves[f"bias{h}"], True) if t > release)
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
    samples = clock[(clock > 40e-9) & (clock < time[-1] - PERIOD / 4)] + PERIOD / 4
    count = sum(level(waves, f"bias{h}", samples).astype(int) for h in range(4))
    assert np.all(count == 1)


def test_chop_toggles_every_phase(waves):
    time = waves["time"]
    release = release_time(waves)
    toggles = transitions(waves, "chop")
    assert np.allclose(np.diff(toggles), 8 * PERIOD, atol=20e-12)

    # at the start of slot 0, low in the phases of bias0 and bias2
    short_rises = crossings(time, waves["shorted"], True)
    short_rises = short_rises[short_rises > release - DELAY_MAX]
    running = toggles[toggles > release - DELAY_MAX]
    assert len(running) == len(short_rises) >= 7
    assert np.allclose(running, short_rises, atol=20e-12)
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
    """Crossed sense and bias phase 0 held, choppers, feedback selects and shorts running."""
    time = waves["time"]
    release = release_time(waves)
    closes = crossings(time, waves["sense0"], True)
    assert closes.size and closes[0] < 80e-9
    samples = np.arange(closes[0] + PERIOD / 4, release, PERIOD / 4)
    assert len(samples) > 30 * 4
    for name in ("bias0", "sense0", "sense2"):
        assert np.all(level(waves, name, samples)), name
    for name in ("bias1", "bias2", "bias3", "sense1", "sense3", "fb100_0", "fb100_1", "range_s"):
        assert not np.any(level(waves, name, samples)), name

    # one feedback select closed, straight with chop low and crossed with chop
    # high, and both open with the shorts closed for the first clock after
    # each chop edge
    chop = level(waves, "chop", samples)
    straight = level(waves, "fb400_0", samples)
    crossed = level(waves, "fb400_1", samples)
    assert not np.any(straight & crossed)
    assert np.all(straight <= ~chop) and np.all(crossed <= chop)
    opened = ~straight & ~crossed
    assert np.array_equal(opened, level(waves, "shorted", samples))
    assert abs(opened.mean() - 1 / 8) < 0.02
