#!/usr/bin/env python3
# ======================================================================
# run.py   clamp sizing of rc_tgo21ai_1 on the schematic
# ======================================================================

import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CELL = ROOT / "cells" / "rc_tgo21ai_1.spice"
RESULTS = HERE / "results.txt"

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------
#                 section    vdd    temp
CORNERS = {"ss": ("mos_ss", 1.08, 125),
           "tt": ("mos_tt", 1.20, 25)}

#         corner  MHz
RUNS = [("ss",   100),
        ("ss",    10),
        ("ss",     1),
        ("tt",   100),
        ("tt",     1)]

#          w um  l um
CLAMPS = [(0.15, 1.0),
          (0.15, 0.5),
          (0.15, 0.4),
          (0.15, 0.3),
          (0.30, 0.5),
          (0.30, 0.3)]

# x on B1, y on A1, z on A2
VECTORS = {"B1": "01010101", "A1": "00110011", "A2": "00001111"}
PAPER = "11101000"
PASSES = 3
POINTS = 1000
PARALLEL = 4


def function(b1, a1, a2):
    return int(not (b1 and (a1 or a2)))


def bits(pin):
    return [int(bit) for bit in VECTORS[pin] * PASSES]


def expected():
    return [function(*values) for values in zip(bits("B1"), bits("A1"), bits("A2"))]


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

# The precharge and predischarge devices hang on the rails, not the
# clocks, because a held level follows the clock's ramp otherwise.
GATES = """\
.subckt rc_ninv_1 A PC PCB Y VDD VSS
XMP Y PC  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN Y A   PCB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends rc_ninv_1

.subckt rc_pinv_1 A PC PCB Y VDD VSS
XMN Y PCB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP Y A   PC  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rc_pinv_1
"""

CLAMP_LINE = re.compile(r"^(XC(?:B1|A1|A2)\s.*?)w=\S+\s+l=\S+", re.M)


def cell(width, length):
    text = CELL.read_text()
    text, count = CLAMP_LINE.subn(rf"\1w={width:g}u l={length:g}u", text)
    if count != 3:
        raise SystemExit(f"{CELL} has {count} clamp lines, not 3")
    return text


def base0(name, node, pattern, period, vdd):
    """Ideal base-0 source: 0 while PC is low, PC itself in a cycle whose bit is 1."""
    points = ["0 0"]
    for index, bit in enumerate(pattern):
        if bit:
            start = index * period
            for share, level in ((0.1, 0), (0.3, vdd), (0.6, vdd), (0.8, 0)):
                points.append(f"{start + share * period:.6g} {level:g}")
    lines = [f"{name:<8} {node:<8} 0   PWL("]
    lines += [f"+ {' '.join(points[at:at + 8])}" for at in range(0, len(points), 8)]
    lines.append("+ )")
    return "\n".join(lines)


def deck(case, models):
    width, length, corner, mhz = case
    section, vdd, temp = CORNERS[corner]
    period = 1e-6 / mhz
    cycles = 8 * PASSES
    step = period / POINTS

    inputs = "\n".join(base0(f"V{pin}", pin.lower(), bits(pin), period, vdd) for pin in VECTORS)
    return f"""\
rc_tgo21ai_1 clamp {width:g} by {length:g} um, {corner}, {mhz:g} MHz
* ======================================================================
* {name(case)}.sp   rc_tgo21ai_1 clamp sizing run
* ======================================================================

.lib {models} {section}
.temp {temp}
.param vdd={vdd}
.option seed=1 method=gear

{GATES}
{cell(width, length)}
* ----------------------------------------------------------------------
* clocks
* ----------------------------------------------------------------------
VDD      vdd      0   {{vdd}}
VPC      pc       0   PULSE(0 {{vdd}} {0.1 * period:.6g} {0.2 * period:.6g} {0.2 * period:.6g} {0.3 * period:.6g} {period:.6g})
VPCB     pcb      0   PULSE({{vdd}} 0 {0.1 * period:.6g} {0.2 * period:.6g} {0.2 * period:.6g} {0.3 * period:.6g} {period:.6g})

* ----------------------------------------------------------------------
* inputs
* ----------------------------------------------------------------------
{inputs}

XNB1     b1 pc pcb b1_n vdd 0   rc_ninv_1
XNA1     a1 pc pcb a1_n vdd 0   rc_ninv_1
XNA2     a2 pc pcb a2_n vdd 0   rc_ninv_1

* ----------------------------------------------------------------------
* gate and load
* ----------------------------------------------------------------------
XDUT     a1 a1_n a2 a2_n b1 b1_n pc y vdd 0   rc_tgo21ai_1
XLOAD    y pc pcb load vdd 0                  rc_ninv_1
CY       y        0   2f
CLOAD    load     0   2f

.tran {step:.6g} {cycles * period:.6g} 0 {step:.6g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
run
wrdata {name(case)}.data v(y) v(load) v(b1_n) v(a1_n) v(a2_n)
quit
.endc
.end
"""


