"""Switches of the integrators."""

import math
from dataclasses import dataclass
from pathlib import Path

from hone import netlist, ngspice
from hone.sizing.capacitors import toml_value
from hone.sizing.ota import SizingError, device_table

LENGTH_UM = 0.15
MAX_FINGER_UM = 5.0
GRID_UM = 0.01
NARROWEST_UM = 0.42
WIDEST_UM = 200.0
STEPS = 16
# Make each pfet of a transmission gate twice its nfet. Of ratios 1, 2 and 3 over the input swing at
# ss_hot, 2 needed the least total width for its worst Ron.
PFET_RATIO = 2
DRAIN_SOURCE_V = 0.01
LEVEL_STEP_V = 0.02
# Swings per side around VCM, and the range of the CMFB gate
INPUT_SWING_V = 0.32
INTEGRATOR2_SWING_V = 0.4
OUTPUT_SWING_V = 0.45
CMFB_GATE_V = (0.5, 0.7)
SETTLING_S = 2e-9
# Keep the P2 path at 1 kOhm: the settle bench gave 0.083 % at ss_hot with 2 kOhm and 0.010 % with 1 kOhm
CHARGE_RESISTANCE_OHM = 1e3
# Allow integrator 2 twice that: CS2 and CB hold half the capacitance of CS1, so the time constant is the same
SECOND_CHARGE_RESISTANCE_OHM = 2e3
FIRST = "dsm_integrator1"
SECOND = "dsm_integrator2"
SIZING_CORNER = "ss_hot"
READING_CORNER = "ss_cold"


@dataclass(frozen=True)
class Switch:
    """One switch of a side, a transmission gate ("gate") or one nfet or pfet, and its node levels."""

    name: str
    kind: str
    levels: tuple

    def devices(self, width_um):
        """The kit devices of the switch for its nfet width, or its only device's width."""
        if self.kind == "gate":
            return {f"{self.name}N": device("nfet", width_um),
                    f"{self.name}P": device("pfet", PFET_RATIO * width_um)}
        return {self.name: device(self.kind, width_um)}


@dataclass(frozen=True)
class Route:
    """Switches in series on one phase, charging a capacitor or within a resistance.

    Each position holds the switches that take turns there, so the route takes the worst of them.
    limit is seconds of R*C with a capacitor and ohms without.
    """

    name: str
    positions: tuple
    capacitor: str | None
    limit: float

    def resistance_limit(self, capacitances):
        return self.limit / capacitances[self.capacitor] if self.capacitor else self.limit

    def resistance(self, resistances):
        return sum(max(resistances[name] for name in position) for position in self.positions)


@dataclass
class Sizes:
    """Devices of the switches with each switch's and each route's figures."""

    devices: dict
    switches: dict
    routes: dict


def device(kind, width_um):
    """A kit device of L = 0.15 um in equal fingers of at most 5 um, an even count when it takes several."""
    width_um = max(width_um, NARROWEST_UM)
    if width_um <= MAX_FINGER_UM:
        return {"type": f"{kind}_01v8", "w": round(round(width_um / GRID_UM) * GRID_UM, 2),
                "l": LENGTH_UM, "nf": 1}
    count = math.ceil(width_um / MAX_FINGER_UM)
    count += count % 2
    finger = round(width_um / count / GRID_UM) * GRID_UM
    return {"type": f"{kind}_01v8", "w": round(finger * count, 2), "l": LENGTH_UM, "nf": count}


def span(low, high, step=LEVEL_STEP_V):
    """Levels from low to high in equal steps of at most STEP."""
    count = max(1, math.ceil(round((high - low) / step, 9)))
    return tuple(round(low + (high - low) * number / count, 4) for number in range(count + 1))


def check_cell(cell):
    if cell not in (FIRST, SECOND):
        raise SizingError(f"no switches for cell {cell}")


def switches(design, cell=FIRST):
    """The switches of one side of an integrator at their node levels.

    Integrator 2 samples integrator 1's output, which stays within the input's swing, returns CS2 to
    VCM in P2 and rests CB at VCM in P1.
    """
    check_cell(cell)
    vcm = design.vcm_v
    gate = span(*CMFB_GATE_V)
    sampled = Switch("MIN", "gate", span(vcm - INPUT_SWING_V, vcm + INPUT_SWING_V))
    shared = (Switch("MTOP", "nfet", (design.vcmi_v,)),
              Switch("MSUM", "nfet", (design.vcmi_v,)),
              Switch("MREFP", "pfet", (design.vrefp_v,)),
              Switch("MREFN", "nfet", (design.vrefn_v,)))
    cmfb = (Switch("MCOUT", "gate", span(vcm - OUTPUT_SWING_V, vcm + OUTPUT_SWING_V)),
            Switch("MCVCM", "gate", (vcm,)),
            Switch("MCGATE", "gate", gate),
            Switch("MCREP", "gate", gate))
    if cell == FIRST:
        return (sampled, *shared,
                Switch("MGX", "gate", span(vcm - INTEGRATOR2_SWING_V, vcm + INTEGRATOR2_SWING_V)),
                Switch("MGV", "gate", (vcm,)), *cmfb)
    return (sampled, Switch("MBV", "gate", (vcm,)), Switch("MDV", "gate", (vcm,)), *shared, *cmfb)


