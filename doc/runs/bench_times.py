#!/usr/bin/env python3
"""Core time of each testbench of a signoff run, from its run folders' file times.

python3 doc/runs/bench_times.py build/signoff/channel/spec

A run starts when signoff writes its run.sp and ends with the newest file of
its folder (the post script's log, where there is one). With one simulation
a core, the sum over a testbench's runs is its core time.
"""

import sys
from collections import defaultdict
from pathlib import Path


def runs(spec):
    for deck in sorted(Path(spec).glob("*/*/run.sp")):
        folder = deck.parent
        newest = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
        yield folder.parent.name, folder.name, newest - deck.stat().st_mtime


def main(argv):
    if len(argv) != 1 or not Path(argv[0]).is_dir():
        print("usage: bench_times.py SIGNOFF_SPEC_FOLDER", file=sys.stderr)
        return 1
    found = list(runs(argv[0]))
    if not found:
        print(f"error: no run folders under {argv[0]}", file=sys.stderr)
        return 1

    # testbench and kind of run (corners, a swept parameter, mismatch samples)
    totals = defaultdict(lambda: [0, 0.0])
    for bench, name, seconds in found:
        kind = "samples" if "_sample_" in name else ("swept" if "_" in name else "corners")
        totals[bench, kind][0] += 1
        totals[bench, kind][1] += seconds

    print(f"{'testbench':10} {'runs':>12} {'count':>6} {'core s':>8} {'per run':>8}")
    for (bench, kind), (count, seconds) in sorted(totals.items()):
        print(f"{bench:10} {kind:>12} {count:6d} {seconds:8.0f} {seconds / count:8.1f}")
    print(f"{'all':10} {'':>12} {len(found):6d} {sum(item[2] for item in found):8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
