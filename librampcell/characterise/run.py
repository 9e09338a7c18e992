# ======================================================================
# run.py   characterisation runs of one cell at one corner
# ======================================================================

import concurrent.futures
import dataclasses
import json
import os
import pathlib
import re
import shutil
import subprocess
import time

from . import decks, events, measure

NGSPICE_LIMIT_S = 600          # a hung ngspice fails its run
SETTLED         = 0.1          # share of the swing an output must end within
OFF_SHARE       = 0.01         # disable: current below this share of its driven value


class CharacteriseError(Exception):
    pass


@dataclasses.dataclass
class Job:
    name: str
    text: str
    files: list
    measure: object     # folder -> figures
    settle_again: bool = False


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def ports(netlist, cell):
    """Port order of the cell's subcircuit in an extracted netlist."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise CharacteriseError(f"{netlist}: {error.strerror}; run signoff extract first") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]+)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{netlist}: no subcircuit {cell}")
    return tuple(match.group(1).split())


# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------

def _sources(setup, cell, start, moving, slew_ns):
    """Sources of every input: those of the moving group ramp to their other level."""
    lines = []
    for pin in cell.pins.values():
        if pin.direction != "input":
            continue
        begin = decks.level(setup, start[pin.name])
        end = decks.level(setup, 1 - start[pin.name]) if pin.name in moving else begin
        lines.append(decks.source(pin.name, pin.name.lower(), begin, end, slew_ns))
    return lines


def _inputs(cell):
    return [pin.name for pin in cell.pins.values() if pin.direction == "input"]


def _supply_energy(setup, wave):
    """Energy from VDD over the run, less its leakage at both ends of the run."""
    current, stop = wave["i(vvdd)"], wave["time"][-1]
    drawn = -setup.voltage * measure.integral(wave["time"], current, 0.0, stop)
    leakage = -setup.voltage * (current[0] + current[-1]) / 2 * stop
    return drawn - leakage, -measure.integral(wave["time"], current, 0.0, stop)


# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------

def arc_job(setup, cell, event, slew_index):
    """Delay, slew and energy of one event at one slew over every load.

    A run whose output has not settled is repeated once with a settle
    LONGER times as long. The clamp of rc_tgo21ai_1 leaves Y at 0.095 V
    after the usual settle at ss, 20 ps and 20 fF on the schematic, close
    to the 0.108 V bound, and extracted wiring can take it past.
    """
    slew = decks.SLEWS_NS[slew_index]
    output = event.output.lower()
    lines = _sources(setup, cell, event.start, event.group.pins, slew)
    lines.append(f"CLOAD       {output:<10} 0  1f")
    if event.before == events.Z:
        lines.append(f".ic v({output})={decks.level(setup, 1 - event.after):g}")
    vectors = decks.saved(setup, _inputs(cell))
    control, files = [], []
    for index, load in enumerate(decks.LOADS_PF):
        files.append(f"load{index}.txt")
        control += [f"alter cload = {load:g}e-12", *decks.transient(slew, files[-1], vectors)]

    def figures(folder):
        found = []
        for index, load in enumerate(decks.LOADS_PF):
            wave = measure.read_wrdata(folder / files[index], vectors)
            times, target = wave["time"], wave[f"v({output})"]
            source = wave[f"v({event.group.primary.lower()})"]
            edge = event.output_edge
            measure.settled(times, target, decks.level(setup, event.after), SETTLED * setup.voltage)
            delay = measure.delay(times, source, target, setup.voltage, event.edge, edge)
            slew_out = measure.transition(times, target, setup.voltage, edge)
            energy, charge = _supply_energy(setup, wave)
            if edge == "rise" and charge >= 0.5 * load * 1e-12 * setup.voltage:
                energy -= load * 1e-12 * setup.voltage ** 2
            found.append({"delay": delay * 1e9, "slew": slew_out * 1e9, "energy": energy * 1e12})
        return found

    return Job(f"{_tag(event)}-s{slew_index}", decks.deck(setup, f"{_tag(event)} slew {slew:g} ns", lines, control),
               files, figures, settle_again=True)


def disable_job(setup, cell, event, slew_index):
    """Time from the input's middle until the driver lets go of the output.

    A source keeps the output near its driven level, and the driver has
    let go once the source's current is below OFF_SHARE of its value
    before the event. The slew is the 80% to 20% time of that current.
    """
    slew = decks.SLEWS_NS[slew_index]
    output = event.output.lower()
    held = decks.PROBE if event.before == 0 else 1 - decks.PROBE
    lines = _sources(setup, cell, event.start, event.group.pins, slew)
    lines.append(f"VPROBE      {output:<10} 0  DC {held * setup.voltage:g}")
    vectors = decks.saved(setup, _inputs(cell), extra=("probe",))
    control = decks.transient(slew, "disable.txt", vectors)

    def figures(folder):
        wave = measure.read_wrdata(folder / "disable.txt", vectors)
        times, current = wave["time"], [abs(value) for value in wave["i(vprobe)"]]
        if current[0] < 1e-7:
            raise measure.MeasureError(f"{event.output} draws {current[0]:.3g} A before the event, so it is not driven")
        source = wave[f"v({event.group.primary.lower()})"]
        begin = measure.crossing(times, source, 0.5 * setup.voltage, event.edge)
        if current[-1] > OFF_SHARE * current[0]:
            raise measure.MeasureError(f"{event.output} is still driven at the end of the run")
        end = measure.crossing(times, current, OFF_SHARE * current[0], "fall")
        letting_go = measure.transition(times, current, current[0], "fall")
        return [{"delay": (end - begin) * 1e9, "slew": letting_go * 1e9}]

    return Job(f"{_tag(event)}-s{slew_index}", decks.deck(setup, f"{_tag(event)} slew {slew:g} ns", lines, control),
               ["disable.txt"], figures)


def pin_job(setup, cell, group, state, edge, slew_index):
    """Charge of each input of a switching group, and the energy from VDD, with no load."""
    slew = decks.SLEWS_NS[slew_index]
    lines = _sources(setup, cell, state, group.pins, slew)
    vectors = decks.saved(setup, _inputs(cell))
    control = decks.transient(slew, "pin.txt", vectors)

    def figures(folder):
        wave = measure.read_wrdata(folder / "pin.txt", vectors)
        stop = wave["time"][-1]
        charges = {name: measure.integral(wave["time"], wave[f"i(v{name.lower()})"], 0.0, stop) for name in group.pins}
        energy, _ = _supply_energy(setup, wave)
        return [{"capacitance": {name: abs(charge) / setup.voltage * 1e12 for name, charge in charges.items()},
                 "energy": energy * 1e12}]

    tag = f"pin-{group.primary}-{edge}-{_state_tag(state)}-s{slew_index}"
    return Job(tag, decks.deck(setup, f"{group.primary} {edge} slew {slew:g} ns", lines, control), ["pin.txt"], figures)


def output_job(setup, cell, pin, state, edge):
    """Charge into a disabled output driven by a ramp."""
    slew = decks.PIN_SLEW
    lines = _sources(setup, cell, state, (), slew)
    start, end = (0, 1) if edge == "rise" else (1, 0)
    lines.append(decks.source("OUT", pin.name.lower(), decks.level(setup, start), decks.level(setup, end), slew))
    vectors = decks.saved(setup, _inputs(cell), extra=("out",))
    control = decks.transient(slew, "output.txt", vectors)

    def figures(folder):
        wave = measure.read_wrdata(folder / "output.txt", vectors)
        charge = measure.integral(wave["time"], wave["i(vout)"], 0.0, wave["time"][-1])
        return [{"capacitance": abs(charge) / setup.voltage * 1e12}]

    tag = f"off-{pin.name}-{edge}-{_state_tag(state)}"
    return Job(tag, decks.deck(setup, f"{pin.name} off, {edge}", lines, control), ["output.txt"], figures)


def leakage_job(setup, cell, state):
    """Power from every source in one static state."""
    lines = _sources(setup, cell, state, (), decks.PIN_SLEW)
    inputs = _inputs(cell)
    vectors = [f"i(v{name.lower()})" for name in (*inputs, "vdd", "vss")]
    control = ["op", f"wrdata leakage.txt {' '.join(vectors)}"]

    def figures(folder):
        values = measure.read_wrdata(folder / "leakage.txt", vectors, scale=None)
        levels = {name: decks.level(setup, state[name]) for name in inputs}
        levels.update(vdd=setup.voltage, vss=0.0)
        power = -sum(levels[name] * values[f"i(v{name.lower()})"] for name in (*inputs, "vdd", "vss"))
        return [{"leakage": power * 1e12}]

    tag = f"leakage-{_state_tag(state)}"
    return Job(tag, decks.deck(setup, f"leakage {_state_tag(state)}", lines, control), ["leakage.txt"], figures)


def _state_tag(state):
    return "".join(f"{name}{value}" for name, value in sorted(state.items()))


def _tag(event):
    return f"{event.group.primary}-{event.edge}-{event.output}-{_state_tag(dict(event.side))}"


# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------

def environment(kit_root):
    variables = dict(os.environ)
    variables.update(PDK="ihp-sg13g2", PDK_ROOT=str(pathlib.Path(kit_root).parent), OMP_NUM_THREADS="1")
    return variables


def execute(job, folder, kit_root):
    """One ngspice process in its own folder, and one more with a longer settle if the job allows it."""
    try:
        return _simulate(job, folder, kit_root)
    except measure.Unsettled as failure:
        if not job.settle_again:
            raise CharacteriseError(f"{folder}: {failure}") from None
    longer = decks.lengthened(job.text, decks.SETTLE_NS * (decks.LONGER - 1))
    return execute(dataclasses.replace(job, text=longer, settle_again=False), folder, kit_root)


def _simulate(job, folder, kit_root):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(pathlib.Path(kit_root) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(job.text)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment(kit_root), timeout=NGSPICE_LIMIT_S)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{folder}: ngspice ran past {NGSPICE_LIMIT_S} s") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharacteriseError(f"{folder}: ngspice exited with {result.returncode}")
    if error := re.search(r"^.*\berror\b.*$", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise CharacteriseError(f"{folder}: ngspice says {error.group(0).strip()!r}")
    try:
        return job.measure(folder)
    except measure.Unsettled:
        raise
    except measure.MeasureError as failure:
        raise CharacteriseError(f"{folder}: {failure}") from None


def run_jobs(jobs, folder, kit_root, workers):
    """Every job, workers at a time; the first failure stops the cell."""
    names = [job.name for job in jobs]
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        raise CharacteriseError(f"two runs would share the folder {repeated[0]}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job.name: pool.submit(execute, job, folder / job.name, kit_root) for job in jobs}
        return {name: future.result() for name, future in futures.items()}


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def elapsed(start):
    return round(time.monotonic() - start, 1)
