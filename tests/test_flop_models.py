# ======================================================================
# test_flop_models.py   measurement and views of rc_dff_1's models
# ======================================================================

import pytest

from studies.flop import models
from studies.flop.models import INPUTS, LOADS_PF, OUTPUTS, SLEWS_NS
from studies.gates.gates import StudyError

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
VDD    = CORNER["vdd"]
SLEW   = 0.5
LOAD   = 0.005

# One bit of 1 taken at row 2 and one of 0 at row 6; row 0 is not judged
ROWS = ["? PCB=1", "PC=1 PCB=0 D=1", "PC90=1", "PCB=1 PC=0 D=0", "PC270=1 PC90=0",
        "PC=1 PCB=0 D_N=1", "PC90=1 PC270=0", "PCB=1 PC=0 D_N=0", "PC270=1 PC90=0", "PC=1 PCB=0"]


def walk():
    found = models.vectors(ROWS)
    return [levels for levels, _ in found], [judged for _, judged in found]


def trial(delay, slew, after=(1, 0), pin="Q", input_slew=SLEW, load=LOAD):
    return {"after": after, "input_slew": input_slew, "load": load, "delay": {pin: delay}, "slew": {pin: slew}}


def grid(scale=1.0):
    return [[scale * (0.1 * (1 + row) + 0.01 * column ** 2) for column in range(len(LOADS_PF))]
            for row in range(len(SLEWS_NS))]


def quick(*values):
    return [{"at": 1, "moved": INPUTS, "capacitance": dict.fromkeys(INPUTS, value)} for value in values]


# ----------------------------------------------------------------------
# Crossings and charge
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_crossing_just_past_the_level(rising):
    values = [0.4999 * VDD, 0.5001 * VDD] if rising else [0.5001 * VDD, 0.4999 * VDD]
    assert models.crossings([1.0, 2.0], values, 0.5 * VDD, rising) == [pytest.approx(1.5)]
    assert models.crossings([1.0, 2.0], values, 0.5 * VDD, not rising) == []


@pytest.mark.parametrize("rising", [True, False])
def test_wave_short_of_the_level_does_not_cross(rising):
    values = [0.0, 0.3 * VDD, 0.4999 * VDD, 0.2 * VDD] if rising else [VDD, 0.7 * VDD, 0.5001 * VDD, VDD]
    assert models.crossings([0.0, 1.0, 2.0, 3.0], values, 0.5 * VDD, rising) == []


def test_glitch_gives_first_and_last_crossing():
    found = models.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.2, 1.0], 0.6, True)
    assert found == [pytest.approx(0.6), pytest.approx(2.5)]


def test_charge_of_a_pulse_on_a_standing_current():
    times   = [0.0, 1e-9, 1.001e-9, 3e-9, 3.001e-9, 5e-9]
    amperes = [1e-6, 1e-6, 4e-6, 4e-6, 1e-6, 1e-6]
    assert models.charge(times, amperes) == pytest.approx(3e-6 * 2e-9, rel=1e-9)


# ----------------------------------------------------------------------
# Vectors and expected outputs
# ----------------------------------------------------------------------

def test_q_shows_the_bit_of_pc90_at_the_next_pc_rise():
    path, judged = walk()
    assert judged == [False] + [True] * 9
    assert models.expected(path) == [(0, 0), (None, None), (None, None), (0, 0), (0, 0),
                                     (1, 0), (1, 0), (0, 0), (0, 0), (0, 1)]


def test_changes_of_the_walk():
    path, judged = walk()
    assert models.changes(path, judged) == [(5, ("D_N", "PC", "PCB"), (0, 0), (1, 0)),
                                            (7, ("D_N", "PC", "PCB"), (1, 0), (0, 0)),
                                            (9, ("PC", "PCB"), (0, 0), (0, 1))]

    # Row 8 repeats row 4's step and outputs, so it is measured once
    assert [at for at, *_ in models.changes(path, judged, switching=False)] == [4, 5, 6, 7, 9]


@pytest.mark.parametrize("row", ["PC=2", "CLK=1", "PC", "PC=1 PCB"])
def test_garbled_vector_fails(row):
    with pytest.raises(StudyError, match="is not PIN=0 or PIN=1"):
        models.vectors(["PCB=1", row])


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------
# The delay takes trial B's least value and trial A's greatest; a delay
# taken from one trial alone would be 0.225 or 0.2 ns.

TRIAL_A = trial([0.10, 0.30], [0.05, 0.09])
TRIAL_B = trial([0.20, 0.25], [0.04, 0.07])
DECOYS  = [trial([5.0, 5.0], [5.0, 5.0], after=(0, 1)), trial([5.0, 5.0], [5.0, 5.0], load=0.01)]


@pytest.mark.parametrize("trials", [[TRIAL_A, TRIAL_B], [TRIAL_B, TRIAL_A]])
def test_entry_of_unequal_trials(trials):
    trials = trials + DECOYS
    assert models.entry(trials, "Q", 1, SLEW, LOAD, "delay") == pytest.approx(0.25)
    assert models.entry(trials, "Q", 1, SLEW, LOAD, "slew") == pytest.approx(0.065)


def test_entry_without_a_trial_fails():
    with pytest.raises(StudyError, match="no trial switches Q_N up at slew 0.5 ns"):
        models.entry([TRIAL_A, TRIAL_B], "Q_N", 1, SLEW, LOAD, "delay")


def test_interpolation_at_grid_points():
    rows = grid()
    for row, slew in enumerate(SLEWS_NS):
        for column, load in enumerate(LOADS_PF):
            assert models.interpolate(rows, slew, load) == pytest.approx(rows[row][column])


