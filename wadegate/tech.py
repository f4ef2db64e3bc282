"""sky130 technology table"""

# Coordinates are integer nanometres. The manufacturing grid is 5 nm.
GRID = 5


def nm(um):
    """Convert micrometres to grid-checked nanometres."""
    value = int(round(um * 1000))
    if value % GRID:
        raise ValueError(f"{um} um is off the {GRID} nm grid")
    return value


def um(value):
    return value / 1000


# drawing layers: name -> (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "pwell": (64, 44),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "areaid_sc": (81, 4),
}

# pin and label purposes of the layers that carry ports
PIN_LAYERS = {
    "li1": (67, 16),
    "met1": (68, 16),
    "nwell": (64, 16),
    "pwell": (122, 16),
}
LABEL_LAYERS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "nwell": (64, 5),
    "pwell": (64, 59),
}

# LEF names of the layers
LEF_LAYERS = {"li1": "li1", "met1": "met1", "nwell": "nwell", "pwell": "pwell"}

# design rules, in nm, as the generators use them
RULES = {
    "diff_width": 150,
    "diff_space": 270,
    "poly_width": 150,
    "poly_space": 210,
    "poly_endcap": 130,
    "poly_diff_space": 75,
    "gate_diff_extension": 250,
    "licon_size": 170,
    "licon_space": 170,
    "licon_diff_enclosure": 40,
    "licon_diff_enclosure_end": 60,
    "licon_poly_enclosure": 50,
    "licon_poly_enclosure_end": 80,
    "licon_gate_space": 55,
    "polycont_diff_space": 190,
    "npc_licon_enclosure": 100,
    "li_width": 170,
    "li_space": 170,
    "li_licon_enclosure_end": 80,
    "mcon_size": 170,
    "mcon_space": 190,
    "met1_width": 140,
    "met1_space": 140,
    "met1_mcon_enclosure": 30,
    "met1_mcon_enclosure_end": 60,
    "nwell_pdiff_enclosure": 180,
    "nwell_ndiff_space": 340,
    "implant_diff_enclosure": 125,
    "hvtp_pdiff_enclosure": 180,
}

# placement sites and the hd track grid
SITES = {
    "unithd": (460, 2720),
    "wgdbl": (460, 5440),
}
TRACK_X0, TRACK_PITCH_X = 230, 460
TRACK_Y0, TRACK_PITCH_Y = 170, 340


def on_track(x, y):
    return (x - TRACK_X0) % TRACK_PITCH_X == 0 and (y - TRACK_Y0) % TRACK_PITCH_Y == 0
