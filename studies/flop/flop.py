# ======================================================================
# flop.py   schematic decks and judgement of flip-flop chains
# ======================================================================

import dataclasses
import os
import pathlib
import re

from librampcell.characterise.measure import MeasureError, integral, read_wrdata
from librampcell.clocks import PHASES, Clocks, Park, pwl
from studies.gates.gates import (ABSTOL, HIGH, LOW, METHOD, POINTS, RELTOL, TRTOL, VNTOL, Corner, StudyError,
                                 pattern, resize, simulate, size)

HERE = pathlib.Path(__file__).resolve().parent
CELLS = HERE / "cells"
GATES = HERE.parent / "gates" / "cells"


# ----------------------------------------------------------------------
# Corners and solver
# ----------------------------------------------------------------------

CORNERS = {"tt": Corner("mos_tt", 1.20, 25),
           "ss": Corner("mos_ss", 1.08, 125),
           "ff": Corner("mos_ff", 1.32, -40)}

SEED   = 1
BITS   = 24

# Load of every flip-flop output besides the cells it drives
LOAD   = 2e-15


# ----------------------------------------------------------------------
# Flip-flops
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Form:
    phases: tuple
    controls: tuple = ()
    next: object = None


def _dff(values, state):
    return values["D"]


FORMS = {
    "rc_dff_pal":       Form(("PC", "PCB"), (), _dff),
    "rc_dff_2p":        Form(("PC", "PCB"), (), _dff),
    "rc_dff_2p_clamp":  Form(("PC", "PCB"), (), _dff),
    "rc_dff_4p":        Form(PHASES, (), _dff),
    "rc_dff_4p_clamp":  Form(PHASES, (), _dff),
    "rc_dff_1":         Form(PHASES, (), _dff),
    "rc_dfr_1":         Form(PHASES, ("RESET",), lambda values, state: 0 if values["RESET"] else values["D"]),
    "rc_dfs_1":         Form(PHASES, ("SET",), lambda values, state: 1 if values["SET"] else values["D"]),
    "rc_dfe_1":         Form(PHASES, ("E",), lambda values, state: values["D"] if values["E"] else state),
    "rc_sdfr_1":        Form(PHASES, ("RESET", "SCE", "SCD"),
                             lambda values, state: 0 if values["RESET"]
                             else (values["SCD"] if values["SCE"] else values["D"])),
}

SUPPLIES = ("VDD",) + PHASES


def form(name):
    if name not in FORMS:
        raise StudyError(f"no flip-flop form {name}")
    return FORMS[name]


def schematic(name):
    path = CELLS / f"{name}.spice"
    if not path.is_file():
        raise StudyError(f"no schematic {path}")
    return path.read_text()


def ports(text, name):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise StudyError(f"no subcircuit {name}")
    return found.group(1).split()


def devices(text):
    """Names of the MOS devices of a subcircuit."""
    return re.findall(r"^(X\w+)\s.*sg13_lv_[np]mos", text, re.M)


def internal_nets(text, name):
    """Nets of a subcircuit other than its inputs, phases and supplies, outputs included."""
    outside = set(ports(text, name)) - {"Q", "Q_N"}
    nets = []
    for line in text.splitlines():
        if re.match(r"^X\w+\s.*sg13_lv_[np]mos", line):
            for net in line.split()[1:4]:
                if net not in outside and net not in nets:
                    nets.append(net)
    return nets


def variant(name, scale=1.0, cap=0.0, sizes=None, label=None):
    """A flip-flop's text with its widths scaled, devices resized and capacitance on its nets."""
    text = schematic(name)
    label = label or name
    if label != name:
        text = re.sub(rf"\b{re.escape(name)}\b", label, text)
    for device, (width, length) in (sizes or {}).items():
        text = resize(text, device, width, length)
    if scale != 1.0:
        for device in devices(text):
            width, length = size(text, device)
            text = resize(text, device, round(width * scale, 4), length)
    if cap:
        lines = [f"CX{net} {net} VSS {cap:g}" for net in internal_nets(text, label)]
        text = re.sub(rf"^\.ends\s+{re.escape(label)}", "\n".join(lines) + f"\n.ends {label}", text, flags=re.M)
    return text


# ----------------------------------------------------------------------
# Chains
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Flop:
    name: str
    cell: str
    data: str
    controls: dict = dataclasses.field(default_factory=dict)
    checked: bool = True


