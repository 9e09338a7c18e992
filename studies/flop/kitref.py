# ======================================================================
# kitref.py   parked leakage of the kit flip-flop
# ======================================================================

import dataclasses
import math
import os
import pathlib
import re
import sys

from librampcell.characterise.measure import MeasureError, integral, read_wrdata
from studies.gates.gates import StudyError, simulate
from studies.gates.run import rst

ROOT = pathlib.Path(__file__).resolve().parents[2]
RESULTS = pathlib.Path(__file__).resolve().parent / "results"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIBERTY = KIT / "libs.ref" / "sg13g2_stdcell" / "lib"

CELL = "sg13g2_dfrbp_1"
NETLIST = ROOT / "build" / "kitref" / f"{CELL}.spice"
RUNS = ROOT / "build" / "kitref" / "runs"


# ----------------------------------------------------------------------
# Corners and solver
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    section: str
    vdd: float
    temp: float
    liberty: str


CORNERS = {"tt": Corner("mos_tt", 1.20,  25, "sg13g2_stdcell_typ_1p20V_25C.lib"),
           "ss": Corner("mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C.lib"),
           "ff": Corner("mos_ff", 1.32, -40, "sg13g2_stdcell_fast_1p32V_m40C.lib")}

# Solver options of every deck, written into it.  Tolerances and gmin
# are far below ngspice's defaults, because the cell draws only a few
# hundred pA in all.
METHOD  = "gear"
TRTOL   = 1
RELTOL  = 1e-4
ABSTOL  = 1e-15
VNTOL   = 1e-7
GMIN    = 1e-15
STEP    = 1e-6        # maximum step of the park

# Reset, clock and data edges, then the park
EDGE    = 50e-12
RELEASE = 2e-9
RISE    = 4e-9
FALL    = 6e-9
DATA    = 8e-9
PARK    = 10e-9
LENGTH  = 1e-3

# The two halves of the measured window must agree this closely
SETTLED = 0.01
FLOOR   = 0.05e-12

HIGH    = 0.9
LOW     = 0.1


# ----------------------------------------------------------------------
# States
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class State:
    clk: int
    d: int
    q: int

    @property
    def label(self):
        return f"CLK={self.clk} D={self.d} Q={self.q}"

    @property
    def pins(self):
        """Pin values of the state as a Liberty `when` names them."""
        return {"CLK": self.clk, "D": self.d, "RESET_B": 1, "Q": self.q, "Q_N": 1 - self.q}


STATES = tuple(State(clk, d, q) for clk in (0, 1) for q in (0, 1) for d in (q, 1 - q))


@dataclasses.dataclass(frozen=True)
class Leakage:
    vdd_amps: float
    vss_amps: float
    vdd: float

    @property
    def watts(self):
        return self.vdd * self.vdd_amps


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def netlist(path=NETLIST):
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no extracted netlist; run signoff extract signoff/kitref.toml {CELL} "
                         "--to build/kitref")
    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{CELL}\s+Q\s+Q_N\s+CLK\s+D\s+RESET_B\s+VDD\s+VSS\s*$", text, re.M | re.I):
        raise StudyError(f"{path}: no subcircuit {CELL} with ports Q Q_N CLK D RESET_B VDD VSS")
    return text


def pwl(name, node, points):
    return f"{name:<10} {node:<10} 0 PWL({' '.join(f'{moment:.9g} {volts:g}' for moment, volts in points)})"


