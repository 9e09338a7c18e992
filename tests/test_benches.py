# ======================================================================
# test_benches.py   measurement code of the bench decks
# ======================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STUBS = ROOT / "tests" / "cases" / "benches"

# Cycles the held deck judges in 600 ns: floor((600 - 0.6 t)/t) + 1
CYCLES = {"10mhz": 6, "100mhz": 60}

LATE_FIGURES = ["held_share_100mhz", "held_share_10mhz", "held_share"]
SETUP_FIGURES = ["setup_ns_2ns", "setup_ns_20ns"]
HELD_FIGURES = ["high_share_10mhz", "high_share_100mhz", "risen_share_10mhz", "risen_share_100mhz"]
HELD_FIGURES += [f"{name}{scheme}" for scheme in ("", "_complementary")
                 for name in ("wrong_10mhz", "wrong_100mhz", "low_share_10mhz", "low_share_100mhz", "low_share",
                              "settle_share_10mhz", "settle_share_100mhz", "end_share_10mhz", "end_share_100mhz")]

# Parameters of stub_level.spice, with no odd window
LEVEL = {"share": 0.2, "share_odd": 0.2, "odd_from": 0, "odd_until": 0, "drive": 1.0}


def simulate(tmp_path, deck, stub, expected, parameters=None, benches=BENCHES, stubs=STUBS):
    """Figures printed by a deck run on a stand-in for rc_tginv0_1."""
    source = benches / deck
    standin = stubs / stub
    for path in (source, standin):
        if not path.is_file():
            raise FileNotFoundError(f"no {path}")

    body = source.read_text().split("\n", 1)[1]
    header = [f"{deck} on {stub}", ".param vdd=1.2"]
    header += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    header += [".include stub.spice"]
    (tmp_path / deck).write_text("\n".join(header) + "\n" + body)
    shutil.copy(standin, tmp_path / "stub.spice")

    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output

    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (.*)$", result.stdout, re.M)}
    unusable = [name for name, value in figures.items() if not math.isfinite(value)]
    if unusable:
        raise ValueError(f"{deck} printed {', '.join(unusable)} without a finite value\n{output}")

    missing = [name for name in expected if name not in figures]
    if missing:
        raise LookupError(f"{deck} printed no {', '.join(missing)}\n{output}")
    return figures, result.stdout


# ----------------------------------------------------------------------
# Helper
# ----------------------------------------------------------------------

@pytest.mark.parametrize("folder, source, name", [
    ("benches", BENCHES, "tg_held_pcb.sp"),
    ("stubs",   STUBS,   "stub_level.spice"),
])
def test_missing_file(tmp_path, folder, source, name):
    copy = tmp_path / folder
    shutil.copytree(source, copy)
    (copy / name).unlink()
    with pytest.raises(FileNotFoundError, match=name):
        simulate(tmp_path, "tg_held_pcb.sp", "stub_level.spice", HELD_FIGURES, LEVEL, **{folder: copy})


def test_missing_figure(tmp_path):
    benches = tmp_path / "benches"
    shutil.copytree(BENCHES, benches)
    deck = benches / "tg_late_input.sp"
    text = deck.read_text()
    shortened = text.replace("print held_share_100mhz held_share_10mhz held_share",
                             "print held_share_100mhz held_share")
    assert shortened != text
    deck.write_text(shortened)
    with pytest.raises(LookupError, match="printed no held_share_10mhz"):
        simulate(tmp_path, "tg_late_input.sp", "stub_switch.spice", LATE_FIGURES, benches=benches)


# ----------------------------------------------------------------------
# Late input
# ----------------------------------------------------------------------

# The stand-in holds the PC level reached when A passes VDD/2. PC ramps
# linearly, so it stays under 10% of VDD when A switches 0.4 ramp or
# more before the ramp's 50% point.
def test_late_input_setup(tmp_path):
    figures, _ = simulate(tmp_path, "tg_late_input.sp", "stub_switch.spice", LATE_FIGURES + SETUP_FIGURES)
    assert figures["setup_ns_2ns"] == pytest.approx(0.4 * 2, rel=0.02)
    assert figures["setup_ns_20ns"] == pytest.approx(0.4 * 20, rel=0.02)
    assert figures["held_share"] == pytest.approx(1.0, abs=0.01)


def test_late_input_without_setup(tmp_path):
    figures, output = simulate(tmp_path, "tg_late_input.sp", "stub_low.spice", LATE_FIGURES)
    assert "setup_ns_2ns" not in figures and "setup_ns_20ns" not in figures
    assert output.count("passes with the late input, no setup found") == 2
    assert figures["held_share"] == pytest.approx(0.0, abs=0.01)


def test_late_input_early_fails(tmp_path):
    figures, output = simulate(tmp_path, "tg_late_input.sp", "stub_follow.spice", LATE_FIGURES)
    assert "setup_ns_2ns" not in figures and "setup_ns_20ns" not in figures
    assert "the 2 ns ramp fails with the early input, no setup found" in output
    assert "the 20 ns ramp fails with the early input, no setup found" in output
    assert "passes with the late input" not in output
    assert figures["held_share"] == pytest.approx(1.0, abs=0.01)


