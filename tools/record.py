"""Tables of the crossing, corner and mismatch runs, written from signoff's own results.

Each run folder is the --out folder of one `signoff sim` run made by a make
target, which also leaves sim.log (what signoff printed) and record.txt (the
command, its start and end, and its exit status) in it. Verdicts are signoff's
row lines; values come from spec/values.csv, and figures without a row from
the `name = value` lines of each bench's run.log, post.log or command.log.
"""

import argparse
import csv
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

BLOCKS = {
    "core_hold": "sh_core",
    "core_ac": "sh_core",
    "clkgen": "clkgen",
    "stimulus": "stimulus",
    "bias": "bias",
    "analyzer": "analyzer",
}
ROW_LINE = re.compile(r"^row (?P<name>[^,\s]+), (?P<status>[^:]+): (?P<detail>.*)$")
FIGURE_LINE = re.compile(r"^(?P<name>[a-z]\w*) = (?P<value>\S+)$")
SUMMARY_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:=]+): (?P<detail>.*)$")

EXTRACTED_LINE = re.compile(r"^\* (?P<cell>\w+), extracted by ")
NETLIST_NOTE = ("signoff sim words each verdict as met or missed on the schematic, also where a cell was simulated "
                "extracted. The table of runs gives signoff's list of the cells that each run simulated as schematics, "
                "and the cells that the cells files of its benches hold as extracted.")


class RecordError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: list
    samples: int
    stretch: bool
    about: str

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}{unit}"
        elif self.minimum is not None:
            text = f"at least {self.minimum:g}{unit}"
        else:
            text = f"at most {self.maximum:g}{unit}"
        if self.corners:
            text += f" (binds at {', '.join(self.corners)})"
        if self.stretch:
            text += " (stretch)"
        return text


@dataclass
class Run:
    folder: Path
    command: str
    started: str
    ended: str
    status: int
    verdicts: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    netlist: str = ""
    extracted: set = field(default_factory=set)
    errors: dict = field(default_factory=dict)


def load_config(path, seen=None):
    """Rows and corners of a configuration and of every file that it includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise RecordError(f"{path} includes itself")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    rows, corners = {}, {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = load_config(include, seen)
        rows.update(more_rows)
        corners.update(more_corners)
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        rows[spec["name"]] = Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                                 spec.get("corners", []), spec.get("samples", 0), spec.get("stretch", False),
                                 spec.get("about", ""))
    return rows, corners


def read_record(folder):
    path = folder / "record.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    entries = dict(line.split(" = ", 1) for line in lines if " = " in line)
    missing = {"command", "started", "ended", "status"} - set(entries)
    if missing:
        raise RecordError(f"{path} lacks {', '.join(sorted(missing))}")
    try:
        status = int(entries["status"])
    except ValueError as error:
        raise RecordError(f"{path}: the status {entries['status']!r} is not a number") from error
    return entries["command"], entries["started"], entries["ended"], status


def read_run(folder):
    """A run folder: its record, signoff's verdicts, the values of each row and the run errors."""
    folder = Path(folder)
    command, started, ended, status = read_record(folder)
    run = Run(folder, command, started, ended, status)
    try:
        log = (folder / "sim.log").read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {folder / 'sim.log'}: {error}") from error
    for line in log:
        match = ROW_LINE.match(line)
        if match:
            run.verdicts[match["name"]] = (match["status"], match["detail"])
        elif line.startswith("Not a sign-off."):
            run.netlist = line.removeprefix("Not a sign-off.").split(";")[0].strip()
        else:
            # a bench line without name=value figures is a failed run
            match = SUMMARY_LINE.match(line)
            if match and not re.search(r"\w=", match["detail"]):
                run.errors[(match["bench"], match["where"].strip())] = match["detail"].split("; see ")[0]
    for cells in (folder / "spec").glob("*/*/cells.spice"):
        with cells.open(errors="replace") as handle:
            for line in handle:
                if line.startswith(".subckt"):
                    break
                match = EXTRACTED_LINE.match(line)
                if match:
                    run.extracted.add(match["cell"])
    values = folder / "spec" / "values.csv"
    if values.exists():
        with values.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise RecordError(f"{values} lacks the columns row, where, value, unit and netlist")
            for entry in reader:
                try:
                    value = float(entry["value"])
                except ValueError as error:
                    raise RecordError(f"{values}: {entry['value']!r} is not a number") from error
                run.values[(entry["row"], entry["where"])] = (value, entry["netlist"])
    elif status == 0:
        raise RecordError(f"{values} is missing from a run that ended without error")
    return run


