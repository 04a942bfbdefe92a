import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/zipfa.limits.toml")
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

_MEASURE = re.compile(r"^([a-z_][a-z0-9_]*)\s+=\s+(\S+)")
_MARK = re.compile(r"^zipfa_point (\d+)$")
DONE = "zipfa_done"


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not (path / MODELS).is_file():
        raise SpiceError(f"no ngspice models at {path / MODELS}")
    return path


def corners(path=LIMITS):
    """Corners of the specification, in the order of the limits file."""
    try:
        with open(path, "rb") as file:
            entries = tomllib.load(file).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read corners from {path}: {error}") from error
    if not entries:
        raise SpiceError(f"{path} has no [[corner]]")
    result = []
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} is incomplete: {error}") from error
        if corner.process not in PROCESSES:
            raise SpiceError(f"{path}: corner {corner.name} has unknown process {corner.process!r}")
        result.append(corner)
    return result


def header(corner):
    return [
        f".lib {kit() / MODELS} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]


def subckt_ports(netlist, name):
    """Port order of a subcircuit in a SPICE file."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read netlist {netlist}: {error}") from error
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SpiceError(f"{netlist} has no subcircuit {name}")


def run(deck, folder):
    """Run one deck in its own folder on one thread and return what ngspice printed."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = (kit() / SPICEINIT).read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise SpiceError(f"cannot start ngspice: {error}") from error
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}")
    return output


def parse(output, names, points, where="ngspice"):
    """Measurements of each point, from the marked blocks that a deck prints.

    Every point must print every name once with a finite value, and the output must end with the
    done mark; anything else is an error."""
    errors = [line.strip() for line in output.splitlines() if re.match(r"^\s*error", line, re.I)]
    if errors:
        raise SpiceError(f"{where}: {errors[0]}")
    blocks = {}
    current = None
    done = False
    for line in output.splitlines():
        line = line.strip()
        mark = _MARK.match(line)
        if mark:
            current = int(mark.group(1))
            if current in blocks:
                raise SpiceError(f"{where}: point {current} printed twice")
            blocks[current] = {}
            continue
        if line == DONE:
            done = True
            current = None
            continue
        match = _MEASURE.match(line)
        if match and current is not None:
            name, text = match.groups()
            if name in blocks[current]:
                raise SpiceError(f"{where}: point {current} printed {name} twice")
            try:
                value = float(text)
            except ValueError:
                raise SpiceError(f"{where}: point {current}: {name} = {text!r} is not a number") from None
            if not math.isfinite(value):
                raise SpiceError(f"{where}: point {current}: {name} = {text}")
            blocks[current][name] = value
    if not done:
        raise SpiceError(f"{where}: output ends before {DONE}; ngspice was cut short")
    result = []
    for point in range(points):
        if point not in blocks:
            raise SpiceError(f"{where}: no output for point {point}")
        missing = [name for name in names if name not in blocks[point]]
        if missing:
            raise SpiceError(f"{where}: point {point} has no measurement {', '.join(missing)}")
        result.append({name: blocks[point][name] for name in names})
    extra = sorted(set(blocks) - set(range(points)))
    if extra:
        raise SpiceError(f"{where}: unexpected point {extra[0]}")
    return result
