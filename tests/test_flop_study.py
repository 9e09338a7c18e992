# ======================================================================
# test_flop_study.py   chains, decks and judgement of the flip-flop study
# ======================================================================

import re

import pytest

from librampcell.characterise.measure import read_wrdata
from librampcell.clocks import PHASES, Park
from studies.flop import flop, run
from studies.gates.gates import StudyError

PERIOD      = 1e-6
VDD         = flop.CORNERS["tt"].vdd
LITTLE      = 1e-3

# Samples of every cycle, as shares of the period, and PC's level there
SHARES      = (0.0, 0.2, 0.35, 0.45, 0.55, 0.7, 0.85, 0.95)
TOP_SHARES  = (0.35, 0.45, 0.55)

# Park at PC's ramp, 0.05 of the period after its rise in the park cycle
PARK_SHARE  = 0.05
PARK_LENGTH = 4e-6
FRACTIONS   = (0.0, 0.1, 0.3, 0.4, 0.6, 0.8, 1.0)
QUIET_FROM  = 0.4
BUSY        = 1e-3

# Phase levels at the park moment, read off the trapezoids
PARK_VOLTS  = {"VDD": VDD, "PC": 0.25 * VDD, "PC90": 0.0, "PCB": 0.75 * VDD, "PC270": VDD}


def near(value, rel=1e-6):
    return pytest.approx(value, rel=rel, abs=0)


def pulse(share):
    """PC at a share of its cycle: up from 0.1 to 0.3, down from 0.6 to 0.8."""
    if share <= 0.1 or share >= 0.8:
        return 0.0
    if share < 0.3:
        return (share - 0.1) / 0.2
    if share <= 0.6:
        return 1.0
    return (0.8 - share) / 0.2


def pair(bits=(0, 1, 1, 0, 1, 0)):
    """Two rc_dff_1 in a row, both judged; q_f0 is D one cycle late and q_f1 two."""
    return flop.Chain("pair", {"d": list(bits)},
                      [flop.Flop("f0", "rc_dff_1", "d"), flop.Flop("f1", "rc_dff_1", "q_f0")])


def outputs(chain):
    return [f"v(q_{item.name}{end})" for item in chain.flops for end in ("", "_n")]


def ammeters(chain):
    names = [f"i(v{supply.lower()}_{item.name})" for item in chain.flops for supply in flop.SUPPLIES]
    names += [f"i(v{supply}_l_q_{item.name}{end})" for item in chain.flops for end in ("", "_n")
              for supply in ("pc", "pcb")]
    return names


def quiet(names):
    """Current of each ammeter over the second half of the park, each its own."""
    return {name: (index + 1) * 1e-12 * (-1) ** index for index, name in enumerate(names)}


def data_file(path, chain, changes=None, park=False, skip=(), cut=0):
    """A wrdata file of ideal base-0 outputs, as ngspice writes it with numdgt=9.

    changes maps (node, cycle, share) to a level as a share of VDD. With a
    park, every value is held at its park moment and the currents step to
    their quiet values from QUIET_FROM of the park on.
    """
    changes = changes or {}
    cycles = chain.cycles()
    expected = chain.expected()
    names = [name for name in outputs(chain) + ammeters(chain) if name not in skip]
    currents = quiet(ammeters(chain))

    rows = [((cycle + share) * PERIOD, cycle, share, None) for cycle in range(cycles) for share in SHARES]
    rows.append((cycles * PERIOD, cycles - 1, 1.0, None))
    if park:
        cycle = flop.park_cycle(chain)
        share = 0.1 + PARK_SHARE
        at = (cycle + share) * PERIOD
        rows = [(moment + PARK_LENGTH if moment > at else moment, *rest) for moment, *rest in rows]
        rows += [(at + fraction * PARK_LENGTH, cycle, share, fraction) for fraction in FRACTIONS]
        rows.sort()

    lines = [" ".join(["time"] + names)]
    for moment, cycle, share, fraction in rows:
        values = {}
        for item in chain.flops:
            node = f"q_{item.name}"
            bit = expected[node][cycle]
            values[f"v({node})"] = VDD * pulse(share) * (bit or 0)
            values[f"v({node}_n)"] = VDD * pulse(share) * (0 if bit is None else 1 - bit)
        for node, at_cycle, at_share in changes:
            if (at_cycle, at_share) == (cycle, share) and fraction is None:
                values[f"v({node})"] = VDD * changes[node, at_cycle, at_share]
        for name in ammeters(chain):
            values[name] = currents[name] if fraction is not None and fraction >= QUIET_FROM else BUSY
        lines.append(" ".join(f"{value:.9e}" for value in [moment] + [values[name] for name in names]))
    path.write_text("\n".join(lines[:len(lines) - cut]) + "\n")
    return path


