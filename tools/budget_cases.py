#!/usr/bin/env python3
"""Matched groups of the offset budget, and the sensitivity patches drawn from the schematics."""
import argparse
import difflib
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCHES = Path("tests/cases/budget")

GATE_SHIFT_MV = 2.0
LENGTH_SHIFT_PERCENT = 1.0
WIDTH_SHIFT_PERCENT = 1.0

# key, group, cell, shifted instance, like elements in the group (both sides)
GROUPS = [
    ("gm1_pair", "GM1 input pair", "gm_core", "M1a", 2),
    ("gm2_pair", "GM2 input pair", "gm_core", "M2a", 2),
    ("gm_tails", "GM1 tail against GM2 tail", "gm_core", "Mtail1", 2),
    ("gm1_source_res", "GM1 source resistors", "gm_core", "Rsa1", 2),
    ("gm2_source_res", "GM2 source resistors", "gm_core", "Rsa2", 2),
    ("fixed_sinks", "fixed sinks", "fold_cascode", "Msa", 2),
    ("fixed_sink_res", "fixed-sink degeneration", "fold_cascode", "Rsa", 2),
    ("cm_sinks", "common-mode sinks", "fold_cascode", "Mka", 2),
    ("cm_sink_res", "common-mode sink degeneration", "fold_cascode", "Rka", 2),
    ("inner_ncas", "inner NMOS cascodes", "fold_cascode", "Mnca", 2),
    ("outer_ncas", "outer NMOS cascodes", "fold_cascode", "Mn2a", 2),
    ("pmos_cascodes", "PMOS cascodes", "fold_cascode", "Mpca", 2),
    ("pmos_loads", "PMOS loads", "fold_cascode", "Mla", 2),
    ("chopper_a", "chopper A switches (NMOS)", "fold_cascode", "Mnsa", 4),
    ("chopper_b", "chopper B switches (PMOS)", "fold_cascode", "Mpsa", 4),
    ("output_nmos", "output NMOS devices", "out_stage", "Moa", 2),
    ("output_loads", "output PMOS loads", "out_stage", "Mla", 2),
    ("miller_caps", "Miller capacitors", "out_stage", "Cca", 2),
    ("nulling_res", "nulling resistors", "out_stage", "Rza", 2),
    ("cm_caps", "common-mode capacitors", "out_stage", "Cma", 2),
    ("cmfb_pair", "common-mode feedback pair", "out_stage", "Mca", 2),
    ("cmfb_tails", "common-mode feedback tails", "out_stage", "Mt1", 2),
    ("rf_halves", "RF halves", "rstring", "Rfp[98:0]", 2),
    ("tap_t100", "t100-to-t400 tap sections", "rstring", "Rmp0[2:0]", 8),
    ("tap_t400", "t400-to-centre tap sections", "rstring", "Rgp0", 8),
    ("string_caps", "string capacitors", "rstring", "Cfp", 2),
    ("level_shift_sinks", "level-shift half sinks", "rstring", "Mls1", 2),
    ("sense_switches", "sense switches of phase 0 (NMOS)", "spin_matrix", "Mnsp0", 2),
    ("gm2_chopper_400", "GM2 input chopper, gain 400 (NMOS)", "chop_fb", "Mna400p", 4),
    ("gm2_chopper_100", "GM2 input chopper, gain 100 (NMOS)", "chop_fb", "Mna100p", 4),
    ("gm2_series_res", "GM2 gain-400 series resistors", "chop_fb", "Rs400p", 2),
]

INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]+)\} (?P<x>-?[\d.]+) (?P<y>-?[\d.]+) (?P<rot>\d) (?P<flip>\d) \{(?P<attributes>.*)\}\s*$")
ATTRIBUTE = re.compile(r"(\w+)=(\"(?:[^\"\\]|\\.)*\"|\S+)")
PLACED = re.compile(r"^[CT] \{[^}]*\} (-?[\d.]+) (-?[\d.]+)")
PIN_BOX = re.compile(r"^B 5 (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) \{[^}]*name=(\w+)")
BUS = re.compile(r"\[(\d+):(\d+)\]$")


class CaseError(RuntimeError):
    pass


@dataclass
class Element:
    cell: str
    name: str
    symbol: str
    model: str
    kind: str
    width: float
    length: float
    mult: float
    units: int
    line: int


@dataclass
class Case:
    key: str
    group: str
    copies: int
    element: Element

    @property
    def patch(self):
        return PATCHES / f"{self.key}.patch"


