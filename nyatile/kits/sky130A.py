from .base import DeviceModel, Kit, Rule

KLAYOUT = "libs.tech/klayout/drc/sky130A_mr.drc"
MAGIC = "libs.tech/magic/sky130A.tech"

# GDS numbers of the layer properties file, where the drawing purpose is named NAME.drawing
LAYER_FILE = "libs.tech/klayout/tech/sky130A.lyp"
LAYER_NAMES = {"licon": "licon1.drawing", "via1": "via.drawing", "polyres": "poly.res"}
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
}

# label and pin purposes of the routing layers
PIN_PURPOSE = {
    "li1": ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
}

RULES = {
    # DIFFUSION AND WELLS
    "diff_width": Rule(0.15, KLAYOUT, "difftap.1_a"),
    "tap_width": Rule(0.15, KLAYOUT, "difftap.1_c"),
    "difftap_space": Rule(0.27, KLAYOUT, "difftap.3"),
    "nwell_width": Rule(0.84, KLAYOUT, "nwell.1"),
    "nwell_space": Rule(1.27, KLAYOUT, "nwell.2a"),
    "nwell_pdiff_enclosure": Rule(0.18, MAGIC, "diff/tap.8"),
    "nwell_ntap_enclosure": Rule(0.18, MAGIC, "diff/tap.10"),
    "ndiff_nwell_space": Rule(0.34, MAGIC, "diff/tap.9"),
    "ptap_nwell_space": Rule(0.13, MAGIC, "diff/tap.11"),
    "tap_distance": Rule(15.0, MAGIC, "LU.2"),

    # IMPLANTS
    "implant_width": Rule(0.38, KLAYOUT, "nsdm.2"),
    "implant_space": Rule(0.38, KLAYOUT, "nsdm.1"),
    "npc_width": Rule(0.27, KLAYOUT, "npc.1"),
    "npc_space": Rule(0.27, KLAYOUT, "npc.2"),
    "rpm_width": Rule(1.27, KLAYOUT, "rpm.1a"),
    "rpm_space": Rule(0.84, KLAYOUT, "rpm.2"),

    # POLY AND GATES
    "poly_width": Rule(0.15, KLAYOUT, "poly.1a"),
    "poly_space": Rule(0.21, KLAYOUT, "poly.2"),
    "poly_diff_space": Rule(0.075, MAGIC, "poly.4"),
    "diff_gate_extension": Rule(0.25, MAGIC, "poly.7"),
    "poly_endcap": Rule(0.13, MAGIC, "poly.8"),

    # CONTACTS
    "licon_size": Rule(0.17, KLAYOUT, "licon.3"),
    "licon_space": Rule(0.17, KLAYOUT, "licon.2"),
    "licon_npc_space": Rule(0.09, KLAYOUT, "licon.4"),
    "licon_gate_space": Rule(0.055, MAGIC, "licon.11"),
    "diff_licon_enclosure": Rule(0.04, MAGIC, "licon.5a"),
    "diff_licon_end": Rule(0.06, MAGIC, "licon.5c"),
    "tap_licon_end": Rule(0.12, MAGIC, "licon.7"),
    "poly_licon_enclosure": Rule(0.05, MAGIC, "licon.8"),
    "poly_licon_end": Rule(0.08, MAGIC, "licon.8a"),
    "polycon_diff_space": Rule(0.19, MAGIC, "licon.14"),
    "polycon_pdiff_space": Rule(0.235, MAGIC, "licon.9 + psdm.5a"),
    "res_head": Rule(2.16, MAGIC, "licon.1c + li.5"),
    "res_contact_width": Rule(0.35, MAGIC, "licon.1b + 2 * li.5"),
    "res_poly_space": Rule(0.4, MAGIC, "rpm.7 + rpm.3"),
    "res_ndiff_space": Rule(0.525, MAGIC, "rpm.3 + rpm.6 + nsd.5a"),

    # LOCAL INTERCONNECT AND METAL
    "li_width": Rule(0.17, KLAYOUT, "li.1"),
    "li_space": Rule(0.17, KLAYOUT, "li.3"),
    "li_licon_end": Rule(0.08, KLAYOUT, "li.5"),
    "li_area": Rule(0.0561, KLAYOUT, "li.6"),
    "mcon_size": Rule(0.17, KLAYOUT, "ct.1_a"),
    "mcon_space": Rule(0.19, KLAYOUT, "ct.2"),
    "m1_width": Rule(0.14, KLAYOUT, "m1.1"),
    "m1_space": Rule(0.14, KLAYOUT, "m1.2"),
    "m1_mcon_enclosure": Rule(0.03, KLAYOUT, "791_m1.4"),
    "m1_mcon_end": Rule(0.06, KLAYOUT, "m1.5"),
    "m1_area": Rule(0.083, KLAYOUT, "m1.6"),
    "via1_size": Rule(0.15, KLAYOUT, "via.1a_a"),
    "via1_space": Rule(0.17, KLAYOUT, "via.2"),
    "m1_via1_enclosure": Rule(0.055, KLAYOUT, "via.4a"),
    "m1_via1_end": Rule(0.085, KLAYOUT, "via.5a"),
    "m2_width": Rule(0.14, KLAYOUT, "m2.1"),
    "m2_space": Rule(0.14, KLAYOUT, "m2.2"),
    "m2_via1_enclosure": Rule(0.055, KLAYOUT, "m2.4"),
    "m2_via1_end": Rule(0.085, KLAYOUT, "m2.5"),
    "m2_area": Rule(0.0676, KLAYOUT, "m2.6"),
}

