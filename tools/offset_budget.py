#!/usr/bin/env python3
"""Offset budget by sensitivity: one shifted element per matched group, times the kit's mismatch sigma."""
import argparse
import io
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import budget_cases  # noqa: E402
import variant  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("g400_uv", "g100_uv")
MEASURED_OUT = Path("build/signoff/budget_mc")
SAMPLES = 10
ROWS = {"g400_uv": "offset_g400", "g100_uv": "offset_g100"}


class KitError(RuntimeError):
    pass


# kit expressions

FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "max": max, "min": min, "abs": abs,
             "floor": math.floor, "int": int, "gauss": lambda *args: 0.0}
ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=(?!=)")


def statements(text):
    """SPICE statements with their continuation lines joined, comments dropped, in lower case."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def assignments(text):
    """name = value pairs of a statement, the value running up to the next name ="""
    found = list(ASSIGNMENT.finditer(text))
    values = {}
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(text)
        value = text[match.end():end].strip()
        values[match[1]] = value.replace("{", "(").replace("}", ")").replace("'", "")
    return values


class Scope(dict):
    """Names of an expression: local, then global, then zero for the corner and process offsets."""

    def __init__(self, kit, local):
        super().__init__()
        self.kit, self.local = kit, local

    def __missing__(self, name):
        if name in FUNCTIONS:
            return FUNCTIONS[name]
        if name in self.local:
            value = self.local[name]
            return value if isinstance(value, float) else self.kit.evaluate(value, self.local)
        if name in self.kit.fixed:
            return self.kit.fixed[name]
        if name in self.kit.globals:
            return self.kit.evaluate(self.kit.globals[name], {})
        return 0.0


class Kit:
    """The continuous models of the kit, read for their mismatch terms at the typical corner."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.globals = {}
        self.draw = 0.0
        try:
            sections = self.folder / "sky130.lib.spice"
            self.fixed = {name: float(value) for name, value in
                          re.findall(r"\.param\s+(\w+)\s*=\s*([-\d.e]+)", self.lib_section(sections.read_text(), "tt"))}
            for name in ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
                         "models_global.spice"):
                self.read_params((self.folder / name).read_text())
            self.fet = (self.folder / "models_fet.spice").read_text().lower()
            self.resistors = (self.folder / "models_resistors.spice").read_text().lower()
            self.capacitors = (self.folder / "models_capacitors.spice").read_text().lower()
        except OSError as error:
            raise KitError(f"kit not readable: {error}") from None
        if "mismatch_factor" not in self.fixed:
            raise KitError(f"no mismatch_factor in the tt section of {sections}")
        # the draw of every mismatch term is the one variable, with the switch on
        self.fixed["mc_mm_switch"] = 1.0
        self.fixed["mc_pr_switch"] = 0.0

    @staticmethod
    def lib_section(text, name):
        match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl", text, re.M | re.S)
        if not match:
            raise KitError(f"no .lib {name} section")
        return match[1].lower()

    def read_params(self, text):
        for statement in statements(text):
            if statement.startswith(".param"):
                self.globals.update(assignments(statement[len(".param"):]))

    def evaluate(self, expression, local):
        python = re.sub(r"\bagauss\s*\([^()]*\)", "__draw__", expression.lower())
        scope = Scope(self, local)
        scope["__draw__"] = self.draw
        try:
            return float(eval(python, {"__builtins__": {}}, scope))
        except Exception as error:
            raise KitError(f"cannot evaluate {expression!r}: {error}") from None

    def subcircuit(self, text, name):
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s(.*?)^\.ends", text, re.M | re.S)
        if not match:
            raise KitError(f"no subcircuit {name} in the kit")
        lines = statements(".subckt " + match[1])
        params = {}
        for line in lines:
            if line.startswith((".subckt", ".param")):
                params.update(assignments(line.split(None, 1)[1] if line.startswith(".param") else line))
        return lines, params

    def with_draw(self, draw, function):
        self.draw = draw
        try:
            return function()
        finally:
            self.draw = 0.0

    def vth_sigma(self, model, width, length, mult=1.0):
        """One device's threshold sigma in V: the change of delvto for a unit draw."""
        lines, params = self.subcircuit(self.fet, f"sky130_fd_pr__{model}")
        expressions = [assignments(line).get("delvto") for line in lines if line.startswith("m")]
        expressions = [expression for expression in expressions if expression]
        if len(expressions) != 1:
            raise KitError(f"{model}: {len(expressions)} delvto expressions")
        if not re.search(rf"sw_mm_vth0_sky130_fd_pr__{model}\b", " ".join(lines)):
            raise KitError(f"{model}: no sw_mm_vth0 term in its model")
        local = dict(params, l=float(length), w=float(width), mult=float(mult))
        sigma = abs(self.with_draw(1.0, lambda: self.evaluate(expressions[0], local))
                    - self.evaluate(expressions[0], local))
        if not sigma > 0:
            raise KitError(f"{model}: no threshold mismatch found")
        return sigma

    def resistance(self, model, width, length, mult=1.0):
        """Nominal resistance and the change for a unit draw of each of its parts (body, head)."""
        lines, params = self.subcircuit(self.resistors, f"sky130_fd_pr__{model}")
        models = {}
        for line in lines:
            if line.startswith(".model"):
                name = line.split()[1]
                models[name] = assignments(line).get("rsh")
        local = dict(params, l=float(length), w=float(width), mult=float(mult))
        parts = []
        for line in lines:
            words = line.split()
            if not line.startswith("r") or len(words) < 4 or words[3] not in models:
                continue
            values = assignments(line)

            def value(values=values, sheet=models[words[3]]):
                return self.evaluate(sheet, local) * self.evaluate(values["l"], local) / self.evaluate(values["w"], local)

            parts.append((value(), self.with_draw(1.0, value) - value()))
        if not parts:
            raise KitError(f"{model}: no resistor parts found")
        if not any(change for _, change in parts):
            raise KitError(f"{model}: no mismatch term found")
        return sum(nominal for nominal, _ in parts), [change for _, change in parts]

    def capacitance(self, model, width, length, mult=1.0):
        """Nominal capacitance and its change for a unit draw."""
        lines, params = self.subcircuit(self.capacitors, f"sky130_fd_pr__{model}")
        if "carea" not in params or "sw_mm_cmim" not in params["carea"]:
            raise KitError(f"{model}: no carea with sw_mm_cmim")
        local = dict(params, l=float(length), w=float(width), mult=float(mult))
        nominal = self.evaluate(params["carea"], local)
        return nominal, self.with_draw(1.0, lambda: self.evaluate(params["carea"], local)) - nominal


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"


