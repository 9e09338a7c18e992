# ======================================================================
# gates.py   schematic decks and judgement of clocked-gate circuits
# ======================================================================

import concurrent.futures
import dataclasses
import os
import pathlib
import random
import re
import shutil
import subprocess

from librampcell.characterise.measure import MeasureError, integral, read_wrdata

HERE = pathlib.Path(__file__).resolve().parent
FOLDERS = (HERE / "cells", HERE / "forms")


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------
# Corners, clocks and solver
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    section: str
    vdd: float
    temp: float


CORNERS = {"tt": Corner("mos_tt", 1.20, 25),
           "ss": Corner("mos_ss", 1.08, 125)}

# Share of the period: PC rises, is flat, falls, and is low again
RISE  = (0.1, 0.3)
TOP   = (0.3, 0.6)
FALL  = (0.6, 0.8)

HIGH  = 0.9
LOW   = 0.1

# Solver options of every deck, written into it
METHOD = "gear"
TRTOL  = 1
RELTOL = 1e-3
ABSTOL = 1e-12
VNTOL  = 1e-6
POINTS = 2000     # the maximum step is the period over POINTS

SEED   = 1
BITS   = 20


def pattern(count=BITS, seed=SEED):
    """Bits from a fixed seed, holding every pair of neighbours (00, 01, 10, 11)."""
    generator = random.Random(seed)
    bits = [generator.randrange(2) for _ in range(count)]
    pairs = {(earlier, later) for earlier, later in zip(bits, bits[1:])}
    if len(pairs) != 4:
        raise StudyError(f"the {count} bits of seed {seed} lack a pair of neighbours: {bits}")
    return bits


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

# Logic value of each cell's output while PC is high
FUNCTIONS = {
    "rc_tginv0_1":  lambda values: 1 - values["A"],
    "rc_tginv1_1":  lambda values: 1 - values["A"],
    "rc_ninv_1":    lambda values: 1 - values["A"],
    "rc_pinv_1":    lambda values: 1 - values["A"],
    "rc_tgo21ai_1": lambda values: 1 - (values["B1"] & (values["A1"] | values["A2"])),
}

# Pins of a cell that carry no logic value of their own
PAIRED = re.compile(r"^\w+_N$")
SUPPLIES = ("PC", "PCB", "VDD", "VSS")


def cell_file(name):
    for folder in FOLDERS:
        path = folder / f"{name}.spice"
        if path.is_file():
            return path
    raise StudyError(f"no schematic of {name} in {', '.join(str(folder) for folder in FOLDERS)}")


def family(name):
    """The library cell whose function a study form has."""
    for cell in FUNCTIONS:
        if name == cell or name.startswith(cell + "_"):
            return cell
    raise StudyError(f"{name} is no form of a library cell")


def ports(text, name):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise StudyError(f"no subcircuit {name}")
    return found.group(1).split()


def resize(text, device, width, length):
    """The subcircuit text with one device's width and length replaced."""
    line = re.compile(rf"^({re.escape(device)}\s.*?)w=\S+(\s+)l=\S+", re.M)
    text, count = line.subn(lambda found: f"{found.group(1)}w={width:g}u{found.group(2)}l={length:g}u", text)
    if count != 1:
        raise StudyError(f"{count} lines of device {device}, not one")
    return text


def size(text, device):
    """Width and length of a device in um."""
    found = re.findall(rf"^{re.escape(device)}\s.*?w=([\d.]+)u\s+l=([\d.]+)u", text, re.M)
    if len(found) != 1:
        raise StudyError(f"{len(found)} lines of device {device}, not one")
    return float(found[0][0]), float(found[0][1])


# ----------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Instance:
    name: str
    cell: str
    pins: dict
    sizes: dict = dataclasses.field(default_factory=dict)
    checked: bool = True


