from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context

import numpy as np
import pytest

from kuwirecalc.cells import characterise as ch
from kuwirecalc.cells import netlists, output
import spice_work

STEP = 0.01     # V, the output's step in the hand check


def test_levels_reach_past_both_rails():
    found = output.levels(1.8, 0.05)
    assert (found[0], found[-1], len(found)) == (-0.1, 1.9, 41)


@pytest.mark.parametrize("sense, edge, level", [("positive_unate", "rise", 1.8), ("positive_unate", "fall", 0.0),
                                                ("negative_unate", "rise", 0.0), ("negative_unate", "fall", 1.8)])
def test_final_levels_of_each_sense_and_edge(sense, edge, level):
    arc = {"pin": "A", "output": "Y", "sense": sense, "states": {"rise": {"B": 1}, "fall": {"B": 0}}}
    assert output.final_levels(["A", "B"], arc, edge, 1.8) == {"A": level, "B": 1.8 if edge == "rise" else 0.0}


def test_a_side_pin_without_a_level_fails():
    arc = {"pin": "A", "output": "Y", "sense": "negative_unate", "states": {"rise": {}, "fall": {}}}
    with pytest.raises(output.OutputError, match="no level for B"):
        output.final_levels(["A", "B"], arc, "rise", 1.8)


def test_output_capacitance_against_the_charge_of_a_small_step(kit, tmp_path):
    # inv_1 with its input low, so the pull-up holds the output, at 0.9 V
    cell = ch.cell_facts(kit, "sky130_fd_sc_hd__inv_1", "tt_025C_1v80")
    ports = netlists.ports(netlists.subcircuit(cell.name, kit.spice))
    arcs = [{"pin": "A", "output": "Y", "sense": "negative_unate", "states": {"rise": {}, "fall": {}}}]
    units = output.units_for(kit, cell, "tt_025C_1v80", "plain", tmp_path, kit.spice, ports, arcs)
    level = 0.9
    text = output.deck_text(output.Unit(**units[0])).replace(
        "vforce Y 0 dc 0 ac 1", f"vforce Y 0 pwl(0 {level} 200p {level} 205p {level + STEP})")
    with ProcessPoolExecutor(3, mp_context=get_context("spawn"), max_tasks_per_child=1) as pool:
        capacitance = pool.submit(output.run, units[0])
        current = pool.submit(output.run, units[1])
        step = pool.submit(spice_work.output_step, (text, str(tmp_path), {"level_a": 0.0}, 400e-12, 0.02e-12))
        capacitance, current, waves = capacitance.result(), current.result(), step.result()
    found = capacitance["points"][0]["values"][output.levels(1.8, output.CAPACITANCE_STEP).index(level)]

    # the step's charge, less the static current at the output's voltage, over the step and 45 ps after
    time, branch, voltage = waves["time"], waves["vforce#branch"], waves["y"]
    static = np.interp(voltage, output.levels(1.8, output.CURRENT_STEP), current["points"][0]["values"])
    keep = (time >= 190e-12) & (time <= 250e-12)
    charge = -np.trapezoid(branch[keep] - static[keep], time[keep])
    assert 0.2e-15 < found < 2e-15
    assert found == pytest.approx(charge / STEP, rel=0.03)
