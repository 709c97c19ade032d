# ==============================================================================
# test_side_states.py               chosen side state against a second simulation
# ==============================================================================
#
# Where more than one side state lets an input move the output, the
# characteriser takes the slowest for the table.  For th23_x1, A rising
# with B or with C at 1, each side state is simulated again here at the
# middle grid point with a deck of its own, measured with ngspice's .meas,
# and the chosen one must be the slower.  The two differ by well under 1 %
# (0.4096 against 0.4093 ns in the run that wrote this test), so the test
# tells the order of two close figures; both decks are deterministic.

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from cellchar import characterise

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "th23_x1.spice"
RECORD = ROOT / "build" / "char" / "typ_1p20V_25C.json"
VDD = 1.2
SLEW_NS = 0.3294          # middle of the kit's grid, 20 to 80 %
LOAD_PF = 0.0648
EDGE = 2e-9


def ports():
    return characterise.subckt_ports(EXTRACTED, "th23_x1")


def delay(folder, side):
    """Delay of Y rising on A rising from NULL, with the side inputs set to side before the edge."""
    ramp = SLEW_NS * 1e-9 / 0.6
    nodes = {"A": "a", "B": "b", "C": "c", "Y": "y", "VDD": "vdd", "VSS": "0"}
    lines = ["second simulation of one th23_x1 side state", ".lib cornerMOSlv.lib mos_tt", f".include {EXTRACTED}",
             ".temp 25", f"VDD vdd 0 {VDD}", f"Va a 0 pwl(0 0 {EDGE:g} 0 {EDGE + ramp:g} {VDD})"]
    for name in ("B", "C"):
        level = VDD if side[name] else 0
        lines.append(f"V{name.lower()} {name.lower()} 0 pwl(0 0 0.1n 0 0.12n {level})")
    lines += [f"Xdut {' '.join(nodes[port] for port in ports())} th23_x1", f"CL y 0 {LOAD_PF}p",
              ".tran 1p 8n",
              f".meas tran tpd trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} rise=1", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches" / ".spiceinit", folder / ".spiceinit")
    (folder / "side.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "side.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    for line in done.stdout.splitlines():
        fields = line.replace("=", " = ").split()
        if fields[:2] == ["tpd", "="]:
            return float(fields[2])
    raise AssertionError(f"no tpd in {done.stdout}")


def slower_taken(chosen, other):
    """Whether the chosen side state's delay is at least the other's."""
    return chosen >= other


def chosen_side():
    assert RECORD.is_file(), f"no characterisation record {RECORD}: run make first"
    for record in json.loads(RECORD.read_text()):
        if record["cell"] != "th23_x1":
            continue
        for arc in record["arcs"]:
            if arc["pin"] == "A" and arc["output_edge"] == "rise":
                assert arc["side_states_tried"] == 2
                return arc["side_state"]
    raise AssertionError("no th23_x1 arc A rise in the record")


@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    assert EXTRACTED.is_file(), f"no extracted netlist {EXTRACTED}: run make first"
    folder = tmp_path_factory.mktemp("side")
    return {name: delay(folder / name, {"B": int(name == "B"), "C": int(name == "C")}) for name in ("B", "C")}


def test_characteriser_took_the_slower_side_state(delays):
    side = chosen_side()
    chosen = "B" if side.get("B") else "C"
    other = "C" if chosen == "B" else "B"
    assert slower_taken(delays[chosen], delays[other]), delays


def test_faster_side_state_taken_is_caught_in_either_order():
    assert slower_taken(2.0e-10, 1.0e-10) and not slower_taken(1.0e-10, 2.0e-10)
    assert slower_taken(1.0e-10, 1.0e-10)