def parked():
    return flop.Condition(park=(PARK_SHARE, PARK_LENGTH))


# ----------------------------------------------------------------------
# Levels at the limits
# ----------------------------------------------------------------------
# In pair(), q_f0 is 1 in cycle 2 and 0 in cycle 4, so the node that
# carries the 1 is q_f0 in cycle 2 and q_f0_n in cycle 4.

@pytest.mark.parametrize("node, cycle", [("q_f0", 2), ("q_f0_n", 4)])
@pytest.mark.parametrize("level, wrong", [(flop.HIGH + LITTLE, 0), (flop.HIGH - LITTLE, 1)])
def test_one_at_the_limit(tmp_path, node, cycle, level, wrong):
    chain = pair()
    path = data_file(tmp_path / "run.data", chain, {(node, cycle, 0.45): level})
    result = flop.judge(path, chain, flop.Condition())
    assert (result.bits, result.wrong, result.wrong_flops) == (9, wrong, {"f0": 1} if wrong else {})
    lowest = result.lowest_one
    assert (lowest.share, lowest.node, lowest.cycle) == (near(level), node, cycle)
    assert result.highest_zero.share == 0.0


@pytest.mark.parametrize("node, cycle", [("q_f0_n", 2), ("q_f0", 4)])
@pytest.mark.parametrize("level, wrong", [(flop.LOW - LITTLE, 0), (flop.LOW + LITTLE, 1)])
def test_zero_at_the_limit(tmp_path, node, cycle, level, wrong):
    chain = pair()
    path = data_file(tmp_path / "run.data", chain, {(node, cycle, 0.45): level})
    result = flop.judge(path, chain, flop.Condition())
    assert (result.bits, result.wrong, result.wrong_flops) == (9, wrong, {"f0": 1} if wrong else {})
    highest = result.highest_zero
    assert (highest.share, highest.node, highest.cycle) == (near(level), node, cycle)
    assert result.lowest_one.share == near(1.0)


def test_margin_of_a_clean_run(tmp_path):
    chain = pair()
    result = flop.judge(data_file(tmp_path / "run.data", chain), chain, flop.Condition())
    assert (result.bits, result.wrong, result.wrong_flops) == (9, 0, {})
    assert result.margin == near(0.1)
    assert result.highest_base.share == 0.0


@pytest.mark.parametrize("share", TOP_SHARES)
def test_every_top_sample_counts(tmp_path, share):
    chain = pair()
    path = data_file(tmp_path / "run.data", chain, {("q_f1", 3, share): 0.5, ("q_f1_n", 3, share): 0.05})
    result = flop.judge(path, chain, flop.Condition())
    assert (result.wrong, result.wrong_flops) == (1, {"f1": 1})
    assert (result.highest_zero.node, result.highest_zero.share) == ("q_f1_n", near(0.05))


@pytest.mark.parametrize("share", [0.2, 0.7, 0.85])
def test_ramps_and_low_level_do_not_judge_a_bit(tmp_path, share):
    chain = pair()
    path = data_file(tmp_path / "run.data", chain, {("q_f1", 3, share): 0.5})
    result = flop.judge(path, chain, flop.Condition())
    assert result.wrong == 0 and result.lowest_one.share == near(1.0)


# ----------------------------------------------------------------------
# Worst level, its node and its cycle
# ----------------------------------------------------------------------
# Each case holds two bits, the lower one visited first and then the
# higher one first.

