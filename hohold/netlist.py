"""Netlist text shared by the command benches: project paths and merged fingers."""

import re
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
AREAS = (("ad", "as"), ("pd", "ps"))


def project_paths(line):
    """A deck line with its project include and $ROOT made absolute, since decks run in their own folders."""
    if line.startswith(".include ") and not line.split()[1].startswith("$"):
        line = f".include {ROOT / line.split()[1]}"
    return line.replace("$ROOT", str(ROOT))


def deck(text, header, netlist, title=""):
    """A bench deck that runs in its own folder on the given header and netlist, its project paths absolute."""
    lines = text.splitlines()
    if not any(line.strip().lower() == "set num_threads=1" for line in lines):
        raise ValueError(f"the deck {lines[0]!r} lacks set num_threads=1")
    body = [project_paths(line) for line in lines[1:]]
    return "\n".join([lines[0] + title, f".include {header}", f".include {netlist}", *body]) + "\n"


def nominal(header):
    """True when the simulation header that signoff writes turns device mismatch off."""
    text = Path(header).read_text().lower()
    if "mc_mm_switch=0" in text.replace(" ", ""):
        return True
    if "mc_mm_switch" in text:
        return False
    raise ValueError(f"{header} does not set MC_MM_SWITCH, so it cannot tell whether mismatch is on")


def transistor(line):
    """Terminals, model and parameters of a kit transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1].lower() == "x" or "fet" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals:
            return None
        parameters[name.lower()] = value
    if "m" in parameters or not all(name in parameters for name in ("w", "l", "ad", "as", "pd", "ps")):
        return None
    return words[0], words[1:5], words[5], parameters


def merge_fingers(netlist, subcircuit="sh_core"):
    """The netlist with the parallel fingers of each transistor of subcircuit drawn as one device with m.

    Fingers merge where model, gate, body, W and L agree and the drain and
    source reach the same two nets, either way round. The merged device takes
    the mean drain and source areas and perimeters, so its junctions keep their
    total size. This is exact without mismatch, where every finger is the same
    device; with mismatch the fingers would share one draw, so it serves only
    nominal runs.
    """
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == subcircuit), None)
    if start is None:
        raise ValueError(f"the netlist defines no subcircuit {subcircuit}")
    end = next(index for index in range(start, len(lines)) if lines[index].split()[:1] in ([".ends"], [".ENDS"]))
    groups = OrderedDict()
    kept = []
    for index in range(start + 1, end):
        line = lines[index]
        following = lines[index + 1] if index + 1 < len(lines) else ""
        device = None if following.startswith("+") else transistor(line)
        if device is None:
            kept.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = device
        ends = (drain.lower(), source.lower())
        flipped = ends[0] > ends[1]
        if flipped:
            drain, source = source, drain
            for first, second in AREAS:
                parameters[first], parameters[second] = parameters[second], parameters[first]
        key = (model, gate.lower(), body.lower(), min(ends), max(ends), parameters["w"], parameters["l"],
               tuple(sorted((k, v) for k, v in parameters.items() if k not in ("ad", "as", "pd", "ps"))))
        groups.setdefault(key, []).append((name, drain, gate, source, body, model, parameters))
        if len(groups[key]) == 1:
            kept.append(key)
    body = []
    for item in kept:
        if not isinstance(item, tuple):
            body.append(item)
            continue
        fingers = groups[item]
        name, drain, gate, source, bulk, model, parameters = fingers[0]
        merged = dict(parameters)
        for area in ("ad", "as", "pd", "ps"):
            merged[area] = f"{sum(float(finger[6][area]) for finger in fingers) / len(fingers):.6g}"
        words = [name, drain, gate, source, bulk, model]
        words += [f"{key}={value}" for key, value in merged.items()]
        if len(fingers) > 1:
            words.append(f"m={len(fingers)}")
        body.append(" ".join(words))
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"
