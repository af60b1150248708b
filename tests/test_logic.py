import pytest

from kuwirecalc.cells.logic import LogicError, arcs, evaluate


def test_nand3_arcs():
    found = arcs(["A", "B", "C"], {"Y": "(!A) | (!B) | (!C)"})
    assert [(arc.pin, arc.sense, arc.states) for arc in found] == [
        ("A", "negative_unate", [{"B": 1, "C": 1}]),
        ("B", "negative_unate", [{"A": 1, "C": 1}]),
        ("C", "negative_unate", [{"A": 1, "B": 1}]),
    ]


def test_buffer_is_positive():
    [arc] = arcs(["A"], {"X": "A"})
    assert (arc.sense, arc.states) == ("positive_unate", [{}])


def test_xor_gives_both_senses():
    found = arcs(["A", "B"], {"X": "(A&!B) | (!A&B)"})
    assert [(arc.pin, arc.sense, arc.states) for arc in found] == [
        ("A", "positive_unate", [{"B": 0}]), ("A", "negative_unate", [{"B": 1}]),
        ("B", "positive_unate", [{"A": 0}]), ("B", "negative_unate", [{"A": 1}]),
    ]


def test_function_naming_an_unknown_pin_fails():
    with pytest.raises(LogicError, match="D"):
        evaluate("A & D", {"A": 1})