@pytest.mark.parametrize("changes, worst", [
    ({("q_f0", 2, 0.45): 0.92, ("q_f0", 5, 0.35): 0.95}, ("q_f0", 2, 0.92)),
    ({("q_f0", 2, 0.45): 0.95, ("q_f0", 5, 0.35): 0.92}, ("q_f0", 5, 0.92)),
    ({("q_f0_n", 1, 0.55): 0.93, ("q_f1", 3, 0.45): 0.96}, ("q_f0_n", 1, 0.93)),
    ({("q_f0_n", 1, 0.55): 0.96, ("q_f1", 3, 0.45): 0.93}, ("q_f1", 3, 0.93)),
])
def test_lowest_one_names_node_and_cycle(tmp_path, changes, worst):
    chain = pair()
    result = flop.judge(data_file(tmp_path / "run.data", chain, changes), chain, flop.Condition())
    lowest = result.lowest_one
    assert (lowest.node, lowest.cycle, lowest.share) == (worst[0], worst[1], near(worst[2]))
    assert result.wrong == 0


@pytest.mark.parametrize("changes, worst", [
    ({("q_f0", 1, 0.45): 0.04, ("q_f0", 4, 0.55): 0.07}, ("q_f0", 4, 0.07)),
    ({("q_f0", 1, 0.45): 0.07, ("q_f0", 4, 0.55): 0.04}, ("q_f0", 1, 0.07)),
    ({("q_f0_n", 2, 0.35): 0.03, ("q_f1_n", 4, 0.45): 0.06}, ("q_f1_n", 4, 0.06)),
    ({("q_f0_n", 2, 0.35): 0.06, ("q_f1_n", 4, 0.45): 0.03}, ("q_f0_n", 2, 0.06)),
])
def test_highest_zero_names_node_and_cycle(tmp_path, changes, worst):
    chain = pair()
    result = flop.judge(data_file(tmp_path / "run.data", chain, changes), chain, flop.Condition())
    highest = result.highest_zero
    assert (highest.node, highest.cycle, highest.share) == (worst[0], worst[1], near(worst[2]))
    assert result.wrong == 0


def test_wrong_bits_counted_per_flop(tmp_path):
    chain = pair()
    changes = {("q_f0", 2, 0.45): 0.5, ("q_f0", 2, 0.55): 0.5, ("q_f1", 3, 0.35): 0.6, ("q_f1_n", 5, 0.35): 0.3,
               ("q_f1", 5, 0.45): 0.3}
    result = flop.judge(data_file(tmp_path / "run.data", chain, changes), chain, flop.Condition())
    assert (result.bits, result.wrong, result.wrong_flops) == (9, 3, {"f0": 1, "f1": 2})


# ----------------------------------------------------------------------
# Highest output while PC is low
# ----------------------------------------------------------------------
# PC is low from 0.8 of a cycle to 0.1 of the next, so the sample at 0.0
# belongs to the cycle before. The last cycle's low level runs past the
# end of the run and is not watched.

@pytest.mark.parametrize("changes, worst", [
    ({("q_f1_n", 3, 0.95): 0.3, ("q_f0", 4, 0.85): 0.2}, ("q_f1_n", 3, 0.3)),
    ({("q_f1_n", 3, 0.95): 0.2, ("q_f0", 4, 0.85): 0.3}, ("q_f0", 4, 0.3)),
    ({("q_f0", 4, 0.0): 0.25, ("q_f1", 2, 0.85): 0.1}, ("q_f0", 3, 0.25)),
    ({("q_f0_n", 2, 0.85): 0.15, ("q_f1", 5, 0.95): 0.4}, ("q_f0_n", 2, 0.15)),
])
def test_base_watch_names_output_and_cycle(tmp_path, changes, worst):
    chain = pair()
    result = flop.judge(data_file(tmp_path / "run.data", chain, changes), chain, flop.Condition())
    base = result.highest_base
    assert (base.node, base.cycle, base.share) == (worst[0], worst[1], near(worst[2]))
    assert (result.wrong, result.lowest_one.share, result.highest_zero.share) == (0, near(1.0), 0.0)


