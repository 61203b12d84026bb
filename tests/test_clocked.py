import math
import re

import pytest

from nyatile.cells.spice import subcircuit
from nyatile.comparator.study.clocked import run as study
from nyatile.comparator.circuit import comparator


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("X")]


def pair_gates(text, tag="XK1"):
    gates = {}
    for words in devices(text):
        if words[0].startswith(tag) and words[0][len(tag)] in "AB":
            gates.setdefault(words[1], set()).add(words[2])
    return gates


# CIRCUIT

def test_clocked_stage_keeps_the_cross_pairing(kit):
    text = subcircuit(comparator(kit, study.integrating(kit)))
    assert pair_gates(text) == {"i1p": {"vinp", "rn"}, "i1n": {"rp", "vinn"}}


def test_clocked_stage_has_no_multiplier_and_no_bias_port(kit):
    circuit = comparator(kit, study.integrating(kit))
    assert not re.search(r"\bm\s*=", subcircuit(circuit))
    assert "bias" not in circuit.ports


def test_later_clocked_stage_is_one_pair_on_the_first_stage_outputs(kit):
    text = subcircuit(comparator(kit, study.averaged_then_clocked(kit)))
    assert pair_gates(text, "XK2") == {"i2p": {"p1p"}, "i2n": {"p1n"}}


def test_probe_splits_the_pair_drains_from_the_integrating_nodes(kit):
    circuit = study.probed(kit, study.integrating(kit))
    drains = {device.nets["d"] for device in circuit.devices if device.name[:3] in ("K1A", "K1B")}
    assert drains == {"i1p_pair", "i1n_pair"}
    assert {"i1p", "i1n", "vddp", "vddi", "clks"} <= set(circuit.ports)


def test_unknown_kit_is_refused():
    class Kit:
        name = "nokit"

    with pytest.raises(study.StudyError, match="nokit"):
        study.setting(Kit())


def test_comparator_outside_the_array_is_refused():
    with pytest.raises(study.StudyError, match="outside"):
        study.references(1.1, 32)


# ENERGY FIGURES

def deck_log(**changes):
    figures = {"q_out_up": 1.5, "q_out_down": 0.0, "q_pre_up": -400e-15, "q_inv_up": -10e-15,
               "q_clk_up": -8e-15, "q_refill_p_up": 200e-15, "q_refill_n_up": 200e-15,
               "spread_up": 0.05, "spread_down": -0.03, "t_decision_up": 22.9e-9, "t_decision_down": 23.0e-9,
               "t_hand_up": 22.6e-9, "source_high_up": 0.5, "source_low_up": 0.01}
    figures.update(changes)
    return "\n".join(f"{name:20}=  {value:e} from=  1e-08 to=  2e-08" for name, value in figures.items()
                     if value is not None)


def test_energy_figures_add_the_parts(sky130):
    design = study.integrating(sky130)
    figures = study.energy_figures(sky130, "tt", design, deck_log())
    assert figures["energy_fj"] == pytest.approx(1.5 * 418)
    assert figures["gain"] == pytest.approx(0.08 / 0.04)
    assert figures["delay_ps"] == pytest.approx(975)


def test_energy_figures_refuse_a_missing_figure(sky130):
    with pytest.raises(study.StudyError, match="q_clk_up"):
        study.energy_figures(sky130, "tt", study.integrating(sky130), deck_log(q_clk_up=None))


def test_energy_figures_refuse_a_garbled_log(sky130):
    log = deck_log().replace("spread_down         =  -3.000000e-02", "spread_down         =  nonsense")
    with pytest.raises(study.StudyError, match="spread_down"):
        study.energy_figures(sky130, "tt", study.integrating(sky130), log)


def test_energy_figures_refuse_a_comparator_that_ignores_its_input(sky130):
    with pytest.raises(study.StudyError, match="does not follow"):
        study.energy_figures(sky130, "tt", study.integrating(sky130), deck_log(q_out_up=0.0))


@pytest.mark.parametrize("first, second", [(900.0, 1000.0), (1000.0, 900.0)])
def test_worst_delay_is_the_greater_in_either_order(first, second):
    assert study.worst(first, second) == 1000.0


def test_worst_refuses_a_figure_that_is_not_a_number():
    with pytest.raises(study.StudyError):
        study.worst(900.0, math.nan)


# BUDGET ARITHMETIC

def test_budget_limit_is_inclusive_and_just_past_it_fails():
    assert study.within(0.85, 0.85)
    assert not study.within(0.8501, 0.85)
    with pytest.raises(study.StudyError):
        study.within(None, 0.85)


def test_budget_energy_per_decision():
    assert study.budget_energy_fj(0.85) == pytest.approx(274.19, abs=0.01)


@pytest.mark.parametrize("points", [[(2.0, 120.0), (10.0, 280.0)], [(10.0, 280.0), (2.0, 120.0)]])
def test_fitting_area_meets_the_budget_on_the_line(points):
    area, zero, slope = study.fitting_area(points, 200.0)
    assert (area, zero, slope) == pytest.approx((6.0, 80.0, 20.0))


def test_fitting_area_is_zero_below_the_line():
    assert study.fitting_area([(2.0, 120.0), (10.0, 280.0)], 50.0)[0] == 0.0


@pytest.mark.parametrize("points", [[(2.0, 120.0)], [(2.0, 120.0), (2.0, 130.0)], [(2.0, 120.0), (10.0, None)],
                                    [(2.0, 280.0), (10.0, 120.0)]])
def test_fitting_area_refuses_a_line_it_cannot_use(points):
    with pytest.raises(study.StudyError):
        study.fitting_area(points, 200.0)


def test_pair_offset_of_the_split_area(kit):
    side = study.split_side(kit)
    share = study.setting(kit).split_pair_mv
    assert study.pair_offset_mv(kit, side * side) <= share < study.pair_offset_mv(kit, (side - 0.005) ** 2)
    with pytest.raises(study.StudyError):
        study.pair_offset_mv(kit, 0.0)
