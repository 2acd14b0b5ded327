"""ngspice decks for the block runs: corner files, cells by port name, batch and interactive runs."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"


class SpiceError(RuntimeError):
    pass


# The kit's ngspice start-up file (its spinit), and one thread a run. Its models need the HSPICE compatibility
# mode: without it a device drawn with nf fingers is modelled as one wide device, and an nfet of w=20 nf=4 at tt
# carries 5.5 % more than four fingers of w=5. A .spiceinit in a run's folder is read in place of any other.
START_UP = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def write_start_up(folder):
    """Put the kit's start-up file in the folder where ngspice will run."""
    (Path(folder) / ".spiceinit").write_text(START_UP)


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        keys = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [key for key in keys if not environment.get(key)]
        if missing:
            raise SpiceError(f"missing environment {', '.join(missing)}")
        corner = cls(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]),
                     Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
                     Path(environment["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise FileNotFoundError(path)
        return corner


KIT_CELLS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def subckt_blocks(text):
    """Each .subckt ... .ends block of a netlist by name, lower case, with continuation lines kept."""
    blocks = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text):
        name = match.group(1).lower()
        if name in blocks:
            raise SpiceError(f"subcircuit {name} is defined twice")
        blocks[name] = match.group(0)
    return blocks


def with_schematic(netlist, cell, folder, kit_root=None):
    """A copy of a corner's netlist in folder with cell's schematic, and the kit cells it places, for its own.

    The sign-off's netlist holds a drawn cell as one flat extracted subcircuit; the copy drops it and adds
    circuits/CELL.spice with the standard cells that it instantiates, from the kit's own netlists.
    """
    text = Path(netlist).read_text()
    drawn = subckt_blocks(text)
    if cell not in drawn:
        raise SpiceError(f"the netlist {netlist} has no subcircuit {cell}")
    schematic = (CIRCUITS / f"{cell}.spice").read_text()
    own = subckt_blocks(schematic)
    clash = sorted(set(own) & (set(drawn) - {cell}))
    if clash:
        raise SpiceError(f"{cell}'s schematic defines {', '.join(clash)}, which the netlist has already")
    cells = Path(kit_root or os.environ.get("PDK_ROOT", "")) / KIT_CELLS
    if not cells.is_file():
        raise SpiceError(f"there is no kit cell netlist {cells}")
    kit = subckt_blocks(cells.read_text())
    placed = sorted({name.lower() for name in re.findall(r"\bsky130_fd_sc_hd__\w+", schematic)})
    missing = [name for name in placed if name not in kit]
    if missing:
        raise SpiceError(f"the kit's cell netlists lack {', '.join(missing)}")
    copy = Path(folder) / f"cells_{cell}_schematic.spice"
    copy.write_text(text.replace(drawn[cell], "") + f"\n* {cell}, schematic\n" + schematic + "\n"
                    + "".join(kit[name] for name in placed))
    return copy


@dataclass(frozen=True)
class Settings:
    """Transient accuracy of the block runs; converged() halves the step limits and tolerances."""

    step_scale: float = 1.0
    trtol: float = 7.0
    reltol: float = 1e-3

    def converged(self):
        return Settings(self.step_scale / 2, self.trtol / 2, self.reltol / 2)

    def options(self):
        # Dynamic gmin stepping, then source stepping. Source stepping alone failed at ff on the extracted
        # strobe gate, and ngspice's slow transient operating point then ran past the bench's time limit.
        return f".options trtol={self.trtol:g} reltol={self.reltol:g} noopiter srcsteps=4\n"

    def step(self, seconds):
        return seconds * self.step_scale


# Cells by port name

def subckt_line(path, cell):
    """Tokens of the .subckt line of cell in path, continuation lines joined."""
    text = Path(path).read_text()
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words
    raise SpiceError(f"no .subckt {cell} in {path}")


def port_order(cell, folder=CIRCUITS):
    return [word for word in subckt_line(Path(folder) / f"{cell}.spice", cell)[2:] if "=" not in word]


RECEIVERS = ("dq_rx", "dq_delay", "strobe_gate")


def instance(name, cell, nets, folder=CIRCUITS, params=""):
    """An x-card that connects each port of cell by name.

    A receiver's port named en is its enable and is tied to vdd when the caller leaves it out.
    Any other port left out is an error, because a floating input gives a wrong figure silently.
    """
    ports = port_order(cell, folder)
    unknown = set(nets) - set(ports)
    if unknown:
        raise SpiceError(f"{cell} has no port {', '.join(sorted(unknown))}")
    chosen = []
    for port in ports:
        if port in nets:
            chosen.append(nets[port])
        elif port == "en" and cell.startswith(RECEIVERS):
            chosen.append("vdd")
        else:
            raise SpiceError(f"port {port} of {cell} is not connected")
    return f"x{name} {' '.join(chosen)} {cell}{' ' + params if params else ''}\n"


def lane_instance(name, path=CIRCUITS / "lane.spice"):
    """Cell, port-to-net map and parameters of one instance inside the lane subcircuit."""
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0] == f"x{name}":
            nets = [word for word in words[1:] if "=" not in word]
            params = " ".join(word for word in words[1:] if "=" in word)
            cell = nets.pop()
            return cell, dict(zip(port_order(cell), nets)), params
    raise SpiceError(f"no instance x{name} in {path}")