def test_base_watch_skips_cycles_without_a_bit(tmp_path):
    chain = pair()
    path = data_file(tmp_path / "run.data", chain, {("q_f1", 1, 0.95): 0.5, ("q_f0", 1, 0.85): 0.2})
    base = flop.judge(path, chain, flop.Condition()).highest_base
    assert (base.node, base.cycle, base.share) == ("q_f0", 1, near(0.2))


# ----------------------------------------------------------------------
# Judgement with a park
# ----------------------------------------------------------------------

def test_park_moves_the_windows(tmp_path):
    chain = pair()
    assert flop.park_cycle(chain) == 3
    changes = {("q_f1", 4, 0.35): 0.91, ("q_f0", 4, 0.45): 0.08, ("q_f1_n", 4, 0.85): 0.3}
    path = data_file(tmp_path / "run.data", chain, changes, park=True)
    result = flop.judge(path, chain, parked())
    assert (result.bits, result.wrong) == (9, 0)
    assert (result.lowest_one.node, result.lowest_one.cycle, result.lowest_one.share) == ("q_f1", 4, near(0.91))
    assert (result.highest_zero.node, result.highest_zero.cycle) == ("q_f0", 4)
    assert (result.highest_base.node, result.highest_base.cycle) == ("q_f1_n", 4)


def test_parked_run_without_its_park_stops_early(tmp_path):
    chain = pair()
    with pytest.raises(StudyError, match="the run stops at 6e-06 s, before 1e-05 s"):
        flop.judge(data_file(tmp_path / "run.data", chain), chain, parked())


# ----------------------------------------------------------------------
# Leakage over the park
# ----------------------------------------------------------------------
# Every current is constant over the second half of the park, so its
# mean power is the phase's park level times the current.

def hand_leakage(chain):
    currents = quiet(ammeters(chain))
    powers = {item.name: {supply: PARK_VOLTS[supply] * currents[f"i(v{supply.lower()}_{item.name})"]
                          for supply in flop.SUPPLIES} for item in chain.flops}
    loads = {item.name: {supply: sum(currents[f"i(v{supply.lower()}_l_q_{item.name}{end})"] for end in ("", "_n"))
                         for supply in ("PC", "PCB")} for item in chain.flops}
    return powers, loads


def test_leakage_of_constant_currents(tmp_path):
    chain = pair()
    condition = parked()
    clocks = condition.clocks()
    park = condition.parked(flop.park_cycle(chain))
    assert park == Park(near(3.15 * PERIOD), PARK_LENGTH)
    assert {supply: clocks.level(supply, park.at) for supply in PHASES} \
        == {supply: pytest.approx(PARK_VOLTS[supply], abs=1e-9) for supply in PHASES}
    path = data_file(tmp_path / "run.data", chain, park=True)
    columns = read_wrdata(path, outputs(chain) + ammeters(chain))
    powers, loads = flop.leakage(columns, chain, clocks, park)
    expected_powers, expected_loads = hand_leakage(chain)
    assert powers == {name: near(table) for name, table in expected_powers.items()}
    assert loads == {name: near(table) for name, table in expected_loads.items()}
    assert powers["f0"]["PC"] == near(0.3 * -2e-12)


def test_judge_reports_leakage_of_the_park(tmp_path):
    chain = pair()
    result = flop.judge(data_file(tmp_path / "run.data", chain, park=True), chain, parked())
    expected_powers, expected_loads = hand_leakage(chain)
    assert result.leakage == {name: near(table) for name, table in expected_powers.items()}
    assert result.loads == {name: near(table) for name, table in expected_loads.items()}


def test_run_from_a_later_cycle_has_no_leakage(tmp_path):
    chain = pair()
    condition = flop.Condition(park=(PARK_SHARE, PARK_LENGTH), since=2)
    result = flop.judge(data_file(tmp_path / "run.data", chain, park=True), chain, condition)
    assert (result.bits, result.leakage, result.loads) == (8, None, None)


# ----------------------------------------------------------------------
# Data that must fail
# ----------------------------------------------------------------------

@pytest.mark.parametrize("vector", ["v(q_f0)", "v(q_f1_n)"])
def test_missing_vector_fails(tmp_path, vector):
    chain = pair()
    path = data_file(tmp_path / "run.data", chain, skip=(vector,))
    with pytest.raises(StudyError, match=re.escape(f"no vector {vector}")):
        flop.judge(path, chain, flop.Condition())


