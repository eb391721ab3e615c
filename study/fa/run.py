#!/usr/bin/env python3
"""Run the full adder schematic study and write reports/fa_study.md."""

import itertools
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import fa_circuits as circuits
import fa_measure as measure
import fa_report as report

REPOSITORY = Path(__file__).resolve().parents[2]
BUILD = REPOSITORY / "build" / "study" / "fa"
REPORT = REPOSITORY / "reports" / "fa_study.md"
WORKERS = 3
RUN_LIMIT = 300

RESTORED = ("s10t_restored", "s10t_tg")
COLD = "ss_m40"
SIZING = {
    "core": (1, 2),
    "restorer": (1, 2),
    "muxes": (1, 1.5, 2),
    "buffers": (0.5, 1, 1.5),
}


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Nominal:
    supply: float
    inputs: float
    duration: float
    delay: float = None
    vector: int = None
    output: str = None
    failure: str = None

    @property
    def power(self):
        return (self.supply + self.inputs) / self.duration

    @property
    def pdp(self):
        return None if self.failure else self.power * self.delay


@dataclass
class Study:
    results: dict
    pins: dict
    nominals: dict
    observed: dict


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


def threshold_run(folder, point, candidates):
    deck, outputs = circuits.threshold_deck(point, candidates)
    simulate(folder, deck)
    names = [f"v({node})" for node in outputs.values()]
    sweep = measure.read_wrdata(folder / "dc.txt", names, stop=point.vdd)
    return {
        key: measure.switching_threshold(sweep["scale"], sweep[f"v({node})"])
        for key, node in outputs.items()
    }


def outputs():
    return {f"v({output})": function for output, function in circuits.FUNCTIONS.items()}


def evaluate(candidate, point, trace, thresholds, walk):
    restores = []
    for restore in candidate.restores:
        stages = {
            stage.name: [
                thresholds[circuits.stage_key(candidate, restore, stage, state)] for state in stage.states
            ]
            for stage in restore.stages
        }
        restores.append((f"v({restore.node})", restore.function, stages))
    return measure.evaluate(trace, outputs(), restores, walk, circuits.PERIOD, point.vdd)


def nominal(trace, point, walk):
    pins = [f"v({pin})" for pin in circuits.PINS]
    supply, inputs = measure.walk_energy(
        trace, "i(vdd)", point.vdd, {f"v({pin})": f"i(v{pin})" for pin in circuits.PINS},
    )
    energy = dict(supply=supply, inputs=inputs, duration=len(walk) * circuits.PERIOD)

    # A cell with wrong vectors has no delay, and the report says why.
    try:
        delay, vector, output = measure.worst_delay(trace, pins, outputs(), walk, circuits.PERIOD, point.vdd)
    except measure.MeasureError as error:
        return Nominal(**energy, failure=str(error))
    return Nominal(**energy, delay=delay, vector=vector, output=output[2:-1])


def observe(trace, walk):
    return {
        node: measure.worst_levels(
            measure.vector_levels(trace["scale"], trace[f"v({node})"], walk, circuits.PERIOD, function)
        )
        for node, function in (("x", circuits.steering), ("xb", circuits.steering_bar))
        if f"v({node})" in trace
    }


def transient_run(folder, candidate, point, drive, walk, thresholds):
    """Figures of one transient. The trace is dropped here, so that hundreds of runs fit in memory."""
    deck, probes, stop = circuits.transient_deck(candidate, point, drive, walk)
    simulate(folder, deck)
    trace = measure.read_wrdata(folder / "tran.txt", probes, stop=stop)
    figures = {
        "result": evaluate(candidate, point, trace, thresholds, walk),
        "observed": observe(trace, walk),
    }
    if drive == "ideal" and point.name == circuits.NOMINAL:
        figures["nominal"] = nominal(trace, point, walk)
    if drive != "ideal":
        figures["pins"] = measure.pin_levels(trace, [f"v({pin})" for pin in circuits.PINS], walk, circuits.PERIOD)
    return figures


def thresholds_of(pool, folder, candidates):
    jobs = {
        point.name: pool.submit(threshold_run, folder / f"threshold_{point.name}", point, candidates)
        for point in circuits.POINTS
    }
    return {name: job.result() for name, job in jobs.items()}