# sigma and shift of a group

@dataclass
class Spread:
    unit: str
    shift: float
    element_sigma: float
    group_sigma: float


def spread(kit, case):
    """Shift and sigma in one unit: mV of gate voltage, or % of the shifted element's value."""
    part = case.element
    if part.kind == "mos":
        element_sigma = kit.vth_sigma(part.model, part.width, part.length, part.mult) * 1e3
        return Spread("mV", budget_cases.GATE_SHIFT_MV, element_sigma, element_sigma * math.sqrt(case.copies))

    if part.kind == "res":
        nominal, changes = kit.resistance(part.model, part.width, part.length, part.mult)
        longer, _ = kit.resistance(part.model, part.width, part.length * (1 + budget_cases.LENGTH_SHIFT_PERCENT / 100), part.mult)
        unit_sigma = math.hypot(*changes) / nominal * 100
        shift = (longer - nominal) / nominal * 100
    else:
        nominal, change = kit.capacitance(part.model, part.width, part.length, part.mult)
        wider, _ = kit.capacitance(part.model, part.width * (1 + budget_cases.WIDTH_SHIFT_PERCENT / 100), part.length, part.mult)
        unit_sigma = abs(change) / nominal * 100
        shift = (wider - nominal) / nominal * 100

    # a bus instance is that many units in series, each with its own draw
    element_sigma = unit_sigma / math.sqrt(part.units)
    return Spread("%", shift, element_sigma, element_sigma * math.sqrt(case.copies))


# arithmetic of the budget

@dataclass
class Line:
    key: str
    group: str
    shifted: str
    spread: Spread = None
    figures: dict = field(default_factory=dict)
    error: str = ""

    def sensitivity(self, base, name):
        if self.error or name not in self.figures or name not in base or not self.spread:
            return None
        return (self.figures[name] - base[name]) / self.spread.shift

    def contribution(self, base, name):
        sensitivity = self.sensitivity(base, name)
        return None if sensitivity is None else abs(sensitivity) * self.spread.group_sigma * 3


