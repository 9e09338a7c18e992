#!/usr/bin/env python3
# ======================================================================
# run.py   clocked-gate study: sizes, forms and compositions
# ======================================================================

import argparse
import os
import pathlib
import sys
import time

from studies.gates import gates

HERE = gates.HERE
RESULTS = HERE / "results"
CONDITIONS = [(corner, mhz) for corner in ("tt", "ss") for mhz in (1, 10, 100)]
LOAD = 2e-15


# ----------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------
# Every input comes from a library cell on the same clocks, and only the
# first stage is fed from the ideal base-0 source a.

def base0_stage(name="tginv0", gate="rc_tginv0_1", sizes=None, pair="rc_ninv_1", load="rc_ninv_1"):
    """a and its complement from rc_ninv_1 into a base-0 gate, loaded by rc_ninv_1."""
    circuit = gates.Circuit(name, {"a": gates.pattern()}, [], measured=("DUT",))
    circuit.add("PAIR", pair, {"A": "a", "Y": "a_n"})
    circuit.add("DUT", gate, {"A": "a", "A_N": "a_n", "Y": "y"}, sizes)
    circuit.add("LOAD", load, {"A": "y", "Y": "load"})
    circuit.loads = {node: LOAD for node in ("a_n", "y", "load")}
    return circuit


def base1_stage(name="tginv1", gate="rc_tginv1_1", sizes=None, make="rc_ninv_1", pair="rc_pinv_1",
                load="rc_pinv_1"):
    """b = NOT a from rc_ninv_1 and its complement from rc_pinv_1 into a base-1 gate, loaded by rc_pinv_1."""
    circuit = gates.Circuit(name, {"a": gates.pattern()}, [], measured=("DUT",))
    circuit.add("MAKE", make, {"A": "a", "Y": "b"})
    circuit.add("PAIR", pair, {"A": "b", "Y": "b_n"})
    circuit.add("DUT", gate, {"A": "b", "A_N": "b_n", "Y": "y"}, sizes)
    circuit.add("LOAD", load, {"A": "y", "Y": "load"})
    circuit.loads = {node: LOAD for node in ("b", "b_n", "y", "load")}
    return circuit


def tg0_chain(ninv="rc_ninv_1"):
    circuit = gates.Circuit("tg0_chain", {"a": gates.pattern()}, [], measured=("T1", "T2", "T3", "T4"))
    node = "a"
    for stage in range(1, 5):
        pair = circuit.add(f"N{stage}", ninv, {"A": node, "Y": f"n{stage}"})
        node = circuit.add(f"T{stage}", "rc_tginv0_1", {"A": node, "A_N": pair, "Y": f"t{stage}"})
    circuit.add("LOAD", ninv, {"A": node, "Y": "load"})
    circuit.loads = {instance.pins["Y"]: LOAD for instance in circuit.instances}
    return circuit


def tg1_chain(ninv="rc_ninv_1", pinv="rc_pinv_1"):
    circuit = gates.Circuit("tg1_chain", {"a": gates.pattern()}, [], measured=("T1", "T2", "T3", "T4"))
    node = circuit.add("MAKE", ninv, {"A": "a", "Y": "b"})
    for stage in range(1, 5):
        pair = circuit.add(f"P{stage}", pinv, {"A": node, "Y": f"p{stage}"})
        node = circuit.add(f"T{stage}", "rc_tginv1_1", {"A": node, "A_N": pair, "Y": f"t{stage}"})
    circuit.add("LOAD", pinv, {"A": node, "Y": "load"})
    circuit.loads = {instance.pins["Y"]: LOAD for instance in circuit.instances}
    return circuit


def np_chain(ninv="rc_ninv_1", pinv="rc_pinv_1"):
    circuit = gates.Circuit("np_chain", {"a": gates.pattern()}, [], measured=("D1", "D2", "D3", "D4"))
    node = "a"
    for stage, cell in enumerate((ninv, pinv, ninv, pinv), start=1):
        node = circuit.add(f"D{stage}", cell, {"A": node, "Y": f"d{stage}"})
    circuit.loads = {instance.pins["Y"]: LOAD for instance in circuit.instances}
    return circuit


