# ==============================================================================
# test_budget.py                    characterisation budget arithmetic
# ==============================================================================

from pathlib import Path

import pytest

from cellchar import budget, liberty_parser

CASES = Path(__file__).resolve().parent / "cases" / "budget"
KIT_SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
KIT_LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
KEPT_SLEWS = [0.0186, 0.0966, 0.3294, 1.263, 2.5074]
KEPT_LOADS = [0.001, 0.0234, 0.0648, 0.18, 0.3]
ARCS = [("A", "rise"), ("A", "fall")]


def test_projection_scales_by_arc_count():
    assert budget.projection(40.0, 4) == pytest.approx(40.0 / 4 * 86)


def test_projection_just_past_the_line_is_over():
    line = budget.BUDGET_SECONDS
    exact = line / 86 * 4
    assert budget.verdict(budget.projection(exact * 0.999, 4)) == "within"
    assert budget.verdict(budget.projection(exact * 1.001, 4)) == "over"


@pytest.mark.parametrize("seconds, arcs", [(10.0, 0), (0.0, 4), (-1.0, 4)])
def test_projection_without_a_measurement_fails(seconds, arcs):
    with pytest.raises(budget.BudgetError):
        budget.projection(seconds, arcs)


def test_section_over_the_line_says_so():
    text = budget.section([("typ", ["th22_x1"], 4, 400.0), ("slow", ["th22_x1"], 4, 400.0)], 4,
                          budget.projection(800.0, 4), "make bench", "abc1234", 2,
                          (KEPT_SLEWS, KEPT_LOADS))
    assert "over the 15-minute line" in text
    assert "blueprint:budget:characterisation" in text
    assert "5 by 5 grid (slews 0.0186, 0.0966, 0.3294, 1.263, 2.5074 ns" in text


def test_section_is_replaced_in_place():
    document = f"# Budget\n\n{budget.BEGIN}\nold\n{budget.END}\n\nafter\n"
    new = budget.replace_section(document, f"{budget.BEGIN}\nnew\n{budget.END}")
    assert "old" not in new and "new" in new and new.endswith("after\n")


@pytest.mark.parametrize("document", ["# Budget\n", f"{budget.BEGIN}\nno end\n",
                                      f"{budget.BEGIN}\n{budget.END}\n{budget.BEGIN}\n{budget.END}\n"])
def test_document_without_exactly_one_section_fails(document):
    with pytest.raises(budget.BudgetError):
        budget.replace_section(document, "x")


# --- routed block -------------------------------------------------------------

def test_block_projection_is_three_blocks_plus_the_other_lines():
    blocks, total = budget.block_projection(60.0)
    assert blocks == pytest.approx(3.0)
    assert total == pytest.approx(3.0 + 51)


def test_block_line_just_past_eight_minutes_is_over():
    # three blocks of 160 s fill the 8-minute line exactly
    within = budget.block_section(160.0 * 0.999, "make block", "abc1234", 2)
    over = budget.block_section(160.0 * 1.001, "make block", "abc1234", 2)
    assert "within the 8-minute line" in within and "over the 8-minute line" in over


@pytest.mark.parametrize("seconds", [0.0, -1.0])
def test_block_time_that_is_no_time_fails(seconds):
    with pytest.raises(budget.BudgetError):
        budget.block_projection(seconds)


def test_block_section_replaces_only_its_own_markers():
    document = (f"{budget.BEGIN}\nchar\n{budget.END}\n\n{budget.BLOCK_BEGIN}\nold\n{budget.BLOCK_END}\n")
    new = budget.replace_section(document, f"{budget.BLOCK_BEGIN}\nnew\n{budget.BLOCK_END}",
                                 budget.BLOCK_BEGIN, budget.BLOCK_END)
    assert "char" in new and "new" in new and "old" not in new
    with pytest.raises(budget.BudgetError):
        budget.replace_section("# Budget\n", "x", budget.BLOCK_BEGIN, budget.BLOCK_END)


# --- grid comparison ----------------------------------------------------------

# The case tables are planes in slew and load, which bilinear interpolation
# meets exactly, except two points of full.lib that the subset drops: cell_rise
# at 0.6408 ns, 0.001 pF is 10 ps above its plane (0.24116 ns) and
# fall_transition at 0.174 ns, 0.108 pF is 4 ps above (0.36496 ns).

def tables(name):
    return budget.arc_tables(budget.read_library(CASES / name), "th22_x1", ARCS)


def test_interpolation_at_a_dropped_point_matches_a_hand_value():
    grid = budget.Table(KEPT_SLEWS, KEPT_LOADS, [[row + 10 * column for column in range(5)] for row in range(5)])
    # 0.174 ns lies between kept rows 1 and 2, 0.039 pF between kept columns 1 and 2:
    # 1 + 0.0774 / 0.2328 + 10 * (1 + 0.0156 / 0.0414) = 15.10059
    assert budget.interpolate(grid, 0.174, 0.039) == pytest.approx(15.10059, abs=1e-5)