def deck(corner, state, text, models=None):
    if corner not in CORNERS:
        raise StudyError(f"no corner {corner}")
    settings = CORNERS[corner]
    vdd = settings.vdd
    models = models or KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"

    # Q is set by the reset, then by a clocked D, before the park
    reset = [(0, 0), (RELEASE, 0), (RELEASE + EDGE, vdd)]
    clock = [(0, 0), (RISE, 0), (RISE + EDGE, vdd), (FALL, vdd), (FALL + EDGE, state.clk * vdd)]
    data = [(0, state.q * vdd), (DATA, state.q * vdd), (DATA + EDGE, state.d * vdd)]
    stop = PARK + LENGTH

    lines = [f"{CELL} parked, {corner}, {state.label}",
             "* " + "=" * 70, f"* {CELL}   parked leakage run", "* " + "=" * 70, "",
             f".lib {models} {settings.section}", f".temp {settings.temp:g}",
             f".options method={METHOD} trtol={TRTOL} reltol={RELTOL:g} abstol={ABSTOL:g} vntol={VNTOL:g} "
             f"gmin={GMIN:g}", "", text.strip(), "",
             "* supply and ammeters",
             f"VDD        vdd        0 {vdd:g}",
             "Vvdd_dut   vdd        vdd_dut 0",
             "Vvss_dut   vss_dut    0 0", "",
             "* inputs",
             pwl("VRESET_B", "reset_b", reset), pwl("VCLK", "clk", clock), pwl("VD", "d", data), "",
             f"XDUT       q q_n clk d reset_b vdd_dut vss_dut {CELL}", "",
             f".tran {STEP:.9g} {stop:.9g} 0 {STEP:.9g}", "", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run",
             "wrdata run.data v(q) v(q_n) i(vvdd_dut) i(vvss_dut)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def mean(times, values, start, stop):
    return integral(times, values, start, stop) / (stop - start)


def settled_mean(times, values, start, stop, name):
    """Mean over a window whose two halves must agree."""
    middle = (start + stop) / 2
    first, second = mean(times, values, start, middle), mean(times, values, middle, stop)
    if abs(second - first) > max(SETTLED * abs(second), FLOOR):
        raise StudyError(f"{name} is not settled: {first * 1e12:.3f} pA, then {second * 1e12:.3f} pA")
    return mean(times, values, start, stop)


def measure(path, corner, state):
    """Mean VDD and VSS currents over the second half of the park."""
    vdd = CORNERS[corner].vdd
    stop = PARK + LENGTH
    start = PARK + LENGTH / 2
    try:
        columns = read_wrdata(path, ["v(q)", "v(q_n)", "i(vvdd_dut)", "i(vvss_dut)"])
        times = columns["time"]
        if times[-1] < stop * (1 - 1e-9):
            raise StudyError(f"{path}: the run stops at {times[-1]:.4g} s, before {stop:.4g} s")
        stop = min(stop, times[-1])
        for node, level in (("q", state.q), ("q_n", 1 - state.q)):
            held = [value / vdd for moment, value in zip(times, columns[f"v({node})"]) if moment >= start]
            share = min(held) if level else max(held)
            if (level and share < HIGH) or (not level and share > LOW):
                raise StudyError(f"{path}: {node.upper()} reaches {share:.3f} VDD in the park, not logic {level}")
        vdd_amps = settled_mean(times, columns["i(vvdd_dut)"], start, stop, f"{path}: the VDD current")
        vss_amps = settled_mean(times, columns["i(vvss_dut)"], start, stop, f"{path}: the VSS current")
    except MeasureError as error:
        raise StudyError(str(error)) from None
    return Leakage(vdd_amps, vss_amps, vdd)


def extremes(figures):
    """Key and value of the least and of the greatest figure of a dict."""
    if not figures:
        raise StudyError("no figure to take the least and greatest of")
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{key}: {value!r} is no finite figure")
    least = min(figures, key=lambda key: figures[key])
    greatest = max(figures, key=lambda key: figures[key])
    return (least, figures[least]), (greatest, figures[greatest])


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def number(text, where):
    if not NUMBER.match(text):
        raise StudyError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise StudyError(f"{where}: {text!r} is not finite")
    return value


def leakage_unit(text, path):
    """Watts of one Liberty leakage unit."""
    found = re.search(r'^\s*leakage_power_unit\s*:\s*"?\s*([^";\s]+)\s*"?\s*;', text, re.M)
    if not found:
        raise StudyError(f"{path}: no leakage_power_unit")
    unit = re.fullmatch(r"(\d+(?:\.\d*)?)([munpf]?)W", found.group(1))
    if not unit:
        raise StudyError(f"{path}: leakage_power_unit {found.group(1)!r} is no power")
    return float(unit.group(1)) * UNITS[unit.group(2)]


def cell_text(text, cell, path):
    """The body of one cell group, up to its closing brace."""
    found = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not found:
        raise StudyError(f"{path}: no cell {cell}")
    depth = 1
    for index in range(found.end(), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[found.end():index]
    raise StudyError(f"{path}: cell {cell} is not closed")


def condition(when, where):
    """Pin values of a `when` that is a conjunction of pins and negated pins."""
    pins = {}
    for term in re.split(r"[&*]", when.replace(" ", "")):
        found = re.fullmatch(r"(!?)([A-Za-z_]\w*)", term)
        if not found:
            raise StudyError(f"{where}: {when!r} is no conjunction of pins")
        name, value = found.group(2), 0 if found.group(1) else 1
        if pins.get(name, value) != value:
            raise StudyError(f"{where}: {when!r} names {name} both ways")
        pins[name] = value
    return pins


def liberty_leakage(path, cell=CELL):
    """Leakage of each `when` state of a cell, in watts."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no Liberty file")
    text = path.read_text()
    scale = leakage_unit(text, path)
    body = cell_text(text, cell, path)
    groups = re.findall(r"leakage_power\s*\(\s*\)\s*\{([^{}]*)\}", body)
    if len(groups) != len(re.findall(r"leakage_power\s*\(", body)):
        raise StudyError(f"{path}: {cell} has a leakage_power group that holds another group")
    states = []
    for group in groups:
        where = f"{path}: {cell}"
        value = re.search(r"^\s*value\s*:\s*\"?([^;\"]*?)\"?\s*;", group, re.M)
        if not value:
            raise StudyError(f"{where}: a leakage_power group has no value")
        # A group with no when is the cell's default leakage, not a state
        when = re.search(r"^\s*when\s*:\s*\"([^\"]*)\"\s*;", group, re.M)
        if when:
            states.append((condition(when.group(1), where), number(value.group(1).strip(), where) * scale))
    if not states:
        raise StudyError(f"{path}: {cell} has no leakage_power with a when")
    return states


def lookup(states, pins, where):
    """Leakage of the one Liberty state that the pin values satisfy."""
    found = [watts for when, watts in states
             if all(name in pins and pins[name] == value for name, value in when.items())]
    if len(found) != 1:
        raise StudyError(f"{where}: {len(found)} Liberty states hold for "
                         f"{' '.join(f'{name}={value}' for name, value in pins.items())}, not one")
    return found[0]


# ----------------------------------------------------------------------
# Runs and tables
# ----------------------------------------------------------------------

def run(corner, state, text, keep=False):
    folder = RUNS / corner / state.label.replace("=", "").replace(" ", "_").lower()
    path = simulate(folder, deck(corner, state, text))
    try:
        return measure(path, corner, state)
    finally:
        if not keep:
            path.unlink(missing_ok=True)


def pw(watts):
    return f"{watts * 1e12:.1f}"


def pa(amps):
    return f"{amps * 1e12:.2f}"


def leakage_rows(found):
    rows = []
    for corner, figures in found.items():
        for state, leakage in figures.items():
            rows.append([corner, state.label, pa(leakage.vdd_amps), pw(leakage.watts), pa(leakage.vss_amps)])
        (least, _), (greatest, _) = extremes({state: leakage.watts for state, leakage in figures.items()})
        for name, state in (("least", least), ("greatest", greatest)):
            leakage = figures[state]
            rows.append([corner, f"{name}: {state.label}", pa(leakage.vdd_amps), pw(leakage.watts),
                         pa(leakage.vss_amps)])
    return rows


def liberty_rows(found, liberty):
    rows = []
    for corner, figures in found.items():
        table = {}
        for state, leakage in figures.items():
            table[state] = lookup(liberty[corner], state.pins, f"{CORNERS[corner].liberty}: {CELL}")
            rows.append([corner, state.label, pw(leakage.watts), pw(table[state]),
                         f"{leakage.watts / table[state]:.3f}"])
        extracted = extremes({state: leakage.watts for state, leakage in figures.items()})
        kit = extremes(table)
        for name, ours, theirs in zip(("least", "greatest"), extracted, kit):
            label = f"{name}: {ours[0].label}" if ours[0] == theirs[0] else \
                f"{name}: {ours[0].label} / {theirs[0].label}"
            rows.append([corner, label, pw(ours[1]), pw(theirs[1]), f"{ours[1] / theirs[1]:.3f}"])
    return rows


def section(index, title):
    heading = f"{index} {title}"
    return [heading, "-" * len(heading), ""]


def report(found, liberty):
    title = f"{CELL} parked leakage"
    text = [title, "=" * len(title), ""] + section(1, "Parked leakage")
    text += [f"Every state was set by a reset and a clocked D, with RESET_B then held high, and parked for "
             f"{LENGTH * 1e3:g} ms in a transient ({METHOD}, trtol={TRTOL}, maximum step {STEP * 1e6:g} us) on "
             f"the netlist that signoff extracted. D is shown both equal and opposite to Q. Currents are the "
             "means over the second half of the park, whose two halves agree within "
             f"{SETTLED * 100:g}%. VDD is the only supply, so the power is VDD times its current. The VSS "
             "current also carries the gate currents of the inputs. The parked leakage of each corner is "
             "given in the following table.", "",
             rst(["corner", "state", "VDD pA", "VDD pW", "VSS pA"], leakage_rows(found))]
    text += section(2, "Comparison with the kit Liberty")
    text += ["The following table compares the extracted figures with the leakage_power of the same `when` "
             "state in the kit's Liberty file of each corner. The least and greatest rows take the extremes "
             "of the eight states on each side. Where these fall in different states, the extracted one is named "
             "first.", "",
             rst(["corner", "state", "extracted pW", "Liberty pW", "ratio"], liberty_rows(found, liberty))]
    return "\n".join(text)


def main():
    text = netlist()
    liberty = {corner: liberty_leakage(LIBERTY / settings.liberty) for corner, settings in CORNERS.items()}
    found = {}
    for corner in CORNERS:
        found[corner] = {}
        for state in STATES:
            found[corner][state] = run(corner, state, text)
            print(f"{corner} {state.label}: {pw(found[corner][state].watts)} pW", flush=True)
    document = report(found, liberty)
    RESULTS.mkdir(exist_ok=True)
    (RESULTS / "kit_leakage.rst").write_text(f".. Generated by studies/flop/kitref.py; do not edit.\n\n{document}")
    print(f"\n{document}")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"kitref: {error}")