# The 2 ns ramp is read at 10 ns and the 20 ns ramp at 90 ns, so a level
# that changes at 50 ns gives the two ramps different held levels.
@pytest.mark.parametrize("level_2ns, level_20ns", [(0.9, 0.8), (0.8, 0.9)])
def test_late_input_least_held(tmp_path, level_2ns, level_20ns):
    levels = {**LEVEL, "share": level_20ns, "share_odd": level_2ns, "odd_until": "50n"}
    figures, _ = simulate(tmp_path, "tg_late_input.sp", "stub_level.spice", LATE_FIGURES, levels)
    assert figures["held_share_100mhz"] == pytest.approx(level_2ns, abs=0.001)
    assert figures["held_share_10mhz"] == pytest.approx(level_20ns, abs=0.001)
    assert figures["held_share"] == pytest.approx(0.8, abs=0.001)


# ----------------------------------------------------------------------
# Held PCB
# ----------------------------------------------------------------------

@pytest.mark.parametrize("share, wrong", [(0.48, False), (0.52, True)])
def test_held_pcb_limit(tmp_path, share, wrong):
    levels = {**LEVEL, "share": share, "share_odd": share}
    figures, _ = simulate(tmp_path, "tg_held_pcb.sp", "stub_level.spice", HELD_FIGURES, levels)
    for clock, cycles in CYCLES.items():
        assert figures[f"wrong_{clock}"] == (cycles if wrong else 0)
        assert figures[f"wrong_{clock}_complementary"] == (cycles if wrong else 0)
        assert figures[f"low_share_{clock}"] == pytest.approx(share, abs=0.001)
        assert figures[f"low_share_{clock}_complementary"] == pytest.approx(share, abs=0.001)
        assert figures[f"high_share_{clock}"] == pytest.approx(1.0, abs=0.001)
    assert figures["low_share"] == pytest.approx(share, abs=0.001)
    assert figures["low_share_complementary"] == pytest.approx(share, abs=0.001)


@pytest.mark.parametrize("drive, wrong", [(0.52, False), (0.48, True)])
def test_held_pcb_drive_limit(tmp_path, drive, wrong):
    figures, _ = simulate(tmp_path, "tg_held_pcb.sp", "stub_level.spice", HELD_FIGURES, {**LEVEL, "drive": drive})
    for clock, cycles in CYCLES.items():
        assert figures[f"wrong_{clock}"] == (cycles if wrong else 0)
        assert figures[f"wrong_{clock}_complementary"] == (cycles if wrong else 0)
        assert figures[f"high_share_{clock}"] == pytest.approx(drive, abs=0.001)
    assert figures["low_share"] == pytest.approx(0.2, abs=0.001)
    assert figures["low_share_complementary"] == pytest.approx(0.2, abs=0.001)


def test_held_pcb_stuck_at_0(tmp_path):
    figures, _ = simulate(tmp_path, "tg_held_pcb.sp", "stub_low.spice", HELD_FIGURES)
    for clock, cycles in CYCLES.items():
        assert figures[f"wrong_{clock}"] == cycles
        assert figures[f"wrong_{clock}_complementary"] == cycles
        assert figures[f"high_share_{clock}"] == pytest.approx(0.0, abs=0.001)
    assert figures["low_share"] == pytest.approx(0.0, abs=0.001)
    assert figures["low_share_complementary"] == pytest.approx(0.0, abs=0.001)


# The share changes at 300 ns, between judged windows of both clocks.
@pytest.mark.parametrize("early, late", [(0.2, 0.3), (0.3, 0.2)])
def test_held_pcb_worst_cycle(tmp_path, early, late):
    levels = {**LEVEL, "share": early, "share_odd": late, "odd_from": "300n", "odd_until": "1"}
    figures, _ = simulate(tmp_path, "tg_held_pcb.sp", "stub_level.spice", HELD_FIGURES, levels)
    for clock in CYCLES:
        assert figures[f"low_share_{clock}"] == pytest.approx(0.3, abs=0.001)
        assert figures[f"low_share_{clock}_complementary"] == pytest.approx(0.3, abs=0.001)
    assert figures["low_share"] == pytest.approx(0.3, abs=0.001)
    assert figures["low_share_complementary"] == pytest.approx(0.3, abs=0.001)


# The odd share covers the first or the last judged window of one clock.
# A whole 10 MHz window also spans 100 MHz windows, so the 10 MHz clock
# alone is hit by 40.5 to 42.5 ns, which lies between the 100 MHz ones.
@pytest.mark.parametrize("odd_from, odd_until, share_10mhz, share_100mhz", [
    ("25n",   "65n",   0.3, 0.3),
    ("525n",  "565n",  0.3, 0.3),
    ("2n",    "7n",    0.2, 0.3),
    ("592n",  "597n",  0.2, 0.3),
    ("40.5n", "42.5n", 0.3, 0.2),
], ids=["10mhz-first", "10mhz-last", "100mhz-first", "100mhz-last", "10mhz-only"])
def test_held_pcb_odd_cycle(tmp_path, odd_from, odd_until, share_10mhz, share_100mhz):
    levels = {**LEVEL, "share_odd": 0.3, "odd_from": odd_from, "odd_until": odd_until}
    figures, _ = simulate(tmp_path, "tg_held_pcb.sp", "stub_level.spice", HELD_FIGURES, levels)
    for clock, share in (("10mhz", share_10mhz), ("100mhz", share_100mhz)):
        assert figures[f"low_share_{clock}"] == pytest.approx(share, abs=0.001)
        assert figures[f"low_share_{clock}_complementary"] == pytest.approx(share, abs=0.001)
        assert figures[f"wrong_{clock}"] == 0
        assert figures[f"wrong_{clock}_complementary"] == 0
    assert figures["low_share"] == pytest.approx(0.3, abs=0.001)
    assert figures["low_share_complementary"] == pytest.approx(0.3, abs=0.001)
