#!/usr/bin/env python3
"""usage: scripts/bench_speed.py [NAMES]; the build time of each cell and its characterisation's cost at each
corner (wall and CPU seconds, and device evaluations, Newton iterations times devices), one job at a time on
one core, from the recorded routing and the extracted netlists in build/ (run `make extract` first)"""
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edder import characterise, cli, record, rules, topology  # noqa: E402


def main(names) -> int:
    names = names or list(topology.load())
    corners = characterise.corners()
    records = record.load(None, set(topology.load()))
    print(f"{'cell':10} {'build s':>8} " + " ".join(f"{c.name + ' wall s/CPU s/evaluations':>40}" for c in corners))
    failed = False
    with tempfile.TemporaryDirectory() as scratch:
        for name in names:
            start = time.monotonic()
            out = Path(scratch) / "cells" / name
            summary = cli.build_one(name, None, out, records.get(name))
            built = time.monotonic() - start
            if summary[3]:
                print(f"{name}: {summary[3]}", file=sys.stderr)
                failed = True
                continue
            cell = topology.build_all(rules.load_for_layout(), None, [name])[name]
            times = []
            for corner in corners:
                netlist = ROOT / "build" / "extracted" / f"{name}.spice"
                start = time.monotonic()
                try:
                    result = characterise.run(cell, corner, netlist, Path(scratch) / "char" / corner.name / name)
                except characterise.CharacteriseError as error:
                    print(f"{name} at {corner.name}: {error}", file=sys.stderr)
                    failed = True
                    times.append("failed")
                    continue
                times.append(f"{time.monotonic() - start:.1f} / {result.cpu_s:.1f} / {result.evaluations:,}")
            print(f"{name:10} {built:8.1f} " + " ".join(f"{t:>40}" for t in times), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