@dataclasses.dataclass
class Chain:
    """Ideal base-0 pairs on PC, then flip-flops, each fed by the one before it."""
    name: str
    sources: dict
    flops: list
    loaded: bool = True

    def cycles(self):
        lengths = {len(bits) for bits in self.sources.values()}
        if len(lengths) != 1:
            raise StudyError(f"{self.name}: sources of unequal length")
        return lengths.pop()

    def expected(self):
        """Logic value of every flip-flop's Q in every cycle; None before it is known."""
        cycles = self.cycles()
        values = {node: list(bits) for node, bits in self.sources.items()}
        for flop in self.flops:
            shape = form(flop.cell)
            inputs = {"D": flop.data, **flop.controls}
            for pin, node in inputs.items():
                if node not in values:
                    raise StudyError(f"{self.name}: {flop.name}.{pin} is driven by nothing before it")
            missing = set(shape.controls) - set(flop.controls)
            if missing:
                raise StudyError(f"{self.name}: {flop.name} leaves {sorted(missing)[0]} undriven")
            output = [None] * cycles
            for cycle in range(1, cycles):
                now = {pin: values[node][cycle - 1] for pin, node in inputs.items()}
                if None in now.values():
                    continue
                state = output[cycle - 1]
                if state is None and shape.next(now, 0) != shape.next(now, 1):
                    continue
                output[cycle] = shape.next(now, state)
            values[f"q_{flop.name}"] = output
        return {f"q_{flop.name}": values[f"q_{flop.name}"] for flop in self.flops}

    def counted(self):
        """Number of bits that the judged flip-flops must hold."""
        expected = self.expected()
        return sum(1 for flop in self.flops if flop.checked
                   for bit in expected[f"q_{flop.name}"] if bit is not None)


def shift(name, cell, bits=BITS, seed=SEED, stages=4, feeder=None):
    """A chain of `stages` flip-flops fed by one more, from one ideal pair."""
    feeder = feeder or cell
    flops = [Flop("f0", feeder, "d", checked=False)]
    flops += [Flop(f"f{index}", cell, f"q_f{index - 1}") for index in range(1, stages + 1)]
    return Chain(name, {"d": pattern(bits, seed)}, flops)


# Reset and set are asserted, and enable is low, in at least three and
# at most 40% of the cycles in which their flip-flop takes valid data.
RARE = {"RESET": 1, "SET": 1, "E": 0}


def control_bits(control, bits, seed, first):
    """Bits of a control from the first seed on that asserts it often enough but not too often."""
    window = range(first, bits - 1)
    for offset in range(1000):
        found = [one & two for one, two in zip(pattern(bits, seed + 2 * offset), pattern(bits, seed + 2 * offset + 1))]
        if control not in RARE:
            return pattern(bits, seed + 2 * offset)
        if RARE[control] == 0:
            found = [1 - bit for bit in found]
        count = sum(1 for cycle in window if found[cycle] == RARE[control])
        if 3 <= count <= 0.4 * len(window):
            return found
    raise StudyError(f"no seed from {seed} gives {control} a usable pattern")


def mixed(name, bits=BITS, seed=SEED):
    """rc_dff_1 feeding each extended flip-flop in turn, its controls from ideal pairs of their own seeds."""
    sources = {"d": pattern(bits, seed)}
    flops = [Flop("f0", "rc_dff_1", "d")]
    previous = "q_f0"
    for index, cell in enumerate(("rc_dfr_1", "rc_dfs_1", "rc_dfe_1", "rc_sdfr_1", "rc_dff_1"), start=1):
        controls = {}
        for number, control in enumerate(form(cell).controls):
            node = f"{control.lower()}_f{index}"
            sources[node] = control_bits(control, bits, seed + 100 * index + 10 * number, index)
            controls[control] = node
        flops.append(Flop(f"f{index}", cell, previous, controls))
        previous = f"q_f{index}"
    return Chain(name, sources, flops)


# ----------------------------------------------------------------------
# Conditions and deck
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Condition:
    corner: str = "tt"
    mhz: float = 1.0
    ramp: float = 0.2
    skews: tuple = ()
    scale: float = 1.0
    cap: float = 0.0
    points: int = POINTS
    park: tuple = None       # (share of the period after PC's rise, seconds)
    since: int = 0           # first cycle kept in the data

    def clocks(self):
        if self.corner not in CORNERS:
            raise StudyError(f"no corner {self.corner}")
        return Clocks(1e-6 / self.mhz, CORNERS[self.corner].vdd, self.ramp, self.skews)

    def parked(self, cycle):
        """The park of a run, placed in a cycle."""
        if self.park is None:
            return None
        clocks = self.clocks()
        share, length = self.park
        return Park(clocks.rise("PC", cycle) + share * clocks.period, length)


def models():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" \
        / "models" / "cornerMOSlv.lib"


def park_cycle(chain):
    return chain.cycles() // 2


def ammeter(supply, label):
    return f"i(v{supply.lower()}_{label})"


