"""Fault coverage of the self-test over the switch and capacitor fault list.

Each fault is planted in a copy of the transistor netlist that signoff hands
over, the bist deck is run on it, and the run stops at the first latched FAIL.
When that netlist holds the extracted core, which is flat, each switch device
is found by the nets on its terminals, all its fingers together, and each
hold capacitor by the unit capacitors between its plates.
The fault models follow A common-mode BIST technique for fully-differential
sample-and-hold circuits, section 4: 100 ohm shorts between gate and drain,
gate and source, drain and source; drain, source and gate opens as 100 Mohm in
parallel with 10 fF (the gate one to ground); every hold capacitor shorted and
changed by -30% and +30%.
"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from hohold import measure, netlist as netlists

ROOT = Path(__file__).resolve().parent.parent
SWITCHES = ("xs1np", "xs1tp", "xs2p", "xs3p", "xs1nn", "xs1tn", "xs2n", "xs3n", "xs4")
SIDES = {"p": ("xcp1", "xcp2", "xcp3", "xcp4"), "n": ("xcn1", "xcn2", "xcn3", "xcn4")}
TRANSISTOR_FAULTS = ("short_gd", "short_gs", "short_ds", "open_d", "open_s", "open_g")
CAPACITOR_FAULTS = ("short", "low", "high")
SHORT_OHMS = 100
OPEN_OHMS = "100meg"
OPEN_FARADS = "10f"
STANDARD_CELL = "sky130_fd_sc_hd__buf_2"
START_REQUEST = "vstart start 0 pwl(0 0 333n 0 333.2n {vdd})"
START_TIME = 333e-9


class CoverageError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Fault:
    name: str
    kind: str
    instance: str
    device: str = ""


@dataclasses.dataclass(frozen=True)
class Device:
    """A switch device in sh_core's nets: drain A, source B, its gate, model and width."""
    drain: str
    gate: str
    source: str
    model: str
    width: float


def subcircuits(netlist):
    """Map each subcircuit name to the list of its lines, .subckt to .ends."""
    blocks = {}
    current = None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return blocks


def instance_model(line):
    words = [word for word in line.split() if "=" not in word]
    return words[-1]


def find_line(block, name):
    for index, line in enumerate(block):
        words = line.split()
        if words and words[0].lower() == name.lower():
            return index
    raise CoverageError(f"no instance {name} in subcircuit {block[0].split()[1]}")


def fault_list(netlist):
    """Every fault of the list, in a fixed order."""
    blocks = subcircuits(netlist)
    if "flip" not in blocks:
        if not is_extracted(blocks):
            raise CoverageError("the netlist has neither the subcircuit flip nor an extracted sh_core")
        return extracted_fault_list(blocks)
    flip = blocks["flip"]
    faults = []
    for switch in SWITCHES:
        model = instance_model(flip[find_line(flip, switch)])
        if model not in blocks:
            raise CoverageError(f"switch {switch} uses {model}, which the netlist does not define")
        devices = [line.split()[0] for line in blocks[model][1:]
                   if line[:1].lower() == "x" and "fet" in instance_model(line)]
        if len(devices) != 2:
            raise CoverageError(f"{model} holds {len(devices)} transistors, not a transmission gate")
        for device in devices:
            for kind in TRANSISTOR_FAULTS:
                faults.append(Fault(f"{switch}.{device}.{kind}", kind, switch, device))
    for side, units in SIDES.items():
        for unit in units:
            find_line(flip, unit)
        for kind in CAPACITOR_FAULTS:
            faults.append(Fault(f"hold_{side}.{kind}", kind, side))
    return faults


def short(kind, drain, gate, source):
    """The 100 ohm resistor of a short between two terminals."""
    ends = {"short_gd": (gate, drain), "short_gs": (gate, source), "short_ds": (drain, source)}[kind]
    return f"rfault {ends[0]} {ends[1]} {SHORT_OHMS}"


