# ======================================================================
# models.py   measured Verilog and Liberty models of rc_dff_1
# ======================================================================

import argparse
import json
import pathlib
import sys
import tomllib

from librampcell.characterise.measure import MeasureError, integral, read_wrdata
from studies.flop.flop import models
from studies.gates.gates import StudyError, simulate

ROOT      = pathlib.Path(__file__).resolve().parents[2]
CONFIG    = ROOT / "studies" / "flop" / "models.toml"
SCHEMATIC = ROOT / "studies" / "flop" / "cells" / "rc_dff_1.spice"
OUT       = ROOT / "build" / "studies" / "flop" / "models"
MEASURED  = OUT / "measured.json"
CELL      = "rc_dff_1"

INPUTS  = ("D", "D_N", "PC", "PC90", "PCB", "PC270")
OUTPUTS = ("Q", "Q_N")
PORTS   = ("D", "D_N", "PC", "PC90", "PCB", "PC270", "Q", "Q_N", "VDD", "VSS")
FORMS   = ("pipelined", "sampled")

# The slews reach 11.2 ns because a power clock ramps for a fifth of its
# period, and PC's edge sets every delay of the cell. Slews step by the
# root of 2 and loads by at most 5 fF, because the fall delay turns from
# rising to falling with the slew (PCB's clamp takes over from PC's pMOS)
# and crosses zero, where the arcs check allows 2 ps between points.
SLEWS_NS = (0.1, 0.2, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.2)
LOADS_PF = (0.001, 0.002, 0.0035, 0.005, 0.0075, 0.01, 0.015, 0.02)

# Verilog delays are the typical corner's entries at 0.5 ns and 5 fF
SLEW_INDEX = SLEWS_NS.index(0.5)
LOAD_INDEX = LOADS_PF.index(0.005)

# The cell has no layout yet, so it takes this area
AREA_UM2 = 1.0


# ----------------------------------------------------------------------
# Trial conventions
# ----------------------------------------------------------------------
# These follow the trials of signoff's arcs check, so that each entry is
# measured as it will be compared. Every edge is a straight ramp of which
# 20% to 80% is the slew, centred on its 50% point. The cell walks the
# configured vectors one step apart with quick edges, and the last
# vector's pins then move together at the table's slew.

SLEW_SHARE = 0.6
QUICK_NS   = 0.05
PROBE_PF   = 0.002      # signoff's standing load, which sets its abstol
WINDOW     = 20         # the maximum step is the kept window over this
OPTIONS    = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# Bounds of the arcs check
ERROR_SHARE = 0.05
ERROR_NS    = 0.002
CAP_FACTOR  = 1.35


def ramp_ns(slew_ns):
    return slew_ns / SLEW_SHARE


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

def configuration():
    data = tomllib.loads(CONFIG.read_text())
    cell = next((entry for entry in data.get("cell", []) if entry.get("name") == CELL), None)
    if cell is None or not cell.get("vectors") or not cell.get("step_ns"):
        raise StudyError(f"{CONFIG}: no [[cell]] {CELL} with vectors and step_ns")
    corners = {entry["name"]: entry for entry in data.get("corner", [])}
    if set(corners) != {"tt", "ss"}:
        raise StudyError(f"{CONFIG}: corners {sorted(corners)}, where tt and ss are wanted")
    return vectors(cell["vectors"]), float(cell["step_ns"]), corners


def vectors(rows):
    """Every pin's level after each row, and whether the row is judged; pins start at 0 and keep their
    level until a row names them."""
    levels, found = dict.fromkeys(INPUTS, 0), []
    for row in rows:
        for word in row.lstrip("?").replace(",", " ").split():
            pin, _, level = word.partition("=")
            if pin not in levels or level not in ("0", "1"):
                raise StudyError(f"{CONFIG}: vector word {word!r} is not PIN=0 or PIN=1")
            levels[pin] = int(level)
        found.append((dict(levels), not row.startswith("?")))
    return found


def library_name(corner):
    return f"rampcell_flop_{corner['name']}_{corner['vdd']:.2f}V_{corner['temp']:g}C".replace(".", "p")


# ----------------------------------------------------------------------
# Expected outputs
# ----------------------------------------------------------------------

def expected(path):
    """Q and Q_N after each vector by the pipelined form; None while the state is unknown."""
    taken = held = None
    before, found = path[0], []
    for levels in path:
        rises = {pin for pin in INPUTS if levels[pin] and not before[pin]}
        if "PC" in rises:
            held = taken
        if "PC90" in rises:
            taken = before["D"]
        if not levels["PC"]:
            found.append((0, 0))
        elif held is None:
            found.append((None, None))
        else:
            found.append((held, 1 - held))
        before = levels
    return found


