# ==============================================================================
# gridcase.py                       routing grids of hand-made test cases
# ==============================================================================

import json
from pathlib import Path

from cellsynth.grid import M1, Grid, PinRequest, Shape, ShapeStore, Spacing
from cellsynth.route import Terminal

CASES = Path(__file__).resolve().parent / "cases" / "route"

# SG13G2 values in nm: M1.a 160, M1.b 180, M1.c1 50, M1.e 220, Gat.a 130, Gat.b 180, Gat.d 70,
# Cnt.a 160, Cnt.b 180, Cnt.d 70, Cnt.e 140, Cnt.f 110, M2.a 200, M2.b 210, M2.c 5, M2.c1 50,
# V1.a 190, V1.b 220, V1.c 10, V1.c1 50
RULES = dict(metal_width=160, metal_space=180, metal_endcap=50, poly_width=130, poly_space=180,
             poly_to_activ=70, contact_size=160, contact_space=180, poly_enclosure=70,
             contact_to_activ=140, contact_to_gate=110, left=90, right=4000, rail_space=220)
METAL2 = dict(metal2_width=200, metal2_space=210, metal2_enclosure=5, metal2_endcap=50,
              via1_size=190, via1_space=220, via1_enclosure=10, via1_endcap=50)
PIN = (210, 290)


def spacing(metal2=True, **changes):
    return Spacing(**{**RULES, **(METAL2 if metal2 else {}), **changes})


def load(name, mirror=False, metal2_nets=(), pins=(), **changes):
    """Grid, nets and terminals of a case file; mirror flips it top to bottom."""
    case = json.loads((CASES / f"{name}.json").read_text())
    xs = list(range(case["x"][0], case["x"][1] + 1, case["x"][2]))
    ys = list(range(case["y"][0], case["y"][1] + 1, case["y"][2]))
    flip = (lambda y: ys[0] + ys[-1] - y) if mirror else (lambda y: y)
    fixed = ShapeStore()
    for shape in case["fixed"]:
        left, bottom, right, top = shape["box"]
        bottom, top = sorted((flip(bottom), flip(top)))
        fixed.add(Shape(shape["layer"], (left, bottom, right, top), shape["net"]))
    nets = sorted(case["terminals"])
    requests = {net: PinRequest(net, *PIN) for net in pins}
    grid = Grid(xs, ys, spacing(**changes), fixed, nets, set(metal2_nets), [], requests)
    terminals = {net: [Terminal(net, {grid.node(M1, x, flip(y))}, "end") for x, y in ends]
                 for net, ends in case["terminals"].items()}
    return grid, nets, terminals


def layers_of(grid, items):
    return {shape.layer for number in items for shape in grid.shapes[number]}
