"""CPU time of a CI run, bench by bench, written as doc/ci_time.rst.

`measure` runs a command (make test) under /usr/bin/time and reads, every
quarter second, the CPU time of each process whose working folder lies in the
project. signoff and the command benches start every simulation in a run folder
of its own, so the folder names the check, the bench and the run. `report`
groups those readings by bench and writes the table.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INTERVAL = 0.25
TIME_FORMAT = "%e s wall, %U s user, %S s system"
TIME_LINE = re.compile(r"^(?P<wall>[0-9.]+) s wall, (?P<user>[0-9.]+) s user, (?P<system>[0-9.]+) s system$")
TICKS = os.sysconf("SC_CLK_TCK")
PROCESS_FIELDS = ["pid", "started", "command", "arguments", "folder", "cpu_s", "first_seen", "last_seen"]


class TimeError(RuntimeError):
    pass


def processes(ancestor):
    """CPU seconds, command and working folder of every process below ancestor, keyed by pid and start tick."""
    table = {}
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            with open(f"/proc/{entry.name}/stat") as handle:
                stat = handle.read()
            folder = os.readlink(f"/proc/{entry.name}/cwd")
            with open(f"/proc/{entry.name}/cmdline", "rb") as handle:
                arguments = handle.read().replace(b"\0", b" ").decode(errors="replace").strip()
        except OSError:
            continue
        # the command name may hold spaces and brackets, so split after its last bracket
        command = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        parent, user, system, started = int(fields[1]), int(fields[11]), int(fields[12]), int(fields[19])
        table[int(entry.name)] = (parent, started, command, arguments, folder, (user + system) / TICKS)
    inside = {}
    for pid, (parent, started, command, arguments, folder, cpu) in table.items():
        link = table[pid][0]
        while link in table and link != ancestor:
            link = table[link][0]
        if link == ancestor:
            inside[(pid, started)] = (command, arguments, folder, cpu)
    return inside


def measure(command, root, out):
    out.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    started = datetime.now(timezone.utc)
    log = open(out / "command.log", "w")
    child = subprocess.Popen(["/usr/bin/time", "-o", str(out / "time.txt"), "-f", TIME_FORMAT, *command],
                             cwd=root, stdout=log, stderr=subprocess.STDOUT)
    table = {}
    cores = 0
    while child.poll() is None:
        now = time.monotonic()
        for key, (name, arguments, folder, cpu) in processes(child.pid).items():
            try:
                cores = max(cores, len(os.sched_getaffinity(key[0])))
            except OSError:
                pass
            if key in table:
                table[key].update(cpu_s=cpu, last_seen=now)
            else:
                table[key] = dict(pid=key[0], started=key[1], command=name, arguments=arguments,
                                  folder=os.path.relpath(folder, root), cpu_s=cpu, first_seen=now, last_seen=now)
        time.sleep(INTERVAL)
    log.close()
    ended = datetime.now(timezone.utc)
    with open(out / "processes.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, PROCESS_FIELDS)
        writer.writeheader()
        writer.writerows(table.values())
    (out / "run.txt").write_text(
        f"command = {' '.join(command)}\n"
        f"commit = {commit.stdout.strip()}{' with uncommitted changes' if dirty.stdout.strip() else ''}\n"
        f"cores = {cores}\n"
        f"started = {started:%Y-%m-%dT%H:%M:%SZ}\n"
        f"ended = {ended:%Y-%m-%dT%H:%M:%SZ}\n"
        f"status = {child.returncode}\n")
    return child.returncode


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+0-9.eE]+?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


@dataclass
class Bench:
    check: str
    name: str
    cpu_s: float = 0.0
    simulations: list = field(default_factory=list)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise TimeError(f"{text} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def simulated_seconds(deck):
    """Simulated time of one ngspice run: the end of its written record, or else its tran line's stop time.

    A deck with no transient, such as an AC run, gives None.
    """
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise TimeError(f"cannot read the deck {deck}: {error}") from error
    stop = None
    for line in lines:
        words = line.split()
        if words[:1] in (["tran"], [".tran"]) and len(words) >= 3:
            stop = spice_number(words[2])
        if words[:1] == ["wrdata"] and len(words) >= 2:
            record = deck.parent / words[1]
            if record.exists() and stop is not None:
                last = record.read_bytes().rstrip().rsplit(b"\n", 1)[-1].split()
                try:
                    return float(last[0])
                except (IndexError, ValueError):
                    pass
    return stop


def place(folder, command):
    """The check and bench that a process's working folder belongs to."""
    parts = Path(folder).parts
    if parts[:2] == ("build", "signoff") and len(parts) >= 4:
        configuration, check = parts[2], parts[3]
        if check in ("spec", "faults") and len(parts) >= 5:
            return f"{configuration} {check}", parts[4]
        return f"{configuration} {check}", check
    return "project root", command


