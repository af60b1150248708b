import re
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES
from kuwirecalc.cells.receiver import bins
from kuwirecalc.stage import receiver, receiver_nets as checks
from kuwirecalc.stage.receiver_nets import Error, NetError

VDD = 1.8
LIBRARY = "sky130_fd_sc_hd__"
INPUTS = {LIBRARY + "nand3_1": ("A", "B", "C"), LIBRARY + "a221oi_2": ("A1", "A2", "B1", "B2", "C1"),
          LIBRARY + "mux2i_1": ("A0", "A1", "S"), LIBRARY + "o2bb2a_1": ("A1_N", "A2_N", "B1", "B2"),
          LIBRARY + "xor2_4": ("A", "B"), LIBRARY + "buf_8": ("A",), LIBRARY + "inv_1": ("A",),
          LIBRARY + "nand2_1": ("A", "B")}


# the nets file

def test_committed_nets_expand_to_every_receiver_pin():
    nets, sample, cases = checks.read_nets(CASES / "receiver_nets.toml", INPUTS)

    # drivers, wires, fanouts, receiver pins, input slews
    assert len(nets) == 2 * 4 * 2 * 21 * 2
    assert len(set(nets)) == len(nets)
    assert {(net.cell, net.pin) for net in nets} == {(cell, pin) for cell, pins in INPUTS.items() for pin in pins}

    assert len(sample) == 8 and len(set(sample)) == 8
    assert all(net in nets for net in sample)

    assert len(cases) == 1
    assert cases[0].case and cases[0].load_factor == 4
    assert all(net.load_factor == 1 for net in nets + sample)


SMALL = {LIBRARY + "nand2_1": ("A", "B")}

SET = """[set]
drivers = ["nand2_1 A"]
wires = [["met1", 100]]
fanouts = [1]
input_slews_ps = [30]
receivers = ["nand2_1"]
"""

SAMPLE = """[[sample]]
driver = "nand2_1 A"
layer = "met1"
length_um = 100
fanout = 1
receiver = "nand2_1 B"
input_slew_ps = 30
"""

CASE = """[[case]]
name = "a long wire"
driver = "nand2_1 A"
layer = "li1"
length_um = 500
fanout = 2
receiver = "nand2_1 A"
input_slew_ps = 100
"""


def test_small_nets_file_reads(tmp_path):
    """The file that every broken file below starts from."""
    path = tmp_path / "nets.toml"
    path.write_text(SET + SAMPLE + CASE)
    nets, sample, cases = checks.read_nets(path, SMALL)
    assert len(nets) == 2 and sample == [nets[1]]
    assert cases[0].name.endswith("(a long wire)") and cases[0].length == 500


@pytest.mark.parametrize("text, message", [
    (SAMPLE + CASE, r"needs a \[set\]"),
    (SET + SAMPLE + "[extra]\nkey = 1\n", r"not \['extra'\]"),
    (SET + SAMPLE + "load = 2\n" + CASE, r"\[\[sample\]\] 1: unknown keys \['load'\]"),
    (SET + SAMPLE.replace("input_slew_ps = 30", "input_slew_ps = 300") + CASE, "not in the set"),
    (SET + SAMPLE + CASE.replace('name = "a long wire"\n', ""), "a case needs a name"),
    (SET + SAMPLE.replace("nand2_1 B", "nand2_1 C") + CASE, "has no input pin C"),
    (SET + SAMPLE + CASE.replace("length_um = 500", "length_um = -500"), "must be positive"),
    ("[set\n" + SET, "nets.toml"),
], ids=["no set", "unknown table", "unknown sample key", "sample outside the set", "case without a name",
        "unknown receiver pin", "negative length", "garbled"])
def test_broken_nets_file_fails(tmp_path, text, message):
    path = tmp_path / "nets.toml"
    path.write_text(text)
    with pytest.raises(NetError, match=message):
        checks.read_nets(path, SMALL)


def test_missing_nets_file_fails(tmp_path):
    with pytest.raises(NetError, match="no such file"):
        checks.read_nets(tmp_path / "absent.toml", SMALL)


# Elmore delay of the wire

