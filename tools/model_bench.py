"""Model bench of the Hall front end.

Block runs set the parameters of the real-number model, transistor runs give
the chopped gain, and the model in Icarus is held against it at one corner.
Run by signoff as a command bench (it reads SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER).
"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.waves import MeasureError, average, chop_edges, demodulate, last_periods, read_table  # noqa: E402

# half scale of each range, mT
FIELDS = {400: 12.5, 100: 50.0}
CASES = {"p400": (400, +1), "n400": (400, -1), "p100": (100, +1), "n100": (100, -1)}

# transistor runs: the record ends with three whole spinning periods, whose
# means are extrapolated to the settled value
WINDOWS = 3
STOP_S = 2.15e-6

# a change between the last two spinning periods under this share is settled
SETTLED = 1e-4

# model runs, far longer than the transistors', which costs little
MODEL_SETTLE_US = 12.0
MODEL_AVERAGE_US = 2.0

# frequency of the lag measurements: first order there, with phase to spare
LAG_HZ = 1e6

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NODE_NAME = re.compile(r"^[a-z0-9_.]+$")


class BenchError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def plate_values(path):
    """Arm resistances and sensitivity S of the plate's bench model."""
    text = path.read_text().lower()
    values = {}
    for arm in ("ab", "bc", "cd", "da"):
        match = re.search(rf"^rarm_{arm}\s+\S+\s+\S+\s+(\S+)", text, re.M)
        if not match:
            raise BenchError(f"{path}: no arm rarm_{arm}")
        values[f"plate_r_{arm}_ohm"] = spice_number(match.group(1))
    match = re.search(r"^\.subckt\s+hall_plate\b.*\bs\s*=\s*(\S+)", text, re.M)
    if not match:
        raise BenchError(f"{path}: no parameter s on .subckt hall_plate")
    values["plate_s_v_per_at"] = spice_number(match.group(1))
    return values


def cancelling_field_mt(plate):
    """Field whose Hall voltage cancels the plate offset in phase 0."""
    ab, bc, cd, da = (plate[f"plate_r_{arm}_ohm"] for arm in ("ab", "bc", "cd", "da"))
    offset_ohm = (bc * da - cd * ab) / (ab + bc + cd + da)
    return -offset_ohm / plate["plate_s_v_per_at"] * 1e3


def run_ngspice(folder, deck, stop=None):
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed in {folder} (exit {result.returncode}): {errors[:3]}\n{tail}")
    return text


def echoed(text, name):
    matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(matches) != 1:
        raise BenchError(f"block run printed {len(matches)} values of {name}")
    value = float(matches[0])
    if not math.isfinite(value):
        raise BenchError(f"block run printed {name} = {value}")
    return value