def changes(path, judged, switching=True):
    """(index, moved pins, outputs before, outputs after) from a judged step with known outputs, each pair
    of vectors and levels taken where it first occurs."""
    shown = expected(path)
    found, seen = [], set()
    for at in range(1, len(path)):
        if not judged[at - 1] or None in shown[at - 1] + shown[at] or switching and shown[at - 1] == shown[at]:
            continue
        key = (tuple(path[at - 1].values()), tuple(path[at].values()), shown[at - 1], shown[at])
        if key in seen:
            continue
        seen.add(key)
        moved = tuple(pin for pin in INPUTS if path[at - 1][pin] != path[at][pin])
        found.append((at, moved, shown[at - 1], shown[at]))
    return found


# ----------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------

def source(pin, path, at, step_ns, slew_ns, vdd):
    """PWL points of one input: the walk to vector at, then its last move at the slew."""
    level, points = path[0][pin], [(0.0, path[0][pin] * vdd)]
    edges = [(index * step_ns, QUICK_NS) for index in range(1, at) if path[index][pin] != path[index - 1][pin]]
    if path[at][pin] != path[at - 1][pin]:
        edges.append((at * step_ns + ramp_ns(slew_ns), slew_ns))
    for middle, slew in edges:
        half = ramp_ns(slew) / 2
        points += [(middle - half, level * vdd), (middle + half, (1 - level) * vdd)]
        level = 1 - level
    return points


def trial_deck(corner, path, at, step_ns, slew_ns, load_pf):
    vdd = corner["vdd"]
    event = at * step_ns + ramp_ns(slew_ns)
    watch = at * step_ns
    end = event + ramp_ns(slew_ns) + step_ns
    longest = (end - watch) / WINDOW
    abstol = PROBE_PF * 1e-12 * vdd / (step_ns * 1e-9) / 1000
    lines = [f"{CELL} trial, {corner['name']}, vector {at}, slew {slew_ns:g} ns, load {load_pf * 1e3:g} fF",
             f".lib {models()} mos_{corner['process']}", f".temp {corner['temp']:g}",
             f".option noinit {OPTIONS} abstol={abstol:.3g}", f'.include "{SCHEMATIC}"', "",
             f"xdut {' '.join(port.lower() for port in PORTS)} {CELL}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for pin in INPUTS:
        values = " ".join(f"{time:.9g}n {volts:.6g}" for time, volts in source(pin, path, at, step_ns, slew_ns, vdd))
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({values})")
    lines += [f"c{pin.lower()} {pin.lower()} 0 {load_pf:g}p" for pin in OUTPUTS]
    probes = [f"v({pin.lower()})" for pin in OUTPUTS] + [f"i(v{pin.lower()})" for pin in INPUTS]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"tran {longest / 10:.6g}n {end:.9g}n {max(0.0, watch - longest):.9g}n {longest:.6g}n",
              f"wrdata run.data {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", event


def crossings(times, values, level, rising):
    sign = 1 if rising else -1
    found = []
    for index in range(1, len(times)):
        before, now = sign * (values[index - 1] - level), sign * (values[index] - level)
        if before < 0 <= now:
            found.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - now))
    return found


def charge(times, amperes):
    """What a source delivered, less its standing current."""
    return integral(times, amperes, times[0], times[-1]) - amperes[-1] * (times[-1] - times[0])