def test_elmore_of_two_unequal_sections_with_a_far_load():
    """Half of each section's capacitance lies at either end of its resistance."""
    sections = [(100.0, 2e-15), (300.0, 4e-15)]
    expected = 100.0 * (1e-15 + 4e-15 + 5e-15) + 300.0 * (2e-15 + 5e-15)
    assert checks.elmore(sections, 5e-15) == pytest.approx(expected, rel=1e-12, abs=0)


def test_elmore_without_sections_is_zero():
    assert checks.elmore([], 5e-15) == 0.0


# pwl points of the receiver model

DISTANCES = bins(VDD)
CHARGES = [1e-15 * (1.7 * distance + 0.4 * distance ** 2) for distance in DISTANCES]


def points(text):
    values = [float(value) for value in text.split(", ")]
    return np.array(values[0::2]), np.array(values[1::2])


def extended(volts, stored):
    """The table by hand, with one more point 0.5 V past either rail at the slope of that end."""
    low = (stored[1] - stored[0]) / (volts[1] - volts[0])
    high = (stored[-1] - stored[-2]) / (volts[-1] - volts[-2])
    return ([-0.5, *volts, VDD + 0.5], [stored[0] - (volts[0] + 0.5) * low, *stored,
                                         stored[-1] + (VDD + 0.5 - volts[-1]) * high])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_deck_charge_is_the_stored_charge_extended_past_the_rails(edge):
    if edge == "rise":
        volts, stored = list(DISTANCES), list(CHARGES)
    else:
        # the charge still held at v is the total less what was given back from VDD down to v
        volts = [VDD - distance for distance in reversed(DISTANCES)]
        stored = [CHARGES[-1] - charge for charge in reversed(CHARGES)]
    expected_volts, expected_charges = extended(volts, stored)

    found_volts, found_charges = points(receiver.charge_pwl(*receiver.stored_charge(DISTANCES, CHARGES, VDD, edge), VDD))
    assert found_volts == pytest.approx(expected_volts, abs=1e-6)
    assert found_charges == pytest.approx(expected_charges, rel=1e-8, abs=1e-27)
    assert found_volts[0] == -0.5 and found_volts[-1] == VDD + 0.5
    assert np.all(np.diff(found_volts) > 0) and np.all(np.diff(found_charges) > 0)


# the bound

def error(reference, value, net="nand3_1.A li1 20 um", edge="rise", quantity="delay"):
    return Error(net, LIBRARY + "nand2_1", "A", "", "receiver", edge, quantity, reference, value)


@pytest.mark.parametrize("sign", [1, -1], ids=["slow", "fast"])
@pytest.mark.parametrize("reference, miss, within", [
    (100e-12, 4.99e-12, True),
    (100e-12, 5.01e-12, False),
    (10e-12, 1.99e-12, True),
    (10e-12, 2.01e-12, False),
], ids=["5% inside", "5% past", "2 ps inside", "2 ps past"])
def test_bound_is_5_percent_or_2_ps_whichever_is_larger(sign, reference, miss, within):
    found = error(reference, reference + sign * miss)
    assert found.share() == pytest.approx(miss / max(0.05 * reference, 2e-12), rel=1e-9, abs=0)
    assert found.within is within


def test_worst_takes_the_larger_share_in_either_order():
    small, large = error(100e-12, 102e-12), error(100e-12, 96e-12, edge="fall")
    assert checks.worst([small, large]) is large
    assert checks.worst([large, small]) is large


def test_worst_of_no_errors_fails():
    with pytest.raises(NetError):
        checks.worst([])


# comparison

