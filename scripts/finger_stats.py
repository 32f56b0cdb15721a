#!/usr/bin/env python3
"""Kit MOS models with the mismatch of drawn fingers."""

import re
from pathlib import Path

MODELS = Path("libs.tech") / "ngspice" / "models"
MOD = "sg13g2_moslv_mod_mismatch.lib"
CORNER = "cornerMOSlv.lib"
DRAW = re.compile(r"agauss\((w|l), (sg13g2_lv_[np]mos_d[wl]_mm), ")
DRAWS = 24
# The kit draws one width and one length error a device, whatever its fingers
# and copies. Give the length of ng fingers and m copies sigma/sqrt(ng m) and
# the width of one copy sigma sqrt(ng/m), as independent drawn fingers would.
SCALE = {"w": "*sqrt(ng/m)", "l": "/sqrt(ng*m)"}
INCLUDE = re.compile(r"^(\s*\.include\s+)([\w.]+)\s*$", re.I | re.M)
HEADER_LIB = re.compile(r"^\.lib\s+(\S*/" + re.escape(CORNER) + r")\s+(mos_\w+_mismatch)\s*$", re.I | re.M)


class StatsError(Exception):
    pass


def scaled(text):
    """The mismatch library with the finger statistics."""
    def swap(match):
        size, sigma = match.groups()
        if sigma[-4] != size:
            raise StatsError(f"{sigma} drawn on {size}")
        return f"agauss({size}, {sigma}{SCALE[size]}, "
    out, count = DRAW.subn(swap, text)
    if count != DRAWS:
        raise StatsError(f"{MOD}: {count} width and length draws, expected {DRAWS}")
    return out


def absolute(text, folder):
    """Text whose relative includes name files in folder."""
    # Write every include absolute, because with the kit's bond pad included
    # after this library ngspice took the relative ones from the kit's folder
    return INCLUDE.sub(lambda m: f"{m.group(1)}{Path(folder).resolve() / m.group(2)}", text)


def model_folder(kit_models, folder):
    """Copy of the kit's model folder: links to every file, the mismatch library rewritten."""
    kit_models = Path(kit_models)
    source = kit_models / MOD
    if not source.is_file() or not (kit_models / CORNER).is_file():
        raise StatsError(f"no {MOD} or {CORNER} in {kit_models}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in sorted(kit_models.iterdir()):
        target = folder / path.name
        if target.is_symlink() or target.exists():
            target.unlink()
        if path.name == MOD:
            target.write_text(absolute(scaled(source.read_text()), folder))
        elif path.name == CORNER:
            target.write_text(absolute(path.read_text(), folder))
        else:
            target.symlink_to(path.resolve())
    return folder


def header(text, kit_models, folder):
    """Header text whose mismatch MOS library comes from the copy in folder."""
    matches = HEADER_LIB.findall(text)
    if len(matches) != 1:
        raise StatsError(f"header holds {len(matches)} mismatch libraries of {CORNER}, expected 1")
    path, section = matches[0]
    if Path(path).resolve() != (Path(kit_models) / CORNER).resolve():
        raise StatsError(f"header takes {CORNER} from {path}, not from the kit")
    copy = model_folder(kit_models, folder)
    return HEADER_LIB.sub(lambda m: f".lib {copy / CORNER} {section}", text)
