import numpy as np
import pytest
from liberty.parser import parse_liberty

from kuwirecalc.cells import characterise, measure
from conftest import CASES

HEADER = (CASES / "header.lib").read_text()
UNEQUAL = CASES / "header_unequal.lib"


def parsed(text):
    return parse_liberty(text)


def test_header_thresholds():
    marks = measure.thresholds(parsed(HEADER))
    assert marks.output_rise == 0.5 and marks.slew_upper_fall == 0.8
    assert marks.time_unit == 1e-9 and marks.capacitance_unit == 1e-12
    assert marks.ramp(0.6e-9, True) == pytest.approx(1e-9)


def test_a_header_with_eight_unequal_thresholds_is_read_field_by_field():
    marks = measure.read_thresholds(UNEQUAL)
    expected = {
        "input_rise": 0.45, "input_fall": 0.55, "output_rise": 0.40, "output_fall": 0.60,
        "slew_lower_rise": 0.10, "slew_upper_rise": 0.90, "slew_lower_fall": 0.30, "slew_upper_fall": 0.70,
        "derate": 0.8, "time_unit": 1e-12, "capacitance_unit": 1e-15,
    }
    assert set(expected) == set(measure.Thresholds.__dataclass_fields__)
    for name, value in expected.items():
        assert getattr(marks, name) == pytest.approx(value, rel=1e-12), name


def test_rise_and_fall_slews_under_unequal_thresholds_by_hand():
    # Straight edges on a 1 ps grid, so that each crossing falls on a straight segment. The output
    # rises over 2 ns and falls over 1 ns, so the 10% to 90% and the 30% to 70% pairs give
    # different slews on either edge.
    marks = measure.read_thresholds(UNEQUAL)
    vdd, ns = 1.8, 1e-9
    axis = np.linspace(0.0, 5 * ns, 5001)
    rising_input = vdd * np.clip((axis - 1 * ns) / ns, 0.0, 1.0)
    rising_output = vdd * np.clip((axis - 1.5 * ns) / (2 * ns), 0.0, 1.0)
    falling_input = vdd - rising_input
    falling_output = vdd - vdd * np.clip((axis - 1.6 * ns) / ns, 0.0, 1.0)

    # rise: input at 45% at 1.45 ns, output at 40% at 2.3 ns, 10% to 90% over 1.6 ns
    delay, slew = characterise.measure_edge(axis, rising_input, rising_output, vdd, marks, True, True, 0.0)
    assert delay == pytest.approx(0.85 * ns, rel=1e-6), "rise delay differs from the 45% to 40% time by hand"
    assert slew == pytest.approx(1.6 * ns / 0.8, rel=1e-6), "rise slew differs from the 10% to 90% time by hand"

    # fall: input at 55% at 1.45 ns, output at 60% at 2.0 ns, 70% to 30% over 0.4 ns
    delay, slew = characterise.measure_edge(axis, falling_input, falling_output, vdd, marks, False, False, 0.0)
    assert delay == pytest.approx(0.55 * ns, rel=1e-6), "fall delay differs from the 55% to 60% time by hand"
    assert slew == pytest.approx(0.4 * ns / 0.8, rel=1e-6), "fall slew differs from the 70% to 30% time by hand"


def test_missing_threshold_fails():
    text = HEADER.replace("    slew_upper_threshold_pct_fall : 80.0;\n", "")
    with pytest.raises(measure.MeasureError, match="slew_upper_threshold_pct_fall"):
        measure.thresholds(parsed(text))


def test_unknown_time_unit_fails():
    with pytest.raises(measure.MeasureError, match="time_unit"):
        measure.thresholds(parsed(HEADER.replace('"1ns"', '"1fortnight"')))


def test_thresholds_out_of_order_fail():
    text = HEADER.replace("slew_lower_threshold_pct_rise : 20.0", "slew_lower_threshold_pct_rise : 85.0")
    with pytest.raises(measure.MeasureError, match="lower threshold"):
        measure.thresholds(parsed(text))


def test_shipped_header(kit):
    marks = measure.read_thresholds(kit.liberty("tt_025C_1v80"))
    assert (marks.input_rise, marks.slew_lower_rise, marks.slew_upper_rise, marks.derate) == (0.5, 0.2, 0.8, 1.0)


def test_crossing_just_inside_the_end():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 0.2, 0.4, 0.9])
    assert measure.crossing(time, voltage, 0.899, True) == pytest.approx(2.998)


def test_crossing_just_past_the_end():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 0.2, 0.4, 0.9])
    assert measure.crossing(time, voltage, 0.901, True) is None


def test_crossing_direction_and_start():
    time = np.arange(6.0)
    voltage = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 0.0])
    assert measure.crossing(time, voltage, 0.5, True) == pytest.approx(0.5)
    assert measure.crossing(time, voltage, 0.5, False) == pytest.approx(1.5)
    assert measure.crossing(time, voltage, 0.5, True, after=1.0) == pytest.approx(2.5)


def test_edge_falling_slew():
    time = np.linspace(0, 10, 1001)
    voltage = np.clip(1.0 - (time - 2.0) / 5.0, 0.0, 1.0)
    delay, slew = measure.edge(time, voltage, 1.0, False, 0.0, 1.0, (0.5, 0.2, 0.8))
    assert delay == pytest.approx(3.5) and slew == pytest.approx(3.0)


def test_charge_sign():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, -2e-6)
    assert measure.charge(time, current, 0, 1e-9) == pytest.approx(2e-15)


@pytest.mark.parametrize("derate", ["0.0", "-0.6"])
def test_a_derate_of_zero_or_less_fails_and_names_it(derate):
    text = HEADER.replace("slew_derate_from_library : 1.0", f"slew_derate_from_library : {derate}")
    with pytest.raises(measure.MeasureError, match="slew_derate_from_library"):
        measure.thresholds(parsed(text))


@pytest.mark.parametrize("scale", ["0.0", "-1.0", "nan", "inf", "one"])
def test_a_load_unit_scale_that_is_not_positive_fails_and_names_it(scale):
    text = HEADER.replace('capacitive_load_unit (1.0, "pf")', f'capacitive_load_unit ({scale}, "pf")')
    with pytest.raises(measure.MeasureError, match="capacitive_load_unit scale"):
        measure.thresholds(parsed(text))


def test_a_small_positive_load_unit_scale_is_taken():
    text = HEADER.replace('capacitive_load_unit (1.0, "pf")', 'capacitive_load_unit (0.001, "pf")')
    assert measure.thresholds(parsed(text)).capacitance_unit == pytest.approx(1e-15, rel=1e-12)


def test_a_small_positive_derate_is_taken():
    text = HEADER.replace("slew_derate_from_library : 1.0", "slew_derate_from_library : 0.001")
    assert measure.thresholds(parsed(text)).derate == 0.001


def test_a_crossing_never_lies_before_its_start():
    # the first sample after the start is already past the level, and the waveform never comes back
    assert measure.crossing([0, 2], [0, 1], 0.25, True, after=1.0) is None
    # a later crossing in the same direction is the one found
    assert measure.crossing([0, 2, 3, 4], [0, 1, 0, 1], 0.25, True, after=1.0) == pytest.approx(3.25)
    # a crossing in the interval that holds the start, but after it, stays
    assert measure.crossing([0, 2], [0, 1], 0.75, True, after=1.0) == pytest.approx(1.5)