def bench_folders(run, bench):
    """The corner and sample folders of one bench in a run."""
    base = run.folder / "spec" / bench
    return sorted(path for path in base.iterdir() if path.is_dir()) if base.is_dir() else []


def figures(folder):
    """The `name = value` figures that a deck, its post script or a command printed; the last one of a name stands."""
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line.strip())
                if match:
                    found[match["name"]] = match["value"]
    return found


def duration(folder):
    """Seconds from the writing of the deck or command line to the last log of the run."""
    start = folder / "run.sp" if (folder / "run.sp").exists() else folder / "command.log.cmd"
    ends = [path.stat().st_mtime for path in (folder / "run.log", folder / "post.log", folder / "command.log")
            if path.exists()]
    if not start.exists() or not ends:
        return None
    return max(ends) - start.stat().st_mtime


def runs_in(folder):
    folder = Path(folder)
    if not folder.is_dir():
        return {}
    return {path.name: read_run(path) for path in sorted(folder.iterdir()) if (path / "record.txt").exists()}


def table(title, header, rows):
    """A reStructuredText simple table under a table directive."""
    rows = [[str(cell) for cell in row] for row in rows]
    if not rows:
        rows = [["none"] + [""] * (len(header) - 1)]
    widths = [max(len(str(line[column])) for line in [header] + rows) for column in range(len(header))]
    border = "   " + "  ".join("=" * width for width in widths)

    def line(cells):
        return ("   " + "  ".join(cell.ljust(width) for cell, width in zip(cells, widths))).rstrip()

    return [f".. table:: {title}", "", border, line(header), border] + [line(row) for row in rows] + [border, ""]


def number(value):
    return f"{value:.5g}"


def verdict(run, row, bench, where):
    """Value, result and netlist of one row at one corner of a run."""
    if run is None or not bench_folders(run, bench):
        return "", "not run", ""
    entry = run.values.get((row.name, where))
    status, _ = run.verdicts.get(row.name, ("no verdict printed", ""))
    if entry is None:
        return "", f"{status}, run failed" if (bench, where) in run.errors else status, ""
    return number(entry[0]), status, entry[1]


def run_table(runs, labels):
    entries = [[label, name, runs[name].started, runs[name].ended, runs[name].status, runs[name].netlist,
                ", ".join(sorted(runs[name].extracted)) or "none", f"``{runs[name].command}``"]
               for label, name in labels]
    return table("Runs", ["Run", "Folder", "Started (UTC)", "Ended (UTC)", "Exit status", "Netlists",
                          "Extracted", "Command"], entries)


