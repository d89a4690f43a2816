import csv
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("ci_time", Path(__file__).resolve().parent.parent / "tools" / "ci_time.py")
ci_time = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ci_time)

DECK = """bench
.control
tran 0.1n 2.5u 0 0.5n
wrdata offset.txt out
.endc
"""


def fake_run(root, rows, time_line="600.0 s wall, 1100.0 s user, 100.0 s system"):
    run = root / "measured"
    run.mkdir()
    (run / "time.txt").write_text(time_line + "\n")
    (run / "run.txt").write_text("command = make test\ncommit = abc1234\ncores = 2\nstarted = 2026-01-01T00:00:00Z\n"
                                 "ended = 2026-01-01T00:10:00Z\nstatus = 0\n")
    with open(run / "processes.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, ci_time.PROCESS_FIELDS)
        writer.writeheader()
        for number, (command, arguments, folder, cpu) in enumerate(rows):
            writer.writerow(dict(pid=number, started=number, command=command, arguments=arguments, folder=folder,
                                 cpu_s=cpu, first_seen=0, last_seen=1))
    return run


def test_spice_numbers():
    assert ci_time.spice_number("2.5u") == pytest.approx(2.5e-6)
    assert ci_time.spice_number("1meg") == pytest.approx(1e6)
    assert ci_time.spice_number("7") == 7
    with pytest.raises(ci_time.TimeError):
        ci_time.spice_number("u2")


def test_record_end_is_the_simulated_time(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    assert ci_time.simulated_seconds(deck) == pytest.approx(2.5e-6)
    (tmp_path / "offset.txt").write_text("time out\n0 0\n1.2e-06 0.1\n")
    assert ci_time.simulated_seconds(deck) == pytest.approx(1.2e-6)


def test_report_groups_runs_by_bench(tmp_path):
    for sample in ("tt_sample_1", "tt_sample_2"):
        folder = tmp_path / "build/signoff/hohold/spec/offset" / sample
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(DECK)
    rows = [("ngspice", "ngspice -b run.sp", "build/signoff/hohold/spec/offset/tt_sample_1", 60.0),
            ("ngspice", "ngspice -b run.sp", "build/signoff/hohold/spec/offset/tt_sample_2", 120.0),
            ("python3", "python3 -m signoff", ".", 30.0)]
    text = ci_time.report(fake_run(tmp_path, rows), tmp_path)
    assert "20.0 CPU-minutes" in text
    line = next(line for line in text.splitlines() if line.startswith("hohold spec") and " offset " in line)
    assert line.split()[3:] == ["2", "2.50", "90", "3.0"]
    assert any(line.startswith("project root") and "python3" in line for line in text.splitlines())


def test_an_unknown_deck_is_refused(tmp_path):
    rows = [("ngspice", "ngspice -b", "build/signoff/hohold/spec/offset/tt", 60.0)]
    with pytest.raises(ci_time.TimeError):
        ci_time.report(fake_run(tmp_path, rows), tmp_path)


def test_a_missing_time_line_is_refused(tmp_path):
    with pytest.raises(ci_time.TimeError):
        ci_time.report(fake_run(tmp_path, [], time_line="Command exited with non-zero status 2"), tmp_path)


def test_measure_reads_its_children(tmp_path):
    script = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass\n"
    work = tmp_path / "build/signoff/hohold/spec/busy/tt"
    work.mkdir(parents=True)
    command = ["sh", "-c", f"cd {work} && {sys.executable} -c '{script}'"]
    assert ci_time.measure(command, tmp_path, tmp_path / "out") == 0
    with open(tmp_path / "out/processes.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    busy = [row for row in rows if row["folder"] == "build/signoff/hohold/spec/busy/tt"]
    assert busy and max(float(row["cpu_s"]) for row in busy) >= 0.3
    assert ci_time.TIME_LINE.match((tmp_path / "out/time.txt").read_text().strip())


def test_compare_judges_each_touched_figure_against_its_resolution(tmp_path):
    for name, margin, missed in (("before", "87.95", "a"), ("after", "89.5", "a")):
        run = tmp_path / name / "bist/tt"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"pass = 1\ncycles = 26.3407\nvtcm_low_ratio = 0.35\nvtcm_high_ratio = 0.55\n"
                                      f"difference_margin_mv = {margin}\ncommon_margin_mv = 307.6\n"
                                      "common_peak_mv = 25.4\nivcm_ua = 2.362\n")
        coverage = tmp_path / name / "coverage/tt"
        coverage.mkdir(parents=True)
        (coverage / "command.log").write_text(f"missed fault {missed}\nunjudged = 0\ndetected_pct = 40\n")
    rows = {row[0]: row for row in ci_time.compare(tmp_path / "before", tmp_path / "after")}
    assert rows["bist.difference_margin_mv"][-1] == "no"
    assert rows["bist.common_margin_mv"][-1] == "yes"
    assert rows["coverage.detected_pct"][-1] == "yes"
    assert ci_time.missed_faults(tmp_path / "after/coverage/tt") == ["a"]
    (tmp_path / "after/bist/tt/post.log").write_text("pass = 1\n")
    with pytest.raises(ci_time.TimeError):
        ci_time.compare(tmp_path / "before", tmp_path / "after")