@dataclasses.dataclass
class Circuit:
    """Ideal base-0 sources, then cells in the order in which they evaluate."""
    name: str
    sources: dict
    instances: list
    loads: dict = dataclasses.field(default_factory=dict)
    measured: tuple = ()

    def add(self, name, cell, pins, sizes=None, checked=True):
        self.instances.append(Instance(name, cell, pins, sizes or {}, checked))
        return pins["Y"]

    def cycles(self):
        lengths = {len(bits) for bits in self.sources.values()}
        if len(lengths) != 1:
            raise StudyError(f"{self.name}: sources of unequal length")
        return lengths.pop()

    def expected(self):
        """Logic value of every node in every cycle."""
        values = {node: list(bits) for node, bits in self.sources.items()}
        for instance in self.instances:
            inputs = {}
            for pin, node in instance.pins.items():
                if pin in SUPPLIES or pin == "Y" or PAIRED.match(pin):
                    continue
                if node not in values:
                    raise StudyError(f"{self.name}: {instance.name}.{pin} is driven by nothing before it")
                inputs[pin] = values[node]
            function = FUNCTIONS[family(instance.cell)]
            values[instance.pins["Y"]] = [function({pin: bits[cycle] for pin, bits in inputs.items()})
                                         for cycle in range(self.cycles())]
        return values

    def checks(self):
        return [instance.pins["Y"] for instance in self.instances if instance.checked]


def ammeters(instance):
    return [f"i(v{supply.lower()}_{instance.name.lower()})" for supply in ("PC", "PCB", "VDD")]


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def _pwl(name, node, points):
    lines = [f"{name:<10} {node:<10} 0 PWL("]
    lines += [f"+ {' '.join(points[at:at + 8])}" for at in range(0, len(points), 8)]
    return "\n".join(lines + ["+ )"])


def base0(name, node, bits, period, vdd):
    """Ideal base-0 source: 0 while PC is low, PC itself in a cycle whose bit is 1."""
    points = ["0 0"]
    for index, bit in enumerate(bits):
        if bit:
            start = index * period
            for share, level in ((RISE[0], 0), (RISE[1], vdd), (FALL[0], vdd), (FALL[1], 0)):
                points.append(f"{start + share * period:.9g} {level:g}")
    return _pwl(name, node, points)


def clocks(period):
    ramp, flat = (RISE[1] - RISE[0]) * period, (TOP[1] - TOP[0]) * period
    timing = f"{RISE[0] * period:.9g} {ramp:.9g} {ramp:.9g} {flat:.9g} {period:.9g}"
    return (f"VPC        pc         0 PULSE(0 {{vdd}} {timing})\n"
            f"VPCB       pcb        0 PULSE({{vdd}} 0 {timing})\n"
            f"VDD        vdd        0 {{vdd}}")


def subcircuits(circuit):
    """Each cell's text once, and a resized copy for an instance with its own sizes."""
    texts, names = {}, {}
    for instance in circuit.instances:
        text = cell_file(instance.cell).read_text()
        if not instance.sizes:
            texts.setdefault(instance.cell, text)
            names[instance.name] = instance.cell
            continue
        name = f"{instance.cell}_{instance.name.lower()}"
        text = re.sub(rf"\b{re.escape(instance.cell)}\b", name, text)
        for device, (width, length) in instance.sizes.items():
            text = resize(text, device, width, length)
        texts[name] = text
        names[instance.name] = name
    return texts, names


def instance_lines(circuit, texts, names):
    """Each cell's instance behind its own PC, PCB and VDD ammeters, then the loads."""
    lines = []
    for instance in circuit.instances:
        subckt = names[instance.name]
        label = instance.name.lower()
        nodes = []
        for port in ports(texts[subckt], subckt):
            upper = port.upper()
            if upper in ("PC", "PCB", "VDD"):
                nodes.append(f"{upper.lower()}_{label}")
            elif upper == "VSS":
                nodes.append("0")
            elif upper in instance.pins:
                nodes.append(instance.pins[upper])
            else:
                raise StudyError(f"{circuit.name}: {instance.name} leaves port {port} of {subckt} open")
        for supply in ("PC", "PCB", "VDD"):
            lines.append(f"V{supply.lower()}_{label:<8} {supply.lower():<6} {supply.lower()}_{label:<8} 0")
        lines.append(f"X{instance.name:<9} {' '.join(nodes)} {subckt}")
    lines.append("\n* loads")
    lines += [f"C{node:<9} {node:<10} 0 {farads:g}" for node, farads in circuit.loads.items()]
    return lines


