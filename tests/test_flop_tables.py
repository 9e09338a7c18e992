# ======================================================================
# test_flop_tables.py   figures picked by the flip-flop study tables
# ======================================================================

import json
import re

import pytest

from studies.flop import flop, run, tables
from studies.gates.gates import StudyError

BITS     = 82
FAILED   = {"error": "timestep too small"}

# Kit leakage in pW; ss lies far from tt so that a swapped corner shows
KIT      = {("tt", "least"): 400.0, ("tt", "greatest"): 600.0,
            ("ss", "least"): 1800.0, ("ss", "greatest"): 3600.0}
KIT_ROWS = {"least": "least: CLK=1 D=0 Q=0   ", "greatest": "greatest: CLK=0 D=0 Q=1"}


@pytest.fixture
def results(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "RESULTS", tmp_path)
    return tmp_path


def level(share, node="q_f1", cycle=3):
    return {"share": share, "node": node, "cycle": cycle}


def outcome(wrong=0, one=0.99, zero=0.01, base=0.001):
    return {"bits": BITS, "wrong": wrong, "wrong_flops": {"f2": wrong} if wrong else {},
            "lowest_one": level(one), "highest_zero": level(zero, "q_f1_n"), "highest_base": level(base),
            "leakage": None, "loads": None}


def scheme(one, zero, gate_one, gate_zero):
    return {"flops": outcome(one=one, zero=zero), "gate_bits": 152, "gate_wrong": 0, "gate_nodes": {},
            "lowest_one": level(gate_one, "t2"), "highest_zero": level(gate_zero, "t1")}


def write(folder, sweep, found):
    lines = [json.dumps({"case": case, "seconds": 1.0, "result": entry}) for case, entry in found.items()]
    (folder / f"{sweep}.jsonl").write_text("\n".join(lines) + "\n")


def body(text):
    """Cells of each row under a table's heading."""
    lines = [line for line in text.splitlines() if not line.startswith("=")]
    return [re.split(r"\s{2,}", line) for line in lines[1:]]


def conditions(wrong=(), failed=()):
    """Every mixed-chain case right, but for the (corner, mhz, label) points given."""
    found = {}
    for label, _ in run.variations():
        for corner in run.CORNERS:
            for mhz in run.MHZ:
                point = (corner, mhz, label)
                found[run.key("conditions", "mixed", corner, mhz, label)] = (
                    FAILED if point in failed else outcome(wrong=1 if point in wrong else 0))
    return found


# ----------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------

@pytest.mark.parametrize("levels, expected", [
    ([(0.95, 0.02), (0.99, 0.07)], "0.030"),
    ([(0.99, 0.06), (0.92, 0.01)], "0.020"),
    ([(0.97, 0.04), (0.85, 0.01)], "-0.050"),
])
@pytest.mark.parametrize("order", [1, -1])
def test_margin_is_the_nearest_level_of_any_entry(levels, expected, order):
    entries = [outcome(one=one, zero=zero) for one, zero in levels[::order]]
    assert tables.margin(entries) == expected


def test_margin_skips_a_failed_run():
    assert tables.margin([FAILED, outcome(one=0.96, zero=0.01), FAILED]) == "0.060"
    assert tables.margin([FAILED, FAILED]) == "-"


@pytest.mark.parametrize("levels, expected", [
    ((0.97, 0.02, 0.99, 0.06), "0.040"),
    ((0.93, 0.02, 0.99, 0.01), "0.030"),
])
def test_margin_of_a_scheme_counts_flops_and_gates(levels, expected):
    assert tables.margin([scheme(0.99, 0.01, 0.99, 0.01), scheme(*levels)]) == expected


# ----------------------------------------------------------------------
# Working ranges
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["wrong", "failed"])
@pytest.mark.parametrize("fast, slow", [("tt", "ss"), ("ss", "tt")])
def test_one_bad_variation_moves_the_range(results, kind, fast, slow):
    points = [(fast, 100.0, "ramp 30%"), (slow, 0.032, "PC90 -5%")]
    write(results, "conditions", conditions(**{kind: points}))
    rows = {row[0]: row[1:] for row in body(tables.ranges_table())}
    assert rows[fast] == ["32 kHz", "10 MHz", "32 kHz, 0.1 MHz, 0.3 MHz, 1 MHz, 10 MHz"]
    assert rows[slow] == ["0.1 MHz", "100 MHz", "0.1 MHz, 0.3 MHz, 1 MHz, 10 MHz, 100 MHz"]
    assert rows["ff"][:2] == ["32 kHz", "100 MHz"]


