# ======================================================================
# test_characterise.py   characteriser figures against second calculations
# ======================================================================

import dataclasses
import math
import pathlib
import re

import pytest

from librampcell import cell as cells, kit as kits, liberty
from librampcell import characterise
from librampcell.characterise import decks, events, measure, run

ROOT    = pathlib.Path(__file__).resolve().parents[1]
NAME    = "rc_tginv0_1"
NETLIST = ROOT / "build" / "extracted" / f"{NAME}.spice"
FIGURES = ROOT / "build" / "second_calculations.txt"
CORNERS = {corner.name: corner for corner in liberty.CORNERS}

OFF     = {"A": 1, "A_N": 0, "PC": 0}      # driver off, clock low
AC_HZ   = 1e6
SWEEP_V = 0.001

# Capacitance and energy are compared in fF and fJ, because pytest.approx
# takes any two figures within 1e-12 of each other as equal.
FEMTO   = 1e15


# ----------------------------------------------------------------------
# Cell, kit and decks
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    return kits.load()


@pytest.fixture(scope="module")
def cell():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make first")
    return cells.read(ROOT / "cells" / f"{NAME}.toml")


@pytest.fixture(scope="module")
def record():
    """Both sides of every comparison, as name = value lines in FIGURES.

    Figures are recorded ahead of the assertions, so a miss still leaves
    its pair in the file. The file holds the figures of the last run only.
    """
    figures = {}
    yield figures.__setitem__
    if figures:
        FIGURES.parent.mkdir(parents=True, exist_ok=True)
        FIGURES.write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def prepared(kit, cell, corner):
    return characterise.setup(ROOT, "build", cell, CORNERS[corner], kit)


def event(cell, kind):
    """The cell's event of this kind with the clock low."""
    found = [each for each in events.events(cell) if each.kind == kind and dict(each.side).get("PC") == 0]
    assert len(found) == 1, f"{len(found)} {kind} events with PC low"
    return found[0]


def held(setup, state, skip=()):
    """DC sources of a static input state."""
    return [decks.source(name, name.lower(), decks.level(setup, value), decks.level(setup, value), decks.PIN_SLEW)
            for name, value in state.items() if name not in skip]


def simulate(tmp_path, kit, setup, name, lines, control, figures, files=()):
    job = run.Job(name, decks.deck(setup, name, lines, control), list(files), figures)
    return run.execute(job, tmp_path / name, kit.root)


def supply_energy(setup, wave):
    """Energy from VDD over the run, less the leakage of the state it ends in."""
    times, current = wave["time"], wave["i(vvdd)"]
    charge = -measure.integral(times, current, times[0], times[-1])
    leakage = -current[-1] * (times[-1] - times[0])
    return setup.voltage * (charge - leakage)


def columns(path):
    """Every column of a wrdata file by name.

    read_wrdata looks for a time column whatever the scale, so a DC sweep
    is read here instead.
    """
    header, *rows = pathlib.Path(path).read_text().splitlines()
    values = [[float(field) for field in row.split()] for row in rows if row.strip()]
    return {name: [row[index] for row in values] for index, name in enumerate(header.split())}


def finer(text, factor):
    """The deck with the print and largest step of every tran line divided by factor."""
    def divide(match):
        step, stop, largest = (float(value) for value in match.groups())
        return f"tran {step / factor:.6g}n {stop:.6g}n 0 {largest / factor:.6g}n"

    changed, count = re.subn(r"^tran (\S+)n (\S+)n 0 (\S+)n$", divide, text, flags=re.MULTILINE)
    assert count == len(decks.LOADS_PF), f"{count} tran lines"
    return changed


# ----------------------------------------------------------------------
# Capacitance of a disabled output
# ----------------------------------------------------------------------

