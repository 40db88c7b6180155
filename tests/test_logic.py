import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

GOOD_LOG = """\
power-up reset               checks     68  failures 0
random sequences             checks 467869  failures 3
summary checks = 478760
summary failures = 3
summary reset_unknowns = 7
benches/sequencer_tb.sv:402: $finish called at 114545257000 (1ps)
"""


# SUMMARY

def test_reads_the_summary():
    assert logic.read_summary(GOOD_LOG) == {"checks": 478760, "failures": 3,
                                            "reset_unknowns": 7}


@pytest.mark.parametrize("line", ["summary failures = 3", "summary reset_unknowns = 7",
                                  "summary checks = 478760"])
def test_missing_summary_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.read_summary(GOOD_LOG.replace(line + "\n", ""))


@pytest.mark.parametrize("old, new", [
    ("summary failures = 3", "summary failures = x"),
    ("summary failures = 3", "summary failures = -3"),
    ("summary failures = 3", "summary failures = 3.0"),
    ("summary failures = 3", "summary failures 3"),
    ("summary failures = 3", "summary failures = 3 of 9"),
    ("summary reset_unknowns = 7", "summary resets = 7"),
    ("summary checks = 478760", "summary checks = 0"),
])
def test_garbled_summary_fails(old, new):
    with pytest.raises(logic.LogicError):
        logic.read_summary(GOOD_LOG.replace(old, new))


def test_repeated_summary_line_fails():
    with pytest.raises(logic.LogicError):
        logic.read_summary(GOOD_LOG + "summary failures = 0\n")


def test_empty_log_fails():
    with pytest.raises(logic.LogicError):
        logic.read_summary("")


# SIMULATION

def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    assert "failures" not in capsys.readouterr().out


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    assert "failures" not in capsys.readouterr().out


def test_failing_tool_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run_tool([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "tool.log")