def is_extracted(blocks):
    """True when sh_core is defined flat, as extraction leaves it."""
    core = blocks.get("sh_core")
    return core is not None and not any(line.split()[:1] == ["xflip"] for line in core)


def network(source=ROOT / "spice"):
    """The switches and hold capacitors of the schematic, named by the nets of sh_core.

    A port of flip takes the name of the sh_core net on it, and a net inside
    flip becomes xflip_NET, as extraction names it. Names compare in lower case,
    since extraction keeps the case of ports only.
    """
    blocks = subcircuits("\n".join((source / name).read_text()
                                    for name in ("tg.spice", "flip.spice", "sh_core.spice")))
    core = blocks["sh_core"]
    ports = blocks["flip"][0].split()[2:]
    nets = core[find_line(core, "xflip")].split()[1:-1]
    if len(nets) != len(ports):
        raise CoverageError("xflip in sh_core does not connect every port of flip")
    rename = {port.lower(): net.lower() for port, net in zip(ports, nets)}

    def net_of(name):
        return rename.get(name.lower(), f"xflip_{name.lower()}")

    flip = blocks["flip"]
    switches = {}
    for switch in SWITCHES:
        words = flip[find_line(flip, switch)].split()
        model = words[-1]
        gate_ports = words[1:-1]
        gate_block = blocks[model]
        inside = dict(zip(gate_block[0].split()[2:], (net_of(port) for port in gate_ports)))
        switches[switch] = {}
        for line in gate_block[1:]:
            device = line.split()
            if line[:1].lower() != "x" or "fet" not in instance_model(line):
                continue
            width = float(re.search(r"\bw=([0-9.eE+-]+)", line).group(1))
            switches[switch][device[0]] = Device(inside[device[1]], inside[device[2]], inside[device[3]],
                                                 instance_model(line), width)
    plates = {}
    for side, units in SIDES.items():
        words = flip[find_line(flip, units[0])].split()
        plates[side] = (net_of(words[1]), net_of(words[2]), len(units))
    return switches, plates


def fingers(core, device):
    """Indices of the extracted lines that make up one schematic device."""
    found = []
    for index, line in enumerate(core):
        words = [word.lower() for word in line.split()]
        if len(words) < 6 or not words[0].startswith("x") or instance_model(line) != device.model:
            continue
        if words[2] == device.gate and {words[1], words[3]} == {device.drain, device.source}:
            found.append(index)
    width = sum(float(re.search(r"\bw=([0-9.eE+-]+)", core[index]).group(1)) for index in found)
    if not found or abs(width - device.width) > 1e-3 * device.width:
        raise CoverageError(f"the extracted core holds {width:g} um of {device.model} from {device.drain} "
                            f"to {device.source} under {device.gate}, not the schematic's {device.width:g} um")
    return found


def units(core, top, bottom, count):
    """Indices of the extracted unit capacitors between the two plates."""
    found = [index for index, line in enumerate(core)
             if "cap_mim" in line and {word.lower() for word in line.split()[1:3]} == {top, bottom}]
    if len(found) != count:
        raise CoverageError(f"the extracted core holds {len(found)} unit capacitors from {top} to {bottom}, "
                            f"not the schematic's {count}")
    return found


def extracted_fault_list(blocks):
    core = blocks["sh_core"]
    switches, plates = network()
    faults = []
    for switch in SWITCHES:
        for name, device in switches[switch].items():
            fingers(core, device)
            for kind in TRANSISTOR_FAULTS:
                faults.append(Fault(f"{switch}.{name}.{kind}", kind, switch, name))
    for side in SIDES:
        units(core, *plates[side])
        for kind in CAPACITOR_FAULTS:
            faults.append(Fault(f"hold_{side}.{kind}", kind, side))
    return faults


def spelled(line, net):
    """The net as the line spells it."""
    return next(word for word in line.split() if word.lower() == net)


