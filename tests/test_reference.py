import json

import pytest

from kuwirecalc.cells import reference

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def _file(tmp_path, rows, name="reference.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(rows))
    return path


ROWS = ["sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 0,110,100\n",
        "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 0,45,50\n",
        "sky130_fd_sc_hd__inv_1,A-Y,combinational,rise_transition,0 0,60,50\n",
        "sky130_fd_sc_hd__nand2_1,B-Y,combinational,cell_rise,1 2,30,40\n"]


def test_median_and_signed_median_by_hand(tmp_path):
    entries = reference.read(_file(tmp_path, ROWS))
    found = reference.summary(entries)
    # errors +10%, -10%, +20%, -25%: magnitudes 10, 10, 20, 25 give 15; signed -25, -10, 10, 20 give 0
    assert found.entries == 4
    assert found.median == pytest.approx(0.15)
    assert found.signed == pytest.approx(0.0)
    assert found.worst.cell == "sky130_fd_sc_hd__nand2_1"


def test_the_worst_entry_in_both_orders(tmp_path):
    first = reference.read(_file(tmp_path, ROWS))
    second = reference.read(_file(tmp_path, list(reversed(ROWS)), "reversed.csv"))
    assert reference.summary(first).worst == reference.summary(second).worst
    # a slower and a faster entry of unequal size
    for pair in ((first[2], first[3]), (first[3], first[2])):
        assert reference.summary(list(pair)).worst.error == pytest.approx(-0.25)
    # equal magnitudes: the same entry whatever the order
    assert reference.summary(first[:2]).worst == reference.summary(first[1::-1]).worst


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(reference.ReferenceError, match="no comparison file"):
        reference.read(tmp_path / "none.csv")
    with pytest.raises(reference.ReferenceError, match="no entry"):
        reference.read(_file(tmp_path, []))
    with pytest.raises(reference.ReferenceError, match="no column kit_ps"):
        path = tmp_path / "columns.csv"
        path.write_text("cell,arc,timing_type,table,index,own_ps\n")
        reference.read(path)
    with pytest.raises(reference.ReferenceError, match=":3: own_ps"):
        reference.read(_file(tmp_path, [ROWS[0], ROWS[1].replace("45", "fast")]))
    with pytest.raises(reference.ReferenceError, match="no relative error"):
        reference.read(_file(tmp_path, [ROWS[0].replace(",100", ",0")]))
    with pytest.raises(reference.ReferenceError, match="unknown table"):
        reference.read(_file(tmp_path, [ROWS[0].replace("cell_rise", "cell_up")]))


def test_the_median_must_agree_with_signoffs_figure(tmp_path):
    entries = reference.read(_file(tmp_path, ROWS))
    assert "over all 4 entries is 15.0%" in reference.kind_section("plain", entries, 15.0)
    with pytest.raises(reference.ReferenceError, match="differs from sign-off's"):
        reference.kind_section("plain", entries, 15.02)
    with pytest.raises(reference.ReferenceError, match="differs from sign-off's"):
        reference.kind_section("plain", entries, 14.98)


def test_signoffs_figure_is_read_and_a_missing_one_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"kit_median_error_tt_025C_1v80_plain_pct": 9.5}}))
    assert reference.signoff_median(report, "tt_025C_1v80", "plain") == 9.5
    with pytest.raises(reference.ReferenceError, match="no figure kit_median_error_tt_025C_1v80_extracted_pct"):
        reference.signoff_median(report, "tt_025C_1v80", "extracted")
    report.write_text("{garbled")
    with pytest.raises(reference.ReferenceError, match="no figure"):
        reference.signoff_median(report, "tt_025C_1v80", "plain")


def test_the_generated_part_is_replaced_and_the_rest_kept(tmp_path):
    report = tmp_path / "reference.md"
    report.write_text("# Title\n\nbefore\n\n" + reference.generated(["old\n"]) + "\nafter\n")
    reference.write(report, ["new\n"])
    text = report.read_text()
    assert "old" not in text and "new" in text
    assert text.startswith("# Title\n\nbefore\n") and text.endswith("\nafter\n")
    report.write_text("# Title\n" + reference.BEGIN + "\n")
    with pytest.raises(reference.ReferenceError, match="only one"):
        reference.write(report, ["new\n"])


def _library(tmp_path, name, loads, rise_rows, sense="negative_unate", fall_share=0.5):
    def table(kind, rows):
        values = ", ".join('"' + ", ".join(str(value) for value in row) + '"' for row in rows)
        return (f'{kind} ("t") {{ index_1 ("0.1, 0.2, 0.3"); index_2 ("{", ".join(str(l) for l in loads)}"); '
                f'values ({values}); }}')
    fall_rows = [[value * fall_share for value in row] for row in rise_rows]
    text = (f'library ("{name}") {{\n cell ("cell_a") {{\n  pin ("A") {{ direction : "input"; }}\n'
            f'  pin ("Y") {{ direction : "output"; function : "(!A)";\n'
            f'   timing () {{ related_pin : "A"; timing_sense : "{sense}";\n'
            f'    {table("cell_rise", rise_rows)}\n    {table("cell_fall", fall_rows)}\n   }}\n  }}\n }}\n}}\n')
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    from kuwirecalc.cells import kitlib
    return kitlib.read(path, ["cell_a"])


def test_drive_ratio_by_hand(tmp_path):
    # kit: at the middle slew 0.2 the delay rises by 0.2 ns from 0.02 to 0.04 pF
    kit = _library(tmp_path, "kit", (0.01, 0.02, 0.04), [[1, 2, 3], [0.05, 0.1, 0.3], [7, 8, 9]])
    # ours on a finer grid: 0.12 ns at 0.02 pF and 0.42 ns at 0.04 pF, read between 0.03 and 0.05
    # and its fall delays a third of its rise delays where the kit's are half
    ours = _library(tmp_path, "ours", (0.02, 0.03, 0.05), [[5, 6, 7], [0.12, 0.27, 0.57], [9, 9, 9]], fall_share=1 / 3)
    found = reference.drive(ours, kit, ["cell_a"])
    assert [(entry.table, entry.slew, entry.loads) for entry in found] == [
        ("cell_rise", 0.2, (0.02, 0.04)), ("cell_fall", 0.2, (0.02, 0.04))]
    assert found[0].ratio == pytest.approx(1.5)
    assert found[1].ratio == pytest.approx(1.0)
    assert "| cell_a | A-Y | negative | 0.2 | 0.02 to 0.04 | 1.500 | 1.000 |" in reference.drive_section(found)


def test_drive_of_other_arcs_or_a_falling_kit_delay_fails(tmp_path):
    kit = _library(tmp_path, "kit", (0.01, 0.02, 0.04), [[1, 2, 3], [0.3, 0.2, 0.1], [7, 8, 9]])
    ours = _library(tmp_path, "ours", (0.01, 0.02, 0.04), [[1, 2, 3], [0.1, 0.2, 0.3], [7, 8, 9]])
    with pytest.raises(reference.ReferenceError, match="does not grow with load"):
        reference.drive(ours, kit, ["cell_a"])
    other = _library(tmp_path, "other", (0.01, 0.02, 0.04), [[1, 2, 3], [0.1, 0.2, 0.3], [7, 8, 9]], "positive_unate")
    with pytest.raises(reference.ReferenceError, match="against the kit's"):
        reference.drive(other, ours, ["cell_a"])
