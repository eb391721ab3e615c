#!/usr/bin/env python3
"""Run the XOR2/XNOR2 schematic study and write reports/xor_study.md."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import circuits
import measure
import report

REPOSITORY = Path(__file__).resolve().parents[2]
BUILD = REPOSITORY / "build" / "study" / "xor"
REPORT = REPOSITORY / "reports" / "xor_study.md"
WORKERS = 3
RUN_LIMIT = 600


class RunError(Exception):
    pass


def simulate(folder, deck):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(circuits.spiceinit())
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "ngspice.log", "w") as log:
        try:
            completed = subprocess.run(
                ["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                stdout=log, stderr=subprocess.STDOUT, timeout=RUN_LIMIT,
            )
        except subprocess.TimeoutExpired:
            raise RunError(f"{folder}: ngspice did not finish") from None
    if completed.returncode != 0:
        raise RunError(f"{folder}: ngspice exited {completed.returncode}")


def threshold_run(point):
    deck, outputs = circuits.threshold_deck(point)
    folder = BUILD / f"threshold_{point.name}"
    simulate(folder, deck)
    names = [f"v({node})" for node in outputs.values()]
    sweep = measure.read_wrdata(folder / "dc.txt", names, stop=point.vdd)
    return {
        stage: measure.switching_threshold(sweep["scale"], sweep[f"v({node})"])
        for stage, node in outputs.items()
    }


def transient_run(candidate, point, drive, walk):
    deck, probes, stop = circuits.transient_deck(candidate, point, drive, walk)
    folder = BUILD / f"{candidate.name}_{point.name}_{drive}"
    simulate(folder, deck)
    return measure.read_wrdata(folder / "tran.txt", [f"v({node})" for node in probes], stop=stop)


def main():
    walk = circuits.euler_walk()
    BUILD.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        threshold_jobs = {point: pool.submit(threshold_run, point) for point in circuits.POINTS}
        transient_jobs = {
            (candidate.name, point.name, drive): pool.submit(transient_run, candidate, point, drive, walk)
            for drive in circuits.DRIVES
            for candidate in circuits.CANDIDATES
            for point in circuits.POINTS
        }
        thresholds = {point.name: job.result() for point, job in threshold_jobs.items()}
        traces = {key: job.result() for key, job in transient_jobs.items()}

    results, pins = {}, {}
    for candidate in circuits.CANDIDATES:
        for point in circuits.POINTS:
            stage = [
                thresholds[point.name][circuits.stage_node(candidate, state)]
                for state in candidate.stage_states
            ]
            for drive in circuits.DRIVES:
                trace = traces[candidate.name, point.name, drive]
                results[candidate.name, point.name, drive] = measure.evaluate(
                    trace, "v(y)", f"v({candidate.restore})", walk, circuits.PERIOD, point.vdd,
                    candidate.function, candidate.restore_function, stage,
                )
                if drive != "ideal":
                    levels = []
                    for pin, column in (("a", 0), ("b", 1)):
                        levels += measure.vector_levels(
                            trace["scale"], trace[f"v({pin})"], walk, circuits.PERIOD,
                            lambda a, b, column=column: (a, b)[column],
                        )
                    pins[candidate.name, point.name, drive] = measure.worst_levels(levels)

    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(report.render(walk, results, pins))
    print(report.summary(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
