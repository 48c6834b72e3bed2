"""Cell netlists from jinja2 templates."""

import sys
import tomllib
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
CELLS = ("dsm_ota", "dsm_ota2", "dsm_integrator1", "dsm_integrator2", "dsm_comparator")
# Draw dsm_ota2 from the OTA template with its own sizes
TEMPLATE = {"dsm_ota": "dsm_ota", "dsm_ota2": "dsm_ota", "dsm_integrator1": "dsm_integrator1",
            "dsm_integrator2": "dsm_integrator2", "dsm_comparator": "dsm_comparator"}
OTA_PORTS = ("INP", "INN", "OUTP", "OUTN", "CMFB", "REPLICA", "IBIAS", "VDDA", "VSS")
PORTS = {
    "dsm_ota": OTA_PORTS,
    "dsm_ota2": OTA_PORTS,
    "dsm_integrator1": ("INP", "INN", "OUTP", "OUTN", "X2P", "X2N", "VREFP", "VREFN", "VCM", "VCMI", "IBIAS",
                        "P1", "P1_B", "P1E", "P2", "P2_B", "P2E", "P2D", "P2D_B", "P2DB", "P2DB_B", "P1Z",
                        "P1Z_B", "VDDA", "VSS"),
    "dsm_integrator2": ("INP", "INN", "OUTP", "OUTN", "VREFP", "VREFN", "VCM", "VCMI", "IBIAS", "P1", "P1_B",
                        "P1E", "P2", "P2_B", "P2E", "P2D", "P2D_B", "P2DB", "P2DB_B", "VDDA", "VSS"),
    "dsm_comparator": ("INP", "INN", "CLK", "D", "DB", "VDDD", "VSS"),
}
# Side of the square cap_mim_m3_1 unit, about 53 fF
MIM_UNIT_UM = 5.0


class NetlistError(RuntimeError):
    """A sizes file that can't give a netlist."""


def load_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such sizes file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{path}: {error}") from error


def instance(name, drain, gate, source, bulk, device):
    """One kit transistor as the extracted and merged netlists hold it.

    A device of nf fingers is one finger's width on the layout's 10 nm step with m and mult set to
    nf. The kit's threshold shift and mismatch depend on the width given, so the total width with nf
    would simulate another device away from tt.
    """
    fingers = device["nf"]
    finger = round(device["w"] / fingers, 2)
    line = (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device['type']} "
            f"w={finger:.3f} l={round(device['l'], 2):.3f}")
    if fingers > 1:
        line += f" m={fingers} mult={fingers}"
    return line


def render(cell, sizes):
    """Return the SPICE subcircuit of one cell."""
    if cell not in CELLS:
        raise NetlistError(f"no template for cell {cell}")
    if cell not in sizes:
        raise NetlistError(f"the sizes hold no table [{cell}]")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    environment.globals["instance"] = instance
    environment.globals["unit_um"] = MIM_UNIT_UM
    template = environment.get_template(f"{TEMPLATE[cell]}.spice.j2")
    try:
        return template.render(cell=cell, **sizes[cell])
    except jinja2.UndefinedError as error:
        raise NetlistError(f"sizes of {cell}: {error}") from error


def add_command(subparsers):
    command = subparsers.add_parser("netlist", help="render the cell netlists from the sizes")
    command.add_argument("--sizes", default="designs/modulator/sizes.toml", help="sizes file")
    command.add_argument("--out", default="build/netlist", help="folder of the netlists")
    command.set_defaults(run=run_command)


def run_command(arguments):
    try:
        write(arguments.sizes, arguments.out)
    except NetlistError as error:
        print(f"hone: error: {error}", file=sys.stderr)
        return 2
    return 0


def write(sizes_path, out_folder, cells=CELLS):
    """Render each cell into OUT_FOLDER/CELL.spice and return the paths."""
    sizes = load_sizes(sizes_path)
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        path = out_folder / f"{cell}.spice"
        path.write_text(render(cell, sizes))
        print(f"hone netlist: wrote {path}")
        written.append(path)
    return written
