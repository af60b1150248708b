import math
import re

import pytest

from conftest import CASES
from kuwirecalc.cells.measure import Thresholds
from kuwirecalc.stage import driver

LIBRARY = CASES / "driver_arc.lib"
CELL, ARC = "case_inv", "A->Y negative_unate"
NS, PF = 1e-9, 1e-12
# the case library's tables in ns and pF, as driver_arc.lib writes them
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
CELL_RISE = [[0.020, 0.060, 0.420], [0.035, 0.078, 0.450], [0.100, 0.160, 0.600]]
RISE_TRANSITION = [[0.030, 0.090, 0.650], [0.045, 0.100, 0.660], [0.200, 0.260, 0.800]]
CELL_FALL = [[0.015, 0.045, 0.300], [0.028, 0.060, 0.330], [0.090, 0.130, 0.470]]
FALL_TRANSITION = [[0.020, 0.060, 0.450], [0.035, 0.072, 0.470], [0.150, 0.190, 0.600]]


@pytest.fixture(scope="module")
def library():
    return driver.read(LIBRARY)


def tables(library, edge="rise"):
    return driver.lookup(library, CELL, ARC, edge)


def by_hand_table(values, slew, load):
    """Bilinear interpolation on the case table in ns and pF, its last intervals extended past the grid."""
    row = 0 if slew <= SLEWS[1] else 1
    column = 0 if load <= LOADS[1] else 1
    u = (slew - SLEWS[row]) / (SLEWS[row + 1] - SLEWS[row])
    v = (load - LOADS[column]) / (LOADS[column + 1] - LOADS[column])
    return ((1 - u) * (1 - v) * values[row][column] + u * (1 - v) * values[row + 1][column]
            + (1 - u) * v * values[row][column + 1] + u * v * values[row + 1][column + 1])


def by_hand_slope(delay, slew, load):
    """The slope of the parabola rule, worked out on the case table in ns/pF."""
    row = next(i for i in range(2) if SLEWS[i] <= slew <= SLEWS[i + 1])
    share = (slew - SLEWS[row]) / (SLEWS[row + 1] - SLEWS[row])
    column = [delay[row][j] + share * (delay[row + 1][j] - delay[row][j]) for j in range(3)]
    left = (column[1] - column[0]) / (LOADS[1] - LOADS[0])
    right = (column[2] - column[1]) / (LOADS[2] - LOADS[1])
    h1, h2 = LOADS[1] - LOADS[0], LOADS[2] - LOADS[1]
    middle = (h2 * left + h1 * right) / (h1 + h2)
    if load <= LOADS[0]:
        return left
    if load >= LOADS[2]:
        return right
    if load <= LOADS[1]:
        return left + (middle - left) * (load - LOADS[0]) / h1
    return middle + (right - middle) * (load - LOADS[1]) / h2


# the one lookup

def test_lookup_takes_each_edge_from_its_own_tables(library):
    fall = tables(library, "fall")
    rise = tables(library, "rise")
    assert fall.delay[2][1] == pytest.approx(CELL_FALL[2][1] * NS)
    assert fall.slew[0][2] == pytest.approx(FALL_TRANSITION[0][2] * NS)
    assert rise.delay[2][1] == pytest.approx(CELL_RISE[2][1] * NS)
    assert rise.delay != fall.delay


def test_lookup_follows_the_tables_when_rise_and_fall_are_exchanged(tmp_path):
    text = LIBRARY.read_text()
    swapped = (text.replace("cell_rise", "@delay").replace("cell_fall", "cell_rise").replace("@delay", "cell_fall")
               .replace("rise_transition", "@slew").replace("fall_transition", "rise_transition")
               .replace("@slew", "fall_transition"))
    path = tmp_path / "swapped.lib"
    path.write_text(swapped)
    other = driver.read(path)
    assert driver.lookup(other, CELL, ARC, "rise").delay[2][1] == pytest.approx(CELL_FALL[2][1] * NS)
    assert driver.lookup(other, CELL, ARC, "fall").delay[2][1] == pytest.approx(CELL_RISE[2][1] * NS)


