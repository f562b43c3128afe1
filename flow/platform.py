# ----------------------------------------------------------------------------
# platform.py    OpenROAD-flow-scripts platform from the library
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

from apsel import lef
from apsel import template as tpl

NAME = "apsel"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_LYT = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt"
KIT_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"

# Layer RC and extraction rules of the kit's own ORFS platform
ORFS_KIT = "platforms/ihp-sg13g2"

# Routing and supply grid of the block
ROUTING = ("Metal2", "Metal5")
STRAP_WIDTH = 1.2
STRAP_PITCH = 14.4
STRAP_OFFSET = 3.6
SUPPLY_PIN_LAYER = "Metal5"


class PlatformError(Exception):
    pass


# ----------------------------------------------------------------------------
# Technology LEF
# ----------------------------------------------------------------------------

def routing_layers(text):
    """{layer: (direction, pitch)} of the ROUTING layers of a technology LEF."""
    layers = {}
    for block in re.finditer(r"^LAYER (\S+)\n(.*?)^END \1", text, re.S | re.M):
        name, body = block.groups()
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue
        direction = re.search(r"^\s*DIRECTION\s+(HORIZONTAL|VERTICAL)\s*;", body, re.M)
        pitch = re.search(r"^\s*PITCH\s+([0-9.]+)\s*;", body, re.M)
        if not direction or not pitch:
            raise PlatformError(f"the technology LEF gives no direction or single pitch for {name}")
        layers[name] = (direction.group(1), float(pitch.group(1)))
    if not layers:
        raise PlatformError("the technology LEF has no routing layer")
    return layers


def track_plan(layers, template, lowest="Metal1", highest=ROUTING[1]):
    """(layer, direction, pitch, offset from the core origin) up to highest.

    Metal1 tracks lie on the rows' 0.42 um grid and Metal2 tracks on the site
    centres, as the cells' pins expect. The layers above follow the tech LEF's
    pitch with the same offsets in their own direction.
    """
    names = list(layers)
    if lowest not in names or highest not in names:
        raise PlatformError(f"the technology LEF lacks {lowest} or {highest}")
    plan = []
    for name in names[names.index(lowest):names.index(highest) + 1]:
        direction, pitch = layers[name]
        plan.append((name, direction, pitch, 0.0 if direction == "HORIZONTAL" else round(pitch / 2, 4)))
    own = {"Metal1": ("HORIZONTAL", tpl.M1_PITCH, 0.0), "Metal2": ("VERTICAL", template.site, tpl.M2_OFFSET)}
    for name, direction, pitch, offset in plan:
        if name in own and own[name] != (direction, pitch, offset):
            raise PlatformError(f"{name} of the technology LEF ({direction}, pitch {pitch}) is not the template's "
                                f"{own[name][0].lower()} grid of {own[name][1]} um")
    return plan


# ----------------------------------------------------------------------------
# Library LEF
# ----------------------------------------------------------------------------

def macro_body(path):
    """The SITE or MACRO blocks of one LEF written by apsel.lef."""
    path = Path(path)
    if not path.is_file():
        raise PlatformError(f"the abstract {path} is missing")
    text = path.read_text()
    if not text.rstrip().endswith("END LIBRARY"):
        raise PlatformError(f"{path} does not end with END LIBRARY")
    blocks = re.findall(r"^((?:MACRO|SITE) (\S+)\n.*?^END \2\n)", text, re.S | re.M)
    if not blocks:
        raise PlatformError(f"{path} holds no SITE or MACRO")
    return [block for block, _ in blocks]


def library_lef(site, cells):
    body = macro_body(site)
    for path in cells:
        body += macro_body(path)
    names = [re.match(r"(?:MACRO|SITE) (\S+)", b).group(1) for b in body]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise PlatformError(f"{', '.join(twice)} defined twice")
    return names, lef.HEADER + "\n" + "\n".join(body) + "\nEND LIBRARY\n"


# ----------------------------------------------------------------------------
# Platform files
# ----------------------------------------------------------------------------

