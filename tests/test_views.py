# ==============================================================================
# test_views.py                     committed views against one another
# ==============================================================================

import re
from pathlib import Path

import pytest

from cellchar import function, liberty_parser

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / "blueprint_gates_typ_1p20V_25C.lib"
SPECIFY = re.compile(r"^\s*\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([0-9.eE+-]+)\s*,\s*([0-9.eE+-]+)\s*\)\s*;",
                     re.MULTILINE)


def middle(timing, kind):
    group = timing.only(kind)
    rows = liberty_parser.numbers(group, group.find("values")[0])
    return rows[len(rows) // 2][len(rows[0]) // 2]


@pytest.mark.parametrize("name", sorted(path.stem for path in (ROOT / "verilog").glob("*.v")))
def test_specify_delays_are_the_middle_liberty_entries(name):
    library = liberty_parser.read(TYPICAL)
    cell = library.only("cell", name)
    assert cell is not None, f"{name} is not in {TYPICAL.name}"
    output = function.cell(name).output
    paths = {(pin, target): (float(rise), float(fall))
             for pin, target, rise, fall in SPECIFY.findall((ROOT / "verilog" / f"{name}.v").read_text())}
    timings = cell.only("pin", output).subgroups("timing")
    assert len(paths) == len(timings) > 0
    for timing in timings:
        pin = timing.value("related_pin")
        rise, fall = paths[(pin, output)]
        assert rise == pytest.approx(middle(timing, "cell_rise"), rel=1e-5)
        assert fall == pytest.approx(middle(timing, "cell_fall"), rel=1e-5)
        assert rise != fall