def tg_into_np(ninv="rc_ninv_1", pinv="rc_pinv_1"):
    """rc_tginv0_1 into rc_ninv_1, and rc_tginv1_1 into rc_pinv_1, on one clock."""
    circuit = gates.Circuit("tg_into_np", {"a": gates.pattern()}, [], measured=("N", "P"))
    pair = circuit.add("PAIR0", ninv, {"A": "a", "Y": "a_n"})
    zero = circuit.add("T0", "rc_tginv0_1", {"A": "a", "A_N": pair, "Y": "t0"})
    circuit.add("N", ninv, {"A": zero, "Y": "n"})
    one = circuit.add("MAKE", ninv, {"A": "a", "Y": "b"})
    pair = circuit.add("PAIR1", pinv, {"A": one, "Y": "b_n"})
    one = circuit.add("T1", "rc_tginv1_1", {"A": one, "A_N": pair, "Y": "t1"})
    circuit.add("P", pinv, {"A": one, "Y": "p"})
    circuit.loads = {instance.pins["Y"]: LOAD for instance in circuit.instances}
    return circuit


def np_into_tg(ninv="rc_ninv_1", pinv="rc_pinv_1"):
    """rc_pinv_1 into rc_tginv0_1 with an rc_ninv_1 load.

    rc_ninv_1 into rc_tginv1_1 is the base-1 half of tg_into_np, because a
    base-1 input can only come from rc_ninv_1.
    """
    circuit = gates.Circuit("np_into_tg", {"a": gates.pattern()}, [], measured=("T0",))
    one = circuit.add("N", ninv, {"A": "a", "Y": "n"})
    zero = circuit.add("P", pinv, {"A": one, "Y": "p"})
    pair = circuit.add("PAIR", ninv, {"A": zero, "Y": "p_n"})
    out = circuit.add("T0", "rc_tginv0_1", {"A": zero, "A_N": pair, "Y": "t0"})
    circuit.add("LOAD", ninv, {"A": out, "Y": "load"})
    circuit.loads = {instance.pins["Y"]: LOAD for instance in circuit.instances}
    return circuit


# x on B1, y on A1, z on A2, the paper's vectors three times over
VECTORS = {"b1": "01010101", "a1": "00110011", "a2": "00001111"}


def o21ai(ninv="rc_ninv_1"):
    sources = {node: [int(bit) for bit in bits * 3] for node, bits in VECTORS.items()}
    circuit = gates.Circuit("o21ai_vectors", sources, [], measured=("DUT",))
    pins = {}
    for node in VECTORS:
        pins[node.upper()] = node
        pins[f"{node.upper()}_N"] = circuit.add(f"PAIR_{node.upper()}", ninv, {"A": node, "Y": f"{node}_n"})
    pins["Y"] = "y"
    circuit.add("DUT", "rc_tgo21ai_1", pins)
    circuit.add("LOAD", ninv, {"A": "y", "Y": "load"})
    circuit.loads = {instance.pins["Y"]: LOAD for instance in circuit.instances}
    return circuit


def resized(circuit, cell, sizes):
    """The circuit with every instance of a cell given the sizes."""
    for instance in circuit.instances:
        if instance.cell == cell:
            instance.sizes = {**instance.sizes, **sizes}
    return circuit


COMPOSITIONS = {"tg0_chain": tg0_chain, "tg1_chain": tg1_chain, "np_chain": np_chain,
                "tg_into_np": tg_into_np, "np_into_tg": np_into_tg, "o21ai_vectors": o21ai}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def fj(value):
    return f"{value * 1e15:.2f}"


def rst(header, rows):
    """A simple reStructuredText table."""
    if short := next((row for row in rows if len(row) != len(header)), None):
        raise ValueError(f"a row of {len(short)} cells under {len(header)} headings: {short}")
    cells = [header] + [[str(value) for value in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(cells[0]), rule, *map(line, cells[1:]), rule]) + "\n"


def level(found):
    return f"{found.share:.3f} ({found.node})" if found else "-"