def test_range_needs_every_record(results):
    found = conditions()
    del found[run.key("conditions", "mixed", "ff", 1.0, "widths x1.2")]
    write(results, "conditions", found)
    with pytest.raises(StudyError, match="no run conditions/mixed/ff/1.0/widths x1.2"):
        tables.ranges_table()


# ----------------------------------------------------------------------
# Skew tolerance
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bad, good, tolerance", [
    (("PCB +5%", "ss", 10.0),   "-5%, -2%, +0%, +2%", "-5% to +2% of the period"),
    (("PCB -2%", "tt", 0.1),    "-5%, +0%, +2%, +5%", "+0% to +5% of the period"),
    (("PC90 -5%", "ff", 100.0), "-2%, +0%, +2%, +5%", "-2% to +5% of the period"),
    (("PC270 +2%", "tt", 1.0),  "-5%, -2%, +0%, +5%", "-5% to +0% of the period"),
])
def test_skew_tolerance_ends_before_the_first_wrong_skew(results, bad, good, tolerance):
    label, corner, mhz = bad
    write(results, "conditions", conditions(wrong=[(corner, mhz, label)]))
    rows = {row[0]: row[1:] for row in body(tables.skews_table())}
    phase = label.split()[0]
    assert rows.pop(phase) == [good, tolerance]
    assert rows == dict.fromkeys(set(("PC90", "PCB", "PC270")) - {phase},
                                 ["-5%, -2%, +0%, +2%, +5%", "-5% to +5% of the period"])


# ----------------------------------------------------------------------
# Forms
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_high_while_pc_low_is_the_greatest_base(results, order):
    found = {run.key("forms", name, corner, mhz, "nominal"): outcome(base=0.001)
             for name in run.FORMS for corner in run.CORNERS for mhz in run.MHZ}
    shares = [0.01, 0.06, 0.02, 0.03, 0.04, 0.05][::order]
    for mhz, share in zip(run.MHZ, shares):
        found[run.key("forms", "rc_dff_1", "tt", mhz, "nominal")] = outcome(base=share)
    found[run.key("forms", "rc_dff_1", "tt", 0.3, "nominal")] = FAILED
    write(results, "forms", found)
    rows = {(row[0], row[2]): row for row in body(tables.forms_table())}
    assert rows["rc_dff_1", "tt"][-1] == "0.060"
    assert rows["rc_dff_1", "tt"][3:9].count("failed") == 1
    assert rows["rc_dff_1", "ss"][-1] == "0.001"


# ----------------------------------------------------------------------
# Park leakage
# ----------------------------------------------------------------------

def parked():
    """Means over f1..f4 of 2.5, 0, 0, 95 and 82.5 pA, 180 pA in all; f0 is far off and not judged."""
    leakage = {f"f{i}": {"VDD": i * 1e-12, "PC": -0.0, "PCB": (90 + 2 * i) * 1e-12, "PC270": 82.5e-12}
               for i in range(1, 5)}
    leakage["f0"] = dict.fromkeys(flop.SUPPLIES, 1e-9)
    loads = {f"f{i}": {"PC": i * 1e-11, "PCB": -3e-11} for i in range(1, 5)}
    loads["f0"] = {"PC": 1e-9, "PCB": 1e-9}
    return dict(outcome(), leakage=leakage, loads=loads)


def park_records(failed=None):
    found = {}
    for corner in ("tt", "ss"):
        for quarter in run.QUARTERS:
            found[run.key("park", "rc_dff_1", corner, 0.032, f"park {quarter:g}")] = parked()
        found[run.key("park", "rc_dff_4p", corner, 0.032, "park 0")] = parked()
    if failed:
        found[failed] = FAILED
    return found


def kit_report(folder, skip=()):
    lines = ["======  =======================  =======  ======  =======",
             "corner  state                    VDD pA   VDD pW  VSS pA",
             "======  =======================  =======  ======  =======",
             "tt      CLK=0 D=0 Q=0            358.35   500.0   364.32"]
    lines += [f"{corner}      {KIT_ROWS[kind]}  300.00   {value:.1f}   300.00"
              for (corner, kind), value in KIT.items() if (corner, kind) not in skip]
    heading = ["1 Parked leakage", "----------------", ""]
    (folder / "kit_leakage.rst").write_text("\n".join(heading + lines + [lines[0]]) + "\n")