def plant_extracted(blocks, fault):
    core = list(blocks["sh_core"])
    switches, plates = network()
    added = []
    if fault.kind in TRANSISTOR_FAULTS:
        device = switches[fault.instance][fault.device]
        rows = fingers(core, device)
        first = core[rows[0]]
        drain, gate, source = (spelled(first, net) for net in (device.drain, device.gate, device.source))
        if fault.kind.startswith("short_"):
            added.append(short(fault.kind, drain, gate, source))
        elif fault.kind in ("open_d", "open_s", "open_g"):
            end = {"open_d": drain, "open_s": source, "open_g": gate}[fault.kind]
            for row in rows:
                words = core[row].split()
                positions = (2,) if fault.kind == "open_g" else (1, 3)
                for position in positions:
                    if words[position].lower() == end.lower():
                        words[position] = "fault_open"
                core[row] = " ".join(words)
            ground = "0" if fault.kind == "open_g" else end
            added += [f"rfault fault_open {ground} {OPEN_OHMS}", f"cfault fault_open {ground} {OPEN_FARADS}"]
        else:
            raise CoverageError(f"unknown transistor fault {fault.kind}")
    else:
        top, bottom, count = plates[fault.instance]
        rows = units(core, top, bottom, count)
        if fault.kind == "short":
            words = core[rows[0]].split()
            added.append(f"rfault {words[1]} {words[2]} {SHORT_OHMS}")
        else:
            scale = math.sqrt(0.7 if fault.kind == "low" else 1.3)
            for row in rows:
                core[row] = re.sub(r"\b([wl])=([0-9.eE+-]+)",
                                   lambda match: f"{match.group(1)}={float(match.group(2)) * scale:.4f}",
                                   core[row])
    core[-1:-1] = added
    blocks = dict(blocks)
    blocks["sh_core"] = core
    return blocks


def plant_transistor(blocks, fault):
    flip = list(blocks["flip"])
    index = find_line(flip, fault.instance)
    model = instance_model(flip[index])
    faulty = f"{model}_{fault.instance}_fault"
    flip[index] = re.sub(rf"\b{model}\b", faulty, flip[index])

    gate_block = list(blocks[model])
    gate_block[0] = gate_block[0].replace(model, faulty, 1)
    row = find_line(gate_block, fault.device)
    words = gate_block[row].split()
    drain, gate, source, body = words[1:5]
    added = []
    if fault.kind.startswith("short_"):
        added.append(short(fault.kind, drain, gate, source))
    elif fault.kind in ("open_d", "open_s"):
        position = 1 if fault.kind == "open_d" else 3
        end = words[position]
        words[position] = "fault_open"
        added += [f"rfault fault_open {end} {OPEN_OHMS}", f"cfault fault_open {end} {OPEN_FARADS}"]
    elif fault.kind == "open_g":
        words[2] = "fault_open"
        added += [f"rfault fault_open 0 {OPEN_OHMS}", f"cfault fault_open 0 {OPEN_FARADS}"]
    else:
        raise CoverageError(f"unknown transistor fault {fault.kind}")
    gate_block[row] = " ".join(words)
    gate_block[-1:-1] = added
    blocks = dict(blocks)
    blocks["flip"] = flip
    blocks[faulty] = gate_block
    return blocks


def plant_capacitor(blocks, fault):
    flip = list(blocks["flip"])
    units = SIDES[fault.instance]
    if fault.kind == "short":
        words = flip[find_line(flip, units[0])].split()
        flip[-1:-1] = [f"rfault {words[1]} {words[2]} {SHORT_OHMS}"]
    else:
        scale = math.sqrt(0.7 if fault.kind == "low" else 1.3)
        for unit in units:
            index = find_line(flip, unit)
            flip[index] = re.sub(r"\b([wl])=([0-9.eE+-]+)",
                                 lambda match: f"{match.group(1)}={float(match.group(2)) * scale:.4f}",
                                 flip[index])
    blocks = dict(blocks)
    blocks["flip"] = flip
    return blocks