def summary(results):
    """Wrong cycles, worst margin and where, over the results of one row's conditions."""
    failed = [result for result in results if isinstance(result, str)]
    if failed:
        return None, failed[0]
    wrong = sum(result.wrong for result in results)
    worst = min(range(len(results)), key=lambda index: results[index].margin)
    return wrong, worst


def write(name, title, text):
    RESULTS.mkdir(exist_ok=True)
    path = RESULTS / f"{name}.rst"
    path.write_text(f".. Generated by studies/gates/run.py {name}; do not edit.\n\n{text}")
    print(f"\n{title}\n{text}", flush=True)


def condition_rows(label, results, whole=False):
    """One row a condition; the energy is that of the measured cells, or of every cell when whole."""
    rows = []
    for (corner, mhz), result in zip(CONDITIONS, results):
        if isinstance(result, str):
            rows.append([*label, corner, mhz, "failed", result[:60], "", "", "", "", "", ""])
            continue
        energy = result.energy if whole else result.measured
        rows.append([*label, corner, mhz, result.wrong, level(result.lowest_one), level(result.highest_zero),
                     f"{result.margin:+.3f}", fj(energy["PC"]), fj(energy["PCB"]), fj(energy["VDD"]),
                     fj(sum(energy.values()))])
    return rows


CONDITION_HEADER = ["corner", "MHz", "wrong", "lowest 1", "highest 0", "margin", "PC fJ", "PCB fJ", "VDD fJ",
                    "net fJ"]


def sweep(name, title, build, grid, workers, points):
    cases, labels = [], []
    for label, sizes in grid:
        circuit = build(sizes)
        labels.append(label)
        for corner, mhz in CONDITIONS:
            key = f"{name}/{'_'.join(label)}_{corner}_{mhz}".replace(".", "p").replace(" ", "")
            cases.append((key, circuit, corner, mhz, points))
    results = gates.run_all(ROOT_RUNS, cases, workers)
    rows = []
    for index, label in enumerate(labels):
        chunk = results[index * len(CONDITIONS):(index + 1) * len(CONDITIONS)]
        wrong, worst = summary(chunk)
        if wrong is None:
            rows.append([*label, "failed", worst[:50], "", ""])
            continue
        corner, mhz = CONDITIONS[worst]
        tt1 = chunk[CONDITIONS.index(("tt", 1))]
        rows.append([*label, wrong, f"{chunk[worst].margin:+.3f}", f"{corner} {mhz} MHz",
                     fj(sum(tt1.measured.values()))])
    return labels, results, rows


# ----------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------

def size_text(width, length):
    return f"{width:g} x {length:g}"


def sizing(name, title, build, device, widths, clamps, workers, points):
    """The gate's device of the given widths against each clamp, on the stage that build makes."""
    grid = [((f"{width:g}", size_text(*clamp)), {device: (width, 0.13), "XMC": clamp})
            for width in widths for clamp in clamps]
    labels, results, rows = sweep(name, title, lambda sizes: build(sizes=sizes), grid, workers, points)
    kind = "nMOS" if device == "XMN" else "pMOS"
    header = [f"{kind} w um", "clamp w x l um", "wrong", "worst margin", "at", "net fJ tt 1 MHz"]
    write(name, title, rst(header, rows))
    detail = [row for index, label in enumerate(labels)
              for row in condition_rows(label, results[index * 6:(index + 1) * 6])]
    write(f"{name}_runs", f"{title}, every run", rst(header[:2] + CONDITION_HEADER, detail))


def sizing0(workers, points):
    sizing("sizing0", "rc_tginv0_1 sizes", base0_stage, "XMN", (0.3, 0.4, 0.55, 0.74),
           ((0.15, 0.13), (0.15, 0.5), (0.15, 1.0), (0.3, 0.13), (0.3, 0.3), (0.6, 0.3)), workers, points)


def sizing1(workers, points):
    sizing("sizing1", "rc_tginv1_1 sizes", base1_stage, "XMP", (0.3, 0.45, 0.6, 0.74),
           ((0.3, 0.3), (0.6, 0.3), (0.6, 0.13), (1.0, 0.13), (1.0, 0.3), (1.5, 0.13)), workers, points)