def test_park_row_by_hand(results):
    write(results, "park", park_records())
    rows = tables.park_rows(tables.load("park"), KIT)
    assert len(rows) == 10
    assert rows[0] == ["rc_dff_1", "tt", "0", "0/82", "2.5", "0.0", "0.0", "95.0", "82.5", "180.0",
                       "0.30 to 0.45", "0.025", "-0.030"]
    assert rows[5][:4] == ["rc_dff_1", "ss", "0", "0/82"]
    assert rows[5][9:11] == ["180.0", "0.05 to 0.10"]
    assert rows[9][:3] == ["rc_dff_4p", "ss", "0"]


def test_failed_park_fills_the_row_with_dashes(results):
    write(results, "park", park_records(failed=run.key("park", "rc_dff_1", "ss", 0.032, "park 0.75")))
    rows = tables.park_rows(tables.load("park"), KIT)
    assert rows[8] == ["rc_dff_1", "ss", "0.75", "failed"] + ["-"] * 9


def test_kit_leakage_reads_the_power_column(results):
    kit_report(results)
    assert tables.kit_leakage() == KIT


def test_park_table_takes_the_kit_report(results):
    write(results, "park", park_records())
    kit_report(results)
    assert body(tables.park_table())[4][10] == "0.30 to 0.45"


@pytest.mark.parametrize("row", list(KIT))
def test_kit_report_missing_a_row(results, row):
    kit_report(results, skip=[row])
    with pytest.raises(StudyError, match=f"no {row[1]} row at {row[0]}"):
        tables.kit_leakage()


def test_kit_report_missing_a_row_ahead_of_the_liberty_comparison(results):
    kit_report(results, skip=[("tt", "least")])
    comparison = "2 Comparison with the kit Liberty\n---------------------------------\n\ntt      least: CLK=1 D=0 Q=0 / CLK=0 D=0 Q=0     410.2         517.6       0.792\n"
    (results / "kit_leakage.rst").write_text((results / "kit_leakage.rst").read_text() + "\n" + comparison)
    with pytest.raises(StudyError, match="no least row at tt"):
        tables.kit_leakage()


def test_conditions_row_names_every_wrong_flop_with_its_cell(results):
    found = conditions(wrong=[("ss", 100.0, "ramp 10%"), ("ss", 0.032, "ramp 10%")])
    found[run.key("conditions", "mixed", "ss", 0.032, "ramp 10%")]["wrong_flops"] = {"f3": 1}
    write(results, "conditions", found)
    rows = {(row[0], row[1]): row for row in body(tables.conditions_table())}
    assert rows["ramp 10%", "ss"][-1] == "f2 (rc_dfs_1), f3 (rc_dfe_1)"
    assert rows["ramp 10%", "tt"][-1] == "-"


def test_mend_rows_are_the_first_size_wrong_cases(results):
    first = conditions(wrong=[("ss", 100.0, "ramp 10%")], failed=[("tt", 1.0, "PCB +5%")])
    write(results, "conditions_dfe_0p6", first)
    write(results, "conditions", conditions(wrong=[("tt", 10.0, "nominal")]))
    rows = body(tables.mend_table())
    assert [row[:4] for row in rows] == [["PCB +5%", "tt", "1 MHz", "failed"], ["ramp 10%", "ss", "100 MHz", "1/82"]]
    assert [row[5] for row in rows] == ["0/82", "0/82"]


def test_mend_without_a_wrong_case_fails(results):
    write(results, "conditions_dfe_0p6", conditions())
    write(results, "conditions", conditions())
    with pytest.raises(StudyError, match="no wrong case"):
        tables.mend_table()


