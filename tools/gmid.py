#!/usr/bin/env python3
"""Sweep nfet_01v8 and pfet_01v8 in ngspice into gm/ID tables.

Writes build/gmid/<device>_<corner>.csv with one row for each length and gate
voltage: l_um, vgs, id_per_um, gm_id, gm_gds, ft_hz. The tables are generated
and not committed; `make gmid` rebuilds them.
"""

import argparse
import concurrent.futures
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 27.0, 1.8), "slow": ("ss", -20.0, 1.62), "fast": ("ff", 105.0, 1.98)}
DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.3, 0.5, 1.0, 2.0)
WIDTH = 10.0
VDS = 0.6

DECK = """gm/ID sweep
.lib {library} {section}
.temp {temp}
xm d g s b sky130_fd_pr__{device} w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
vd d 0 {vd}
vg g 0 0
vs s 0 {vs}
vb b 0 {vs}
.control
set num_threads=1
save @m.xm.msky130_fd_pr__{device}[id] @m.xm.msky130_fd_pr__{device}[gm] @m.xm.msky130_fd_pr__{device}[gds] @m.xm.msky130_fd_pr__{device}[cgg]
dc vg {start} {stop} {step}
wrdata {output} @m.xm.msky130_fd_pr__{device}[id] @m.xm.msky130_fd_pr__{device}[gm] @m.xm.msky130_fd_pr__{device}[gds] @m.xm.msky130_fd_pr__{device}[cgg]
.endc
.end
"""


def sweep(device, corner, length, workdir):
    section, temp, vdd = CORNERS[corner]
    output = workdir / f"{device}_{corner}_{length}.txt"
    # the pfet is swept with its source and body at vdd, so vgs runs negative
    if device.startswith("n"):
        vd, vs, start, stop, step = VDS, 0.0, 0.0, vdd, 0.01
    else:
        vd, vs, start, stop, step = vdd - VDS, vdd, vdd, 0.0, -0.01
    area = 0.29 * WIDTH
    deck = DECK.format(library=LIBRARY, section=section, temp=temp, device=device, width=WIDTH,
                       length=length, area=area, perimeter=2 * (WIDTH + 0.29), vd=vd, vs=vs,
                       start=start, stop=stop, step=step, output=output)
    path = workdir / f"{device}_{corner}_{length}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"ngspice failed on {path}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    data = np.loadtxt(output)
    gate = data[:, 0] - vs
    current = np.abs(data[:, 1])
    gm = np.abs(data[:, 3])
    gds = np.abs(data[:, 5])
    cgg = np.abs(data[:, 7])
    keep = current > 1e-12
    rows = np.column_stack([
        np.full(keep.sum(), length),
        gate[keep],
        current[keep] / WIDTH,
        gm[keep] / current[keep],
        gm[keep] / gds[keep],
        gm[keep] / (2 * np.pi * cgg[keep]),
    ])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gmid.") as scratch:
        workdir = Path(scratch)
        jobs = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for device in DEVICES:
                for corner in CORNERS:
                    for length in LENGTHS:
                        jobs[(device, corner, length)] = pool.submit(sweep, device, corner, length, workdir)
        for device in DEVICES:
            for corner in CORNERS:
                table = np.vstack([jobs[(device, corner, length)].result() for length in LENGTHS])
                path = out / f"{device}_{corner}.csv"
                header = "l_um,vgs,id_per_um,gm_id,gm_gds,ft_hz"
                np.savetxt(path, table, delimiter=",", header=header, comments="", fmt="%.6g")
                print(f"wrote {path} ({len(table)} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
