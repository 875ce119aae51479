#!/usr/bin/env python3
"""Run one bench at one corner on a copy of the project, with or without a test patch, and compare."""
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"([A-Za-z_]\w*)=([-+0-9.eE]+)")


def copy_project(folder):
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split()
    for name in files:
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)


class RunFailed(RuntimeError):
    pass


def simulate(patch, bench, corner, samples, log, schematic=False, config="signoff/hall_fe.toml"):
    with tempfile.TemporaryDirectory(prefix="hall_variant_") as tmp:
        folder = Path(tmp) / "main"
        copy_project(folder)
        if patch:
            subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=folder, check=True)
        # A patched device of a drawn cell no longer matches its layout, so a
        # schematic run builds no layout and no extraction.
        targets = ["netlists", "sequencer"] if schematic else ["all"]
        subprocess.run(["make", "-s", *targets], cwd=folder, check=True, stdout=subprocess.DEVNULL)
        command = ["signoff", "sim", config, bench, "--corner", corner]
        if samples is not None:
            command += ["--samples", str(samples)]
        if schematic:
            command.append("--schematic")
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        log.write(f"$ {' '.join(command)}{' (patched with ' + patch + ')' if patch else ''}\n{run.stdout}{run.stderr}\n")
        if run.returncode:
            raise RunFailed(f"{bench} at {corner} failed{' with ' + patch if patch else ''}; see the log")
    return figures(run.stdout, bench, corner)


def figures(text, bench, corner):
    """The figures of the summary line that signoff sim prints for the bench, as "BENCH CORNER: a=1, b=2"."""
    found = {}
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            found.update((name, float(value)) for name, value in FIGURE.findall(line.split(":", 1)[1]))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default="signoff/hall_fe.toml", help="configuration that holds the corner")
    parser.add_argument("--samples", type=int)
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics of the drawn cells too")
    parser.add_argument("--patch", help="test patch for the variant; without it only the base is run")
    parser.add_argument("--patched-only", action="store_true", help="run the patched copy alone and record its figures")
    parser.add_argument("--figure", action="append", default=[], help="figure to compare (repeatable)")
    parser.add_argument("--limit", type=float, help="largest allowed change of each compared figure")
    parser.add_argument("--log", required=True, help="record of the run")
    args = parser.parse_args()
    if args.patched_only and not args.patch:
        parser.error("--patched-only needs --patch")

    with open(args.log, "w") as log:
        try:
            # with --patched-only the first and only run is the patched copy
            first = args.patch if args.patched_only else None
            base = simulate(first, args.bench, args.corner, args.samples, log, args.schematic, args.config)
            variant = (args.patch and not args.patched_only
                       and simulate(args.patch, args.bench, args.corner, args.samples, log, args.schematic, args.config))
        except RunFailed as error:
            raise SystemExit(str(error))
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        view = "schematic view" if args.schematic else "extracted view of the drawn cells, schematic view of the rest"
        lines = [f"bench {args.bench}, corner {args.corner}, samples {args.samples}, {view}, at {commit or 'an unknown commit'}"
                 + (f", patched with {args.patch}" if args.patched_only else "")]
        if not args.patch or args.patched_only:
            lines += [f"{name} = {value:.6g}" for name, value in base.items()]
            verdict = 0
        else:
            verdict = 0
            for name in args.figure:
                if name not in base or name not in variant:
                    lines.append(f"{name}: missing from the output")
                    verdict = 1
                    continue
                change = variant[name] - base[name]
                within = args.limit is None or abs(change) < args.limit
                verdict |= not within
                lines.append(f"{name}: base {base[name]:.6g}, with {args.patch} {variant[name]:.6g}, change {change:+.6g}"
                             + ("" if args.limit is None else f" ({'within' if within else 'OVER'} {args.limit:g})"))
        log.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return verdict


if __name__ == "__main__":
    sys.exit(main())
