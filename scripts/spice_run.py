#!/usr/bin/env python3
"""ngspice runs for command testbenches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"(^|\s)(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|\bnan\b", re.I)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Cells that signoff hands over in $SIGNOFF_NETLIST, extracted where drawn
CELLS = ("phase_gen", "mixer_core", "bb_lna", "recombiner", "offset_trim", "bias")


class RunError(Exception):
    pass


def corner():
    """The corner that signoff set, as a dict of its SIGNOFF_ variables."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")
    values = {name.lower(): os.environ.get("SIGNOFF_" + name, "") for name in names}
    missing = [name for name in names if not values[name.lower()]]
    if missing:
        raise RunError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    values["vdd"] = float(values["vdd"])
    values["temp"] = float(values["temp"])
    values["dir"] = Path(values["dir"])
    return values


def write_spiceinit(folder):
    """Load the kit's compact models, one thread a run."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise RunError(f"missing compact model {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def inline(path, skip=CELLS, seen=None):
    """Text of a deck with its includes expanded, leaving out the cells that signoff supplies."""
    path = (ROOT / path).resolve() if not Path(path).is_absolute() else Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise RunError(f"{path} includes itself")
    seen.add(path)
    out = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = words[1].strip("'\"")
            if Path(target).stem in skip and Path(target).parent.name == "circuits":
                continue
            out.append(f"* from {target}")
            out.append(inline(target, skip, seen))
            continue
        if words and words[0].lower() == ".end":
            continue
        out.append(line)
    return "\n".join(out)


def run(name, body, where, options=None):
    """Run one deck at the corner and return its log; any simulator error raises."""
    folder = Path(where["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    lines = [f"* {name}", f".include {where['header']}", f".include {where['netlist']}"]
    if options:
        lines.append(f".options {options}")
    lines += [body, ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    print(f"running {name} at {where['corner']}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited {result.returncode}, see {folder / (name + '.log')}")
    for line in log.splitlines():
        if FATAL.search(line) and not line.lstrip().startswith("*"):
            raise RunError(f"{name}: {line.strip()}")
    return log


def figures(log, prefix=""):
    """Values printed as 'name = number' whose names start with prefix, each name once."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or not match.group(1).startswith(prefix):
            continue
        key, text = match.groups()
        try:
            number = float(text)
        except ValueError:
            continue
        if key in values:
            raise RunError(f"{key} printed twice")
        values[key] = number
    return values


def need(values, *names):
    """The named figures, failing when one was not printed or is not finite."""
    out = []
    for key in names:
        if key not in values:
            raise RunError(f"{key} was not printed")
        if values[key] != values[key] or abs(values[key]) == float("inf"):
            raise RunError(f"{key} is not finite")
        out.append(values[key])
    return out
