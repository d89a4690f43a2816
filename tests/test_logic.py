from pathlib import Path

import pytest

from hohold import logic

CASES = Path(__file__).resolve().parent / "cases/logic"


def read(name):
    return (CASES / name).read_text()


def test_passing_sequencer_bench():
    assert logic.sequencer_figures(read("sequencer_pass.log")) == (0, 36)


def test_failed_checks_are_counted():
    assert logic.sequencer_figures(read("sequencer_fail.log")) == (2, 36)


def test_failed_lines_must_match_the_count():
    text = read("sequencer_fail.log").replace("36 checks, 2 failures", "36 checks, 1 failures")
    with pytest.raises(logic.LogicError):
        logic.sequencer_figures(text)


def test_sequencer_bench_without_summary_fails():
    with pytest.raises(logic.LogicError):
        logic.sequencer_figures(read("sequencer_timeout.log"))
    with pytest.raises(logic.LogicError):
        logic.sequencer_figures("")


def test_sequencer_bench_without_checks_fails():
    with pytest.raises(logic.LogicError):
        logic.sequencer_figures("sequencer_tb: 0 checks, 0 failures\n")


def test_reset_test_counts():
    assert logic.reset_figures(read("reset_clean.log")) == 0
    assert logic.reset_figures(read("reset_unknown.log")) == 5


def test_reset_test_that_cannot_run_fails():
    with pytest.raises(logic.LogicError):
        logic.reset_figures("")
    with pytest.raises(logic.LogicError):
        logic.reset_figures(read("reset_clean.log").replace("5303 samples", "0 samples"))
    with pytest.raises(logic.LogicError):
        logic.reset_figures(read("reset_clean.log").replace("0 unknown outputs", "no unknown outputs"))
    with pytest.raises(logic.LogicError):
        logic.reset_figures(read("reset_clean.log") * 2)


def test_compile_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(logic, "RESET_BENCH", broken)
    monkeypatch.setattr(logic, "SEQUENCER_BENCH", broken)
    assert logic.main(["--out", str(tmp_path / "run")]) == 1
    assert "=" not in capsys.readouterr().out
