#!/usr/bin/env python3
"""Input-referred noise contributions from the noise bench's detail files, largest first."""
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def table(path, count):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if match:
            values[match[1]] = float(match[2])
    if "gain_at_4mhz" not in values or "onoise_spectrum" not in values:
        raise SystemExit(f"{path}: no gain_at_4mhz or onoise_spectrum, so this is not a noise detail file")
    gain = values["gain_at_4mhz"]
    devices = {}
    for name, value in values.items():
        if name.startswith("onoise_") and name != "onoise_spectrum" and not name.endswith(("_thermal", "_1overf")):
            devices[name[len("onoise_"):]] = value
        elif name.startswith("onoise.") and name.rsplit(".", 1)[-1].startswith("msky130_"):
            devices[name[len("onoise."):]] = value
    rows = sorted(devices.items(), key=lambda item: -item[1])[:count]
    lines = [f"{path}: total {values['onoise_spectrum'] / gain * 1e9:.2f} nV/rtHz at the input, gain {gain:.4g} at 4 MHz"]
    lines += [f"  {name:60s} {value / gain * 1e9:7.2f} nV/rtHz" for name, value in rows]
    return "\n".join(lines)


if __name__ == "__main__":
    paths = sys.argv[1:]
    if not paths:
        raise SystemExit("usage: noise_table.py DETAIL_FILE ...")
    print("\n".join(table(path, 20) for path in paths))