def holding(workers, points):
    """The domino gates around each transmission gate, with and without their clamps."""
    variants = [
        ("rc_tginv1_1", "none", lambda: base1_stage(make="rc_ninv_1_bare", pair="rc_pinv_1_bare",
                                                    load="rc_pinv_1_bare")),
        ("rc_tginv1_1", "load", lambda: base1_stage(make="rc_ninv_1_bare", pair="rc_pinv_1_bare")),
        ("rc_tginv1_1", "pair and load", lambda: base1_stage(make="rc_ninv_1_bare")),
        ("rc_tginv1_1", "all", lambda: base1_stage()),
        ("rc_tginv0_1", "none", lambda: base0_stage(pair="rc_ninv_1_bare", load="rc_ninv_1_bare")),
        ("rc_tginv0_1", "all", lambda: base0_stage()),
    ]
    cases = []
    for gate, clamps, build in variants:
        circuit = build()
        for corner, mhz in CONDITIONS:
            key = f"holding/{gate}_{clamps.replace(' ', '_')}_{corner}_{mhz}"
            cases.append((key, circuit, corner, mhz, points))
    results = gates.run_all(ROOT_RUNS, cases, workers)
    rows = [row for index, (gate, clamps, _) in enumerate(variants)
            for row in condition_rows((gate, clamps), results[index * 6:(index + 1) * 6])]
    write("holding", "domino clamps around the transmission gates",
          rst(["gate", "domino clamps in"] + CONDITION_HEADER, rows))


FORMS = [("rc_tginv0_1", "clamp to PCB", "rc_tginv0_1", base0_stage),
         ("rc_tginv0_1", "clamp to VSS", "rc_tginv0_1_vss", base0_stage),
         ("rc_tginv0_1", "clock-gated", "rc_tginv0_1_gated", base0_stage),
         ("rc_tginv1_1", "clamp to PC", "rc_tginv1_1", base1_stage),
         ("rc_tginv1_1", "clamp to VDD", "rc_tginv1_1_vdd", base1_stage),
         ("rc_tginv1_1", "clock-gated", "rc_tginv1_1_gated", base1_stage)]


def forms(workers, points):
    cases = []
    for cell, form, gate, build in FORMS:
        circuit = build(name=gate, gate=gate)
        for corner, mhz in CONDITIONS:
            cases.append((f"forms/{gate}_{corner}_{mhz}", circuit, corner, mhz, points))
    results = gates.run_all(ROOT_RUNS, cases, workers)
    rows = [row for index, (cell, form, _, _) in enumerate(FORMS)
            for row in condition_rows((cell, form), results[index * 6:(index + 1) * 6])]
    write("forms", "transmission-gate forms, energy of the gate alone",
          rst(["cell", "form"] + CONDITION_HEADER, rows))


def o21ai_clamps(workers, points):
    """The clamp network of rc_tgo21ai_1, returned to PCB, on the paper's vectors."""
    rows = []
    clamps = ((0.3, 0.3), (0.3, 0.13), (0.6, 0.3), (0.6, 0.13))
    cases = []
    for clamp in clamps:
        circuit = o21ai()
        circuit.instances[[instance.name for instance in circuit.instances].index("DUT")].sizes = \
            {device: clamp for device in ("XCB1", "XCA1", "XCA2")}
        for corner, mhz in CONDITIONS:
            cases.append((f"o21ai_clamps/{clamp[0]:g}x{clamp[1]:g}_{corner}_{mhz}", circuit, corner, mhz, points))
    results = gates.run_all(ROOT_RUNS, cases, workers)
    for index, clamp in enumerate(clamps):
        rows += condition_rows((size_text(*clamp),), results[index * 6:(index + 1) * 6])
    write("o21ai_clamps", "rc_tgo21ai_1 clamp network, energy of the gate alone",
          rst(["clamp w x l um"] + CONDITION_HEADER, rows))