def root_sum(values):
    """Root-sum of the contributions, and the number of them that are missing."""
    present = [value for value in values if value is not None]
    return math.sqrt(sum(value * value for value in present)), len(values) - len(present)


def measured_spread(text, name, samples=SAMPLES):
    """Mean and 3 sigma of a figure as signoff sim prints them for its row, with the range of the samples."""
    row = ROWS[name]
    bounds = re.search(rf"^row {row}, (?:met|missed) on the schematic: .*?3sigma of (\d+) samples; "
                       rf"2 values from ([-+0-9.eE]+) to ([-+0-9.eE]+)", text, re.M)
    extent = re.search(rf"^offset tt mismatch:.*?\b{name}=([-+0-9.eE]+)\.\.([-+0-9.eE]+)", text, re.M)
    if not bounds or not extent:
        raise ValueError(f"no row {row} or no mismatch summary of {name} in the output")
    if int(bounds[1]) != samples:
        raise ValueError(f"row {row} has {bounds[1]} samples, not {samples}")
    low, high = float(bounds[2]), float(bounds[3])
    return (low + high) / 2, (high - low) / 2, (float(extent[1]), float(extent[2]))


# runs

def run_case(case_patch, log_lock, log):
    buffer = io.StringIO()
    try:
        return variant.simulate(case_patch, "offset", "tt", 0, buffer, schematic=True), ""
    except (variant.RunFailed, subprocess.CalledProcessError, OSError) as error:
        return {}, str(error)
    finally:
        with log_lock:
            log.write(buffer.getvalue())
            log.flush()


