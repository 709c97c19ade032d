# ==============================================================================
# test_pitches.py                 tests of the derived pitches
# ==============================================================================

import json
from pathlib import Path

import pytest

from cellsynth import pitches, rules

TABLE = Path(__file__).resolve().parent.parent / "tech" / "sg13g2_rules.json"


@pytest.fixture
def table():
    return rules.load_table(TABLE)


def raised(table, **changes):
    copy = dict(table)
    for name, step in changes.items():
        copy[name.replace("_", ".")] += step
    return copy


# --- today's values -----------------------------------------------------------

@pytest.mark.parametrize("function, expected", [
    (pitches.contacted_pitch,        0.51),
    (pitches.width_step_pitch,       0.43),
    (pitches.uncontacted_pitch,      0.395),
    (pitches.break_pitch,            1.02),
    (pitches.gate_to_contact,        0.255),
    (pitches.straight_contact_width, 0.30),
    (pitches.track_pitch,            0.34),
    (pitches.poly_contact_pad,       0.30),
])
def test_today(table, function, expected):
    assert function(table) == expected


def test_magic_overrides(table):
    assert pitches.magic_overrides(table) == {
        "gate_to_diffcont": 0.19, "gate_to_polycont": 0.22, "contact_size":    0.16,
        "diff_surround":    0.07, "poly_surround":    0.07, "gate_extension":  0.18,
        "diff_spacing":     0.21, "poly_spacing":     0.18, "metal_surround":  0.05,
        "diff_poly_space":  0.07, "diff_gate_space":  0.07, "metal_spacing":   0.18,
    }


# --- moving with the rules ----------------------------------------------------

def test_raised_cnt_f_table_copy(table, tmp_path):
    data = json.loads(TABLE.read_text(encoding="utf-8"))
    data["rules"]["Cnt.f"]["value"] = round(data["rules"]["Cnt.f"]["value"] + 0.1, 6)
    path = tmp_path / "raised.json"
    path.write_text(json.dumps(data), encoding="utf-8")
    higher = rules.load_table(path)
    assert pitches.contacted_pitch(higher) == pytest.approx(pitches.contacted_pitch(table) + 0.2)
    assert pitches.width_step_pitch(higher) == pytest.approx(pitches.width_step_pitch(table))
    assert pitches.break_pitch(higher) == pytest.approx(1.22)
    assert pitches.gate_to_contact(higher) == pytest.approx(0.355)
    assert pitches.magic_overrides(higher)["gate_to_diffcont"] == pytest.approx(0.29)


def test_uncontacted_pitch_takes_the_greater_limit(table):
    # Poly contact limit below the poly space limit
    assert pitches.uncontacted_pitch(raised(table, Cnt_a=-0.16, Cnt_d=-0.07)) == 0.31

    # Poly space limit below the poly contact limit
    assert pitches.uncontacted_pitch(raised(table, Gat_b=0.1)) == 0.495


def test_half_values_round_up_to_the_grid(table):
    assert pitches.gate_to_contact(raised(table, Gat_a=0.005)) == 0.26
    assert pitches.uncontacted_pitch(raised(table, Gat_a=0.005)) == 0.4
    assert pitches.snap_up(0.13 + 0.22 + 0.16) == 0.51
    assert pitches.snap_up(0.5101) == 0.515


def test_width_step_moves_with_act_c(table):
    # Act.c 0.23 plus Gat.a 0.13 and Gat.d 0.07; raising Act.c by 0.1 raises the pitch by 0.1
    assert pitches.width_step_pitch(raised(table, Act_c=0.1)) == pytest.approx(0.53)
    assert pitches.width_step_pitch(raised(table, Gat_d=0.05)) == pytest.approx(0.48)


# --- channel length -----------------------------------------------------------

def test_contacted_pitch_at_0_15_is_0_02_over_the_pitch_at_gat_a(table):
    # 0.15 + 2 x Cnt.f 0.11 + Cnt.a 0.16 = 0.53, against 0.13 + 0.22 + 0.16 = 0.51
    assert pitches.contacted_pitch(table, 0.15) == pytest.approx(0.53)
    assert pitches.contacted_pitch(table, 0.15) == pytest.approx(pitches.contacted_pitch(table) + 0.02)
    assert pitches.contacted_pitch(table, 0.13) == pitches.contacted_pitch(table)


def test_every_pitch_grows_with_the_gate_it_is_worked_for(table):
    # break 0.15 + 0.22 + 0.32 + 0.14 + 0.21; width step 0.15 + 0.07 + 0.23; gate to contact 0.075 + 0.11 + 0.08
    assert pitches.break_pitch(table, 0.15) == pytest.approx(1.04)
    assert pitches.width_step_pitch(table, 0.15) == pytest.approx(0.45)
    assert pitches.gate_to_contact(table, 0.15) == pytest.approx(0.265)
    # the pad limit 0.075 + 0.18 + 0.15 = 0.405 holds until the poly space limit passes it above 0.30 um
    assert pitches.uncontacted_pitch(table, 0.15) == pytest.approx(0.405)
    assert pitches.uncontacted_pitch(table, 0.32) == pytest.approx(0.50)
    # a pad flush with one edge of a 0.15 um gate steps (0.30 - 0.15) / 2 sideways
    assert pitches.gate_contact_jog(table, 0.15) == pytest.approx(0.075)