def tracks_tcl(plan):
    out = ["# Routing tracks, offset from the core origin so that pins sit on them",
           "set block [ord::get_db_block]",
           "set dbu [$block getDbUnitsPerMicron]",
           "set core [$block getCoreArea]",
           "set die [$block getDieArea]",
           "set core_x [expr {double([$core xMin] - [$die xMin]) / $dbu}]",
           "set core_y [expr {double([$core yMin] - [$die yMin]) / $dbu}]",
           "proc apsel_offset {origin pitch shift} {",
           "    set value [expr {fmod($origin + $shift, $pitch)}]",
           "    return [format %.4f $value]",
           "}"]
    for name, direction, pitch, offset in plan:
        if direction == "HORIZONTAL":
            x, y = f"{pitch / 2:g}", f"[apsel_offset $core_y {pitch:g} {offset:g}]"
        else:
            x, y = f"[apsel_offset $core_x {pitch:g} {offset:g}]", f"{pitch / 2:g}"
        out.append(f"make_tracks {name} -x_offset {x} -x_pitch {pitch:g} -y_offset {y} -y_pitch {pitch:g}")
    return "\n".join(out) + "\n"


def pdn_tcl(template):
    return f"""# Supply grid: rails on Metal1, straps on Metal4 and Metal5
add_global_connection -net VDD -pin_pattern {{^VDD$}} -power
add_global_connection -net VSS -pin_pattern {{^VSS$}} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins {{{SUPPLY_PIN_LAYER}}}
add_pdn_stripe -grid core -layer Metal1 -width {template.rail_width:g} -followpins
add_pdn_stripe -grid core -layer Metal4 -width {STRAP_WIDTH:g} -pitch {STRAP_PITCH:g} -offset {STRAP_OFFSET:g}
add_pdn_stripe -grid core -layer Metal5 -width {STRAP_WIDTH:g} -pitch {STRAP_PITCH:g} -offset {STRAP_OFFSET:g}
add_pdn_connect -grid core -layers {{Metal1 Metal4}}
add_pdn_connect -grid core -layers {{Metal4 Metal5}}
"""


def tapcell_tcl(template, tap):
    # tapcell's distance is half the pitch within one row: the rows take
    # their taps in a checkerboard. The tap also ends every row, because a
    # logic cell's pMOS diffusion sits closer to its side than NW.c and
    # pSD.c allow at a row end.
    return f"""# Taps every {template.tap_pitch:g} um in a row, in a checkerboard, and at both row ends
cut_rows
tapcell -distance {template.tap_pitch / 2:g} -tapcell_master {tap} -endcap_master {tap}
"""


def lyt(kit_lyt, kit_map):
    text = Path(kit_lyt).read_text()
    if text.count("<map-file>") != 1:
        raise PlatformError(f"{kit_lyt} does not hold exactly one map-file")
    return re.sub(r"<map-file>[^<]*</map-file>", f"<map-file>{kit_map}</map-file>", text)


def config_mk(kit, libs, gds, tap, fill):
    """The platform's config.mk, every file of its own named under PLATFORM_DIR."""
    own = "$(PLATFORM_DIR)"
    lines = ["# Generated by flow/platform.py from the library's views; edit the generator, not this file.",
             "", f"export PROCESS = {NAME}",
             f"export PDK_ROOT ?= {kit}",
             f"export TECH_LEF = $(PDK_ROOT)/{KIT_LEF}",
             f"export SC_LEF = {own}/apsel.lef",
             f"export TT_LIB_FILES = {own}/lib/{libs['tt']}",
             f"export SS_LIB_FILES = {own}/lib/{libs['ss']}",
             "export CORNERS ?= tt ss",
             "export LIB_FILES ?= $(TT_LIB_FILES)",
             f"export GDS_FILES = {' '.join(f'{own}/gds/{name}' for name in gds)}",
             "export DONT_USE_CELLS ?=",
             "",
             f"export PLACE_SITE = {tpl.SITE_NAME}",
             f"export TAP_CELL_NAME = {tap}",
             f"export TAPCELL_TCL = {own}/tapcell.tcl",
             f"export FILL_CELLS = {fill}",
             f"export MAKE_TRACKS = {own}/make_tracks.tcl",
             f"export PDN_TCL = {own}/pdn.tcl",
             "export IO_PLACER_H ?= Metal3",
             "export IO_PLACER_V ?= Metal2",
             f"export MIN_ROUTING_LAYER ?= {ROUTING[0]}",
             f"export MAX_ROUTING_LAYER ?= {ROUTING[1]}",
             "export PLACE_DENSITY ?= 0.60",
             "",
             f"export KLAYOUT_TECH_FILE = {own}/sg13g2.lyt",
             f"export SET_RC_TCL = {own}/setRC.tcl",
             f"export LAYER_PARASITICS_FILE = {own}/setRC.tcl",
             f"export RCX_RULES = $(FLOW_HOME)/{ORFS_KIT}/rcx_patterns.rules",
             "export PWR_NETS_VOLTAGES ?= VDD 1.2",
             "export GND_NETS_VOLTAGES ?= VSS 0.0",
             "export IR_DROP_LAYER ?= Metal1",
             ""]
    return "\n".join(lines)