def run_trial(folder, corner, path, at, step_ns, slew_ns, load_pf):
    """Delays and slews (ns) of each output that switches, first and last crossing, and each input's charge
    over the swing (pF)."""
    text, event = trial_deck(corner, path, at, step_ns, slew_ns, load_pf)
    data = simulate(folder, text, timeout=600)
    probes = [f"v({pin.lower()})" for pin in OUTPUTS] + [f"i(v{pin.lower()})" for pin in INPUTS]
    try:
        columns = read_wrdata(data, probes)
    except MeasureError as error:
        raise StudyError(str(error)) from None
    data.unlink()
    vdd, times = corner["vdd"], [moment * 1e9 for moment in columns["time"]]
    found = {"delay": {}, "slew": {}, "capacitance": {}}
    for pin in OUTPUTS:
        volts = columns[f"v({pin.lower()})"]
        rising = volts[-1] > volts[0]
        if abs(volts[-1] - volts[0]) < vdd / 2:
            continue
        middle = crossings(times, volts, 0.5 * vdd, rising)
        lower, upper = (crossings(times, volts, share * vdd, rising) for share in (0.2, 0.8))
        if not middle or not lower or not upper:
            raise StudyError(f"{folder}: {pin} does not cross its thresholds")
        found["delay"][pin] = [middle[0] - event, middle[-1] - event]
        found["slew"][pin] = [abs(upper[0] - lower[0]), abs(upper[-1] - lower[-1])]
    for pin in INPUTS:
        if path[at][pin] != path[at - 1][pin]:
            amperes = columns[f"i(v{pin.lower()})"]
            found["capacitance"][pin] = abs(charge(times, amperes)) * 1e-9 / vdd * 1e12
    return found


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def between(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def measure(corner, path, judged, step_ns, folder):
    """Every change at every grid point and halfway between, and each input's charge at quick edges."""
    points = [(slew, load) for slew in SLEWS_NS for load in LOADS_PF]
    points += [(slew, load) for slew in between(SLEWS_NS) for load in between(LOADS_PF)]
    found = []
    for at, moved, before, after in changes(path, judged):
        for slew, load in points:
            name = folder / f"v{at}_s{slew:g}_l{load * 1e3:g}"
            result = run_trial(name, corner, path, at, step_ns, slew, load)
            found.append({"at": at, "moved": moved, "before": before, "after": after, "input_slew": slew,
                          "load": load, **result})
            print(f"{corner['name']} vector {at:>2} slew {slew:>7.4g} ns load {load * 1e3:>5.3g} fF  "
                  + "  ".join(f"{pin} {values[0] * 1e3:.1f} ps" for pin, values in result["delay"].items()), flush=True)
    # Capacitance, at quick edges and the lightest load
    quick = []
    for at, moved, _, _ in changes(path, judged, switching=False):
        name = folder / f"v{at}_quick"
        result = run_trial(name, corner, path, at, step_ns, QUICK_NS, LOADS_PF[0])
        quick.append({"at": at, "moved": moved, "capacitance": result["capacitance"]})
    return {"trials": found, "quick": quick}


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

ARCS = (("Q", 1), ("Q", 0), ("Q_N", 1), ("Q_N", 0))


def arc_trials(trials, pin, rising, slew, load):
    return [trial for trial in trials if trial["input_slew"] == slew and trial["load"] == load and pin in trial["delay"]
            and trial["after"][OUTPUTS.index(pin)] == rising]


def entry(trials, pin, rising, slew, load, kind):
    """The middle of what the arcs check accepts: a delay from the slowest side state up, a slew over all."""
    found = arc_trials(trials, pin, rising, slew, load)
    if not found:
        raise StudyError(f"no trial switches {pin} {'up' if rising else 'down'} at slew {slew} ns, load {load} pF")
    values = [trial[kind][pin] for trial in found]
    low = max(min(pair) for pair in values) if kind == "delay" else min(min(pair) for pair in values)
    high = max(max(pair) for pair in values)
    return (low + high) / 2


def tables(measured):
    """{(pin, rising): {"delay": rows, "slew": rows}} over the grid."""
    trials = measured["trials"]
    return {(pin, rising): {kind: [[entry(trials, pin, rising, slew, load, kind) for load in LOADS_PF]
                                   for slew in SLEWS_NS] for kind in ("delay", "slew")}
            for pin, rising in ARCS}


def interpolate(rows, slew, load):
    def along(index, value):
        low = min(max(sum(1 for point in index if point < value) - 1, 0), len(index) - 2)
        return low, (value - index[low]) / (index[low + 1] - index[low])
    row, share = along(SLEWS_NS, slew)
    column, part = along(LOADS_PF, load)
    line = [rows[row][at] + (rows[row + 1][at] - rows[row][at]) * share for at in range(len(LOADS_PF))]
    return line[column] + (line[column + 1] - line[column]) * part


def capacitances(measured):
    """Each input's charge over swing at quick edges: (least, greatest, stated), the stated one their
    geometric mean."""
    found = {}
    for pin in INPUTS:
        values = [trial["capacitance"][pin] for trial in measured["quick"] if pin in trial["capacitance"]]
        if not values:
            raise StudyError(f"no trial moves {pin}")
        low, high = min(values), max(values)
        found[pin] = (low, high, (low * high) ** 0.5)
    return found


def self_check(measured, made):
    """Worst share of the arcs check's bound taken by the tables between points, and by the capacitances."""
    worst = (0.0, "")
    trials = measured["trials"]
    for (pin, rising), kinds in made.items():
        for slew in between(SLEWS_NS):
            for load in between(LOADS_PF):
                found = arc_trials(trials, pin, rising, slew, load)
                for kind, rows in kinds.items():
                    stated = interpolate(rows, slew, load)
                    values = [value for trial in found for value in trial[kind][pin]]
                    slowest = max(min(trial[kind][pin]) for trial in found) if kind == "delay" else min(values)
                    for value in (slowest, max(values)):
                        share = abs(stated - value) / max(ERROR_SHARE * abs(value), ERROR_NS)
                        if share > worst[0]:
                            worst = (share, f"{kind} {pin} {'rise' if rising else 'fall'} at slew {slew:g} ns, "
                                            f"load {load * 1e3:g} fF: table {stated * 1e3:.2f} ps, "
                                            f"ngspice {value * 1e3:.2f} ps")
    return worst


def capacitance_misses(measured):
    """Pins whose charge over swing differs between states by more than the arcs check's factor allows any
    one figure."""
    found = []
    for pin, (low, high, stated) in capacitances(measured).items():
        if not high / CAP_FACTOR <= stated <= low * CAP_FACTOR:
            found.append(f"capacitance of {pin}: {low:.4g} to {high:.4g} pF over the states, so {stated:.4g} pF "
                         f"is more than {CAP_FACTOR:g} times from one of them")
    return found


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def _index(values):
    return ", ".join(f"{value:g}" for value in values)


def _values(rows, indent):
    pad = " " * indent
    lines = ", \\\n".join(f'{pad}  "{", ".join(f"{value:.5g}" for value in row)}"' for row in rows)
    return f"{pad}values ( \\\n{lines} );"


STATES = {
    "pipelined": ['    ff (IQ, IQN) {', '      clocked_on : "PC90";', '      next_state : "D";', '    }',
                  '    ff (IQ_OUT, IQ_OUTN) {', '      clocked_on : "PC";', '      next_state : "IQ";', '    }'],
    "sampled":   ['    ff (IQ, IQN) {', '      clocked_on : "PC90";', '      next_state : "D";', '    }'],
}
FUNCTIONS = {"pipelined": {"Q": "PC & IQ_OUT", "Q_N": "PC & !IQ_OUT"},
             "sampled":   {"Q": "PC & IQ", "Q_N": "PC & !IQ"}}

COMMENT = """/* Generated by studies/flop/models.py from ngspice runs of
   studies/flop/cells/rc_dff_1.spice at this corner; do not edit.
   Form {form}. The area is a placeholder of {area:g} um2, since the cell has
   no layout. */
"""


def liberty(form, corner, made, caps):
    name = library_name(corner)
    conditions = name.removeprefix("rampcell_flop_")
    shape = f"delay_{len(SLEWS_NS)}x{len(LOADS_PF)}"
    lines = [COMMENT.format(form=form, area=AREA_UM2).rstrip("\n"), f"library ({name}) {{",
             "  delay_model : table_lookup;", '  time_unit : "1ns";', '  voltage_unit : "1V";',
             '  current_unit : "1uA";', '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1pW";',
             "  capacitive_load_unit (1, pf);", "  nom_process : 1;", f"  nom_voltage : {corner['vdd']:g};",
             f"  nom_temperature : {corner['temp']:g};"]
    for kind in ("input", "output"):
        lines += [f"  {kind}_threshold_pct_{edge} : 50;" for edge in ("rise", "fall")]
    for side, share in (("lower", 20), ("upper", 80)):
        lines += [f"  slew_{side}_threshold_pct_{edge} : {share};" for edge in ("rise", "fall")]
    lines += ["  slew_derate_from_library : 1;", f"  operating_conditions ({conditions}) {{", "    process : 1;",
              f"    voltage : {corner['vdd']:g};", f"    temperature : {corner['temp']:g};", "  }",
              f"  default_operating_conditions : {conditions};", f"  voltage_map (VDD, {corner['vdd']:g});",
              "  voltage_map (VSS, 0);", f"  lu_table_template ({shape}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{_index(SLEWS_NS)}");',
              f'    index_2 ("{_index(LOADS_PF)}");', "  }"]

    # Cell
    lines += [f"  cell ({CELL}) {{", f"    area : {AREA_UM2:.4f};"]
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind};", f"      voltage_name : {pin};", "    }"]
    lines += STATES[form]
    for pin in INPUTS:
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;"]
        if pin.startswith("PC"):
            lines.append("      clock : true;")
        lines += [f"      capacitance : {caps[pin][2]:.5g};", "    }"]
    for pin in OUTPUTS:
        lines += [f"    pin ({pin}) {{", "      direction : output;", "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;", f'      function : "{FUNCTIONS[form][pin]}";', "      timing () {",
                  '        related_pin : "PC";', "        timing_sense : positive_unate;",
                  "        timing_type : combinational;"]
        for table, kind, rising in (("cell_rise", "delay", 1), ("rise_transition", "slew", 1),
                                    ("cell_fall", "delay", 0), ("fall_transition", "slew", 0)):
            lines += [f"        {table} ({shape}) {{", _values(made[pin, rising][kind], 10), "        }"]
        lines += ["      }", "    }"]
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------

