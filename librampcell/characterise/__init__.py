# ======================================================================
# characterise   tables of a cell from ngspice on its extracted netlist
# ======================================================================

import pathlib
import time

from . import decks, events, measure, run
from .run import CharacteriseError

VERSION = 1


def result_path(out, name, corner):
    return pathlib.Path(out) / "characterise" / f"{name}.{corner.name}.json"


def setup(root, out, cell, corner, kit):
    netlist = (pathlib.Path(root) / out / "extracted" / f"{cell.name}.spice").resolve()
    return decks.Setup(cell.name, run.ports(netlist, cell.name), netlist,
                       kit.root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib", corner.section,
                       corner.voltage, corner.temperature)


# ----------------------------------------------------------------------
# Jobs of one cell
# ----------------------------------------------------------------------

def jobs(cell, where):
    found = []
    for event in events.events(cell):
        for index in range(len(decks.SLEWS_NS)):
            if event.kind == "three_state_disable":
                found.append((("disable", event, index), run.disable_job(where, cell, event, index)))
            else:
                found.append((("arc", event, index), run.arc_job(where, cell, event, index)))

    # A switch that moves an output gives only its pin capacitance, at one slew
    quiet = set(events.quiet(cell))
    for state, group, edge, _, side in events.switches(cell):
        calm = (group, edge, side) in quiet
        for index in range(len(decks.SLEWS_NS)):
            if calm or decks.SLEWS_NS[index] == decks.PIN_SLEW:
                key = ("pin", group, edge, side, index, calm)
                found.append((key, run.pin_job(where, cell, group, state, edge, index)))

    for pin in cell.outputs():
        if not pin.three_state:
            continue
        for state in events.states(cell):
            if events.output_value(pin, state) == events.Z:
                for edge in measure.EDGES:
                    found.append((("off", pin.name, edge), run.output_job(where, cell, pin, state, edge)))

    for state in events.states(cell):
        found.append((("leakage", tuple(sorted(state.items()))), run.leakage_job(where, cell, state)))
    return found


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def _worst(candidates, what):
    """Greatest figure over side states, by name so that a failure says which."""
    return measure.greatest({f"{what} {index}": value for index, value in enumerate(candidates)})[1]


def _split(events_found):
    """Event lists of an arc, one for each side state where an edge has several.

    Such an arc is written as one timing group for each side state, with
    its state as the condition, because the slowest of them can be far
    slower than the others.
    """
    sides = {}
    for event, _, _ in events_found:
        sides.setdefault(event.output_edge, set()).add(event.side)
    if all(len(found) == 1 for found in sides.values()):
        return [(None, events_found)]
    every = sorted({event.side for event, _, _ in events_found})
    return [(side, [item for item in events_found if item[0].side == side]) for side in every]


DRIVEN   = (("delay", "cell_{}"), ("slew", "{}_transition"))
SWITCHED = (("energy", "{}_power"),)


def _edge_tables(kind, chosen, named):
    """Tables of one output edge, each entry the worst over the side states in chosen."""
    edge = chosen[0][0].output_edge
    slews, loads = range(len(decks.SLEWS_NS)), range(len(decks.LOADS_PF))
    if kind == "three_state_disable":
        return {name.format(edge): [_worst([figures[0][figure] for _, index, figures in chosen if index == slew],
                                           figure) for slew in slews]
                for figure, name in named}
    return {name.format(edge): [[_worst([figures[load][figure] for _, index, figures in chosen if index == slew],
                                        figure) for load in loads] for slew in slews]
            for figure, name in named}


def tables(cell, found):
    timing, power = {}, {}
    for (kind, *key), figures in found:
        if kind in ("arc", "disable"):
            event, index = key
            timing.setdefault((event.output, event.group.primary, event.kind), []).append((event, index, figures))

    arcs = []
    for (output, related, kind), every in sorted(timing.items()):
        for side, group in _split(every):
            entry = {"output": output, "related": related, "type": kind,
                     "sense": events.sense(kind, {(event.edge, event.output_edge) for event, _, _ in group}),
                     "partner": cell_partner(cell, related), "tables": {}}
            energy = power.setdefault((output, related, side or ()), {})
            if side is not None:
                entry["when"] = energy["when"] = events.when(side)
            for edge in measure.EDGES:
                if chosen := [item for item in group if item[0].output_edge == edge]:
                    entry["tables"].update(_edge_tables(kind, chosen, DRIVEN))
                    if kind != "three_state_disable":
                        energy.update(_edge_tables(kind, chosen, SWITCHED))
            arcs.append(entry)

    # A pin's capacitance comes from the switches that move no output where
    # it has any, because an output that moves adds its Miller charge.
    pins, calm_pins, pin_power = {}, {}, {}
    for (kind, *key), figures in found:
        if kind == "pin":
            group, edge, side, index, quiet = key
            if index == decks.SLEWS_NS.index(decks.PIN_SLEW):
                for name, value in figures[0]["capacitance"].items():
                    pins[name] = max(pins.get(name, 0.0), value)
                    if quiet:
                        calm_pins[name] = max(calm_pins.get(name, 0.0), value)
            if quiet:
                pin_power.setdefault(group.primary, {}).setdefault(f"{edge}_power", {}).setdefault(index, []).append(
                    figures[0]["energy"])
        elif kind == "off":
            name, _ = key
            pins[name] = max(pins.get(name, 0.0), figures[0]["capacitance"])
    pins.update(calm_pins)

    slews = range(len(decks.SLEWS_NS))
    input_power = {name: {table: [_worst(by_slew[slew], "energy") for slew in slews] for table, by_slew in edges.items()}
                   for name, edges in pin_power.items()}
    leakage = [{"when": events.when(state), "value": figures[0]["leakage"]}
               for (kind, *key), figures in found if kind == "leakage" for state in key]
    return {"arcs": arcs,
            "power": [{"output": output, "related": related, **entry}
                      for (output, related, _), entry in sorted(power.items()) if set(entry) - {"when"}],
            "capacitance": dict(sorted(pins.items())), "input_power": input_power, "leakage": leakage}


def cell_partner(cell, name):
    for group in events.groups(cell):
        if group.primary == name:
            return group.partner
    return None


# ----------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------

def characterise(root, out, cell, corner, kit, workers=1):
    start = time.monotonic()
    where = setup(root, out, cell, corner, kit)
    listed = jobs(cell, where)
    folder = pathlib.Path(root) / out / "characterise" / cell.name / corner.name
    results = run.run_jobs([job for _, job in listed], folder, kit.root, workers)
    found = [(key, results[job.name]) for key, job in listed]
    data = {"generator": "librampcell characterise", "version": VERSION, "cell": cell.name, "corner": corner.name,
            "netlist": f"{out}/extracted/{cell.name}.spice", "slews": list(decks.SLEWS_NS),
            "loads": list(decks.LOADS_PF), "runs": len(listed), **tables(cell, found), "seconds": run.elapsed(start)}
    run.write_json(result_path(pathlib.Path(root) / out, cell.name, corner), data)
    return data