def test_missing_cell_arc_or_edge_fails(library):
    with pytest.raises(driver.DriverError, match="no cell case_nand; cells are case_inv"):
        driver.lookup(library, "case_nand", ARC, "rise")
    with pytest.raises(driver.DriverError, match="case_inv has no arc B->Y negative_unate; its arcs are A->Y"):
        driver.lookup(library, CELL, "B->Y negative_unate", "rise")
    with pytest.raises(driver.DriverError, match="unknown edge 'up'"):
        driver.lookup(library, CELL, ARC, "up")


@pytest.mark.parametrize("old, new, message", [
    ('            fall_transition ("delay_3x3") {', '            other_table ("delay_3x3") {', "no fall_transition"),
    ('"0.02, 0.06, 0.42"', '"0.02, 0.06"', "do not fill its index"),
    ('index_2 ("0.001, 0.01, 0.1");', 'index_2 ("0.001, 0.01, zero");', "unreadable index_2"),
    ("slew_derate_from_library : 1.0;", "", "slew_derate_from_library"),
    # a template that we cannot place is named
    ('variable_2 : "total_output_net_capacitance";', 'variable_2 : "output_net_length";',
     "template delay_3x3 has variables input_net_transition, output_net_length"),
    ('variable_2 : "total_output_net_capacitance";\n', "", "template delay_3x3 has variables input_net_transition, "),
    ('cell_rise ("delay_3x3")', 'cell_rise ("delay_4x4")', "names template delay_4x4, which the library does not define"),
])
def test_garbled_library_fails(tmp_path, old, new, message):
    text = LIBRARY.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(driver.DriverError, match=message):
        driver.read(path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_a_table_value_that_is_not_a_finite_number_fails_and_names_its_table(tmp_path, value):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBRARY.read_text().replace('"0.02, 0.06, 0.42"', f'"0.02, {value}, 0.42"', 1))
    with pytest.raises(driver.DriverError, match=f"{CELL} {ARC}: cell_rise holds a value that is not a finite number"):
        driver.read(path)


@pytest.mark.parametrize("attribute", ["timing_sense", "related_pin"])
def test_a_timing_group_without_its_sense_or_pin_fails_and_names_it(tmp_path, attribute):
    text = LIBRARY.read_text()
    line = re.search(rf"^\s*{attribute} : [^;]*;\n", text, re.M).group(0)
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(line, "", 1))
    with pytest.raises(driver.DriverError, match=f"{CELL} pin Y: a timing group has no {attribute}"):
        driver.read(path)


@pytest.mark.parametrize("scale", ["0.0", "-1.0"])
def test_a_load_unit_of_zero_or_less_fails_at_read(tmp_path, scale):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBRARY.read_text().replace('capacitive_load_unit (1.0, "pf")', f'capacitive_load_unit ({scale}, "pf")'))
    with pytest.raises(driver.DriverError, match="capacitive_load_unit scale"):
        driver.read(path)


# the template's order

SWAPPED_TEMPLATE = ('variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";')


def load_first(text):
    """The case library written with the load as the template's first variable: each table's
    indexes exchanged and its values transposed, so that it means what the original means."""
    text = text.replace('variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";',
                        SWAPPED_TEMPLATE)

    def transposed(found):
        rows = [[value.strip() for value in row.split(",")] for row in re.findall(r'"([^"]*)"', found.group(3))]
        columns = ", \\\n                    ".join(f'"{", ".join(column)}"' for column in zip(*rows))
        return f'index_1 ("{found.group(2)}");\n                index_2 ("{found.group(1)}");\n' \
               f'                values ({columns});'

    return re.sub(r'index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);', transposed, text,
                  flags=re.S)


def test_a_template_with_the_load_first_is_read_transposed(tmp_path):
    path = tmp_path / "load_first.lib"
    path.write_text(load_first(LIBRARY.read_text()))
    assert 'index_2 ("0.01, 0.1, 1")' in path.read_text()
    other = driver.read(path)
    for edge in driver.EDGES:
        assert driver.lookup(other, CELL, ARC, edge) == tables(driver.read(LIBRARY), edge)
    found = driver.thevenin(driver.lookup(other, CELL, ARC, "rise"), 0.055 * NS, 0.004 * PF)
    assert found == driver.thevenin(tables(driver.read(LIBRARY)), 0.055 * NS, 0.004 * PF)


