import importlib.util
from pathlib import Path

import pytest

import fa_circuits as circuits
import fa_measure as measure

spec = importlib.util.spec_from_file_location("fa_run", Path(__file__).with_name("run.py"))
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

VDD = 1.2


def result(wrong=0, margin=0.4):
    node = measure.NodeResult("v(x)", 1.0, 0.0, "inverter", 0.6, margin)
    return measure.Result(wrong, 0, VDD, 0.0, 1.0, (node,))


def study(margins, pdps):
    """Both restored variants, each failing ss -40 C with the inv_1 drive where its margin is not positive."""
    results, nominals = {}, {}
    for name in run.RESTORED:
        for point in circuits.POINTS:
            for drive in circuits.DRIVES:
                cold = point.name == run.COLD and drive == "inv_1"
                results[name, point.name, drive] = result(margin=margins[name] if cold else 0.4)
        nominals[name] = run.Nominal(supply=pdps[name] * 1e-3, inputs=0.0, duration=1e-3, delay=1.0)
    return run.Study(results, {}, nominals, {})


@pytest.mark.parametrize("order", [1, -1])
def test_sizing_takes_least_pdp_of_the_holding_variants(order):
    pdps = dict(zip(run.RESTORED, (4e-15, 3e-15)[::order]))
    base, held = run.base_for_sizing(study(dict.fromkeys(run.RESTORED, 0.3), pdps))
    assert held
    assert base == min(pdps, key=pdps.get)


def test_sizing_skips_a_variant_that_fails():
    margins = dict(zip(run.RESTORED, (0.3, -0.01)))
    pdps = dict(zip(run.RESTORED, (4e-15, 3e-15)))
    assert run.base_for_sizing(study(margins, pdps)) == (run.RESTORED[0], True)


@pytest.mark.parametrize("order", [1, -1])
def test_without_a_holder_sizing_takes_best_cold_margin(order):
    margins = dict(zip(run.RESTORED, (-0.02, -0.01)[::order]))
    base, held = run.base_for_sizing(study(margins, dict.fromkeys(run.RESTORED, 3e-15)))
    assert not held
    assert base == max(margins, key=margins.get)


def test_failed_delay_has_no_pdp():
    nominal = run.Nominal(supply=1e-12, inputs=1e-13, duration=1e-7, failure="sum does not switch")
    assert nominal.pdp is None
    assert nominal.power == pytest.approx(1.1e-5)


def test_sizing_grid_stays_within_forty_points():
    base = {candidate.name: candidate for candidate in circuits.CANDIDATES}["s10t_tg"]
    variants = run.sizing_variants(base)
    assert len(variants) <= 40
    assert all(len(values) in (2, 3) for values in run.SIZING.values())
    assert {group for _, multipliers in variants.values() for group in multipliers} == set(run.SIZING)
