"""Readback of the decimator flow's derates and routing violations."""

import pytest

from flow import run


def derates(tmp_path, text):
    path = tmp_path / "readback.sdc"
    path.write_text(text)
    return run.derate_readback(path)


def test_design_wide_derate_covers_cells_and_nets(tmp_path):
    assert derates(tmp_path, "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == (5.0, 5.0)


def test_least_side_counts_in_both_orders(tmp_path):
    assert derates(tmp_path, "set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n")[0] == 3.0
    assert derates(tmp_path, "set_timing_derate -early 0.95\nset_timing_derate -late 1.03\n")[0] == 3.0


def test_cell_derate_leaves_nets_underated(tmp_path):
    text = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    assert derates(tmp_path, text) == (5.0, 0.0)


def test_missing_side_or_path_type_is_zero(tmp_path):
    assert derates(tmp_path, "create_clock -period 1 clk\n") == (0.0, 0.0)
    assert derates(tmp_path, "set_timing_derate -late 1.05\n") == (0.0, 0.0)
    text = "set_timing_derate -early -data 0.95\nset_timing_derate -late -data 1.05\n"
    assert derates(tmp_path, text) == (0.0, 0.0)


def test_instance_derate_lowers_the_least(tmp_path):
    text = ("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
            "set_timing_derate -late -cell_delay 1.02 [get_cells {u1}]\n")
    assert derates(tmp_path, text) == (2.0, 5.0)


def test_early_derate_above_one_is_negative(tmp_path):
    assert derates(tmp_path, "set_timing_derate -early 1.02\nset_timing_derate -late 1.05\n")[0] == -2.0


def test_garbled_derate_fails(tmp_path):
    with pytest.raises(run.FlowError):
        derates(tmp_path, "set_timing_derate -early abc\n")


ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""


def route(tmp_path, log, report):
    (tmp_path / "5_2_route.log").write_text(log)
    (tmp_path / "5_route_drc.rpt").write_text(report)
    return run.route_violations(tmp_path, tmp_path)


def test_last_route_pass_and_last_antenna_check_count(tmp_path):
    assert route(tmp_path, ROUTE_LOG, "") == (0, 1, 2)


def test_report_markers_count_when_the_log_says_fewer(tmp_path):
    report = "violation type: Short\n\tsrcs: net:a net:b\nviolation type: Metal Spacing\n"
    assert route(tmp_path, ROUTE_LOG, report)[0] == 2


def test_missing_antenna_check_fails(tmp_path):
    with pytest.raises(run.FlowError):
        route(tmp_path, "[INFO DRT-0199]   Number of violations = 0.\n", "")


def test_missing_violation_count_fails(tmp_path):
    with pytest.raises(run.FlowError):
        route(tmp_path, ROUTE_LOG.replace("Number of violations", "Violations"), "")


def test_missing_report_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text(ROUTE_LOG)
    with pytest.raises(OSError):
        run.route_violations(tmp_path, tmp_path)
