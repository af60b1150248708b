import pytest

from kuwirecalc.stage import arc_classes as classes

PS = 1e-12
CELL = "sky130_fd_sc_hd__nand2_1"


# the class rule

def test_an_arc_is_classed_by_its_sense_and_the_senses_of_its_pin():
    xor = ["A->X positive_unate", "A->X negative_unate", "B->X positive_unate", "B->X negative_unate"]
    mux = ["A0->Y negative_unate", "A1->Y negative_unate", "S->Y positive_unate", "S->Y negative_unate"]
    assert classes.arc_class("A->X negative_unate", xor) == "non-unate"
    assert classes.arc_class("S->Y positive_unate", mux) == "non-unate"
    assert classes.arc_class("A0->Y negative_unate", mux) == "inverting"
    assert classes.arc_class("B1->X positive_unate", ["A1_N->X negative_unate", "B1->X positive_unate"]) == "buffering"
    with pytest.raises(classes.ResultsError, match="no class"):
        classes.arc_class("A->Y non_unate", ["A->Y non_unate"])


# the results file

def _row(value, reference=100 * PS, arc_class="inverting", model="published", quantity="delay", net="n1",
         status="published"):
    return classes.Row(net, "held out", CELL, "A->Y negative_unate", arc_class, "rise", "inv_1:A*1@trunk", model,
                       status, quantity, reference, value)


def test_a_results_file_reads_back(tmp_path):
    rows = [_row(104 * PS), _row(90 * PS, model="thevenin", quantity="slew"),
            _row(0.5 * PS, 0.0, model="elmore", quantity="wire delay")]
    classes.write(tmp_path / "errors.csv", rows)
    assert classes.read(tmp_path / "errors.csv") == rows


GOOD = ("net,set,cell,arc,class,edge,sink,model,status,quantity,reference_ps,value_ps\n"
        "n1,sample,nand2_1,A->Y negative_unate,inverting,rise,inv_1:A*1@trunk,published,published,delay,100,104\n")


@pytest.mark.parametrize("text, message", [
    ("", "the header"),
    (GOOD.splitlines()[0] + "\n", "no row"),
    (GOOD.replace("reference_ps", "reference"), "the header"),
    (GOOD.replace(",104\n", "\n"), "11 fields"),
    (GOOD.replace(",104\n", ",10x4\n"), "could not convert"),
    (GOOD.replace(",104\n", ",nan\n"), "must be numbers"),
    (GOOD.replace(",100,", ",0,"), "not zero"),
    (GOOD.replace("inverting", "inverted"), "class 'inverted'"),
    (GOOD.replace(",sample,", ",unseen,"), "set 'unseen'"),
    (GOOD.replace("published,published", "published,skipped"), "status 'skipped'"),
])
def test_an_empty_or_garbled_results_file_fails(tmp_path, text, message):
    path = tmp_path / "errors.csv"
    path.write_text(text)
    with pytest.raises(classes.ResultsError, match=message):
        classes.read(path)


def test_a_missing_results_file_fails(tmp_path):
    with pytest.raises(classes.ResultsError, match="no such file"):
        classes.read(tmp_path / "errors.csv")


# worst and median

def test_the_worst_and_median_of_each_class_do_not_hang_on_the_order():
    # 5% of 100 ps is the bound; -7 ps is worse than +6 ps and the median size is 6%
    rows = [_row(106 * PS), _row(93 * PS, net="n2"), _row(101 * PS, net="n3"),
            _row(130 * PS, arc_class="buffering"), _row(120 * PS, model="thevenin")]
    for order in (rows, rows[::-1]):
        found = {(name, model, quantity): (count, middle, bad)
                 for name, model, quantity, count, middle, bad in classes.class_figures(order)}
        count, middle, bad = found[("inverting", "published", "delay")]
        assert (count, bad.net) == (3, "n2") and middle == pytest.approx(0.06)
        assert found[("buffering", "published", "delay")][2].share() == pytest.approx(6.0)
        assert found[("inverting", "thevenin", "delay")][1] == pytest.approx(0.2)


def test_unpublished_arcs_and_short_wire_delays_are_not_counted():
    rows = [_row(101 * PS), _row(200 * PS, status="left out"),
            _row(1.0 * PS, 1.99 * PS, model="elmore", quantity="wire delay"),
            _row(2.5 * PS, 2.0 * PS, model="d2m", quantity="wire delay")]
    assert classes.compared(rows) == [rows[0], rows[3]]
    with pytest.raises(classes.ResultsError, match="no figure"):
        classes.class_figures([_row(200 * PS, status="withheld")])


# histograms

def test_the_histograms_hold_every_published_figure_of_their_class(tmp_path):
    rows = [_row(104 * PS), _row(97 * PS, net="n2"), _row(150 * PS, model="thevenin"),
            _row(110 * PS, quantity="slew", arc_class="non-unate"), _row(300 * PS, status="withheld")]
    found = classes.panels(rows)
    assert found[("inverting", "delay")]["published"] == pytest.approx([4.0, -3.0])
    assert found[("inverting", "delay")]["thevenin"] == pytest.approx([50.0])
    assert found[("non-unate", "slew")]["published"] == pytest.approx([10.0])
    assert found[("buffering", "delay")] == {"published": [], "thevenin": []}
    written = classes.draw(rows, tmp_path / "reports", tmp_path / "small.png")
    assert [path.name for path in written] == ["stage_inverting.png", "stage_non-unate.png", "small.png"]
    assert all(path.stat().st_size > 1000 for path in written)


def test_no_published_figure_draws_nothing_and_fails(tmp_path):
    with pytest.raises(classes.ResultsError, match="no figure"):
        classes.draw([_row(120 * PS, status="left out")], tmp_path)