def run_measured(log_lock, log):
    command = ["signoff", "sim", "signoff/hall_fe.toml", "offset", "--corner", "tt", "--samples", str(SAMPLES),
               "--schematic", "--out", str(MEASURED_OUT), "-j", "1"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with log_lock:
        log.write(f"$ {' '.join(command)}\n{run.stdout}{run.stderr}\n")
        log.flush()
    # signoff sim exits 1 for a missed row as well, so only the rows' own lines tell a finished run
    return (run.stdout if run.returncode in (0, 1) else None), f"exit {run.returncode}"


def read_measured(output, reason):
    """The measured spread of both figures, or None and the reason."""
    if output is None:
        return None, f"the mismatch run failed, {reason}"
    measured = {}
    for name in FIGURES:
        try:
            mean, spread3, (low, high) = measured_spread(output, name)
        except ValueError as error:
            return None, f"the mismatch run's output is unread: {error}"
        measured[name] = (mean, spread3, f"samples from {low:+.1f} to {high:+.1f} uV, "
                                         f"{SAMPLES} samples at tt, schematic view, {MEASURED_OUT}")
    return measured, ""


def record(lines, base, base_error, measured, commit, measured_error=""):
    text = [
        "Offset budget by sensitivity",
        f"commit {commit['head']} ({commit['describe']})",
        "offset bench at tt with mismatch off (--samples 0), schematic view of every cell (--schematic),",
        "so the shifts in the drawn cells gm_core and rstring take effect; their extracted views are not covered",
        "shift: a gate 2 mV up, a resistor 1 % longer or a MIM capacitor 1 % wider, as % of its value",
        "sigma: the kit's mismatch constants, over every like element of the group",
        "",
    ]
    if base_error:
        text.append(f"base run: FAILED ({base_error})")
    else:
        text.append("base run: " + ", ".join(f"{name} = {base[name]:.3f} uV" for name in FIGURES if name in base))
    text.append("")

    header = (f"{'group':<38} {'shifted element':<26} {'shift':>9} {'sigma':>9} {'g400 uV/unit':>13} {'g100 uV/unit':>13}"
              f" {'g400 3s uV':>11} {'g100 3s uV':>11}")
    text += [header, "-" * len(header)]
    for line in lines:
        where = line.shifted
        if line.error or base_error:
            reason = line.error or "no base run"
            shift, sigma = ((f"{line.spread.shift:.3g} {line.spread.unit}", f"{line.spread.group_sigma:.3g} {line.spread.unit}")
                            if line.spread else ("-", "-"))
            text.append(f"{line.group:<38} {where:<26} {shift:>9} {sigma:>9} FAILED ({reason})")
            continue
        sensitivity = [line.sensitivity(base, name) for name in FIGURES]
        contribution = [line.contribution(base, name) for name in FIGURES]
        if None in sensitivity:
            text.append(f"{line.group:<38} {where:<26} FAILED (figures missing from the output)")
            continue
        text.append(f"{line.group:<38} {where:<26} {line.spread.shift:>6.3g} {line.spread.unit:<2} "
                    f"{line.spread.group_sigma:>6.3g} {line.spread.unit:<2} {sensitivity[0]:>13.3f} {sensitivity[1]:>13.3f} "
                    f"{contribution[0]:>11.2f} {contribution[1]:>11.2f}")
    text.append("")

    failed = 0
    for name in FIGURES:
        total, missing = root_sum([None if base_error else line.contribution(base, name) for line in lines])
        failed = max(failed, missing)
        if missing == len(lines):
            text.append(f"root-sum {name}: FAILED (no group ran)")
        elif missing:
            text.append(f"root-sum {name}: {total:.1f} uV over {len(lines) - missing} groups, "
                        f"INCOMPLETE ({missing} failed, so this is a lower bound)")
        else:
            text.append(f"root-sum {name}: {total:.1f} uV at 3 sigma over {len(lines)} groups")

    text.append("")
    if measured is None:
        text.append(f"measured: FAILED ({measured_error or 'no figures'})")
    else:
        for name, (mean, spread3, source) in measured.items():
            text.append(f"measured {name}: mean {mean:+.1f} uV, 3 sigma {spread3:.1f} uV "
                        f"({mean - spread3:+.1f} to {mean + spread3:+.1f} uV), {source}")
    return "\n".join(text) + "\n", failed


def git(*arguments):
    run = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return run.stdout.strip() or "unknown"


def parse_measured(values):
    found = {}
    for item in values:
        name, _, figures = item.partition("=")
        mean, _, spread3 = figures.partition(",")
        try:
            found[name] = (float(mean), float(spread3), "given on the command line")
        except ValueError:
            raise SystemExit(f"--measured {item}: want NAME=MEAN,THREE_SIGMA") from None
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", type=Path, required=True, help="the budget's record")
    parser.add_argument("--log", type=Path, required=True, help="every simulation's output")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at a time")
    parser.add_argument("--only", action="append", default=[], help="group key to run (repeatable); all by default")
    parser.add_argument("--measured", action="append", default=[],
                        help="NAME=MEAN,THREE_SIGMA in uV, in place of the mismatch run (repeatable)")
    args = parser.parse_args()

    measured, measured_error = (parse_measured(args.measured), "") if args.measured else (None, "")
    try:
        kit = Kit(kit_folder())
        every = budget_cases.cases()
    except (KitError, budget_cases.CaseError, OSError) as error:
        raise SystemExit(f"offset budget: {error}")
    chosen = [case for case in every if not args.only or case.key in args.only]
    if args.only and len(chosen) != len(set(args.only)):
        raise SystemExit(f"offset budget: unknown group in {args.only}")

    lines = []
    for case in chosen:
        line = Line(case.key, case.group, f"{case.element.cell} {case.element.name}")
        try:
            line.spread = spread(kit, case)
        except KitError as error:
            line.error = f"sigma: {error}"
        if not (ROOT / case.patch).is_file():
            line.error = f"no patch {case.patch}"
        lines.append(line)

    log_lock = threading.Lock()
    with open(args.log, "w") as log, ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        measured_job = None if args.measured else pool.submit(run_measured, log_lock, log)
        base_job = pool.submit(run_case, None, log_lock, log)
        jobs = {line.key: pool.submit(run_case, str(case.patch), log_lock, log)
                for line, case in zip(lines, chosen) if not line.error}
        base, base_error = base_job.result()
        for line in lines:
            if line.key in jobs:
                line.figures, error = jobs[line.key].result()
                line.error = line.error or error
        if measured_job:
            measured, measured_error = read_measured(*measured_job.result())

    commit = {"head": git("rev-parse", "--short", "HEAD"), "describe": git("describe", "--always", "--dirty")}
    text, failed = record(lines, base, base_error, measured, commit, measured_error)
    args.record.write_text(text)
    print(text, end="")
    return 1 if failed or base_error or measured is None else 0


if __name__ == "__main__":
    sys.exit(main())