def routes(cell=FIRST):
    """The budgets: sampling on P1, the charge on P2, CG's switches alone and CR's in pairs.

    In integrator 2 the top-plate switch carries the charge of CS2 and CB together, and the P2 path
    returns CS2 to VCM while CB takes its reference.
    """
    check_cell(cell)
    cmfb = (Route("cmfb_sample", (("MCOUT",), ("MCGATE",)), "CR", SETTLING_S),
            Route("cmfb_refresh", (("MCVCM",), ("MCREP",)), "CR", SETTLING_S))
    if cell == SECOND:
        return (Route("sampling", (("MIN", "MDV"), ("MTOP",)), "CS2+CB", SETTLING_S),
                Route("charge", (("MBV", "MREFP", "MREFN"), ("MSUM",)), None, SECOND_CHARGE_RESISTANCE_OHM),
                *cmfb)
    return (Route("sampling", (("MIN",), ("MTOP",)), "CS1", SETTLING_S),
            Route("charge", (("MREFP", "MREFN"), ("MSUM",)), None, CHARGE_RESISTANCE_OHM),
            Route("cg_sample", (("MGX",),), "CG", SETTLING_S),
            Route("cg_reset", (("MGV",),), "CG", SETTLING_S),
            *cmfb)


def capacitances(capacitors, cell=FIRST):
    """The capacitors that the routes of CELL charge, in farads."""
    if cell == SECOND:
        return {"CS2+CB": capacitors.farads("CS2") + capacitors.farads("CB"), "CR": capacitors.farads("CR")}
    return {name: capacitors.farads(name) for name in ("CS1", "CG", "CR")}


def switch_limits(route_table, capacitances):
    """Resistance limit of each switch, an equal share of its route's limit for each position."""
    limits = {}
    for route in route_table:
        share = route.resistance_limit(capacitances) / len(route.positions)
        for position in route.positions:
            for name in position:
                limits[name] = share
    return limits


def deck(table, widths, corner):
    """Operating point of each switch at each of its levels, DRAIN_SOURCE_V across it, gates at VDD or 0."""
    lines = ["vdda vdda 0 {vdd}"]
    control = [".control", "op"]
    half = DRAIN_SOURCE_V / 2
    for switch in table:
        for number, level in enumerate(switch.levels):
            drain, source = f"{switch.name.lower()}_d{number}", f"{switch.name.lower()}_s{number}"
            lines += [f"v{drain} {drain} 0 {level + half:.4f}", f"v{source} {source} 0 {level - half:.4f}"]
            for name, kit_device in switch.devices(widths[switch.name]).items():
                gate, bulk = ("vdda", "0") if kit_device["type"].startswith("nfet") else ("0", "vdda")
                lines.append(netlist.instance(f"{name}_{number}", drain, gate, source, bulk, kit_device))
            figure = f"ron_{switch.name.lower()}_{number}"
            control += [f"let {figure} = {DRAIN_SOURCE_V:g} / (-i(v{drain}))",
                        f'echo "{figure} = $&{figure}"']
    control += [".endc", ".end"]
    return f"* switches of an integrator\n{ngspice.header(corner)}" + "\n".join(lines + control) + "\n"


def worst(readings):
    """The greatest resistance of (ohms, level) pairs, with its level."""
    if not readings:
        raise SizingError("no resistance to take the worst of")
    return max(readings, key=lambda reading: reading[0])


def read_resistances(values, table):
    """The worst resistance of each switch over its levels, with its level, from the printed figures."""
    found = {}
    for switch in table:
        readings = []
        for number, level in enumerate(switch.levels):
            figure = f"ron_{switch.name.lower()}_{number}"
            if figure not in values:
                raise SizingError(f"the operating point printed no {figure}")
            value = values[figure]
            if not (math.isfinite(value) and value > 0):
                raise SizingError(f"{figure} = {value} is not a resistance")
            readings.append((value, level))
        found[switch.name] = worst(readings)
    return found


def measure(table, widths, corner, folder):
    """Resistances of the switches named in widths, from one ngspice run in FOLDER."""
    chosen = [switch for switch in table if switch.name in widths]
    values = ngspice.run(deck(chosen, widths, corner), folder, name="switches")
    return read_resistances(values, chosen)