def every_run():
    return [(point, drive) for drive in circuits.DRIVES for point in circuits.POINTS]


def study(pool, folder, candidates, walk, thresholds, runs, found=None):
    """Levels for each candidate at the (point, drive) runs given, and power and delay at the nominal point."""
    jobs = {
        (candidate.name, point.name, drive): pool.submit(
            transient_run, folder / f"{candidate.name}_{point.name}_{drive}", candidate, point, drive, walk,
            thresholds[point.name],
        )
        for point, drive in runs
        for candidate in candidates
    }

    found = found or Study({}, {}, {}, {})
    for (name, point, drive), job in jobs.items():
        figures = job.result()
        found.results[name, point, drive] = figures["result"]
        found.observed[name, point, drive] = figures["observed"]
        if "nominal" in figures:
            found.nominals[name] = figures["nominal"]
        if "pins" in figures:
            found.pins[name, point, drive] = figures["pins"]
    return found


def sweep(pool, walk, variants, required=()):
    """Screen every sizing point, then check the passing ones at the other runs in order of PDP until one holds.

    The required sizing points are run at every point and drive in any case.
    """
    folder = BUILD / "sizing"
    if folder.exists():
        shutil.rmtree(folder)
    candidates = {name: variant for name, (variant, _) in variants.items()}
    thresholds = thresholds_of(pool, folder, list(candidates.values()))
    by_name = {point.name: point for point in circuits.POINTS}
    screen = [(by_name[circuits.NOMINAL], "ideal")] + [(by_name[COLD], drive) for drive in circuits.DRIVES]
    rest = [run for run in every_run() if run not in screen]

    found = study(pool, folder, list(candidates.values()), walk, thresholds, screen)
    passing = [
        name for name in candidates
        if found.nominals[name].pdp and not report.failures(found.results, name)
    ]
    for name in sorted(passing, key=lambda name: found.nominals[name].pdp):
        study(pool, folder, [candidates[name]], walk, thresholds, rest, found)
        if report.holds(found.results, name):
            break

    # s10t_tg_drawn is compared with s20 at every run, whichever point the sweep chose
    for name in required:
        missing = [run for run in rest if (name, run[0].name, run[1]) not in found.results]
        if missing:
            study(pool, folder, [candidates[name]], walk, thresholds, missing, found)
    return found


def base_for_sizing(main):
    holding = [name for name in RESTORED if report.holds(main.results, name) and main.nominals[name].pdp]
    if holding:
        return min(holding, key=lambda name: main.nominals[name].pdp), True
    return max(RESTORED, key=lambda name: report.cold_margin(main.results, name)), False


def sizing_variants(base):
    groups = list(SIZING)
    variants = {}
    for index, values in enumerate(itertools.product(*(SIZING[group] for group in groups)), start=1):
        multipliers = dict(zip(groups, values))
        variants[f"{base.name}_s{index:02d}"] = (circuits.sized(base, multipliers, f"{base.name}_s{index:02d}"),
                                                 multipliers)
    return variants


def main():
    walk = circuits.euler_walk()
    errors = [error for candidate in circuits.CANDIDATES for error in circuits.logic_errors(candidate)]
    for vector in itertools.product((0, 1), repeat=3):
        if circuits.table_one(*vector) != (circuits.full_sum(*vector), circuits.carry(*vector)):
            errors.append(f"Table I rule is wrong at {''.join(map(str, vector))}")
    if errors:
        print("\n".join(errors), file=sys.stderr)
        return 1
    BUILD.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        thresholds = thresholds_of(pool, BUILD, circuits.CANDIDATES)
        main = study(pool, BUILD, circuits.CANDIDATES, walk, thresholds, every_run())
        by_name = {candidate.name: candidate for candidate in circuits.CANDIDATES}
        base, held = base_for_sizing(main)
        variants = sizing_variants(by_name[base])
        sizing = sweep(pool, walk, variants, [name for name in variants if name == circuits.DRAWN_REFERENCE])

    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(report.render(walk, main, base, held, variants, sizing))
    print(report.summary(walk, main, base, held, variants, sizing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
