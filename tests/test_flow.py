import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import run as flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def flow_tree(work, route="flow_route.json", report="flow_report.json", drc="flow_drc.lyrdb"):
    """A run folder laid out as the flow leaves it, holding the named cases."""
    logs = work / "logs" / flow.DESIGN_PATH
    reports = work / "reports" / flow.DESIGN_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for case, target in ((route, logs / "5_2_route.json"), (report, logs / "6_report.json"),
                         (drc, reports / "6_drc.lyrdb")):
        if case:
            shutil.copy(CASES / case, target)
    return work


# METRICS

def test_reads_the_final_slack():
    assert flow.read_slack(CASES / "flow_report.json", "finish__timing__setup__ws") == 4.313
    assert flow.read_slack(CASES / "flow_report.json", "finish__timing__hold__ws") == -0.0215


def test_reads_route_counts():
    assert flow.read_count(CASES / "flow_route.json", "detailedroute__route__drc_errors") == 2
    assert flow.read_count(CASES / "flow_route.json", "detailedroute__antenna__violating__nets") == 1


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_rejects_a_slack_that_is_not_a_number(key):
    with pytest.raises(flow.FlowError):
        flow.read_slack(CASES / "flow_report_not_a_number.json", key)


def test_rejects_a_slack_with_no_path():
    with pytest.raises(flow.FlowError):
        flow.read_slack(CASES / "flow_report_no_path.json", "finish__timing__setup__ws")


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
def test_rejects_a_count_that_is_not_whole(key):
    with pytest.raises(flow.FlowError):
        flow.read_count(CASES / "flow_route_fraction.json", key)


def test_rejects_a_truncated_metrics_file():
    with pytest.raises(flow.FlowError):
        flow.read_slack(CASES / "flow_report_truncated.json", "finish__timing__setup__ws")


def test_rejects_a_missing_metric():
    with pytest.raises(flow.FlowError):
        flow.read_slack(CASES / "flow_route.json", "finish__timing__hold__ws")


def test_rejects_a_missing_metrics_file(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_slack(tmp_path / "6_report.json", "finish__timing__hold__ws")


# DRC REPORT

def test_counts_drc_items():
    assert flow.count_drc_items(CASES / "flow_drc.lyrdb") == 3
    assert flow.count_drc_items(CASES / "flow_drc_clean.lyrdb") == 0


@pytest.mark.parametrize("name", ["flow_drc_no_items.lyrdb", "flow_drc_truncated.lyrdb", "flow_report.json"])
def test_rejects_a_damaged_drc_report(name):
    with pytest.raises(flow.FlowError):
        flow.count_drc_items(CASES / name)


def test_rejects_a_missing_drc_report(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.count_drc_items(tmp_path / "6_drc.lyrdb")


# FIGURES

def test_figures_of_a_run(tmp_path):
    figures = flow.figures(flow_tree(tmp_path))
    assert figures == {"violations": 6, "setup_slack_ns": 4.313, "hold_slack_ns": -0.0215}


@pytest.mark.parametrize("missing", ["route", "report", "drc"])
def test_a_missing_report_fails_the_figures(tmp_path, missing):
    with pytest.raises(flow.FlowError):
        flow.figures(flow_tree(tmp_path, **{missing: None}))


def test_no_flow_prints_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "absent"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() != 0
    assert capsys.readouterr().out == ""