def read_processes(run):
    try:
        with open(run / "processes.csv", newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TimeError(f"cannot read {run / 'processes.csv'}: {error}") from error
    if not rows or set(rows[0]) != set(PROCESS_FIELDS):
        raise TimeError(f"{run / 'processes.csv'} does not have the columns {', '.join(PROCESS_FIELDS)}")
    return rows


def read_fields(path):
    fields = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TimeError(f"cannot read {path}: {error}") from error
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals:
            raise TimeError(f"{path}: cannot read the line {line!r}")
        fields[name] = value
    return fields


def benches(root, rows):
    found = {}
    for row in rows:
        check, name = place(row["folder"], row["command"])
        bench = found.setdefault((check, name), Bench(check, name))
        cpu = float(row["cpu_s"])
        bench.cpu_s += cpu
        if row["command"] == "ngspice":
            decks = [word for word in row["arguments"].split() if word.endswith(".sp")]
            if len(decks) != 1:
                raise TimeError(f"cannot tell the deck of the ngspice run {row['arguments']!r} in {row['folder']}")
            deck = Path(decks[0]) if Path(decks[0]).is_absolute() else root / row["folder"] / decks[0]
            bench.simulations.append((simulated_seconds(deck), cpu))
    return found


FIGURE_LINE = re.compile(r"^(?P<name>[a-z]\w*) = (?P<value>[-+0-9.eE]+|nan|inf)$")
MISSED_LINE = re.compile(r"^(missed|unjudged) fault (?P<name>\S+?):?(\s|$)")

# figures that a cut of CI time touches, each with its resolution: the digit to
# which the README's results table gives it, and for the model bench and psrr
# the spread that the design notes give (section CI on two cores)
RESOLUTIONS = (
    ("thd", "thd_dbc", 0.1, "dB"),
    ("psrr", "rejection_db", 0.63, "dB"),
    ("function", "error_mv", 0.01, "mV"),
    ("function", "cm_error_mv", 0.01, "mV"),
    ("power", "iactive_ma", 0.001, "mA"),
    ("offset", "offset_mv", 0.01, "mV"),
    ("bist", "pass", 0.0, ""),
    ("bist", "cycles", 0.01, "cycles"),
    ("bist", "vtcm_low_ratio", 0.0001, ""),
    ("bist", "vtcm_high_ratio", 0.0001, ""),
    ("bist", "difference_margin_mv", 1.0, "mV"),
    ("bist", "common_margin_mv", 1.0, "mV"),
    ("bist", "common_peak_mv", 0.1, "mV"),
    ("bist", "ivcm_ua", 0.01, "uA"),
    ("model", "thd_dbc", 0.2, "dB"),
    ("model", "transistor_thd_dbc", 0.5, "dB"),
    ("model", "thd_error_db", 0.5, "dB"),
    ("coverage", "detected_pct", 0.0, "%"),
)


def printed_figures(folder):
    """The figures that a run printed, from its post script's log or its command's log."""
    figures = {}
    for name in ("post.log", "command.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text().splitlines():
                match = FIGURE_LINE.match(line.strip())
                if match:
                    figures[match.group("name")] = float(match.group("value"))
    return figures


def missed_faults(folder):
    path = folder / "command.log"
    if not path.exists():
        return None
    return sorted(match.group("name") for match in map(MISSED_LINE.match, path.read_text().splitlines()) if match)


def compare(before, after):
    """Rows of each touched figure at each corner or seed that both runs hold."""
    rows = []
    for bench, figure, resolution, unit in RESOLUTIONS:
        runs = sorted({path.name for path in (before / bench).glob("*") if path.is_dir()}
                      & {path.name for path in (after / bench).glob("*") if path.is_dir()})
        for run in runs:
            old = printed_figures(before / bench / run).get(figure)
            new = printed_figures(after / bench / run).get(figure)
            if old is None or new is None:
                raise TimeError(f"{bench}.{figure} at {run} is missing from one of the runs")
            moved = abs(new - old)
            rows.append([f"{bench}.{figure}", run, f"{old:.6g}", f"{new:.6g}", f"{moved:.3g}",
                         f"{resolution:g} {unit}".strip(), "yes" if moved <= resolution * (1 + 1e-9) else "no"])
    return rows


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def report(run, root, before=None, label=None):
    meta = read_fields(run / "run.txt")
    line = (run / "time.txt").read_text().strip().splitlines()
    match = TIME_LINE.match(line[-1]) if line else None
    if not match:
        raise TimeError(f"{run / 'time.txt'} holds no line of /usr/bin/time")
    wall, user, system = (float(match.group(name)) for name in ("wall", "user", "system"))
    found = benches(root, read_processes(run))
    sampled = sum(bench.cpu_s for bench in found.values())
    rows = []
    checks = {}
    for (check, name), bench in sorted(found.items(), key=lambda item: (item[0][0], -item[1].cpu_s)):
        checks[check] = checks.get(check, 0.0) + bench.cpu_s
        if bench.simulations:
            simulated = [1e6 * seconds for seconds, _ in bench.simulations if seconds is not None]
            if not simulated:
                each = "no transient"
            elif max(simulated) - min(simulated) < 0.01:
                each = f"{min(simulated):.2f}"
            else:
                each = f"{min(simulated):.2f} to {max(simulated):.2f}"
            mean = sum(cpu for _, cpu in bench.simulations) / len(bench.simulations)
            rows.append([check, name, len(bench.simulations), each, f"{mean:.0f}", minutes(bench.cpu_s)])
        else:
            rows.append([check, name, "", "", "", minutes(bench.cpu_s)])
    total = user + system
    text = [
        "CI time",
        "=======",
        "",
        "This file is written by tools/ci_time.py from one measured run. Do not edit it by hand.",
        "",
        f"The run was ``{meta['command']}`` on commit {meta['commit']}, with {meta['cores']} cores allowed, "
        f"from {meta['started']} to {meta['ended']}, and it ended with status {meta['status']}. "
        f"/usr/bin/time counted {minutes(total)} CPU-minutes ({user:.0f} s user and {system:.0f} s system) "
        f"in {minutes(wall)} minutes of wall time.",
        "",
        f"Every quarter second the script read the CPU time of each process below the command and its working "
        f"folder. Those readings add up to {minutes(sampled)} CPU-minutes, {100 * sampled / total:.1f}% of the total. "
        "The rest is CPU time of processes that ended between two readings, and of processes whose parent had "
        "ended, which the readings cannot place.",
        "",
        "Checks",
        "------",
        "",
    ]
    text += table(["Check", "CPU-minutes"], [[check, minutes(seconds)] for check, seconds in sorted(checks.items())])
    text += [
        "",
        "Benches",
        "-------",
        "",
        "Each row gives the ngspice runs of one bench, the simulated time of one run (where runs stop early, the "
        "range), the mean CPU seconds of one run and the CPU-minutes of every process of the bench. Processes that "
        "work in the project's root, such as signoff itself, make and the post scripts, are listed by command.",
        "",
    ]
    text += table(["Check", "Bench", "Runs", "Simulated us", "CPU s a run", "CPU-minutes"], rows)
    if before is not None:
        after = root / "build/signoff/hohold/spec"
        text += [
            "",
            "Figures before and after the cuts",
            "---------------------------------",
            "",
            f"Each figure that the cuts touch, at each corner or seed, in the spec check of the run before the cuts "
            f"({label or before}) and of the run above. The resolution is the digit to which the results table of the "
            "README gives the figure, or for the model bench and psrr the spread given in the section CI on two "
            "cores of the design notes, and the last column says whether the figure moved by no more than that.",
            "",
        ]
        text += table(["Figure", "Run", "Before", "After", "Moved", "Resolution", "Within"], compare(before, after))
        old, new = missed_faults(before / "coverage/tt"), missed_faults(after / "coverage/tt")
        if old is None or new is None:
            raise TimeError("a run lacks the coverage campaign's log, so its missed faults cannot be compared")
        text += ["", f"The coverage campaign missed {len(old)} faults before and {len(new)} after."]
        if old == new:
            text += ["Both runs missed the same faults."]
        else:
            text += [f"Missed only before: {', '.join(sorted(set(old) - set(new))) or 'none'}. "
                     f"Missed only after: {', '.join(sorted(set(new) - set(old))) or 'none'}."]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of a CI run by bench")
    commands = parser.add_subparsers(dest="action", required=True)
    run = commands.add_parser("measure", help="run a command and read the CPU time of its processes")
    run.add_argument("--out", type=Path, required=True)
    run.add_argument("--root", type=Path, default=ROOT)
    run.add_argument("command", nargs=argparse.REMAINDER)
    write = commands.add_parser("report", help="write the table of a measured run")
    write.add_argument("--run", type=Path, required=True)
    write.add_argument("--root", type=Path, default=ROOT)
    write.add_argument("--out", type=Path, required=True)
    write.add_argument("--before", type=Path, help="the spec folder of a run before the cuts, to compare figures")
    write.add_argument("--label", help="the name of that run, as the documents give it")
    args = parser.parse_args(argv)
    if args.action == "report":
        try:
            args.out.write_text(report(args.run, args.root.resolve(), args.before, args.label))
        except (TimeError, OSError) as error:
            print(f"error: ci_time: {error}", file=sys.stderr)
            return 1
        return 0
    if args.action == "measure":
        command = args.command[1:] if args.command[:1] == ["--"] else args.command
        if not command:
            parser.error("measure needs a command after --")
        return measure(command, args.root.resolve(), args.out)
    return 1


if __name__ == "__main__":
    sys.exit(main())
