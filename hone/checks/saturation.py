"""Saturation margins of the OTAs' signal paths."""

import math
from dataclasses import dataclass
from pathlib import Path

from hone import benches, ngspice

# Tail and signal path of either OTA, with their kit model
SIGNAL_PATH = {"MPT": "pfet", "MP1": "pfet", "MP2": "pfet", "MN1": "nfet", "MN2": "nfet",
               "MNC1": "nfet", "MNC2": "nfet", "MPS1": "pfet", "MPS2": "pfet", "MPC1": "pfet",
               "MPC2": "pfet"}
MARGIN_V = 0.05


class SaturationError(RuntimeError):
    """An operating point that can't be judged."""


@dataclass(frozen=True)
class Margin:
    device: str
    vds: float
    vdsat: float

    @property
    def margin(self):
        return abs(self.vds) - abs(self.vdsat)


def margins(values, devices=tuple(SIGNAL_PATH)):
    """Margins of each device from printed figures DEVICE_vds and DEVICE_vdsat (lower case)."""
    found = []
    for device in devices:
        try:
            vds, vdsat = values[f"{device.lower()}_vds"], values[f"{device.lower()}_vdsat"]
        except KeyError as error:
            raise SaturationError(f"the operating point has no {error.args[0]}") from error
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (vds, vdsat)):
            raise SaturationError(f"{device}: Vds {vds!r} or vdsat {vdsat!r} is not a finite number")
        found.append(Margin(device, vds, vdsat))
    if not found:
        raise SaturationError("no device to judge")
    return found


def worst(found):
    return min(found, key=lambda item: (item.margin, item.device))


def judge(found, limit=MARGIN_V):
    """The devices whose margin is below the limit."""
    return [item for item in found if item.margin < limit]


def deck(corner, netlist, bench="ota"):
    """An OTA bench at its operating point, printing Vds and vdsat of the signal path."""
    probes = {f"{device.lower()}_{value}": (device, kind, value)
              for device, kind in SIGNAL_PATH.items() for value in ("vds", "vdsat")}
    return benches.operating_point_deck(bench, corner, [netlist], probes)


def run(corner, netlist, folder, bench="ota"):
    """Margins of the signal path at one corner, on the OTA bench ota or ota2."""
    values = ngspice.run(deck(corner, netlist, bench), Path(folder), name="saturation")
    return margins(values)
