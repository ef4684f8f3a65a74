"""Block benches run through the sign-off's header and netlist of one corner."""

import os
import re
import subprocess
from dataclasses import dataclass

import numpy as np

from model.loop import ModelError

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_NAME = re.compile(r"sky130_fd_sc_hd__\w+", re.IGNORECASE)


NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def read_figures(text):
    """`name = number` lines of an ngspice log, echo or meas (whose trailing at= or from= is dropped).

    A figure that a deck printed as text (nan, a failed measure) is left out, so the model fails
    on it where it needs it.
    """
    figures = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


@dataclass(frozen=True)
class Corner:
    name: str
    folder: str
    header: str
    netlist: str
    vdd: float
    root: str

    @classmethod
    def from_environment(cls):
        try:
            return cls(name=os.environ["SIGNOFF_CORNER"], folder=os.environ["SIGNOFF_DIR"],
                       header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       vdd=float(os.environ["SIGNOFF_VDD"]), root=os.getcwd())
        except KeyError as error:
            raise ModelError(f"not run by the sign-off: {error} is not set") from error

    def netlist_text(self):
        with open(self.netlist) as handle:
            return handle.read()


def bench_body(path, root, parameters=None):
    """A bench deck without its title, with benches/*.inc inlined and its own parameters replaced."""
    parameters = {name.lower(): value for name, value in (parameters or {}).items()}
    lines = []
    with open(os.path.join(root, path)) as handle:
        text = handle.read().splitlines()
    if path.endswith(".sp"):
        text = text[1:]
    for line in text:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("\"'")
            if target.startswith("benches/"):
                lines.extend(bench_body(target, root, parameters).splitlines())
                continue
            line = f".include {os.path.join(root, target)}"
        elif words and words[0].lower() == ".param" and "=" in line:
            name = line.split()[1].split("=")[0].lower()
            if name in parameters:
                continue
        elif words and words[0].lower() == ".end":
            continue
        lines.append(line)
    return "\n".join(lines)


def standard_cells(deck, netlist_text, pdk_root):
    """Kit standard cells that the deck instantiates and the netlist does not define."""
    defined = {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", netlist_text,
                                                       re.IGNORECASE | re.MULTILINE)}
    wanted = {name.lower() for name in CELL_NAME.findall(deck)} - defined
    if not wanted:
        return ""
    with open(os.path.join(pdk_root, STANDARD_CELLS)) as handle:
        library = handle.read()
    found = []
    for block in re.findall(r"^\.subckt\s.*?^\.ends.*?$", library,
                            re.IGNORECASE | re.MULTILINE | re.DOTALL):
        name = block.split()[1].lower()
        if name in wanted:
            found.append(block)
            wanted.discard(name)
    if wanted:
        raise ModelError("standard cells not in the kit: " + ", ".join(sorted(wanted)))
    return "\n".join(found)


def mismatch_header(corner, seed):
    """The corner's header with mismatch on and its own seed, for one sample."""
    with open(corner.header) as handle:
        text = handle.read()
    text, switched = re.subn(r"(\.param\s+MC_MM_SWITCH\s*=\s*)0", r"\g<1>1", text, flags=re.IGNORECASE)
    text, seeded = re.subn(r"seed\s*=\s*\d+", f"seed={seed}", text, flags=re.IGNORECASE)
    if switched != 1 or seeded != 1:
        raise ModelError("the corner's header has no mismatch switch or seed to set")
    path = os.path.join(corner.folder, "model", f"header_{seed}.spice")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def write_deck(corner, name, body, parameters=None, extra="", header=None):
    """A runnable deck: title, the corner's header, the cells, parameters and the body."""
    netlist = corner.netlist_text()
    settings = "\n".join(f".param {key}={value}" for key, value in (parameters or {}).items())
    included = "".join(open(path).read() for path in
                       re.findall(r"^\.include\s+(\S+)", body, re.IGNORECASE | re.MULTILINE))
    cells = standard_cells(body + included, netlist, os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = "\n".join([f"model {name} at {corner.name}", f".include {header or corner.header}",
                      extra, f".include {corner.netlist}", cells, settings, body, ".end", ""])
    folder = os.path.join(corner.folder, "model")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def run(corner, name, body, parameters=None, extra="", header=None):
    """One ngspice batch run; its printed figures, or ModelError if it failed."""
    path = write_deck(corner, name, body, parameters, extra, header)
    folder = os.path.dirname(path)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = open(log).read()
    failed = re.search(r"^\s*(error|.*simulation\(s\) aborted|.*no such vector)", text,
                       re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        raise ModelError(f"{name} at {corner.name} failed (see {log})")
    return read_figures(text)


def read_table(path, columns):
    """Columns of a wrdata file (x, y pairs per vector), as arrays of x and each y."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"unreadable table {path}: {error}") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: expected {columns} vectors, got shape {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]
