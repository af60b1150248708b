from pathlib import Path

import pytest

from kuwirecalc.pending import PendingError, accuracy_rows, main, rows


def test_accuracy_rows_are_found():
    text = ("# comment\n"
            "hd_plain:liberty:sky130_fd_sc_hd__xor2_4/tt_025C_1v80/present  not characterised yet\n"
            "hd_plain:arcs:sky130_fd_sc_hd__buf_8  misses by 7%\n"
            "hd_plain:reference  median 30%\n"
            "plan:stage_unseen_points  not met\n")
    assert [key for _, key in accuracy_rows(rows(text))] == [
        "hd_plain:arcs:sky130_fd_sc_hd__buf_8", "hd_plain:reference", "plan:stage_unseen_points"]


def test_plan_rows_pass():
    assert accuracy_rows(rows("plan:solver  not built\nplan:fault:pf_as_ff  waits for the stage check\n")) == []


def test_row_without_a_reason_fails():
    with pytest.raises(PendingError, match="no reason"):
        rows("plan:solver\n")


def test_garbled_key_fails():
    with pytest.raises(PendingError, match="NAME:CHECK"):
        rows("solver not built\n")


def test_missing_list_fails(tmp_path):
    assert main([str(tmp_path / "pending")]) == 1


def test_committed_list_has_no_accuracy_row():
    assert main([str(Path(__file__).parent.parent / "signoff" / "pending")]) == 0
