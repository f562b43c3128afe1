# ----------------------------------------------------------------------------
# template.py    Row template derived from the kit's rule values
# ----------------------------------------------------------------------------

import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
RULES_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# ----------------------------------------------------------------------------
# Fixed by the specification
# ----------------------------------------------------------------------------

M1_PITCH = 0.42
ROW_TRACKS = 7
ROW_HEIGHT = round(M1_PITCH * ROW_TRACKS, 3)
SITE_WIDTH = 0.48
M2_OFFSET = 0.24
SITE_NAME = "aplv_site"

# Every template edge sits on 0.01 um, twice the kit's grid, so that a shape
# centred on an edge (a rail, a contact) keeps both sides on the kit's grid.
STEP = 0.01

# pMOS over nMOS width, as in the kit's own inverters
P_TO_N = 1.5

RULES_USED = (
    "grid", "Act_a", "Act_b", "Act_c", "Act_d", "NW_c", "NW_d", "NW_e", "pSD_a", "pSD_b", "pSD_c",
    "pSD_c1", "pSD_d", "pSD_d1", "pSD_i", "pSD_j", "Gat_b", "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e_w", "LU_a", "LU_b",
)


class TemplateError(Exception):
    """The kit's rules are missing, unreadable, or leave no legal template."""


# ----------------------------------------------------------------------------
# Reading the rules
# ----------------------------------------------------------------------------

def rules_path(kit=KIT, pdk_root=None):
    if kit != KIT:
        raise TemplateError(f"kit '{kit}' is not supported: the template is drawn for {KIT} only")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set, so the kit's rule values can't be found")
    path = Path(root) / kit / RULES_FILE
    if not path.is_file():
        raise TemplateError(f"the kit's rule file is missing: {path}")
    return path


