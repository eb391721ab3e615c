import itertools
from dataclasses import replace

import pytest

import fa_circuits as circuits

ROWS = list(itertools.product((0, 1), repeat=3))
BY_NAME = {candidate.name: candidate for candidate in circuits.CANDIDATES}


def rewired(candidate, name, **nodes):
    devices = tuple(replace(device, **nodes) if device.name == name else device for device in candidate.devices)
    return replace(candidate, devices=devices)


# logic

def test_table_one_rule_is_a_full_adder():
    for row in ROWS:
        assert circuits.table_one(*row) == (circuits.full_sum(*row), circuits.carry(*row))


@pytest.mark.parametrize("name", sorted(BY_NAME))
def test_candidate_is_a_full_adder_at_switch_level(name):
    assert circuits.logic_errors(BY_NAME[name]) == []


def test_carry_mux_on_the_wrong_input_is_caught():
    errors = circuits.logic_errors(rewired(BY_NAME["s10t_paper"], "MP5", source="ci"))
    assert any("cout" in error for error in errors)


def test_sum_mux_on_the_wrong_select_is_caught():
    errors = circuits.logic_errors(rewired(BY_NAME["s10t_tg"], "MN4", gate="xb"))
    assert any("shorted" in error for error in errors)


def test_mirror_with_swapped_carry_input_is_caught():
    errors = circuits.logic_errors(rewired(BY_NAME["fa_mirror"], "MN3", gate="a"))
    assert "fa_mirror 100: rails or pins shorted at (1, 0, 0)" in errors


def test_shorted_pins_raise():
    devices = (circuits.Device("MS", "n", "a", "vdd", "b", 0.15),)
    with pytest.raises(ValueError, match="shorted"):
        circuits.switch_levels(devices, (1, 0, 0))


def test_undriven_node_keeps_no_level():
    devices = (circuits.Device("MS", "n", "y", "b", "a", 0.15),)
    assert "y" not in circuits.switch_levels(devices, (1, 0, 0))
    assert circuits.switch_levels(devices, (1, 1, 0))["y"] == 1


# netlists

def test_transistor_counts():
    counts = {name: candidate.transistors for name, candidate in BY_NAME.items()}
    assert counts == {"s10t_paper": 18, "s10t_restored": 25, "s10t_tg": 26, "s10t_tg_drawn": 26, "fa_mirror": 28}
    assert circuits.CORE_TRANSISTORS == {
        "s10t_paper": 10, "s10t_restored": 17, "s10t_tg": 18, "s10t_tg_drawn": 18, "fa_mirror": 28,
    }


@pytest.mark.parametrize("name", sorted(BY_NAME))
def test_every_stage_names_existing_devices(name):
    candidate = BY_NAME[name]
    assert candidate.restores
    for restore in candidate.restores:
        for stage in restore.stages:
            assert len(candidate.stage_devices(stage)) == len(stage.devices)


def test_stage_with_missing_device_raises():
    stage = circuits.Stage("inverter", ("MNX", "MPX"), "y")
    with pytest.raises(ValueError, match="missing"):
        BY_NAME["s10t_tg"].stage_devices(stage)


def test_mirror_sum_stage_is_swept_in_the_six_mixed_states():
    assert len(circuits.SUM_STAGE.states) == 6
    assert (0, 0, 0) not in circuits.SUM_STAGE.states
    assert (1, 1, 1) not in circuits.SUM_STAGE.states


def test_device_names_are_unique():
    for candidate in circuits.CANDIDATES:
        names = [device.name for device in candidate.devices]
        assert len(names) == len(set(names))


# sizing

def test_sizing_scales_only_its_group():
    sized = circuits.sized(BY_NAME["s10t_tg"], {"muxes": 2}, "trial")
    widths = {device.name: device.width for device in sized.devices}
    assert widths["MN4"] == 0.30 and widths["MP4"] == 0.52
    assert widths["MRN"] == 0.15 and widths["MS2P"] == 0.62
    assert sized.name == "trial"


def test_sizing_keeps_minimum_width():
    sized = circuits.sized(BY_NAME["s10t_tg"], {"buffers": 0.4}, "trial")
    widths = {device.name: device.width for device in sized.devices}
    assert widths["MS1N"] == circuits.MIN_WIDTH
    assert widths["MS2P"] == 0.25


def test_sizing_rounds_to_grid():
    sized = circuits.sized(BY_NAME["s10t_tg"], {"muxes": 1.5}, "trial")
    widths = {device.name: device.width for device in sized.devices}
    assert widths["MN4"] == 0.225 and widths["MP4"] == 0.39


def test_sizing_unknown_group_raises():
    with pytest.raises(ValueError, match="keeper"):
        circuits.sized(BY_NAME["s10t_tg"], {"keeper": 2}, "trial")


# layout widths

S20 = circuits.sized(BY_NAME["s10t_tg"], {"core": 2}, circuits.DRAWN_REFERENCE)


def test_drawn_cell_connects_as_s10t_tg():
    pairs = circuits.counterparts(circuits.DRAWN, S20)
    assert len(pairs) == 26
    assert all(device.group == match.group for device, match in pairs)


def test_drawn_widths_are_s20_floored_to_a_contact():
    for device, match in circuits.counterparts(circuits.DRAWN, S20):
        if device.name.endswith("buf2_p"):
            assert (match.width, device.width) == (0.62, 0.625)
        else:
            assert device.width == max(match.width, circuits.DRAWN_FLOOR)


def test_counterpart_with_swapped_channel_nodes_is_found():
    swapped = rewired(circuits.DRAWN, "Mxnor_n1", drain="ci", source="x")
    names = dict((device.name, match.name) for device, match in circuits.counterparts(swapped, S20))
    assert names["Mxnor_n1"] == "MN1"


def test_device_without_counterpart_raises():
    with pytest.raises(ValueError, match="Msum_n1 has 0 counterparts"):
        circuits.counterparts(rewired(circuits.DRAWN, "Msum_n1", gate="b"), S20)


def test_shared_counterpart_raises():
    devices = tuple(
        replace(device, drain="sm", gate="x", source="a") if device.name == "Msum_n2" else device
        for device in circuits.DRAWN.devices
    )
    with pytest.raises(ValueError, match="share"):
        circuits.counterparts(replace(circuits.DRAWN, devices=devices), S20)


def test_missing_device_raises():
    shorter = replace(circuits.DRAWN, devices=circuits.DRAWN.devices[1:])
    with pytest.raises(ValueError, match="25 devices"):
        circuits.counterparts(shorter, S20)


# stimulus

def test_walk_covers_every_transition_once():
    walk = circuits.euler_walk()
    pairs = list(zip(walk, walk[1:]))
    assert len(walk) == 57
    assert len(set(pairs)) == 56
    assert all(before != after for before, after in pairs)
    assert walk[0] == (0, 0, 0)