BEHAVIOUR = {
    "pipelined": ["  reg IQ, IQ_OUT;", "", "  always @(posedge PC90) IQ <= D;", "  always @(posedge PC) IQ_OUT <= IQ;", "",
                  "  assign Q   = PC & IQ_OUT;", "  assign Q_N = PC & ~IQ_OUT;"],
    "sampled":   ["  reg IQ;", "", "  always @(posedge PC90) IQ <= D;", "",
                  "  assign Q   = PC & IQ;", "  assign Q_N = PC & ~IQ;"],
}


def verilog(form, made):
    delays = {pin: [made[pin, rising]["delay"][SLEW_INDEX][LOAD_INDEX] for rising in (1, 0)] for pin in OUTPUTS}
    ports = INPUTS + OUTPUTS
    lines = ["// Generated by studies/flop/models.py from the tt Liberty tables; do not edit.", "",
             "`timescale 1ns/1ps", "`celldefine", f"module {CELL} ({', '.join(ports)});"]
    lines += [f"  input  {pin};" for pin in INPUTS] + [f"  output {pin};" for pin in OUTPUTS] + [""]
    lines += BEHAVIOUR[form] + ["", "  specify"]
    lines += [f"    (PC => {pin:<3}) = ({rise:.3f}, {fall:.3f});" for pin, (rise, fall) in delays.items()]
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies.flop.models")
    parser.add_argument("--measure", action="store_true", help="run ngspice again, even where measured.json exists")
    arguments = parser.parse_args(argv)
    rows, step_ns, corners = configuration()
    path, judged = [levels for levels, _ in rows], [wanted for _, wanted in rows]
    OUT.mkdir(parents=True, exist_ok=True)

    # Measurements
    key = {"vectors": [list(levels.values()) for levels in path], "judged": judged, "step_ns": step_ns, "slews_ns": SLEWS_NS,
           "loads_pf": LOADS_PF, "schematic": SCHEMATIC.read_text(),
           "corners": {name: [corner["process"], corner["vdd"], corner["temp"]] for name, corner in corners.items()}}
    stored = json.loads(MEASURED.read_text()) if MEASURED.exists() and not arguments.measure else {}
    if stored.get("key") != json.loads(json.dumps(key)):
        stored = {"key": key, "corners": {name: measure(corner, path, judged, step_ns, OUT / "runs" / name)
                                          for name, corner in corners.items()}}
        MEASURED.write_text(json.dumps(stored, indent=1) + "\n")
    print(f"{MEASURED.relative_to(ROOT)}: {sum(len(data['trials']) for data in stored['corners'].values())} trials")

    # Tables and checks
    made, caps = {}, {}
    for name in corners:
        made[name] = tables(stored["corners"][name])
        caps[name] = capacitances(stored["corners"][name])
        share, where = self_check(stored["corners"][name], made[name])
        print(f"{name}: halfway between points the tables take {share * 100:.0f}% of the bound at worst ({where})")
        for miss in capacitance_misses(stored["corners"][name]):
            print(f"{name}: {miss}")
        slowest = max(4 * interpolate(made[name][pin, rising]["delay"], SLEWS_NS[0], PROBE_PF)
                      + 5 * interpolate(made[name][pin, rising]["slew"], SLEWS_NS[0], PROBE_PF) for pin, rising in ARCS)
        if slowest > step_ns:
            raise StudyError(f"{name}: the tables set a step of {slowest:.3g} ns, longer than step_ns = {step_ns:g}")

    # Views
    for form in FORMS:
        (OUT / form / "lib").mkdir(parents=True, exist_ok=True)
        (OUT / form / "verilog").mkdir(parents=True, exist_ok=True)
        for name, corner in corners.items():
            target = OUT / form / "lib" / f"{library_name(corner)}.lib"
            target.write_text(liberty(form, corner, made[name], caps[name]))
            print(target.relative_to(ROOT))
        target = OUT / form / "verilog" / f"{CELL}.v"
        target.write_text(verilog(form, made["tt"]))
        print(target.relative_to(ROOT))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        sys.exit(f"models: {error}")
