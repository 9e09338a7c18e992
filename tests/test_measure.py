# ======================================================================
# test_measure.py   crossings, slews and charges of waveforms
# ======================================================================

import math
import re

import pytest

from librampcell.characterise.measure import (MeasureError, crossing, delay, greatest, integral, read_wrdata,
                                              settled, transition)

SWING = 1.2
NS    = 1e-9

HEADER = "time v(y) i(vvdd)"
NAMES  = ["v(y)", "i(vvdd)"]


def ramp(start, stop, first, last, end=4 * NS):
    """Flat at first until start, straight to last at stop, flat until end."""
    return [0.0, start, stop, end], [first, first, last, last]


def pulse(peak, start=1 * NS, top=2 * NS, stop=3 * NS, end=4 * NS):
    """Up from zero to peak and back down."""
    return [0.0, start, top, stop, end], [0.0, 0.0, peak, 0.0, 0.0]


def dip(trough, start=1 * NS, bottom=2 * NS, stop=3 * NS, end=4 * NS):
    """Down from the swing to trough and back up."""
    return [0.0, start, bottom, stop, end], [SWING, SWING, trough, SWING, SWING]


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def test_rise_just_past_level():
    times, values = pulse(0.5001 * SWING)
    assert 1 * NS < crossing(times, values, 0.5 * SWING, "rise") < 2 * NS


def test_rise_just_short_of_level():
    times, values = pulse(0.4999 * SWING)
    with pytest.raises(MeasureError):
        crossing(times, values, 0.5 * SWING, "rise")


def test_fall_just_past_level():
    times, values = dip(0.4999 * SWING)
    assert 1 * NS < crossing(times, values, 0.5 * SWING, "fall") < 2 * NS


def test_fall_just_short_of_level():
    times, values = dip(0.5001 * SWING)
    with pytest.raises(MeasureError):
        crossing(times, values, 0.5 * SWING, "fall")


def test_after_skips_earlier_crossing():
    times  = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS]
    values = [0.0, SWING,  0.0,    SWING,  0.0]
    assert crossing(times, values, 0.5 * SWING, "rise") == pytest.approx(0.5 * NS)
    assert crossing(times, values, 0.5 * SWING, "rise", after=1 * NS) == pytest.approx(2.5 * NS)


def test_interpolated_on_ramp():
    times, values = ramp(1 * NS, 3 * NS, 0.0, SWING)
    assert crossing(times, values, 0.25 * SWING, "rise") == pytest.approx(1.5 * NS, rel=1e-12)
    assert crossing(times, values, 0.75 * SWING, "rise") == pytest.approx(2.5 * NS, rel=1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_flat_never_crosses(edge):
    times, values = ramp(1 * NS, 3 * NS, 0.3 * SWING, 0.3 * SWING)
    with pytest.raises(MeasureError, match="never"):
        crossing(times, values, 0.5 * SWING, edge)


def test_opposite_edge_never_crosses():
    times, values = ramp(1 * NS, 3 * NS, 0.0, SWING)
    with pytest.raises(MeasureError):
        crossing(times, values, 0.5 * SWING, "fall")


@pytest.mark.parametrize("edge", ["Rise", "up", "", None])
def test_bad_edge(edge):
    times, values = ramp(1 * NS, 3 * NS, 0.0, SWING)
    with pytest.raises(MeasureError, match="is not one of"):
        crossing(times, values, 0.5 * SWING, edge)


# ----------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------

def test_delay_of_shifted_ramp():
    times  = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS, 5 * NS]
    source = [0.0, 0.0,    SWING,  SWING,  SWING,  SWING]
    target = [0.0, 0.0,    0.0,    0.0,    SWING,  SWING]
    assert delay(times, source, target, SWING, "rise", "rise") == pytest.approx(2 * NS)


def test_delay_of_inverting_edge():
    times  = [0.0,   1 * NS, 2 * NS, 3 * NS, 4 * NS]
    source = [0.0,   0.0,    SWING,  SWING,  SWING]
    target = [SWING, SWING,  SWING,  0.0,    0.0]
    assert delay(times, source, target, SWING, "rise", "fall") == pytest.approx(1 * NS)


