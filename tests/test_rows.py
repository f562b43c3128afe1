# ----------------------------------------------------------------------------
# test_rows.py    Row ends, tap gaps and utilisation of placed DEFs
# ----------------------------------------------------------------------------

import pytest

from apsel import rows
from apsel.rows import RowError
from conftest import CASES

LEF = CASES / "rows_cells.lef"
SITE = 480
HEIGHT = 2940
SITES = {"aplv_tap": 3, "aplv_fill_1": 1, "aplv_inv_s1": 3, "aplv_celem": 8, "tall_cell": 2}
TAP, FILL, INV = "aplv_tap", "aplv_fill_1", "aplv_inv_s1"

# Taps at sites 0, 10 and 17 of a 20-site row, the inverter beside the left end
PLAIN = [TAP, INV] + [FILL] * 4 + [TAP] + [FILL] * 4 + [TAP]


def placed(masters, row=0, start=0, orient=None):
    """Component lines for masters abutted along a row from site start."""
    orient = orient or ("N" if row % 2 == 0 else "FS")
    lines, site = [], start
    for master in masters:
        status = "FIXED" if master == TAP else "PLACED"
        where = f"( {site * SITE} {row * HEIGHT} ) {orient}"
        lines.append(f"    - r{row}_s{site} {master} + SOURCE DIST + {status} {where} ;")
        site += SITES[master]
    return lines


def def_text(components, count=20, rows_=1, declared=None, units=1000):
    head = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN test ;",
            f"UNITS DISTANCE MICRONS {units} ;", f"DIEAREA ( 0 0 ) ( {count * SITE} {rows_ * HEIGHT} ) ;"]
    head += [f"ROW ROW_{r} aplv_site 0 {r * HEIGHT} {'N' if r % 2 == 0 else 'FS'} DO {count} BY 1 STEP {SITE} 0 ;"
             for r in range(rows_)]
    body = [f"COMPONENTS {len(components) if declared is None else declared} ;"] + components + ["END COMPONENTS"]
    return "\n".join(head + body + ["END DESIGN", ""])


def write(tmp_path, text, name="block.def"):
    path = tmp_path / name
    path.write_text(text)
    return path


def study(tmp_path, components, **kwargs):
    return rows.study(rows.read_def(write(tmp_path, def_text(components, **kwargs))), [LEF])


def figures(report):
    return dict(line.split(" = ") for line in rows.lines(report) if " = " in line)


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

def test_one_row_against_hand_figures(tmp_path):
    report = study(tmp_path, placed(PLAIN))
    assert report.problems == []
    row = report.rows[0]
    assert (row.begins, row.ends) == (True, True)
    assert (row.beside_first, row.beside_last) == (INV, FILL)
    assert (row.logic_first, row.logic_last) == (True, False)
    assert row.gaps == [10 * SITE, 7 * SITE]
    assert row.empty == 0
    # Three taps and one inverter fill 12 of 20 sites
    found = figures(report)
    assert found["rows.utilisation"] == "0.6000"
    assert found["rows.tap_gap_um"] == "4.8"
    assert found["rows.tap_gap_sites"] == "10"
    assert found["rows.logic_first"] == "1"
    assert found["rows.logic_last"] == "0"


def test_row_line_names_the_ends(tmp_path):
    line = rows.lines(study(tmp_path, placed(PLAIN)))[0]
    assert line.split()[:4] == ["row", "ROW_0", "y=0", "first=r0_s0/aplv_tap"]
    assert "last=r0_s17/aplv_tap" in line
    assert "tap_gaps_sites=10,7" in line and "tap_gaps_um=4.8,3.36" in line and "largest_um=4.8" in line


def test_mirrored_row_and_mirrored_end_cell(tmp_path):
    components = placed(PLAIN) + placed(PLAIN[:-1], row=1) + placed([TAP], row=1, start=17, orient="S")
    report = study(tmp_path, components, rows_=2)
    assert report.problems == []
    assert [r.ends for r in report.rows] == [True, True]


