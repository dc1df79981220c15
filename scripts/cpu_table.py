#!/usr/bin/env python3
"""CPU seconds of every ngspice run under a signoff run folder, a row a bench and corner."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def gather(folder):
    rows = defaultdict(list)
    for log in sorted(Path(folder).glob("**/run.log")):
        parts = log.relative_to(folder).parts
        if len(parts) < 3:
            continue
        bench, run = parts[-3], parts[-2]
        corner = re.sub(r"_sample_\d+$", "", run)
        times = [float(value) for value in ANALYSIS.findall(log.read_text(errors="replace"))]
        if not times:
            raise SystemExit(f"cpu_table: {log} holds no analysis time, so that run did not finish")
        group = "/".join(parts[:-3])
        rows[(group, bench, corner, run != corner)].append(sum(times))
    return rows


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("folders", nargs="+", help="signoff run folders, such as build/signoff/lunro")
    options = arguments.parse_args(argv)
    total = 0.0
    print("| folder | bench | corner | runs | CPU s |")
    print("|---|---|---|---|---|")
    for folder in options.folders:
        if not Path(folder).is_dir():
            print(f"cpu_table: no folder {folder}", file=sys.stderr)
            return 1
        for (group, bench, corner, samples), times in sorted(gather(folder).items()):
            where = f"{Path(folder).name}/{group}" if group else Path(folder).name
            label = f"{corner}, samples" if samples else corner
            print(f"| {where} | {bench} | {label} | {len(times)} | {sum(times):.0f} |")
            total += sum(times)
    print(f"\ntotal: {total:.0f} CPU s, {total / 60:.1f} CPU min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