def name(case):
    width, length, corner, mhz = case
    return f"clamp_{width * 100:03.0f}x{length * 100:03.0f}_{corner}_{mhz:g}mhz"


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def simulate(folder, case):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    stem = name(case)
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp", "-o", f"{stem}.log"], cwd=folder,
                          env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = (folder / f"{stem}.log").read_text(errors="replace")
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|error:|Fatal)", line)
              or "Timestep too small" in line or "simulation(s) aborted" in line]
    data = folder / f"{stem}.data"
    if done.returncode or errors or not data.exists():
        return None, (errors or [f"ngspice returned {done.returncode}"])[0].strip()
    return data, None


def read(data):
    lines = data.read_text().split("\n")
    names = lines[0].split()
    columns = {label: [] for label in names}
    for line in lines[1:]:
        if line.strip():
            for label, value in zip(names, line.split()):
                columns[label].append(float(value))
    return columns


# ----------------------------------------------------------------------
# Judgement on the flat top of PC
# ----------------------------------------------------------------------
# A cycle is wrong when Y is on the wrong side of VDD/2 anywhere on the
# flat top. The bench rule (within 0.1 VDD of the rail) is counted apart.
# The load's output and the three _N pins are judged on VDD/2 as well.

def judge(columns, case):
    width, length, corner, mhz = case
    vdd = CORNERS[corner][1]
    period = 1e-6 / mhz
    wanted = expected()

    windows = [[] for _ in wanted]
    for at, moment in enumerate(columns["time"]):
        cycle = int(moment // period)
        share = moment / period - cycle
        if cycle < len(wanted) and 0.3 <= share <= 0.6:
            windows[cycle].append(at)

    def levels(vector, points):
        return [columns[vector][at] / vdd for at in points]

    result = {"wrong": 0, "outside": 0, "zero": 0.0, "end": 0.0, "one": 1.0,
              "load wrong": 0, "load one": 1.0, "pairs": 0}
    for cycle, points in enumerate(windows):
        output = levels("v(y)", points)
        load = levels("v(load)", points)
        if wanted[cycle]:
            result["one"] = min(result["one"], min(output))
            result["wrong"] += min(output) < 0.5
            result["outside"] += min(output) < 0.9
            result["load wrong"] += max(load) > 0.5
        else:
            result["zero"] = max(result["zero"], max(output))
            result["end"] = max(result["end"], output[-1])
            result["wrong"] += max(output) > 0.5
            result["outside"] += max(output) > 0.1
            result["load one"] = min(result["load one"], min(load))
            result["load wrong"] += min(load) < 0.5

        for pin in VECTORS:
            pair = levels(f"v({pin.lower()}_n)", points)
            result["pairs"] += max(pair) > 0.5 if bits(pin)[cycle] else min(pair) < 0.5
    return result


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder = pathlib.Path(tempfile.mkdtemp(prefix="tgo21ai_clamp_", dir="/tmp"))
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")

    cases = [(width, length, corner, mhz) for width, length in CLAMPS for corner, mhz in RUNS]
    for case in cases:
        (folder / f"{name(case)}.sp").write_text(deck(case, kit / "models" / "cornerMOSlv.lib"))

    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        outcomes = list(pool.map(lambda case: simulate(folder, case), cases))

    computed = "".join(map(str, expected()[:8]))
    differences = [str(index + 1) for index, (ours, theirs) in enumerate(zip(computed, PAPER)) if ours != theirs]
    lines = [
        "Generated by studies/tgo21ai_clamp/run.py, clamp sizing of rc_tgo21ai_1 on the schematic.",
        "",
        f"computed f    {computed} (x {VECTORS['B1']}, y {VECTORS['A1']}, z {VECTORS['A2']})",
        f"printed f     {PAPER} (differs at vector {', '.join(differences) or 'none'})",
        f"cycles judged {8 * PASSES} a run, none skipped",
        f"ngspice runs  {len(cases)}, at most {PARALLEL} at a time",
        "",
        f"{'clamp w x l um':<16}{'corner':<8}{'MHz':>5}{'wrong':>7}{'beyond 0.1':>12}"
        f"{'highest 0':>11}{'0 at end':>10}{'lowest 1':>10}{'load wrong':>12}{'load 1':>8}{'pairs wrong':>13}",
    ]
    rule = "-" * len(lines[-1])
    lines.insert(-1, rule)
    lines.append(rule)
    for case, (data, error) in zip(cases, outcomes):
        width, length, corner, mhz = case
        head = f"{f'{width:.2f} x {length:.1f}':<16}{corner:<8}{mhz:>5g}"
        if error:
            lines.append(f"{head}   failed: {error[:60]}")
            continue
        result = judge(read(data), case)
        lines.append(f"{head}{result['wrong']:>7}{result['outside']:>12}{result['zero']:>11.3f}{result['end']:>10.3f}"
                     f"{result['one']:>10.3f}{result['load wrong']:>12}{result['load one']:>8.3f}{result['pairs']:>13}")
    lines.append(rule)

    text = "\n".join(lines) + "\n"
    RESULTS.write_text(text)
    print(text, end="")
    print(f"decks and logs in {folder}")


if __name__ == "__main__":
    main()
