# Tests of the sinc3 flow's readers

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow  # noqa: E402

VIOLATION = "violation type: Metal Spacing\n\tsrcs: net:a net:b\n\tbbox = (1.0, 2.0) - (1.2, 2.2) on Layer Metal2\n"
TIMING = """[INFO ODB-0227] LEF file: sg13g2_tech.lef
setup_problems = 0
setup_slack_ns = 3121.843
hold_slack_ns = -0.362
die_area_um2 = 41957.4
core_area_um2 = 28181.3
cells = 785
cell_area_um2 = 12250.8
"""


def router_log(*counts):
    lines = [f"[INFO DRT-0195] Start {i}th optimization iteration.\n"
             f"[INFO DRT-0199]   Number of violations = {count}.\n" for i, count in enumerate(counts)]
    return "[INFO DRT-0194] Start detail routing.\n" + "".join(lines) + "[INFO DRT-0198] Complete detail routing.\n"


def write(tmp_path, log_text, listed):
    log = tmp_path / "5_2_route.log"
    report = tmp_path / "5_route_drc.rpt"
    log.write_text(log_text)
    report.write_text(VIOLATION * listed)
    return log, report


def test_last_iteration_counts_when_it_falls(tmp_path):
    print("router count 173, 45, 2: the last iteration's 2")
    assert flow.route_violations(*write(tmp_path, router_log(173, 45, 2), 2)) == 2


def test_last_iteration_counts_when_it_rises(tmp_path):
    print("router count 2, 45, 7: the last iteration's 7, not the least")
    assert flow.route_violations(*write(tmp_path, router_log(2, 45, 7), 7)) == 7


def test_clean_route(tmp_path):
    print("router count 173, 0 with an empty report")
    assert flow.route_violations(*write(tmp_path, router_log(173, 0), 0)) == 0


def test_report_that_disagrees_fails(tmp_path):
    print("report lists 3 violations against a count of 0")
    with pytest.raises(flow.FlowError, match="lists 3"):
        flow.route_violations(*write(tmp_path, router_log(12, 0), 3))


def test_missing_or_garbled_router_output_fails(tmp_path):
    print("no log, a log without counts, no report")
    log, report = write(tmp_path, router_log(0), 0)
    with pytest.raises(flow.FlowError, match="no detailed-route log"):
        flow.route_violations(tmp_path / "absent.log", report)
    log.write_text("[INFO DRT-0194] Start detail routing.\nNumber of violations = many\n")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(log, report)
    log.write_text(router_log(0))
    report.unlink()
    with pytest.raises(flow.FlowError, match="no detailed-route DRC report"):
        flow.route_violations(log, report)


def test_corner_figures_read_with_sign():
    print("slack of +3121.843 and -0.362 ns keep their signs and places")
    figures = flow.corner_figures(TIMING, "slow")
    assert figures["setup_slack_ns"] == 3121.843
    assert figures["hold_slack_ns"] == -0.362
    assert figures["cells"] == 785
    assert figures["die_area_um2"] == 41957.4


def test_corner_figure_missing_or_garbled_fails():
    print("a missing hold slack, an unparsed and a non-finite figure")
    with pytest.raises(flow.FlowError, match="missing figures .*hold_slack_ns"):
        flow.corner_figures(TIMING.replace("hold_slack_ns = -0.362\n", ""), "fast")
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.corner_figures(TIMING.replace("-0.362", "-0.3x2"), "fast")
    with pytest.raises(flow.FlowError, match="not finite"):
        flow.corner_figures(TIMING.replace("-0.362", "nan"), "fast")


def test_untimed_corner_fails():
    print("OpenSTA's 1e30 slack and check_setup problems")
    with pytest.raises(flow.FlowError, match="no path is timed"):
        flow.corner_figures(TIMING.replace("3121.843", "1000000000000000019884624838656.000"), "slow")
    with pytest.raises(flow.FlowError, match="check_setup finds 2"):
        flow.corner_figures(TIMING.replace("setup_problems = 0", "setup_problems = 2"), "slow")


def test_progress_names_each_step():
    print("stage, synthesis and stream lines, and the step's CPU time")
    assert flow.progress("Running detail_route.tcl, stage 5_2_route\n") == "running 5_2_route"
    assert flow.progress("/opt/orfs/flow/scripts/synth.sh /opt/orfs/flow/scripts/synth.tcl /x/1_2_yosys.log\n") \
        == "running synth.tcl"
    assert flow.progress("Elapsed time: 1:43.08[h:]min:sec. CPU time: user 102.39 sys 0.68 (100%). "
                         "Peak memory: 602784KB.\n") == "step took 1:43.08, 103.1 CPU s"
    assert flow.progress("[INFO DRT-0199]   Number of violations = 0.\n") is None