def test_empty_sites_are_counted(tmp_path):
    components = placed([TAP, INV]) + placed([TAP], start=10) + placed([TAP], start=17)
    report = study(tmp_path, components)
    assert report.problems == []
    assert report.rows[0].empty == 20 - 12
    assert (report.rows[0].beside_first, report.rows[0].beside_last) == (INV, "empty")
    assert report.rows[0].logic_last is False


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_end_cell_one_site_in_from_the_row_start_fails(tmp_path):
    report = study(tmp_path, placed([FILL] + PLAIN[:-1] + [FILL]))
    assert any("ROW_0 begins with r0_s0 (aplv_fill_1)" in p for p in report.problems)
    shifted = study(tmp_path, placed([TAP, INV] + [FILL] * 4 + [TAP] + [FILL] * 3, start=1) + placed([TAP], start=17))
    assert any("begins with 1 empty sites before" in p for p in shifted.problems)


def test_row_that_ends_one_site_short_of_the_end_cell_fails(tmp_path):
    report = study(tmp_path, placed(PLAIN[:-1] + [FILL] * 3))
    assert any("ROW_0 ends with r0_s19 (aplv_fill_1), not the end cell" in p for p in report.problems)


def test_abutting_cells_pass_and_one_unit_of_overlap_fails(tmp_path):
    assert study(tmp_path, placed(PLAIN)).problems == []
    components = placed(PLAIN)
    components[1] = components[1].replace(f"( {3 * SITE} 0 )", f"( {3 * SITE - 1} 0 )")
    report = study(tmp_path, components)
    assert any("r0_s0 (aplv_tap) and r0_s3 (aplv_inv_s1) overlap by 0.001 um" in p for p in report.problems)
    assert any("off the site grid" in p for p in report.problems)


def test_cell_one_site_past_the_row_end_lies_in_no_row(tmp_path):
    assert study(tmp_path, placed(PLAIN[:-1]) + placed([TAP], start=17)).problems == []
    report = study(tmp_path, placed(PLAIN[:-1]) + placed([TAP], start=18))
    assert any("r0_s18 (aplv_tap) at 8.64, 0 lies in no row" in p for p in report.problems)


def test_cell_between_rows_lies_in_no_row(tmp_path):
    components = placed(PLAIN) + ["    - stray aplv_inv_s1 + PLACED ( 1440 1470 ) N ;"]
    report = study(tmp_path, components)
    assert any("stray (aplv_inv_s1) at 1.44, 1.47 lies in no row" in p for p in report.problems)


def test_flipped_cell_in_a_row_fails(tmp_path):
    components = placed(PLAIN)
    components[1] = components[1].replace(") N ;", ") FS ;")
    assert any("placed FS in row ROW_0 of orientation N" in p for p in study(tmp_path, components).problems)


def test_cell_taller_than_its_row_fails(tmp_path):
    components = placed([TAP, INV, "tall_cell"] + [FILL] * 2 + [TAP] + [FILL] * 4 + [TAP])
    assert any("5.88 um high" in p for p in study(tmp_path, components).problems)


# ----------------------------------------------------------------------------
# Greatest gap
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(10, 7), (7, 10)])
def test_largest_gap_in_a_row_either_way_round(tmp_path, first, second):
    masters = [TAP] + [FILL] * (first - 3) + [TAP] + [FILL] * (second - 3) + [TAP]
    report = study(tmp_path, placed(masters))
    assert report.rows[0].gaps == [first * SITE, second * SITE]
    assert figures(report)["rows.tap_gap_um"] == "4.8"