def load_rules(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as problem:
        raise TemplateError(f"can't read the rule file {path}: {problem}") from None
    except json.JSONDecodeError as problem:
        raise TemplateError(f"the rule file {path} is not JSON: {problem}") from None
    table = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise TemplateError(f"the rule file {path} has no drc_rules table")
    rules = {}
    for name in RULES_USED:
        if name not in table:
            raise TemplateError(f"the rule file {path} lacks {name}")
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TemplateError(f"the rule {name} in {path} is not a positive number: {value!r}")
        rules[name] = float(value)
    return rules


# ----------------------------------------------------------------------------
# Derivation
# ----------------------------------------------------------------------------

def up(value):
    return round(math.ceil(round(value / STEP, 6)) * STEP, 3)


def down(value):
    return round(math.floor(round(value / STEP, 6)) * STEP, 3)


@dataclass(frozen=True)
class Template:
    rules: dict = field(repr=False)
    height: float
    site: float
    rail_width: float
    n_band: tuple
    p_band: tuple
    nwell_y: float
    nwell_top: float
    psd_y: float
    psd_top: float
    sub_tie: tuple
    sub_tie_psd: tuple
    well_tie: tuple
    tie_psd_gap: float
    edge_activ: float
    edge_poly: float
    edge_metal: float
    tap_pitch: float
    tap_sites: int
    well_tie_width: float
    sub_tie_width: float
    sub_tie_inset: float

    @property
    def n_width(self):
        return round(self.n_band[1] - self.n_band[0], 3)

    @property
    def p_width(self):
        return round(self.p_band[1] - self.p_band[0], 3)

    @property
    def tap_width(self):
        return round(self.tap_sites * self.site, 3)

    def m1_tracks(self):
        return [round(k * M1_PITCH, 3) for k in range(ROW_TRACKS + 1)]

    def m2_track(self, k):
        return round(k * SITE_WIDTH + M2_OFFSET, 3)


def derive(rules):
    r = rules
    h = ROW_HEIGHT

    # Rails stay narrower than M1.e's wide-metal width, so only M1.b applies
    # beside them, and keep M1.b to a minimum wire on the first track.
    half = down(r["M1_e_w"] / 2)
    if round(2 * half, 3) >= r["M1_e_w"]:
        half = round(half - STEP, 3)
    half = min(half, down(M1_PITCH - r["M1_a"] / 2 - r["M1_b"]))
    if 2 * half < r["M1_a"]:
        raise TemplateError(f"no rail width between M1.a {r['M1_a']} and the wide-metal width {r['M1_e_w']}")
    rail = round(2 * half, 3)

    # Ties of the tap: one contact high, inside the outline, and half of
    # Act.b from it so that taps in flipped rows can meet. The substrate
    # tie's implant keeps half of pSD.b from the row edge, so the implants of
    # taps in flipped rows never touch: touching at two sites apart, they met
    # along 0.16 um only (pSD.a). The well tie's cut in the pSD band stops
    # pSD.a below the row edge, so the band runs on above it whatever lies
    # in the row above: cut up to the edge, flipped taps one or two sites
    # apart left slivers of pSD there.
    tie_height = round(r["Cnt_a"] + 2 * r["Cnt_c"], 3)
    psd_low = up(r["pSD_b"] / 2)
    sub_gap = up(max(psd_low + r["pSD_c1"], r["Act_b"] / 2))
    sub_tie = (sub_gap, up(sub_gap + tie_height))
    sub_tie_psd = (psd_low, up(max(sub_tie[1] + r["pSD_c1"], psd_low + r["pSD_a"])))
    well_gap = up(max(r["pSD_d1"] + r["pSD_a"], r["Act_b"] / 2))
    well_tie = (down(h - well_gap - tie_height), down(h - well_gap))

    # Drain straps clear the rails by M1.b with an end cap over the contact
    strap = rail / 2 + r["M1_b"] + r["M1_c1"] - r["Cnt_c"]

    # Lowest nMOS edge: the tap's tie implant of the row below ends on the
    # shared rail, so pSD.j and pSD.d count from y = 0.
    n_bottom = up(max(strap, r["pSD_j"], r["pSD_d"]))

    # Highest pMOS edge: pSD ends on the top edge, and the flipped tap above
    # puts its well tie one tie gap past it.
    p_top = down(h - max(strap, r["pSD_i"], r["pSD_c"], r["Act_b"] - well_gap))

    # Gap between the bands: NWell edge, pSD edge and a poly contact
    gap = up(max(r["NW_c"] + r["NW_d"], r["pSD_i"] + r["pSD_j"], r["Cnt_a"] + 2 * r["Cnt_e"]))
    room = round(p_top - n_bottom - gap, 3)
    if room <= 0:
        raise TemplateError(f"the row of {h} um leaves no room for devices: {n_bottom} to {p_top} less a gap of {gap}")
    n_width = down(room / (1 + P_TO_N))
    p_width = down(room - n_width)
    if n_width < 2 * r["Cnt_c"] + r["Cnt_a"] or p_width < 2 * r["Cnt_c"] + r["Cnt_a"]:
        raise TemplateError(f"devices of {n_width} and {p_width} um can't hold a contact")
    n_band = (n_bottom, round(n_bottom + n_width, 3))
    p_band = (round(p_top - p_width, 3), p_top)

    # NWell edge
    nwell_y = up(n_band[1] + r["NW_d"])
    if round(p_band[0] - nwell_y, 3) < r["NW_c"]:
        raise TemplateError(f"NWell edge at {nwell_y} leaves less than NW.c {r['NW_c']} below the pMOS at {p_band[0]}")
    nwell_top = up(max(h, well_tie[1] + r["NW_e"], p_band[1] + r["NW_c"]))
    if round(well_tie[0] - nwell_y, 3) < r["NW_e"]:
        raise TemplateError(f"NWell edge at {nwell_y} is closer than NW.e to the well tie at {well_tie[0]}")

    psd_y = psd_edge(r, n_band[1], p_band[0], nwell_y)

    # Side margins, each half of its spacing rule
    edge_activ = up(r["Act_b"] / 2)
    edge_poly = up(max(r["Gat_b"] / 2, r["Gat_d"]))
    edge_metal = up(r["M1_b"] / 2)

    # Tap: a well tie two contacts long (Act.d), with pSD wide enough on
    # either side of it (pSD.a) and clear of it by pSD.d1.
    well_tie_width = up(max(2 * r["Cnt_a"] + r["Cnt_b"] + 2 * r["Cnt_c"], r["Act_d"] / tie_height))
    need = well_tie_width + 2 * (r["pSD_d1"] + r["pSD_a"])
    need = max(need, well_tie_width + 2 * r["NW_e"])
    tap_sites = math.ceil(round(need / SITE_WIDTH, 6))
    # The substrate tie's implant keeps pSD.d to the neighbours' nMOS and
    # half of pSD.b to the next tap's.
    sub_tie_inset = up(max(r["pSD_d"] - edge_activ, r["pSD_b"] / 2))

    # Tap pitch: every diffusion within LU.a or LU.b of a tie
    sub_tie_width = round(tap_sites * SITE_WIDTH - 2 * (sub_tie_inset + r["pSD_c1"]), 3)
    tap_pitch = down(min(2 * r["LU_a"] - well_tie_width, 2 * r["LU_b"] - sub_tie_width))

    return Template(
        rules=dict(r), height=h, site=SITE_WIDTH, rail_width=rail,
        n_band=n_band, p_band=p_band, nwell_y=nwell_y, nwell_top=nwell_top,
        psd_y=psd_y, psd_top=h, sub_tie=sub_tie, sub_tie_psd=sub_tie_psd, well_tie=well_tie,
        tie_psd_gap=r["pSD_d1"], edge_activ=edge_activ, edge_poly=edge_poly, edge_metal=edge_metal,
        tap_pitch=tap_pitch, tap_sites=tap_sites, well_tie_width=well_tie_width, sub_tie_width=sub_tie_width,
        sub_tie_inset=sub_tie_inset,
    )


def psd_edge(rules, n_top, p_bottom, nwell_y):
    """The pSD edge nearest the NWell edge in its legal range."""
    r = rules
    lowest = up(n_top + max(r["pSD_j"], r["pSD_d"]))
    highest = down(p_bottom - max(r["pSD_i"], r["pSD_c"]))
    if lowest > highest:
        raise TemplateError(f"no pSD edge between {lowest} (pSD.j and pSD.d from the nMOS) and {highest} (pSD.i and pSD.c to the pMOS)")
    return min(max(nwell_y, lowest), highest)


def load(kit=KIT, pdk_root=None):
    return derive(load_rules(rules_path(kit, pdk_root)))


def summary(template):
    t = template
    rows = [
        ("row height", t.height), ("site width", t.site), ("rail width", t.rail_width),
        ("nMOS band", t.n_band), ("pMOS band", t.p_band), ("NWell edge", t.nwell_y),
        ("NWell top", t.nwell_top), ("pSD edge", t.psd_y), ("substrate tie", t.sub_tie),
        ("well tie", t.well_tie), ("tap width", t.tap_width), ("tap pitch", t.tap_pitch),
    ]
    return "\n".join(f"{name:<14} {value}" for name, value in rows)


if __name__ == "__main__":
    print(summary(load()))