def plant(netlist, fault):
    """The netlist with one fault planted; all else is unchanged."""
    blocks = subcircuits(netlist)
    if "flip" not in blocks and is_extracted(blocks):
        blocks = plant_extracted(blocks, fault)
    elif fault.kind in TRANSISTOR_FAULTS:
        blocks = plant_transistor(blocks, fault)
    else:
        blocks = plant_capacitor(blocks, fault)
    lines = []
    current = None
    for line in netlist.splitlines():
        words = line.split()
        if current is None and words and words[0].lower() == ".subckt":
            current = words[1]
            lines += blocks.pop(current)
        elif current is None:
            lines.append(line)
        elif words and words[0].lower() == ".ends":
            current = None
    for block in blocks.values():
        lines += block
    return "\n".join(lines) + "\n"


def standard_cell():
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    match = re.search(rf"^\.subckt {STANDARD_CELL} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise CoverageError(f"{STANDARD_CELL} is not in {library}")
    return match.group(0) + "\n"


def bist_deck(header, netlist_path, vdd):
    """The bist bench, made to stop also at the first FAIL that the sequencer counts.

    The bench itself stops once DONE is high. The sequencer counts FAIL only
    while CLR is low, so a latch left set from before the run (its state at
    the operating point is not defined) is no detection. Device bypass skips
    the devices whose terminals have not moved. It took a fifth off the
    fault-free run, and the campaign judged every fault the same with and
    without it.
    """
    text = (ROOT / "benches/bist.sp").read_text()
    if START_REQUEST not in text:
        raise CoverageError(f"the bist bench no longer requests the self-test with {START_REQUEST}")
    body = text.splitlines()[1:]
    lines = [f"hohold bist bench, fault run", f".include {header}", f".include {netlist_path}",
             ".include cell.spice"]
    for line in body:
        line = netlists.project_paths(line)
        if line.strip().lower() == "set num_threads=1":
            line += f"\nstop when v(fail) > {0.5 * vdd} when v(xbench.clr) < {0.5 * vdd} when time > {START_TIME}"
            line += "\noption bypass=1"
        lines.append(line)
    return "\n".join(lines) + "\n"


class Cores:
    """Starts a fault run only on a free core, as make -l starts a job only below a load.

    signoff runs other benches beside the campaign, and four simulations on
    two cores took up to a third more CPU time each than two (run K1).
    A run starts when fewer tasks are ready to run on the machine than the
    campaign may use cores, or when none of its own is running.
    """

    def __init__(self):
        self.lock = threading.Lock()
        self.cores = len(os.sched_getaffinity(0))
        self.active = 0

    @staticmethod
    def ready():
        """Tasks ready to run on the machine, the one that reads included."""
        try:
            return int(Path("/proc/loadavg").read_text().split()[3].split("/")[0])
        except (OSError, IndexError, ValueError) as error:
            raise CoverageError(f"cannot read the tasks ready to run: {error}") from error

    def run(self, command, folder, log):
        with self.lock:
            while self.active and self.ready() - 1 >= self.cores:
                time.sleep(0.5)
            process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            self.active += 1
        try:
            return process.wait()
        finally:
            with self.lock:
                self.active -= 1


CORES = Cores()


def run(folder, header, netlist, vdd):
    """Run the bist deck on netlist in folder and say whether FAIL was latched.

    The faults are planted first. The core's parallel fingers then run as one
    device each, which gives the same circuit in about two thirds of the time.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlists.merge_fingers(netlist))
    (folder / "cell.spice").write_text(standard_cell())
    deck = folder / "bist.sp"
    deck.write_text(bist_deck(header, folder / "cells.spice", vdd))
    with (folder / "run.log").open("w") as log:
        returncode = CORES.run(["ngspice", "-b", str(deck)], folder, log)
    if returncode != 0 or not (folder / "bist.txt").exists():
        raise CoverageError(f"ngspice failed in {folder}")
    return verdict(measure.read_table(folder / "bist.txt", ["time", "fail", "clr", "start", "done", "pass"]), vdd)


def verdict(table, vdd):
    """True when the self-test reports a fault: FAIL while CLR is low, or no pass."""
    level = 0.5 * vdd
    start = measure.crossings(table["time"], table["start"], level, "rise")
    if len(start) != 1:
        raise CoverageError("the record holds no single start request")
    watched = (table["time"] > start[0]) & (table["clr"] < level)
    if np.any(table["fail"][watched] > level):
        return True
    if not table["done"][-1] > level:
        raise CoverageError("the self-test neither failed nor finished")
    return not table["pass"][-1] > level


def judge(folder, header, netlist, vdd):
    """True or False as the self-test caught the fault, or the reason it could not be judged."""
    try:
        return run(folder, header, netlist, vdd)
    except (CoverageError, measure.MeasurementError) as error:
        return str(error)


def circuit(netlist):
    """The netlist with each fault resistor's ends in one order, so that the same circuit reads the same."""
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] == ["rfault"] and len(words) == 4:
            line = " ".join([words[0], *sorted(words[1:3], key=str.lower), words[3]])
        lines.append(line)
    return "\n".join(lines)