@pytest.mark.parametrize("upper", [True, False])
def test_largest_gap_across_rows_either_way_round(tmp_path, upper):
    wide = PLAIN
    narrow = [TAP] + [FILL] * 5 + [TAP] + [FILL] * 6 + [TAP]
    lower_row, upper_row = (narrow, wide) if upper else (wide, narrow)
    report = study(tmp_path, placed(lower_row) + placed(upper_row, row=1), rows_=2)
    assert report.problems == []
    assert figures(report)["rows.tap_gap_um"] == "4.8"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(tmp_path, components, *extra, rows_=1):
    path = write(tmp_path, def_text(components, rows_=rows_))
    return rows.main(["--def", str(path), "--lef", str(LEF), *extra])


def test_command_line_passes_a_good_block(tmp_path, capsys):
    assert run(tmp_path, placed(PLAIN)) == 0
    out = capsys.readouterr().out
    assert "rows.logic_first = 1" in out and "rows.utilisation = 0.6000" in out


def test_command_line_fails_a_row_without_its_end_cell(tmp_path, capsys):
    assert run(tmp_path, placed(PLAIN[:-1] + [FILL] * 3)) == 1
    assert "not the end cell aplv_tap" in capsys.readouterr().err


def test_logic_ends_needs_both_ends(tmp_path, capsys):
    left_only = placed(PLAIN)
    assert run(tmp_path, left_only, "--logic-ends") == 1
    assert "no row ends with a logic cell" in capsys.readouterr().err
    right = [TAP] + [FILL] * 7 + [TAP] + [FILL] + [INV, TAP]
    assert run(tmp_path, left_only + placed(right, row=1), "--logic-ends", rows_=2) == 0
    mirrored = [TAP] + [FILL] * 7 + [TAP] + [FILL] * 4 + [TAP]
    assert run(tmp_path, left_only + placed(mirrored, row=1), rows_=2) == 0
    assert run(tmp_path, left_only + placed(mirrored, row=1), "--logic-ends", rows_=2) == 1


def test_logic_ends_fails_when_no_row_begins_with_logic(tmp_path, capsys):
    right = [TAP] + [FILL] * 7 + [TAP] + [FILL] + [INV, TAP]
    assert run(tmp_path, placed(right), "--logic-ends") == 1
    assert "no row begins with a logic cell" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_def_fails(tmp_path, capsys):
    assert rows.main(["--def", str(tmp_path / "none.def"), "--lef", str(LEF)]) == 1
    assert "the DEF" in capsys.readouterr().err


def test_missing_lef_fails(tmp_path, capsys):
    path = write(tmp_path, def_text(placed(PLAIN)))
    assert rows.main(["--def", str(path), "--lef", str(tmp_path / "none.lef")]) == 1
    assert "the LEF" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("    - r0_x aplv_fill_1 + PLACED ( 0 0 N ;", "can't read the placement"),
    ("    - r0_x aplv_fill_1 + PLACED ( 0 0 ) Q ;", "orientation 'Q'"),
    ("    - r0_x aplv_fill_1 + HALO 1 1 1 1 ;", "can't read '\\+ HALO'"),
    ("    - r0_x aplv_fill_1 + UNPLACED ;", "not placed"),
    ("    - r0_x aplv_fill_1 + SOURCE DIST ;", "no placement"),
    ("    r0_x aplv_fill_1 + PLACED ( 0 0 ) N ;", "can't read component"),
    ("    - r0_x aplv_fill_1 + PLACED ( 0 zero ) N ;", "not a whole number"),
])
def test_unparsed_component_fails(tmp_path, line, message):
    with pytest.raises(RowError, match=message):
        rows.read_def(write(tmp_path, def_text(placed(PLAIN) + [line])))


def test_statement_left_open_fails(tmp_path):
    with pytest.raises(RowError, match="not closed"):
        rows.read_def(write(tmp_path, def_text(placed(PLAIN) + ["    - r0_x aplv_fill_1 + PLACED ( 0 0 ) N"])))


