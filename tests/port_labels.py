"""Port labels of a layout script."""

import re

from hone.netlist import PORTS


def check_port_labels(cell, tcl):
    """Fail unless every port of CELL's schematic is labelled on metal and made a port in its order."""
    ports = PORTS[cell]
    for index, port in enumerate(ports, start=1):
        match = re.search(rf"^box .*; label {port} c (metal\d)\nport make (\d+)$", tcl, flags=re.MULTILINE)
        print(f"{cell} {port}: {match.group(1) if match else 'no label'}, "
              f"index {match.group(2) if match else '-'}, expected {index}")
        assert match, port
        assert int(match.group(2)) == index
    made = re.findall(r"^port make (\d+)$", tcl, flags=re.MULTILINE)
    print(f"{cell}: {len(made)} ports made, {len(ports)} in the schematic")
    assert made == [str(number) for number in range(1, len(ports) + 1)]
