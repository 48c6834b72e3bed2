"""Project benches run on netlists."""

from pathlib import Path

from hone import ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def deck(bench, corner, netlists, seed=1):
    """Join a bench deck with a corner's models and the cell netlists, as signoff does."""
    text = Path(BENCHES, f"{bench}.sp").read_text()
    title, _, body = text.partition("\n")
    includes = "".join(f".include {Path(path).resolve()}\n" for path in netlists)
    return f"{title}\n{ngspice.header(corner, seed)}{includes}{body}"


def run(bench, corner, netlists, folder, seed=1):
    """Run one bench at one corner in its own folder and return its figures."""
    return ngspice.run(deck(bench, corner, netlists, seed), Path(folder), name=bench)
