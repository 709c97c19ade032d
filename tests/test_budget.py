# ==============================================================================
# test_budget.py                    characterisation budget arithmetic
# ==============================================================================

import pytest

from cellchar import budget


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
                          budget.projection(800.0, 4), "make bench", "abc1234", 2)
    assert "over the 15-minute line" in text
    assert "blueprint:budget:characterisation" in text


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
