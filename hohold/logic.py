import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl/bist_seq.sv"
MODEL = ROOT / "rtl/hohold_model.sv"
SEQUENCER_BENCH = ROOT / "benches/logic/sequencer_tb.sv"
RESET_BENCH = ROOT / "benches/logic/reset_tb.sv"
SIMULATION_SECONDS = 600

SEQUENCER_SUMMARY = re.compile(r"^sequencer_tb: (\d+) checks, (\d+) failures$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^reset_tb: (\d+) samples, (\d+) runs, (\d+) unknown outputs$", re.MULTILINE)
FAILED_CHECK = re.compile(r"^FAILED: ", re.MULTILINE)


class LogicError(RuntimeError):
    pass


def single(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise LogicError(f"{what}: expected one summary line, found {len(found)}")
    return [int(value) for value in found[0]]


def sequencer_figures(text):
    """Failed checks and checks of the sequencer testbench's output."""
    checks, failures = single(SEQUENCER_SUMMARY, text, "sequencer testbench")
    if checks == 0:
        raise LogicError("sequencer testbench made no checks")
    printed = len(FAILED_CHECK.findall(text))
    if printed != failures:
        raise LogicError(f"sequencer testbench counts {failures} failures but prints {printed}")
    return failures, checks


def reset_figures(text):
    """Unknown outputs of the reset test's output."""
    if FAILED_CHECK.search(text):
        raise LogicError("reset test reports a failure")
    samples, _, unknown = single(RESET_SUMMARY, text, "reset test")
    if samples == 0:
        raise LogicError("reset test took no samples")
    return unknown


def simulate(name, sources, folder):
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{name}: iverilog exited with {compiled.returncode}, see {log}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                             timeout=SIMULATION_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: vvp ran past {SIMULATION_SECONDS} s") from None
    log.write_text(log.read_text() + run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {run.returncode}, see {log}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the sequencer testbench and reset test")
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: neither --out nor SIGNOFF_DIR is given", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        sequencer_output = simulate("sequencer_tb", [SEQUENCER, MODEL, SEQUENCER_BENCH], folder)
        reset_output = simulate("reset_tb", [SEQUENCER, RESET_BENCH], folder)
        failures, checks = sequencer_figures(sequencer_output)
        unknown = reset_figures(reset_output)
    except (LogicError, OSError) as error:
        print(f"error: logic: {error}", file=sys.stderr)
        return 1

    for line in FAILED_CHECK.finditer(sequencer_output):
        end = sequencer_output.find("\n", line.start())
        print(sequencer_output[line.start():end if end >= 0 else None], file=sys.stderr)
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
