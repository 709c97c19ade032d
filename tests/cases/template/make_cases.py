# ==============================================================================
# make_cases.py                   writes the synthetic row template cases
# ==============================================================================
#
# python3 make_cases.py FOLDER writes the GDS, LEF, layer and JSON cases into
# FOLDER.  The template tests run it into a temporary folder, so none of its
# output is committed.

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))

LAYERS = {
    "activ":       ("Activ.drawing",       1,   0),
    "gatpoly":     ("GatPoly.drawing",     5,   0),
    "cont":        ("Cont.drawing",        6,   0),
    "metal1":      ("Metal1.drawing",      8,   0),
    "metal1_pin":  ("Metal1.pin",          8,   2),
    "metal1_text": ("Metal1.text",         8,   25),
    "via1":        ("Via1.drawing",        19,  0),
    "metal2":      ("Metal2.drawing",      10,  0),
    "psd":         ("pSD.drawing",         14,  0),
    "nwell":       ("NWell.drawing",       31,  0),
    "boundary":    ("prBoundary.boundary", 189, 4),
}

# --- the known inverter -------------------------------------------------------

# Site 0.5 x 4.0, cell three sites wide, all in nm
SHAPES = {
    "boundary":   [(0, 0, 1500, 4000)],
    "metal1":     [(0, -250, 1500, 250), (350, 250, 600, 1200),
                   (0, 3750, 1500, 4250), (350, 2400, 600, 3750),
                   (300, 1600, 600, 1900), (950, 700, 1190, 3300)],
    "metal1_pin": [(0, -250, 1500, 250), (0, 3750, 1500, 4250),
                   (300, 1600, 600, 1900), (950, 700, 1190, 3300)],
    "nwell":      [(-300, 1900, 1800, 4400)],
    "psd":        [(-100, -200, 1600, 200), (-100, 2000, 1600, 3700)],
    "activ":      [(0, -160, 1500, 160), (0, 3840, 1500, 4160),
                   (300, 600, 1200, 1400), (300, 2200, 1200, 3300)],
    "gatpoly":    [(650, 400, 780, 3500)],
    "cont":       [(x - 80, y - 80, x + 80, y + 80)
                   for y in (0, 4000) for x in (250, 750, 1250)]
                  + [(390, 900, 550, 1060), (390, 2500, 550, 2660)],
}

LABELS = [("A", 450, 1750), ("Y", 1070, 2000), ("VSS", 750, 0), ("VDD", 750, 4000)]

TECH_LEF = """\
VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MANUFACTURINGGRID 0.005 ;
SITE TestSite
  CLASS CORE ;
  SIZE 0.5 BY 4 ;
END TestSite
END LIBRARY
"""

CELL_LEF = """\
VERSION 5.7 ;
MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.5 BY 4 ;
  SITE TestSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.75 1.5 4.25 ;
        RECT 0.35 2.4 0.6 4.25 ;
    END
  END VDD
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.95 0.7 1.19 3.3 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.6 0.6 1.9 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.25 1.5 0.25 ;
        RECT 0.35 -0.25 0.6 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.1 0.1 0.2 0.2 ;
  END
END sg13g2_inv_1
MACRO demo_tiehi
  SIZE 1 BY 4 ;
  SITE TestSite ;
  PIN L_HI
    USE SIGNAL ;
  END L_HI
  PIN VDD
    USE POWER ;
  END VDD
END demo_tiehi
MACRO demo_welltap
  SIZE 0.5 BY 4 ;
  SITE TestSite ;
  PIN VDD
    USE POWER ;
  END VDD
  PIN VSS
    USE GROUND ;
  END VSS
END demo_welltap
END LIBRARY
"""

LEF_VARIANTS = {
    "good.lef":     (None, None),
    "size.lef":     ("SIZE 1.5 BY 4 ;", "SIZE 1.5 BY 4.1 ;"),
    "pin.lef":      ("RECT 0.3 1.6 0.6 1.9 ;", "RECT 0.3 1.6 0.6 1.95 ;"),
    "use.lef":      ("USE POWER ;\n    PORT", "USE GROUND ;\n    PORT"),
    "garbled.lef":  ("RECT 0.95 0.7 1.19 3.3 ;", "RECT 0.95 0.7 1.19 ;"),
}

LAYER_PROPERTIES = """\
<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
{entries}</layer-properties>
"""

LAYER_MAP = """\
#EDI Layer Name  EDI Layer Type               GDS Layer Number   GDS Layer Type
Metal1           NET,SPNET,PIN,LEFPIN,VIA     8                  0
Metal1           PIN,LEFPIN                   8                  {pin}
NAME             Metal1/PIN                   8                  25
"""


# --- writers ------------------------------------------------------------------

def write_gds(folder, name, cell_name="sg13g2_inv_1", shapes=None):
    shapes = SHAPES if shapes is None else shapes
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    indexes = {role: layout.layer(number, datatype)
               for role, (_, number, datatype) in LAYERS.items()}
    for role, boxes in shapes.items():
        for box in boxes:
            cell.shapes(indexes[role]).insert(db.Box(*box))
    for text, x, y in LABELS:
        label = db.Text(text, db.Trans(x, y))
        label.size = 200
        cell.shapes(indexes["metal1_text"]).insert(label)

    # Extra cells for the tap cell search
    for extra in ("demo_tiehi", "demo_welltap"):
        layout.create_cell(extra).shapes(indexes["boundary"]).insert(db.Box(0, 0, 500, 4000))

    # Timestamps off so that rewriting gives the same bytes
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(os.path.join(folder, name), options)


def replaced(role, old, new):
    shapes = {key: list(boxes) for key, boxes in SHAPES.items()}
    shapes[role] = [box for box in shapes[role] if box != old] + ([new] if new else [])
    return shapes


def main(folder=HERE):
    write_gds(folder, "good.gds")
    write_gds(folder, "nocell.gds", cell_name="sg13g2_buf_1")
    write_gds(folder, "norail.gds", shapes=replaced("metal1", (0, 3750, 1500, 4250), None))
    write_gds(folder, "shortrail.gds", shapes=replaced("metal1", (0, 3750, 1500, 4250),
                                               (0, 3750, 1495, 4250)))
    write_gds(folder, "ntap_psd.gds", shapes=replaced("psd", (-100, 2000, 1600, 3700),
                                              (-100, 2000, 1600, 4300)))
    with open(os.path.join(folder, "garbled.gds"), "w", encoding="utf-8") as handle:
        handle.write("this is not a GDS stream\n")

    with open(os.path.join(folder, "tech.lef"), "w", encoding="utf-8") as handle:
        handle.write(TECH_LEF)
    for name, (old, new) in LEF_VARIANTS.items():
        text = CELL_LEF if old is None else CELL_LEF.replace(old, new, 1)
        with open(os.path.join(folder, name), "w", encoding="utf-8") as handle:
            handle.write(text)

    entries = "".join(
        f" <properties>\n  <source>{number}/{datatype}@1</source>\n  <name>{name}</name>\n"
        f" </properties>\n" for name, number, datatype in LAYERS.values())
    with open(os.path.join(folder, "layers.lyp"), "w", encoding="utf-8") as handle:
        handle.write(LAYER_PROPERTIES.format(entries=entries))
    for name, pin in (("layers.map", 2), ("mismatch.map", 3)):
        with open(os.path.join(folder, name), "w", encoding="utf-8") as handle:
            handle.write(LAYER_MAP.format(pin=pin))

    with open(os.path.join(folder, "garbled.json"), "w", encoding="utf-8") as handle:
        handle.write('{"cell": {"height": 3.78,\n')


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