@pytest.mark.parametrize("garble, message", [
    (lambda line: line.replace("e-", "x-", 1), "not a number"),
    (lambda line: line.replace(" ", " nan ", 1), "fields where the header has"),
    (lambda line: line.rsplit(" ", 1)[0], "fields where the header has"),
])
def test_garbled_line_fails(tmp_path, garble, message):
    chain = pair()
    path = data_file(tmp_path / "run.data", chain)
    lines = path.read_text().splitlines()
    lines[9] = garble(lines[9])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match=f":10: .*{message}"):
        flop.judge(path, chain, flop.Condition())


def test_infinite_value_fails(tmp_path):
    chain = pair()
    path = data_file(tmp_path / "run.data", chain)
    lines = path.read_text().splitlines()
    fields = lines[9].split()
    lines[9] = " ".join(fields[:1] + ["inf"] + fields[2:])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match=":10: a value is not finite"):
        flop.judge(path, chain, flop.Condition())


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(StudyError, match="run.data"):
        flop.judge(tmp_path / "run.data", pair(), flop.Condition())


def test_empty_data_file_fails(tmp_path):
    (tmp_path / "run.data").write_text("")
    with pytest.raises(StudyError, match="empty"):
        flop.judge(tmp_path / "run.data", pair(), flop.Condition())


@pytest.mark.parametrize("cut, stop", [(1, "5.95e-06"), (9, "4.95e-06")])
def test_run_stopped_early_fails(tmp_path, cut, stop):
    chain = pair()
    path = data_file(tmp_path / "run.data", chain, cut=cut)
    with pytest.raises(StudyError, match=f"the run stops at {stop} s, before 6e-06 s"):
        flop.judge(path, chain, flop.Condition())


def test_cycle_without_a_top_sample_fails(tmp_path):
    chain = pair()
    path = data_file(tmp_path / "run.data", chain)
    lines = path.read_text().splitlines()
    del lines[1 + 3 * len(SHARES) + 2:1 + 3 * len(SHARES) + 5]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match="no time point from 3.3e-06 to 3.6e-06 s"):
        flop.judge(path, chain, flop.Condition())


def test_chain_without_a_judged_bit_fails(tmp_path):
    chain = flop.Chain("short", {"d": [0, 1]}, [flop.Flop("f0", "rc_dff_1", "d", checked=False)])
    path = tmp_path / "run.data"
    path.write_text("time v(q_f0) v(q_f0_n)\n0 0 0\n1e-06 0 0\n2e-06 0 0\n")
    with pytest.raises(StudyError, match="short: no bit to judge"):
        flop.judge(path, chain, flop.Condition())


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def single(cell, bits=(0, 1, 1, 0, 1, 0, 0, 1)):
    """One flip-flop of a form, every input from an ideal pair."""
    controls = {control: control.lower() for control in flop.form(cell).controls}
    sources = {"d": list(bits), **{node: [bit ^ (index % 2) for index, bit in enumerate(bits)]
                                   for node in controls.values()}}
    return flop.Chain(cell, sources, [flop.Flop("f0", cell, "d", controls)])


