"""Copies of the project built in a scratch folder."""

import os
import shutil
import subprocess
import sys

import pytest

EXCLUDED = (".venv", "build", ".git", ".pytest_cache")
BUILD_MINUTES = 15


def require_tools():
    """Fail rather than skip without the layout tools and the kit."""
    missing = [command for command in ("rsync", "patch", "make", "magic", "signoff")
               if shutil.which(command) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not on the PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")


def copy(source, destination):
    excludes = [f"--exclude={name}" for name in EXCLUDED]
    subprocess.run(["rsync", "-a", *excludes, f"{source}/", f"{destination}/"], check=True)


def build(folder, cell):
    """Run make build in FOLDER and return the merged netlist of CELL."""
    log = folder / "make_build.log"
    try:
        result = subprocess.run(["make", "build", f"PYTHON={sys.executable}"], cwd=folder,
                                capture_output=True, text=True, timeout=BUILD_MINUTES * 60)
    except subprocess.TimeoutExpired:
        pytest.fail(f"make build in {folder} did not finish within {BUILD_MINUTES} minutes")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        pytest.fail(f"make build in {folder} failed with exit code {result.returncode}:\n{tail}")
    return folder / "build" / "merged" / f"{cell}.spice"


def patched_build(source, folder, patch, cell):
    """Copy SOURCE into FOLDER, apply PATCH, run make build and return the merged netlist of CELL."""
    require_tools()
    copy(source, folder)
    patched = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                             capture_output=True, text=True)
    assert patched.returncode == 0, f"{patch} does not apply:\n{patched.stdout}{patched.stderr}"
    print(f"patched a copy in {folder}, running make build")
    return build(folder, cell)