def test_count_and_sections_are_checked(tmp_path):
    with pytest.raises(RowError, match="declares 13 instances but holds 12"):
        rows.read_def(write(tmp_path, def_text(placed(PLAIN), declared=13)))
    text = def_text(placed(PLAIN))
    with pytest.raises(RowError, match="no END COMPONENTS"):
        rows.read_def(write(tmp_path, text.replace("END COMPONENTS\n", "")))
    with pytest.raises(RowError, match="no UNITS"):
        rows.read_def(write(tmp_path, text.replace("UNITS DISTANCE MICRONS 1000 ;\n", "")))
    with pytest.raises(RowError, match="no ROW"):
        rows.read_def(write(tmp_path, text.replace("ROW ROW_0", "# ROW_0")))
    with pytest.raises(RowError, match="can't read"):
        rows.read_def(write(tmp_path, text.replace("STEP 480 0 ;", "STEP 480 ;")))
    with pytest.raises(RowError, match="appears twice"):
        rows.read_def(write(tmp_path, def_text(placed(PLAIN) + placed([FILL]))))


def test_other_sections_are_passed_over(tmp_path):
    extra = "PROPERTYDEFINITIONS\n    ROW note STRING ;\nEND PROPERTYDEFINITIONS\nCOMPONENTS"
    text = def_text(placed(PLAIN)).replace("COMPONENTS", extra, 1)
    assert rows.study(rows.read_def(write(tmp_path, text)), [LEF]).problems == []
    with pytest.raises(RowError, match="PINS has no END PINS"):
        rows.read_def(write(tmp_path, def_text(placed(PLAIN)) + "PINS 1 ;\n"))


def test_master_missing_from_the_lef_fails(tmp_path):
    components = placed(PLAIN) + ["    - other aplv_nothing + PLACED ( 0 2940 ) FS ;"]
    with pytest.raises(RowError, match="SIZE of aplv_nothing"):
        study(tmp_path, components)


def test_garbled_lef_size_fails(tmp_path):
    lef = tmp_path / "bad.lef"
    lef.write_text(LEF.read_text().replace("SIZE 1.44 BY 2.94 ;\n  SITE aplv_site ;\nEND aplv_tap",
                                           "SIZE 1.44 2.94 ;\n  SITE aplv_site ;\nEND aplv_tap"))
    design = rows.read_def(write(tmp_path, def_text(placed(PLAIN))))
    with pytest.raises(RowError, match="can't read 'SIZE 1.44 2.94 ;'"):
        rows.study(design, [lef])


def test_macro_without_size_fails(tmp_path):
    lef = tmp_path / "bad.lef"
    lef.write_text(LEF.read_text().replace("SIZE 1.44 BY 2.94 ;\n  SITE aplv_site ;\nEND aplv_tap",
                                           "SITE aplv_site ;\nEND aplv_tap"))
    design = rows.read_def(write(tmp_path, def_text(placed(PLAIN))))
    with pytest.raises(RowError, match="gives no SIZE for aplv_tap"):
        rows.study(design, [lef])


def test_binary_lef_fails(tmp_path):
    lef = tmp_path / "bad.lef"
    lef.write_bytes(b"\xff\xfe\x00garbled")
    design = rows.read_def(write(tmp_path, def_text(placed(PLAIN))))
    with pytest.raises(RowError, match="can't read the LEF"):
        rows.study(design, [lef])


def test_masters_are_found_across_lef_files(tmp_path):
    head, *macros = LEF.read_text().split("MACRO")
    site, cells = tmp_path / "site.lef", tmp_path / "cells.lef"
    site.write_text(head + "END LIBRARY\n")
    cells.write_text("MACRO" + "MACRO".join(macros))
    design = rows.read_def(write(tmp_path, def_text(placed(PLAIN))))
    assert rows.study(design, [site, cells]).problems == []
    with pytest.raises(RowError, match="SIZE of SITE aplv_site"):
        rows.study(design, [cells])


def test_row_step_other_than_the_site_fails(tmp_path):
    text = def_text(placed(PLAIN)).replace("STEP 480 0", "STEP 500 0")
    with pytest.raises(RowError, match="steps 500"):
        rows.study(rows.read_def(write(tmp_path, text)), [LEF])
