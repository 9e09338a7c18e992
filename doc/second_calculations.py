#!/usr/bin/env python3
# ======================================================================
# second_calculations.py   second-calculation table of characterisation.rst
# ======================================================================

import pathlib
import sys
import textwrap

ROOT     = pathlib.Path(__file__).resolve().parents[1]
FIGURES  = ROOT / "build" / "second_calculations.txt"
DOCUMENT = ROOT / "doc" / "characterisation.rst"
BEGIN    = ".. begin second calculations"
END      = ".. end second calculations"
HEADINGS = ("Figure", "Characteriser", "Second calculation", "Bound")
WRAP     = (32, 14, 30, 6)
LINE     = 78
RERUN    = "run make, then .venv/bin/python -m pytest tests/test_characterise.py"


def read(path):
    if not path.is_file():
        sys.exit(f"{path} is missing; {RERUN}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        try:
            figures[name] = float(value)
        except ValueError:
            equals = ""
        if not equals or not name:
            sys.exit(f"{path}:{number}: {line!r} is no 'name = number' line; {RERUN}")
    return figures


class Figures(dict):
    def __missing__(self, name):
        sys.exit(f"{FIGURES} has no {name}; {RERUN}")


def rows(figures):
    return [
        ("Y capacitance, driver off",
         f"{figures['off_capacitance_ff']:.3f} fF",
         f"{figures['off_capacitance_ac_ff']:.3f} fF, AC at {figures['off_capacitance_ac_bias_v']:g} V, "
         f"{figures['off_capacitance_ac_mhz']:g} MHz",
         "25%"),
        (f"Disable delay, PC low, {figures['disable_slew_ns']:g} ns",
         f"{figures['disable_delay_ns']:.4f} ns",
         f"{figures['disable_delay_sweep_ns']:.4f} ns from a DC sweep of A_N (1% current at "
         f"{figures['disable_off_level_v']:.3f} V)",
         "10%"),
        (f"Enable energy, {figures['enable_energy_slew_ps']:g} ps, {figures['enable_energy_load_ff']:g} fF",
         f"{figures['enable_energy_fj']:.4f} fJ",
         f"{figures['enable_energy_output_fj'] + figures['enable_energy_pair_fj']:.4f} fJ, a ramp of Y alone "
         f"plus the A pair alone",
         "30%"),
        (f"Enable delay, ss, {figures['enable_delay_slew_ns']:g} ns, {figures['enable_delay_load_ff']:g} fF",
         f"{figures['enable_delay_ps']:.3f} ps at a {figures['enable_delay_step_ps']:g} ps step",
         f"{figures['enable_delay_fine_ps']:.3f} ps at a {figures['enable_delay_fine_step_ps']:g} ps step",
         "0.5 ps"),
    ]


def table(entries):
    wrapped = [[textwrap.wrap(text, width) for text, width in zip(entry, WRAP)] for entry in entries]
    widths = [max(len(line) for line in [heading, *(line for entry in wrapped for line in entry[column])])
              for column, heading in enumerate(HEADINGS)]
    rule = "  ".join("=" * width for width in widths)

    def row(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    lines = [rule, row(HEADINGS), rule]
    for entry in wrapped:
        for index in range(max(len(cell) for cell in entry)):
            lines.append(row([cell[index] if index < len(cell) else "" for cell in entry]))
    return lines + [rule]


def block(figures):
    note = ("The enable energy is not only the charge of Y's junctions. When A falls, VDD also delivers the "
            "charge of the A wiring and of the pMOS gate over the well "
            f"({figures['enable_energy_pair_fj']:.3f} fJ of the {figures['enable_energy_fj']:.3f} fJ), so the "
            "second calculation adds a run of the pair alone with Y held at 0.")
    return [BEGIN, "", *table(rows(figures)), "", *textwrap.wrap(note, LINE), "", END]


def main():
    figures = Figures(read(FIGURES))
    lines = DOCUMENT.read_text().splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        sys.exit(f"{DOCUMENT} needs exactly one '{BEGIN}' and one '{END}' line")
    start, stop = lines.index(BEGIN), lines.index(END)
    lines[start:stop + 1] = block(figures)
    DOCUMENT.write_text("\n".join(lines) + "\n")
    print(f"filled {DOCUMENT.relative_to(ROOT)} from {FIGURES.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