def bisect(limits, reading, steps=STEPS, narrowest=NARROWEST_UM, widest=WIDEST_UM):
    """Smallest width of each switch whose resistance meets its limit.

    reading(widths, label) returns (ohms, level) of each named switch from one run. The widest and the
    narrowest widths take a run each, then every switch still open halves its range on a log scale
    in each of STEPS runs.
    """
    names = list(limits)
    at_widest = reading({name: widest for name in names}, "widest")
    missing = [name for name in names if at_widest[name][0] > limits[name]]
    if missing:
        raise SizingError("; ".join(f"{name} reaches {at_widest[name][0]:.4g} ohm at {widest:g} um, above "
                                    f"its limit of {limits[name]:.4g} ohm" for name in missing))
    at_narrowest = reading({name: narrowest for name in names}, "narrowest")
    chosen = {name: narrowest for name in names if at_narrowest[name][0] <= limits[name]}
    ranges = {name: (narrowest, widest) for name in names if name not in chosen}
    for step in range(steps):
        if not ranges:
            break
        middles = {name: math.sqrt(low * high) for name, (low, high) in ranges.items()}
        found = reading(middles, f"step_{step:02d}")
        for name, middle in middles.items():
            low, high = ranges[name]
            ranges[name] = (low, middle) if found[name][0] <= limits[name] else (middle, high)
    chosen.update({name: high for name, (_, high) in ranges.items()})
    return chosen


def size(design, capacitors, corners, folder, steps=STEPS, cell=FIRST):
    """Size every switch of CELL at ss_hot for its budget, then read the chosen switches at ss_cold.

    A switch that misses its limit at ss_cold keeps its size and is flagged.
    """
    table = switches(design, cell)
    route_table = routes(cell)
    charged = capacitances(capacitors, cell)
    limits = switch_limits(route_table, charged)
    folder = Path(folder)
    for name in (SIZING_CORNER, READING_CORNER):
        if name not in corners:
            raise SizingError(f"the switches need corner {name}, which the limits and the design lack")
    hot, cold = corners[SIZING_CORNER], corners[READING_CORNER]

    widths = bisect(limits, lambda chosen, label: measure(table, chosen, hot, folder / label), steps)
    readings = {name: measure(table, widths, corner, folder / name) for name, corner in
                (("ss_hot", hot), ("ss_cold", cold))}

    devices, switch_figures = {}, {}
    for switch in table:
        devices.update(switch.devices(widths[switch.name]))
        route = next(route for route in route_table
                     if any(switch.name in position for position in route.positions))
        figures = {"route": route.name, "limit_ohm": limits[switch.name]}
        for name in ("ss_hot", "ss_cold"):
            ohms, level = readings[name][switch.name]
            figures[f"ron_{name}_ohm"] = ohms
            figures[f"level_{name}_v"] = level
            if route.capacitor:
                figures[f"rc_{name}_ns"] = ohms * charged[route.capacitor] * 1e9
        figures["misses_ss_cold"] = readings["ss_cold"][switch.name][0] > limits[switch.name]
        switch_figures[switch.name] = figures

    route_figures = {}
    for route in route_table:
        figures = {"capacitor": route.capacitor or "none"}
        for name in ("ss_hot", "ss_cold"):
            ohms = route.resistance({key: value[0] for key, value in readings[name].items()})
            figures[f"r_{name}_ohm"] = ohms
            if route.capacitor:
                figures[f"rc_{name}_ns"] = ohms * charged[route.capacitor] * 1e9
        if route.capacitor:
            figures["limit_ns"] = route.limit * 1e9
        else:
            figures["limit_ohm"] = route.limit
        figures["misses_ss_cold"] = figures["r_ss_cold_ohm"] > route.resistance_limit(charged)
        route_figures[route.name] = figures
    return Sizes(devices, switch_figures, route_figures)


def device_lines(sizes, cell=FIRST):
    """The [CELL.devices] table."""
    return device_table(cell, sizes.devices)


def budget_lines(sizes):
    """The switch and route figures of an integrator's budget table, one inline table each."""
    lines = []
    for name, figures in (*sizes.routes.items(), *sizes.switches.items()):
        pairs = ", ".join(f"{key} = {toml_value(value)}" for key, value in figures.items())
        lines.append(f"{name} = {{ {pairs} }}")
    return lines


def summary(sizes):
    """Lines that hone size prints for the switches, with each miss at ss_cold."""
    lines = []
    for name, figures in sizes.switches.items():
        lines.append(f"  {name:<7} Ron ss_hot {figures['ron_ss_hot_ohm']:9.1f} ohm, ss_cold "
                     f"{figures['ron_ss_cold_ohm']:10.1f} ohm at {figures['level_ss_cold_v']:.3f} V, "
                     f"limit {figures['limit_ohm']:8.1f} ohm ({figures['route']})")
    for name, figures in sizes.switches.items():
        if figures["misses_ss_cold"]:
            rc = f", R*C {figures['rc_ss_cold_ns']:.3g} ns" if "rc_ss_cold_ns" in figures else ""
            lines.append(f"hone size: {name} misses its limit at ss_cold: "
                         f"{figures['ron_ss_cold_ohm']:.4g} ohm at {figures['level_ss_cold_v']:.3f} V "
                         f"against {figures['limit_ohm']:.4g} ohm{rc}")
    for name, figures in sizes.routes.items():
        if figures["misses_ss_cold"]:
            limit = (f"R*C {figures['rc_ss_cold_ns']:.3g} ns against {figures['limit_ns']:g} ns"
                     if "limit_ns" in figures else
                     f"{figures['r_ss_cold_ohm']:.4g} ohm against {figures['limit_ohm']:g} ohm")
            lines.append(f"hone size: route {name} misses at ss_cold: {limit}")
    return lines