def test_off_capacitance_against_ac(tmp_path, kit, cell, record):
    setup = prepared(kit, cell, "tt")
    job = run.output_job(setup, cell, cell.pins["Y"], OFF, "rise")
    transient = run.execute(job, tmp_path / job.name, kit.root)[0]["capacitance"] * 1e3

    lines = held(setup, OFF) + [f"VOUT        y          0  DC {setup.voltage / 2:g} AC 1"]
    control = [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", "let susceptance = imag(i(vout))", "wrdata ac.txt susceptance"]

    def figures(folder):
        return measure.read_wrdata(folder / "ac.txt", ["susceptance"], scale=None)["susceptance"]

    # The source takes the charging current out of its positive node
    susceptance = simulate(tmp_path, kit, setup, "ac", lines, control, figures, ["ac.txt"])
    small_signal = -susceptance / (2 * math.pi * AC_HZ) * FEMTO

    record("off_capacitance_ff", transient)
    record("off_capacitance_ac_ff", small_signal)
    record("off_capacitance_ac_bias_v", setup.voltage / 2)
    record("off_capacitance_ac_mhz", AC_HZ / 1e6)

    message = f"Y off: charge over swing {transient:.3f} fF, AC at {setup.voltage / 2:g} V {small_signal:.3f} fF"
    assert small_signal > 0, message
    assert transient == pytest.approx(small_signal, rel=0.25), message


# ----------------------------------------------------------------------
# Disable delay
# ----------------------------------------------------------------------

def test_disable_delay_against_dc_sweep(tmp_path, kit, cell, record):
    setup = prepared(kit, cell, "tt")
    letting_go = event(cell, "three_state_disable")
    slowest = len(decks.SLEWS_NS) - 1
    job = run.disable_job(setup, cell, letting_go, slowest)
    transient = run.execute(job, tmp_path / job.name, kit.root)[0]["delay"]

    # A follows VDD - A_N, so one sweep moves the pair together
    probe = decks.PROBE * setup.voltage
    lines = [
        "VA_N        a_n        0  DC 0",
        "EA          a          0  vdd a_n 1",
        *held(setup, OFF, skip=("A", "A_N")),
        f"VPROBE      y          0  DC {probe:g}",
    ]
    control = [f"dc va_n 0 {setup.voltage:g} {SWEEP_V:g}", "wrdata sweep.txt i(vprobe)"]

    def figures(folder):
        swept = columns(folder / "sweep.txt")
        current = [abs(value) for value in swept["i(vprobe)"]]
        return measure.crossing(swept["v-sweep"], current, run.OFF_SHARE * current[-1], "rise")

    off_level = simulate(tmp_path, kit, setup, "sweep", lines, control, figures, ["sweep.txt"])
    estimate = (0.5 * setup.voltage - off_level) / setup.voltage * decks.ramp_ns(decks.SLEWS_NS[slowest])

    record("disable_slew_ns", decks.SLEWS_NS[slowest])
    record("disable_delay_ns", transient)
    record("disable_delay_sweep_ns", estimate)
    record("disable_off_level_v", off_level)

    message = (f"disable at slew {decks.SLEWS_NS[slowest]:g} ns: transient {transient:.4f} ns, "
               f"DC sweep {estimate:.4f} ns (A_N {off_level:.3f} V)")
    assert estimate > 0, message
    assert transient == pytest.approx(estimate, rel=0.10), message


# ----------------------------------------------------------------------
# Enable energy
# ----------------------------------------------------------------------

def test_enable_energy_against_output_ramp(tmp_path, kit, cell, record):
    setup = prepared(kit, cell, "tt")
    slew = decks.SLEWS_NS[0]
    job = run.arc_job(setup, cell, event(cell, "three_state_enable"), 0)
    arc = run.execute(job, tmp_path / job.name, kit.root)[0]["energy"] * 1e3

    def energy(name, lines):
        vectors = ["i(vvdd)"]

        def figures(folder):
            return supply_energy(setup, measure.read_wrdata(folder / f"{name}.txt", vectors)) * FEMTO

        control = decks.transient(slew, f"{name}.txt", vectors)
        return simulate(tmp_path, kit, setup, name, lines, control, figures, [f"{name}.txt"])

    # Y's junctions and wiring to the well and supplies
    output = energy("output", held(setup, OFF) + [decks.source("OUT", "y", setup.voltage, 0.0, slew)])

    # The arc also holds the A pair's own coupling to VDD, so its edge is
    # run with Y held at its final level.
    pair = [
        decks.source("A", "a", setup.voltage, 0.0, slew),
        decks.source("A_N", "a_n", 0.0, setup.voltage, slew),
        *held(setup, OFF, skip=("A", "A_N")),
        "VOUT        y          0  DC 0",
    ]
    inputs = energy("inputs", pair)

    record("enable_energy_slew_ps", slew * 1e3)
    record("enable_energy_load_ff", decks.LOADS_PF[0] * 1e3)
    record("enable_energy_fj", arc)
    record("enable_energy_output_fj", output)
    record("enable_energy_pair_fj", inputs)

    message = (f"enable at slew {slew:g} ns, {decks.LOADS_PF[0] * 1e3:g} fF: arc {arc:.4f} fJ, "
               f"Y ramp {output:.4f} fJ + A pair {inputs:.4f} fJ = {output + inputs:.4f} fJ")
    assert arc > 0 and output > 0 and inputs > 0, message
    assert arc == pytest.approx(output + inputs, rel=0.30), message


# ----------------------------------------------------------------------
# Time step
# ----------------------------------------------------------------------

def test_enable_delay_holds_with_finer_step(tmp_path, kit, cell, record):
    setup = prepared(kit, cell, "ss")
    slew, load = 3, 1
    job = run.arc_job(setup, cell, event(cell, "three_state_enable"), slew)
    refined = dataclasses.replace(job, text=finer(job.text, 5))
    coarse = run.execute(job, tmp_path / "coarse", kit.root)[load]["delay"] * 1e3
    fine = run.execute(refined, tmp_path / "fine", kit.root)[load]["delay"] * 1e3

    record("enable_delay_slew_ns", decks.SLEWS_NS[slew])
    record("enable_delay_load_ff", decks.LOADS_PF[load] * 1e3)
    record("enable_delay_step_ps", decks.step_ns(decks.SLEWS_NS[slew]) * 1e3)
    record("enable_delay_fine_step_ps", decks.step_ns(decks.SLEWS_NS[slew]) * 1e3 / 5)
    record("enable_delay_ps", coarse)
    record("enable_delay_fine_ps", fine)

    message = (f"ss enable at {decks.SLEWS_NS[slew]:g} ns, {decks.LOADS_PF[load] * 1e3:g} fF: "
               f"{coarse:.3f} ps at the deck's step, {fine:.3f} ps at a fifth of it")
    assert abs(fine - coarse) <= 0.5, message


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_rejected_deck_gives_no_figures(tmp_path, kit, cell):
    setup = prepared(kit, cell, "tt")
    job = run.output_job(setup, cell, cell.pins["Y"], OFF, "fall")
    broken = job.text.replace("\nVVSS ", "\nMBAD        y          a  0 0 no_such_model w=1u l=0.13u\nVVSS ", 1)
    assert broken != job.text
    measured = []

    def figures(folder):
        measured.append(folder)
        return job.measure(folder)

    with pytest.raises(run.CharacteriseError):
        run.execute(dataclasses.replace(job, text=broken, measure=figures), tmp_path / job.name, kit.root)
    assert not measured


def test_missing_netlist(tmp_path):
    with pytest.raises(run.CharacteriseError, match="run signoff extract first"):
        run.ports(tmp_path / f"{NAME}.spice", NAME)


def test_unknown_subcircuit(cell):
    with pytest.raises(run.CharacteriseError, match="no subcircuit rc_nothing_1"):
        run.ports(NETLIST, "rc_nothing_1")


@pytest.mark.parametrize("kept", ["header", "half a row"])
def test_cut_wrdata(tmp_path, kit, cell, kept):
    setup = prepared(kit, cell, "tt")
    job = run.output_job(setup, cell, cell.pins["Y"], OFF, "rise")
    folder = tmp_path / job.name
    run.execute(job, folder, kit.root)

    path = folder / "output.txt"
    header, first, *_ = path.read_text().splitlines(keepends=True)
    path.write_text(header if kept == "header" else header + first[: len(first) // 2])
    with pytest.raises(measure.MeasureError):
        job.measure(folder)


def test_unsettled_output(tmp_path, kit, cell):
    setup = prepared(kit, cell, "tt")
    job = run.arc_job(setup, cell, event(cell, "three_state_enable"), 2)

    # 10 nF on Y, far more than the gate can pull down within the run
    loaded, count = re.subn(r"alter cload = \S+", "alter cload = 10e-9", job.text)
    assert count == len(decks.LOADS_PF)
    with pytest.raises(run.CharacteriseError, match="ends at"):
        run.execute(dataclasses.replace(job, text=loaded), tmp_path / job.name, kit.root)


def test_driver_that_never_lets_go(tmp_path, kit, cell):
    setup = prepared(kit, cell, "tt")
    job = run.disable_job(setup, cell, event(cell, "three_state_disable"), 0)
    names = decks.saved(setup, ["A", "A_N", "PC"], extra=("probe",))
    rows = []
    for step in range(11):
        moment = step * 1e-11
        values = {name: 0.0 for name in names}
        values["v(a)"] = min(1.2, 0.12 * step)
        values["i(vprobe)"] = 1e-5
        rows.append(" ".join(f"{value:e}" for value in (moment, *(values[name] for name in names))))
    (tmp_path / "disable.txt").write_text(" ".join(("time", *names)) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError, match="still driven"):
        job.measure(tmp_path)
