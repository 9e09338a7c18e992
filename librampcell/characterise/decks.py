# ======================================================================
# decks.py   ngspice decks of the characteriser
# ======================================================================

import dataclasses
import pathlib
import re

# ----------------------------------------------------------------------
# Index and stimulus
# ----------------------------------------------------------------------
# Slews run up to 12.5 ns because a power-clock ramps for 20% of its
# period, and loads up to 20 fF because a clocked output drives a few
# gates inside a row.
SLEWS_NS   = (0.02, 0.1, 0.5, 2.5, 12.5)
LOADS_PF   = (0.001, 0.002, 0.005, 0.01, 0.02)
PIN_SLEW   = 0.1        # ns, for pin capacitance and input-pin energy
SLEW_SHARE = 0.6        # the 20% to 80% part of a straight ramp
START_NS   = 0.1        # edge start
SETTLE_NS  = 4.0        # after the edge ends
LONGER     = 4          # times the settle, for the second run of an unsettled arc
PROBE      = 0.1        # share of the swing kept on a disabled output


def ramp_ns(slew_ns):
    """Full 0 to 100% time of a straight ramp with this 20% to 80% slew."""
    return slew_ns / SLEW_SHARE


def stop_ns(slew_ns):
    return START_NS + ramp_ns(slew_ns) + SETTLE_NS


def step_ns(slew_ns):
    return min(max(ramp_ns(slew_ns) / 100, 0.0002), 0.005)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Setup:
    """One cell at one corner."""
    cell: str
    ports: tuple
    netlist: pathlib.Path
    models: pathlib.Path
    section: str
    voltage: float
    temperature: float


def level(setup, value):
    return setup.voltage if value else 0.0


def source(name, node, start, end, slew_ns):
    if start == end:
        return f"V{name:<10} {node:<10} 0  DC {start:g}"
    begin, finish = START_NS, START_NS + ramp_ns(slew_ns)
    return f"V{name:<10} {node:<10} 0  PWL(0 {start:g} {begin:g}n {start:g} {finish:.6g}n {end:g})"


def deck(setup, title, lines, control):
    """A deck of the extracted cell with sources named after its ports."""
    nodes = " ".join(port.lower() for port in setup.ports)
    head = [
        f"* {setup.cell} {title}",
        f".lib {setup.models} {setup.section}",
        f".temp {setup.temperature:g}",
        ".option seed=1 method=gear reltol=1e-4",
        f'.include "{setup.netlist}"',
        "",
        f"XDUT {nodes} {setup.cell}",
        f"VVDD        vdd        0  DC {setup.voltage:g}",
        "VVSS        vss        0  DC 0",
    ]
    body = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            *control, "quit", ".endc", ".end"]
    return "\n".join(head + list(lines) + [""] + body) + "\n"


def saved(setup, inputs, extra=()):
    """Vectors written for every run: port voltages and source currents."""
    nodes = [f"v({port.lower()})" for port in setup.ports if port not in ("VDD", "VSS")]
    currents = [f"i(v{name.lower()})" for name in (*inputs, "vdd", "vss", *extra)]
    return nodes + currents


def transient(slew_ns, output_name, vectors):
    return [f"tran {step_ns(slew_ns):.6g}n {stop_ns(slew_ns):.6g}n 0 {step_ns(slew_ns):.6g}n",
            f"wrdata {output_name} {' '.join(vectors)}", "destroy all"]


def lengthened(text, extra_ns):
    """The same deck with every transient extra_ns longer."""
    def longer(match):
        return f"{match.group(1)}{float(match.group(2)) + extra_ns:.6g}n"
    return re.sub(r"^(tran \S+ )(\S+)n", longer, text, flags=re.MULTILINE)
