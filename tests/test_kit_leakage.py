# ======================================================================
# test_kit_leakage.py   parked leakage of the kit flip-flop
# ======================================================================

import math
import pathlib

import pytest

from studies.flop import kitref
from studies.gates.gates import StudyError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "kitref"

LOW_Q  = kitref.State(clk=0, d=0, q=0)
HIGH_Q = kitref.State(clk=1, d=1, q=1)


def near(value, rel=1e-9):
    """pytest.approx without its absolute tolerance of 1e-12, which would pass any picoampere."""
    return pytest.approx(value, rel=rel, abs=0)


# ----------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------

def test_missing_netlist_raises(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        kitref.netlist(tmp_path / "sg13g2_dfrbp_1.spice")


def test_netlist_in_other_port_order_raises(tmp_path):
    path = tmp_path / "sg13g2_dfrbp_1.spice"
    path.write_text(".subckt sg13g2_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS\n.ends\n")
    with pytest.raises(StudyError, match="with ports"):
        kitref.netlist(path)


def test_deck_states_its_solver():
    text = kitref.deck("ss", HIGH_Q, ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends")
    assert ".options method=gear trtol=1 " in text
    assert f".tran 1e-06 {kitref.PARK + kitref.LENGTH:.9g} 0 1e-06" in text
    assert "mos_ss" in text and ".temp 125" in text and "VDD        vdd        0 1.08" in text


def test_every_parked_state_is_run_once():
    assert len(set(kitref.STATES)) == 8
    assert {(state.clk, state.d == state.q) for state in kitref.STATES} == {(0, True), (0, False),
                                                                              (1, True), (1, False)}


def test_unknown_corner_raises():
    with pytest.raises(StudyError, match="no corner"):
        kitref.deck("nokit", LOW_Q, "")


# ----------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------

def test_park_means():
    leakage = kitref.measure(CASES / "park.data", "tt", LOW_Q)
    assert leakage.vdd_amps == near(400e-12)
    assert leakage.vss_amps == near(410e-12)
    assert leakage.watts == near(1.2 * 400e-12)


def test_garbled_ngspice_number_raises():
    with pytest.raises(StudyError, match="not a number"):
        kitref.measure(CASES / "garbled.data", "tt", LOW_Q)


def test_missing_ngspice_data_raises(tmp_path):
    with pytest.raises(StudyError):
        kitref.measure(tmp_path / "run.data", "tt", LOW_Q)


def test_unsettled_current_raises():
    with pytest.raises(StudyError, match="not settled"):
        kitref.measure(CASES / "unsettled.data", "tt", LOW_Q)


def test_lost_state_raises():
    with pytest.raises(StudyError, match="not logic 1"):
        kitref.measure(CASES / "park.data", "tt", HIGH_Q)


# ----------------------------------------------------------------------
# Least and greatest
# ----------------------------------------------------------------------

@pytest.mark.parametrize("figures", [{LOW_Q: 1e-10, HIGH_Q: 2e-10}, {HIGH_Q: 2e-10, LOW_Q: 1e-10}])
def test_extremes_in_either_order(figures):
    (least, small), (greatest, large) = kitref.extremes(figures)
    assert (least, small) == (LOW_Q, 1e-10)
    assert (greatest, large) == (HIGH_Q, 2e-10)


@pytest.mark.parametrize("figures", [{}, {LOW_Q: math.nan}, {LOW_Q: True}])
def test_extremes_of_no_figure_raise(figures):
    with pytest.raises(StudyError):
        kitref.extremes(figures)


@pytest.mark.parametrize("order", [(LOW_Q, HIGH_Q), (HIGH_Q, LOW_Q)])
def test_table_rows_name_the_least_and_greatest(order):
    amps = {LOW_Q: 300e-12, HIGH_Q: 500e-12}
    found = {"tt": {state: kitref.Leakage(amps[state], amps[state], 1.2) for state in order}}
    rows = kitref.leakage_rows(found)
    assert rows[-2][1:] == [f"least: {LOW_Q.label}", "300.00", "360.0", "300.00"]
    assert rows[-1][1:] == [f"greatest: {HIGH_Q.label}", "500.00", "600.0", "500.00"]


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def test_liberty_states_in_watts():
    states = kitref.liberty_leakage(CASES / "small.lib")
    assert len(states) == 3
    assert kitref.lookup(states, LOW_Q.pins, "small.lib") == near(0.5e-9)
    assert kitref.lookup(states, HIGH_Q.pins, "small.lib") == near(0.625e-9)


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(StudyError, match="no Liberty file"):
        kitref.liberty_leakage(tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib")


def test_garbled_liberty_number_raises():
    with pytest.raises(StudyError, match="not a number"):
        kitref.liberty_leakage(CASES / "garbled.lib")


def test_liberty_without_unit_raises(tmp_path):
    path = tmp_path / "bare.lib"
    path.write_text((CASES / "small.lib").read_text().replace('  leakage_power_unit : "1nW";\n', ""))
    with pytest.raises(StudyError, match="no leakage_power_unit"):
        kitref.liberty_leakage(path)


def test_liberty_without_cell_raises():
    with pytest.raises(StudyError, match="no cell"):
        kitref.liberty_leakage(CASES / "small.lib", cell="sg13g2_dfrbp_4")


def test_state_that_liberty_lacks_raises():
    states = kitref.liberty_leakage(CASES / "small.lib")
    with pytest.raises(StudyError, match="0 Liberty states"):
        kitref.lookup(states, kitref.State(clk=1, d=0, q=0).pins, "small.lib")


@pytest.mark.parametrize("when", ["CLK|D", "!(CLK&D)", "CLK&!CLK"])
def test_when_beyond_a_conjunction_raises(when):
    with pytest.raises(StudyError):
        kitref.condition(when, "test")


@pytest.mark.parametrize("name", [corner.liberty for corner in kitref.CORNERS.values()])
def test_kit_liberty_holds_every_parked_state(name):
    states = kitref.liberty_leakage(kitref.LIBERTY / name)
    for state in kitref.STATES:
        assert 1e-10 < kitref.lookup(states, state.pins, name) < 1e-8
