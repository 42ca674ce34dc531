import re

import pytest

from towchop import logic

# d_cosim in the start-up bench reads the wrapper's vectors by bit, most significant first
COSIM_PINS = {
    "clk": "in[3]", "rst_n": "in[2]", "en": "in[1]", "hold": "in[0]",
    "pd": "out[3]", "chop_en": "out[2]", "settle": "out[1]", "ready": "out[0]",
}

RUN = """chop_ctrl_tb.sv:312: $finish called at 8943700 (1ns)
failures = 3
"""


def test_known_answer():
    assert logic.read_figure(RUN, "failures") == 3


def test_other_lines_are_not_figures():
    text = ("mismatch at 680001 ns: chop_en 0 settle 0 ready 0 pd 0, model 1 0 1 0\nunknown at 5 ns\n"
            "unknown_outputs = 0\n")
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


def test_cosim_wrapper_pins():
    rtl = (logic.ROOT / logic.RTL).read_text()
    wrapper = (logic.ROOT / "benches" / "logic" / "chop_ctrl_cosim.v").read_text()
    ports = re.findall(r"^\s*(input|output)\s+logic\s+(\w+)\s*[,)]?\s*$", rtl, re.M)
    assert [name for _, name in ports] == ["clk", "rst_n", "en", "hold", "chop_en", "settle", "ready", "pd"]
    assert dict(re.findall(r"\.(\w+)\((\w+\[\d+\])\)", wrapper)) == COSIM_PINS
    widths = dict((name, int(msb) + 1) for msb, name in re.findall(r"wire\s+\[(\d+):0\]\s+(\w+)", wrapper))
    assert widths == {"in": 4, "out": 4}
