"""Project benches run on netlists."""

from pathlib import Path

from hone import ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def deck(bench, corner, netlists, seed=1, mismatch=False):
    """Join a bench deck with a corner's models and the cell netlists, as signoff does.

    With MISMATCH the models draw one mismatch sample, fixed by SEED.
    """
    text = Path(BENCHES, f"{bench}.sp").read_text()
    title, _, body = text.partition("\n")
    includes = "".join(f".include {Path(path).resolve()}\n" for path in netlists)
    return f"{title}\n{ngspice.header(corner, seed, mismatch)}{includes}{body}"


def run(bench, corner, netlists, folder, seed=1, mismatch=False):
    """Run one bench at one corner in its own folder and return its figures."""
    return ngspice.run(deck(bench, corner, netlists, seed, mismatch), Path(folder), name=bench)


def operating_point_deck(bench, corner, netlists, probes):
    """A bench cut to its operating point, printing instance values of the device under test.

    probes maps each printed name to (device, kind, value), as ("MP1", "pfet", "gm").
    """
    text = deck(bench, corner, netlists)
    lines = [".control", "op"]
    for name, (device, kind, value) in probes.items():
        lines += [f"let {name} = @m.xdut.x{device.lower()}.msky130_fd_pr__{kind}_01v8[{value}]",
                  f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    return text[:text.index(".control")] + "\n".join(lines) + "\n"