# Changes tried on the compositions that fail at 100 MHz
MENDING = [
    ("tg1_chain", "none", lambda: tg1_chain()),
    ("tg1_chain", "domino clamps 0.3 um", lambda: resized(resized(tg1_chain(), "rc_ninv_1", {"XMC": (0.3, 0.13)}),
                                                          "rc_pinv_1", {"XMC": (0.3, 0.13)})),
    ("tg1_chain", "domino clamps 0.6 um", lambda: resized(resized(tg1_chain(), "rc_ninv_1", {"XMC": (0.6, 0.13)}),
                                                          "rc_pinv_1", {"XMC": (0.6, 0.13)})),
    ("tg1_chain", "gate clamps 1.5 x 0.13 um", lambda: resized(tg1_chain(), "rc_tginv1_1", {"XMC": (1.5, 0.13)})),
    ("tg1_chain", "gate nMOS 0.5 um", lambda: resized(tg1_chain(), "rc_tginv1_1", {"XMN": (0.5, 0.13)})),
    ("tg1_chain", "gate nMOS 1.0 um", lambda: resized(tg1_chain(), "rc_tginv1_1", {"XMN": (1.0, 0.13)})),
    ("tg1_chain", "rc_pinv_1 pMOS 2.0 um", lambda: resized(tg1_chain(), "rc_pinv_1", {"XMP": (2.0, 0.13)})),
    ("np_into_tg", "none", lambda: np_into_tg()),
    ("np_into_tg", "domino clamps 0.3 um", lambda: resized(resized(np_into_tg(), "rc_ninv_1", {"XMC": (0.3, 0.13)}),
                                                           "rc_pinv_1", {"XMC": (0.3, 0.13)})),
    ("np_into_tg", "domino clamps 0.6 um", lambda: resized(resized(np_into_tg(), "rc_ninv_1", {"XMC": (0.6, 0.13)}),
                                                           "rc_pinv_1", {"XMC": (0.6, 0.13)})),
    ("np_into_tg", "domino clamps 1.0 um", lambda: resized(resized(np_into_tg(), "rc_ninv_1", {"XMC": (1.0, 0.13)}),
                                                           "rc_pinv_1", {"XMC": (1.0, 0.13)})),
    ("np_into_tg", "gate clamp 0.6 x 0.13 um", lambda: resized(np_into_tg(), "rc_tginv0_1", {"XMC": (0.6, 0.13)})),
    ("np_into_tg", "rc_pinv_1 pMOS 2.0 um", lambda: resized(np_into_tg(), "rc_pinv_1", {"XMP": (2.0, 0.13)})),
]


def mending(workers, points):
    conditions = [("tt", 100), ("ss", 100)]
    cases = []
    for composition, change, build in MENDING:
        circuit = build()
        for corner, mhz in conditions:
            key = f"mending/{composition}_{change.replace(' ', '_')}_{corner}_{mhz}"
            cases.append((key, circuit, corner, mhz, points))
    results = gates.run_all(ROOT_RUNS, cases, workers)
    rows = []
    for index, (composition, change, _) in enumerate(MENDING):
        for (corner, mhz), result in zip(conditions, results[index * 2:(index + 1) * 2]):
            if isinstance(result, str):
                rows.append([composition, change, corner, mhz, "failed", result[:60], "", "", ""])
                continue
            first = ", ".join(f"{node} {count}" for node, count in sorted(result.wrong_nodes.items())) or "-"
            rows.append([composition, change, corner, mhz, result.wrong, first, level(result.lowest_one),
                         level(result.highest_zero), fj(sum(result.energy.values()))])
    write("mending", "changes tried on the compositions that fail at 100 MHz",
          rst(["composition", "change", "corner", "MHz", "wrong", "wrong cycles of each node", "lowest 1",
               "highest 0", "net fJ"], rows))


