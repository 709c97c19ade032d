# ==============================================================================
# kept.py                           generated instances kept in the routed block
# ==============================================================================
#
# Compares the block's generated netlist with the flow's final netlist: every
# generated instance must be there under its name and with its cell.  The flow
# may add instances (port buffers, taps, fill), but none of the pipeline's
# cells may be removed or swapped (plan section 6.3, review row R3-9).
#
#   python3 block/kept.py build/block/central/block_central.v RESULTS/6_final.v

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cellchar import circuits  # noqa: E402


class KeptError(Exception):
    pass


def instances(path):
    """Instance name to cell of one flat Verilog netlist; a file with none fails."""
    path = Path(path)
    if not path.is_file():
        raise KeptError(f"{path}: no such netlist")
    found = {}
    for cell, name, _ in circuits.instances(path.read_text()):
        if name in found:
            raise KeptError(f"{path}: instance {name} appears twice")
        found[name] = cell
    if not found:
        raise KeptError(f"{path}: no cell instance found")
    return found


def compare(generated, final):
    """Findings, one a line, for each generated instance missing from the final netlist or with another cell."""
    wanted, routed = instances(generated), instances(final)
    findings = []
    for name, cell in wanted.items():
        if name not in routed:
            findings.append(f"{name} ({cell}) is not in {final}")
        elif routed[name] != cell:
            findings.append(f"{name} is {routed[name]} in {final}, not {cell}")
    return findings, len(wanted), len(routed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block/kept.py")
    parser.add_argument("generated")
    parser.add_argument("final")
    arguments = parser.parse_args(argv)
    try:
        findings, wanted, routed = compare(arguments.generated, arguments.final)
    except KeptError as error:
        print(f"kept: FAILED: {error}", file=sys.stderr)
        return 1
    for line in findings:
        print(f"kept: {line}", file=sys.stderr)
    if findings:
        print(f"kept: FAILED: {len(findings)} of {wanted} generated instances not kept", file=sys.stderr)
        return 1
    print(f"kept: all {wanted} generated instances are in the final netlist ({routed} instances)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
