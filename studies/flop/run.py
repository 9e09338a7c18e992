# ======================================================================
# run.py   flip-flop study runs and their record
# ======================================================================

import argparse
import concurrent.futures
import dataclasses
import json
import os
import pathlib
import sys
import time

from studies.flop import flop, scheme
from studies.gates.gates import StudyError

HERE = pathlib.Path(__file__).resolve().parent
RESULTS = HERE / "results"

MHZ = (0.032, 0.1, 0.3, 1.0, 10.0, 100.0)
CORNERS = ("tt", "ss", "ff")
SKEWS = (-0.05, -0.02, 0.02, 0.05)
RAMPS = (0.1, 0.3)
SCALES = (0.8, 1.2)

# Capacitance added to every internal net for the wiring of a drawn cell.
# The extracted rc_tgo21ai_1 carries 1.68 fF on its internal net mid;
# the flip-flop is about twice as wide, so its trunks carry about twice.
WIRING = 3e-15

FORMS = ("rc_dff_pal", "rc_dff_2p", "rc_dff_2p_clamp", "rc_dff_4p", "rc_dff_4p_clamp", "rc_dff_1")
TWO_PHASE = FORMS[:3]

# Parks, as a share of the period after PC starts to rise
QUARTERS = (0.0, 0.25, 0.5, 0.75)
PARK = 1e-3
LONG_PARK = 1.0


# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

def variations(two_phase=False):
    """Label and condition changes of the sweep, the nominal case first."""
    found = [("nominal", {})]
    for phase in (("PCB",) if two_phase else ("PC90", "PCB", "PC270")):
        for skew in SKEWS:
            found.append((f"{phase} {skew * 100:+g}%", {"skews": ((phase, skew),)}))
    for ramp in RAMPS:
        found.append((f"ramp {ramp * 100:g}%", {"ramp": ramp}))
    for scale in SCALES:
        found.append((f"widths x{scale:g}", {"scale": scale}))
    found.append((f"wiring {WIRING * 1e15:g} fF", {"cap": WIRING}))
    return found


def key(*parts):
    return "/".join(str(part) for part in parts)


def forms_cases():
    cases = []
    for name in FORMS[::-1]:
        for corner in CORNERS:
            for mhz in MHZ:
                cases.append((key("forms", name, corner, mhz, "nominal"), flop.shift(name, name),
                              flop.Condition(corner, mhz)))
    return cases


def conditions_cases(corners=CORNERS, frequencies=MHZ, labels=None):
    """The mixed chain, whose flip-flops are rc_dff_1 and every extended form, under each variation."""
    chain = flop.mixed("mixed")
    cases = []
    for label, changes in variations():
        if labels is not None and label not in labels:
            continue
        for corner in corners:
            for mhz in frequencies:
                cases.append((key("conditions", "mixed", corner, mhz, label), chain,
                              flop.Condition(corner, mhz, **changes)))
    return cases


# Wider skews at the ends of the frequency range, to find how far the tolerance reaches
EDGE_SKEWS = (-0.10, 0.10)
EDGE_MHZ = (0.032, 100.0)


def skew_edge_cases():
    chain = flop.mixed("mixed")
    cases = []
    for phase in ("PC90", "PCB", "PC270"):
        for skew in EDGE_SKEWS:
            for corner in ("tt", "ss"):
                for mhz in EDGE_MHZ:
                    cases.append((key("conditions", "mixed", corner, mhz, f"{phase} {skew * 100:+g}%"), chain,
                                  flop.Condition(corner, mhz, skews=((phase, skew),))))
    return cases


def two_phase_cases():
    """The cited and two-phase forms under PCB skew, ramps, widths and wiring."""
    cases = []
    for name in TWO_PHASE:
        chain = flop.shift(name, name)
        for label, changes in variations(two_phase=True)[1:]:
            for corner in ("tt", "ss"):
                cases.append((key("conditions", name, corner, 1.0, label), chain,
                              flop.Condition(corner, 1.0, **changes)))
    return cases


def park_cases():
    """rc_dff_1 parked at each quarter of the cycle, and the unclamped shift at the probe's point."""
    cases = []
    for corner in ("tt", "ss"):
        for quarter in QUARTERS:
            cases.append((key("park", "rc_dff_1", corner, 0.032, f"park {quarter:g}"),
                          flop.shift("rc_dff_1", "rc_dff_1"),
                          flop.Condition(corner, 0.032, park=(quarter, PARK))))
        cases.append((key("park", "rc_dff_4p", corner, 0.032, "park 0"), flop.shift("rc_dff_4p", "rc_dff_4p"),
                      flop.Condition(corner, 0.032, park=(0.0, PARK))))
    return cases