def deck(circuit, corner, mhz, points=POINTS, models=None):
    if corner not in CORNERS:
        raise StudyError(f"no corner {corner}")
    settings = CORNERS[corner]
    period = 1e-6 / mhz
    cycles = circuit.cycles()
    step = period / points
    models = models or pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" \
        / "ngspice" / "models" / "cornerMOSlv.lib"
    texts, names = subcircuits(circuit)

    lines = [f"{circuit.name}, {corner}, {mhz:g} MHz, maximum step 1/{points} of the period",
             "* " + "=" * 70, f"* {circuit.name}   clocked-gate study run", "* " + "=" * 70, "",
             f".lib {models} {settings.section}", f".temp {settings.temp:g}", f".param vdd={settings.vdd:g}",
             f".options method={METHOD} trtol={TRTOL} reltol={RELTOL:g} abstol={ABSTOL:g} vntol={VNTOL:g}", ""]
    lines += [text.strip() + "\n" for text in texts.values()]

    lines += ["* clocks and inputs", clocks(period)]
    for node, bits in circuit.sources.items():
        lines.append(base0(f"V{node}", node, bits, period, settings.vdd))

    lines.append("\n* cells, each supplied through its own ammeters")
    lines += instance_lines(circuit, texts, names)
    saved = ["v(pc)", "v(pcb)"] + [current for instance in circuit.instances for current in ammeters(instance)]

    saved += [f"v({node})" for node in circuit.checks() + list(circuit.sources)]
    stop = cycles * period
    lines += ["", f".tran {step:.9g} {stop:.9g} 0 {step:.9g}", "", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=9", "run",
              f"wrdata run.data {' '.join(dict.fromkeys(saved))}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

# A line that ngspice ignores drops its device, so it fails the run too
FAILURE = re.compile(r"^\s*(Error|error:|Fatal|.*Timestep too small|.*simulation\(s\) aborted|.*ignored)", re.M)


def _prepare(folder, text):
    """A run folder with the deck and the kit's .spiceinit, and the environment of its ngspice."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    return folder, dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def simulate(folder, text, timeout=3600):
    """Run one deck in a folder of its own and return the path of its data."""
    folder, environment = _prepare(folder, text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder, env=environment,
                              stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder}: ngspice ran longer than {timeout} s") from None
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    if failure := FAILURE.search(log):
        raise StudyError(f"{folder}: {failure.group(0).strip()}")
    if done.returncode:
        raise StudyError(f"{folder}: ngspice returned {done.returncode}")
    if not (folder / "run.data").exists():
        raise StudyError(f"{folder}: ngspice wrote no data")
    return folder / "run.data"


def operating_point(folder, text, names):
    """Values that an operating-point deck prints, by name."""
    folder, environment = _prepare(folder, text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder}: ngspice ran longer than 600 s") from None
    output = done.stdout + done.stderr
    if failure := FAILURE.search(output):
        raise StudyError(f"{folder}: {failure.group(0).strip()}")
    if done.returncode:
        raise StudyError(f"{folder}: ngspice returned {done.returncode}")
    found = {}
    for name in names:
        value = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M | re.I)
        if not value:
            raise StudyError(f"{folder}: ngspice printed no {name}")
        found[name] = float(value.group(1))
    return found


# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Level:
    share: float
    node: str
    cycle: int


@dataclasses.dataclass
class Result:
    wrong: int
    wrong_nodes: dict
    lowest_one: Level
    highest_zero: Level
    energies: dict
    charges: dict
    measured_names: tuple

    def _sum(self, table, names):
        found = {}
        for name in names:
            for supply, value in table[name].items():
                found[supply] = found.get(supply, 0.0) + value
        return found

    @property
    def energy(self):
        """Net energy per cycle from each source, over every cell."""
        return self._sum(self.energies, self.energies)

    @property
    def measured(self):
        """Net energy per cycle from each source, over the measured cells."""
        return self._sum(self.energies, self.measured_names)

    def charge_of(self, name):
        """Charge per cycle that each source delivers into one cell, counting no returned charge."""
        return self.charges[name]

    @property
    def margin(self):
        candidates = []
        if self.lowest_one:
            candidates.append(self.lowest_one.share - HIGH)
        if self.highest_zero:
            candidates.append(LOW - self.highest_zero.share)
        return min(candidates)


def windows(times, period, cycles):
    """Indices of the time points on PC's flat top, for each cycle."""
    found = [[] for _ in range(cycles)]
    for index, moment in enumerate(times):
        cycle = int(moment // period)
        share = moment / period - cycle
        if cycle < cycles and TOP[0] <= share <= TOP[1]:
            found[cycle].append(index)
    if empty := [cycle for cycle, points in enumerate(found) if not points]:
        raise StudyError(f"no time point on the flat top of cycle {empty[0]}")
    return found


def levels(columns, expected, checks, vdd, period):
    """Wrong cycles, wrong cycles of each node, lowest 1 and highest 0 over the flat tops."""
    cycles = len(next(iter(expected.values())))
    tops = windows(columns["time"], period, cycles)
    wrong_cycles, wrong_nodes = set(), {}
    lowest, highest = None, None
    for node in checks:
        values = columns[f"v({node})"]
        for cycle, points in enumerate(tops):
            if expected[node][cycle]:
                share = min(values[index] for index in points) / vdd
                if lowest is None or share < lowest.share:
                    lowest = Level(share, node, cycle)
                bad = share < HIGH
            else:
                share = max(values[index] for index in points) / vdd
                if highest is None or share > highest.share:
                    highest = Level(share, node, cycle)
                bad = share > LOW
            if bad:
                wrong_cycles.add(cycle)
                wrong_nodes[node] = wrong_nodes.get(node, 0) + 1
    return len(wrong_cycles), wrong_nodes, lowest, highest


def last_time(times, stop, path="the run"):
    """The end of the last cycle, as ngspice wrote it; ngspice rounds it to nine digits."""
    if abs(times[-1] - stop) <= 1e-9 * stop:
        return times[-1]
    if times[-1] < stop:
        raise StudyError(f"{path}: the run stops at {times[-1]:.4g} s, before {stop:.4g} s")
    return stop


def energies(columns, circuit, period, vdd, first=1):
    """Net energy and delivered charge per cycle from PC, PCB and VDD into each cell.

    Whole cycles from the first on are taken, and cycle 0, which starts
    from the operating point, is left out.
    """
    cycles = circuit.cycles()
    if cycles - first < 1:
        raise StudyError(f"{circuit.name}: no whole cycle after cycle {first}")
    times = columns["time"]
    start, stop = first * period, last_time(times, cycles * period)
    energy, charge = {}, {}
    for instance in circuit.instances:
        energy[instance.name], charge[instance.name] = {}, {}
        for supply, current in zip(("PC", "PCB", "VDD"), ammeters(instance)):
            amps = columns[current]
            if supply == "VDD":
                power = [vdd * value for value in amps]
            else:
                power = [volts * value for volts, value in zip(columns[f"v({supply.lower()})"], amps)]
            energy[instance.name][supply] = integral(times, power, start, stop) / (cycles - first)
            delivered = [max(value, 0.0) for value in amps]
            charge[instance.name][supply] = integral(times, delivered, start, stop) / (cycles - first)
    return energy, charge


def judge(path, circuit, corner, mhz):
    vdd = CORNERS[corner].vdd
    period = 1e-6 / mhz
    expected = circuit.expected()
    checks = circuit.checks()
    names = ["v(pc)", "v(pcb)"] + [f"v({node})" for node in checks]
    names += [current for instance in circuit.instances for current in ammeters(instance)]
    try:
        columns = read_wrdata(path, names)
        last_time(columns["time"], circuit.cycles() * period, path)
        wrong, nodes, lowest, highest = levels(columns, expected, checks, vdd, period)
        energy, charge = energies(columns, circuit, period, vdd)
    except MeasureError as error:
        raise StudyError(str(error)) from None
    return Result(wrong, nodes, lowest, highest, energy, charge, tuple(circuit.measured))


# ----------------------------------------------------------------------
# Runs in parallel, one folder each
# ----------------------------------------------------------------------

def run(folder, circuit, corner, mhz, points=POINTS, keep=False):
    """Simulate and judge one case; the data is removed unless kept."""
    path = simulate(folder, deck(circuit, corner, mhz, points))
    try:
        return judge(path, circuit, corner, mhz)
    finally:
        if not keep:
            path.unlink(missing_ok=True)


def _one(root, case):
    key, circuit, corner, mhz, points = case
    try:
        return run(pathlib.Path(root) / key, circuit, corner, mhz, points)
    except StudyError as error:
        return str(error)


def run_all(root, cases, workers):
    """Results (or the StudyError text) of (key, circuit, corner, mhz, points) cases, in their order.

    Each case runs in a process of its own, because reading a run's data
    takes longer than the GIL lets threads share.
    """
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        return list(pool.map(_one, [root] * len(cases), cases))
