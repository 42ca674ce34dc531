import pytest

from towchop import logic

RUN = """chop_ctrl_tb.sv:312: $finish called at 8943700 (1ns)
failures = 3
"""


def test_known_answer():
    assert logic.read_figure(RUN, "failures") == 3


def test_other_lines_are_not_figures():
    text = "mismatch at 680001 ns: chop_en 0 settle 0 ready 0, model 1 0 1\nunknown at 5 ns\nunknown_outputs = 0\n"
    assert logic.read_figure(text, "unknown_outputs") == 0


def test_missing_line_fails():
    with pytest.raises(ValueError, match="no line"):
        logic.read_figure("chop_ctrl_tb.sv:312: $finish called at 8943700 (1ns)\n", "failures")


def test_duplicated_line_fails():
    with pytest.raises(ValueError, match="2 lines"):
        logic.read_figure("failures = 0\nfailures = 0\n", "failures")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures =", "failures=0", "failures = 0.0"])
def test_garbled_number_fails(line):
    with pytest.raises(ValueError, match="unreadable"):
        logic.read_figure(line + "\n", "failures")


def test_fatal_run_is_refused():
    text = "FATAL: chop_ctrl_tb.sv:160: watchdog: 2000 clock periods and the stimulus has not ended\nfailures = 1\n"
    with pytest.raises(ValueError, match="FATAL"):
        logic.check_log(text)


def test_early_end_is_refused():
    with pytest.raises(ValueError, match="ended early"):
        logic.check_log("error: the run ended early, at 4163700 ns\nfailures = 1\n")


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([str(tmp_path / "run")]) == 1
    assert "failures" not in capsys.readouterr().out