def test_interpolation_halfway_is_the_mean():
    rows = [[row * column for column in range(len(LOADS_PF))] for row in range(len(SLEWS_NS))]
    assert models.interpolate(rows, 0.275, 0.00275) == pytest.approx((1 + 2 + 2 + 4) / 4)


# ----------------------------------------------------------------------
# Capacitance and self-check
# ----------------------------------------------------------------------

def test_capacitance_without_a_trial_fails():
    trials = quick(0.002)
    del trials[0]["capacitance"]["PC270"]
    with pytest.raises(StudyError, match="no trial moves PC270"):
        models.capacitances({"quick": trials})


@pytest.mark.parametrize("values", [(0.002, 0.008), (0.008, 0.002)])
def test_capacitance_of_unequal_trials(values):
    found = models.capacitances({"quick": quick(*values)})
    assert found["D"] == (0.002, 0.008, pytest.approx(0.004))


def halfway(made, off=None):
    """Trials at every point between the grid's, measuring what the tables state there."""
    trials = []
    for slew in models.between(SLEWS_NS):
        for load in models.between(LOADS_PF):
            value = models.interpolate(made["Q", 1]["delay"], slew, load)
            delay = value / 1.1 if (slew, load) == off else value
            trials.append(trial([delay, delay], [value, value], input_slew=slew, load=load))
    return {"trials": trials, "quick": quick(0.002, 0.0025)}


def test_self_check_of_matching_tables():
    made = {("Q", 1): {"delay": grid(), "slew": grid()}}
    share, _ = models.self_check(halfway(made), made)
    assert share < 0.01


def test_self_check_of_a_table_ten_percent_off():
    made = {("Q", 1): {"delay": grid(), "slew": grid()}}
    off = (models.between(SLEWS_NS)[3], models.between(LOADS_PF)[2])
    share, where = models.self_check(halfway(made, off), made)
    assert share == pytest.approx(2.0)
    assert where.startswith(f"delay Q rise at slew {off[0]:g} ns, load {off[1] * 1e3:g} fF")


@pytest.mark.parametrize("spread, misses", [(1.80, 0), (1.85, 1)])
def test_capacitance_spread_just_inside_and_past_the_factor(spread, misses):
    measured = {"quick": quick(0.002, 0.002 * spread)}
    found = models.capacitance_misses(measured)
    assert len(found) == misses * len(INPUTS)
    assert all(miss.startswith("capacitance of ") for miss in found)


@pytest.mark.parametrize("values", [(0.001, 0.004), (0.004, 0.001)])
def test_capacitance_outside_the_factor_is_listed(values):
    found = models.capacitance_misses({"quick": quick(*values)})
    assert found[0].startswith("capacitance of D: 0.001 to 0.004 pF")


# ----------------------------------------------------------------------
# Trial data
# ----------------------------------------------------------------------

PROBES = ["time"] + [f"v({pin.lower()})" for pin in OUTPUTS] + [f"i(v{pin.lower()})" for pin in INPUTS]
ZEROS  = " ".join(["0"] * len(PROBES))


@pytest.mark.parametrize("lines, message", [
    (None, "run.data"),
    ([" ".join(PROBES), ZEROS, "1e-9 " + ZEROS], "fields where the header has"),
    ([" ".join(PROBES), ZEROS, "1e-9 x " + ZEROS[4:]], "not a number"),
])
def test_unreadable_trial_data_fails(tmp_path, monkeypatch, lines, message):
    def simulate(folder, text, timeout):
        folder.mkdir(parents=True)
        if lines is not None:
            (folder / "run.data").write_text("\n".join(lines) + "\n")
        return folder / "run.data"

    monkeypatch.setattr(models, "simulate", simulate)
    path, _ = walk()
    with pytest.raises(StudyError, match=message):
        models.run_trial(tmp_path / "trial", CORNER, path, 5, 4.0, SLEW, LOAD)


# ----------------------------------------------------------------------
# Liberty and Verilog
# ----------------------------------------------------------------------

def every_arc():
    return {arc: {"delay": grid(scale), "slew": grid()} for scale, arc in enumerate(models.ARCS, start=1)}


@pytest.mark.parametrize("form, state", [("pipelined", "IQ_OUT"), ("sampled", "IQ")])
def test_liberty_of_each_form(form, state):
    caps = {pin: (0.001, 0.002, 0.0015) for pin in INPUTS}
    text = models.liberty(form, CORNER, every_arc(), caps)
    assert "library (rampcell_flop_tt_1p20V_25C) {" in text
    assert f'function : "PC & {state}";' in text and f'function : "PC & !{state}";' in text
    assert ("ff (IQ_OUT, IQ_OUTN)" in text) == (form == "pipelined")
    assert "lu_table_template (delay_13x8)" in text
    assert text.count("cell_rise (delay_13x8)") == text.count("fall_transition (delay_13x8)") == 2
    assert text.count("capacitance : 0.0015;") == len(INPUTS)


@pytest.mark.parametrize("form, state", [("pipelined", "IQ_OUT"), ("sampled", "IQ")])
def test_verilog_of_each_form(form, state):
    text = models.verilog(form, every_arc())
    assert f"  assign Q   = PC & {state};" in text and f"  assign Q_N = PC & ~{state};" in text
    assert ("always @(posedge PC) IQ_OUT <= IQ;" in text) == (form == "pipelined")

    # Entries at 0.5 ns and 5 fF are 0.49 ns times each arc's scale
    assert "    (PC => Q  ) = (0.490, 0.980);" in text
    assert "    (PC => Q_N) = (1.470, 1.960);" in text