# Implants are written by Magic 0.125 um around diffusion and tap (cifoutput baseNSDM and basePSDM),
# and the precision resistor marks are grown around its poly as the same file's RPM and NPC layers do.
DERIVED = {
    "implant_enclosure": 0.125,
    "tap_implant_enclosure": 0.125,
    "res_licon_width": 0.19,
    "res_licon_length": 2.0,
    "res_licon_gap": 0.0,
    "strap_height": 0.32,       # a via1 with its end enclosure on both sides
    "ring_margin": 0.3,         # device shapes to a tie or ring
    "tap_bar": 0.29,            # a licon with its end enclosure on both sides
    "pad_pitch": 0.64,          # top gate bar to the dummy pad above it
    "npc_enclosure": 0.1,
}

RES_MARKS = (("rpm", 0.2, "strip"), ("psdm", 0.11, "strip"), ("npc", 0.095, "strip"))

DEVICES = {
    "nmos": DeviceModel("sky130_fd_pr__nfet_01v8", "X", ("d", "g", "s", "b")),
    "pmos": DeviceModel("sky130_fd_pr__pfet_01v8", "X", ("d", "g", "s", "b")),
    "res": DeviceModel("sky130_fd_pr__res_high_po", "X", ("p", "n", "b")),
}

# the resistor has its own model for each width that the foundry characterised
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

KIT = Kit(
    name="sky130A",
    signoff_kit="sky130",
    grid=0.005,
    layers=LAYERS,
    pin_purpose=PIN_PURPOSE,
    rules=RULES,
    devices=DEVICES,
    row_height=2.72,
    row_site=("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef", "unithd"),
    layer_file=LAYER_FILE,
    layer_names=LAYER_NAMES,
    ring_layers={"substrate": ("tap", "psdm", "li1", "met1"), "well": ("tap", "nsdm", "li1", "met1")},
    derived=DERIVED,
    resistor_widths=RESISTOR_WIDTHS,
    # w and l in um; Magic reads the resistor body as the marked length less 0.08 um at each contact,
    # and that body must be 0.35 um long (P+ poly.1a), so l is at least 0.51 um
    min_device={"nmos": (0.42, 0.15), "pmos": (0.42, 0.15), "res": (0.35, 0.51)},
    local="li1",
    local_cut="mcon",
    implants={"nmos": "nsdm", "pmos": "psdm", "substrate": "psdm", "well": "nsdm"},
    res_marks=RES_MARKS,
    res_unit=(5.73, 0.51),
    res_wide=(2.85, 2.0),
    # the models take no junction unless ad, as, pd and ps are given
    junction_length=0.29,
    operating_point={"prefix": "m", "inner": "msky130_fd_pr__nfet_01v8", "inner_pmos": "msky130_fd_pr__pfet_01v8",
                     "id": "id", "vdsat": "vdsat",
                     "junction": ("capbd",), "cgd": ("cgdo",), "gate": ("cgg", "cgso", "cgdo", "cgbo")},
    # the open rules give sky130A benches reltol=1e-4 (CI count)
    transient_options=".options reltol=1e-4\n",
)
