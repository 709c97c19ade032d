# ==============================================================================
# pitches.py                      derived pitches computed from the rule table
# ==============================================================================

import math

# Manufacturing grid of the kit in um
GRID = 0.005


def snap_up(value, grid=GRID):
    """Value rounded up to the next grid point."""
    # Divide through a rounded quotient so that sums such as 0.13 + 0.22 + 0.16 do not step up a grid point.
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def exact(value):
    return round(value, 6)


# --- gate pitches -------------------------------------------------------------
# Pitches place gates and contacts, so they are rounded up to the grid.  Each
# takes the channel length of the longer gate beside the junction (Gat.a when
# none is given), so a contact centred between two gates keeps its rules to
# both.

def gate_length(rules, length=None):
    """Channel length a pitch is worked for: the one given, or Gat.a."""
    return rules["Gat.a"] if length is None else length


def contacted_pitch(rules, length=None):
    """Gate to gate with one diffusion contact between."""
    return snap_up(gate_length(rules, length) + 2 * rules["Cnt.f"] + rules["Cnt.a"])


def width_step_pitch(rules, length=None):
    """Least gate to gate where the device width changes.

    The wider diffusion ends Act.c past its own gate, and the narrower gate's
    poly end keeps Gat.d from that wider diffusion.  A contacted junction takes
    the greater of this and the contacted pitch.
    """
    return snap_up(gate_length(rules, length) + rules["Gat.d"] + rules["Act.c"])


def uncontacted_pitch(rules, length=None):
    """Gate to gate without a diffusion contact, limited by a neighbour's poly contact."""
    length = gate_length(rules, length)
    poly_space_limited   = length + rules["Gat.b"]
    poly_contact_limited = length / 2 + rules["Gat.b"] + rules["Cnt.a"] / 2 + rules["Cnt.d"]
    return snap_up(max(poly_space_limited, poly_contact_limited))


def break_pitch(rules, length=None):
    """Gate to gate across a diffusion break with a contact on each side."""
    return snap_up(gate_length(rules, length) + 2 * rules["Cnt.f"] + 2 * rules["Cnt.a"] + 2 * rules["Cnt.c"]
                   + rules["Act.b"])


def gate_contact_jog(rules, length=None):
    """Sideways step of a gate contact off its gate line that puts its poly pad flush with one gate edge."""
    return snap_up((rules["Cnt.a"] + 2 * rules["Cnt.d"] - gate_length(rules, length)) / 2)


def gate_to_contact(rules, length=None):
    """Gate centre to diffusion contact centre, rounded up to the grid."""
    return snap_up(gate_length(rules, length) / 2 + rules["Cnt.f"] + rules["Cnt.a"] / 2)


# --- widths and tracks --------------------------------------------------------

def straight_contact_width(rules):
    """Narrowest Activ holding a straight contact, rounded up to the grid."""
    return snap_up(rules["Cnt.a"] + 2 * rules["Cnt.c"])


def track_pitch(rules):
    """Metal1 track pitch at minimum width and space, rounded up to the grid."""
    return snap_up(rules["M1.a"] + rules["M1.b"])


def poly_contact_pad(rules):
    """GatPoly pad around one contact, rounded up to the grid."""
    return snap_up(rules["Cnt.a"] + 2 * rules["Cnt.d"])


# --- device generator ---------------------------------------------------------

def magic_overrides(rules):
    """Ruleset values for Magic's device generator, in um."""
    # Magic takes the two centre distances as they are, so they are rounded up like the pitches.
    return {
        "gate_to_diffcont": snap_up(rules["Cnt.f"] + rules["Cnt.a"] / 2),
        "gate_to_polycont": snap_up(rules["Cnt.e"] + rules["Cnt.a"] / 2),
        "contact_size":     exact(rules["Cnt.a"]),
        "diff_surround":    exact(rules["Cnt.c"]),
        "poly_surround":    exact(rules["Cnt.d"]),
        "gate_extension":   exact(rules["Gat.c"]),
        "diff_spacing":     exact(rules["Act.b"]),
        "poly_spacing":     exact(rules["Gat.b"]),
        "metal_surround":   exact(rules["M1.c1"]),
        "diff_poly_space":  exact(rules["Gat.d"]),
        "diff_gate_space":  exact(rules["Gat.d"]),
        "metal_spacing":    exact(rules["M1.b"]),
    }