def compositions(workers, points, name="compositions", forms=None):
    rows, outcome = [], {}
    forms = forms or (("with clamps", "rc_ninv_1", "rc_pinv_1"),
                      ("without clamps", "rc_ninv_1_bare", "rc_pinv_1_bare"))
    for domino, ninv, pinv in forms:
        cases, built = [], []
        for composition, build in COMPOSITIONS.items():
            if composition in ("tg0_chain", "o21ai_vectors"):
                circuit = build(ninv=ninv)
            else:
                circuit = build(ninv=ninv, pinv=pinv)
            built.append(composition)
            for corner, mhz in CONDITIONS:
                key = f"{name}/{composition}_{domino.replace(' ', '_')}_{corner}_{mhz}"
                cases.append((key, circuit, corner, mhz, points))
        results = gates.run_all(ROOT_RUNS, cases, workers)
        for index, composition in enumerate(built):
            chunk = results[index * 6:(index + 1) * 6]
            rows += condition_rows((composition, domino), chunk, whole=True)
            if domino == "with clamps":
                outcome[composition] = (cases[index * 6][1], chunk)
    write(name, f"compositions, maximum step 1/{points} of the period, energy of every cell",
          rst(["composition", "domino gates"] + CONDITION_HEADER, rows))
    return outcome


def edges(circuit):
    """(output of, input pin, of cell) of every connection between two cells of a circuit."""
    drivers = {instance.pins["Y"]: gates.family(instance.cell) for instance in circuit.instances}
    found = set()
    for instance in circuit.instances:
        for pin, node in instance.pins.items():
            if pin != "Y" and node in drivers:
                found.add((drivers[node], pin, gates.family(instance.cell)))
    return found


def drive_rows(outcome):
    """Which outputs may drive which inputs on the same clock, from the compositions with domino clamps."""
    table = {}
    for composition, (circuit, chunk) in outcome.items():
        wrong = [f"{corner} {mhz} MHz" for (corner, mhz), result in zip(CONDITIONS, chunk)
                 if isinstance(result, str) or result.wrong]
        for edge in edges(circuit):
            table.setdefault(edge, []).append((composition, wrong))
    rows = []
    for (driver, pin, driven), found in sorted(table.items()):
        right = [composition for composition, wrong in found if not wrong]
        failed = [f"{composition} ({', '.join(wrong)})" for composition, wrong in found if wrong]
        rows.append([driver, f"{driven} {pin}", "yes" if not failed else "no", ", ".join(right) or "-",
                     "; ".join(failed) or "-"])
    return rows


def drives(outcome):
    rows = drive_rows(outcome)
    write("drives", "outputs that may drive inputs on the same clock",
          rst(["output of", "drives", "every composition right", "right in", "wrong in"], rows))


def fine(workers, points):
    """The compositions with domino clamps at the study's step and at a fifth of it."""
    forms = (("with clamps", "rc_ninv_1", "rc_pinv_1"),)
    coarse = compositions(workers, points, name="compositions_coarse", forms=forms)
    finer = compositions(workers, points * 5, name="compositions_fine", forms=forms)
    rows = []
    for composition, (_, chunk) in coarse.items():
        for (corner, mhz), first, second in zip(CONDITIONS, chunk, finer[composition][1]):
            if isinstance(first, str) or isinstance(second, str):
                rows.append([composition, corner, mhz, "failed", "", "", "", "", ""])
                continue
            rows.append([composition, corner, mhz, first.wrong, second.wrong, f"{first.margin:+.3f}",
                         f"{second.margin:+.3f}", fj(sum(first.energy.values())), fj(sum(second.energy.values()))])
    write("fine", "compositions at two steps",
          rst(["composition", "corner", "MHz", f"wrong 1/{points}", f"wrong 1/{points * 5}", f"margin 1/{points}",
               f"margin 1/{points * 5}", f"net fJ 1/{points}", f"net fJ 1/{points * 5}"], rows))


# ----------------------------------------------------------------------
# Parked transmission gate with its input between the rails
# ----------------------------------------------------------------------

PARK = """\
{cell} parked with A at {volts:g} V, {corner}
.lib {models} {section}
.temp {temp:g}
.options method={method} trtol={trtol} reltol={reltol:g} abstol={abstol:g} vntol={vntol:g}
{subckt}
VPC  pc  0 0
VPCB pcb 0 {vdd:g}
VDD  vdd 0 {vdd:g}
VA   a   0 {volts:g}
VAN  a_n 0 {vdd:g}
XDUT a a_n pc pcb y vdd 0 {cell}
.control
set num_threads=1
op
print i(vpc) i(vpcb) i(vdd) v(y)
quit
.endc
.end
"""


