# ----------------------------------------------------------------------------
# test_platform.py    OpenROAD platform generator
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("platform_generator", ROOT / "flow" / "platform.py")
platform = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(platform)

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = (KIT / platform.KIT_LEF).read_text()
CELLS = ["aplv_inv_s1", "aplv_tap", "aplv_fill_1", "aplv_celem", "aplv_dffpg"]
LEFS = [ROOT / "cells" / c / f"{c}.lef" for c in CELLS]
SITE = ROOT / "cells" / "aplv_site.lef"


def test_routing_layers_of_the_kit():
    layers = platform.routing_layers(TECH)
    assert layers["Metal1"] == ("HORIZONTAL", 0.42)
    assert layers["Metal2"] == ("VERTICAL", 0.48)
    assert list(layers)[:5] == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def test_layer_without_direction_fails():
    garbled = TECH.replace("DIRECTION\tVERTICAL ;", "", 1)
    with pytest.raises(platform.PlatformError, match="no direction"):
        platform.routing_layers(garbled)


def test_tracks_sit_on_the_pins(kit_template):
    plan = platform.track_plan(platform.routing_layers(TECH), kit_template)
    assert plan[0] == ("Metal1", "HORIZONTAL", 0.42, 0.0)
    assert plan[1] == ("Metal2", "VERTICAL", 0.48, 0.24)
    assert [p[0] for p in plan] == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


@pytest.mark.parametrize("layer, pitch", [("Metal1", "0.43"), ("Metal2", "0.47")])
def test_pitch_off_the_template_fails(kit_template, layer, pitch):
    text = re.sub(rf"(LAYER {layer}\n.*?PITCH\s+)[0-9.]+", rf"\g<1>{pitch}", TECH, count=1, flags=re.S)
    with pytest.raises(platform.PlatformError, match=f"{layer} of the technology LEF"):
        platform.track_plan(platform.routing_layers(text), kit_template)


def test_library_lef_holds_the_site_first():
    names, text = platform.library_lef(SITE, LEFS)
    assert names == ["aplv_site"] + CELLS
    assert text.index("SITE aplv_site") < text.index("MACRO aplv_inv_s1")
    assert text.count("END LIBRARY") == 1


def test_cell_given_twice_fails():
    with pytest.raises(platform.PlatformError, match="aplv_tap defined twice"):
        platform.library_lef(SITE, LEFS + [LEFS[1]])


def test_missing_or_cut_abstract_fails(tmp_path):
    with pytest.raises(platform.PlatformError, match="missing"):
        platform.library_lef(SITE, [tmp_path / "aplv_nokit.lef"])
    cut = tmp_path / "cut.lef"
    cut.write_text(LEFS[0].read_text().replace("END LIBRARY", ""))
    with pytest.raises(platform.PlatformError, match="END LIBRARY"):
        platform.library_lef(SITE, [cut])


def test_tap_distance_is_half_the_row_pitch(kit_template):
    # 38.94 um between taps of one row, rows offset by half of it
    assert "tapcell -distance 19.47 -tapcell_master aplv_tap -endcap_master aplv_tap" in platform.tapcell_tcl(kit_template, "aplv_tap")


