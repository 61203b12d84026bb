from .base import DeviceModel, Kit, Rule

RULES_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
MAXIMAL = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"

# GDS numbers of the layer properties file (NAME.drawing there) and the kit's layer map
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
LAYER_NAMES = {
    "nwell": "NWell.drawing",
    "diff": "Activ.drawing",
    "tap": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "polyres": "PolyRes.drawing",
    "licon": "Cont.drawing",
    "met1": "Metal1.drawing",
    "via1": "Via1.drawing",
    "met2": "Metal2.drawing",
    "met3": "Metal3.drawing",
    "met4": "Metal4.drawing",
    "met5": "Metal5.drawing",
    "topmet1": "TopMetal1.drawing",
    "topmet2": "TopMetal2.drawing",
    "psdm": "pSD.drawing",
    "salblock": "SalBlock.drawing",
    "extblock": "EXTBlock.drawing",
}
LAYERS = {
    "nwell": (31, 0),
    "diff": (1, 0),
    "tap": (1, 0),
    "poly": (5, 0),
    "polyres": (128, 0),
    "licon": (6, 0),
    "met1": (8, 0),
    "via1": (19, 0),
    "met2": (10, 0),
    "met3": (30, 0),
    "met4": (50, 0),
    "met5": (67, 0),
    "topmet1": (126, 0),
    "topmet2": (134, 0),
    "psdm": (14, 0),
    "salblock": (28, 0),
    "extblock": (111, 0),
}

# Magic reads port labels from the text purpose (MET1TXT is 8/25), not from 8/1
PIN_PURPOSE = {
    "met1": ((8, 25), (8, 2)),
    "met2": ((10, 25), (10, 2)),
}
PIN_NAMES = {"label": "text", "pin": "pin"}
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"


def rule(value, name):
    return Rule(value, RULES_FILE, name)


RULES = {
    # ACTIVE AND WELLS
    "diff_width": rule(0.15, "Act_a"),
    "tap_width": rule(0.15, "Act_a"),
    "difftap_space": rule(0.21, "Act_b"),
    "nwell_width": rule(0.62, "NW_a"),
    "nwell_space": rule(0.62, "NW_b"),
    "nwell_pdiff_enclosure": rule(0.31, "NW_c"),
    "nwell_ntap_enclosure": rule(0.24, "NW_e"),
    "ndiff_nwell_space": rule(0.31, "NW_d"),
    "ptap_nwell_space": rule(0.24, "NW_f"),
    "tap_distance": rule(20.0, "LU_b"),

    # IMPLANT
    "implant_width": rule(0.31, "pSD_a"),
    "implant_space": rule(0.31, "pSD_b"),
    "psd_pdiff_enclosure": rule(0.18, "pSD_c"),
    "psd_ptap_enclosure": rule(0.03, "pSD_c1"),
    "psd_ndiff_space": rule(0.18, "pSD_d"),
    "psd_ntap_space": rule(0.03, "pSD_d1"),

    # POLY AND GATES
    "poly_width": rule(0.13, "Gat_a"),
    "poly_space": rule(0.18, "Gat_b"),
    "poly_diff_space": rule(0.07, "Gat_d"),
    "diff_gate_extension": rule(0.23, "Act_c"),
    "poly_endcap": rule(0.18, "Gat_c"),

    # CONTACTS
    "licon_size": rule(0.16, "Cnt_a"),
    "licon_space": rule(0.18, "Cnt_b"),
    "diff_licon_enclosure": rule(0.07, "Cnt_c"),
    "diff_licon_end": rule(0.07, "Cnt_c"),
    "tap_licon_end": rule(0.07, "Cnt_c"),
    "poly_licon_enclosure": rule(0.07, "Cnt_d"),
    "poly_licon_end": rule(0.07, "Cnt_d"),
    "polycon_diff_space": rule(0.14, "Cnt_e"),
    "polycon_pdiff_space": rule(0.14, "Cnt_e"),
    "licon_gate_space": rule(0.11, "Cnt_f"),
    "psd_licon_space": rule(0.09, "Cnt_g1"),
    "psd_licon_overlap": rule(0.09, "Cnt_g2"),

    # RESISTOR
    "res_width": rule(0.5, "Rppd_a"),
    "res_salblock_extension": rule(0.2, "Sal_c"),
    "res_salblock_licon_space": rule(0.2, "Sal_e"),
    "res_psd_enclosure": rule(0.18, "Rppd_b"),
    "salblock_space": rule(0.42, "Sal_b"),
    "extblock_space": rule(0.31, "EXTB_b"),

    # METAL
    "m1_width": rule(0.16, "M1_a"),
    "m1_space": rule(0.18, "M1_b"),
    "m1_licon_enclosure": rule(0.0, "M1_c"),
    "m1_licon_end": rule(0.05, "M1_c1"),
    "via1_size": rule(0.19, "V1_a"),
    "via1_space": rule(0.22, "V1_b"),
    "m1_via1_enclosure": rule(0.01, "V1_c"),
    "m1_via1_end": rule(0.05, "V1_c1"),
    "m2_width": rule(0.2, "Mn_a"),
    "m2_space": rule(0.21, "Mn_b"),
    "m2_via1_enclosure": Rule(0.005, MAXIMAL, "M2.c"),
    "m2_via1_end": Rule(0.05, MAXIMAL, "M2.c1"),
    "m2_area": rule(0.144, "Mn_d"),
    "m1_area": rule(0.09, "M1_d"),

    # WIDE LINES
    "m1_wide_space": rule(0.22, "M1_e"),
    "m1_wide_width": rule(0.3, "M1_e_w"),
    "m1_wide_run": rule(1.0, "M1_e_cr"),
    "m1_huge_space": rule(0.6, "M1_f"),
    "m1_huge_width": rule(10.0, "M1_f_w"),
    "m1_huge_run": rule(10.0, "M1_f_cr"),
    "mn_wide_space": rule(0.24, "Mn_e"),
    "mn_wide_width": rule(0.39, "Mn_e_w"),
    "mn_wide_run": rule(1.0, "Mn_e_cr"),
    "mn_huge_space": rule(0.6, "Mn_f"),
    "mn_huge_width": rule(10.0, "Mn_f_w"),
    "mn_huge_run": rule(10.0, "Mn_f_cr"),
    "tm2_wide_space": rule(5.0, "TM2_bR"),
    "tm2_wide_width": rule(5.0, "TM2_bR_w"),
    "tm2_wide_run": rule(50.0, "TM2_bR_cr"),
}

