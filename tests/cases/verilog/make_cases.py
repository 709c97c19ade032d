# ==============================================================================
# make_cases.py                     writes the Liberty cases of the model tests
# ==============================================================================
#
# python3 make_cases.py FOLDER writes every case into FOLDER. The model tests
# run it into a temporary folder, so none of its output is committed.
#
# Every table entry is distinct. The entry at row i and column j of table t of
# the pin with index p is (4p + t + 1) / 10 + (7i + j) / 1000 ns, with t = 0 for
# cell_rise, 1 for rise_transition, 2 for cell_fall and 3 for fall_transition.
# The middle entry (i = j = 3) of th22_x1 is therefore 0.124 and 0.324 ns for A
# and 0.524 and 0.724 ns for B. The override case holds th22r_x1 and th22s_x1,
# each with a statetable whose override rows force Y from any input state.

import sys
from pathlib import Path

TABLES  = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
INDEX_1 = "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074"
INDEX_2 = "0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3"

def statetable(inputs, rows):
    """Liberty statetable of a threshold gate, one row of levels and next state per input vector."""
    lines = [f'    statetable ("{" ".join(inputs)}", "IQ") {{']
    for index, row in enumerate(rows):
        opening = '      table : "' if index == 0 else "               "
        closing = ' ,\\' if index < len(rows) - 1 else ' ";'
        lines.append(f"{opening}{row}{closing}")
    return lines + ['    }',
                    '    pin (IQ) {',
                    '      direction : "internal";',
                    '      internal_node : "IQ";',
                    '    }']


TH22 = {
    "name":   "th22_x1",
    "inputs": ["A", "B"],
    "area":   14.5152,
    "logic":  statetable(["A", "B"], ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]),
    "output": '      state_function : "IQ";',
    "sense":  "positive_unate",
}

TH22R = {
    "name":   "th22r_x1",
    "inputs": ["A", "B", "RST"],
    "area":   19.9584,
    "logic":  statetable(["A", "B", "RST"], ["L L L : - : L", "L L H : - : L", "L H L : - : N", "L H H : - : L",
                                             "H L L : - : N", "H L H : - : L", "H H L : - : H", "H H H : - : L"]),
    "output": '      state_function : "IQ";',
    "sense":  "non_unate",
}

TH22S = {
    "name":   "th22s_x1",
    "inputs": ["A", "B", "SET"],
    "area":   18.144,
    "logic":  statetable(["A", "B", "SET"], ["L L L : - : L", "L L H : - : H", "L H L : - : N", "L H H : - : H",
                                             "H L L : - : N", "H L H : - : H", "H H L : - : H", "H H H : - : H"]),
    "output": '      state_function : "IQ";',
    "sense":  "non_unate",
}

AOI222 = {
    "name":   "aoi222_x1",
    "inputs": ["A1", "A2", "B1", "B2", "C1", "C2"],
    "area":   16.3296,
    "logic":  [],
    "output": '      function : "!((A1 * A2) + (B1 * B2) + (C1 * C2))";',
    "sense":  "negative_unate",
}


# --- tables -------------------------------------------------------------------

def entry(pin, table, row, column):
    return (4 * pin + table + 1) / 10 + (7 * row + column) / 1000


def table(kind, pin, rows=7, middle=None):
    number = TABLES.index(kind)
    values = [[entry(pin, number, row, column) for column in range(7)] for row in range(rows)]
    if middle is not None:
        values[3][3] = middle
    lines = [f"        {kind} (TIMING_DELAY_7x7ds1) {{",
             f'          index_1 ("{INDEX_1}");',
             f'          index_2 ("{INDEX_2}");',
             "          values ( \\"]
    for row, line in enumerate(values):
        tail = ", \\" if row < len(values) - 1 else " \\"
        lines.append('            "' + ", ".join(f"{value:.3f}" for value in line) + '"' + tail)
    lines += ["          );",
              "        }"]
    return lines


# --- cells --------------------------------------------------------------------

def cell(spec, skip_pin=None, skip_table=None, short_table=None, twice_pin=None, negative=None):
    lines = [f"  cell ({spec['name']}) {{",
             f"    area : {spec['area']};",
             "    cell_leakage_power : 1.5;"]
    lines += spec["logic"]
    lines += ["    pin (Y) {",
              '      direction : "output";',
              spec["output"],
              "      max_capacitance : 0.3;"]
    for number, pin in enumerate(spec["inputs"]):
        if pin == skip_pin:
            continue
        for _ in range(2 if pin == twice_pin else 1):
            lines += ["      timing () {",
                      f'        related_pin : "{pin}";',
                      f"        timing_sense : {spec['sense']};",
                      "        timing_type : combinational;"]
            for kind in TABLES:
                if (pin, kind) == skip_table:
                    continue
                rows = 6 if (pin, kind) == short_table else 7
                middle = negative if (pin, kind) == ("A", "cell_fall") else None
                lines += table(kind, number, rows, middle)
            lines.append("      }")
    lines.append("    }")
    for pin in spec["inputs"]:
        lines += [f"    pin ({pin}) {{",
                  '      direction : "input";',
                  "      capacitance : 0.002;",
                  "    }"]
    lines.append("  }")
    return lines


def library(name, cells, time_unit="1ns"):
    rule = "=" * 77
    lines = [f"/* {rule}",
             f"   {name + '.lib':<32} model test case, written by make_cases.py",
             f"   {rule} */",
             "",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             f'  time_unit : "{time_unit}";',
             '  voltage_unit : "1V";',
             "  nom_voltage : 1.2;",
             "  lu_table_template (TIMING_DELAY_7x7ds1) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{INDEX_1}");',
             f'    index_2 ("{INDEX_2}");',
             "  }"]
    for body in cells:
        lines += body
    lines.append("}")
    return "\n".join(lines) + "\n"


# --- cases --------------------------------------------------------------------

CASES = {
    "distinct":       lambda: library("distinct", [cell(TH22), cell(AOI222)]),
    "override":       lambda: library("override", [cell(TH22R), cell(TH22S)]),
    "missing_arc":    lambda: library("missing_arc", [cell(TH22, skip_pin="B")]),
    "missing_table":  lambda: library("missing_table", [cell(TH22, skip_table=("A", "cell_fall"))]),
    "wrong_shape":    lambda: library("wrong_shape", [cell(TH22, short_table=("B", "cell_rise"))]),
    "duplicate_arc":  lambda: library("duplicate_arc", [cell(TH22, twice_pin="B")]),
    "negative_delay": lambda: library("negative_delay", [cell(TH22, negative=-0.1)]),
    "ps_unit":        lambda: library("ps_unit", [cell(TH22)], time_unit="1ps"),
}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in CASES.items():
        (folder / f"{name}.lib").write_text(make())


if __name__ == "__main__":
    main(sys.argv[1])
