#!/usr/bin/env python3
"""CPU seconds of every ngspice run and of the flow under a signoff run folder, a row a bench and corner."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)|flow CPU seconds = ([0-9.eE+-]+)")


def gather(folder):
    rows = defaultdict(list)
    logs = sorted(Path(folder).glob("**/run.log")) + sorted(Path(folder).glob("**/command.log"))
    for log in logs:
        parts = log.relative_to(folder).parts
        if len(parts) < 3:
            continue
        bench, run = parts[-3], parts[-2]
        corner = re.sub(r"_sample_\d+$", "", run)
        times = [float(ngspice or flow) for ngspice, flow in ANALYSIS.findall(log.read_text(errors="replace"))]
        group = "/".join(parts[:-3])
        # a deck that runs its analyses from .control without rusage prints no time
        rows[(group, bench, corner, run != corner)].append(sum(times) if times else None)
    return rows


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("folders", nargs="+", help="signoff run folders, such as build/signoff/lunro")
    options = arguments.parse_args(argv)
    total = 0.0
    unreported = 0
    print("| folder | bench | corner | runs | CPU s |")
    print("|---|---|---|---|---|")
    for folder in options.folders:
        if not Path(folder).is_dir():
            print(f"cpu_table: no folder {folder}", file=sys.stderr)
            return 1
        for (group, bench, corner, samples), times in sorted(gather(folder).items()):
            where = f"{Path(folder).name}/{group}" if group else Path(folder).name
            label = f"{corner}, samples" if samples else corner
            known = [time for time in times if time is not None]
            missing = len(times) - len(known)
            shown = f"{sum(known):.0f}" + (f" ({missing} runs print no time)" if missing else "")
            print(f"| {where} | {bench} | {label} | {len(times)} | {shown} |")
            total += sum(known)
            unreported += missing
    print(f"\ntotal: {total:.0f} CPU s, {total / 60:.1f} CPU min" + (f", {unreported} runs without a time" if unreported else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
