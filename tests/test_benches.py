# ======================================================================
# test_benches.py   measurement code of the bench decks
# ======================================================================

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


def simulate(tmp_path, deck, stub, **parameters):
    """Figures printed by a deck run on a stand-in for rc_tginv0_1."""
    body = (BENCHES / deck).read_text().split("\n", 1)[1]
    header = [f"{deck} on {stub}", ".param vdd=1.2"]
    header += [f".param {name}={value}" for name, value in parameters.items()]
    header += [".include stub.spice"]
    (tmp_path / deck).write_text("\n".join(header) + "\n" + body)
    shutil.copy(STUBS / stub, tmp_path / "stub.spice")

    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output

    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return figures, result.stdout


# ----------------------------------------------------------------------
# Late input
# ----------------------------------------------------------------------

# The stand-in holds the PC level reached when A passes VDD/2. PC ramps
# linearly, so it stays under 10% of VDD when A switches 0.4 ramp or
# more before the ramp's 50% point.
def test_late_input_setup(tmp_path):
    figures, _ = simulate(tmp_path, "tg_late_input.sp", "stub_switch.spice")
    assert figures["setup_ns_2ns"] == pytest.approx(0.4 * 2, rel=0.02)
    assert figures["setup_ns_20ns"] == pytest.approx(0.4 * 20, rel=0.02)
    assert figures["held_share"] == pytest.approx(1.0, abs=0.01)


def test_late_input_without_setup(tmp_path):
    figures, output = simulate(tmp_path, "tg_late_input.sp", "stub_low.spice")
    assert "setup_ns_2ns" not in figures and "setup_ns_20ns" not in figures
    assert output.count("passes with the late input, no setup found") == 2
    assert figures["held_share"] == pytest.approx(0.0, abs=0.01)


# ----------------------------------------------------------------------
# Held PCB
# ----------------------------------------------------------------------

@pytest.mark.parametrize("share, wrong", [(0.48, False), (0.52, True)])
def test_held_pcb_limit(tmp_path, share, wrong):
    figures, _ = simulate(tmp_path, "tg_held_pcb.sp", "stub_level.spice",
                          share_early=share, share_late=share, share_change="300n")
    for clock, cycles in CYCLES.items():
        assert figures[f"wrong_{clock}"] == (cycles if wrong else 0)
        assert figures[f"wrong_{clock}_complementary"] == (cycles if wrong else 0)
    assert figures["low_share"] == pytest.approx(share, abs=0.001)
    assert figures["low_share_complementary"] == pytest.approx(share, abs=0.001)


# The share changes at 300 ns, between judged windows of both clocks.
@pytest.mark.parametrize("early, late", [(0.2, 0.3), (0.3, 0.2)])
def test_held_pcb_worst_cycle(tmp_path, early, late):
    figures, _ = simulate(tmp_path, "tg_held_pcb.sp", "stub_level.spice",
                          share_early=early, share_late=late, share_change="300n")
    assert figures["low_share"] == pytest.approx(0.3, abs=0.001)
    assert figures["low_share_complementary"] == pytest.approx(0.3, abs=0.001)