def read_raw_op(path):
    """Node voltages of an ascii raw file from op."""
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"{path}: not an ascii raw file") from None
    names = [lines[start + index].split()[1] for index in range(count)]
    kinds = [lines[start + index].split()[2] for index in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    values = [float(number) for number in numbers[1:count + 1]]
    if len(values) != count:
        raise BenchError(f"{path}: {len(values)} values for {count} variables")
    return {name.lower(): value for name, kind, value in zip(names, kinds, values) if kind == "voltage"}


def initial_state(nodes, case):
    """.ic lines that put the transistor run's channel at a block run's static state."""
    top = {f"{name}_{case}": name for name in ("pa", "pb", "pc", "pd", "outp", "outn", "iref")}
    lines = []
    for name, value in sorted(nodes.items()):
        name = re.sub(r"^v\((.*)\)$", r"\1", name)
        if name in top:
            target = top[name]
        elif name.startswith(f"xcore_{case}."):
            target = "xdut.xcore." + name[len(f"xcore_{case}."):]
        elif name.startswith(f"xopen_{case}."):
            target = "xdut.xcore.xopen." + name[len(f"xopen_{case}."):]
        elif name in (f"gp_{case}", f"gn_{case}"):
            target = "xdut.xcore.in2" + name[1]
        else:
            continue
        if NODE_NAME.match(target):
            lines.append(f".ic v({target})={value:.12g}")
    if len(lines) < 50:
        raise BenchError(f"only {len(lines)} nodes of case {case} found in the operating point")
    return lines


def ac_table(path):
    table = np.loadtxt(path, skiprows=1)
    header = path.read_text().splitlines()[0].split()
    columns = {name: table[:, index] for index, name in enumerate(header)}
    if table.ndim != 2 or not np.isfinite(table).all():
        raise BenchError(f"{path}: empty or not finite")
    return columns


def complex_column(columns, name):
    return columns[f"real({name})"] + 1j * columns[f"imag({name})"]


def first_crossing(frequency, magnitude, level):
    """Frequency where a falling magnitude first passes level, interpolated on log scales."""
    below = np.flatnonzero(magnitude < level)
    if not below.size or below[0] == 0:
        raise BenchError(f"loop gain never falls through {level:g}")
    index = below[0]
    x = np.log(frequency[index - 1:index + 1])
    y = np.log(magnitude[index - 1:index + 1])
    return float(np.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def lag_time(frequency, transfer, at):
    """Time constant of the phase lag of a transfer against its low-frequency value, at the frequency at."""
    reference = transfer[0]
    value = np.interp(at, frequency, transfer.real) + 1j * np.interp(at, frequency, transfer.imag)
    lag = -np.angle(value / reference)
    if not 0 < lag < math.pi / 2:
        raise BenchError(f"phase lag of {lag:g} rad at {at:g} Hz is not a first-order lag")
    return math.tan(lag) / (2 * math.pi * at)


def block_parameters(folder, plate):
    text = run_ngspice(folder, folder / "model_blocks.spice")
    columns = ac_table(folder / "model_ac.txt")
    frequency = columns["frequency"]
    first = 0
    params = {}

    # gm_core and rstring alone, at the first frequency (1 Hz)
    params["gm1_s"] = float(columns["real(gm1)"][first])
    params["gm2_s"] = float(columns["real(gm2)"][first])
    params["string_g400"] = float(1 / abs(complex_column(columns, "taps400")[first]))
    params["string_g100"] = float(1 / abs(complex_column(columns, "taps100")[first]))
    ratio = params["gm2_s"] / params["gm1_s"]

    # open loop referred to GM1's input: dominant pole from the gain-400 loop,
    # the second pole from the phase margin of the gain-100 loop
    loop400 = complex_column(columns, "loop_g400")
    loop100 = complex_column(columns, "loop_g100")
    params["open_gain"] = float(abs(loop400[first]) * params["string_g400"] / ratio)
    dominant = first_crossing(frequency, np.abs(loop400), abs(loop400[first]) / math.sqrt(2))
    params["gbw_hz"] = params["open_gain"] * dominant
    unity = first_crossing(frequency, np.abs(loop100), 1.0)
    phase = np.interp(unity, frequency, np.unwrap(np.angle(loop100)))
    extra = -phase - math.atan(unity / dominant)
    if not 0 < extra < math.pi / 2:
        raise BenchError(f"gain-100 loop has {math.degrees(extra):g} degrees beyond its dominant pole at unity gain")
    params["output_pole_hz"] = unity / math.tan(extra)
    params["pm_g100_deg"] = 180 + math.degrees(phase)

    # input windows: GM1 from the plate, GM2 from the taps through chop_fb
    # The string's own lag, from the string alone, is continuous and stays in
    # the loop's second pole, so it is taken off GM2's lag.
    params["sense_tau_s"] = lag_time(frequency, complex_column(columns, "sense_g400"), LAG_HZ)
    params["string_tau_s"] = lag_time(frequency, complex_column(columns, "taps400"), LAG_HZ)
    for nominal in (400, 100):
        lag = (lag_time(frequency, complex_column(columns, f"feedback_g{nominal}"), LAG_HZ)
               - lag_time(frequency, complex_column(columns, f"taps{nominal}"), LAG_HZ))
        if lag <= 0:
            raise BenchError(f"GM2's input at gain {nominal} lags the string by {lag:g} s")
        params[f"feedback_g{nominal}_tau_s"] = lag

    # static phase 0: closed-loop gain and the core offset at GM1's input
    static = {}
    for case in CASES:
        static[case] = {key: echoed(text, f"static_{key}_{case}") for key in ("vd", "vs", "vc")}
    gain = (static["p400"]["vd"] - static["n400"]["vd"]) / (static["p400"]["vs"] - static["n400"]["vs"])
    params["static_g400"] = gain
    params["static_g100"] = ((static["p100"]["vd"] - static["n100"]["vd"])
                             / (static["p100"]["vs"] - static["n100"]["vs"]))
    params["core_offset_v"] = ((static["p400"]["vd"] + static["n400"]["vd"]) / 2 / gain
                               - (static["p400"]["vs"] + static["n400"]["vs"]) / 2)
    params["vcm_v"] = float(np.mean([static[case]["vc"] for case in CASES]))
    params["plate_current_a"] = echoed(text, "plate_current_a")

    nodes = read_raw_op(folder / "model_op.raw")
    return params, nodes


def transistor_case(folder):
    """Output mean and demodulated GM1 input over each of the last spinning periods."""
    run_ngspice(folder, folder / "model_gain.spice")
    path = folder / "model_gain.txt"
    table = read_table(path, ["vd", "vs", "chop", "short"])
    time = table["time"]
    if time[-1] < STOP_S * 0.999:
        raise BenchError(f"{path}: record ends at {time[-1]:g} s, before {STOP_S:g} s")
    edges, _ = chop_edges(path, table)
    last_periods(path, edges, (None, time[0], time[-1]), 2 * WINDOWS, "record")
    inside = edges[edges <= time[-1]][-2 * WINDOWS - 1::2]
    windows = []
    for start, end in zip(inside[:-1], inside[1:]):
        windows.append((average(time, table["vd"], start, end),
                        demodulate(path, time, table["vs"], table["chop"], table["short"], start, end)))
    return windows


def settled(values, label):
    """Final value of three equally spaced samples of a first-order settling (Aitken's extrapolation)."""
    first, second, third = values
    step, next_step = second - first, third - second
    if abs(next_step) <= SETTLED * abs(third):
        return third
    if step == 0 or not 0 < next_step / step < 0.9:
        raise BenchError(f"{label} does not settle geometrically over the last spinning periods: {values}")
    return third - next_step ** 2 / (next_step - step)


def model_case(run_dir, vvp, params_file, nominal, field):
    command = ["vvp", "-n", str(vvp), f"+model_params={params_file}", f"+field_mt={field:g}",
               f"+range={0 if nominal == 400 else 1}", f"+settle_us={MODEL_SETTLE_US:g}",
               f"+average_us={MODEL_AVERAGE_US:g}"]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise BenchError(f"model run failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    values = {}
    for name in ("vd_mean", "vs_mean"):
        match = re.search(rf"^{name} = (\S+)$", result.stdout, re.M)
        if not match:
            raise BenchError(f"model run printed no {name}:\n{result.stdout}")
        values[name] = float(match.group(1))
    return values["vd_mean"], values["vs_mean"]


def write_cells(folder, header, netlist, vvp):
    cosim = (ROOT / "spice" / "sequencer_cosim.spice").read_text()
    if "$ROOT/build/sequencer.vvp" not in cosim:
        raise BenchError("spice/sequencer_cosim.spice no longer names $ROOT/build/sequencer.vvp")
    shutil.copy(vvp, folder / "sequencer.vvp")
    (folder / "sequencer_cosim.spice").write_text(cosim.replace("$ROOT/build/sequencer.vvp", "./sequencer.vvp"))
    (folder / "model_cells.spice").write_text(
        f"* channel for the model bench\n.include {header}\n.include {netlist}\n"
        f".include {ROOT / 'spice' / 'hall_fe.spice'}\n.include sequencer_cosim.spice\n"
        f".include {ROOT / 'bench' / 'hall_plate.spice'}\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench of the Hall front end, one corner.")
    parser.parse_args(argv)

    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"model bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER are needed ({error})",
              file=sys.stderr)
        return 1

    try:
        vvp = ROOT / "build" / "sequencer.vvp"
        for path in (header, netlist, vvp):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

        plate = plate_values(ROOT / "bench" / "hall_plate.spice")
        cancel = cancelling_field_mt(plate)

        # block runs
        blocks = run_dir / "blocks"
        blocks.mkdir(parents=True, exist_ok=True)
        write_cells(blocks, header, netlist, vvp)
        (blocks / "model_case.spice").write_text(
            f".param field_cancel_mt={cancel:.9g} field_g400_mt={FIELDS[400]:g} field_g100_mt={FIELDS[100]:g}\n")
        shutil.copy(ROOT / "bench" / "model_blocks.spice", blocks)
        measured, nodes = block_parameters(blocks, plate)

        # transistor gain, chopped, one process for each field and range
        results = {}
        for case, (nominal, sign) in CASES.items():
            folder = run_dir / case
            folder.mkdir(parents=True, exist_ok=True)
            write_cells(folder, header, netlist, vvp)
            field = sign * FIELDS[nominal]
            lines = [f".param field_mt={field:g} field_op_mt={cancel + field:.9g} range_level={0 if nominal == 400 else 1}"]
            (folder / "model_case.spice").write_text("\n".join(lines + initial_state(nodes, case)) + "\n")
            shutil.copy(ROOT / "bench" / "model_gain.spice", folder)
            results[case] = transistor_case(folder)

        transistor = {}
        for nominal in (400, 100):
            plus, minus = results[f"p{nominal}"], results[f"n{nominal}"]
            swing = settled([p[0] - m[0] for p, m in zip(plus, minus)], f"transistor output at gain {nominal}")
            sense = plus[-1][1] - minus[-1][1]
            if sense == 0:
                raise BenchError(f"gain {nominal}: demodulated vs is the same at both fields")
            transistor[nominal] = swing / sense
        plus, minus = results["p400"], results["n400"]
        residual = settled([(p[0] + m[0]) / 2 for p, m in zip(plus, minus)], "transistor offset") / transistor[400]

        # parameter file
        params = dict(plate)
        params["plate_current_a"] = measured["plate_current_a"]
        for name in ("sense_tau_s", "feedback_g400_tau_s", "feedback_g100_tau_s", "gm1_s", "gm2_s", "string_g400", "string_g100",
                     "open_gain", "gbw_hz", "output_pole_hz", "core_offset_v", "vcm_v"):
            params[name] = measured[name]
        params["residual_offset_v"] = residual
        params["vdd_v"] = vdd
        params_file = run_dir / "model_params.txt"
        params_file.write_text(f"# model parameters at {corner}, written by tools/model_bench.py from its block and transistor runs\n"
                               + "".join(f"{name} = {value:.9g}\n" for name, value in params.items()))

        # model in Icarus with the sequencer, same fields and ranges
        model_vvp = run_dir / "model_gain.vvp"
        compile_run = subprocess.run(
            ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(model_vvp), str(ROOT / "model" / "tb_model_gain.sv"),
             str(ROOT / "model" / "hall_fe_model.sv"), str(ROOT / "rtl" / "sequencer.sv")],
            capture_output=True, text=True)
        if compile_run.returncode != 0:
            raise BenchError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")
        model = {}
        for nominal in (400, 100):
            out_p, sense_p = model_case(run_dir, model_vvp, params_file, nominal, FIELDS[nominal])
            out_n, sense_n = model_case(run_dir, model_vvp, params_file, nominal, -FIELDS[nominal])
            model[nominal] = (out_p - out_n) / (sense_p - sense_n)
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    figures = dict(params)
    for name in ("string_tau_s", "pm_g100_deg", "static_g400", "static_g100"):
        figures[name] = measured[name]
    for nominal in (400, 100):
        figures[f"transistor_g{nominal}"] = transistor[nominal]
        figures[f"model_g{nominal}"] = model[nominal]
        figures[f"g{nominal}_err_pct"] = (model[nominal] / transistor[nominal] - 1) * 100
    if not all(math.isfinite(value) for value in figures.values()):
        print("model bench: a figure is not finite", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
