#!/usr/bin/env python3
"""Table I of the paper on a cell as signoff simulates it, run by signoff as a command bench: prints
table1_right_rows (rows whose steering node, SUM and COUT are right) and table1_missing_rows (rows whose
steering node the netlist lacks, as on a layout where it is cut). An ngspice failure exits non-zero."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from edder import tableone  # noqa: E402

STEERING = {"FAS10_1": "x"}


def main(argv) -> int:
    if len(argv) != 2 or argv[1] not in STEERING:
        print(f"usage: table_one_bench.py CELL, CELL one of {', '.join(STEERING)}", file=sys.stderr)
        return 2
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"table_one_bench.py: {', '.join(missing)} not set; signoff runs this as a command bench", file=sys.stderr)
        return 2
    folder, header, netlist = (Path(os.environ[name]) for name in names[:3])
    cell = argv[1]
    try:
        rows = tableone.run(netlist, cell, STEERING[cell], folder / "tableone", vdd=float(os.environ["SIGNOFF_VDD"]),
                            header=header)
    except tableone.TableOneError as error:
        print(f"table_one_bench.py {cell}: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"* A={row.a} B={row.b} CI={row.ci}: {row.verdict}")
    print(f"table1_right_rows = {sum(row.verdict == 'right' for row in rows)}")
    print(f"table1_missing_rows = {sum(row.verdict == 'missing' for row in rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
