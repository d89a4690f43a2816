import argparse
import os
import subprocess
import sys
from pathlib import Path

from hohold import netlist as netlists, post

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    """Run a bench deck of benches/ on the netlist that signoff hands over, and print its figures.

    Without mismatch the core's parallel fingers run as one device each, the
    same circuit in about three quarters of the time. With mismatch each finger
    keeps its own draw, so the netlist runs as extracted.
    """
    parser = argparse.ArgumentParser(description="run one hohold bench deck and print its figures")
    parser.add_argument("bench", choices=sorted(post.BENCHES))
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"error: {args.bench}: the bench needs the signoff environment: {error}", file=sys.stderr)
        return 1
    try:
        text = netlist.read_text()
        if netlists.nominal(header):
            text = netlists.merge_fingers(text)
            print("the core's parallel fingers run merged, since mismatch is off")
        else:
            print("the core runs as extracted, since mismatch is on")
        cells = folder / "cells_run.spice"
        cells.write_text(text)
        deck = folder / f"{args.bench}.sp"
        deck.write_text(netlists.deck((ROOT / "benches" / f"{args.bench}.sp").read_text(), header, cells))
    except (OSError, ValueError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1

    output = folder / f"{args.bench}.txt"
    output.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{args.bench}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        print(f"error: {args.bench}: ngspice ended with code {result.returncode}"
              + (f" and printed {errors[0]!r}" if errors else ""), file=sys.stderr)
        return 1
    return post.report(args.bench, output)


if __name__ == "__main__":
    sys.exit(main())
