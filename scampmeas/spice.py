import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .wave import MeasError

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|"
                    r"doAnalyses|Fatal error|could not find", re.M)
_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
RUN_LIMIT_S = 3600  # a transient of the whole stage takes some 200 s


def environment():
    """(header, netlist, folder) of the command's run, each checked."""
    out = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise MeasError(f"{key} is not set (run by signoff as a command bench)")
        if not Path(value).exists():
            raise MeasError(f"{key} names {value}, which does not exist")
        out.append(Path(value))
    return tuple(out)


def corner_vdd():
    text = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except (TypeError, ValueError):
        raise MeasError(f"SIGNOFF_VDD is '{text}', not a supply voltage") from None
    if not 0.5 < vdd < 2.0:
        raise MeasError(f"SIGNOFF_VDD = {vdd} lies outside 0.5 to 2.0 V")
    return vdd


def subckt_names(path):
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e.strerror or e}") from None
    return {name.lower() for name in _SUBCKT.findall(text)}


def schematics(names, netlist):
    """Project netlists of cells that signoff does not hand over: the
    absolute paths, each checked to exist and to define no cell that the
    netlist from signoff defines already."""
    given = subckt_names(netlist)
    out = []
    for name in names:
        path = ROOT / name
        if not path.is_file():
            raise MeasError(f"netlist {name} not found in the project")
        twice = subckt_names(path) & given
        if twice:
            raise MeasError(f"{name} defines {', '.join(sorted(twice))}, which signoff's netlist holds already")
        out.append(path)
    return out


def inline(path, skip_cells, seen=()):
    """The lines of a project deck or netlist with its .include lines of
    project files replaced by their text, recursively. A file that defines
    one of skip_cells (the cells that signoff hands over) is left out."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if path in seen:
        raise MeasError(f"{path} includes itself")
    if subckt_names(path) & skip_cells:
        return []
    out = []
    for line in path.read_text().splitlines():
        m = _INCLUDE.match(line)
        if m:
            name = m.group(1).strip("'\"")
            target = (path.parent / name) if name.startswith("..") else ROOT / name
            if not target.exists():
                raise MeasError(f"{path}: included file {name} not found")
            out += inline(target, skip_cells, (*seen, path))
        else:
            out.append(line)
    return out


def deck(title, body, header, netlist, options="", extra=()):
    """A deck: title, the corner's header, the cells (and extra netlists),
    bench options, body."""
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    if options:
        lines.append(f".option {options}")
    return "\n".join(lines + [body.rstrip(), ".end", ""])


def run(text, folder, name):
    """Run deck text as FOLDER/NAME.sp in FOLDER; returns the log. Raises
    MeasError on a non-zero exit, a time-out or an error in the log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as f:
            rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=f,
                                stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S).returncode
    except FileNotFoundError:
        raise MeasError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasError(f"ngspice {name}.sp ran past {RUN_LIMIT_S} s") from None
    out = log.read_text(errors="replace")
    bad = FAILED.search(out)
    if rc != 0 or bad:
        what = bad.group(0) if bad else f"exit status {rc}"
        raise MeasError(f"ngspice {name}.sp failed ({what}); see {log}")
    return out


def read_sweep(path, names):
    """A table written by wrdata with set wr_vecnames over a DC sweep or an
    operating point: one header line, then rows of numbers. Returns a dict
    name -> array for the given names (the first column is the sweep)."""
    try:
        lines = [s for s in Path(path).read_text().splitlines() if s.strip()]
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e.strerror or e}") from None
    if len(lines) < 2:
        raise MeasError(f"{path}: no data rows")
    head = lines[0].lower().split()
    try:
        data = np.array([s.split() for s in lines[1:]], dtype=float)
    except ValueError:
        raise MeasError(f"{path}: a row that is not all numbers") from None
    if data.ndim != 2 or data.shape[1] != len(head):
        raise MeasError(f"{path}: {len(head)} names over rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: a value that is not finite")
    out = {}
    for n in names:
        if n.lower() not in head:
            raise MeasError(f"{path}: no column '{n}'")
        out[n] = data[:, head.index(n.lower())]
    return out


def echoed(log, prefix, key):
    """The number of a deck's echoed line 'PREFIX KEY VALUE'."""
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[:2] == [prefix, key]:
            try:
                value = float(words[2])
            except ValueError:
                break
            if np.isfinite(value):
                return value
            break
    raise MeasError(f"the run printed no number for {prefix} {key}")
