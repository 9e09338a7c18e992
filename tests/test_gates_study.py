# ======================================================================
# test_gates_study.py   judgement and runs of the clocked-gate study
# ======================================================================

import math
import pathlib
import random
import re

import pytest

from librampcell.characterise.measure import read_wrdata
from studies.gates import gates
from studies.gates import run as study

CASES  = pathlib.Path(__file__).resolve().parent / "cases" / "gates"

MHZ    = 100
PERIOD = 1e-6 / MHZ
VDD    = gates.CORNERS["tt"].vdd
SHARES = (0.0, 0.1, 0.2, 0.29, 0.31, 0.45, 0.59, 0.61, 0.7, 0.8, 0.9)
LITTLE = 1e-3


# ----------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------

def near(value, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which would pass any femtojoule."""
    return pytest.approx(value, rel=rel, abs=0)


def held(expected, shares=SHARES):
    """Columns with every node at its logic level through every cycle."""
    cycles = len(next(iter(expected.values())))
    columns = {"time": [(cycle + share) * PERIOD for cycle in range(cycles) for share in shares]}
    for node, bits in expected.items():
        columns[f"v({node})"] = [VDD * bits[cycle] for cycle in range(cycles) for _ in shares]
    return columns


def put(columns, node, cycle, share, level):
    """One sample of a node, as a share of VDD."""
    columns[f"v({node})"][cycle * len(SHARES) + SHARES.index(share)] = level * VDD


def inverter(bits):
    circuit = gates.Circuit("pair", {"a": list(bits)}, [])
    circuit.add("INV", "rc_ninv_1", {"A": "a", "Y": "y"})
    return circuit


def data_file(path, circuit, cycles=None, skip=()):
    """A wrdata file of the circuit at 100 MHz, as ngspice writes it with numdgt=9."""
    cycles = circuit.cycles() if cycles is None else cycles
    expected = circuit.expected()
    names = ["v(pc)", "v(pcb)"] + [f"v({node})" for node in circuit.checks()]
    names += [current for instance in circuit.instances for current in gates.ammeters(instance)]
    names = [name for name in names if name not in skip]
    rows = []
    for cycle in range(cycles):
        for share in (0.0, 0.1, 0.3, 0.45, 0.6, 0.8):
            row = {name: 0.0 for name in names}
            row.update({f"v({node})": VDD * expected[node][cycle] for node in circuit.checks()})
            rows.append([(cycle + share) * PERIOD] + [row[name] for name in names])
    rows.append([cycles * PERIOD] + rows[-1][1:])
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------
# Levels at the limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bit, level, wrong", [
    (1, gates.HIGH - LITTLE, 1),
    (1, gates.HIGH + LITTLE, 0),
    (0, gates.LOW + LITTLE, 1),
    (0, gates.LOW - LITTLE, 0),
])
def test_level_just_past_limit(bit, level, wrong):
    expected = {"y": [1 - bit, bit, 1 - bit]}
    columns = held(expected)
    put(columns, "y", 1, 0.45, level)
    count, nodes, lowest, highest = gates.levels(columns, expected, ["y"], VDD, PERIOD)
    assert count == wrong
    assert nodes == ({"y": 1} if wrong else {})
    worst = lowest if bit else highest
    assert (worst.share, worst.node, worst.cycle) == (near(level), "y", 1)


def test_wrong_cycle_counted_once_over_nodes():
    expected = {"y": [1, 0, 1], "z": [0, 1, 0]}
    columns = held(expected)
    put(columns, "y", 2, 0.45, 0.5)
    put(columns, "z", 2, 0.31, 0.5)
    count, nodes, _, _ = gates.levels(columns, expected, ["y", "z"], VDD, PERIOD)
    assert count == 1
    assert nodes == {"y": 1, "z": 1}


# ----------------------------------------------------------------------
# Worst level, its node and its cycle
# ----------------------------------------------------------------------

EXPECTED = {"y": [1, 0, 1, 0], "z": [0, 1, 0, 1]}


@pytest.mark.parametrize("deviations, worst", [
    ([("y", 0, 0.95), ("y", 2, 0.92)], ("y", 2, 0.92)),
    ([("y", 0, 0.92), ("y", 2, 0.95)], ("y", 0, 0.92)),
    ([("y", 0, 0.93), ("z", 1, 0.96)], ("y", 0, 0.93)),
    ([("y", 0, 0.96), ("z", 1, 0.93)], ("z", 1, 0.93)),
])
def test_lowest_one_names_node_and_cycle(deviations, worst):
    columns = held(EXPECTED)
    for node, cycle, level in deviations:
        put(columns, node, cycle, 0.45, level)
    _, _, lowest, _ = gates.levels(columns, EXPECTED, ["y", "z"], VDD, PERIOD)
    assert (lowest.node, lowest.cycle, lowest.share) == (worst[0], worst[1], near(worst[2]))


@pytest.mark.parametrize("deviations, worst", [
    ([("y", 1, 0.04), ("y", 3, 0.07)], ("y", 3, 0.07)),
    ([("y", 1, 0.07), ("y", 3, 0.04)], ("y", 1, 0.07)),
    ([("y", 1, 0.06), ("z", 0, 0.03)], ("y", 1, 0.06)),
    ([("y", 1, 0.03), ("z", 0, 0.06)], ("z", 0, 0.06)),
])
def test_highest_zero_names_node_and_cycle(deviations, worst):
    columns = held(EXPECTED)
    for node, cycle, level in deviations:
        put(columns, node, cycle, 0.45, level)
    _, _, _, highest = gates.levels(columns, EXPECTED, ["y", "z"], VDD, PERIOD)
    assert (highest.node, highest.cycle, highest.share) == (worst[0], worst[1], near(worst[2]))


@pytest.mark.parametrize("share, counted", [(0.2, False), (0.29, False), (0.31, True), (0.59, True),
                                            (0.61, False), (0.7, False)])
def test_only_flat_top_counts(share, counted):
    expected = {"y": [0, 1, 0], "z": [1, 0, 1]}
    columns = held(expected)
    put(columns, "y", 1, share, 0.5)
    put(columns, "z", 1, share, 0.5)
    count, nodes, lowest, highest = gates.levels(columns, expected, ["y", "z"], VDD, PERIOD)
    if counted:
        assert (count, nodes) == (1, {"y": 1, "z": 1})
        assert (lowest.node, lowest.cycle, lowest.share) == ("y", 1, near(0.5))
        assert (highest.node, highest.cycle, highest.share) == ("z", 1, near(0.5))
    else:
        assert (count, nodes) == (0, {})
        assert lowest.share == near(1.0) and highest.share == near(0.0)


def test_windows_hold_flat_top_only():
    times = held({"y": [0, 0, 0]})["time"]
    found = gates.windows(times, PERIOD, 2)
    assert [[round(times[index] / PERIOD - cycle, 6) for index in points] for cycle, points in enumerate(found)] \
        == [[0.31, 0.45, 0.59]] * 2


def test_cycle_without_flat_top_fails():
    columns = held({"y": [1, 0, 1]})
    kept = SHARES.index(0.29) + 2 * len(SHARES)
    columns = {name: values[:kept] for name, values in columns.items()}
    with pytest.raises(gates.StudyError, match="no time point on the flat top of cycle 2"):
        gates.levels(columns, {"y": [1, 0, 1]}, ["y"], VDD, PERIOD)


# ----------------------------------------------------------------------
# Energy and charge from synthetic currents
# ----------------------------------------------------------------------
# PC is a trapezoid and PCB its complement. Each current is a triangle
# whose corners are samples and whose supply is flat under it, so the
# trapezoidal integral is exact.

ENERGY_SHARES = (0.0, 0.1, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95)
BASE          = 0.1 * PERIOD
PC_IN         = 10e-6
PC_BACK       = 4e-6
PCB_IN        = 2e-6
VDD_IN        = 3e-6
FIRST_SCALE   = 3.0


def clock(share):
    if share <= 0.1 or share >= 0.8:
        return 0.0
    if share < 0.3:
        return VDD * (share - 0.1) / 0.2
    if share <= 0.6:
        return VDD
    return VDD * (0.8 - share) / 0.2


def triangles(share):
    """Currents into the cell from PC, PCB and VDD at one share of the period."""
    peaks = {0.35: (PC_IN, 0, 0), 0.5: (-PC_BACK, 0, 0), 0.7: (0, 0, VDD_IN), 0.9: (0, PCB_IN, 0)}
    return peaks.get(share, (0, 0, 0))


def energy_columns(cycles, sign=1.0):
    columns = {name: [] for name in ("time", "v(pc)", "v(pcb)", "i(vpc_cell)", "i(vpcb_cell)", "i(vvdd_cell)")}
    for cycle in range(cycles):
        scale = sign * (FIRST_SCALE if cycle == 0 else 1.0)
        for share in ENERGY_SHARES:
            pc, pcb, vdd = triangles(share)
            columns["time"].append((cycle + share) * PERIOD)
            columns["v(pc)"].append(clock(share))
            columns["v(pcb)"].append(VDD - clock(share))
            columns["i(vpc_cell)"].append(scale * pc)
            columns["i(vpcb_cell)"].append(scale * pcb)
            columns["i(vvdd_cell)"].append(scale * vdd)
    for name, values in columns.items():
        values.append(cycles * PERIOD if name == "time" else values[0])
    return columns


def energy_circuit(cycles):
    circuit = gates.Circuit("energy", {"a": [0] * cycles}, [])
    circuit.instances.append(gates.Instance("CELL", "rc_ninv_1", {"A": "a", "Y": "y"}))
    return circuit


def test_energy_and_charge_of_known_waveforms():
    energy, charge = gates.energies(energy_columns(4), energy_circuit(4), PERIOD, VDD)
    pc_in, pc_back = PC_IN * BASE / 2, PC_BACK * BASE / 2
    pcb_in, vdd_in = PCB_IN * BASE / 2, VDD_IN * 2 * BASE / 2
    assert energy["CELL"]["PC"] == near(VDD * (pc_in - pc_back), rel=1e-9)
    assert energy["CELL"]["PCB"] == near(VDD * pcb_in, rel=1e-9)
    assert energy["CELL"]["VDD"] == near(VDD * vdd_in, rel=1e-9)
    assert charge["CELL"] == near({"PC": pc_in, "PCB": pcb_in, "VDD": vdd_in}, rel=1e-9)


def test_returned_current_lowers_energy_only():
    energy, charge = gates.energies(energy_columns(3), energy_circuit(3), PERIOD, VDD)
    assert energy["CELL"]["PC"] == near(3.6e-15, rel=1e-9)
    assert charge["CELL"]["PC"] == near(5e-15, rel=1e-9)


def test_current_out_of_cell_is_negative_energy():
    energy, charge = gates.energies(energy_columns(3, sign=-1.0), energy_circuit(3), PERIOD, VDD)
    assert energy["CELL"]["PC"] == near(-3.6e-15, rel=1e-9)
    assert energy["CELL"]["PCB"] < 0 and energy["CELL"]["VDD"] < 0
    assert charge["CELL"]["PC"] == near(2e-15, rel=1e-9)
    assert charge["CELL"]["PCB"] == 0.0 and charge["CELL"]["VDD"] == 0.0


def test_cycle_zero_left_out():
    default, _ = gates.energies(energy_columns(4), energy_circuit(4), PERIOD, VDD)
    every, _ = gates.energies(energy_columns(4), energy_circuit(4), PERIOD, VDD, first=0)
    scaled = {supply: value * (FIRST_SCALE + 3) / 4 for supply, value in default["CELL"].items()}
    assert every["CELL"] == near(scaled, rel=1e-9)


def test_one_cycle_has_no_whole_cycle_after_the_first():
    with pytest.raises(gates.StudyError, match="no whole cycle after cycle 1"):
        gates.energies(energy_columns(1), energy_circuit(1), PERIOD, VDD)


# ----------------------------------------------------------------------
# Adiabatic loss of an R-C load, by ngspice
# ----------------------------------------------------------------------
# R, C and the ramp are those of rc_ramp.spice. The loss per edge of a
# linear ramp of duration T into R-C, with the load settled at both ends,
# is C V^2 (tau/T) (1 - (tau/T) (1 - exp(-T/tau))).

RC_R      = 10e3
RC_C      = 20e-15
RC_RAMP   = (gates.RISE[1] - gates.RISE[0]) * PERIOD
RC_CYCLES = 5


def rc_loss():
    ratio = RC_R * RC_C / RC_RAMP
    return 2 * RC_C * VDD ** 2 * ratio * (1 - ratio * (1 - math.exp(-1 / ratio)))


def test_rc_deck_states_its_solver():
    text = (CASES / "rc_ramp.spice").read_text()
    assert re.search(r"^\.options .*method=gear", text, re.M) and re.search(r"^\.options .*trtol=1\b", text, re.M)
    seconds = lambda field: float(field[:-1]) * {"p": 1e-12, "n": 1e-9}[field[-1]]
    _, stop, _, largest = re.search(r"^\.tran (\S+) (\S+) (\S+) (\S+)$", text, re.M).groups()
    assert seconds(largest) <= PERIOD / 2000 * (1 + 1e-9)
    assert seconds(stop) == near(RC_CYCLES * PERIOD)
    timing = re.search(r"^VPC .*PULSE\(0 \{vdd\} (.*)\)$", text, re.M).group(1).split()
    clocks = re.search(r"PULSE\(0 \{vdd\} (.*)\)", gates.clocks(PERIOD)).group(1).split()
    assert [seconds(field) for field in timing] == [near(float(field)) for field in clocks]
    assert seconds(timing[1]) == near(RC_RAMP)


def test_rc_loss_against_closed_form(tmp_path):
    path = gates.simulate(tmp_path, (CASES / "rc_ramp.spice").read_text())
    names = ["v(pc)", "v(pcb)", "i(vpc_rc)", "i(vpcb_rc)", "i(vvdd_rc)"]
    circuit = gates.Circuit("rc", {"a": [0] * RC_CYCLES}, [gates.Instance("RC", "rc_ninv_1", {})])
    energy, charge = gates.energies(read_wrdata(path, names), circuit, PERIOD, VDD)
    assert rc_loss() == near(5.184e-15, rel=1e-3)
    assert energy["RC"]["PC"] == near(rc_loss(), rel=0.02)
    assert charge["RC"]["PC"] == near(RC_C * VDD, rel=0.01)
    assert energy["RC"]["PCB"] == 0.0 and energy["RC"]["VDD"] == 0.0


# ----------------------------------------------------------------------
# Judgement of wrdata files
# ----------------------------------------------------------------------

def test_judge_reads_a_complete_file(tmp_path):
    circuit = inverter([0, 1, 1, 0])
    result = gates.judge(data_file(tmp_path / "run.data", circuit), circuit, "tt", MHZ)
    assert (result.wrong, result.wrong_nodes) == (0, {})
    assert result.margin == near(0.1)
    assert result.energy == {"PC": 0.0, "PCB": 0.0, "VDD": 0.0}


def test_judge_missing_file_fails(tmp_path):
    with pytest.raises(gates.StudyError, match="run.data"):
        gates.judge(tmp_path / "run.data", inverter([0, 1, 1, 0]), "tt", MHZ)


@pytest.mark.parametrize("garble, message", [
    (lambda line: line.replace("e-", "x-", 1), "not a number"),
    (lambda line: line.rsplit(" ", 1)[0], "fields where the header has"),
    (lambda line: "", "fields where the header has"),
])
def test_judge_garbled_line_fails(tmp_path, garble, message):
    circuit = inverter([0, 1, 1, 0])
    path = data_file(tmp_path / "run.data", circuit)
    lines = path.read_text().splitlines()
    lines[7] = garble(lines[7])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gates.StudyError, match=f":8: .*{message}"):
        gates.judge(path, circuit, "tt", MHZ)


@pytest.mark.parametrize("vector", ["v(pc)", "v(pcb)", "v(y)", "i(vpc_inv)", "i(vpcb_inv)", "i(vvdd_inv)"])
def test_judge_missing_vector_fails(tmp_path, vector):
    circuit = inverter([0, 1, 1, 0])
    path = data_file(tmp_path / "run.data", circuit, skip=(vector,))
    with pytest.raises(gates.StudyError, match=re.escape(f"no vector {vector}")):
        gates.judge(path, circuit, "tt", MHZ)


def test_judge_run_stopped_early_fails(tmp_path):
    circuit = inverter([0, 1, 1, 0])
    path = data_file(tmp_path / "run.data", circuit, cycles=3)
    with pytest.raises(gates.StudyError, match="the run stops at 3e-08 s, before 4e-08 s"):
        gates.judge(path, circuit, "tt", MHZ)


def test_judge_stop_rounded_above_last_point(tmp_path):
    circuit = inverter([0, 1, 1, 0, 0, 1])
    result = gates.judge(data_file(tmp_path / "run.data", circuit), circuit, "tt", MHZ)
    assert result.wrong == 0


# ----------------------------------------------------------------------
# ngspice runs that fail
# ----------------------------------------------------------------------

CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata run.data v(y)
quit
.endc
.end
"""

GOOD = "divider\nV1 a 0 1\nR1 a y 1k\nC1 y 0 1p\n.tran 1n 10n\n"


def test_simulate_returns_data(tmp_path):
    path = gates.simulate(tmp_path, GOOD + CONTROL)
    assert path == tmp_path / "run.data" and read_wrdata(path, ["v(y)"])["time"][-1] == near(10e-9)


@pytest.mark.parametrize("text", [
    GOOD.replace("C1 y 0 1p", "M1 y a 0 0 nokit_nmos w=1u l=1u") + CONTROL,
    GOOD.replace("C1 y 0 1p", "X1 y a 0 nokit_cell") + CONTROL,
    GOOD.replace("V1 a 0 1", ".lib /nonexistent/nokit.lib mos_tt\nV1 a 0 1") + CONTROL,
    GOOD.replace("V1 a 0 1", ".include /nonexistent/nokit.spice\nV1 a 0 1") + CONTROL,
    GOOD.replace("V1 a 0 1", "V1 a 0 {nokit}") + CONTROL,
    GOOD.replace(".tran 1n 10n", ".tran abc") + CONTROL,
    GOOD + CONTROL.replace("v(y)", "v(nokit)"),
    GOOD + CONTROL.replace("run\n", "run\necho doAnalyses: TRAN:  Timestep too small\n"),
], ids=["model", "subcircuit", "library", "include", "parameter", "tran", "vector", "timestep"])
def test_simulate_rejected_deck_fails(tmp_path, text):
    with pytest.raises(gates.StudyError):
        gates.simulate(tmp_path, text)


def test_simulate_ignored_line_fails(tmp_path):
    with pytest.raises(gates.StudyError):
        gates.simulate(tmp_path, GOOD.replace("C1 y 0 1p", "C1 y") + CONTROL)


def test_simulate_without_data_fails(tmp_path):
    with pytest.raises(gates.StudyError, match="wrote no data"):
        gates.simulate(tmp_path, GOOD + CONTROL.replace("wrdata run.data v(y)\n", ""))


def test_simulate_time_out_fails(tmp_path):
    with pytest.raises(gates.StudyError, match="ran longer than 0.5 s"):
        gates.simulate(tmp_path, GOOD.replace(".tran 1n 10n", ".tran 1p 1 0 1p") + CONTROL, timeout=0.5)


def test_run_stopped_early_fails(tmp_path):
    circuit = study.base0_stage()
    circuit.sources = {"a": [0, 1, 1, 0, 0]}
    text = gates.deck(circuit, "tt", MHZ)
    text, count = re.subn(r"^\.tran (\S+) \S+", lambda found: f".tran {found.group(1)} 3.5e-08", text, flags=re.M)
    assert count == 1
    path = gates.simulate(tmp_path, text)
    with pytest.raises(gates.StudyError, match="the run stops at 3.5e-08 s, before 5e-08 s"):
        gates.judge(path, circuit, "tt", MHZ)


OPERATING = """\
divider
V1 a 0 1.2
R1 a y 1k
R2 y 0 3k
.control
op
print v(y) i(v1)
quit
.endc
.end
"""


def test_operating_point_values(tmp_path):
    found = gates.operating_point(tmp_path, OPERATING, ("v(y)", "i(v1)"))
    assert found == {"v(y)": near(0.9), "i(v1)": near(-0.3e-3)}


def test_operating_point_missing_value_fails(tmp_path):
    with pytest.raises(gates.StudyError, match=re.escape("printed no v(nokit)")):
        gates.operating_point(tmp_path, OPERATING, ("v(y)", "v(nokit)"))


def test_operating_point_rejected_deck_fails(tmp_path):
    with pytest.raises(gates.StudyError):
        gates.operating_point(tmp_path, OPERATING.replace("R2 y 0 3k", "X2 y 0 nokit_cell"), ("v(y)",))


# ----------------------------------------------------------------------
# Sizes, patterns, circuits and decks
# ----------------------------------------------------------------------

CELL = """\
.subckt rc_test_1 A PC PCB Y VDD VSS
XMP Y PC VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN Y A  PCB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends rc_test_1
"""


def test_resize_one_device():
    text = gates.resize(CELL, "XMN", 0.55, 0.2)
    assert gates.size(text, "XMN") == (0.55, 0.2)
    assert gates.size(text, "XMP") == (0.15, 0.13)


@pytest.mark.parametrize("device, count", [("XMC", 0), ("XM", 0), ("XMN", 2)])
def test_resize_absent_or_twice_fails(device, count):
    text = CELL.replace(".ends", "XMN Y A PCB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1\n.ends")
    with pytest.raises(gates.StudyError, match=f"^{count} lines of device {device}, not one$"):
        gates.resize(text if count == 2 else CELL, device, 0.4, 0.13)


def test_size_of_absent_device_fails():
    with pytest.raises(gates.StudyError, match="0 lines of device XMC"):
        gates.size(CELL, "XMC")


def test_size_of_device_twice_fails():
    text = CELL.replace(".ends", "XMN Y A PCB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1\n.ends")
    with pytest.raises(gates.StudyError):
        gates.size(text, "XMN")


def test_pattern_holds_every_pair():
    bits = gates.pattern()
    assert len(bits) == gates.BITS and bits == gates.pattern()
    assert {pair for pair in zip(bits, bits[1:])} == {(0, 0), (0, 1), (1, 0), (1, 1)}


@pytest.mark.parametrize("count", [0, 1, 2, 3])
def test_pattern_lacking_a_pair_fails(count):
    with pytest.raises(gates.StudyError, match=f"the {count} bits of seed 1 lack a pair of neighbours"):
        gates.pattern(count)


def test_pattern_seed_lacking_a_pair_fails():
    def pairs(seed):
        generator = random.Random(seed)
        bits = [generator.randrange(2) for _ in range(6)]
        return len(set(zip(bits, bits[1:])))

    lacking = next(seed for seed in range(100) if pairs(seed) < 4)
    holding = next(seed for seed in range(100) if pairs(seed) == 4)
    with pytest.raises(gates.StudyError, match=f"the 6 bits of seed {lacking} lack a pair of neighbours"):
        gates.pattern(6, lacking)
    assert len(gates.pattern(6, holding)) == 6


def test_expected_of_o21ai_vectors():
    values = study.o21ai().expected()
    assert values["y"][:8] == [1, 1, 1, 0, 1, 0, 1, 0]
    assert values["b1_n"][:8] == [1, 0, 1, 0, 1, 0, 1, 0]
    assert values["load"] == [1 - bit for bit in values["y"]]


def test_expected_of_base0_stage():
    circuit = study.base0_stage()
    values = circuit.expected()
    assert values["a_n"] == values["y"] == [1 - bit for bit in values["a"]]
    assert values["load"] == values["a"]
    assert circuit.checks() == ["a_n", "y", "load"]


def test_expected_input_driven_by_nothing_fails():
    circuit = gates.Circuit("backwards", {"a": [0, 1]}, [])
    circuit.add("LOAD", "rc_ninv_1", {"A": "y", "Y": "load"})
    circuit.add("DUT", "rc_ninv_1", {"A": "a", "Y": "y"})
    with pytest.raises(gates.StudyError, match="backwards: LOAD.A is driven by nothing before it"):
        circuit.expected()


def test_sources_of_unequal_length_fail():
    circuit = gates.Circuit("unequal", {"a": [0, 1], "b": [0, 1, 1]}, [])
    with pytest.raises(gates.StudyError, match="unequal: sources of unequal length"):
        circuit.cycles()


def test_unknown_cell_fails():
    with pytest.raises(gates.StudyError, match="rc_nokit_1 is no form of a library cell"):
        gates.family("rc_nokit_1")
    with pytest.raises(gates.StudyError, match="no schematic of rc_nokit_1"):
        gates.cell_file("rc_nokit_1")


def test_deck_unknown_corner_fails():
    with pytest.raises(gates.StudyError, match="no corner ff"):
        gates.deck(study.base0_stage(), "ff", MHZ)


def test_deck_open_port_fails():
    circuit = gates.Circuit("open", {"a": [0, 1]}, [])
    circuit.add("DUT", "rc_tginv0_1", {"A": "a", "Y": "y"})
    with pytest.raises(gates.StudyError, match="open: DUT leaves port A_N of rc_tginv0_1 open"):
        gates.deck(circuit, "tt", MHZ)


def test_deck_ammeters_face_the_cell():
    text = gates.deck(study.base0_stage(sizes={"XMN": (0.55, 0.13)}), "tt", MHZ)
    for supply in ("pc", "pcb", "vdd"):
        assert re.search(rf"^V{supply}_dut\s+{supply}\s+{supply}_dut\s+0$", text, re.M)
    assert re.search(r"^XDUT\s+a a_n pc_dut pcb_dut y vdd_dut 0 rc_tginv0_1_dut$", text, re.M)
    assert re.search(r"^XMN Y A_N PC  VSS sg13_lv_nmos w=0.55u  l=0.13u", text, re.M)
    assert re.search(r"^\.options method=gear trtol=1 ", text, re.M)
    assert re.search(r"^\.tran 5e-12 2e-07 0 5e-12$", text, re.M)


# ----------------------------------------------------------------------
# Small runs with the study's cells
# ----------------------------------------------------------------------

def test_second_calculation(tmp_path):
    measured, capacitor = study.second_calculation(tmp_path)
    assert capacitor == near(study.SECOND_LOAD * VDD ** 2)
    assert 1.0 <= measured / capacitor <= 1.35


def test_base0_stage_run(tmp_path):
    circuit = study.base0_stage()
    circuit.sources = {"a": [0, 1, 1, 0, 0]}
    result = gates.run(tmp_path, circuit, "tt", MHZ, keep=True)
    figures = [result.lowest_one.share, result.highest_zero.share, result.margin]
    figures += [value for table in (result.energies, result.charges) for cell in table.values()
                for value in cell.values()]
    assert all(math.isfinite(value) for value in figures)
    assert (result.wrong, result.wrong_nodes) == (0, {})
    assert result.margin > 0 and result.measured == result.energies["DUT"]

    expected = circuit.expected()
    columns = read_wrdata(tmp_path / "run.data", [f"v({node})" for node in circuit.checks()])
    tops = gates.windows(columns["time"], PERIOD, circuit.cycles())
    for node in circuit.checks():
        judged = [round(sum(columns[f"v({node})"][index] for index in points) / len(points) / VDD)
                  for points in tops]
        assert judged == expected[node], node


# ----------------------------------------------------------------------
# Decks and drive table
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", list(study.COMPOSITIONS))
def test_deck_states_solver_and_step(name):
    circuit = study.COMPOSITIONS[name]()
    for points in (gates.POINTS, gates.POINTS * 5):
        text = gates.deck(circuit, "ss", 10, points)
        assert ".options method=gear trtol=1 " in text
        period = 1e-7
        step = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", text, re.M)
        assert float(step.group(3)) == near(period / points)
        assert float(step.group(2)) == near(circuit.cycles() * period)


def test_edges_of_np_into_tg():
    assert study.edges(study.np_into_tg()) == {
        ("rc_ninv_1", "A", "rc_pinv_1"), ("rc_pinv_1", "A", "rc_tginv0_1"), ("rc_pinv_1", "A", "rc_ninv_1"),
        ("rc_ninv_1", "A_N", "rc_tginv0_1"), ("rc_tginv0_1", "A", "rc_ninv_1")}


def outcome_of(wrong_at):
    """A stand-in Result per condition, wrong where the condition is listed."""
    chunk = []
    for condition in study.CONDITIONS:
        if wrong_at.get(condition) == "failed":
            chunk.append("ngspice returned 1")
            continue
        chunk.append(gates.Result(wrong_at.get(condition, 0), {}, None, None, {}, {}, ()))
    return chunk


@pytest.mark.parametrize("order", [("np_chain", "np_into_tg"), ("np_into_tg", "np_chain")])
def test_drive_table_names_the_wrong_composition(order):
    results = {"np_chain": outcome_of({}), "np_into_tg": outcome_of({("ss", 100): 11})}
    outcome = {name: (study.COMPOSITIONS[name](), results[name]) for name in order}
    rows = {(row[0], row[1]): row[2:] for row in study.drive_rows(outcome)}
    assert rows["rc_ninv_1", "rc_pinv_1 A"] == ["no", "np_chain", "np_into_tg (ss 100 MHz)"]
    assert rows["rc_pinv_1", "rc_tginv0_1 A"] == ["no", "-", "np_into_tg (ss 100 MHz)"]


def test_drive_table_counts_a_failed_run_as_wrong():
    outcome = {"np_chain": (study.np_chain(), outcome_of({("tt", 1): "failed"}))}
    rows = {(row[0], row[1]): row[2:] for row in study.drive_rows(outcome)}
    assert rows["rc_pinv_1", "rc_ninv_1 A"] == ["no", "-", "np_chain (tt 1 MHz)"]


def test_drive_table_right_everywhere():
    outcome = {"np_chain": (study.np_chain(), outcome_of({}))}
    rows = {(row[0], row[1]): row[2:] for row in study.drive_rows(outcome)}
    assert rows["rc_ninv_1", "rc_pinv_1 A"] == ["yes", "np_chain", "-"]


# ----------------------------------------------------------------------
# Worst margin of a row
# ----------------------------------------------------------------------

def result_of(lowest_one, highest_zero, wrong=0):
    return gates.Result(wrong, {}, gates.Level(lowest_one, "y", 0), gates.Level(highest_zero, "y", 1), {}, {}, ())


@pytest.mark.parametrize("lowest_one, highest_zero, margin", [(0.95, 0.02, 0.05), (0.99, 0.07, 0.03)])
def test_margin_is_the_lesser_side(lowest_one, highest_zero, margin):
    assert result_of(lowest_one, highest_zero).margin == near(margin)


@pytest.mark.parametrize("first, second, worst", [((0.95, 0.0), (0.92, 0.0), 1), ((0.92, 0.0), (0.95, 0.0), 0)])
def test_summary_takes_the_worst_condition(first, second, worst):
    results = [result_of(*first, wrong=1), result_of(*second, wrong=2)]
    assert study.summary(results) == (3, worst)


def test_summary_of_a_failed_run_fails():
    assert study.summary([result_of(0.95, 0.0), "ngspice returned 1"]) == (None, "ngspice returned 1")


def test_table_of_a_failed_run_keeps_its_columns():
    rows = study.condition_rows(("rc_tginv0_1",), ["ngspice returned 1"] * len(study.CONDITIONS))
    text = study.rst(["cell"] + study.CONDITION_HEADER, rows)
    assert text.count("failed") == len(study.CONDITIONS)


def test_table_with_a_short_row_fails():
    with pytest.raises(ValueError, match="a row of 1 cells under 2 headings"):
        study.rst(["cell", "wrong"], [["rc_tginv0_1"]])