@pytest.mark.parametrize("source_edge, target_edge", [
    ("rise", "rise"),
    ("fall", "fall"),
    ("fall", "rise"),
])
def test_delay_swapped_sense(source_edge, target_edge):
    times  = [0.0,   1 * NS, 2 * NS, 3 * NS, 4 * NS]
    source = [0.0,   0.0,    SWING,  SWING,  SWING]
    target = [SWING, SWING,  SWING,  0.0,    0.0]
    with pytest.raises(MeasureError):
        delay(times, source, target, SWING, source_edge, target_edge)


def test_delay_swapped_sense_on_pulse():
    # Both edges of a pulse exist, so a swapped sense shows as a wrong figure rather than an error
    times  = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS, 5 * NS, 6 * NS]
    source = [0.0, 0.0,    SWING,  SWING,  SWING,  SWING,  SWING]
    target = [0.0, 0.0,    0.0,    SWING,  SWING,  0.0,    0.0]
    right = delay(times, source, target, SWING, "rise", "rise")
    wrong = delay(times, source, target, SWING, "rise", "fall")
    assert right == pytest.approx(1 * NS)
    assert wrong != pytest.approx(right)


def test_delay_target_never_crosses():
    times, source = ramp(1 * NS, 2 * NS, 0.0, SWING)
    target = [0.0] * len(times)
    with pytest.raises(MeasureError):
        delay(times, source, target, SWING, "rise", "rise")


# ----------------------------------------------------------------------
# Transition
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edge, first, last", [
    ("rise", 0.0,   SWING),
    ("fall", SWING, 0.0),
])
def test_transition_of_ramp(edge, first, last):
    times, values = ramp(1 * NS, 3 * NS, first, last)
    assert transition(times, values, SWING, edge) == pytest.approx(0.6 * 2 * NS, rel=1e-12)


@pytest.mark.parametrize("edge, first, last", [
    ("rise", 0.0,   0.5 * SWING),
    ("fall", SWING, 0.5 * SWING),
])
def test_transition_stops_halfway(edge, first, last):
    times, values = ramp(1 * NS, 3 * NS, first, last)
    with pytest.raises(MeasureError):
        transition(times, values, SWING, edge)


def test_transition_just_past_high():
    times, values = ramp(1 * NS, 3 * NS, 0.0, 0.8001 * SWING)
    assert transition(times, values, SWING, "rise") > 0


def test_transition_just_short_of_high():
    times, values = ramp(1 * NS, 3 * NS, 0.0, 0.7999 * SWING)
    with pytest.raises(MeasureError):
        transition(times, values, SWING, "rise")


# ----------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------

def test_constant_current():
    times  = [0.0,  1 * NS, 2 * NS, 3 * NS, 4 * NS]
    values = [2e-3, 2e-3,   2e-3,   2e-3,   2e-3]
    assert integral(times, values, 0.5 * NS, 3.5 * NS) == pytest.approx(2e-3 * 3 * NS, rel=1e-12)


@pytest.mark.parametrize("start, stop", [
    (-1 * NS, 2 * NS),
    (2 * NS,  5 * NS),
    (-1 * NS, 5 * NS),
])
def test_window_outside_data(start, stop):
    times  = [0.0,  1 * NS, 2 * NS, 3 * NS, 4 * NS]
    values = [2e-3, 2e-3,   2e-3,   2e-3,   2e-3]
    with pytest.raises(MeasureError, match="not inside"):
        integral(times, values, start, stop)


def test_triangle():
    times  = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS]
    values = [0.0, 0.0,    5e-3,   0.0,    0.0]
    assert integral(times, values, 0.0, 4 * NS) == pytest.approx(0.5 * 2 * NS * 5e-3, rel=1e-12)


