# ==============================================================================
# test_function_table.py            one function table behind the UDPs and the bench
# ==============================================================================
#
# The Verilog UDP of each threshold gate and the hysteresis bench's held
# states are both written from the cell function table.  Their held input
# sets must be the same, and a UDP with one wrong row must show.

import pytest

from cellchar import function, hysteresis, verilog


def udp_held(rows, inputs):
    """Input vectors that the UDP rows hold ('-'), as sorted tuples of (name, bit)."""
    return sorted(tuple(zip(inputs, (int(bit) for bit in bits))) for bits, _, following in rows if following == "-")


def bench_held(cell):
    return sorted({tuple(sorted(state.vector.items(), key=lambda item: cell.inputs.index(item[0])))
                   for state in hysteresis.states(cell) if state.holds is not None})


def mismatches(cell, rows):
    """Held sets of the UDP and of the bench that only one of them holds."""
    udp, bench = set(udp_held(rows, cell.inputs)), set(bench_held(cell))
    return sorted(udp ^ bench)


THRESHOLD_GATES = sorted(name for name, cell in function.load().items() if cell.holds)


@pytest.mark.parametrize("name", THRESHOLD_GATES)
def test_udp_and_bench_hold_the_same_input_sets(name):
    cell = function.cell(name)
    assert mismatches(cell, verilog.udp_rows(cell)) == []


@pytest.mark.parametrize("name", THRESHOLD_GATES)
def test_udp_with_one_wrong_row_shows_in_either_direction(name):
    cell = function.cell(name)
    rows = verilog.udp_rows(cell)
    held = [index for index, row in enumerate(rows) if row[2] == "-"]
    settled = [index for index, row in enumerate(rows) if row[2] != "-"]
    # a held row that sets, and a setting row that holds
    for index, wrong in ((held[0], "1"), (settled[-1], "-")):
        bad = list(rows)
        bad[index] = (rows[index][0], rows[index][1], wrong)
        assert mismatches(cell, bad) != []


def test_th34w2_partial_sets_hold_a_alone_and_not_b_c_and_d_together():
    cell = function.cell("th34w2_x1")
    held = {tuple(bit for _, bit in vector) for vector in bench_held(cell)}
    assert (1, 0, 0, 0) in held and (0, 1, 1, 1) not in held