def sweep(kind, config, runs_folder, plan, corners, out):
    """Crossings or corners: one run folder per corner, holding every bench of the plan."""
    rows, settings = load_config(config)
    runs = runs_in(runs_folder)
    order = [name for name in corners if name in runs] + sorted(set(runs) - set(corners))
    labels = [(f"{kind[0].upper()}{index + 1}", name) for index, name in enumerate(order)]
    label_of = {name: label for label, name in labels}
    failed = any(run.status != 0 for run in runs.values())

    judged, printed, timing, errors = [], {}, {}, []
    for bench in plan:
        block = BLOCKS.get(bench, "hohold")
        bench_rows = [row for row in rows.values() if row.bench == bench and not row.samples]
        for corner in corners:
            run = runs.get(corner)
            folders = bench_folders(run, bench) if run else []
            # a row with `at` adds folders such as tt_vdd_1.62, whose figures belong to that row alone
            for folder in [folder for folder in folders if folder.name == corner]:
                timing.setdefault(bench, {})[corner] = duration(folder)
                for name, value in figures(folder).items():
                    printed.setdefault(bench, {}).setdefault(name, {})[corner] = value
            for row in bench_rows:
                value, result, _ = verdict(run, row, bench, corner)
                failed |= bool(folders) and not result.startswith("met")
                judged.append([block, bench, corner, row.name, row.figure, row.limit(), value, result,
                               label_of[corner] if folders else ""])
            if run and not folders and bench in run.command.split():
                judged.append([block, bench, corner, "", "", "", "", "run gave no results", label_of[corner]])
                failed = True
            if run and (bench, corner) in run.errors:
                errors.append([bench, corner, run.errors[(bench, corner)], label_of[corner]])
    counts = {}
    for entry in judged:
        result = entry[7]
        key = "met" if result.startswith("met") else "missed" if result.startswith("missed") else \
            "not run" if result == "not run" else "not measured"
        counts[key] = counts.get(key, 0) + 1

    title = {"crossings": "Crossing runs", "corners": "Corner runs"}[kind]
    lines = [title, "=" * len(title), ""]
    lines.append(f"This file is generated by ``make {kind}`` with tools/record.py from the runs listed at its end. "
                 "Every value and verdict is signoff's. A bench that shows as not run at a corner has no run on record "
                 "there.")
    lines.append("")
    lines.append("Each run is made with ``--samples 0``, so the mismatch rows are left to doc/mismatch.rst, and a "
                 "bench whose only rows have samples prints its figures here without mismatch.")
    if kind == "corners":
        lines.append("The coverage command is not run here, since CI runs it whole at its one corner, tt.")
    lines.append("")
    lines.append(NETLIST_NOTE)
    lines.append("")
    lines += table("Corners", ["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"],
                   [[name, settings[name].get("process", ""), settings[name].get("vdd", ""),
                     settings[name].get("temp", ""), settings[name].get("res", "typical")]
                    for name in corners if name in settings])
    lines.append(f"Of {len(judged)} row verdicts, " + ", ".join(f"{counts.get(key, 0)} {key}" for key in
                                                        ("met", "missed", "not measured", "not run")) + ".")
    lines.append("")
    lines += table("Rows", ["Block", "Bench", "Corner", "Row", "Figure", "Limit", "Value", "Result", "Run"], judged)
    if errors:
        lines += table("Failed runs", ["Bench", "Corner", "Error printed by signoff", "Run"], errors)
    for bench in plan:
        if bench in printed:
            entries = [[name] + [values.get(corner, "") for corner in corners]
                       for name, values in printed[bench].items()]
            lines += table(f"Figures printed by {bench}", ["Figure"] + list(corners), entries)
    seconds = [[bench] + [number(timing[bench][corner]) if timing[bench].get(corner) is not None else ""
                          for corner in corners] for bench in plan if bench in timing]
    lines += table("Simulation time of each bench in seconds, one core each", ["Bench"] + list(corners), seconds)
    if runs:
        lines += run_table(runs, labels)
    Path(out).write_text("\n".join(lines).rstrip() + "\n")
    return 1 if failed else 0


