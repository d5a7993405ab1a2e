# ---------------------------------------------------------------------------
# tech.py  SKY130 layers, rules and devices used here
# ---------------------------------------------------------------------------

from __future__ import annotations

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

LAYERS = {
    "nwell":     (64, 20),
    "diff":      (65, 20),
    "tap":       (65, 44),
    "poly":      (66, 20),
    "licon":     (66, 44),
    "li":        (67, 20),
    "li.label":  (67, 5),
    "mcon":      (67, 44),
    "met1":      (68, 20),
    "met1.label": (68, 5),
    "met1.pin":  (68, 16),
    "via1":      (68, 44),
    "met2":      (69, 20),
    "met2.label": (69, 5),
    "met2.pin":  (69, 16),
    "via2":      (69, 44),
    "met3":      (70, 20),
    "met3.label": (70, 5),
    "met3.pin":  (70, 16),
    "via3":      (70, 44),
    "met4":      (71, 20),
    "met4.label": (71, 5),
    "met4.pin":  (71, 16),
    "via4":      (71, 44),
    "met5":      (72, 20),
    "met5.label": (72, 5),
    "met5.pin":  (72, 16),
    "capm":      (89, 44),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "npc":       (95, 20),
    "lvtn":      (125, 44),
    "prbndry":   (235, 4),
}

# LEF names of the routing layers
LEF_LAYER = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4",
             "met5": "met5"}

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

DBU  = 0.001   # um per database unit
GRID = 5       # manufacturing grid in database units


def nm(value_um: float) -> int:
    """Micrometres to database units, snapped to the manufacturing grid."""
    units = round(value_um / DBU)
    return int(round(units / GRID) * GRID)


# ---------------------------------------------------------------------------
# Rules (um)
# ---------------------------------------------------------------------------

RULES = {
    # diffusion and tap
    "diff.width":          0.15,
    "diff.space":          0.27,
    "diff.gate_extension": 0.25,
    "tap.licon_enclosure": 0.12,
    # poly
    "poly.width":          0.15,
    "poly.space":          0.21,
    "poly.endcap":         0.13,
    "poly.diff_space":     0.075,
    "poly.licon_to_diff":  0.235,
    # licon
    "licon.size":          0.17,
    "licon.space":         0.17,
    "licon.diff_enclosure": 0.04,
    "licon.diff_enclosure_one": 0.06,
    "licon.to_gate":       0.055,
    "licon.poly_enclosure": 0.05,
    "licon.poly_enclosure_one": 0.08,
    "npc.licon_enclosure": 0.10,
    # li
    "li.width":            0.17,
    "li.space":            0.17,
    "li.licon_enclosure_one": 0.08,
    "li.area":             0.0561,
    # mcon and met1
    "mcon.size":           0.17,
    "mcon.space":          0.19,
    "met1.width":          0.14,
    "met1.space":          0.14,
    "met1.mcon_enclosure": 0.03,
    "met1.mcon_enclosure_one": 0.06,
    "met1.area":           0.083,
    # via1 and met2
    "via1.size":           0.15,
    "via1.space":          0.17,
    "met1.via_enclosure":  0.055,
    "met1.via_enclosure_one": 0.085,
    "met2.width":          0.14,
    "met2.space":          0.14,
    "met2.via_enclosure":  0.055,
    "met2.via_enclosure_one": 0.085,
    "met2.area":           0.0676,
    # implants and wells
    "implant.enclosure":   0.125,
    "implant.width":       0.38,
    "implant.space":       0.38,
    "nwell.pdiff_enclosure": 0.18,
    "nwell.tap_enclosure": 0.18,
    "nwell.width":         0.84,
    "nwell.space":         1.27,
    "nwell.ndiff_space":   0.34,
    "lvtn.gate_enclosure": 0.18,
    "lvtn.width":          0.38,
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM  = "sky130_fd_pr__cap_mim_m3_1"

DEVICE = {"n": NFET, "p": PFET}

MOS_W_MIN  = 0.42
MOS_L_MIN  = 0.35
MOS_W_MAX  = 100.0
MOS_L_MAX  = 20.0

# lvt NMOS threshold mismatch, mV um
AVT_NMOS_LVT = 5.46