def deck(chain, condition):
    settings = CORNERS.get(condition.corner)
    if settings is None:
        raise StudyError(f"no corner {condition.corner}")
    clocks = condition.clocks()
    period = clocks.period
    if condition.points < 2000:
        raise StudyError(f"a maximum step of 1/{condition.points} of the period is coarser than 1/2000")
    step = period / condition.points
    park = condition.parked(park_cycle(chain))
    stop = chain.cycles() * period
    end = clocks.resumed(stop, park)
    chain.expected()

    lines = [f"{chain.name}, {condition.corner}, {condition.mhz:g} MHz, maximum step 1/{condition.points} "
             "of the period",
             "* " + "=" * 70, f"* {chain.name}   flip-flop study run", "* " + "=" * 70, "",
             f".lib {models()} {settings.section}", f".temp {settings.temp:g}",
             f".options method={METHOD} trtol={TRTOL} reltol={RELTOL:g} abstol={ABSTOL:g} vntol={VNTOL:g}", ""]

    texts, names = {}, {}
    for flop in chain.flops:
        label = flop.cell if (condition.scale == 1.0 and not condition.cap) else f"{flop.cell}_study"
        texts.setdefault(label, variant(flop.cell, condition.scale, condition.cap, label=label))
        names[flop.name] = label
    if chain.loaded:
        texts["rc_tginv0_1"] = (GATES / "rc_tginv0_1.spice").read_text()
    lines += [text.strip() + "\n" for text in texts.values()]

    lines += ["* clocks and inputs", f"VDD        vdd        0 {settings.vdd:g}", clocks.sources(stop, park)]
    for node, bits in chain.sources.items():
        lines.append(pwl(f"V{node}", node, clocks.base0(bits, stop, park)))
        lines.append(pwl(f"V{node}_n", f"{node}_n", clocks.base0([1 - bit for bit in bits], stop, park)))

    saved = [f"v({phase.lower()})" for phase in PHASES]
    lines.append("\n* flip-flops, each supplied through its own ammeters")
    for flop in chain.flops:
        label = names[flop.name]
        order = ports(texts[label], label)
        pins = {"D": flop.data, "D_N": f"{flop.data}_n", "Q": f"q_{flop.name}", "Q_N": f"q_{flop.name}_n",
                "VSS": "0"}
        for control, node in flop.controls.items():
            pins[control], pins[f"{control}_N"] = node, f"{node}_n"
        for supply in SUPPLIES:
            pins[supply] = f"{supply.lower()}_{flop.name}"
        nodes = []
        for port in order:
            if port not in pins:
                raise StudyError(f"{chain.name}: {flop.name} leaves port {port} of {label} open")
            nodes.append(pins[port])
        for supply in SUPPLIES:
            if supply in order:
                lines.append(f"V{supply.lower()}_{flop.name:<6} {supply.lower():<6} {supply.lower()}_{flop.name} 0")
                saved.append(ammeter(supply, flop.name))
        lines.append(f"X{flop.name:<9} {' '.join(nodes)} {label}")
        saved += [f"v(q_{flop.name})", f"v(q_{flop.name}_n)"]

    # The load's A_N is PCB, so its nMOS holds Y at PC while PC is low,
    # the state in which a floating A opens the clamp from PCB into Y.
    lines.append("\n* loads: 2 fF and the A input of one rc_tginv0_1")
    for flop in chain.flops:
        for output in (f"q_{flop.name}", f"q_{flop.name}_n"):
            lines.append(f"C{output:<12} {output:<12} 0 {LOAD:g}")
            if not chain.loaded:
                continue
            label = f"l_{output}"
            for supply in ("VDD", "PC", "PCB"):
                lines.append(f"V{supply.lower()}_{label} {supply.lower()} {supply.lower()}_{label} 0")
            lines.append(f"XT_{output} {output} pcb_{label} pc_{label} pcb_{label} {output}_y vdd_{label} 0 "
                         "rc_tginv0_1")
            lines.append(f"C{output}_y {output}_y 0 {LOAD:g}")
            saved += [ammeter("PC", label), ammeter("PCB", label)]

    begin = clocks.resumed(condition.since * period, park) if condition.since else 0.0
    lines += ["", f".tran {step:.9g} {end:.9g} {begin:.9g} {step:.9g}", "", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=9", "run",
              f"wrdata run.data {' '.join(dict.fromkeys(saved))}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    bits: int
    wrong: int
    wrong_flops: dict
    lowest_one: Level
    highest_zero: Level
    highest_base: Level
    leakage: dict = None
    loads: dict = None

    @property
    def margin(self):
        return min(self.lowest_one.share - HIGH, LOW - self.highest_zero.share)


def samples(times, start, stop):
    """Indices of the time points from start to stop."""
    found = [index for index, moment in enumerate(times) if start <= moment <= stop]
    if not found:
        raise StudyError(f"no time point from {start:.6g} to {stop:.6g} s")
    return found


def levels(columns, chain, clocks, park, since=0):
    """Wrong bits, lowest 1 and highest 0 on PC's flat tops, and highest output while PC is low."""
    vdd, expected = clocks.vdd, chain.expected()
    times = columns["time"]
    wrong, wrong_flops, bits = 0, {}, 0
    lowest = highest = base = None
    for flop in chain.flops:
        if not flop.checked:
            continue
        node = f"q_{flop.name}"
        for cycle, bit in enumerate(expected[node]):
            if bit is None or cycle < since:
                continue
            start, stop = clocks.top("PC", cycle)
            points = samples(times, clocks.resumed(start, park), clocks.resumed(stop, park))
            high, low = (node, f"{node}_n") if bit else (f"{node}_n", node)
            one = min(columns[f"v({high})"][index] for index in points) / vdd
            zero = max(columns[f"v({low})"][index] for index in points) / vdd
            if lowest is None or one < lowest.share:
                lowest = Level(one, high, cycle)
            if highest is None or zero > highest.share:
                highest = Level(zero, low, cycle)
            bits += 1
            if one < HIGH or zero > LOW:
                wrong += 1
                wrong_flops[flop.name] = wrong_flops.get(flop.name, 0) + 1
            start, stop = clocks.bottom("PC", cycle)
            if stop > chain.cycles() * clocks.period:
                continue
            points = samples(times, clocks.resumed(start, park), clocks.resumed(stop, park))
            for output in (node, f"{node}_n"):
                share = max(columns[f"v({output})"][index] for index in points) / vdd
                if base is None or share > base.share:
                    base = Level(share, output, cycle)
    if bits == 0:
        raise StudyError(f"{chain.name}: no bit to judge")
    return bits, wrong, wrong_flops, lowest, highest, base


def supplies(chain):
    """The sources that supply each flip-flop of a chain, from its schematic's ports."""
    return {flop.name: [supply for supply in SUPPLIES if supply in ports(schematic(flop.cell), flop.cell)]
            for flop in chain.flops}


def currents(chain):
    """Ammeters that a park needs: each flip-flop's sources, and PC and PCB of each load."""
    names = [ammeter(supply, name) for name, found in supplies(chain).items() for supply in found]
    if chain.loaded:
        names += [ammeter(supply, f"l_q_{flop.name}{side}") for flop in chain.flops for side in ("", "_n")
                  for supply in ("PC", "PCB")]
    return names


def leakage(columns, chain, clocks, park):
    """Mean power from each source into each flip-flop, and PC and PCB currents of its loads, over the
    second half of the park."""
    start, stop = park.at + park.length / 2, park.at + park.length
    times = columns["time"]
    missing = [name for name in currents(chain) if name not in columns]
    if missing:
        raise StudyError(f"{chain.name}: no current {missing[0]} in the data")
    powers, loads = {}, {}
    for name, found in supplies(chain).items():
        powers[name] = {}
        for supply in found:
            volts = clocks.vdd if supply == "VDD" else clocks.level(supply, park.at)
            mean = integral(times, columns[ammeter(supply, name)], start, stop) / (stop - start)
            powers[name][supply] = volts * mean
        loads[name] = {}
        if not chain.loaded:
            continue
        for supply in ("PC", "PCB"):
            loads[name][supply] = sum(integral(times, columns[ammeter(supply, f"l_q_{name}{side}")], start, stop)
                                      for side in ("", "_n")) / (stop - start)
    return powers, loads


def judge(path, chain, condition):
    clocks = condition.clocks()
    park = condition.parked(park_cycle(chain))
    names = [f"v(q_{flop.name})" for flop in chain.flops] + [f"v(q_{flop.name}_n)" for flop in chain.flops]
    if park is not None and not condition.since:
        names += currents(chain)
    try:
        columns = read_wrdata(path, names)
        end = clocks.resumed(chain.cycles() * clocks.period, park)
        if columns["time"][-1] < end * (1 - 1e-9):
            raise StudyError(f"{path}: the run stops at {columns['time'][-1]:.6g} s, before {end:.6g} s")
        bits, wrong, flops, lowest, highest, base = levels(columns, chain, clocks, park, condition.since)
        powers = loads = None
        if park is not None and not condition.since:
            powers, loads = leakage(columns, chain, clocks, park)
    except MeasureError as error:
        raise StudyError(str(error)) from None
    return Result(bits, wrong, flops, lowest, highest, base, powers, loads)


def run(folder, chain, condition, keep=False):
    """Simulate and judge one case; the data is removed unless kept."""
    path = simulate(folder, deck(chain, condition), timeout=6 * 3600)
    try:
        return judge(path, chain, condition)
    finally:
        if not keep:
            path.unlink(missing_ok=True)