def tran(text):
    found = re.findall(r"^\.tran (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    assert len(found) == 1
    return [float(field) for field in found[0]]


@pytest.mark.parametrize("cell", list(flop.FORMS))
def test_deck_of_every_form_states_its_solver(cell):
    chain = single(cell)
    for condition in (flop.Condition(), flop.Condition("ss", 100, points=5000),
                      flop.Condition("ff", 0.032, points=2400, park=(0.25, 1e-3))):
        text = flop.deck(chain, condition)
        assert re.search(r"^\.options method=gear trtol=1 ", text, re.M)
        period = 1e-6 / condition.mhz
        step, end, begin, largest = tran(text)
        assert largest == near(period / condition.points)
        assert step == near(period / condition.points)
        assert begin == 0.0
        assert end == near(chain.cycles() * period + (condition.park[1] if condition.park else 0.0))
        assert re.search(rf"^X{'f0':<9} .* {cell}$", text, re.M)


@pytest.mark.parametrize("condition", [flop.Condition(scale=1.2), flop.Condition(cap=3e-15),
                                       flop.Condition(skews=(("PCB", 0.05),), ramp=0.3)])
def test_deck_of_a_mixed_chain_states_its_solver(condition):
    chain = flop.mixed("mixed")
    text = flop.deck(chain, condition)
    assert re.search(r"^\.options method=gear trtol=1 ", text, re.M)
    assert tran(text)[3] == near(PERIOD / flop.POINTS)
    assert re.search(r"^\.temp 25$", text, re.M) and "mos_tt" in text


def test_deck_from_a_later_cycle():
    text = flop.deck(single("rc_dff_1"), flop.Condition(since=5, park=(0.5, 2e-6)))
    assert tran(text)[1:3] == [near(10e-6), near(7e-6)]


def test_deck_ammeters_face_the_flop():
    text = flop.deck(single("rc_dff_2p"), flop.Condition())
    for supply in ("vdd", "pc", "pcb"):
        assert re.search(rf"^V{supply}_f0\s+{supply}\s+{supply}_f0 0$", text, re.M)
    assert not re.search(r"^Vpc90_f0", text, re.M)
    assert re.search(r"^Xf0\s+d d_n pc_f0 pcb_f0 q_f0 q_f0_n vdd_f0 0 rc_dff_2p$", text, re.M)


def test_deck_step_coarser_than_2000_points_fails():
    with pytest.raises(StudyError, match="coarser than 1/2000"):
        flop.deck(single("rc_dff_1"), flop.Condition(points=1999))


@pytest.mark.parametrize("corner", ["fs", "TT", ""])
def test_deck_unknown_corner_fails(corner):
    with pytest.raises(StudyError, match=f"no corner {corner}"):
        flop.deck(single("rc_dff_1"), flop.Condition(corner=corner))


def test_deck_unknown_form_fails():
    chain = flop.Chain("nokit", {"d": [0, 1, 1, 0]}, [flop.Flop("f0", "rc_dff_9", "d")])
    with pytest.raises(StudyError, match="no flip-flop form rc_dff_9"):
        flop.deck(chain, flop.Condition())


def test_deck_missing_schematic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flop, "CELLS", tmp_path)
    with pytest.raises(StudyError, match="no schematic .*rc_dff_1.spice"):
        flop.deck(single("rc_dff_1"), flop.Condition())


def test_deck_open_port_fails(tmp_path, monkeypatch):
    text = (flop.CELLS / "rc_dff_1.spice").read_text()
    text, count = re.subn(r"^\.subckt rc_dff_1 D D_N ", ".subckt rc_dff_1 D D_N TE ", text, flags=re.M)
    assert count == 1
    (tmp_path / "rc_dff_1.spice").write_text(text)
    monkeypatch.setattr(flop, "CELLS", tmp_path)
    with pytest.raises(StudyError, match="rc_dff_1: f0 leaves port TE of rc_dff_1 open"):
        flop.deck(single("rc_dff_1"), flop.Condition())


def test_deck_undriven_control_fails():
    chain = flop.Chain("bare", {"d": [0, 1, 1, 0]}, [flop.Flop("f0", "rc_dfr_1", "d")])
    with pytest.raises(StudyError, match="bare: f0 leaves RESET undriven"):
        flop.deck(chain, flop.Condition())


# ----------------------------------------------------------------------
# Expected values
# ----------------------------------------------------------------------

def test_shift_takes_d_of_the_cycle_before():
    chain = pair((1, 0, 0, 1, 1, 0))
    assert chain.expected() == {"q_f0": [None, 1, 0, 0, 1, 1], "q_f1": [None, None, 1, 0, 0, 1]}
    assert chain.counted() == 9


def test_shift_chain_of_the_study():
    chain = flop.shift("shift", "rc_dff_2p", bits=10, stages=3)
    bits = chain.sources["d"]
    expected = chain.expected()
    for stage in range(4):
        assert expected[f"q_f{stage}"] == [None] * (stage + 1) + bits[:10 - stage - 1]
    assert [item.checked for item in chain.flops] == [False, True, True, True]
    assert chain.counted() == 8 + 7 + 6


