#!/usr/bin/env python3
# ==============================================================================
# check_model_bins.py  Every MOSFET geometry against the kit's model checks
# ==============================================================================
"""Usage: check_model_bins.py [--corners tt,ss,ff] [--temps -40,27,125] NETLIST...

Collects every sky130_fd_pr MOSFET geometry (device, w, l) of the netlists and
runs ngspice's model parameter checks on one instance of each at every process
corner and temperature. Some bins of the kit's models carry parameters that
ngspice calls fatal at one corner only (pfet_01v8_hvt 0.42/0.5 and pfet_01v8
1/20 at ss); signoff's runs skip these checks, and such a device then leaks
or conducts far from its neighbours. ngspice stops at the first fatal model,
so each offender is taken out and the run repeated until none is left.

Prints one line per offending geometry and corner and exits 1 if there is
any, 2 if a netlist holds no MOSFET or a MOSFET line whose size can't be read,
or ngspice can't run.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

DEVICE = re.compile(r"^x\S+\s.*?\s(sky130_fd_pr__[np]fet_\w+)\s+w=(\S+)\s+l=(\S+)", re.I)
MOSFET = re.compile(r"^x\S+\s.*\ssky130_fd_pr__[np]fet_\w+", re.I)
OFFENDER = re.compile(r"device instance m\.(x\d+)\.")
LIBRARY = "{root}/sky130A/libs.tech/combined/sky130.lib.spice"
RUNS_PER_CORNER = 20


def geometries(paths):
    """The (device, w, l) of every MOSFET instance in the netlists.

    A MOSFET instance line whose w and l can't be read is an error, so that no
    device escapes the check unseen.
    """
    found = set()
    for path in paths:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                match = DEVICE.match(line.strip())
                if match:
                    found.add((match[1].lower(), match[2], match[3]))
                elif MOSFET.match(line.strip()):
                    raise ValueError(f"{path}:{number}: MOSFET without w= and l= after its model")
    return sorted(found)


def deck(process, temp, devices, root):
    lines = [f"* model bins at {process}, {temp} C",
             f".lib {LIBRARY.format(root=root)} {process}",
             f".temp {temp}", "vdd vdd 0 1.8"]
    for index, (device, w, l) in devices.items():
        lines.append(f"x{index} d{index} vdd 0 0 {device} w={w} l={l}")
        lines.append(f"r{index} d{index} vdd 1k")
    lines += [".control", "op", "echo model_bins_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offenders(process, temp, found, root, scratch):
    """Geometries whose model is fatal at one corner and temperature."""
    devices = dict(enumerate(found))
    bad = []
    for _ in range(RUNS_PER_CORNER):
        path = os.path.join(scratch, "bins.sp")
        with open(path, "w") as handle:
            handle.write(deck(process, temp, devices, root))
        done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                              cwd=scratch, timeout=300, env={**os.environ, "SPICE_USERINIT_DIR": scratch})
        text = done.stdout + done.stderr
        match = OFFENDER.search(text)
        if match is None:
            # ngspice still runs the echo after an aborted analysis
            if "model_bins_done" not in text or re.search(r"fatal|aborted", text, re.I):
                raise RuntimeError(f"ngspice did not finish at {process}, {temp} C")
            return bad
        index = int(match[1][1:])
        bad.append(devices.pop(index))
    raise RuntimeError(f"more than {RUNS_PER_CORNER} fatal models at {process}, {temp} C")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--temps", default="-40,27,125")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        print("model bins: ngspice is not on PATH", file=sys.stderr)
        return 2
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        found = geometries(args.netlists)
    except (OSError, ValueError) as error:
        print(f"model bins: {error}", file=sys.stderr)
        return 2
    if not found:
        print("model bins: no MOSFET in the netlists", file=sys.stderr)
        return 2
    failures = 0
    with tempfile.TemporaryDirectory(prefix="model_bins_") as scratch:
        with open(os.path.join(scratch, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ngbehavior=hsa\n")
        for process in args.corners.split(","):
            for temp in args.temps.split(","):
                try:
                    bad = offenders(process, temp, found, root, scratch)
                except (RuntimeError, subprocess.TimeoutExpired) as error:
                    print(f"model bins: {error}", file=sys.stderr)
                    return 2
                for device, w, l in bad:
                    print(f"model bins: {device} w={w} l={l} is fatal at {process}, {temp} C")
                failures += len(bad)
    print(f"model bins: {len(found)} geometries, {failures} fatal at "
          f"{args.corners} and {args.temps} C")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
