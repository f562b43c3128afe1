# ----------------------------------------------------------------------------
# corners.py    Characterisation corners from the locked specification
# ----------------------------------------------------------------------------

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from apsel.library import ROOT
from apsel.template import KIT

LIMITS = ROOT / "signoff" / "apsel.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(Exception):
    """A corner that the specification does not hold or the kit can't simulate."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float      # V
    temp: float     # C

    @property
    def section(self):
        return f"mos_{self.process}"


def load(path=LIMITS):
    """Every [[corner]] of the limits file, by name."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as problem:
        raise CornerError(f"can't read the limits file {path}: {problem}") from None
    except tomllib.TOMLDecodeError as problem:
        raise CornerError(f"the limits file {path} is not TOML: {problem}") from None
    if data.get("kit") != KIT:
        raise CornerError(f"the limits file {path} names kit {data.get('kit')!r}; only {KIT} is characterised")
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as problem:
            raise CornerError(f"{path}: a [[corner]] lacks a readable {problem}") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has process {corner.process!r}, not one of {PROCESSES}")
        if not (math.isfinite(corner.vdd) and corner.vdd > 0 and math.isfinite(corner.temp)):
            raise CornerError(f"{path}: corner {corner.name} has no usable supply or temperature")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"the limits file {path} has no [[corner]]")
    return corners


def models(pdk_root=None):
    """The kit's low-voltage MOS corner library and its OSDI modules."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set, so the kit's device models can't be found")
    base = Path(root) / KIT / "libs.tech" / "ngspice"
    library = base / "models" / "cornerMOSlv.lib"
    osdi = [base / "osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi")]
    for path in [library, *osdi]:
        if not path.is_file():
            raise CornerError(f"the kit's model file is missing: {path}")
    return library, osdi
