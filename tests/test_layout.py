# ==============================================================================
# test_layout.py                    pitches, row limits and clean-up of the layout
# ==============================================================================

from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from cellsynth import layout, rules, template

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def table():
    return rules.load_table(ROOT / "tech" / "sg13g2_rules.json")


@pytest.fixture(scope="module")
def row():
    return template.load_template(ROOT / "tech" / "row_template.json")


# --- junction pitches ---------------------------------------------------------

def test_contacted_width_step_takes_the_contacted_pitch(table):
    # Gat.a + Gat.d + Act.c = 0.43 is under Gat.a + 2 Cnt.f + Cnt.a = 0.51
    assert layout.junction_pitch("contact", 0.30, 0.52, table) == 510
    assert layout.junction_pitch("contact", 0.52, 0.30, table) == 510


def test_shared_width_step_takes_act_c(table):
    # uncontacted 0.395 for equal widths, 0.43 where the width changes
    assert layout.junction_pitch("shared", 0.52, 0.52, table) == 395
    assert layout.junction_pitch("shared", 0.52, 0.74, table) == 430
    assert layout.junction_pitch("shared", 0.74, 0.52, table) == 430


def test_unknown_junction_kind_fails(table):
    with pytest.raises(layout.LayoutError):
        layout.junction_pitch("bridge", 0.3, 0.3, table)


# --- diffusion limits ---------------------------------------------------------

class Bare:
    """Only what diffusion_limits reads."""

    def __init__(self, table, row):
        self.rules, self.row = table, layout.row_from_template(row)


def test_diffusion_limits_hand_values(table, row):
    # NMOS: ptap pSD top 0.18 + pSD.j 0.30 = 0.48; PMOS: pMOS pSD top 3.60 - pSD.i 0.30 = 3.30
    bottom, top = layout.Assembler.diffusion_limits(Bare(table, row))
    assert (bottom, top) == (480, 3300)


def test_diffusion_limits_follow_a_raised_rule(table, row):
    raised = dict(table)
    raised["pSD.j"] = table["pSD.j"] + 0.05
    raised["pSD.i"] = table["pSD.i"] + 0.05
    bottom, top = layout.Assembler.diffusion_limits(Bare(raised, row))
    assert (bottom, top) == (530, 3250)


# --- notches and small pieces -------------------------------------------------

def boxes_of(region):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in region.each()))


def test_notch_inside_one_net_is_filled():
    shapes = [("Metal1", (0, 0, 160, 500), "a"), ("Metal1", (260, 0, 420, 500), "a")]
    regions = layout.close_notches(shapes, {"Metal1": 180})
    assert boxes_of(regions["Metal1"].merged()) == [(0, 0, 420, 500)]


def test_gap_between_two_nets_is_kept():
    shapes = [("Metal1", (0, 0, 160, 500), "a"), ("Metal1", (260, 0, 420, 500), "b")]
    regions = layout.close_notches(shapes, {"Metal1": 180})
    assert boxes_of(regions["Metal1"].merged()) == [(0, 0, 160, 500), (260, 0, 420, 500)]


def test_gap_at_the_space_rule_is_kept():
    shapes = [("Metal1", (0, 0, 160, 500), "a"), ("Metal1", (340, 0, 500, 500), "a")]
    regions = layout.close_notches(shapes, {"Metal1": 180})
    assert len(boxes_of(regions["Metal1"].merged())) == 2


# --- width of one net's metal --------------------------------------------------

M2A, M2B = 200, 210      # M2.a and M2.b in nm


def narrow_parts(region):
    return region.width_check(M2A, False, db.Metrics.Euclidian).count()


def jog(offset):
    """Two Metal2 wires of one net at full width, the right one offset up, joined by a standing wire."""
    return [("Metal2", (555, 3050, 2125, 3250), "z"), ("Metal2", (2000, 730, 2200, 3140), "z"),
            ("Metal2", (2125, 3050 + offset, 3490, 3250 + offset), "z")]


def test_jog_between_two_wires_of_one_net_is_widened_to_the_width_rule():
    # the case of the th22r_x1 variant: wires 0.09 um apart in y meet over 0.075 um
    before = db.Region()
    for _, box, _ in jog(90):
        before.insert(db.Box(*box))
    assert narrow_parts(before.merged()) == 2
    regions = layout.close_notches(jog(90), {"Metal2": M2B}, {"Metal2": ("M2.a", M2A)}, "case")
    assert narrow_parts(regions["Metal2"].merged()) == 0
    assert regions["Metal2"].merged().bbox() == before.merged().bbox()