def parked(workers, points):
    rows = []
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" \
        / "models" / "cornerMOSlv.lib"
    for cell in ("rc_tginv0_1", "rc_tginv0_1_gated"):
        for corner in ("tt", "ss"):
            settings = gates.CORNERS[corner]
            for volts in (0.0, 0.42, 0.48):
                text = PARK.format(cell=cell, volts=volts, corner=corner, models=models, section=settings.section,
                                   temp=settings.temp, method=gates.METHOD, trtol=gates.TRTOL, reltol=gates.RELTOL,
                                   abstol=gates.ABSTOL, vntol=gates.VNTOL,
                                   subckt=gates.cell_file(cell).read_text(), vdd=settings.vdd)
                folder = ROOT_RUNS / "parked" / f"{cell}_{corner}_{volts:g}"
                found = gates.operating_point(folder, text, ("i(vpc)", "i(vpcb)", "i(vdd)", "v(y)"))
                rows.append([cell, corner, f"{volts:.2f}", f"{-found['i(vpc)'] * 1e9:+.2f}",
                             f"{-found['i(vpcb)'] * 1e9:+.2f}", f"{-found['i(vdd)'] * 1e9:+.3f}",
                             f"{found['v(y)'] * 1e3:.1f}"])
    write("parked", "parked transmission gate, PC at 0 and PCB at VDD, A_N at VDD",
          rst(["cell", "corner", "A V", "from PC nA", "from PCB nA", "from VDD nA", "Y mV"], rows))


# ----------------------------------------------------------------------
# Second calculation: charge from PC against C V^2
# ----------------------------------------------------------------------
# rc_tginv0_1 with A held at 0 charges Y through PC in every cycle. With
# 20 fF on Y the capacitor dwarfs the devices, so the charge that PC
# delivers per cycle times VDD lies a little above C VDD^2.

SECOND_LOAD = 20e-15


def second_calculation(folder, points=gates.POINTS):
    """Charge that PC delivers into the gate per cycle times VDD, and C VDD^2 of its load, in J."""
    circuit = gates.Circuit("second", {"a": [0] * 6}, [], measured=("DUT",))
    circuit.add("PAIR", "rc_ninv_1", {"A": "a", "Y": "a_n"}, checked=False)
    circuit.add("DUT", "rc_tginv0_1", {"A": "a", "A_N": "a_n", "Y": "y"})
    circuit.loads = {"y": SECOND_LOAD}
    result = gates.run(folder, circuit, "tt", 1, points)
    vdd = gates.CORNERS["tt"].vdd
    return result.charge_of("DUT")["PC"] * vdd, SECOND_LOAD * vdd ** 2


def second(workers, points):
    measured, capacitor = second_calculation(ROOT_RUNS / "second", points)
    rows = [["charge from PC x VDD, fJ a cycle", fj(measured)], ["C VDD^2 of the 20 fF load, fJ", fj(capacitor)],
            ["ratio", f"{measured / capacitor:.3f}"]]
    write("second", "second calculation", rst(["figure", "value"], rows))


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

STUDIES = {"sizing0": sizing0, "sizing1": sizing1, "holding": holding, "o21ai_clamps": o21ai_clamps,
           "forms": forms, "mending": mending,
           "compositions": lambda workers, points: drives(compositions(workers, points)),
           "fine": fine, "parked": parked, "second": second}

ROOT_RUNS = pathlib.Path("build/studies/gates")


def main():
    parser = argparse.ArgumentParser(description="clocked-gate study on the schematics")
    parser.add_argument("studies", nargs="*", help=f"any of {', '.join(STUDIES)} (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    arguments = parser.parse_args()
    if unknown := [name for name in arguments.studies if name not in STUDIES]:
        parser.error(f"no study {unknown[0]}")
    for name in arguments.studies or list(STUDIES):
        start = time.time()
        STUDIES[name](arguments.jobs, gates.POINTS)
        print(f"{name} took {time.time() - start:.0f} s", flush=True)


if __name__ == "__main__":
    sys.exit(main())