def extended(cell, sources):
    controls = {name.upper(): name for name in sources if name != "d"}
    return flop.Chain(cell, sources, [flop.Flop("f0", cell, "d", controls)]).expected()["q_f0"]


def test_reset_forces_zero():
    assert extended("rc_dfr_1", {"d":     [1, 1, 1, 0, 1, 1, 1],
                                 "reset": [0, 1, 0, 0, 1, 1, 0]}) == [None, 1, 0, 1, 0, 0, 0]


def test_set_forces_one():
    assert extended("rc_dfs_1", {"d":   [0, 0, 0, 1, 0, 0, 1],
                                 "set": [0, 1, 0, 0, 1, 1, 0]}) == [None, 0, 1, 0, 1, 1, 1]


def test_enable_low_holds():
    assert extended("rc_dfe_1", {"d": [1, 0, 1, 1, 0, 0, 1, 0],
                                 "e": [0, 0, 1, 0, 0, 1, 0, 1]}) == [None, None, None, 1, 1, 1, 0, 0]


def test_scan_takes_scd_and_reset_wins():
    sources = {"d":     [1, 1, 0, 0, 1, 0, 1, 1],
               "reset": [0, 0, 0, 1, 0, 1, 0, 0],
               "sce":   [0, 1, 1, 1, 0, 1, 1, 0],
               "scd":   [0, 0, 1, 1, 0, 1, 0, 1]}
    assert extended("rc_sdfr_1", sources) == [None, 1, 0, 1, 0, 1, 0, 0]


def test_unknown_upstream_stays_unknown():
    chain = flop.Chain("late", {"d": [1, 0, 1, 0], "reset": [1, 1, 1, 1]},
                       [flop.Flop("f0", "rc_dff_1", "d"), flop.Flop("f1", "rc_dfr_1", "q_f0", {"RESET": "reset"})])
    assert chain.expected()["q_f1"] == [None, None, 0, 0]


def test_mixed_chain_controls_are_rare():
    chain = flop.mixed("mixed")
    for node, bits in chain.sources.items():
        assert len(bits) == flop.BITS, node
    for item in chain.flops[1:]:
        for control, node in item.controls.items():
            cycle = int(item.name[1:])
            window = chain.sources[node][cycle:flop.BITS - 1]
            if control in flop.RARE:
                count = window.count(flop.RARE[control])
                assert 3 <= count <= 0.4 * len(window), (item.name, control)


def test_input_driven_by_nothing_fails():
    chain = flop.Chain("backwards", {"d": [0, 1, 1]},
                       [flop.Flop("f1", "rc_dff_1", "q_f0"), flop.Flop("f0", "rc_dff_1", "d")])
    with pytest.raises(StudyError, match="backwards: f1.D is driven by nothing before it"):
        chain.expected()


def test_sources_of_unequal_length_fail():
    chain = flop.Chain("unequal", {"d": [0, 1], "reset": [0, 1, 0]}, [])
    with pytest.raises(StudyError, match="unequal: sources of unequal length"):
        chain.cycles()


# ----------------------------------------------------------------------
# Runs side by side
# ----------------------------------------------------------------------

@pytest.mark.parametrize("part", ["0/3", "4/3", "1", "a/3", "1/0"])
def test_part_out_of_range_fails(tmp_path, monkeypatch, part):
    monkeypatch.setattr(run, "RESULTS", tmp_path / "results")
    with pytest.raises(StudyError, match="is not K/N"):
        run.main(["scheme", "--part", part])
    assert not (tmp_path / "results").exists()


def test_parts_share_out_every_case_once(tmp_path, monkeypatch):
    taken = []
    monkeypatch.setattr(run, "RESULTS", tmp_path)
    monkeypatch.setattr(run, "run_all", lambda cases, path, root, workers: taken.extend(case[0] for case in cases))
    for part in ("1/3", "2/3", "3/3"):
        run.main(["scheme", "--part", part])
    assert sorted(taken) == sorted(case[0] for case in run.scheme_cases())
    assert len(set(taken)) == len(taken)