def scheme_cases():
    cases = [(key("scheme", "clock_scheme", corner, mhz, "nominal"), None, flop.Condition(corner, mhz))
             for corner in ("tt", "ss") for mhz in MHZ]
    # The failing case again behind the unclamped shift
    cases.append((key("scheme", "rc_dff_4p", "ss", 100.0, "nominal"), "rc_dff_4p", flop.Condition("ss", 100.0)))
    return cases


# Runs repeated with the maximum step cut by five, one set for each table
FINE = [("forms", name, corner, 0.1, "nominal") for name in FORMS for corner in ("tt", "ss")]
FINE += [("conditions", "mixed", "ss", 0.1, label) for label in ("PC90 -5%", "PCB -5%", "PC270 -5%", "ramp 30%")]
FINE += [("conditions", "rc_dff_2p_clamp", "tt", 1.0, "PCB +2%"), ("conditions", "rc_dff_2p_clamp", "ss", 1.0, "PCB +2%")]
FINE += [("park", "rc_dff_1", "tt", 0.032, "park 0"), ("park", "rc_dff_1", "ss", 0.032, "park 0.75")]
FINE += [("scheme", "clock_scheme", "ss", 0.1, "nominal")]


def fine_cases():
    found = {}
    for sweep in ("forms", "conditions", "two_phase", "park", "scheme"):
        for name, chain, condition in SWEEPS[sweep]():
            found[name] = (chain, condition)
    cases = []
    for parts in FINE:
        name = key(*parts)
        if name not in found:
            raise StudyError(f"no case {name} to repeat")
        chain, condition = found[name]
        cases.append((f"fine/{name}", chain, dataclasses.replace(condition, points=5 * condition.points)))
    return cases


SWEEPS = {
    "park": park_cases,
    "scheme": scheme_cases,
    "fine": fine_cases,
    "forms": forms_cases,
    "conditions": conditions_cases,
    "two_phase": two_phase_cases,
    "skew_edge": skew_edge_cases,
}


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

def record(result):
    """A result as plain data for the record."""
    if isinstance(result, str):
        return {"error": result}
    return dataclasses.asdict(result)


def wrong_bits(result):
    if "gate_wrong" in result:
        return result["flops"]["wrong"] + result["gate_wrong"]
    return result["wrong"]


def judged_bits(result):
    if "gate_bits" in result:
        return result["flops"]["bits"] + result["gate_bits"]
    return result["bits"]


def _one(root, case):
    name, chain, condition = case
    start = time.time()
    folder = pathlib.Path(root) / name.replace("/", "_").replace(" ", "_").replace("%", "pc")
    try:
        if chain is None:
            result = scheme.run(folder, condition)
        elif isinstance(chain, str):
            result = scheme.run(folder, condition, cell=chain)
        else:
            result = flop.run(folder, chain, condition)
    except StudyError as error:
        result = str(error)
    return name, record(result), time.time() - start


def run_all(cases, path, root, workers):
    """Run every case not yet in the record at path, appending each result as it ends."""
    done = set()
    if path.exists():
        for line in path.read_text().splitlines():
            done.add(json.loads(line)["case"])
    todo = [case for case in cases if case[0] not in done]
    print(f"{len(todo)} of {len(cases)} cases to run", flush=True)
    with concurrent.futures.ProcessPoolExecutor(workers) as pool, path.open("a") as out:
        for name, result, seconds in pool.map(_one, [root] * len(todo), todo):
            out.write(json.dumps({"case": name, "seconds": round(seconds, 1), "result": result}) + "\n")
            out.flush()
            wrong = result.get("error") or f"{wrong_bits(result)} of {judged_bits(result)} wrong"
            print(f"{name:<60} {seconds:7.1f} s  {wrong}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies.flop.run")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--root", default="build/studies/flop")
    parser.add_argument("--part", default="1/1", help="K/N: every Nth case from the Kth, for runs side by side")
    arguments = parser.parse_args(argv)
    part, _, parts = arguments.part.partition("/")
    if not (part.isdigit() and parts.isdigit() and 1 <= int(part) <= int(parts)):
        raise StudyError(f"--part {arguments.part} is not K/N with 1 <= K <= N")
    RESULTS.mkdir(exist_ok=True)
    cases = SWEEPS[arguments.sweep]()[int(part) - 1::int(parts)]
    run_all(cases, RESULTS / f"{arguments.sweep}.jsonl", pathlib.Path(arguments.root), arguments.j)


if __name__ == "__main__":
    sys.exit(main())
