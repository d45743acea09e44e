import pytest

from utsens.reports.pending import PendingError, accuracy_rows, read_rows


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_and_present_rows_pass(tmp_path):
    path = write(tmp_path, "# comment\nutsens:liberty:sg13g2_buf_8/tt/present  not built\nrelease1:rank  not built\n"
                           "release1:liberty_effort:sg13g2_mux2_1/S  fanout 5 misses by 6.1%\n")
    assert len(read_rows(path)) == 3
    assert accuracy_rows(path) == []


@pytest.mark.parametrize("key", ["utsens:arcs", "utsens:arcs:sg13g2_inv_1/tt", "utsens:reference", "*:reference:tt",
                                 "release1:rank_exhaustive", "release1:effort_heldout",
                                 "release1:effort_heldout:sg13g2_mux2_1/S", "release1:paths",
                                 "release1:paths:adder_mux/M"])
def test_accuracy_rows_are_found(tmp_path, key):
    path = write(tmp_path, f"{key}  missed by 6%\n")
    assert len(accuracy_rows(path)) == 1


def test_a_tool_row_on_arcs_passes(tmp_path):
    path = write(tmp_path, "utsens:arcs:sg13g2_einvn_2/tt/A-Z  tool: signoff loads Z with the index value itself, "
                           "the direct run of tests/test_three_state.py stands in\n"
                           "utsens:arcs:sg13g2_ebufn_2/tt \t tool:the same\n")
    assert len(read_rows(path)) == 2
    assert accuracy_rows(path) == []


@pytest.mark.parametrize("reason", ["Tool: signoff loads Z with the index value", "tool signoff loads Z wrongly",
                                    "tool : signoff is wrong", "TOOL: signoff is wrong",
                                    "missed by 6%, tool: signoff is wrong", "signoff tool: wrong load",
                                    "(tool:) signoff is wrong"])
def test_an_arcs_row_without_a_leading_tool_colon_is_found(tmp_path, reason):
    path = write(tmp_path, f"utsens:arcs:sg13g2_einvn_2/tt  {reason}\n")
    assert len(accuracy_rows(path)) == 1


@pytest.mark.parametrize("key", ["utsens:reference", "*:reference:tt", "release1:rank_exhaustive",
                                 "release1:effort_heldout:sg13g2_mux2_1/S", "release1:paths:adder_mux/M"])
def test_a_tool_row_on_another_accuracy_check_is_found(tmp_path, key):
    path = write(tmp_path, f"{key}  tool: signoff is wrong here\n")
    assert len(accuracy_rows(path)) == 1


def test_a_tool_row_among_others_leaves_the_rest_found(tmp_path):
    path = write(tmp_path, "utsens:arcs:sg13g2_einvn_2/tt  tool: signoff loads Z with the index value\n"
                           "utsens:arcs:sg13g2_inv_1/tt  missed by 6%\n"
                           "utsens:reference:tt  tool: median 30%\n")
    found = accuracy_rows(path)
    assert len(found) == 2
    assert ":2: utsens:arcs:sg13g2_inv_1/tt " in found[0] and ":3: utsens:reference:tt " in found[1]


@pytest.mark.parametrize("text", ["utsens:arcs:sg13g2_einvn_2/tt\n", "utsens:arcs:sg13g2_einvn_2/tt   \n",
                                  "arcs  tool: signoff is wrong\n", ":arcs  tool: signoff is wrong\n",
                                  "utsens::arcs  tool: signoff is wrong\n"])
def test_a_garbled_arcs_row_fails(tmp_path, text):
    with pytest.raises(PendingError):
        accuracy_rows(write(tmp_path, text))


def test_a_row_without_reason_fails(tmp_path):
    with pytest.raises(PendingError):
        read_rows(write(tmp_path, "utsens:liberty:sg13g2_inv_1/tt/present\n"))


def test_a_key_without_check_fails(tmp_path):
    with pytest.raises(PendingError):
        read_rows(write(tmp_path, "justaname  some reason\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError):
        read_rows(tmp_path / "absent")


def test_the_committed_list_holds_no_accuracy_row():
    assert accuracy_rows("signoff/pending") == []