def write(out, site, cells, libs, gds, tap, fill, kit, orfs):
    out, kit, orfs = Path(out).resolve(), Path(kit).resolve(), Path(orfs)
    t = tpl.load(pdk_root=str(kit))
    for path in (kit / KIT_LEF, kit / KIT_LYT, kit / KIT_MAP, orfs / ORFS_KIT / "setRC.tcl",
                 orfs / ORFS_KIT / "rcx_patterns.rules"):
        if not path.is_file():
            raise PlatformError(f"{path} is missing")
    missing = [str(p) for p in list(libs.values()) + list(gds) if not Path(p).is_file()]
    if missing:
        raise PlatformError(f"missing views: {', '.join(missing)}")
    if set(libs) != {"tt", "ss"}:
        raise PlatformError(f"Liberty of tt and ss needed, not {', '.join(sorted(libs)) or 'none'}")
    copies = {f"lib/{Path(path).name}": Path(path) for path in libs.values()}
    copies.update({f"gds/{Path(path).name}": Path(path) for path in gds})
    if len(copies) != len(libs) + len(gds):
        raise PlatformError("two views share a file name")
    names, library = library_lef(site, cells)
    for role, cell in (("tap", tap), ("fill", fill)):
        if cell not in names:
            raise PlatformError(f"the {role} cell {cell} has no abstract")
    plan = track_plan(routing_layers((kit / KIT_LEF).read_text()), t)
    technology = lyt(kit / KIT_LYT, kit / KIT_MAP)

    # The platform holds its own copies of the views, so it can be moved
    files = {"apsel.lef": library, "make_tracks.tcl": tracks_tcl(plan), "pdn.tcl": pdn_tcl(t),
             "tapcell.tcl": tapcell_tcl(t, tap), "sg13g2.lyt": technology,
             "setRC.tcl": f"# Layer RC of the kit's own platform\nsource $::env(FLOW_HOME)/{ORFS_KIT}/setRC.tcl\n",
             "config.mk": config_mk(kit, {k: Path(v).name for k, v in libs.items()},
                                    [Path(p).name for p in gds], tap, fill)}
    for folder in ("lib", "gds"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for name, source in copies.items():
        shutil.copyfile(source, out / name)
    for name, text in files.items():
        (out / name).write_text(text)
    return sorted(files) + sorted(copies)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write an OpenROAD-flow-scripts platform from the library")
    parser.add_argument("--site", required=True, help="site LEF")
    parser.add_argument("--lef", nargs="+", required=True, help="cell abstracts")
    parser.add_argument("--lib", nargs="+", required=True, help="CORNER=Liberty, for tt and ss")
    parser.add_argument("--gds", nargs="+", required=True, help="cell layouts")
    parser.add_argument("--tap", required=True)
    parser.add_argument("--fill", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not flow_home or not pdk_root:
            raise PlatformError("FLOW_HOME and PDK_ROOT must be set")
        out = Path(args.output).resolve()
        if out == Path(flow_home).resolve() or Path(flow_home).resolve() in out.parents:
            raise PlatformError(f"the platform must lie outside FLOW_HOME ({flow_home})")
        libs = {}
        for item in args.lib:
            corner, sep, path = item.partition("=")
            if not sep or not corner or not path:
                raise PlatformError(f"--lib takes CORNER=PATH, not {item!r}")
            libs[corner] = path
        names = write(out, args.site, args.lef, libs, args.gds, args.tap, args.fill, pdk_root, flow_home)
    except (PlatformError, tpl.TemplateError, OSError) as problem:
        print(f"flow/platform.py: {problem}", file=sys.stderr)
        return 1
    print(f"flow/platform.py: wrote {', '.join(names)} in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