def arguments(tmp_path, **change):
    values = dict(out=tmp_path / "platform", site=SITE, cells=LEFS,
                  libs={"tt": ROOT / "lib" / "apsel_tt.lib", "ss": ROOT / "lib" / "apsel_ss.lib"},
                  gds=[], tap="aplv_tap", fill="aplv_fill_1", kit=KIT, orfs=Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")))
    values.update(change)
    return values


def test_platform_files(tmp_path):
    names = platform.write(**arguments(tmp_path))
    assert names == ["apsel.lef", "config.mk", "make_tracks.tcl", "pdn.tcl", "setRC.tcl", "sg13g2.lyt", "tapcell.tcl",
                     "lib/apsel_ss.lib", "lib/apsel_tt.lib"]
    config = (tmp_path / "platform" / "config.mk").read_text()
    assert "export FILL_CELLS = aplv_fill_1" in config and "export PLACE_SITE = aplv_site" in config
    assert "export TT_LIB_FILES = $(PLATFORM_DIR)/lib/apsel_tt.lib" in config
    lyt = (tmp_path / "platform" / "sg13g2.lyt").read_text()
    assert f"<map-file>{KIT / platform.KIT_MAP}</map-file>" in lyt


# ----------------------------------------------------------------------------
# A copied platform
# ----------------------------------------------------------------------------

PATHS = ["TECH_LEF", "SC_LEF", "TT_LIB_FILES", "SS_LIB_FILES", "GDS_FILES", "TAPCELL_TCL", "MAKE_TRACKS", "PDN_TCL",
         "KLAYOUT_TECH_FILE", "SET_RC_TCL", "LAYER_PARASITICS_FILE", "RCX_RULES"]


def read_back(folder):
    """Every path variable of a platform's config.mk, as make expands it."""
    reader = folder.parent / "read.mk"
    reader.write_text(f"PLATFORM_DIR := {folder}\ninclude {folder}/config.mk\nshow:\n"
                      + "".join(f"\t@echo '{name}=$({name})'\n" for name in PATHS))
    done = subprocess.run(["make", "--no-print-directory", "-f", str(reader), "show"], capture_output=True, text=True,
                          env={**os.environ, "FLOW_HOME": os.environ.get("FLOW_HOME", "/opt/orfs/flow")})
    assert done.returncode == 0, done.stderr
    values = dict(line.split("=", 1) for line in done.stdout.splitlines())
    assert sorted(values) == sorted(PATHS)
    return values


def test_copied_platform_reads_only_its_own_files(tmp_path):
    views = tmp_path / "clone"
    (views / "lib").mkdir(parents=True)
    for corner in ("tt", "ss"):
        shutil.copyfile(ROOT / "lib" / f"apsel_{corner}.lib", views / "lib" / f"apsel_{corner}.lib")
    gds = views / "aplv_nokit.gds"
    gds.write_bytes(b"layout")
    platform.write(**arguments(views, libs={c: views / "lib" / f"apsel_{c}.lib" for c in ("tt", "ss")}, gds=[gds]))
    copy = tmp_path / "elsewhere" / "platform"
    shutil.copytree(views / "platform", copy)
    shutil.rmtree(views)

    values = read_back(copy)
    files = [Path(path) for value in values.values() for path in value.split()]
    assert len(files) == len(PATHS)
    assert not [path for path in files if str(path).startswith(str(views))]
    assert not [path for path in files if not path.is_file()]
    assert values["SC_LEF"] == f"{copy}/apsel.lef" and values["GDS_FILES"] == f"{copy}/gds/aplv_nokit.gds"
    assert "PLATFORM_DIR" not in (copy / "setRC.tcl").read_text() and str(views) not in (copy / "setRC.tcl").read_text()


def test_views_of_one_name_fail(tmp_path):
    gds = [tmp_path / "a" / "aplv_nokit.gds", tmp_path / "b" / "aplv_nokit.gds"]
    for path in gds:
        path.parent.mkdir()
        path.write_bytes(b"layout")
    with pytest.raises(platform.PlatformError, match="share a file name"):
        platform.write(**arguments(tmp_path, gds=gds))
    assert not (tmp_path / "platform").exists()


@pytest.mark.parametrize("change, message", [
    ({"libs": {"tt": ROOT / "lib" / "apsel_tt.lib"}}, "tt and ss"),
    ({"libs": {"tt": ROOT / "lib" / "apsel_tt.lib", "ss": ROOT / "lib" / "apsel_nokit.lib"}}, "missing views"),
    ({"fill": "aplv_fill_2"}, "fill cell aplv_fill_2 has no abstract"),
    ({"kit": Path("/nokit")}, "is missing"),
    ({"orfs": Path("/nokit")}, "setRC.tcl is missing"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, change, message):
    with pytest.raises((platform.PlatformError, platform.tpl.TemplateError), match=message):
        platform.write(**arguments(tmp_path, **change))
    assert not (tmp_path / "platform").exists()


def test_layer_map_that_is_not_single_fails(tmp_path):
    doubled = tmp_path / "sg13g2.lyt"
    text = (KIT / platform.KIT_LYT).read_text()
    doubled.write_text(text.replace("<map-file>", "<map-file>a.map</map-file><map-file>", 1))
    with pytest.raises(platform.PlatformError, match="exactly one map-file"):
        platform.lyt(doubled, KIT / platform.KIT_MAP)


def test_platform_inside_flow_home_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    code = platform.main(["--site", str(SITE), "--lef", str(LEFS[0]), "--lib", "tt=a", "ss=b", "--gds", "x.gds",
                          "--tap", "aplv_tap", "--fill", "aplv_fill_1", "-o", str(tmp_path / "platforms" / "apsel")])
    assert code == 1 and "outside FLOW_HOME" in capsys.readouterr().err


def test_garbled_liberty_argument_fails(tmp_path, capsys):
    code = platform.main(["--site", str(SITE), "--lef", str(LEFS[0]), "--lib", "tt", "--gds", "x.gds",
                          "--tap", "aplv_tap", "--fill", "aplv_fill_1", "-o", str(tmp_path / "p")])
    assert code == 1 and "CORNER=PATH" in capsys.readouterr().err