# pSD must reach 0.3 um past a PFET gate (pSD.i), and the resistor's Cont lies exactly 0.2 um from SalBlock
# (Rppd.c). The rings stand further off than on sky130A, so that a PMOS array's pSD keeps 0.09 um from the
# n-tap contacts (Cnt.g1).
DERIVED = {
    "implant_enclosure": 0.3,
    "tap_implant_enclosure": 0.03,
    "res_licon_width": 0.16,
    "res_licon_length": 0.16,
    "res_licon_gap": 0.2,
    "strap_height": 0.3,        # a Via1 with its Metal2 endcap on both sides
    "ring_margin": 0.45,        # device shapes to a tie or ring
    "tap_bar": 0.3,             # a Cont with its Activ enclosure on both sides
    "pad_pitch": 0.7,
}

RES_MARKS = (("psdm", 0.18, "strip"), ("extblock", 0.18, "strip"), ("salblock", 0.2, "body"))

DEVICES = {
    "nmos": DeviceModel("sg13_lv_nmos", "X", ("d", "g", "s", "b")),
    "pmos": DeviceModel("sg13_lv_pmos", "X", ("d", "g", "s", "b")),
    "res": DeviceModel("rppd", "X", ("p", "n", "b")),
}

KIT = Kit(
    name="ihp-sg13g2",
    signoff_kit="ihp-sg13g2",
    grid=0.005,
    layers=LAYERS,
    pin_purpose=PIN_PURPOSE,
    rules=RULES,
    devices=DEVICES,
    row_height=3.78,
    row_site=("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", "CoreSite"),
    layer_file=LAYER_FILE,
    layer_names=LAYER_NAMES,
    layer_map=LAYER_MAP,
    pin_names=PIN_NAMES,
    ring_layers={"substrate": ("tap", "psdm", "met1"), "well": ("tap", "met1")},
    derived=DERIVED,
    # w and l in um; a contacted finger needs a Cont and its Activ enclosure, and rppd is at least 0.5 um both ways
    min_device={"nmos": (0.3, 0.13), "pmos": (0.3, 0.13), "res": (0.5, 0.5)},
    implants={"nmos": None, "pmos": "psdm", "substrate": "psdm", "well": None},
    res_marks=RES_MARKS,
    size_unit="u",
    res_unit=(2.0, 0.5),
    res_wide=(1.0, 2.0),
    operating_point={"prefix": "n", "inner": "nsg13_lv_nmos", "inner_pmos": "nsg13_lv_pmos", "id": "ids",
                     "vdsat": "vdss",
                     "junction": ("cjd",), "cgd": ("cgdol",), "gate": ("cgg", "cgsol", "cgdol")},
)
