#!/usr/bin/env python3
"""Per-sample figures of two signoff sim runs of one bench, and their differences."""
import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def sample_figures(prefix, samples):
    """Figures of PREFIX_sample_N/post.log for N = 1 to samples; a missing log gives an empty entry."""
    runs = {}
    for sample in range(1, samples + 1):
        log = Path(f"{prefix}_sample_{sample}") / "post.log"
        runs[sample] = figures(log) if log.is_file() else {}
    return runs


def compare(first, second, limits):
    """Table lines and a verdict of 0 when every figure is present and differs by less than its limit."""
    lines, verdict = [], 0
    for name, limit in limits:
        lines.append(f"{name}: sample, first, second, second minus first")
        largest = None
        for sample in first:
            a, b = first[sample].get(name), second.get(sample, {}).get(name)
            if a is None or b is None:
                lines.append(f"  {sample:2d}  missing")
                verdict = 1
                continue
            change = b - a
            lines.append(f"  {sample:2d}  {a:10.4f}  {b:10.4f}  {change:+9.4f}")
            if largest is None or abs(change) > abs(largest):
                largest = change
        if largest is None:
            lines.append(f"{name}: no sample in both runs")
            verdict = 1
            continue
        within = limit is None or abs(largest) < limit
        verdict |= not within
        lines.append(f"{name}: largest difference {largest:+.4f}"
                     + ("" if limit is None else f" ({'under' if within else 'NOT under'} {limit:g})"))
    return lines, verdict


def figure_limit(text):
    name, _, limit = text.partition(":")
    return name, float(limit) if limit else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first", help="run folder prefix of the first run, without _sample_N")
    parser.add_argument("second", help="run folder prefix of the second run")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--figure", action="append", type=figure_limit, required=True,
                        help="NAME or NAME:LIMIT, a figure to compare and the largest difference allowed (repeatable)")
    args = parser.parse_args(argv)

    lines, verdict = compare(sample_figures(args.first, args.samples), sample_figures(args.second, args.samples),
                             args.figure)
    print(f"first: {args.first}\nsecond: {args.second}")
    print("\n".join(lines))
    return verdict


if __name__ == "__main__":
    sys.exit(main())