def collapse(netlist, faults):
    """Each fault's planted netlist, and the first fault of the list that plants the same circuit.

    The drain-source shorts of the two devices of a transmission gate join
    the same two nets, so one simulation judges both.
    """
    planted = {fault: plant(netlist, fault) for fault in faults}
    first = {}
    same = {}
    for fault in faults:
        same[fault] = first.setdefault(circuit(planted[fault]), fault)
    return planted, same


def main(argv=None):
    parser = argparse.ArgumentParser(description="fault coverage of the hohold self-test")
    parser.add_argument("--jobs", type=int, default=max(1, min(8, len(os.sched_getaffinity(0)))))
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        if not netlists.nominal(header):
            raise ValueError("the faults are judged without mismatch, and this run has it")
    except (KeyError, OSError, ValueError) as error:
        print(f"error: coverage needs the signoff environment: {error}", file=sys.stderr)
        return 1

    try:
        faults = fault_list(netlist)
        blocks = subcircuits(netlist)
        where = ("the extracted core, whose parallel fingers run as one device each"
                 if "flip" not in blocks and is_extracted(blocks) else "the schematic")
        print(f"faults are planted in {where}, and each run bypasses the devices whose terminals have not moved")
        if run(folder / "fault_free", header, netlist, vdd):
            raise CoverageError("the fault-free macro fails its self-test, so no fault can be judged")
        planted, same = collapse(netlist, faults)
        simulated = [fault for fault in faults if same[fault] is fault]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            judged = dict(zip(simulated, pool.map(
                lambda fault: judge(folder / fault.name, header, planted[fault], vdd), simulated)))
        outcome = {fault: judged[same[fault]] for fault in faults}
    except (CoverageError, measure.MeasurementError) as error:
        print(f"error: coverage: {error}", file=sys.stderr)
        return 1

    # a fault whose run cannot be judged counts as missed and is printed with its reason
    missed = [fault.name for fault in faults if outcome[fault] is not True]
    for fault in faults:
        if same[fault] is not fault:
            print(f"fault {fault.name} plants the same circuit as {same[fault].name} and takes its verdict")
    for fault in faults:
        if outcome[fault] is False:
            print(f"missed fault {fault.name}")
        elif outcome[fault] is not True:
            print(f"unjudged fault {fault.name}: {outcome[fault]}")
    print(f"simulated = {len(simulated)}")
    print(f"unjudged = {sum(1 for fault in faults if outcome[fault] not in (True, False))}")
    print(f"faults = {len(faults)}")
    print(f"detected = {len(faults) - len(missed)}")
    print(f"detected_pct = {100.0 * (len(faults) - len(missed)) / len(faults):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