def test_compare_pairs_each_model_edge_and_quantity_with_the_reference():
    """Every figure differs, so an exchanged model, edge or quantity would not match."""
    net = {"name": "buf_8.A met1 100 um 1x nand3_1.B 30 ps", "net": {"cell": LIBRARY + "nand3_1", "pin": "B", "case": ""}}
    figures = {
        "reference": {"rise": (10e-12, 11e-12), "fall": (12e-12, 13e-12)},
        "liberty": {"rise": (20e-12, 21e-12), "fall": (22e-12, 23e-12)},
        "receiver": {"rise": (30e-12, 31e-12), "fall": (32e-12, 33e-12)},
    }
    point = {"name": net["name"], **figures, "looked_up": {"rise": 25e-12, "fall": 26e-12}}
    errors = checks.compare([{"nets": [net]}], [{"points": [point]}])

    expected = {
        ("liberty", "rise", "delay", 10e-12, 20e-12), ("liberty", "rise", "slew", 11e-12, 21e-12),
        ("liberty", "fall", "delay", 12e-12, 22e-12), ("liberty", "fall", "slew", 13e-12, 23e-12),
        ("receiver", "rise", "delay", 10e-12, 30e-12), ("receiver", "rise", "slew", 11e-12, 31e-12),
        ("receiver", "fall", "delay", 12e-12, 32e-12), ("receiver", "fall", "slew", 13e-12, 33e-12),
    }
    assert len(errors) == len(expected)
    assert {(found.model, found.edge, found.quantity, found.reference, found.value) for found in errors} == expected
    assert {(found.net, found.cell, found.pin, found.case) for found in errors} == {
        (net["name"], LIBRARY + "nand3_1", "B", "")}


# the deck

def table(index):
    return [1e-15 * distance * (1.5 + 0.2 * index) for distance in DISTANCES]


def deck_net(index, cell, pin, ports, levels, fanout, rise_tables, fall_tables):
    return {"name": f"net {index}", "net": {"cell": LIBRARY + cell, "pin": pin, "fanout": fanout},
            "receiver_ports": ports, "receiver_levels": levels, "receiver_outputs": ["Y"], "output_load": 5e-15,
            "sections": [(100.0, 2e-15), (300.0, 4e-15)], "liberty": {"rise": 2.3e-15, "fall": 2.1e-15},
            "tables": {"rise": [table(place) for place in range(rise_tables)],
                       "fall": [table(place) for place in range(fall_tables)]}}


UNIT = checks.Unit(
    name="nand3_1.A met1 100 um 30 ps, part 1", corner="tt_025C_1v80", folder="unused", models="/kit/models.lib",
    spice="/kit/cells.spice", process="tt", vdd=VDD, temp=25.0, thresholds={}, driver=LIBRARY + "nand3_1",
    driver_pin="A", driver_ports=["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], driver_levels={"B": 1, "C": 1},
    first_edge="fall", slew=30e-12,
    nets=[deck_net(0, "nand2_1", "A", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], {"B": 1}, 1, 3, 2),
          deck_net(1, "nand3_1", "C", ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], {"A": 1, "B": 1}, 2, 2, 2)])


def test_deck_fills_every_field():
    assert not re.search(r"\{[A-Z_]+\}", checks.deck_text(UNIT))


def test_deck_has_one_real_receiver_line_per_receiver():
    text = checks.deck_text(UNIT)
    assert re.findall(r"^xrx_(\d+_\d+) ", text, re.M) == ["0_0", "1_0", "1_1"]


def test_deck_model_charge_starts_with_the_fanout():
    text = checks.deck_text(UNIT)
    found = re.findall(r"^c_model_(\d+_(?:rise|fall)) far_\1 0 q='(\d+)\*\(", text, re.M)
    assert sorted(found) == [("0_fall", "1"), ("0_rise", "1"), ("1_fall", "2"), ("1_rise", "2")]
    assert len(re.findall(r"^c_model_", text, re.M)) == 4


def test_deck_has_one_weight_parameter_per_table():
    text = checks.deck_text(UNIT)
    found = re.findall(r"^\.param .*$", text, re.M)
    names = [name for line in found for name in re.findall(r"\b(w_\d+_(?:rise|fall)_\d+)=0\b", line)]
    assert sorted(names) == sorted(["w_0_rise_0", "w_0_rise_1", "w_0_rise_2", "w_0_fall_0", "w_0_fall_1",
                                    "w_1_rise_0", "w_1_rise_1", "w_1_fall_0", "w_1_fall_1"])


def test_deck_with_an_unconnected_driver_port_fails():
    with pytest.raises(NetError, match="left for the output"):
        checks.deck_text(replace(UNIT, driver_levels={"B": 1}))