def symbol_folders():
    folders = [Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"]
    xschem = shutil.which("xschem")
    if xschem:
        folders.append(Path(xschem).resolve().parent.parent / "share/xschem/xschem_library")
    folders += [Path("/usr/local/share/xschem/xschem_library"), Path("/usr/share/xschem/xschem_library")]
    return folders


def symbol_pins(symbol):
    for folder in symbol_folders():
        path = folder / symbol
        if path.is_file():
            pins = {}
            for line in path.read_text().splitlines():
                match = PIN_BOX.match(line)
                if match:
                    x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
                    pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
            return pins
    raise CaseError(f"symbol {symbol} not found in {', '.join(str(folder) for folder in symbol_folders())}")


def place(instance, point):
    """Where a symbol's pin lands on the sheet, with xschem's rotation and flip."""
    px, py = point
    x = -px if int(instance["flip"]) else px
    rotated = {0: (x, py), 1: (-py, x), 2: (-x, -py), 3: (py, -x)}[int(instance["rot"]) % 4]
    return round(float(instance["x"]) + rotated[0], 3), round(float(instance["y"]) + rotated[1], 3)


def attributes(text):
    return {key: value.strip('"') for key, value in ATTRIBUTE.findall(text)}


def find_instance(lines, name):
    found = []
    for number, line in enumerate(lines):
        match = INSTANCE.match(line)
        if match and attributes(match["attributes"]).get("name") == name:
            found.append((number, match))
    if len(found) != 1:
        raise CaseError(f"{len(found)} instances named {name}")
    return found[0]


def element(cell, name, root=ROOT):
    lines = (root / "xschem" / f"{cell}.sch").read_text().splitlines()
    number, match = find_instance(lines, name)
    values = attributes(match["attributes"])
    symbol = match["symbol"]
    model = values.get("model", Path(symbol).stem)
    if model.startswith(("nfet", "pfet")):
        kind = "mos"
    elif model.startswith("res_"):
        kind = "res"
    elif model.startswith("cap_mim"):
        kind = "cap"
    else:
        raise CaseError(f"{cell} {name}: no shift for model {model}")
    bus = BUS.search(name)
    units = abs(int(bus[1]) - int(bus[2])) + 1 if bus else 1
    try:
        return Element(cell, name, symbol, model, kind, float(values["W"]), float(values["L"]),
                       float(values.get("mult", values.get("MF", 1))), units, number)
    except (KeyError, ValueError) as error:
        raise CaseError(f"{cell} {name}: unreadable W, L or mult ({error})") from None


def cases(root=ROOT):
    return [Case(key, group, copies, element(cell, name, root)) for key, group, cell, name, copies in GROUPS]


def scaled(value, percent):
    return f"{value * (1 + percent / 100):.6g}"


def set_attribute(line, key, value):
    changed, count = re.subn(rf"(?<=[{{ ]){key}=[^\s}}]+", f"{key}={value}", line, count=1)
    if not count:
        raise CaseError(f"no {key}= in {line[:60]}")
    return changed


def free_corner(lines):
    xs, ys = [], []
    for line in lines:
        match = PLACED.match(line)
        if match:
            xs.append(float(match[1]))
            ys.append(float(match[2]))
    return (int(max(xs)) // 100 + 20) * 100, (int(min(ys)) // 100) * 100


def shifted_lines(case, lines):
    part = case.element
    lines = list(lines)
    number, match = find_instance(lines, part.name)

    if part.kind == "res":
        lines[number] = set_attribute(lines[number], "L", scaled(part.length, LENGTH_SHIFT_PERCENT))
        return lines
    if part.kind == "cap":
        lines[number] = set_attribute(lines[number], "W", scaled(part.width, WIDTH_SHIFT_PERCENT))
        return lines

    gate = place(match, symbol_pins(part.symbol)["G"])
    labels = [index for index, line in enumerate(lines)
              if (found := INSTANCE.match(line)) and found["symbol"] == "devices/lab_pin.sym" and place(found, (0, 0)) == gate]
    if len(labels) != 1:
        raise CaseError(f"{part.cell} {part.name}: {len(labels)} labels on the gate at {gate}")
    net = attributes(INSTANCE.match(lines[labels[0]])["attributes"])["lab"]
    shifted = "budget_gate"
    if any(f"lab={shifted}" in line for line in lines):
        raise CaseError(f"{part.cell} already has a net {shifted}")
    lines[labels[0]] = set_attribute(lines[labels[0]], "lab", shifted)

    # source and its labels placed clear of the drawing, so that xschem joins no other pin
    x, y = free_corner(lines)
    pins = symbol_pins("devices/vsource.sym")
    plus = (x + pins["p"][0], y + pins["p"][1])
    minus = (x + pins["m"][0], y + pins["m"][1])
    lines += [
        f"C {{devices/vsource.sym}} {x} {y} 0 0 {{name=Vbudget value={GATE_SHIFT_MV:g}m savecurrent=false}}",
        f"C {{devices/lab_pin.sym}} {plus[0]:g} {plus[1]:g} 0 0 {{name=lbudget1 sig_type=std_logic lab={shifted}}}",
        f"C {{devices/lab_pin.sym}} {minus[0]:g} {minus[1]:g} 0 0 {{name=lbudget2 sig_type=std_logic lab={net}}}",
    ]
    return lines


def describe(case):
    part = case.element
    if part.kind == "mos":
        return f"the gate of {part.cell} {part.name} {GATE_SHIFT_MV:g} mV above its net"
    if part.kind == "res":
        return f"{part.cell} {part.name} {LENGTH_SHIFT_PERCENT:g} % longer (L {part.length:g} to {scaled(part.length, LENGTH_SHIFT_PERCENT)})"
    return f"{part.cell} {part.name} {WIDTH_SHIFT_PERCENT:g} % wider (W {part.width:g} to {scaled(part.width, WIDTH_SHIFT_PERCENT)})"


def patch_text(case, root=ROOT):
    path = f"xschem/{case.element.cell}.sch"
    before = (root / path).read_text().splitlines(keepends=True)
    after = [line + "\n" for line in shifted_lines(case, [line.rstrip("\n") for line in before])]
    header = (f"Sensitivity case of the offset budget ({case.group}), not a product change:\n"
              f"{describe(case)}.\n"
              f"Generated by tools/budget_cases.py from {path}; make offset-budget applies it to a copy.\n\n")
    return header + "".join(difflib.unified_diff(before, after, f"a/{path}", f"b/{path}"))


def write(folder, root=ROOT):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.patch"):
        old.unlink()
    for case in cases(root):
        (folder / case.patch.name).write_text(patch_text(case, root))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / PATCHES, help="folder for the patches, emptied of old ones")
    args = parser.parse_args()
    try:
        write(args.out)
    except (CaseError, OSError) as error:
        raise SystemExit(f"budget patches: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