def test_a_swapped_template_over_unchanged_data_changes_the_tables(tmp_path):
    path = tmp_path / "swapped.lib"
    path.write_text(LIBRARY.read_text().replace(
        'variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";',
        SWAPPED_TEMPLATE))
    rise = driver.lookup(driver.read(path), CELL, ARC, "rise")
    assert rise.slews == pytest.approx([load * NS for load in LOADS])
    assert rise.loads == pytest.approx([slew * PF for slew in SLEWS])
    assert rise.delay[0][2] == pytest.approx(CELL_RISE[2][0] * NS)
    assert rise.delay[2][0] == pytest.approx(CELL_RISE[0][2] * NS)


def test_missing_library_fails(tmp_path):
    with pytest.raises(driver.DriverError, match="no Liberty file"):
        driver.read(tmp_path / "none.lib")


# the load slope and rd

@pytest.mark.parametrize("slew, load", [
    (0.055, 0.004),     # off the grid in both axes
    (0.7, 0.05),        # the last interval of both axes
    (0.1, 0.01),        # a grid point
    (0.7, 0.2),         # past the last load
    (0.055, 0.0005),    # before the first load
])
def test_rd_is_ln2_times_the_slope_by_hand(library, slew, load):
    expected = math.log(2) * by_hand_slope(CELL_RISE, slew, load) * 1e3
    found = driver.thevenin(tables(library), slew * NS, load * PF)
    assert found.rd == pytest.approx(expected, rel=1e-9)


def test_slope_off_the_grid_by_hand_figure(library):
    # column at 0.055 ns: 0.0275, 0.069, 0.435 ns; secants 4.6111 and 4.0667 ns/pF; 4.5616 at 0.01 pF
    assert driver.delay_slope(tables(library), 0.055 * NS, 0.004 * PF) == pytest.approx(4594.6, rel=1e-4)


def test_the_slope_is_continuous_across_a_grid_load(library):
    below = driver.delay_slope(tables(library), 0.3 * NS, 0.01 * PF * (1 - 1e-9))
    above = driver.delay_slope(tables(library), 0.3 * NS, 0.01 * PF * (1 + 1e-9))
    assert above == pytest.approx(below, rel=1e-6)


def test_intrinsic_delay_extends_the_first_interval(library):
    # 0.02 - 0.001 * (0.06 - 0.02) / 0.009 ns at the first slew
    assert driver.intrinsic_delay(tables(library), 0.01 * NS) == pytest.approx((0.02 - 0.04 / 9) * NS)


# the ramp

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slew, load", [(0.055, 0.004), (0.7, 0.05), (0.7, 0.2)])
def test_fit_gives_back_the_table_delay_and_slew(library, edge, slew, load):
    found = driver.thevenin(tables(library, edge), slew * NS, load * PF)
    marks = found.marks
    assert found.dt > 0
    # the ramp search stops within ROOT_TOLERANCE
    assert found.t0 + driver.crossing(marks.delay, found.dt, found.tau) == \
        pytest.approx(found.delay, rel=0, abs=driver.ROOT_TOLERANCE)
    assert driver.ramp_slew(marks, found.dt, found.tau) == \
        pytest.approx(found.slew * marks.derate, rel=0, abs=driver.ROOT_TOLERANCE)

    # the ramp behind rd into the load, crossed by bisection on its closed form
    def output(time):
        if time <= 0:
            return 0.0
        if time <= found.dt:
            return (time + found.tau * math.expm1(-time / found.tau)) / found.dt
        return 1 - found.tau / found.dt * math.expm1(found.dt / found.tau) * math.exp(-time / found.tau)

    def reaches(share):
        low, high = 0.0, found.dt + 50 * found.tau
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if output(middle) < share else (low, middle)
        return (low + high) / 2

    delay_table, slew_table = (CELL_RISE, RISE_TRANSITION) if edge == "rise" else (CELL_FALL, FALL_TRANSITION)
    assert found.t0 + reaches(marks.delay) == \
        pytest.approx(by_hand_table(delay_table, slew, load) * NS, rel=0, abs=driver.ROOT_TOLERANCE)
    assert reaches(marks.upper) - reaches(marks.lower) == \
        pytest.approx(by_hand_table(slew_table, slew, load) * NS * marks.derate, rel=0, abs=driver.ROOT_TOLERANCE)