# Sources

def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def source(name, node, specification, ohms):
    """A bench source behind a real resistance."""
    return f"v{name} {node}_source 0 {specification}\nr{name} {node}_source {node} {ohms:g}\n"


def edges(levels, first, period, edge, start=0.0):
    """PWL points of a level sequence, one level a period from first, linear edges centred on each boundary."""
    points = [(start, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            centre = first + index * period
            points += [(centre - edge / 2, levels[index - 1]), (centre + edge / 2, levels[index])]
    return points


# Running ngspice

def ngspice():
    binary = shutil.which("ngspice")
    if binary is None:
        raise FileNotFoundError("ngspice is not on PATH")
    return binary


def spice_errors(text):
    bad = []
    for line in text.splitlines():
        low = line.lower().strip()
        if (low.startswith(("error", "fatal")) or "simulation interrupted" in low or "timestep too small" in low
                or "singular matrix" in low or "no such vector" in low or "measure" in low and "failed" in low):
            bad.append(line.strip())
    return bad


def run(deck_text, name, folder):
    """Run one deck in batch mode; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_start_up(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run([ngspice(), "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    bad = spice_errors(output)
    if result.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed on {name}: {bad[:3] or result.returncode}")
    return output


class Session:
    """One interactive ngspice process, so that a deck is expanded once for a search."""

    def __init__(self, deck_text, name, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        write_start_up(folder)
        (folder / f"{name}.sp").write_text(deck_text)
        self.folder = folder
        self.log = (folder / f"{name}.log").open("w")
        self.count = 0
        self.process = subprocess.Popen([ngspice(), "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def command(self, *lines):
        """Send lines and wait until ngspice has done them; returns what it printed."""
        self.count += 1
        marker = f"DONE_{self.count}"
        self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
        self.process.stdin.flush()
        seen = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            seen.append(line)
        else:
            raise SpiceError(f"ngspice ended during {lines[:2]}")
        text = "".join(seen)
        bad = spice_errors(text)
        if bad:
            raise SpiceError(f"ngspice failed: {bad[:3]}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            rest, _ = self.process.communicate()
            self.log.write(rest or "")
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def read_table(path, columns=None):
    """A wrdata table written with wr_singlescale and wr_vecnames, as a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"ngspice wrote no {path.name}")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name} is short or garbled")
    table = {name: data[:, index] for index, name in enumerate(names)}
    for column in columns or ():
        if column not in table:
            raise SpiceError(f"{path.name} has no {column}")
    return table


def printed_all(text, name):
    """Every value that ngspice printed as 'name = value', in order."""
    values = []
    for word in re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, flags=re.MULTILINE):
        try:
            values.append(float(word))
        except ValueError:
            raise SpiceError(f"ngspice printed {name} = {word}, not a number") from None
    return values


def printed(text, name):
    """The last value that ngspice printed as 'name = value'."""
    found = printed_all(text, name)
    if not found:
        raise SpiceError(f"ngspice printed no {name}")
    return found[-1]
