import numpy as np
import pytest

from kuwirecalc.cells import drift
from kuwirecalc.cells.kitlib import LibertyError

FRAGMENT = """cell ("x") {
    pin ("Y") {
        direction : "output";
        timing () {
            related_pin : "A";
            timing_sense : "negative_unate";
            cell_rise ("delay_1x2") { values ("%s, %s"); }
            cell_fall ("delay_1x2") { values ("0.1, 0.2"); }
        }
    }
}
"""


def _write(folder, first, second):
    folder.mkdir(exist_ok=True)
    (folder / "x.lib").write_text(FRAGMENT % (first, second))


def test_an_entry_just_past_the_tolerance_counts_and_one_just_inside_does_not(tmp_path):
    # 1% of 0.1 ns is 1 ps, over the 0.5 ps floor; 0.05 ns sits on the floor
    _write(tmp_path / "old", 0.1, 0.05)
    _write(tmp_path / "new", 0.10101, 0.05049)
    found = drift.compare(tmp_path / "old", tmp_path / "new", ["x"])["x"]
    assert found["over"] == 1 and found["worst"] == pytest.approx(1.01, rel=1e-3)
    assert found["table"] == ("Y", "A", "negative_unate", "cell_rise") and found["entry"] == (0, 0)


@pytest.mark.parametrize("first, second, entry", [(0.1005, 0.0502, (0, 0)), (0.1002, 0.0504, (0, 1))])
def test_the_worst_entry_in_both_orders(tmp_path, first, second, entry):
    _write(tmp_path / "old", 0.1, 0.05)
    _write(tmp_path / "new", first, second)
    assert drift.compare(tmp_path / "old", tmp_path / "new", ["x"])["x"]["entry"] == entry


def test_a_missing_or_garbled_fragment_fails(tmp_path):
    _write(tmp_path / "old", 0.1, 0.05)
    with pytest.raises(LibertyError, match="no cell fragment"):
        drift.compare(tmp_path / "old", tmp_path / "new", ["x"])
    (tmp_path / "new").mkdir()
    (tmp_path / "new" / "x.lib").write_text('cell ("x") { pin ("Y") {')
    with pytest.raises(LibertyError):
        drift.compare(tmp_path / "old", tmp_path / "new", ["x"])


def test_tables_of_other_shapes_or_kinds_fail():
    with pytest.raises(LibertyError, match="differ in kind"):
        drift.shares({("Y", "A", "s", "cell_rise"): np.ones((1, 2))}, {})
    with pytest.raises(LibertyError, match=r"is \(1, 2\) against \(2, 1\)"):
        drift.shares({"t": np.ones((1, 2))}, {"t": np.ones((2, 1))})


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_entries_come_largest_first_in_both_orders(order):
    found = {"a": np.array([[0.1, 0.9][::order]]), "b": np.array([[0.5, 0.2][::order]])}
    entries = drift.worst_entries(found, 2)
    assert [(share, key) for share, key, _ in entries] == [(0.9, "a"), (0.5, "b")]
    assert entries[0][2] == ((0, 1) if order == 1 else (0, 0))


@pytest.mark.parametrize("key, rising", [(("Y", "A", "negative_unate", "cell_fall"), True),
                                         (("Y", "A", "negative_unate", "rise_transition"), False),
                                         (("X", "A", "positive_unate", "rise_transition"), True),
                                         (("X", "A", "positive_unate", "cell_fall"), False)])
def test_the_edge_of_the_input_rise_by_sense(key, rising):
    assert drift.rising_input(key) == rising
