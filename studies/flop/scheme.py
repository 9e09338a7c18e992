# ======================================================================
# scheme.py   flip-flops, gate chains and domino on four phases
# ======================================================================

import dataclasses
import re

from librampcell.characterise.measure import MeasureError, read_wrdata
from studies.flop import flop
from studies.gates import gates
from studies.gates.gates import StudyError, simulate

LOAD = 2e-15


def chains(cell="rc_dff_1"):
    """A flip-flop shift, and the gate chains that its last output feeds."""
    shift = flop.shift("clock_scheme", cell)
    last = f"q_{shift.flops[-1].name}"
    zeros = [0] * shift.cycles()
    gate = gates.Circuit("gate_chains", {last: zeros, f"{last}_n": zeros}, [])
    node = last
    for stage in range(1, 5):
        pair = gate.add(f"N{stage}", "rc_ninv_1", {"A": node, "Y": f"n{stage}"}, checked=False)
        node = gate.add(f"T{stage}", "rc_tginv0_1", {"A": node, "A_N": pair, "Y": f"t{stage}"})
    gate.add("TLOAD", "rc_ninv_1", {"A": node, "Y": "tload"}, checked=False)
    node = f"{last}_n"
    for stage, cell in enumerate(("rc_ninv_1", "rc_pinv_1", "rc_ninv_1", "rc_pinv_1"), start=1):
        node = gate.add(f"D{stage}", cell, {"A": node, "Y": f"d{stage}"})
    gate.loads = {instance.pins["Y"]: LOAD for instance in gate.instances}
    return shift, gate


def gate_lines(gate, written):
    """Subcircuits not yet written, and the gate chains' instances and loads."""
    texts, names = gates.subcircuits(gate)
    lines = [text.strip() + "\n" for name, text in texts.items() if name not in written]
    return lines + ["* gate chains"] + gates.instance_lines(gate, texts, names)


def deck(shift, gate, condition):
    text = flop.deck(shift, condition)
    head, tail = text.split("\n.tran ", 1)
    saved = " ".join(f"v({node})" for node in gate.checks())
    tail = tail.replace("\nwrdata run.data ", f"\nwrdata run.data {saved} ", 1)
    written = set(re.findall(r"^\.subckt\s+(\S+)", head, re.M | re.I))
    return head + "\n" + "\n".join(gate_lines(gate, written)) + "\n\n.tran " + tail


def gate_expected(shift, gate):
    """Logic value of every checked gate output in each cycle; None while the flip-flop's is unknown."""
    last = f"q_{shift.flops[-1].name}"
    bits = shift.expected()[last]
    known = dataclasses.replace(gate, sources={last: [bit or 0 for bit in bits],
                                               f"{last}_n": [1 - (bit or 0) for bit in bits]})
    values = known.expected()
    return {node: [value if bits[cycle] is not None else None for cycle, value in enumerate(values[node])]
            for node in gate.checks()}


@dataclasses.dataclass
class Outcome:
    flops: flop.Result
    gate_bits: int
    gate_wrong: int
    gate_nodes: dict
    lowest_one: flop.Level
    highest_zero: flop.Level

    @property
    def wrong(self):
        return self.flops.wrong + self.gate_wrong


def judge(path, shift, gate, condition):
    clocks = condition.clocks()
    result = flop.judge(path, shift, condition)
    expected = gate_expected(shift, gate)
    try:
        columns = read_wrdata(path, [f"v({node})" for node in expected])
    except MeasureError as error:
        raise StudyError(str(error)) from None
    times, vdd = columns["time"], clocks.vdd
    bits = wrong = 0
    nodes, lowest, highest = {}, None, None
    for node, values in expected.items():
        for cycle, bit in enumerate(values):
            if bit is None:
                continue
            points = flop.samples(times, *clocks.top("PC", cycle))
            if bit:
                share = min(columns[f"v({node})"][index] for index in points) / vdd
                bad = share < flop.HIGH
                if lowest is None or share < lowest.share:
                    lowest = flop.Level(share, node, cycle)
            else:
                share = max(columns[f"v({node})"][index] for index in points) / vdd
                bad = share > flop.LOW
                if highest is None or share > highest.share:
                    highest = flop.Level(share, node, cycle)
            bits += 1
            if bad:
                wrong += 1
                nodes[node] = nodes.get(node, 0) + 1
    if bits == 0:
        raise StudyError(f"{gate.name}: no bit to judge")
    return Outcome(result, bits, wrong, nodes, lowest, highest)


def run(folder, condition, keep=False, cell="rc_dff_1"):
    shift, gate = chains(cell)
    path = simulate(folder, deck(shift, gate, condition), timeout=6 * 3600)
    try:
        return judge(path, shift, gate, condition)
    finally:
        if not keep:
            path.unlink(missing_ok=True)
