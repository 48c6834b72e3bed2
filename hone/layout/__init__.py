"""Layouts as Magic Tcl, drawn into GDS by Magic."""

import os
import shutil
import subprocess
from pathlib import Path

from hone.layout import ota
from hone.layout.ota import LayoutError
from hone.netlist import NetlistError, load_sizes

INTEGRATORS = ("dsm_integrator1", "dsm_integrator2")
COMPARATOR = "dsm_comparator"
# Draw each OTA before the integrator that places it
CELLS = ota.CELLS + INTEGRATORS + (COMPARATOR,)
MAGIC_MINUTES = 5


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's magicrc can't be found")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"no magicrc at {path}")
    return path


def builder(cell):
    """Return the module that lays out CELL."""
    if cell not in CELLS:
        raise LayoutError(f"no layout for cell {cell}")
    if cell in ota.CELLS:
        return ota
    # Import these here, since the integrator's MIM arrays import run_magic from this module and the
    # comparator shares the integrator's straps
    from hone.layout import comparator, integrator
    return comparator if cell == COMPARATOR else integrator


def script(cell, sizes, sizes_name):
    """Return the Tcl that draws CELL and writes ../gds/CELL.gds from the script's folder."""
    canvas = builder(cell).layout(sizes, cell)
    title = f"{cell} layout, written by hone layout from {sizes_name}"
    return canvas.tcl(cell, title, f"../gds/{cell}.gds"), canvas


def run_magic(tcl_path, gds_path):
    """Run Magic on one script in its own folder and check that it wrote the GDS."""
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on the PATH")
    gds_path.unlink(missing_ok=True)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), tcl_path.name]
    try:
        result = subprocess.run(command, cwd=tcl_path.parent, capture_output=True, text=True,
                                timeout=MAGIC_MINUTES * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"magic did not finish {tcl_path} within {MAGIC_MINUTES} minutes") from error
    log = tcl_path.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LayoutError(f"magic failed on {tcl_path} with exit code {result.returncode}, see {log}")
    # Catch Tcl errors, and the generators' checks, which correct a bad parameter and go on
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.startswith("Error") or "error while" in line.lower()
              or " must be " in line or " can't be " in line]
    if errors:
        raise LayoutError(f"magic reported errors on {tcl_path}: {errors[0]} (see {log})")
    if not gds_path.is_file() or gds_path.stat().st_size == 0:
        raise LayoutError(f"magic wrote no GDS at {gds_path}, see {log}")
    return gds_path


def write(sizes_path, out_folder, cells=CELLS, run=True):
    """Write OUT/layout/CELL.tcl for each cell and, with RUN, draw OUT/gds/CELL.gds through Magic."""
    try:
        sizes = load_sizes(sizes_path)
    except NetlistError as error:
        raise LayoutError(str(error)) from error
    out_folder = Path(out_folder)
    layout_folder = out_folder / "layout"
    gds_folder = out_folder / "gds"
    layout_folder.mkdir(parents=True, exist_ok=True)
    gds_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        # Draw the integrator's MIM arrays first, so that its script finds their .mag files
        if cell in INTEGRATORS:
            builder(cell).write_arrays(sizes, cell, out_folder, run)
        tcl, canvas = script(cell, sizes, Path(sizes_path).name)
        tcl_path = layout_folder / f"{cell}.tcl"
        tcl_path.write_text(tcl)
        box = canvas.bbox()
        print(f"hone layout: wrote {tcl_path} ({box.width / 1000:.2f} x {box.height / 1000:.2f} um)")
        if run:
            gds = run_magic(tcl_path, gds_folder / f"{cell}.gds")
            print(f"hone layout: wrote {gds}")
            written.append(gds)
        else:
            written.append(tcl_path)
    return written
