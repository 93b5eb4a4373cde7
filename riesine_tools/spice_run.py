# ==============================================================================
# spice_run.py  Decks of a command bench run in ngspice
# ==============================================================================
"""A command bench simulates its decks with the models and cells that signoff
hands it in $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in place of the deck's own
includes of the leaf cells.
"""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAF_CELLS = ("riesine_array", "riesine_ota", "riesine_bias", "riesine_buffer", "riesine_logic")
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|"
                    r"doAnalyses: TRAN:\s+Timestep too small|\bsingular matrix\b", re.I | re.M)


class SpiceError(RuntimeError):
    """A deck could not be built or its run failed."""


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {' '.join(missing)} not set")
    header, netlist, folder = (os.environ[name] for name in names)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SpiceError(f"no file {path}")
    os.makedirs(folder, exist_ok=True)
    return header, netlist, folder


def compose(deck, target, header, netlist):
    """Copy a bench deck with signoff's header and cells in place of its own."""
    with open(deck, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise SpiceError(f"{deck} is empty")
    base = os.path.dirname(os.path.abspath(deck))
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            path = match.group(1).strip("\"'")
            name = os.path.splitext(os.path.basename(path))[0]
            if name in LEAF_CELLS:
                continue
            line = f".include {os.path.normpath(os.path.join(base, path))}"
        elif re.match(r"\s*\.(lib|temp)\b", line, re.I):
            raise SpiceError(f"{deck} sets its own models or temperature: {line.strip()}")
        out.append(line)
    with open(target, "w", encoding="utf-8") as handle:
        handle.write("\n".join(out) + "\n")


def run(deck, folder, label, header=None, netlist=None):
    """Run one deck in folder and return its standard output."""
    if header is None:
        header, netlist, _ = environment()
    composed = os.path.join(folder, f"{label}.sp")
    compose(deck, composed, header, netlist)
    log = os.path.join(folder, f"{label}.log")
    try:
        result = subprocess.run(["ngspice", "-b", composed], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as error:
        raise SpiceError(f"ngspice did not start: {error}") from error
    with open(log, "w", encoding="utf-8") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise SpiceError(f"{label}: ngspice exited with {result.returncode}, see {log}")
    found = ERRORS.search(result.stdout)
    if found:
        raise SpiceError(f"{label}: ngspice reported '{found.group(0).strip()}', see {log}")
    return result.stdout