@pytest.mark.parametrize("rounds, passes", [(1, True), (0, False)])
def test_jog_needs_one_round_of_widening(monkeypatch, rounds, passes):
    monkeypatch.setattr(layout, "WIDTH_ROUNDS", rounds)
    if passes:
        layout.close_notches(jog(90), {"Metal2": M2B}, {"Metal2": ("M2.a", M2A)}, "case")
    else:
        with pytest.raises(layout.LayoutError, match=r"net z is under M2\.a \(0\.200 um\) at \(2\.163, 3\.195\) "
                                                     r"um after 0 rounds"):
            layout.close_notches(jog(90), {"Metal2": M2B}, {"Metal2": ("M2.a", M2A)}, "case")


@pytest.mark.parametrize("width, changed", [(M2A - 1, True), (M2A, False)])
def test_part_just_under_the_width_rule_is_widened_and_one_at_it_is_kept(width, changed):
    # a stub between two pads of one net, the stub 1 nm under M2.a or at it
    shapes = [("Metal2", (0, 0, 400, 400), "a"), ("Metal2", (400, 100, 1000, 100 + width), "a"),
              ("Metal2", (1000, 0, 1400, 400), "a")]
    regions = layout.close_notches(shapes, {"Metal2": M2B}, {"Metal2": ("M2.a", M2A)}, "case")
    merged = regions["Metal2"].merged()
    assert narrow_parts(merged) == 0
    assert (merged.area() > 2 * 400 * 400 + 600 * width) == changed


def test_narrow_part_that_cannot_widen_clear_of_another_net_is_refused():
    shapes = [("Metal2", (0, 0, 400, 400), "a"), ("Metal2", (400, 100, 1000, 299), "a"),
              ("Metal2", (1000, 0, 1400, 400), "a"), ("Metal2", (400, 505, 1000, 705), "b")]
    with pytest.raises(layout.LayoutError, match=r"case: Metal2 of net a is under M2\.a \(0\.200 um\) at "
                                                 r"\(0\.700, 0\.200\) um, and widening it would come within "
                                                 r"0\.210 um of another net"):
        layout.close_notches(shapes, {"Metal2": M2B}, {"Metal2": ("M2.a", M2A)}, "case")


def test_lone_wire_under_the_width_rule_is_refused_with_its_place():
    with pytest.raises(layout.LayoutError, match=r"case: Metal2 of net a is under M2\.a \(0\.200 um\) at "
                                                 r"\(0\.500, 0\.100\) um, and widening it would leave"):
        layout.close_notches([("Metal2", (0, 0, 1000, 199), "a")], {"Metal2": M2B}, {"Metal2": ("M2.a", M2A)}, "case")


def test_small_pad_grows_to_the_least_area():
    pad = ("Metal1", (1000, 1000, 1260, 1160), "a")
    grown = layout.grow_small_pieces([pad], "Metal1", 90000, 180, (0, 5000))
    region = db.Region()
    for _, box, _ in grown:
        region.insert(db.Box(*box))
    assert region.merged().area() >= 90000


def test_small_pad_hemmed_in_is_left_for_the_area_check():
    pad = ("Metal1", (1000, 1000, 1260, 1160), "a")
    walls = [("Metal1", (700, 0, 860, 3000), "b"), ("Metal1", (1400, 0, 1560, 3000), "b"),
             ("Metal1", (0, 1300, 3000, 1460), "b"), ("Metal1", (0, 700, 3000, 860), "b")]
    grown = layout.grow_small_pieces([pad] + walls, "Metal1", 90000, 180, (0, 5000))
    assert grown == [pad] + walls


def test_two_small_pads_of_different_nets_never_grow_into_each_other_in_either_order():
    # 0.26 x 0.16 um pads 0.50 um apart: each grows to 0.565 um along x, so both cannot grow toward the gap
    first = ("Metal1", (1000, 1000, 1260, 1160), "a")
    second = ("Metal1", (1760, 1000, 2020, 1160), "b")
    for shapes in ([first, second], [second, first]):
        grown = layout.grow_small_pieces(shapes, "Metal1", 90000, 180, (0, 1000 + 1020 + 100))
        by_net = {}
        for _, box, net in grown:
            by_net.setdefault(net, db.Region()).insert(db.Box(*box))
        assert by_net["a"].merged().separation_check(by_net["b"].merged(), 180, False,
                                                     db.Metrics.Euclidian).is_empty()


