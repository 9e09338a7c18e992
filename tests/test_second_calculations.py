# ======================================================================
# test_second_calculations.py   filler of the second-calculation table
# ======================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("second_calculations", ROOT / "doc" / "second_calculations.py")
filler = importlib.util.module_from_spec(spec)
spec.loader.exec_module(filler)

FIGURES = {
    "off_capacitance_ff": 2.218, "off_capacitance_ac_ff": 2.204, "off_capacitance_ac_bias_v": 0.6,
    "off_capacitance_ac_mhz": 1, "disable_slew_ns": 12.5, "disable_delay_ns": 2.2394,
    "disable_delay_sweep_ns": 2.2394, "disable_off_level_v": 0.471, "enable_energy_slew_ps": 20,
    "enable_energy_load_ff": 1, "enable_energy_fj": 0.8692, "enable_energy_output_fj": 0.6857,
    "enable_energy_pair_fj": 0.1834, "enable_delay_slew_ns": 2.5, "enable_delay_load_ff": 2,
    "enable_delay_ps": 44.794, "enable_delay_step_ps": 5, "enable_delay_fine_ps": 44.805,
    "enable_delay_fine_step_ps": 1,
}


def written(tmp_path, text):
    path = tmp_path / "second_calculations.txt"
    path.write_text(text)
    return path


def test_figures_fill_the_table(tmp_path):
    figures = filler.read(written(tmp_path, "".join(f"{name} = {value}\n" for name, value in FIGURES.items())))
    assert figures == {name: float(value) for name, value in FIGURES.items()}
    block = "\n".join(filler.block(filler.Figures(figures)))
    assert "2.218 fF" in block and "0.8691 fJ" in block and "(0.183 fJ of the 0.869 fJ)" in block


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        filler.read(tmp_path / "absent.txt")


@pytest.mark.parametrize("line", ["off_capacitance_ff 2.218", "off_capacitance_ff = two", "= 2.218"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(SystemExit, match=":2: .* is no 'name = number' line"):
        filler.read(written(tmp_path, f"disable_slew_ns = 12.5\n{line}\n"))


def test_missing_figure_fails():
    figures = dict(FIGURES)
    del figures["enable_energy_pair_fj"]
    with pytest.raises(SystemExit, match="has no enable_energy_pair_fj"):
        filler.block(filler.Figures(figures))