def test_worst_error_is_the_larger_in_either_order():
    small = budget.Miss(0.011, ("A", "fall"), "fall_transition", 0.174, 0.108, 0.36496, 0.36096)
    large = budget.Miss(0.041, ("A", "rise"), "cell_rise", 0.6408, 0.001, 0.24116, 0.23116)
    assert budget.worst([small, large]) is large
    assert budget.worst([large, small]) is large


def test_worst_error_of_the_case_files_is_the_larger_bump():
    misses = budget.interpolation_misses(tables("full.lib"), tables("kept.lib"))
    assert len(misses) == 4 * 24
    assert [miss.error > 0 for miss in misses].count(True) == 2
    found = budget.worst(misses)
    assert (found.arc, found.table, found.slew, found.load) == (("A", "rise"), "cell_rise", 0.6408, 0.001)
    assert found.error == pytest.approx(0.010 / 0.24116, rel=1e-4)


@pytest.mark.parametrize("difference, expected", [(0.0019, 0.0), (-0.0019, 0.0), (0.0021, 0.021), (-0.0021, 0.021)])
def test_differences_under_two_picoseconds_agree(difference, expected):
    assert budget.relative_error(0.1, 0.1 + difference) == pytest.approx(expected)


def test_no_worst_error_without_a_point_fails():
    with pytest.raises(budget.BudgetError, match="no interpolated point"):
        budget.worst([])


@pytest.mark.parametrize("name, message", [("missing_table.lib", "no fall_transition table"),
                                           ("garbled.lib", "garbled number '0.1o4'"),
                                           ("absent.lib", "cannot read Liberty file")])
def test_missing_table_or_garbled_liberty_stops_the_comparison(name, message):
    with pytest.raises(budget.BudgetError, match=message):
        tables(name)


def test_liberty_in_another_time_unit_stops_the_comparison():
    text = (CASES / "kept.lib").read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    with pytest.raises(budget.BudgetError, match="time unit 1ps"):
        budget.arc_tables(liberty_parser.parse(text, "kept.lib"), "th22_x1", ARCS)


def test_arc_missing_from_the_kept_tables_stops_the_comparison():
    kept = tables("kept.lib")
    del kept[("A", "fall")]
    with pytest.raises(budget.BudgetError, match="A fall is missing"):
        budget.interpolation_misses(tables("full.lib"), kept)


def test_middle_point_is_looked_up_by_value():
    middle = budget.middle_point(*budget.library_grid(budget.read_library(CASES / "full.lib")))
    assert middle == (0.3294, 0.0648)
    figures = budget.middle_figures(tables("full.lib"), tables("kept.lib"), *middle)
    whole, kept = figures[("A", "rise")]["delay"]
    assert whole == kept == pytest.approx(0.10 + 0.20 * 0.3294 + 3.0 * 0.0648)


@pytest.mark.parametrize("slew, load", [(0.3294, 0.05), (0.174, 0.039)])
def test_middle_point_off_the_grid_fails(slew, load):
    with pytest.raises(budget.BudgetError, match="is not a point of the axis"):
        budget.middle_figures(tables("full.lib"), tables("kept.lib"), slew, load)


def test_whole_grid_just_past_the_line_takes_the_subset():
    assert budget.choice(budget.BUDGET_SECONDS * 0.999) == "whole"
    assert budget.choice(budget.BUDGET_SECONDS * 1.001) == "kept"


def test_grid_section_names_the_worst_error_and_the_choice():
    whole, kept = tables("full.lib"), tables("kept.lib")
    corners = ["typ", "slow"]
    times = {"whole": {"typ": 40.0, "slow": 44.0}, "kept": {"typ": 21.0, "slow": 23.0}}
    figures = {corner: budget.middle_figures(whole, kept, 0.3294, 0.0648) for corner in corners}
    misses = {corner: budget.interpolation_misses(whole, kept) for corner in corners}
    text = budget.grid_section("th22_x1", times, {"whole": (KIT_SLEWS, KIT_LOADS), "kept": (KEPT_SLEWS, KEPT_LOADS)},
                               (0.3294, 0.0648), figures, misses, "Y", (300.0, 20, 2.0, 1.0), "make bench",
                               "abc1234", 2)
    # 84 s for two arcs projects 86 arcs to 60.2 min and 44 s to 31.5 min; 300 s for 20 arcs projects to 21.5 min,
    # which the ratio of 84 to 44 s raises to 41.0 min
    assert "| 7 by 7 |" in text and "| th22_x1, 2 arcs | 60.2 | 31.5 |" in text
    assert "| section 3, 20 arcs | 41.0 | 21.5 |" in text and "projects to 41.0 min, over" in text
    assert "up to 4.1 % (cell_rise of A to Y rise at typ, slew 0.6408 ns, load 0.001 pF, 10.0 ps)" in text
    assert "takes the 5 by 5 subset" in text
    assert text.startswith(budget.GRID_BEGIN) and text.endswith(budget.GRID_END)