def test_least_area_in_both_orders():
    small, large = db.Box(0, 0, 100, 100), db.Box(1000, 0, 1400, 400)
    for first, second in ((small, large), (large, small)):
        region = db.Region()
        region.insert(first)
        region.insert(second)
        assert layout.least_area(region) == pytest.approx(0.01)
    assert layout.least_area(db.Region()) is None


# --- least area at the GDS ----------------------------------------------------

def hemmed_view(gap):
    """A lone Metal1 pad of net a, with net b walls gap nm away on all four sides."""
    pad = (1000, 1000, 1260, 1160)
    view = layout.Cellview("hemmed", 4000, 3780, 1)
    view.shapes = [("Metal1", pad, "a"),
                   ("Metal1", (pad[0] - gap - 160, 0, pad[0] - gap, 3000), "b"),
                   ("Metal1", (pad[2] + gap, 0, pad[2] + gap + 160, 3000), "b"),
                   ("Metal1", (0, pad[3] + gap, 4000, pad[3] + gap + 160), "b"),
                   ("Metal1", (0, pad[1] - gap - 160, 4000, pad[1] - gap), "b")]
    return view


def test_piece_that_cannot_grow_fails(table, row, tmp_path):
    layers = layout.row_from_template(row).layers
    with pytest.raises(layout.LayoutError, match="under M1.d"):
        layout.write_cell_gds(hemmed_view(180), layers, tmp_path / "hemmed.gds", table)


def test_piece_with_room_grows(table, row, tmp_path):
    # 0.26 x 0.16 um needs 0.5625 um along x for M1.d 0.09 um2; 0.36 um on each side leaves room
    layers = layout.row_from_template(row).layers
    layout.write_cell_gds(hemmed_view(360), layers, tmp_path / "roomy.gds", table)


# --- clearance of grown pads ----------------------------------------------------

def test_diagonal_corner_clearance_is_euclidean():
    others = db.Region(db.Box(400, 1620, 560, 2430))
    # 130 nm along x and 155 nm along y from the corner: 202 nm apart, legal at 180 nm
    assert layout.clear_of(db.Box(690, 2585, 1120, 2795), others, 180)
    # 120 nm along x and 100 nm along y: 156 nm apart
    assert not layout.clear_of(db.Box(680, 2530, 1120, 2795), others, 180)


def test_clearance_just_short_of_the_space_fails():
    others = db.Region(db.Box(0, 0, 100, 100))
    assert layout.clear_of(db.Box(280, 0, 400, 100), others, 180)
    assert not layout.clear_of(db.Box(279, 0, 400, 100), others, 180)


def test_touching_and_overlapping_shapes_are_not_clear():
    others = db.Region(db.Box(0, 0, 100, 100))
    assert not layout.clear_of(db.Box(100, 0, 200, 100), others, 180)
    assert not layout.clear_of(db.Box(50, 50, 200, 200), others, 180)


def test_junction_pitch_takes_the_longer_gate(table):
    # contacted 0.15 + 0.22 + 0.16; shared at a width step 0.15 + 0.07 + 0.23
    assert layout.junction_pitch("contact", 0.74, 0.74, table, 0.15) == 530
    assert layout.junction_pitch("shared", 0.52, 0.74, table, 0.15) == 450
    assert layout.longest(None, None) is None
    assert layout.longest(SimpleNamespace(l=0.13), SimpleNamespace(l=0.15)) == 0.15
    assert layout.longest(SimpleNamespace(l=0.15), SimpleNamespace(l=0.13)) == 0.15


def test_end_margin_keeps_p_activ_inside_the_psd_stripe(table):
    # pSD.c 0.18 less the stripe's 0.07 um past the boundary leaves 0.11 um, over Act.b/2 = 0.105 um:
    # 0.11 + Cnt.c 0.07 + Cnt.a/2 0.08 + gate to contact 0.255 = 0.515 um
    assert layout.edge_margin("end", table, None, 70) == 515
    # a stripe reaching 0.3 um out leaves Act.b/2 in charge: 0.105 + 0.405 = 0.51 um
    assert layout.edge_margin("end", table, None, 300) == 510
