# ======================================================================
# clocks.py   the four power-clock phases of every bench
# ======================================================================

import dataclasses

PHASES = ("PC", "PC90", "PCB", "PC270")

# Delay of each phase against PC, as a share of the period
DELAYS = {"PC": 0.0, "PC90": 0.25, "PCB": 0.5, "PC270": 0.75}

# PC starts its first rise this share of the period after time 0
START = 0.1
RAMP  = 0.2


class ClockError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Park:
    """Every phase held at its level of the moment `at` for `length` seconds."""
    at: float
    length: float


@dataclasses.dataclass(frozen=True)
class Clocks:
    """Trapezoidal phases of 50% duty, each with its own skew.

    A skew is a share of the period; a positive skew delays the phase.
    """
    period: float
    vdd: float
    ramp: float = RAMP
    skews: tuple = ()
    start: float = START

    def __post_init__(self):
        if self.period <= 0 or self.vdd <= 0:
            raise ClockError(f"period {self.period} s and VDD {self.vdd} V must be positive")
        if not 0 < self.ramp < 0.5:
            raise ClockError(f"a ramp of {self.ramp} of the period leaves no flat top")
        for phase, skew in self.skews:
            if phase not in PHASES:
                raise ClockError(f"no phase {phase}")
            if abs(skew) >= 0.25:
                raise ClockError(f"a skew of {skew} of the period moves {phase} past its neighbour")

    def skew(self, phase):
        return dict(self.skews).get(phase, 0.0)

    def rise(self, phase, cycle=0):
        """Time at which a phase starts to rise in a cycle of PC."""
        if phase not in PHASES:
            raise ClockError(f"no phase {phase}")
        return (cycle + self.start + DELAYS[phase] + self.skew(phase)) * self.period

    def top(self, phase, cycle=0):
        """Start and end of a phase's flat top in a cycle of PC."""
        rise = self.rise(phase, cycle)
        return rise + self.ramp * self.period, rise + 0.5 * self.period

    def bottom(self, phase, cycle=0):
        """Start and end of a phase's flat low level after its top in a cycle of PC."""
        rise = self.rise(phase, cycle)
        return rise + (0.5 + self.ramp) * self.period, rise + self.period

    def level(self, phase, moment):
        """Voltage of a phase at a moment, without a park."""
        share = round((moment - self.rise(phase)) / self.period % 1.0, 9) % 1.0
        if share < self.ramp:
            return self.vdd * share / self.ramp
        if share < 0.5:
            return self.vdd
        if share < 0.5 + self.ramp:
            return self.vdd * (1 - (share - 0.5) / self.ramp)
        return 0.0

    def corners(self, phase, stop):
        """Times of the waveform's corners from 0 to stop, both included."""
        moments = {0.0, stop}
        first = int(-self.rise(phase) // self.period) - 1
        last = int(stop // self.period) + 1
        for cycle in range(first, last + 1):
            rise = self.rise(phase, cycle)
            for offset in (0.0, self.ramp, 0.5, 0.5 + self.ramp):
                moment = rise + offset * self.period
                if 0.0 < moment < stop:
                    moments.add(moment)
        return sorted(moments)

    def points(self, phase, stop, park=None):
        """Corner points (time, volts) of a phase up to stop, the park included."""
        if park is None:
            return [(moment, self.level(phase, moment)) for moment in self.corners(phase, stop)]
        if not 0 < park.at < stop or park.length <= 0:
            raise ClockError(f"a park at {park.at} s for {park.length} s does not fit in {stop} s")
        before = [moment for moment in self.corners(phase, park.at)]
        after = [moment for moment in self.corners(phase, stop) if moment > park.at]
        found = [(moment, self.level(phase, moment)) for moment in before]
        found.append((park.at + park.length, self.level(phase, park.at)))
        found += [(moment + park.length, self.level(phase, moment)) for moment in after]
        return found

    def sources(self, stop, park=None, nodes=None):
        """One PWL voltage source for each phase, on node pc, pc90, pcb and pc270 unless named."""
        nodes = nodes or {phase: phase.lower() for phase in PHASES}
        lines = []
        for phase in PHASES:
            if phase not in nodes:
                continue
            values = [f"{moment:.12g} {volts:.6g}" for moment, volts in self.points(phase, stop, park)]
            lines.append(f"V{phase:<9} {nodes[phase]:<10} 0 PWL(")
            lines += [f"+ {' '.join(values[at:at + 6])}" for at in range(0, len(values), 6)]
            lines.append("+ )")
        return "\n".join(lines)

    def base0(self, bits, stop, park=None):
        """Corner points of an ideal base-0 signal: PC in a cycle whose bit is 1, else 0."""
        first = self.start + self.skew("PC")
        if first < 0 or first + 0.5 + self.ramp > 1:
            raise ClockError("PC's pulse does not fit in its cycle")
        found = []
        moments = self.corners("PC", stop)
        for moment in moments:
            cycle = min(int(moment // self.period), len(bits) - 1)
            found.append((moment, self.level("PC", moment) if bits[cycle] else 0.0))
        if park is None:
            return found
        if not 0 < park.at < stop or park.length <= 0:
            raise ClockError(f"a park at {park.at} s for {park.length} s does not fit in {stop} s")
        cycle = min(int(park.at // self.period), len(bits) - 1)
        held = self.level("PC", park.at) if bits[cycle] else 0.0
        before = [(moment, volts) for moment, volts in found if moment <= park.at]
        if before[-1][0] < park.at:
            before.append((park.at, held))
        after = [(moment + park.length, volts) for moment, volts in found if moment > park.at]
        return before + [(park.at + park.length, held)] + after

    def resumed(self, moment, park=None):
        """A moment of the unparked clocks moved to where it falls with the park."""
        if park is None or moment <= park.at:
            return moment
        return moment + park.length


def pwl(name, node, points):
    values = [f"{moment:.12g} {volts:.6g}" for moment, volts in points]
    lines = [f"{name:<10} {node:<10} 0 PWL("]
    lines += [f"+ {' '.join(values[at:at + 6])}" for at in range(0, len(values), 6)]
    return "\n".join(lines + ["+ )"])