@pytest.mark.parametrize("order", [1, -1])
def test_wider_skew_rows_show_the_wrong_point_and_least_margin(results, order):
    found = {}
    for phase in ("PC90", "PCB", "PC270"):
        for skew in run.EDGE_SKEWS:
            for corner in ("tt", "ss"):
                for mhz in run.EDGE_MHZ[::order]:
                    label = f"{phase} {skew * 100:+g}%"
                    wrong = (phase, skew, corner, mhz) == ("PCB", 0.10, "ss", 100.0)
                    one = 0.93 if (phase, corner, mhz) == ("PC270", "tt", 0.032) else 0.99
                    found[run.key("conditions", "mixed", corner, mhz, label)] = outcome(wrong=int(wrong), one=one)
    write(results, "skew_edge", found)
    rows = body(tables.skew_edge_table())
    assert rows[3] == ["PCB", "+10%", "0/82", "0/82", "0/82", "1/82", "0.090"]
    assert rows[4][-1] == "0.030"
    assert rows[0][-1] == "0.090"


# ----------------------------------------------------------------------
# Fine step
# ----------------------------------------------------------------------

def test_fine_rows_find_the_coarse_run_in_its_own_record(results):
    two_phase = run.key("conditions", "rc_dff_2p_clamp", "tt", 1.0, "PCB +2%")
    mixed = run.key("conditions", "mixed", "ss", 0.1, "PCB -5%")
    sweeps = {sweep: {} for sweep in ("forms", "conditions", "two_phase", "park", "scheme")}
    for parts in run.FINE:
        sweep = "two_phase" if parts[1] in run.TWO_PHASE and parts[0] == "conditions" else parts[0]
        sweeps[sweep][run.key(*parts)] = scheme(0.99, 0.01, 0.99, 0.01) if sweep == "scheme" else outcome()

    # Same keys in the other record, to show which one is read
    sweeps["two_phase"][two_phase] = outcome(wrong=7)
    sweeps["conditions"][two_phase] = outcome(wrong=70)
    sweeps["conditions"][mixed] = outcome(wrong=5)
    sweeps["two_phase"][mixed] = outcome(wrong=50)
    for sweep, found in sweeps.items():
        write(results, sweep, found)
    write(results, "fine", {f"fine/{run.key(*parts)}": outcome(wrong=1) for parts in run.FINE})

    rows = {row[0]: row[1:] for row in body(tables.fine_table())}
    assert len(rows) == len(run.FINE)
    assert rows["rc_dff_2p_clamp tt 1.0 PCB +2%"] == ["7/82", "1/82"]
    assert rows["mixed ss 0.1 PCB -5%"] == ["5/82", "1/82"]
    assert rows["clock_scheme ss 0.1 nominal"] == ["0/234", "1/82"]


# ----------------------------------------------------------------------
# Records and text
# ----------------------------------------------------------------------

def test_rst_lays_out_columns():
    assert tables.rst(["a", "bb"], [["ccc", 1]]) == "===  ==\na    bb\n===  ==\nccc  1\n===  ==\n"


def test_rst_refuses_a_long_row():
    with pytest.raises(StudyError, match="a row of 3 cells under a heading of 2"):
        tables.rst(["a", "b"], [["x", "y"], ["x", "y", "z"]])


def test_rst_refuses_a_short_row():
    with pytest.raises(StudyError, match="a row of 1 cells under a heading of 2"):
        tables.rst(["a", "b"], [["x", "y"], ["x"]])


@pytest.mark.parametrize("line", [
    '{"case": "forms/rc_dff_1/tt/0.1/nomi',
    '{"seconds": 1.0, "result": {}}',
    "[1, 2]",
])
def test_load_names_a_garbled_line(results, line):
    good = json.dumps({"case": "forms/rc_dff_1/tt/0.032/nominal", "seconds": 1.0, "result": outcome()})
    (results / "forms.jsonl").write_text("\n".join([good, good, line, good]) + "\n")
    with pytest.raises(StudyError, match=r"forms\.jsonl:3: not a record"):
        tables.load("forms")


def test_main_refuses_an_unknown_table(results):
    with pytest.raises(StudyError, match="no table latches"):
        tables.main(["latches"])


def test_main_skips_a_table_without_its_record(results, capsys):
    assert tables.main(["sizes", "forms"]) == 1
    assert (results / "sizes.rst").read_text().startswith(".. Generated by studies/flop/tables.py")
    assert not (results / "forms.rst").exists()
    assert "forms: no record" in capsys.readouterr().err


def test_kit_report_without_its_leakage_section_fails(results):
    (results / "kit_leakage.rst").write_text("tt      least: CLK=1 D=0 Q=0     341.80   410.2   383.97\n")
    with pytest.raises(StudyError, match="no section 1 Parked leakage"):
        tables.kit_leakage()