def mismatch(config, runs_folder, plan, out):
    """Mismatch runs: one run folder per bench, each row over its seeds."""
    rows, _ = load_config(config)
    runs = runs_in(runs_folder)
    order = [entry.partition(":")[0] for entry in plan if entry.partition(":")[0] in runs]
    labels = [(f"M{index + 1}", name) for index, name in enumerate(order + sorted(set(runs) - set(order)))]
    label_of = {name: label for label, name in labels}
    failed = any(run.status != 0 for run in runs.values())

    summary, seeds, timing = [], [], []
    for entry in plan:
        bench, _, planned = entry.partition(":")
        run = runs.get(bench)
        for row in (row for row in rows.values() if row.bench == bench and row.samples):
            if run is None:
                summary.append([bench, row.name, row.limit(), f"0 of {planned}", "", "", "not run", ""])
                continue
            values = {where: value for (name, where), (value, _) in run.values.items() if name == row.name}
            status, detail = run.verdicts.get(row.name, ("no verdict printed", ""))
            failed |= not status.startswith("met")
            worst = ""
            if values:
                extreme = max if row.maximum is not None else min
                where = extreme(values, key=values.get)
                worst = f"{number(values[where])} at {where}"
            summary.append([bench, row.name, row.limit(), f"{len(values)} of {planned}", worst,
                            number(sum(values.values()) / len(values)) if values else "", status, label_of[bench]])
            for where, value in sorted(values.items(), key=lambda item: int(item[0].split()[-1])):
                seeds.append([bench, row.name, where, number(value)])
        if run:
            for folder in bench_folders(run, bench):
                seconds = duration(folder)
                timing.append([bench, folder.name, number(seconds) if seconds is not None else ""])

    title = "Mismatch runs"
    lines = [title, "=" * len(title), ""]
    lines.append("This file is generated by ``make mc`` with tools/record.py from the runs listed at its end. "
                 "Every value and verdict is signoff's, at the typical corner with fixed seeds. "
                 "A bench that shows as not run has no run on record.")
    lines.append("")
    lines.append(NETLIST_NOTE)
    lines.append("")
    lines += table("Rows over the seeds", ["Bench", "Row", "Limit", "Seeds", "Worst", "Mean", "Result", "Run"],
                   summary)
    lines += table("Value of each seed", ["Bench", "Row", "Seed", "Value"], seeds)
    lines += table("Simulation time of each seed in seconds, one core each", ["Bench", "Run folder", "Seconds"],
                   timing)
    if runs:
        lines += run_table(runs, labels)
    Path(out).write_text("\n".join(lines).rstrip() + "\n")
    return 1 if failed else 0


def resolution(runs_folder):
    """settle and wake figures of the CI tolerance beside the finer one, printed."""
    runs = runs_in(runs_folder)
    if set(runs) != {"ci", "fine"}:
        raise RecordError(f"{runs_folder} must hold the runs ci and fine, and holds {', '.join(sorted(runs)) or 'none'}")
    print(f"{'bench':8} {'run':16} {'figure':12} {'ci':>14} {'fine':>14}")
    for bench in ("settle", "wake"):
        folders = {key: {folder.name: folder for folder in bench_folders(run, bench)} for key, run in runs.items()}
        # the ci run may hold more corners of a bench (rows at another supply); the ones that both hold are compared
        shared = sorted(set(folders["ci"]) & set(folders["fine"]))
        if not shared:
            raise RecordError(f"the runs ci and fine hold no run of {bench} at the same corner")
        for name in shared:
            found = {key: figures(folders[key][name]) for key in runs}
            for figure in sorted(set(found["ci"]) | set(found["fine"])):
                print(f"{bench:8} {name:16} {figure:12} {found['ci'].get(figure, 'missing'):>14} "
                      f"{found['fine'].get(figure, 'missing'):>14}")
    for key, run in runs.items():
        print(f"{key}: {run.command} (started {run.started}, exit status {run.status})")
    return 1 if any(run.status != 0 for run in runs.values()) else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the record of the crossing, corner or mismatch runs")
    parser.add_argument("kind", choices=["crossings", "corners", "mismatch", "resolution"])
    parser.add_argument("--config", help="the configuration that the runs used")
    parser.add_argument("--runs", required=True, help="folder of run folders")
    parser.add_argument("--plan", default="", help="benches, or BENCH:SAMPLES for mismatch, that the target runs")
    parser.add_argument("--corners", default="", help="corners that the target runs")
    parser.add_argument("--out", help="reStructuredText file to write")
    args = parser.parse_args(argv)
    try:
        if args.kind == "resolution":
            return resolution(args.runs)
        if not (args.config and args.out and args.plan.split()):
            raise RecordError(f"{args.kind} needs --config, --plan and --out")
        if args.kind == "mismatch":
            return mismatch(args.config, args.runs, args.plan.split(), args.out)
        if not args.corners.split():
            raise RecordError(f"{args.kind} needs --corners")
        return sweep(args.kind, args.config, args.runs, args.plan.split(), args.corners.split(), args.out)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
