# ----------------------------------------------------------------------------
# cdl.py    CDL reader and size-table comparison
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from apsel.sizes import SIZES

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


class CdlError(Exception):
    """A CDL line that can't be read, or a device that disagrees with the size table."""


@dataclass(frozen=True)
class Mos:
    name: str
    nodes: tuple
    model: str
    w: float      # um
    l: float      # um
    nf: int
    m: int


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise CdlError(f"not a number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def subcircuits(path):
    """{cell: {'ports': [...], 'devices': {name: Mos}}} of one CDL file."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"the schematic {path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((len(lines) + 1, line))
    cells, current = {}, None
    for number, line in lines:
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if current or len(words) < 2:
                raise CdlError(f"{path}: a .SUBCKT line is out of place or has no name: {line}")
            current = words[1]
            cells[current] = {"ports": words[2:], "devices": {}}
        elif head == ".ENDS":
            if not current:
                raise CdlError(f"{path}: .ENDS with no open subcircuit")
            current = None
        elif head.startswith("M"):
            if not current:
                raise CdlError(f"{path}: device outside a subcircuit: {line}")
            device = mos(words, path)
            if device.name in cells[current]["devices"]:
                raise CdlError(f"{path}: {current} has two devices named {device.name}")
            cells[current]["devices"][device.name] = device
        else:
            raise CdlError(f"{path}: can't read {line!r}")
    if current:
        raise CdlError(f"{path}: {current} has no .ENDS")
    return cells


def mos(words, path):
    if len(words) < 6:
        raise CdlError(f"{path}: a MOS line needs four nodes and a model: {' '.join(words)}")
    name, nodes, model = words[0], tuple(words[1:5]), words[5]
    if model not in MODELS:
        raise CdlError(f"{path}: {name} uses {model}, not a low-voltage device of the kit")
    params = {}
    for item in words[6:]:
        key, sign, text = item.partition("=")
        if not sign:
            raise CdlError(f"{path}: {name} has a parameter without a value: {item!r}")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise CdlError(f"{path}: {name} has no {key}")
    nf = int(value(params.get("ng", params.get("nf", "1"))))
    m = int(value(params.get("m", "1")))
    return Mos(name, nodes, model, round(value(params["w"]) * 1e6, 4), round(value(params["l"]) * 1e6, 4), nf, m)


def size_mismatches(cell, devices, table=None):
    """Every way the devices of one cell differ from the size table."""
    table = SIZES if table is None else table
    if cell not in table:
        return [f"{cell} is not in the size table"]
    wanted = table[cell]
    problems = []
    for name in sorted(set(wanted) | set(devices)):
        if name not in devices:
            problems.append(f"{cell}/{name} is in the size table but not in the schematic")
        elif name not in wanted:
            problems.append(f"{cell}/{name} is in the schematic but not in the size table")
        else:
            have, want = devices[name], wanted[name]
            for key, got, expected in (("model", have.model, want.model), ("w", have.w, want.w),
                                       ("l", have.l, want.l), ("fingers", have.nf, want.nf)):
                if got != expected:
                    problems.append(f"{cell}/{name}: {key} is {got} in the schematic and {expected} in the size table")
            if have.m != 1:
                problems.append(f"{cell}/{name}: m={have.m}; the size table counts fingers, not multipliers")
    return problems
