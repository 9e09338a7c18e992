# ======================================================================
# test_clocks.py   four-phase power clocks, parks and base-0 sources
# ======================================================================

import bisect
import re

import pytest

from librampcell.clocks import PHASES, ClockError, Clocks, Park, pwl

PERIOD  = 1e-6
VDD     = 1.2
CYCLES  = 6
STOP    = CYCLES * PERIOD
DELAYS  = {"PC": 0.0, "PC90": 0.25, "PCB": 0.5, "PC270": 0.75}
MOMENTS = [PERIOD * index / 200 for index in range(200 * CYCLES + 1)]
COARSE  = MOMENTS[::5]
BITS    = [1, 0, 0, 1, 1, 0]


def near(value):
    return pytest.approx(value, rel=0, abs=1e-9 * VDD)


def voltage(points, moment):
    """Linear interpolation between PWL corners, as a simulator reads them."""
    times = [time for time, _ in points]
    index = bisect.bisect_left(times, moment)
    if index < len(times) and times[index] == moment:
        return points[index][1]
    (early, first), (late, second) = points[index - 1], points[index]
    return first + (second - first) * (moment - early) / (late - early)


def increasing(points):
    return all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


def ideal_base0(clocks, bits, moment):
    cycle = min(int(moment // PERIOD), len(bits) - 1)
    return clocks.level("PC", moment) if bits[cycle] else 0.0


# ----------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------

@pytest.mark.parametrize("phase", PHASES[1:])
def test_phase_delay_against_pc(phase):
    clocks = Clocks(PERIOD, VDD)
    shift = DELAYS[phase] * PERIOD
    for cycle in range(CYCLES):
        assert clocks.rise(phase, cycle) - clocks.rise("PC", cycle) == pytest.approx(shift, rel=1e-9)
    for moment in MOMENTS:
        assert clocks.level(phase, moment + shift) == near(clocks.level("PC", moment))


def test_pc_starts_a_tenth_into_the_period():
    clocks = Clocks(PERIOD, VDD)
    assert [clocks.rise("PC", cycle) for cycle in range(3)] == [pytest.approx(share * PERIOD)
                                                               for share in (0.1, 1.1, 2.1)]
    assert clocks.level("PC", 0.1 * PERIOD) == near(0.0)
    assert clocks.level("PC", 0.2 * PERIOD) == near(VDD / 2)


@pytest.mark.parametrize("ramp", [0.1, 0.2, 0.3])
@pytest.mark.parametrize("phase", PHASES)
def test_flat_top_and_bottom(phase, ramp):
    clocks = Clocks(PERIOD, VDD, ramp)
    for cycle in range(CYCLES - 1):
        rise = clocks.rise(phase, cycle)
        top, bottom = clocks.top(phase, cycle), clocks.bottom(phase, cycle)
        assert top == (pytest.approx(rise + ramp * PERIOD), pytest.approx(rise + 0.5 * PERIOD))
        assert bottom == (pytest.approx(rise + (0.5 + ramp) * PERIOD), pytest.approx(rise + PERIOD))
        for share in (0.0, 0.01, 0.25, 0.5, 0.99, 1.0):
            assert clocks.level(phase, top[0] + share * (top[1] - top[0])) == near(VDD)
            assert clocks.level(phase, bottom[0] + share * (bottom[1] - bottom[0])) == near(0.0)
        assert clocks.level(phase, rise + ramp * PERIOD / 2) == near(VDD / 2)
        assert clocks.level(phase, rise + (0.5 + ramp / 2) * PERIOD) == near(VDD / 2)


@pytest.mark.parametrize("phase", PHASES)
def test_corners_trace_the_level(phase):
    clocks = Clocks(PERIOD, VDD, 0.3)
    points = clocks.points(phase, STOP)
    assert points[0][0] == 0.0 and points[-1][0] == STOP and increasing(points)
    for moment in MOMENTS:
        assert voltage(points, moment) == near(clocks.level(phase, moment))


@pytest.mark.parametrize("ramp", [0.1, 0.2, 0.3, 0.45])
def test_pcb_is_the_complement_of_pc(ramp):
    clocks = Clocks(PERIOD, VDD, ramp)
    for moment in MOMENTS:
        assert clocks.level("PCB", moment) == near(VDD - clocks.level("PC", moment))
        assert clocks.level("PC270", moment) == near(VDD - clocks.level("PC90", moment))
    pc, pcb = clocks.points("PC", STOP), clocks.points("PCB", STOP)
    for moment in MOMENTS:
        assert voltage(pcb, moment) == near(VDD - voltage(pc, moment))


def test_sources_carry_the_corner_points():
    clocks = Clocks(PERIOD, VDD, skews=(("PCB", 0.05),))
    text = clocks.sources(STOP)
    for phase in PHASES:
        found = re.search(rf"^V{phase}\s+{phase.lower()}\s+0 PWL\(\n((?:\+ .*\n)*?)\+ \)$", text, re.M)
        assert found, phase
        values = [float(field) for field in found.group(1).replace("+", " ").split()]
        points = clocks.points(phase, STOP)
        assert values[0::2] == [pytest.approx(moment, rel=1e-11) for moment, _ in points]
        assert values[1::2] == [pytest.approx(volts, rel=1e-6, abs=1e-9) for _, volts in points]


def test_sources_on_named_nodes_only():
    text = Clocks(PERIOD, VDD).sources(STOP, nodes={"PC": "clock", "PCB": "clock_n"})
    assert re.findall(r"^V(\w+)\s+(\w+)\s+0 PWL\($", text, re.M) == [("PC", "clock"), ("PCB", "clock_n")]


def test_pwl_of_points():
    text = pwl("Va", "a", [(0.0, 0.0), (1e-7, 1.2), (2e-7, 1.2)])
    assert text.splitlines() == ["Va         a          0 PWL(", "+ 0 0 1e-07 1.2 2e-07 1.2", "+ )"]


# ----------------------------------------------------------------------
# Skews and rejected shapes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("skew", [-0.2, -0.05, 0.05, 0.24])
@pytest.mark.parametrize("phase", PHASES)
def test_skew_moves_only_its_own_phase(phase, skew):
    plain = Clocks(PERIOD, VDD)
    skewed = Clocks(PERIOD, VDD, skews=((phase, skew),))
    for other in PHASES:
        moved = skew * PERIOD if other == phase else 0.0
        assert skewed.skew(other) == (skew if other == phase else 0.0)
        assert skewed.rise(other, 2) - plain.rise(other, 2) == pytest.approx(moved, abs=1e-9 * PERIOD)
        for moment in COARSE:
            assert skewed.level(other, moment + moved) == near(plain.level(other, moment))


@pytest.mark.parametrize("ramp", [0.0, 0.5, -0.1, 0.6])
def test_ramp_without_flat_top_rejected(ramp):
    with pytest.raises(ClockError, match="leaves no flat top"):
        Clocks(PERIOD, VDD, ramp)


@pytest.mark.parametrize("skew", [0.25, -0.25, 0.3])
@pytest.mark.parametrize("phase", PHASES)
def test_skew_of_a_quarter_period_rejected(phase, skew):
    with pytest.raises(ClockError, match=f"moves {phase} past its neighbour"):
        Clocks(PERIOD, VDD, skews=((phase, skew),))


@pytest.mark.parametrize("arguments", [
    {"period": 0.0, "vdd": VDD},
    {"period": PERIOD, "vdd": -1.0},
    {"period": PERIOD, "vdd": VDD, "skews": (("PC180", 0.1),)},
], ids=["period", "vdd", "phase"])
def test_bad_clocks_rejected(arguments):
    with pytest.raises(ClockError):
        Clocks(**arguments)


def test_unknown_phase_has_no_rise():
    with pytest.raises(ClockError, match="no phase PC180"):
        Clocks(PERIOD, VDD).rise("PC180")


# ----------------------------------------------------------------------
# Park
# ----------------------------------------------------------------------
# The park is placed relative to PC's rise in cycle 2, at a ramp, on a
# corner, on the flat top and on the low level.

PARK_SHARES = (0.05, 0.2, 0.35, 0.6, 0.65, 0.9)
PARK_LENGTH = 3.3 * PERIOD


def park_at(clocks, share):
    return Park(clocks.rise("PC", 2) + share * PERIOD, PARK_LENGTH)


@pytest.mark.parametrize("share", PARK_SHARES)
@pytest.mark.parametrize("phase", PHASES)
def test_park_holds_then_resumes_shifted(phase, share):
    clocks = Clocks(PERIOD, VDD, skews=(("PC90", 0.05),))
    park = park_at(clocks, share)
    points = clocks.points(phase, STOP, park)
    assert increasing(points) and points[-1][0] == pytest.approx(STOP + PARK_LENGTH)
    held = clocks.level(phase, park.at)
    for moment in MOMENTS:
        if moment <= park.at:
            assert voltage(points, moment) == near(clocks.level(phase, moment))
        else:
            assert voltage(points, moment + PARK_LENGTH) == near(clocks.level(phase, moment))
    for fraction in (0.0, 0.3, 0.7, 1.0):
        assert voltage(points, park.at + fraction * PARK_LENGTH) == near(held)


def test_resumed_moments():
    clocks = Clocks(PERIOD, VDD)
    park = park_at(clocks, 0.35)
    assert clocks.resumed(park.at, park) == park.at
    assert clocks.resumed(park.at + 1e-12, park) == park.at + 1e-12 + PARK_LENGTH
    assert clocks.resumed(STOP, park) == STOP + PARK_LENGTH
    assert clocks.resumed(STOP) == STOP


@pytest.mark.parametrize("at, length", [(0.0, PERIOD), (STOP, PERIOD), (2.5 * PERIOD, 0.0), (2.5 * PERIOD, -PERIOD)])
def test_park_outside_the_run_rejected(at, length):
    clocks = Clocks(PERIOD, VDD)
    with pytest.raises(ClockError, match="does not fit"):
        clocks.points("PC", STOP, Park(at, length))
    with pytest.raises(ClockError, match="does not fit"):
        clocks.base0(BITS, STOP, Park(at, length))


# ----------------------------------------------------------------------
# Ideal base-0 source
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bits", [BITS, [1 - bit for bit in BITS], [0] * CYCLES, [1] * CYCLES])
@pytest.mark.parametrize("ramp", [0.1, 0.2, 0.3])
def test_base0_follows_pc_where_the_bit_is_one(bits, ramp):
    clocks = Clocks(PERIOD, VDD, ramp)
    points = clocks.base0(bits, STOP)
    assert points[0][0] == 0.0 and points[-1][0] == STOP and increasing(points)
    for moment in MOMENTS:
        assert voltage(points, moment) == near(ideal_base0(clocks, bits, moment))
    for cycle, bit in enumerate(bits):
        start, stop = clocks.top("PC", cycle)
        assert voltage(points, (start + stop) / 2) == near(VDD * bit)


@pytest.mark.parametrize("share", PARK_SHARES)
@pytest.mark.parametrize("bits", [BITS, [1 - bit for bit in BITS]], ids=["bits", "inverse"])
def test_base0_with_a_park(bits, share):
    clocks = Clocks(PERIOD, VDD)
    park = park_at(clocks, share)
    points = clocks.base0(bits, STOP, park)
    assert increasing(points) and points[-1][0] == pytest.approx(STOP + PARK_LENGTH)
    held = clocks.level("PC", park.at) if bits[2] else 0.0
    for moment in MOMENTS:
        if moment <= park.at:
            assert voltage(points, moment) == near(ideal_base0(clocks, bits, moment))
        else:
            assert voltage(points, moment + PARK_LENGTH) == near(ideal_base0(clocks, bits, moment))
    for fraction in (0.0, 0.5, 1.0):
        assert voltage(points, park.at + fraction * PARK_LENGTH) == near(held)


def test_base0_pulse_past_its_cycle_rejected():
    with pytest.raises(ClockError, match="does not fit in its cycle"):
        Clocks(PERIOD, VDD, 0.45).base0(BITS, STOP)


def test_base0_with_pc_skewed_across_a_cycle():
    clocks = Clocks(PERIOD, VDD, 0.1, skews=(("PC", -0.24),))
    bits = [0, 1, 1, 0, 1, 0]
    try:
        points = clocks.base0(bits, STOP)
    except ClockError:
        return
    for cycle, bit in enumerate(bits):
        start, stop = clocks.top("PC", cycle)
        for share in (0.1, 0.5, 0.9):
            moment = start + share * (stop - start)
            if 0 < moment < STOP:
                assert voltage(points, moment) == near(VDD * bit), (cycle, share)