def crafted(slew_over_step):
    """A table whose delay is linear in load, with the slew a set multiple of a step through rd."""
    slope = 4e3
    rd = math.log(2) * slope
    loads = (1e-15, 1e-14, 1e-13)
    delay = tuple(tuple(10e-12 + slope * load for load in loads) for _ in range(2))
    slew = tuple(tuple(slew_over_step * rd * load * math.log(4) for load in loads) for _ in range(2))
    marks = driver.Marks(0.5, 0.2, 0.8, 1.0)
    return driver.EdgeTables("case_inv", ARC, "fall", (1e-11, 1e-10), loads, delay, slew, marks)


def test_a_slew_shorter_than_a_step_through_rd_fails():
    with pytest.raises(driver.DriverError) as raised:
        driver.thevenin(crafted(0.999), 2e-11, 5e-14)
    message = str(raised.value)
    for part in ("case_inv", ARC, "fall edge", "input slew 20 ps", "load 50 fF", "no ramp of zero or more length"):
        assert part in message


def test_a_slew_just_longer_than_a_step_leaves_a_short_ramp():
    found = driver.thevenin(crafted(1.001), 2e-11, 5e-14)
    # the slew grows with the square of a short ramp: 1.387 RC at dt = RC / 2 against 1.386 RC at zero
    assert 0 < found.dt < found.tau


def test_a_delay_that_falls_with_load_fails():
    table = crafted(2.0)
    falling = tuple(tuple(reversed(row)) for row in table.delay)
    with pytest.raises(driver.DriverError, match="does not grow with load"):
        driver.thevenin(driver.EdgeTables(*[falling if name == "delay" else getattr(table, name)
                                             for name in driver.EdgeTables.__dataclass_fields__]), 2e-11, 5e-14)


def test_negative_load_fails(library):
    with pytest.raises(driver.DriverError, match="not negative"):
        driver.thevenin(tables(library), 0.05 * NS, -1e-15)


def test_response_by_hand():
    # a step through one time constant: 1 - 1/e; a ramp alone at half its length: one half
    assert driver.response(1.0, 0.0, 1.0) == pytest.approx(1 - math.exp(-1))
    assert driver.response(0.5, 1.0, 0.0) == pytest.approx(0.5)
    # a ramp as long as the time constant, at its end: 1 - (1 - 1/e)
    assert driver.response(1.0, 1.0, 1.0) == pytest.approx(math.exp(-1))
    assert driver.crossing(0.5, 0.0, 2.0) == pytest.approx(2 * math.log(2))
    assert driver.ramp_slew(driver.Marks(0.5, 0.2, 0.8, 1.0), 0.0, 1.0) == pytest.approx(math.log(4))


def test_edge_marks_mirror_a_fall():
    thresholds = Thresholds(0.5, 0.5, 0.5, 0.4, 0.2, 0.8, 0.1, 0.7, 1.0, 1e-9, 1e-12)
    fall = driver.edge_marks(thresholds, "fall")
    assert (fall.delay, fall.lower, fall.upper) == pytest.approx((0.6, 0.3, 0.9))
    rise = driver.edge_marks(thresholds, "rise")
    assert (rise.delay, rise.lower, rise.upper) == pytest.approx((0.5, 0.2, 0.8))


@pytest.mark.spice
def test_fit_against_ngspice(library, tmp_path):
    """A second simulation of the solved ramp behind rd into the load."""
    import subprocess

    found = driver.thevenin(tables(library, "fall"), 0.7 * NS, 0.05 * PF)
    start = 200e-12 + max(0.0, -found.t0)
    deck = tmp_path / "ramp.sp"
    deck.write_text(f"""* the solved ramp behind rd into a lumped load
v1 a 0 pwl(0 1.8 {start + found.t0:.12g} 1.8 {start + found.t0 + found.dt:.12g} 0)
r1 a b {found.rd:.12g}
c1 b 0 {found.load:.12g}
.tran 0.05p {start + 10 * (found.dt + found.tau):.6g} 0 0.05p
.meas tran at50 when v(b)=0.9 fall=1
.meas tran at80 when v(b)=1.44 fall=1
.meas tran at20 when v(b)=0.36 fall=1
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, check=True)
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("at50", "at80", "at20") and words[1] == "=":
            values[words[0]] = float(words[2])
    assert set(values) == {"at50", "at80", "at20"}
    assert values["at50"] - start == pytest.approx(found.delay, abs=0.05e-12)
    assert values["at20"] - values["at80"] == pytest.approx(found.slew, abs=0.05e-12)
