# ======================================================================
# longpark.py   a chain parked for a second, in three runs
# ======================================================================

import bisect
import re

from librampcell.characterise.measure import MeasureError, read_wrdata
from studies.flop import flop
from studies.gates.gates import StudyError, simulate

# While parked nothing switches, so the park alone runs with this maximum
# step; a second at 1/2000 of a 32 kHz period would be 64 million steps.
PARK_STEP = 1e-5

SOURCE = re.compile(r"^(V\S+)\s+(\S+)\s+0\s+PWL\(\n((?:\+ .*\n)*?)\+ \)\n", re.M)


def sources(text):
    """Name, node and (time, volts) points of every PWL source of a deck."""
    found = []
    for match in SOURCE.finditer(text):
        values = " ".join(line[2:] for line in match.group(3).splitlines()).split()
        if len(values) % 2:
            raise StudyError(f"{match.group(1)}: an odd number of PWL values")
        points = [(float(values[at]), float(values[at + 1])) for at in range(0, len(values), 2)]
        found.append((match.group(1), match.group(2), points, match.span()))
    if not found:
        raise StudyError("no PWL source in the deck")
    return found


def value(points, moment):
    times = [time for time, _ in points]
    index = bisect.bisect_right(times, moment)
    if index == 0:
        return points[0][1]
    if index == len(points):
        return points[-1][1]
    (early, low), (late, high) = points[index - 1], points[index]
    return low + (high - low) * (moment - early) / (late - early)


def restimulate(text, change):
    """The deck with every PWL source rewritten by change(name, node, points)."""
    pieces, last = [], 0
    for name, node, points, (start, stop) in sources(text):
        pieces += [text[last:start], change(name, node, points)]
        last = stop
    return "".join(pieces + [text[last:]])


def retime(text, tran, saved):
    text, count = re.subn(r"^\.tran .*$", tran, text, flags=re.M)
    if count != 1:
        raise StudyError(f"{count} .tran lines, not one")
    text, count = re.subn(r"^wrdata run\.data .*$", f"wrdata run.data {saved}", text, flags=re.M)
    if count != 1:
        raise StudyError(f"{count} wrdata lines, not one")
    return text


def state(path):
    """Node voltages of the last row of a wrdata file of every vector, by node."""
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise StudyError(f"{path}: no rows")
    header, last = lines[0].split(), lines[-1].split()
    if len(header) != len(last):
        raise StudyError(f"{path}: {len(last)} fields where the header has {len(header)}")
    found = {}
    for name, field in zip(header, last):
        if name == "time" or "#" in name:
            continue
        if "." in name or name.startswith("q_"):
            try:
                found[name] = float(field)
            except ValueError:
                raise StudyError(f"{path}: not a number {field!r} for {name}") from None
    if not found:
        raise StudyError(f"{path}: no node voltage")
    return found


def initial(text, nodes):
    lines = [f".ic v({node})={volts:.9g}" for node, volts in nodes.items()]
    return text.replace("\n.tran ", "\n" + "\n".join(lines) + "\n.tran ", 1)


def run(folder, chain, corner, quarter, length, mhz=0.032):
    """Run up to the park, through the park, and on from it; judge the cycles after it."""
    condition = flop.Condition(corner, mhz, park=(quarter, length))
    clocks = condition.clocks()
    park = condition.parked(flop.park_cycle(chain))
    step = clocks.period / condition.points
    text = flop.deck(chain, condition)
    end = clocks.resumed(chain.cycles() * clocks.period, park)
    resume = park.at + park.length

    # up to the park
    before = retime(text, f".tran {step:.9g} {park.at:.9g} {park.at - 4 * step:.9g} {step:.9g}", "all")
    first = state(simulate(f"{folder}/before", before, timeout=6 * 3600))

    # the park
    held = restimulate(text, lambda name, node, points: f"{name:<10} {node:<10} 0 DC {value(points, park.at):.6g}\n")
    held = initial(retime(held, f".tran {PARK_STEP:.9g} {park.length:.9g} {park.length - 4 * PARK_STEP:.9g} "
                                f"{PARK_STEP:.9g} uic", "all"), first)
    second = state(simulate(f"{folder}/park", held, timeout=6 * 3600))

    # after the park
    def shifted(name, node, points):
        later = [(moment - resume, volts) for moment, volts in points if moment > resume]
        values = [(0.0, value(points, resume))] + later
        body = [f"{moment:.12g} {volts:.6g}" for moment, volts in values]
        return f"{name:<10} {node:<10} 0 PWL(\n" + "".join(f"+ {' '.join(body[at:at + 6])}\n"
                                                      for at in range(0, len(body), 6)) + "+ )\n"
    after = restimulate(text, shifted)
    saved = re.search(r"^wrdata run\.data (.*)$", text, re.M).group(1)
    after = initial(retime(after, f".tran {step:.9g} {end - resume:.9g} 0 {step:.9g} uic", saved), second)
    path = simulate(f"{folder}/after", after, timeout=6 * 3600)

    names = [f"v(q_{item.name})" for item in chain.flops] + [f"v(q_{item.name}_n)" for item in chain.flops]
    try:
        columns = read_wrdata(path, names)
    except MeasureError as error:
        raise StudyError(str(error)) from None
    columns["time"] = [moment + resume for moment in columns["time"]]
    since = flop.park_cycle(chain) + 1
    bits, wrong, flops, lowest, highest, base = flop.levels(columns, chain, clocks, park, since)
    path.unlink(missing_ok=True)
    return flop.Result(bits, wrong, flops, lowest, highest, base)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def _one(arguments):
    corner, quarter, length, root = arguments
    try:
        return corner, run(f"{root}/longpark_{corner}", flop.shift("rc_dff_1", "rc_dff_1"), corner, quarter, length)
    except StudyError as error:
        return corner, str(error)


def main(argv=None):
    import argparse
    import concurrent.futures

    from studies.flop import tables

    parser = argparse.ArgumentParser(prog="studies.flop.longpark")
    parser.add_argument("--quarter", type=float, default=0.0)
    parser.add_argument("--seconds", type=float, default=1.0)
    parser.add_argument("--root", default="build/studies/flop")
    arguments = parser.parse_args(argv)
    jobs = [(corner, arguments.quarter, arguments.seconds, arguments.root) for corner in ("tt", "ss")]
    with concurrent.futures.ProcessPoolExecutor(2) as pool:
        outcomes = dict(pool.map(_one, jobs))

    rows, failed = [], 0
    for corner, found in outcomes.items():
        if isinstance(found, str):
            rows.append([corner, "failed", "-", "-", "-"])
            print(f"{corner}: {found}")
            failed += 1
            continue
        rows.append([corner, f"{found.wrong}/{found.bits}", f"{found.lowest_one.share:.3f}",
                     f"{found.highest_zero.share:.3f}", f"{found.highest_base.share:.3f}"])
    text = (f".. Generated by studies/flop/longpark.py (park {arguments.seconds:g} s at {arguments.quarter:g} of the "
            "period); do not edit.\n\n")
    text += tables.rst(["corner", "wrong after the park", "lowest 1", "highest 0", "high while PC low"], rows)
    (tables.RESULTS / "longpark.rst").write_text(text)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