def test_window_between_samples():
    times  = [0.0, 1 * NS, 2 * NS]
    values = [0.0, 0.0,    4e-3]
    # 2 mA at 1.5 ns, 4 mA at 2 ns
    assert integral(times, values, 1.5 * NS, 2 * NS) == pytest.approx(0.5 * NS * 3e-3, rel=1e-12)
    assert integral(times, values, 0.5 * NS, 1.5 * NS) == pytest.approx(0.5 * NS * 1e-3, rel=1e-12)


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------

@pytest.mark.parametrize("last", [1.2099, 1.1901])
def test_settled_inside(last):
    settled([0.0, 1 * NS], [0.0, last], 1.2, 0.01)


@pytest.mark.parametrize("last", [1.2101, 1.1899])
def test_settled_outside(last):
    with pytest.raises(MeasureError, match="more than"):
        settled([0.0, 1 * NS], [0.0, last], 1.2, 0.01)


# ----------------------------------------------------------------------
# Worst of several side states
# ----------------------------------------------------------------------

def test_greatest_either_order():
    assert greatest({"low": 3e-15, "high": 7e-15}) == ("high", 7e-15)
    assert greatest({"high": 7e-15, "low": 3e-15}) == ("high", 7e-15)


def test_greatest_negative():
    assert greatest({"low": -2.0, "high": -5.0}) == ("low", -2.0)


def test_greatest_empty():
    with pytest.raises(MeasureError):
        greatest({})


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "7e-15", None, [1.0]])
def test_greatest_not_a_figure(value):
    with pytest.raises(MeasureError, match="no finite figure"):
        greatest({"low": 3e-15, "odd": value})


# ----------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "out.data"
    path.write_text(text)
    return path


def test_read_good(tmp_path):
    path = write(tmp_path, f"{HEADER}\n"
                           " 0.000000e+00  0.000000e+00 -1.000000e-04\n"
                           " 1.000000e-09  6.000000e-01 -2.000000e-04\n"
                           " 2.000000e-09  1.200000e+00 -3.000000e-04\n")
    assert read_wrdata(path, NAMES) == {
        "time":    [0.0,  1e-9,  2e-9],
        "v(y)":    [0.0,  0.6,   1.2],
        "i(vvdd)": [-1e-4, -2e-4, -3e-4],
    }


def test_read_chosen_columns(tmp_path):
    path = write(tmp_path, f"{HEADER}\n0 0 0\n1e-9 1.2 -1e-4\n")
    assert list(read_wrdata(path, ["v(y)"])) == ["time", "v(y)"]


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.data", NAMES)


@pytest.mark.parametrize("text, fragment", [
    ("",                                             "empty"),
    ("\n",                                           "no header"),
    ("0 0 0\n1e-9 1.2 -1e-4\n",                      "no header"),
    (f"{HEADER}\n0 0 0\n1e-9 1.2\n",                 "2 fields"),
    (f"{HEADER}\n0 0 0\n1e-9 nan -1e-4\n",           "not finite"),
    (f"{HEADER}\n0 0 0\n1e-9 inf -1e-4\n",           "not finite"),
    (f"{HEADER}\n0 0 0\n1e-9 1.0x -1e-4\n",          "not a number"),
    ("time v(y)\n0 0\n1e-9 1.2\n",                   "no vector i(vvdd)"),
    (f"{HEADER}\n",                                  "fewer than two"),
    (f"{HEADER}\n0 0 0\n",                           "fewer than two"),
    (f"{HEADER}\n0 0 0\n1e-9 1.2 0\n1e-9 1.2 0\n",   "does not increase"),
    (f"{HEADER}\n0 0 0\n2e-9 1.2 0\n1e-9 1.2 0\n",   "does not increase"),
])
def test_read_rejected(tmp_path, text, fragment):
    path = write(tmp_path, text)
    with pytest.raises(MeasureError, match=re.escape(fragment)):
        read_wrdata(path, NAMES)


def test_sweep_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  i(vprobe)\n 0.0  1e-6\n 0.6  2e-6\n 1.2  3e-6\n")
    columns = read_wrdata(path, ["i(vprobe)"], scale="v-sweep")
    assert columns["v-sweep"] == [0.0, 0.6, 1.2]
    assert columns["i(vprobe)"] == [1e-6, 2e-6, 3e-6]
